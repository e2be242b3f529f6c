* wj_one, extracted by Magic
.subckt wj_one W B
Cw0 B W 1.52e-16
.ends wj_one
