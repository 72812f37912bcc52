* Mismatch draw outside a subcircuit
.param sw_mm_vth0_bad = 3e-03
.param swx_bad = {sw_mm_vth0_bad*MC_MM_SWITCH*AGAUSS(0,1.0,1)}
