* Uniform mismatch draw
.subckt  mini_uniform  a b
.param  x = {MC_MM_SWITCH*UNIF(0,0.1)}
.ends mini_uniform
