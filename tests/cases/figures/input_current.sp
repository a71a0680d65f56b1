* alstave_jm__dlinv_1 input charged and discharged by constant currents
.include setup.spice

* SUPPLIES
Vpwr vpwr 0 {vdd}
Vgnd vgnd 0 0

* The 1 Gohm resistors give each input a DC level for the operating point and
* take under 1e-4 of the drive current.

* RISING INPUT, SLOW AND FAST
Islow_rise 0 a_slow_rise pulse(0 {islow} {start} 1f 1f 10n 20n)
Rslow_rise a_slow_rise 0 1g
Xslow_rise a_slow_rise vgnd vgnd vpwr vpwr y_slow_rise alstave_jm__dlinv_1
Cslow_rise y_slow_rise 0 {load}
Ifast_rise 0 a_fast_rise pulse(0 {ifast} {start} 1f 1f 10n 20n)
Rfast_rise a_fast_rise 0 1g
Xfast_rise a_fast_rise vgnd vgnd vpwr vpwr y_fast_rise alstave_jm__dlinv_1
Cfast_rise y_fast_rise 0 {load}

* FALLING INPUT, SLOW AND FAST
Islow_fall a_slow_fall 0 pulse(0 {islow} {start} 1f 1f 10n 20n)
Rslow_fall a_slow_fall vpwr 1g
Xslow_fall a_slow_fall vgnd vgnd vpwr vpwr y_slow_fall alstave_jm__dlinv_1
Cslow_fall y_slow_fall 0 {load}
Ifast_fall a_fast_fall 0 pulse(0 {ifast} {start} 1f 1f 10n 20n)
Rfast_fall a_fast_fall vpwr 1g
Xfast_fall a_fast_fall vgnd vgnd vpwr vpwr y_fast_fall alstave_jm__dlinv_1
Cfast_fall y_fast_fall 0 {load}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1p 1n 0 0.1p
wrdata input_current.txt v(a_slow_rise) v(a_fast_rise) v(a_slow_fall) v(a_fast_fall)
.endc
.end
