* dynlatch_1 retention of a stored 1 and a stored 0 with D at the opposite rail
* ngspice's default gmin of 1e-12 S across each junction leaks more than an off nfet
.option gmin=1e-15
.param ramp=100p
.param close=1n
.param switch={close+ramp+200p}

* SUPPLIES
Vvpwr vpwr 0 {vdd}
Vvgnd vgnd 0 0

* GATE_N
Vgate_n gate_n 0 pwl(0 0 {close} 0 {close+ramp} {vdd})

* STORED 1
* D leaves 200 ps after GATE_N has reached the rail. That is an estimate of the
* hold time, which is not characterised yet.
Vd_one d_one 0 pwl(0 {vdd} {switch} {vdd} {switch+ramp} 0)
xone d_one gate_n vgnd vgnd vpwr vpwr q_one alstave_jm__dynlatch_1

* STORED 0
Vd_zero d_zero 0 pwl(0 0 {switch} 0 {switch+ramp} {vdd})
xzero d_zero gate_n vgnd vgnd vpwr vpwr q_zero alstave_jm__dynlatch_1

* HOLD
* The hold is run to 20 us, then 2 ms, then 200 ms, until both nodes have left
* their band, each run with steps of at most 1/10000 of its length. One 200 ms
* run would step 20 us across the 311 ns retention at ff.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach stop 20u 2m 200m
  let step = $stop/10000
  tran 1p $stop 0 $&step
  let rail = v(vpwr)[0]
  let lowest = vecmin(v(xone.store))
  let highest = vecmax(v(xzero.store))
  if (lowest lt 0.9*rail) and (highest gt 0.1*rail)
    break
  end
end
wrdata retention.txt v(vpwr) v(d_one) v(xone.store) v(d_zero) v(xzero.store)
.endc
.end
