* amber_dice_1
.subckt amber_dice_1 D GATE VGND VNB VPB VPWR Q
XMN0 GN GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 GN GATE VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMN1 GP GN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 GP GN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMN2 DN D VGND VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XMP2 DN D VPWR VPB sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
XMN3 DP GP X1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP3 DP GN X1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN4 DN GP X2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP4 DN GN X2 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN5 DP GP X3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP5 DP GN X3 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN6 DN GP X4 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP6 DN GN X4 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN7 X1 X2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP7 X1 X4 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN8 X2 X3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP8 X2 X1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN9 X3 X4 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP9 X3 X2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN10 X4 X1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP10 X4 X3 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN11 Q X2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP11 Q X2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMN12 DP DN VGND VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XMP12 DP DN VPWR VPB sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
.ends amber_dice_1
