* Miniature binned model
.subckt  mini_special_nfet d g s b
+
.param  l = 1 w = 1 mult = 1
msky130 d g s b mini_special_nfet__model l = {l} w = {w}
.model mini_special_nfet__model.0 nmos
+ lmin = 1.5e-07 lmax = 1.8e-07
+ toxe = {4.148e-09+MC_MM_SWITCH*AGAUSS(0,1.0,1)*(4.148e-9*(0.003/sqrt(l*w*mult)))}
* Threshold of the short bin
+ vth0 = {-1.55e+00+MC_MM_SWITCH*AGAUSS(0,1.0,1)*(0.0034/sqrt(l*w*mult))} lvth0 = 3.1e-07
.model mini_special_nfet__model.1 nmos
+ lmin = 1.8e-07 lmax = 1.0e-05
+ toxe = {4.148e-09+MC_MM_SWITCH*AGAUSS(0,1.0,1)*(4.148e-9*(0.003/sqrt(l*w*mult)))}
+ vth0 = {-0.3+MC_MM_SWITCH*AGAUSS(0,1.0,1)*(0.0034/sqrt(l*w*mult))} lvth0 = 1.2e-07
.ends mini_special_nfet
