* alstave_jm__dynlatch_1 with a subcircuit that does not exist, must fail
.include setup.spice

Vvpwr vpwr 0 {vdd}
Vvgnd vgnd 0 0
Vd d 0 0
Vgate_n gate_n 0 0
Xcell d gate_n vgnd vgnd vpwr vpwr q_n alstave_jm__nolatch_1

.control
set num_threads=1
op
print v(q_n)
.endc
.end
