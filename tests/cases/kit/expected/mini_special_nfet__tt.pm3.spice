* minikit libs.ref/sky130_fd_pr/spice/mini_special_nfet__tt.pm3.spice rewritten by amber
* amber kit flatten 2
* source-sha256 @SHA:libs.ref/sky130_fd_pr/spice/mini_special_nfet__tt.pm3.spice@ libs.ref/sky130_fd_pr/spice/mini_special_nfet__tt.pm3.spice
* Miniature binned model
.subckt  mini_special_nfet d g s b mm_toxe=0 mm_vth0=0
+
.param  l = 1 w = 1 mult = 1
msky130 d g s b mini_special_nfet__model l = {l} w = {w}
.model mini_special_nfet__model.0 nmos
+ lmin = 1.5e-07 lmax = 1.8e-07
+ toxe = {4.148e-09+MC_MM_SWITCH*mm_toxe*(4.148e-9*(0.003/sqrt(l*w*mult)))}
* Threshold of the short bin
+ vth0 = {-1.55e+00+MC_MM_SWITCH*mm_vth0*(0.0034/sqrt(l*w*mult))} lvth0 = 3.1e-07
.model mini_special_nfet__model.1 nmos
+ lmin = 1.8e-07 lmax = 1.0e-05
+ toxe = {4.148e-09+MC_MM_SWITCH*mm_toxe*(4.148e-9*(0.003/sqrt(l*w*mult)))}
+ vth0 = {-0.3+MC_MM_SWITCH*mm_vth0*(0.0034/sqrt(l*w*mult))} lvth0 = 1.2e-07
.ends mini_special_nfet
