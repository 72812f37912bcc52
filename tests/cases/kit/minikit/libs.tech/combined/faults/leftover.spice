* AGAUSS that is not a call
.param agauss_count = 2
