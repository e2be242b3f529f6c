* wj_two, extracted by Magic
.subckt wj_two W1 W2 B
Cw0 B W1 1.52e-16
Cw1 B W2 1.52e-16
Cw2 W1 W2 4.1e-18
.ends wj_two
