* Miniature slow parameters
.param sw_vth0_nfet = 0.05
.param sw_vth0_pfet = -0.06
