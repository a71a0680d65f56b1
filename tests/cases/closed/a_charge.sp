* A of alstave_jm__dlinv_2 inside a line of closed samplers: the check deck of
* tests/test_closed.py, written apart from alstave/decks/chain_edge.sp.j2.
* The test fills in the dollar fields: the model lines, the two netlists, and the corner's
* supply and temperature.
$models
.include $stage
.include $sampler
.option gmin=1e-15
.temp $temp

Vpwr pwr 0 $vdd
Vin t0 0 pwl(0 0 0.1n 0 0.15n $vdd)

* nine stages, every tap on a sampler whose GATE_N is tied high
* subcircuit pins: A VGND VNB VPB VPWR Y and D GATE_N VGND VNB VPB VPWR Q_N
X1 t0 0 0 pwr pwr t1 alstave_jm__dlinv_2
X2 t1 0 0 pwr pwr t2 alstave_jm__dlinv_2
X3 t2 0 0 pwr pwr t3 alstave_jm__dlinv_2
X4 t3 0 0 pwr pwr t4 alstave_jm__dlinv_2
X5 t4 0 0 pwr pwr t5 alstave_jm__dlinv_2
* the stages after t5 (falling) and t6 (rising) take their A through an ammeter
Vfall t5 a6 0
X6 a6 0 0 pwr pwr t6 alstave_jm__dlinv_2
Vrise t6 a7 0
X7 a7 0 0 pwr pwr t7 alstave_jm__dlinv_2
X8 t7 0 0 pwr pwr t8 alstave_jm__dlinv_2
X9 t8 0 0 pwr pwr t9 alstave_jm__dlinv_2
XS1 t1 pwr 0 0 pwr pwr q1 alstave_jm__dynlatch_1
XS2 t2 pwr 0 0 pwr pwr q2 alstave_jm__dynlatch_1
XS3 t3 pwr 0 0 pwr pwr q3 alstave_jm__dynlatch_1
XS4 t4 pwr 0 0 pwr pwr q4 alstave_jm__dynlatch_1
XS5 t5 pwr 0 0 pwr pwr q5 alstave_jm__dynlatch_1
XS6 t6 pwr 0 0 pwr pwr q6 alstave_jm__dynlatch_1
XS7 t7 pwr 0 0 pwr pwr q7 alstave_jm__dynlatch_1
XS8 t8 pwr 0 0 pwr pwr q8 alstave_jm__dynlatch_1
XS9 t9 pwr 0 0 pwr pwr q9 alstave_jm__dynlatch_1

.control
set wr_singlescale
set wr_vecnames
tran 0.2p 1n 0 0.2p
wrdata fall.txt v(t5) i(vfall)
wrdata rise.txt v(t6) i(vrise)
.endc
.end
