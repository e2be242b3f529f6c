* wj_no_ptap, extracted by Magic
.subckt wj_no_ptap W
.ends wj_no_ptap
