* amber_buf_1
.subckt amber_buf_1 A VGND VNB VPB VPWR Y
XMN0 N A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 N A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMN1 Y N VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP1 Y N VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends amber_buf_1
