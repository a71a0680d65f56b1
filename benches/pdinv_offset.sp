* pdinv_1 settings of chain B against its half-stage offset after chain A, in LSB
* ngspice's default gmin of 1e-12 S across each junction leaks more than an off nfet
.option gmin=1e-15
.param half={vdd/2}

* SUPPLIES
Vvpwr vpwr 0 {vdd}
Vvgnd vgnd 0 0

* CK RISING EDGE, 50 PS 20-80
Vck ck 0 pwl(0 0 100p 0 183.3p {vdd})

* CHAINS
* Every tap from the pdinv_1 output on drives a transparent dynlatch_1, and a fifth
* dlinv_2 loads the last tap, so every tap sees the load of the monitor's chains, whose
* first stage is the pdinv_1.
.subckt chain in s0 s1 s2 t0 t1 t2 t3 t4 vpwr vgnd
x0 in s0 s1 s2 vgnd vgnd vpwr vpwr t0 alstave_jm__pdinv_1
x1 t0 vgnd vgnd vpwr vpwr t1 alstave_jm__dlinv_2
x2 t1 vgnd vgnd vpwr vpwr t2 alstave_jm__dlinv_2
x3 t2 vgnd vgnd vpwr vpwr t3 alstave_jm__dlinv_2
x4 t3 vgnd vgnd vpwr vpwr t4 alstave_jm__dlinv_2
x5 t4 vgnd vgnd vpwr vpwr end alstave_jm__dlinv_2  ; next stage of the last tap
xs0 t0 vgnd vgnd vgnd vpwr vpwr q0 alstave_jm__dynlatch_1
xs1 t1 vgnd vgnd vgnd vpwr vpwr q1 alstave_jm__dynlatch_1
xs2 t2 vgnd vgnd vgnd vpwr vpwr q2 alstave_jm__dynlatch_1
xs3 t3 vgnd vgnd vgnd vpwr vpwr q3 alstave_jm__dynlatch_1
xs4 t4 vgnd vgnd vgnd vpwr vpwr q4 alstave_jm__dynlatch_1
.ends

* chain A at setting 0, then chain B at settings 0 to 7 (S2 S1 S0)
xa ck vgnd vgnd vgnd a0 a1 a2 a3 a4 vpwr vgnd chain
xb0 ck vgnd vgnd vgnd b0_0 b0_1 b0_2 b0_3 b0_4 vpwr vgnd chain
xb1 ck vpwr vgnd vgnd b1_0 b1_1 b1_2 b1_3 b1_4 vpwr vgnd chain
xb2 ck vgnd vpwr vgnd b2_0 b2_1 b2_2 b2_3 b2_4 vpwr vgnd chain
xb3 ck vpwr vpwr vgnd b3_0 b3_1 b3_2 b3_3 b3_4 vpwr vgnd chain
xb4 ck vgnd vgnd vpwr b4_0 b4_1 b4_2 b4_3 b4_4 vpwr vgnd chain
xb5 ck vpwr vgnd vpwr b5_0 b5_1 b5_2 b5_3 b5_4 vpwr vgnd chain
xb6 ck vgnd vpwr vpwr b6_0 b6_1 b6_2 b6_3 b6_4 vpwr vgnd chain
xb7 ck vpwr vpwr vpwr b7_0 b7_1 b7_2 b7_3 b7_4 vpwr vgnd chain

* The last crossing, tap 2 of setting 7 at ss, 1.62 V and 125 C, comes near 0.44 ns.
.tran 1p 1n

* TAP CROSSINGS
* tap 2 and tap 4 fall after the rising CK edge
.meas tran ta2 when v(a2)=half fall=1
.meas tran ta4 when v(a4)=half fall=1
.meas tran tb0 when v(b0_2)=half fall=1
.meas tran tb1 when v(b1_2)=half fall=1
.meas tran tb2 when v(b2_2)=half fall=1
.meas tran tb3 when v(b3_2)=half fall=1
.meas tran tb4 when v(b4_2)=half fall=1
.meas tran tb5 when v(b5_2)=half fall=1
.meas tran tb6 when v(b6_2)=half fall=1
.meas tran tb7 when v(b7_2)=half fall=1

* FIGURES
* t is chain A's mean over its rising stage to tap 3 and falling stage to tap 4
.meas tran lsb param='(ta4-ta2)/4'
.meas tran stage_ps param='2*lsb*1e12'
.meas tran offset_0_lsb param='(tb0-ta2-lsb)/lsb'
.meas tran offset_1_lsb param='(tb1-ta2-lsb)/lsb'
.meas tran offset_2_lsb param='(tb2-ta2-lsb)/lsb'
.meas tran offset_3_lsb param='(tb3-ta2-lsb)/lsb'
.meas tran offset_4_lsb param='(tb4-ta2-lsb)/lsb'
.meas tran offset_5_lsb param='(tb5-ta2-lsb)/lsb'
.meas tran offset_6_lsb param='(tb6-ta2-lsb)/lsb'
.meas tran offset_7_lsb param='(tb7-ta2-lsb)/lsb'
.end
