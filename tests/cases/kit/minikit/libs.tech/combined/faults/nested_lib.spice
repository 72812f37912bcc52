* Library call inside a reached file
.lib "../sky130.lib.spice" ss
