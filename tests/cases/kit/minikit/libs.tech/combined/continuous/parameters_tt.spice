* Miniature typical parameters
.param sw_vth0_nfet = 0.01
.param sw_vth0_pfet = -0.02
.param sw_polycd = {0.0} + MC_PR_SWITCH*AGAUSS(0,1.5e-09,1)
.param sw_rcvia = {4.5} + MC_PR_SWITCH*EXP(AGAUSS(0,0.26,1))
.param sw_nldd = {1.0} + MC_PR_SWITCH*GAUSS(0,0.025,1)
.param sw_rdn = 120+MC_PR_SWITCH*agauss(0, 5, 1)
.param sw_rsh_mult = {1.0+MC_PR_SWITCH*AUNIF(0,0.1)}
* .param sw_old = {1.0} + MC_PR_SWITCH*AGAUSS(0,0.1,1)
.param sw_mm_vth0_mini_nfet = 3.0e-03 ; Nmos VT
.param sw_mm_vth0_mini_pfet = 5.0e-03 ; Pmos VT
