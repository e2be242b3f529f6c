* wj_floating, extracted by Magic
.subckt wj_floating W B
Cw0 B W 1.52e-16
.ends wj_floating
