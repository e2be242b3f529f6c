* wj_unlabelled, extracted by Magic
.subckt wj_unlabelled B
.ends wj_unlabelled
