* wj_one, extracted by Magic
.subckt wj_one P B
Cw0 B P 1.52e-16
.ends wj_one
