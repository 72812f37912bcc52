* minikit ss models flattened by amber
* amber kit flatten 2
* kit @KIT@
* section ss
* flattener-sha256 @FLATTENER@
* kit-sha256 @SHA:libs.tech/combined/continuous/parameters_ss.spice@ libs.tech/combined/continuous/parameters_ss.spice
* kit-sha256 @SHA:libs.tech/combined/sky130.lib.spice@ libs.tech/combined/sky130.lib.spice
* output-sha256 @OUTSHA:ss.mismatch@ ss.mismatch
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.include "@KIT@/libs.tech/combined/continuous/parameters_ss.spice"
