* Pin D of alstave_jm__dynlatch_1 driven with the latch closed: the check deck of
* tests/test_closed.py, written apart from alstave/decks/closed_input.sp.j2.
* The test fills in the dollar fields: the model lines, the netlist, the corner's supply and
* temperature, the two edges of D as PWL pairs (time in s, level in V) and the stop time.
$models
.include $netlist
.temp $temp

Vpwr pwr 0 $vdd
* GATE_N low from the start, so that the store follows D; it rises at 0.5 ns over 0.05 ns
Vgate gate 0 pwl(0 0 0.5n 0 0.55n $vdd)

* one copy of the cell for each edge; the drive's own current is read, no ammeter source
* subcircuit pins: D GATE_N VGND VNB VPB VPWR Q_N
Vup dup 0 pwl($rise)
Xup dup gate 0 0 pwr pwr qup alstave_jm__dynlatch_1
Vdown ddown 0 pwl($fall)
Xdown ddown gate 0 0 pwr pwr qdown alstave_jm__dynlatch_1

.control
set wr_singlescale
set wr_vecnames
tran 0.1p $stop
wrdata up.txt v(dup) i(vup)
wrdata down.txt v(ddown) i(vdown)
.endc
.end
