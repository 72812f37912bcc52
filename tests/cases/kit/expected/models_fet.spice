* minikit libs.tech/combined/continuous/models_fet.spice rewritten by amber
* amber kit flatten 2
* source-sha256 @SHA:libs.tech/combined/continuous/models_fet.spice@ libs.tech/combined/continuous/models_fet.spice
* Miniature FET models

.subckt  mini_nfet  d g s b  mult=1 mm_vth0=0
+
.param  l = 1 w = 1
+ swx_vth = {sw_vth0_nfet+sw_mm_vth0_mini_nfet*mismatch_factor*MC_MM_SWITCH*mm_vth0/sqrt(l*w*mult)}
* + deltox = sw_mm_tox*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)
Mmini_nfet  d g s b nmodel l = {l} w = {w}
+ delvto = {swx_vth*(0.008*8/l+0.992)}
.model nmodel nmos level = 54
+ lint = {1.0e-8-sw_polycd}
.ends mini_nfet

.subckt  mini_pfet  d g s b  mult=1 mm_vth0=0 mm_vth0_2=0
.param  l = 1 w = 1
Mmini_pfet  d g s b pmodel l = {l} w = {w}
+ delvto = {sw_vth0_pfet*(0.02*8/l+0.98)+sw_mm_vth0_mini_pfet*mismatch_factor*MC_MM_SWITCH*mm_vth0/sqrt(l*w*mult)}
.model pmodel pmos level = 54
+ vth0 = '-0.4+sw_mm_vth0_mini_pfet*mismatch_factor*MC_MM_SWITCH*(0.5*mm_vth0_2)'
.ends mini_pfet

.subckt  mini_res  r0 r1  mult=1 mm_r=0
.param  w = 1 l = 1
Rmini_res r0 r1 r = {500*l/w*(1+MC_MM_SWITCH*((1*(1+0.02*mm_r))-1))}
.ends mini_res
