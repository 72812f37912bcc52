* amber_nand2_1 for the reader tests
.subckt amber_nand2_1 A B VGND VNB VPB VPWR Y
XMNA Y A MID VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB MID B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPA Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMPB Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends amber_nand2_1
