* input A as 0.5 fF at the pin and 2 fF behind 10 kohm, output an ideal inverter of A
.subckt alstave_jm__dlinv_1 A VGND VNB VPB VPWR Y
Cpin A VGND 0.5f
Rgate A store 10k
Cstore store VGND 2f
Eout Y VGND VPWR A 1
.ends
