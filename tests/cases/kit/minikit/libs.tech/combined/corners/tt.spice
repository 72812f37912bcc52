* Miniature discrete corner
.include "../../../libs.ref/sky130_fd_pr/spice/mini_special_nfet__tt.pm3.spice"
.include "all.spice"
