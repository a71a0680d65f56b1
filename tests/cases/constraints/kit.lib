library ("kit_case") {
    time_unit : "1ns";
    lu_table_template ("constraint_2_0_1") {
        variable_1 : "related_pin_transition";
        index_1("1, 2");
    }
    lu_table_template ("vio_2_2_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2");
        index_2("1, 2");
    }
    cell ("sky130_fd_sc_hd__dfxtp_1") {
        pin ("CLK") {
            direction : "input";
            timing () {
                fall_constraint ("constraint_2_0_1") {
                    index_1("0.0100000000, 0.5000000000");
                    values("0.2100000000, 0.8400000000");
                }
                related_output_pin : "Q";
                related_pin : "CLK";
                rise_constraint ("constraint_2_0_1") {
                    index_1("0.0100000000, 0.5000000000");
                    values("0.1700000000, 0.8300000000");
                }
                timing_type : "min_pulse_width";
            }
        }
        pin ("D") {
            direction : "input";
            timing () {
                fall_constraint ("vio_2_2_1") {
                    index_1("0.0100000000, 0.5000000000");
                    index_2("0.0100000000, 0.5000000000");
                    values("0.1000000000, 0.3200000000", \
                        "-0.0110000000, 0.2000000000");
                }
                related_pin : "CLK";
                rise_constraint ("vio_2_2_1") {
                    index_1("0.0100000000, 0.5000000000");
                    index_2("0.0100000000, 0.5000000000");
                    values("0.0500000000, 0.1600000000", \
                        "-0.0180000000, 0.0840000000");
                }
                timing_type : "setup_rising";
            }
            timing () {
                fall_constraint ("vio_2_2_1") {
                    index_1("0.0100000000, 0.5000000000");
                    index_2("0.0100000000, 0.5000000000");
                    values("-0.0470000000, -0.3000000000", \
                        "0.0640000000, -0.1400000000");
                }
                related_pin : "CLK";
                rise_constraint ("vio_2_2_1") {
                    index_1("0.0100000000, 0.5000000000");
                    index_2("0.0100000000, 0.5000000000");
                    values("-0.0250000000, -0.1300000000", \
                        "0.0360000000, -0.0600000000");
                }
                timing_type : "hold_rising";
            }
        }
    }
}
