* Subcircuit without .ends
.subckt  mini_open  d g s b  mult=1
.param  l = 1 w = 1
