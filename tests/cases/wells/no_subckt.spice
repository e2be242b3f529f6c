* wj_other, extracted by Magic
.subckt wj_other W B
Cw0 B W 1.52e-16
.ends wj_other
