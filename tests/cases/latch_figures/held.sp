* alstave_jm__dynlatch_1 held states with the store node held at its rail, operating point
.include setup.spice

* Each store source drives the cell's internal node by its flattened name
* (instance.store), so the real netlist is used and nothing is copied from it.
* The store sources' own power is left out of the figures.

Vvgnd vgnd 0 0

* D LOW, STORE LOW
Vvpwr_d0_s0 vpwr_d0_s0 0 {vdd}
Vd_d0_s0 d_d0_s0 0 0
Vgate_n_d0_s0 gate_n_d0_s0 0 {vdd}
Vstore_d0_s0 xd0_s0.store 0 0
Xd0_s0 d_d0_s0 gate_n_d0_s0 vgnd vgnd vpwr_d0_s0 vpwr_d0_s0 q_n_d0_s0 alstave_jm__dynlatch_1

* D LOW, STORE HIGH
Vvpwr_d0_s1 vpwr_d0_s1 0 {vdd}
Vd_d0_s1 d_d0_s1 0 0
Vgate_n_d0_s1 gate_n_d0_s1 0 {vdd}
Vstore_d0_s1 xd0_s1.store 0 {vdd}
Xd0_s1 d_d0_s1 gate_n_d0_s1 vgnd vgnd vpwr_d0_s1 vpwr_d0_s1 q_n_d0_s1 alstave_jm__dynlatch_1

* D HIGH, STORE LOW
Vvpwr_d1_s0 vpwr_d1_s0 0 {vdd}
Vd_d1_s0 d_d1_s0 0 {vdd}
Vgate_n_d1_s0 gate_n_d1_s0 0 {vdd}
Vstore_d1_s0 xd1_s0.store 0 0
Xd1_s0 d_d1_s0 gate_n_d1_s0 vgnd vgnd vpwr_d1_s0 vpwr_d1_s0 q_n_d1_s0 alstave_jm__dynlatch_1

* D HIGH, STORE HIGH
Vvpwr_d1_s1 vpwr_d1_s1 0 {vdd}
Vd_d1_s1 d_d1_s1 0 {vdd}
Vgate_n_d1_s1 gate_n_d1_s1 0 {vdd}
Vstore_d1_s1 xd1_s1.store 0 {vdd}
Xd1_s1 d_d1_s1 gate_n_d1_s1 vgnd vgnd vpwr_d1_s1 vpwr_d1_s1 q_n_d1_s1 alstave_jm__dynlatch_1

.control
set num_threads=1
op
print v(q_n_d0_s0) v(q_n_d0_s1) v(q_n_d1_s0) v(q_n_d1_s1)
print v(vpwr_d0_s0) i(vvpwr_d0_s0) v(d_d0_s0) i(vd_d0_s0) v(gate_n_d0_s0) i(vgate_n_d0_s0)
print v(vpwr_d0_s1) i(vvpwr_d0_s1) v(d_d0_s1) i(vd_d0_s1) v(gate_n_d0_s1) i(vgate_n_d0_s1)
print v(vpwr_d1_s0) i(vvpwr_d1_s0) v(d_d1_s0) i(vd_d1_s0) v(gate_n_d1_s0) i(vgate_n_d1_s0)
print v(vpwr_d1_s1) i(vvpwr_d1_s1) v(d_d1_s1) i(vd_d1_s1) v(gate_n_d1_s1) i(vgate_n_d1_s1)
.endc
.end
