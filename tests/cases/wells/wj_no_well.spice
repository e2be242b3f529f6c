* wj_no_well, extracted by Magic
.subckt wj_no_well B
.ends wj_no_well
