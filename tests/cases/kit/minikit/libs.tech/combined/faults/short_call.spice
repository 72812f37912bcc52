* AGAUSS call with two arguments
.param sw_short = {1.0+MC_PR_SWITCH*AGAUSS(0,0.1)}
