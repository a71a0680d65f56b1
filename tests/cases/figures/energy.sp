* alstave_jm__dlinv_1 supply energy and load charge of one output edge each way
.include setup.spice
* the input sources Vin_fall and Vin_rise, shaped as the engine's edge, are in setup.spice

Vgnd vgnd 0 0

* OUTPUT FALLS
Vpwr_fall vpwr_fall 0 {vdd}
Xfall a_fall vgnd vgnd vpwr_fall vpwr_fall y_fall alstave_jm__dlinv_1
Vload_fall y_fall load_fall 0
Cload_fall load_fall 0 {load}

* OUTPUT RISES
Vpwr_rise vpwr_rise 0 {vdd}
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
