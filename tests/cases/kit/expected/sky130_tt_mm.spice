* minikit tt_mm models flattened by amber
* amber kit flatten 2
* kit @KIT@
* section tt_mm
* flattener-sha256 @FLATTENER@
* kit-sha256 @SHA:libs.ref/sky130_fd_pr/spice/mini_special_nfet__tt.pm3.spice@ libs.ref/sky130_fd_pr/spice/mini_special_nfet__tt.pm3.spice
* kit-sha256 @SHA:libs.tech/combined/continuous/models_fet.spice@ libs.tech/combined/continuous/models_fet.spice
* kit-sha256 @SHA:libs.tech/combined/continuous/parameters_tt.spice@ libs.tech/combined/continuous/parameters_tt.spice
* kit-sha256 @SHA:libs.tech/combined/corners/all.spice@ libs.tech/combined/corners/all.spice
* kit-sha256 @SHA:libs.tech/combined/corners/tt.spice@ libs.tech/combined/corners/tt.spice
* kit-sha256 @SHA:libs.tech/combined/corners/tt/nominal.spice@ libs.tech/combined/corners/tt/nominal.spice
* kit-sha256 @SHA:libs.tech/combined/sky130.lib.spice@ libs.tech/combined/sky130.lib.spice
* output-sha256 @OUTSHA:libs.ref/sky130_fd_pr/spice/mini_special_nfet__tt.pm3.spice@ libs.ref/sky130_fd_pr/spice/mini_special_nfet__tt.pm3.spice
* output-sha256 @OUTSHA:libs.tech/combined/continuous/models_fet.spice@ libs.tech/combined/continuous/models_fet.spice
* output-sha256 @OUTSHA:libs.tech/combined/continuous/parameters_tt.spice@ libs.tech/combined/continuous/parameters_tt.spice
* output-sha256 @OUTSHA:libs.tech/combined/corners/tt.spice@ libs.tech/combined/corners/tt.spice
* output-sha256 @OUTSHA:tt_mm.mismatch@ tt_mm.mismatch
.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
.param mismatch_factor=1
.include "libs.tech/combined/continuous/parameters_tt.spice"
.include "libs.tech/combined/continuous/models_fet.spice"
.include "libs.tech/combined/corners/tt.spice"
