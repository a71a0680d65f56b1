* two delay-line chains with their samplers under device mismatch, spacing of equal taps in LSB
* ngspice's default gmin of 1e-12 S across each junction leaks more than an off nfet
.option gmin=1e-15
.param half={vdd/2}

* SUPPLIES
Vvpwr vpwr 0 {vdd}
Vvgnd vgnd 0 0

* CK RISING EDGE, 50 PS 20-80
Vck ck 0 pwl(0 0 100p 0 183.3p {vdd})

* CHAINS
* Chain B starts with chain A here, because pdinv_1, which offsets it by t/2, is not
* built yet. The nominal spacing of equal taps is then zero, and every sample's
* spacing is its mismatch error. Every tap drives a transparent dynlatch_1, whose
* Q_N crossing half the supply marks the moment its storage node passes the trip point.
.subckt chain in t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 vpwr vgnd
x1 in vgnd vgnd vpwr vpwr t1 alstave_jm__dlinv_2
x2 t1 vgnd vgnd vpwr vpwr t2 alstave_jm__dlinv_2
x3 t2 vgnd vgnd vpwr vpwr t3 alstave_jm__dlinv_2
x4 t3 vgnd vgnd vpwr vpwr t4 alstave_jm__dlinv_2
x5 t4 vgnd vgnd vpwr vpwr t5 alstave_jm__dlinv_2
x6 t5 vgnd vgnd vpwr vpwr t6 alstave_jm__dlinv_2
x7 t6 vgnd vgnd vpwr vpwr t7 alstave_jm__dlinv_2
x8 t7 vgnd vgnd vpwr vpwr t8 alstave_jm__dlinv_2
x9 t8 vgnd vgnd vpwr vpwr t9 alstave_jm__dlinv_2
x10 t9 vgnd vgnd vpwr vpwr t10 alstave_jm__dlinv_2
x11 t10 vgnd vgnd vpwr vpwr t11 alstave_jm__dlinv_2
x12 t11 vgnd vgnd vpwr vpwr t12 alstave_jm__dlinv_2
x13 t12 vgnd vgnd vpwr vpwr t13 alstave_jm__dlinv_2
x14 t13 vgnd vgnd vpwr vpwr t14 alstave_jm__dlinv_2
x15 t14 vgnd vgnd vpwr vpwr t15 alstave_jm__dlinv_2
x16 t15 vgnd vgnd vpwr vpwr t16 alstave_jm__dlinv_2
x17 t16 vgnd vgnd vpwr vpwr end alstave_jm__dlinv_2  ; next stage of the last tap
xs1 t1 vgnd vgnd vgnd vpwr vpwr q1 alstave_jm__dynlatch_1
xs2 t2 vgnd vgnd vgnd vpwr vpwr q2 alstave_jm__dynlatch_1
xs3 t3 vgnd vgnd vgnd vpwr vpwr q3 alstave_jm__dynlatch_1
xs4 t4 vgnd vgnd vgnd vpwr vpwr q4 alstave_jm__dynlatch_1
xs5 t5 vgnd vgnd vgnd vpwr vpwr q5 alstave_jm__dynlatch_1
xs6 t6 vgnd vgnd vgnd vpwr vpwr q6 alstave_jm__dynlatch_1
xs7 t7 vgnd vgnd vgnd vpwr vpwr q7 alstave_jm__dynlatch_1
xs8 t8 vgnd vgnd vgnd vpwr vpwr q8 alstave_jm__dynlatch_1
xs9 t9 vgnd vgnd vgnd vpwr vpwr q9 alstave_jm__dynlatch_1
xs10 t10 vgnd vgnd vgnd vpwr vpwr q10 alstave_jm__dynlatch_1
xs11 t11 vgnd vgnd vgnd vpwr vpwr q11 alstave_jm__dynlatch_1
xs12 t12 vgnd vgnd vgnd vpwr vpwr q12 alstave_jm__dynlatch_1
xs13 t13 vgnd vgnd vgnd vpwr vpwr q13 alstave_jm__dynlatch_1
xs14 t14 vgnd vgnd vgnd vpwr vpwr q14 alstave_jm__dynlatch_1
xs15 t15 vgnd vgnd vgnd vpwr vpwr q15 alstave_jm__dynlatch_1
xs16 t16 vgnd vgnd vgnd vpwr vpwr q16 alstave_jm__dynlatch_1
.ends

xa ck a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 a16 qa1 qa2 qa3 qa4 qa5 qa6 qa7 qa8 qa9 qa10 qa11 qa12 qa13 qa14 qa15 qa16 vpwr vgnd chain
xb ck b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15 qb16 vpwr vgnd chain

.tran 1p 1n

* TAP CROSSINGS
* odd taps fall and even taps rise after the rising CK edge, and their Q_N the other way
.meas tran ta1 when v(a1)=half fall=1
.meas tran ta8 when v(a8)=half rise=1
.meas tran ta9 when v(a9)=half fall=1
.meas tran ta16 when v(a16)=half rise=1
.meas tran qa1 when v(qa1)=half rise=1
.meas tran qb1 when v(qb1)=half rise=1
.meas tran qa4 when v(qa4)=half fall=1
.meas tran qb4 when v(qb4)=half fall=1
.meas tran qa8 when v(qa8)=half fall=1
.meas tran qb8 when v(qb8)=half fall=1
.meas tran qa16 when v(qa16)=half fall=1
.meas tran qb16 when v(qb16)=half fall=1

* FIGURES
.meas tran stage_ps param='(ta16-ta1)/15*1e12'
.meas tran stage_9_ps param='(ta9-ta8)*1e12'
.meas tran spacing_1_lsb param='(qb1-qa1)/(stage_ps*1e-12/2)'
.meas tran spacing_4_lsb param='(qb4-qa4)/(stage_ps*1e-12/2)'
.meas tran spacing_8_lsb param='(qb8-qa8)/(stage_ps*1e-12/2)'
.meas tran spacing_16_lsb param='(qb16-qa16)/(stage_ps*1e-12/2)'
.end
