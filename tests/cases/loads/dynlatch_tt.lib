/* written by hand for tests/test_loads.py */
library ("alstave_jm__tt_025C_1v80") {
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    cell ("alstave_jm__dynlatch_1") {
        pin ("D") {
            direction : "input";
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.2030, 0.2130, 0.2230", \
                        "0.3030, 0.3130, 0.3230", \
                        "0.4030, 0.4130, 0.4230");
                }
                related_pin : "GATE_N";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.2500, 0.2600, 0.2700", \
                        "0.3500, 0.3600, 0.3700", \
                        "0.4500, 0.4600, 0.4700");
                }
                timing_type : "setup_rising";
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.0970, -0.0870, -0.0770", \
                        "0.0030, 0.0130, 0.0230", \
                        "0.1030, 0.1130, 0.1230");
                }
                related_pin : "GATE_N";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.0500, -0.0400, -0.0300", \
                        "0.0500, 0.0600, 0.0700", \
                        "0.1500, 0.1600, 0.1700");
                }
                timing_type : "hold_rising";
            }
        }
        pin ("GATE_N") {
            direction : "input";
            timing () {
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.01, 0.5, 1.5");
                    values("0.0500, 2.2205, 6.6615");
                }
                related_output_pin : "Q_N";
                related_pin : "GATE_N";
                timing_type : "min_pulse_width";
            }
        }
        pin ("Q_N") {
            direction : "output";
        }
    }
}
