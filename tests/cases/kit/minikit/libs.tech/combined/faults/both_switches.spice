* Draw under both switches
.param sw_both = {MC_MM_SWITCH*MC_PR_SWITCH*AGAUSS(0,1.0,1)}
