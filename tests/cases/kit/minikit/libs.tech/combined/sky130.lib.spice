* Miniature sky130 model library for the flattener tests

* Typical corner with mismatch (tt_mm)
.lib tt_mm
.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
.param mismatch_factor=1

.include continuous/parameters_tt.spice
.include continuous/models_fet.spice

* Discrete models
.include corners/tt.spice
.endl tt_mm

* Slow corner without draws (ss)
.lib ss
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.include continuous/parameters_ss.spice
.endl ss

* Draw under neither switch
.lib no_switch
.include faults/no_switch.spice
.endl no_switch

* Mismatch draw outside a subcircuit
.lib outside
.include faults/outside.spice
.endl outside

* Include of a missing file
.lib missing_include
.include faults/missing_include.spice
.endl missing_include

* Library call inside a reached file
.lib nested_lib
.include faults/nested_lib.spice
.endl nested_lib

* AGAUSS that is not a call
.lib leftover
.include faults/leftover.spice
.endl leftover

* Draw under both switches
.lib both_switches
.include faults/both_switches.spice
.endl both_switches

* AGAUSS call with two arguments
.lib short_call
.include faults/short_call.spice
.endl short_call

* Subcircuit without .ends
.lib open_subckt
.include faults/open_subckt.spice
.endl open_subckt

* Uniform mismatch draw
.lib uniform
.include faults/uniform.spice
.endl uniform

* Section without .endl, which must stay last
.lib no_end
.include continuous/parameters_ss.spice
