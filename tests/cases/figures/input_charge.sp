* alstave_jm__dlinv_1 input charge through a series ammeter, rising and falling input
.include setup.spice
.param ramp={slew/0.6}

* SUPPLIES
Vpwr vpwr 0 {vdd}
Vgnd vgnd 0 0

* RISING INPUT
Vin_rise drive_rise 0 pulse(0 {vdd} {start} {ramp} {ramp} 10n 20n)
Vsense_rise drive_rise a_rise 0
Xrise a_rise vgnd vgnd vpwr vpwr y_rise alstave_jm__dlinv_1
Cload_rise y_rise 0 {load}

* FALLING INPUT
Vin_fall drive_fall 0 pulse({vdd} 0 {start} {ramp} {ramp} 10n 20n)
Vsense_fall drive_fall a_fall 0
Xfall a_fall vgnd vgnd vpwr vpwr y_fall alstave_jm__dlinv_1
Cload_fall y_fall 0 {load}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1p 0.5n 0 0.1p
wrdata input_charge.txt v(a_rise) i(vsense_rise) v(a_fall) i(vsense_fall)
.endc
.end
