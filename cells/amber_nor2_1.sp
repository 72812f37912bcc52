* amber_nor2_1
.subckt amber_nor2_1 A B VGND VNB VPB VPWR Y
XMNA Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPA MID A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMPB Y B MID VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends amber_nor2_1
