* amber_dlatch_1
.subckt amber_dlatch_1 D GATE VGND VNB VPB VPWR Q
XMN0 GN GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 GN GATE VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMN1 GP GN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 GP GN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMN2 D GP M VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 D GN M VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN3 MB M VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP3 MB M VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMN4 F MB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP4 F MB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN5 F GN M VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP5 F GP M VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN6 Q MB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP6 Q MB VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends amber_dlatch_1
