* alstave_jm__dynlatch_1 GATE_N charge through a series ammeter, GATE_N rising with D low and high
.include setup.spice
* the sources Vgate_low and Vgate_high, shaped as the engine's edge, are in setup.spice

* SUPPLIES AND DATA
Vvpwr vpwr 0 {vdd}
Vvgnd vgnd 0 0
Vd_high d_high 0 {vdd}

* D LOW
Vsense_low drive_low gate_low 0
Xlow vgnd gate_low vgnd vgnd vpwr vpwr q_n_low alstave_jm__dynlatch_1

* D HIGH
Vsense_high drive_high gate_high 0
Xhigh d_high gate_high vgnd vgnd vpwr vpwr q_n_high alstave_jm__dynlatch_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1p 1.6n 0 0.1p
wrdata gate_charge.txt i(vsense_low) i(vsense_high)
.endc
.end
