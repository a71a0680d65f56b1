* alstave_jm__pdinv_1 S0 charge through a series ammeter, rising and falling S0 with A low
.include setup.spice
* the sources Vs0_rise and Vs0_fall, shaped as the engine's edge, are in setup.spice

* SUPPLIES
Vvpwr vpwr 0 {vdd}
Vvgnd vgnd 0 0

* RISING S0
Vsense_rise drive_rise s0_rise 0
Xrise vgnd s0_rise vgnd vgnd vgnd vgnd vpwr vpwr y_rise alstave_jm__pdinv_1
Cload_rise y_rise 0 {load}

* FALLING S0
Vsense_fall drive_fall s0_fall 0
Xfall vgnd s0_fall vgnd vgnd vgnd vgnd vpwr vpwr y_fall alstave_jm__pdinv_1
Cload_fall y_fall 0 {load}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1p 1.6n 0 0.1p
wrdata select_charge.txt i(vsense_rise) i(vsense_fall) v(y_rise) v(y_fall)
.endc
.end
