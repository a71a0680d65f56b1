.subckt alstave_jm__dlinv_1 A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.87 l=0.15 ad=0.2523 as=0.2523 pd=2.32 ps=2.32
.ends
