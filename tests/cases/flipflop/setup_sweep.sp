* sky130_fd_sc_hd__dfxtp_1 setup of a rising D, swept in data offset
.include setup.spice
.option gmin=1e-15
.param ramp={slew/0.6} load_rise={0.1n+ramp/2} load_fall={load_rise+0.3n}

* A clock pulse first stores the low D. D then rises offset ahead of the timed
* clock edge, both taken at their 50 % points. The clock edge stays put and D
* moves, and trial -1, with D far ahead, gives the reference delay.

* SUPPLIES AND INPUTS
Vvpwr vpwr 0 {vdd}
Vvgnd vgnd 0 0
Vclk clk 0 pwl(0 0 {load_rise-ramp/2} 0 {load_rise+ramp/2} {vdd}
+ {load_fall-ramp/2} {vdd} {load_fall+ramp/2} 0 {clock-ramp/2} 0 {clock+ramp/2} {vdd})
Vd d 0 pwl(0 0 {clock-ahead-ramp/2} 0 {clock-ahead+ramp/2} {vdd})

* CELL AND LOAD
Xdut clk d vgnd vgnd vpwr vpwr q sky130_fd_sc_hd__dfxtp_1
Cload q 0 {load}

* VALUES FOR THE LOOP
.csparam vdd={vdd}
.csparam ramp={ramp}
.csparam clock={clock}
.csparam ahead={ahead}
.csparam first={first}
.csparam spacing={spacing}
.csparam count={count}
.csparam settle={settle}
.csparam keep={keep}
.csparam step={step}

.control
set num_threads=1
let half = vdd / 2
let after = clock - 0.5e-9
let window_from = clock + ramp / 2 + settle
let window_to = window_from + keep
let stop = window_to + 10e-12

let index = -1
while index < count
  if index < 0
    let offset = ahead
  else
    let offset = first + index * spacing
  end
  let rise_from = clock - offset - ramp / 2
  let rise_to = rise_from + ramp
  alter @vd[pwl] = [ 0 0 $&rise_from 0 $&rise_to $&vdd ]
  echo "SWEEP begin $&index"
  tran $&step $&stop 0 $&step
  * a trial that misses the capture never crosses, so its delay stays empty
  meas tran delay trig v(clk) val=$&half td=$&after rise=1 targ v(q) val=$&half td=$&after rise=1
  meas tran low min v(q) from=$&window_from to=$&window_to
  meas tran high max v(q) from=$&window_from to=$&window_to
  echo "SWEEP trial offset=$&offset delay=$&delay low=$&low high=$&high"
  echo "SWEEP end $&index"
  destroy all
  let index = index + 1
end
.endc
.end
