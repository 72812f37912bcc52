* amber_dfrtp_1
.subckt amber_dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
XMN0 CN CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 CN CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMN1 CP CN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 CP CN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMN2 D CN M VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 D CP M VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN3 MB M MX VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN4 MX RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP3 MB M VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP4 MB RESET_B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN5 MF MB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP5 MF MB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN6 MF CP M VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP6 MF CN M VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN7 MB CP S VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP7 MB CN S VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN8 SN S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP8 SN S VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMN9 SF SN SX VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN10 SX RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP9 SF SN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP10 SF RESET_B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN11 SF CN S VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP11 SF CP S VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN12 Q S VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP12 Q S VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends amber_dfrtp_1
