* wj_no_ptap, extracted by Magic
.subckt wj_no_ptap W
Cw0 W untied_substrate 1.52e-16
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends wj_no_ptap
