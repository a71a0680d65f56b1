* alstave_jm__dlinv_1 with a subcircuit that does not exist, must fail
.include setup.spice

Vpwr vpwr 0 {vdd}
Vgnd vgnd 0 0
Vin a 0 0
Xcell a vgnd vgnd vpwr vpwr y alstave_jm__nocell_1

.control
set num_threads=1
op
print v(y)
.endc
.end
