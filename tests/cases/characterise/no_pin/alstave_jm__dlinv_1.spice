.subckt alstave_jm__dlinv_1 A VGND VNB VPB VPWR
XMN Z A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP Z A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.93 l=0.15
.ends
