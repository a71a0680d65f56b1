    cell ("alstave_jm__dlinv_1") {
        leakage_power () {
            value : 0.0030000000;
            when : "!A";
        }
        leakage_power () {
            value : 0.4500000000;
            when : "A";
        }
        area : 3.7536000000;
        cell_leakage_power : 0.2265000000;
        pin ("A") {
            capacitance : 0.0020000000;
            direction : "input";
            fall_capacitance : 0.0019000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0021000000;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_2_2") {
                    index_1("0.0100000000, 0.0500000000");
                    index_2("0.0005000000, 0.0020000000");
                    values("-0.0020000000, -0.0018000000", \
                        "-0.0023000000, -0.0022000000");
                }
                related_pin : "A";
                rise_power ("power_outputs_2_2") {
                    index_1("0.0100000000, 0.0500000000");
                    index_2("0.0005000000, 0.0020000000");
                    values("0.0043000000, 0.0044000000", \
                        "0.0041000000, 0.0042000000");
                }
            }
            max_capacitance : 0.1700000000;
            timing () {
                cell_fall ("del_1_2_2") {
                    index_1("0.0100000000, 0.0500000000");
                    index_2("0.0005000000, 0.0020000000");
                    values("0.0120000000, 0.0180000000", \
                        "0.0250000000, 0.0310000000");
                }
                related_pin : "A";
            }
        }
    }
