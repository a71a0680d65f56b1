library ("sky130_fd_sc_hd__tt_025C_1v80") {
    cell ("sky130_fd_sc_hd__dlxtn_1") {
        pin ("D") {
            direction : "input";
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.1094219000, 0.2699362000, 0.4400208000", \
                        "0.0746400000, 0.2327129000, 0.3991354000", \
                        "0.0974264000, 0.2469544000, 0.4097148000");
                }
                related_pin : "GATE_N";
                timing_type : "setup_rising";
