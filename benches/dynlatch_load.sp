* dynlatch_1 D pin capacitance with GATE_N low and high, rising and falling D
* ngspice's default gmin of 1e-12 S across each junction leaks more than an off nfet
.option gmin=1e-15
.param ramp=100p
.param edge=1n
.param settled=3n

* SUPPLIES
Vvpwr vpwr 0 {vdd}
Vvgnd vgnd 0 0
Vopen open 0 0
Vshut shut 0 {vdd}

* GATE_N LOW
Vd_low_rise drive_low_rise 0 pwl(0 0 {edge} 0 {edge+ramp} {vdd})
Vsense_low_rise drive_low_rise d_low_rise 0
xlow_rise d_low_rise open vgnd vgnd vpwr vpwr q_low_rise alstave_jm__dynlatch_1

Vd_low_fall drive_low_fall 0 pwl(0 {vdd} {edge} {vdd} {edge+ramp} 0)
Vsense_low_fall drive_low_fall d_low_fall 0
xlow_fall d_low_fall open vgnd vgnd vpwr vpwr q_low_fall alstave_jm__dynlatch_1

* GATE_N HIGH
Vd_high_rise drive_high_rise 0 pwl(0 0 {edge} 0 {edge+ramp} {vdd})
Vsense_high_rise drive_high_rise d_high_rise 0
xhigh_rise d_high_rise shut vgnd vgnd vpwr vpwr q_high_rise alstave_jm__dynlatch_1

Vd_high_fall drive_high_fall 0 pwl(0 {vdd} {edge} {vdd} {edge+ramp} 0)
Vsense_high_fall drive_high_fall d_high_fall 0
xhigh_fall d_high_fall shut vgnd vgnd vpwr vpwr q_high_fall alstave_jm__dynlatch_1

.tran 1p {settled}

* CHARGE FROM THE D SOURCE
* The window ends 1.9 ns after the edge. At tt the figures move by less than
* 0.01 percent when it ends 0.2 ns after the edge instead.
.meas tran q_low_rise integ i(vsense_low_rise) from={edge-100p} to={settled}
.meas tran q_low_fall integ i(vsense_low_fall) from={edge-100p} to={settled}
.meas tran q_high_rise integ i(vsense_high_rise) from={edge-100p} to={settled}
.meas tran q_high_fall integ i(vsense_high_fall) from={edge-100p} to={settled}

* FIGURES
.meas tran d_low_rise_ff param='q_low_rise/vdd*1e15'
.meas tran d_low_fall_ff param='-q_low_fall/vdd*1e15'
.meas tran d_high_rise_ff param='q_high_rise/vdd*1e15'
.meas tran d_high_fall_ff param='-q_high_fall/vdd*1e15'
.meas tran d_low_ff param='max(d_low_rise_ff, d_low_fall_ff)'
.meas tran d_high_ff param='max(d_high_rise_ff, d_high_fall_ff)'
.end
