.subckt alstave_jm__dlinv_2 A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.52 l=0.15 ad=0.4408 as=0.4408 pd=3.62 ps=3.62
.ends
