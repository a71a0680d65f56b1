    cell ("alstave_jm__dynlatch_1") {
        leakage_power () {
            value : 0.0001000000;
            when : "!D&!GATE_N&Q_N";
        }
        leakage_power () {
            value : 0.0300000000;
            when : "!D&GATE_N&Q_N";
        }
        leakage_power () {
            value : 0.0600000000;
            when : "!D&GATE_N&!Q_N";
        }
        leakage_power () {
            value : 0.0200000000;
            when : "D&!GATE_N&!Q_N";
        }
        leakage_power () {
            value : 0.0610000000;
            when : "D&GATE_N&Q_N";
        }
        leakage_power () {
            value : 0.0160000000;
            when : "D&GATE_N&!Q_N";
        }
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "GATE_N";
                timing_type : "setup_rising";
            }
        }
        pin ("GATE_N") {
            capacitance : 0.0015000000;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0014900000;
            rise_capacitance : 0.0015100000;
            timing () {
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.0470000000, 0.8300000000, 2.5000000000");
                }
                related_output_pin : "Q_N";
                related_pin : "GATE_N";
                timing_type : "min_pulse_width";
            }
        }
    }
