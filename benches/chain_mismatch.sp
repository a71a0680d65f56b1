* two delay-line chains under device mismatch, spacing of equal taps in LSB
.param tap_load=3f
.param half={vdd/2}

* SUPPLIES
Vvpwr vpwr 0 {vdd}
Vvgnd vgnd 0 0

* CK RISING EDGE, 50 PS 20-80
Vck ck 0 pwl(0 0 100p 0 183.3p {vdd})

* CHAINS
* Chain B starts with chain A here, because pdinv_1, which offsets it by t/2, is not
* built yet. The nominal spacing of equal taps is then zero, and every sample's
* spacing is its mismatch error.
.subckt chain in t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 vpwr vgnd
x1 in vgnd vgnd vpwr vpwr t1 alstave_jm__dlinv_1
x2 t1 vgnd vgnd vpwr vpwr t2 alstave_jm__dlinv_1
x3 t2 vgnd vgnd vpwr vpwr t3 alstave_jm__dlinv_1
x4 t3 vgnd vgnd vpwr vpwr t4 alstave_jm__dlinv_1
x5 t4 vgnd vgnd vpwr vpwr t5 alstave_jm__dlinv_1
x6 t5 vgnd vgnd vpwr vpwr t6 alstave_jm__dlinv_1
x7 t6 vgnd vgnd vpwr vpwr t7 alstave_jm__dlinv_1
x8 t7 vgnd vgnd vpwr vpwr t8 alstave_jm__dlinv_1
x9 t8 vgnd vgnd vpwr vpwr t9 alstave_jm__dlinv_1
x10 t9 vgnd vgnd vpwr vpwr t10 alstave_jm__dlinv_1
x11 t10 vgnd vgnd vpwr vpwr t11 alstave_jm__dlinv_1
x12 t11 vgnd vgnd vpwr vpwr t12 alstave_jm__dlinv_1
x13 t12 vgnd vgnd vpwr vpwr t13 alstave_jm__dlinv_1
x14 t13 vgnd vgnd vpwr vpwr t14 alstave_jm__dlinv_1
x15 t14 vgnd vgnd vpwr vpwr t15 alstave_jm__dlinv_1
x16 t15 vgnd vgnd vpwr vpwr t16 alstave_jm__dlinv_1
x17 t16 vgnd vgnd vpwr vpwr end alstave_jm__dlinv_1  ; next stage of the last tap
c1 t1 0 {tap_load}
c2 t2 0 {tap_load}
c3 t3 0 {tap_load}
c4 t4 0 {tap_load}
c5 t5 0 {tap_load}
c6 t6 0 {tap_load}
c7 t7 0 {tap_load}
c8 t8 0 {tap_load}
c9 t9 0 {tap_load}
c10 t10 0 {tap_load}
c11 t11 0 {tap_load}
c12 t12 0 {tap_load}
c13 t13 0 {tap_load}
c14 t14 0 {tap_load}
c15 t15 0 {tap_load}
c16 t16 0 {tap_load}
.ends

xa ck a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 a16 vpwr vgnd chain
xb ck b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 vpwr vgnd chain

.tran 0.5p 1.5n

* TAP CROSSINGS
* odd taps fall and even taps rise after the rising CK edge
.meas tran ta1 when v(a1)=half fall=1
.meas tran tb1 when v(b1)=half fall=1
.meas tran ta8 when v(a8)=half rise=1
.meas tran tb8 when v(b8)=half rise=1
.meas tran ta16 when v(a16)=half rise=1
.meas tran tb16 when v(b16)=half rise=1

* FIGURES
.meas tran stage_ps param='(ta16-ta1)/15*1e12'
.meas tran spacing_1_lsb param='(tb1-ta1)/(stage_ps*1e-12/2)'
.meas tran spacing_8_lsb param='(tb8-ta8)/(stage_ps*1e-12/2)'
.meas tran spacing_16_lsb param='(tb16-ta16)/(stage_ps*1e-12/2)'
.end
