* dynlatch_1 D charge with GATE_N low, small-signal capacitance summed over the D swing
.include setup.spice

* SUPPLIES
Vvpwr vpwr 0 {vdd}
Vvgnd vgnd 0 0
Vgate_n gate_n 0 0

* D BIAS AND PROBE
* The bias is a share of the supply set by vshare, so that alter needs no expression.
Vshare share 0 dc 0
Ebias bias 0 share 0 {vdd}
Vprobe d bias dc 0 ac 1
x1 d gate_n vgnd vgnd vpwr vpwr q alstave_jm__dynlatch_1

.control
set num_threads=1
foreach point 0 0.025 0.05 0.075 0.1 0.125 0.15 0.175 0.2 0.225 0.25 0.275 0.3 0.325 0.35 0.375 0.4 0.425 0.45 0.475 0.5 0.525 0.55 0.575 0.6 0.625 0.65 0.675 0.7 0.725 0.75 0.775 0.8 0.825 0.85 0.875 0.9 0.925 0.95 0.975 1
  alter vshare dc = $point
  ac lin 1 1meg 1meg
  let capacitance = -imag(i(vprobe))/(2*pi*1e6)
  echo capacitance_at $point $&capacitance
end
.endc
.end
