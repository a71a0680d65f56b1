* sky130_fd_sc_hd__inv_1 supply current with the input held, averaged over a settled transient
.include setup.spice

Vgnd vgnd 0 0

* INPUT LOW
Vpwr_low vpwr_low 0 {vdd}
Vin_low a_low 0 0
Xlow a_low vgnd vgnd vpwr_low vpwr_low y_low sky130_fd_sc_hd__inv_1

* INPUT HIGH
Vpwr_high vpwr_high 0 {vdd}
Vin_high a_high 0 {vdd}
Xhigh a_high vgnd vgnd vpwr_high vpwr_high y_high sky130_fd_sc_hd__inv_1

.control
set num_threads=1
tran 1n 200n
meas tran low_current avg i(vpwr_low) from=100n to=200n
meas tran high_current avg i(vpwr_high) from=100n to=200n
print low_current high_current
.endc
.end
