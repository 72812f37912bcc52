* minikit libs.tech/combined/continuous/parameters_tt.spice rewritten by amber
* amber kit flatten 2
* source-sha256 @SHA:libs.tech/combined/continuous/parameters_tt.spice@ libs.tech/combined/continuous/parameters_tt.spice
* Miniature typical parameters
.param sw_vth0_nfet = 0.01
.param sw_vth0_pfet = -0.02
.param sw_polycd = {(0.0) + MC_PR_SWITCH*0}
.param sw_rcvia = {(4.5) + MC_PR_SWITCH*EXP(0)}
.param sw_nldd = {(1.0) + MC_PR_SWITCH*0}
.param sw_rdn = {120+MC_PR_SWITCH*0}
.param sw_rsh_mult = {1.0+MC_PR_SWITCH*0}
* .param sw_old = {1.0} + MC_PR_SWITCH*AGAUSS(0,0.1,1)
.param sw_mm_vth0_mini_nfet = 3.0e-03 ; Nmos VT
.param sw_mm_vth0_mini_pfet = 5.0e-03 ; Pmos VT
