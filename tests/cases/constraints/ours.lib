library ("kit_reference_case") {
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
                    values("0.1980000000, 0.8500000000");
                }
                related_output_pin : "Q";
                related_pin : "CLK";
                rise_constraint ("constraint_2_0_1") {
                    index_1("0.0100000000, 0.5000000000");
                    values("0.1800000000, 0.8350000000");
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
                    values("0.1100000000, 0.3000000000", \
                        "-0.0120000000, 0.2300000000");
                }
                related_pin : "CLK";
                rise_constraint ("vio_2_2_1") {
                    index_1("0.0100000000, 0.5000000000");
                    index_2("0.0100000000, 0.5000000000");
                    values("0.0520000000, 0.1500000000", \
                        "-0.0150000000, 0.0900000000");
                }
                timing_type : "setup_rising";
            }
            timing () {
                fall_constraint ("vio_2_2_1") {
                    index_1("0.0100000000, 0.5000000000");
                    index_2("0.0100000000, 0.5000000000");
                    values("-0.0490000000, -0.3400000000", \
                        "0.0610000000, -0.1500000000");
                }
                related_pin : "CLK";
                rise_constraint ("vio_2_2_1") {
                    index_1("0.0100000000, 0.5000000000");
                    index_2("0.0100000000, 0.5000000000");
                    values("-0.0200000000, -0.1400000000", \
                        "0.0400000000, -0.0580000000");
                }
                timing_type : "hold_rising";
            }
        }
    }
}
