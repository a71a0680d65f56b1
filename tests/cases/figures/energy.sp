* alstave_jm__dlinv_1 supply energy and load charge of one output edge each way
.include setup.spice
.param ramp={slew/0.6}

Vgnd vgnd 0 0

* OUTPUT FALLS
Vpwr_fall vpwr_fall 0 {vdd}
Vin_fall a_fall 0 pulse(0 {vdd} {start} {ramp} {ramp} 10n 20n)
Xfall a_fall vgnd vgnd vpwr_fall vpwr_fall y_fall alstave_jm__dlinv_1
Vload_fall y_fall load_fall 0
Cload_fall load_fall 0 {load}

* OUTPUT RISES
Vpwr_rise vpwr_rise 0 {vdd}
Vin_rise a_rise 0 pulse({vdd} 0 {start} {ramp} {ramp} 10n 20n)
Xrise a_rise vgnd vgnd vpwr_rise vpwr_rise y_rise alstave_jm__dlinv_1
Vload_rise y_rise load_rise 0
Cload_rise load_rise 0 {load}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1p 1.05n 0 0.1p
wrdata energy.txt v(vpwr_fall) i(vpwr_fall) i(vload_fall) v(y_fall) v(vpwr_rise) i(vpwr_rise) i(vload_rise) v(y_rise)
.endc
.end
