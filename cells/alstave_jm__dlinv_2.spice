.subckt alstave_jm__dlinv_2 A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.98 l=0.15
.ends
