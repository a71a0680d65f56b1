* alstave_jm__dlinv_1 input charge through a series ammeter, rising and falling input
.include setup.spice
* the input sources Vin_rise and Vin_fall, shaped as the engine's edge, are in setup.spice

* SUPPLIES
Vpwr vpwr 0 {vdd}
Vgnd vgnd 0 0

* RISING INPUT
Vsense_rise drive_rise a_rise 0
Xrise a_rise vgnd vgnd vpwr vpwr y_rise alstave_jm__dlinv_1
Cload_rise y_rise 0 {load}

* FALLING INPUT
Vsense_fall drive_fall a_fall 0
Xfall a_fall vgnd vgnd vpwr vpwr y_fall alstave_jm__dlinv_1
Cload_fall y_fall 0 {load}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1p 1.5n 0 0.1p
wrdata input_charge.txt v(a_rise) i(vsense_rise) v(a_fall) i(vsense_fall)
.endc
.end
