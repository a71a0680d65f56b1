* alstave_jm__dynlatch_1 GATE_N low pulses, one shorter than the minimum width and one at it
.include setup.spice
.param ramp={slew/0.6} old={1-new}
.param close={0.1n+ramp/2} moved={close+0.3n} open={moved+0.3n}

* The store takes the old level while GATE_N is low, GATE_N rises, D moves to
* the new level, and GATE_N then falls for the pulse. Widths run between the
* 50 % points of the two edges.

* SUPPLIES AND DATA
Vvpwr vpwr 0 {vdd}
Vvgnd vgnd 0 0
Vd d 0 pwl(0 {old*vdd} {moved-ramp/2} {old*vdd} {moved+ramp/2} {new*vdd})

* SHORT PULSE
Vgate_n_short gate_n_short 0 pwl(0 0 {close-ramp/2} 0 {close+ramp/2} {vdd}
+ {open-ramp/2} {vdd} {open+ramp/2} 0 {open+short-ramp/2} 0 {open+short+ramp/2} {vdd})
Xshort d gate_n_short vgnd vgnd vpwr vpwr q_n_short alstave_jm__dynlatch_1
Cload_short q_n_short 0 {load}

* PULSE AT THE MINIMUM WIDTH
Vgate_n_minimum gate_n_minimum 0 pwl(0 0 {close-ramp/2} 0 {close+ramp/2} {vdd}
+ {open-ramp/2} {vdd} {open+ramp/2} 0 {open+minimum-ramp/2} 0 {open+minimum+ramp/2} {vdd})
Xminimum d gate_n_minimum vgnd vgnd vpwr vpwr q_n_minimum alstave_jm__dynlatch_1
Cload_minimum q_n_minimum 0 {load}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5p 2.5n 0 0.5p
wrdata pulse.txt v(d) v(gate_n_short) v(q_n_short) v(gate_n_minimum) v(q_n_minimum)
.endc
.end
