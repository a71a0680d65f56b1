* alstave_jm__dlinv_1 supply current with the input held, operating point
.include setup.spice

Vgnd vgnd 0 0

* INPUT LOW
Vpwr_low vpwr_low 0 {vdd}
Vin_low a_low 0 0
Xlow a_low vgnd vgnd vpwr_low vpwr_low y_low alstave_jm__dlinv_1

* INPUT HIGH
Vpwr_high vpwr_high 0 {vdd}
Vin_high a_high 0 {vdd}
Xhigh a_high vgnd vgnd vpwr_high vpwr_high y_high alstave_jm__dlinv_1

.control
set num_threads=1
op
print v(vpwr_low) i(vpwr_low) v(vpwr_high) i(vpwr_high)
.endc
.end
