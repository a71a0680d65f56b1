* One alstave_jm__dlinv_2 with an input edge of the closed line's shape: the check deck of
* tests/test_closed.py, written apart from alstave/decks/delay.sp.j2.
* The test fills in the dollar fields: the model lines, the netlists, the corner's supply and
* temperature, the falling and the rising A as PWL pairs (time in s, level in V), the
* load of each copy and the stop time.
$models
.include $stage
.include $sampler
.option gmin=1e-15
.temp $temp

Vpwr pwr 0 $vdd
* subcircuit pins: A VGND VNB VPB VPWR Y and D GATE_N VGND VNB VPB VPWR Q_N
Vdown adown 0 pwl($fall)
Xdown adown 0 0 pwr pwr ydown alstave_jm__dlinv_2
Vup aup 0 pwl($rise)
Xup aup 0 0 pwr pwr yup alstave_jm__dlinv_2
$loads

.control
set wr_singlescale
set wr_vecnames
tran 0.1p $stop
wrdata down.txt v(adown) v(ydown)
wrdata up.txt v(aup) v(yup)
.endc
.end
