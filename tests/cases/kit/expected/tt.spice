* minikit libs.tech/combined/corners/tt.spice rewritten by amber
* amber kit flatten 2
* source-sha256 @SHA:libs.tech/combined/corners/tt.spice@ libs.tech/combined/corners/tt.spice
* include-sha256 @SHA:libs.ref/sky130_fd_pr/spice/mini_special_nfet__tt.pm3.spice@ libs.ref/sky130_fd_pr/spice/mini_special_nfet__tt.pm3.spice
* include-sha256 @SHA:libs.tech/combined/corners/all.spice@ libs.tech/combined/corners/all.spice
* Miniature discrete corner
.include "../../../libs.ref/sky130_fd_pr/spice/mini_special_nfet__tt.pm3.spice"
.include "@KIT@/libs.tech/combined/corners/all.spice"
