/* Synthetic values for the path tests: every cell_fall is linear in the input
   slew and every other table is flat, so path sums can be worked by hand. Each
   pdinv_1 setting adds 10 ps to both delays of the one before it. */
library ("alstave_jm__tt_025C_1v80_closed") {
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    default_max_transition : 1.5000000000;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.000000000;
        tree_type : "balanced_tree";
    }
    lu_table_template ("del_1_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
    }
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    nom_process : 1.0000000000;
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;
    cell ("alstave_jm__dlinv_2") {
        area : 3.7536;
        pin ("A") {
            direction : "input";
            capacitance : 0.0020;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_transition : 1.5000000000;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_2_2") {
                    index_1("0.0100000000, 1.0100000000");
                    index_2("0.0010000000, 0.1000000000");
                    values("0.0500000000, 0.0500000000", \
                        "0.0500000000, 0.0500000000");
                }
                cell_fall ("del_1_2_2") {
                    index_1("0.0100000000, 1.0100000000");
                    index_2("0.0010000000, 0.1000000000");
                    values("0.0400000000, 0.0400000000", \
                        "0.1400000000, 0.1400000000");
                }
                rise_transition ("del_1_2_2") {
                    index_1("0.0100000000, 1.0100000000");
                    index_2("0.0010000000, 0.1000000000");
                    values("0.1100000000, 0.1100000000", \
                        "0.1100000000, 0.1100000000");
                }
                fall_transition ("del_1_2_2") {
                    index_1("0.0100000000, 1.0100000000");
                    index_2("0.0010000000, 0.1000000000");
                    values("0.2100000000, 0.2100000000", \
                        "0.2100000000, 0.2100000000");
                }
            }
        }
    }
    cell ("alstave_jm__pdinv_1") {
        area : 17.5168;
        pin ("A") {
            direction : "input";
            capacitance : 0.0020;
        }
        pin ("S0") {
            direction : "input";
            capacitance : 0.0010;
        }
        pin ("S1") {
            direction : "input";
            capacitance : 0.0010;
        }
        pin ("S2") {
            direction : "input";
            capacitance : 0.0010;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_transition : 1.5000000000;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "!S2&!S1&!S0";
                sdf_cond : "!S2 & !S1 & !S0";
                cell_rise ("del_1_2_2") {
                    index_1("0.0100000000, 1.0100000000");
                    index_2("0.0010000000, 0.1000000000");
                    values("0.1200000000, 0.1200000000", \
                        "0.1200000000, 0.1200000000");
                }
                cell_fall ("del_1_2_2") {
                    index_1("0.0100000000, 1.0100000000");
                    index_2("0.0010000000, 0.1000000000");
                    values("0.1000000000, 0.1000000000", \
                        "0.2000000000, 0.2000000000");
                }
                rise_transition ("del_1_2_2") {
                    index_1("0.0100000000, 1.0100000000");
                    index_2("0.0010000000, 0.1000000000");
                    values("0.1100000000, 0.1100000000", \
                        "0.1100000000, 0.1100000000");
                }
                fall_transition ("del_1_2_2") {
                    index_1("0.0100000000, 1.0100000000");
                    index_2("0.0010000000, 0.1000000000");
                    values("0.2100000000, 0.2100000000", \
                        "0.2100000000, 0.2100000000");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "!S2&!S1&S0";
                sdf_cond : "!S2 & !S1 & S0";
                cell_rise ("del_1_2_2") {
                    index_1("0.0100000000, 1.0100000000");
                    index_2("0.0010000000, 0.1000000000");
                    values("0.1300000000, 0.1300000000", \
                        "0.1300000000, 0.1300000000");
                }
                cell_fall ("del_1_2_2") {
                    index_1("0.0100000000, 1.0100000000");
                    index_2("0.0010000000, 0.1000000000");
                    values("0.1100000000, 0.1100000000", \
                        "0.2100000000, 0.2100000000");
                }
                rise_transition ("del_1_2_2") {
                    index_1("0.0100000000, 1.0100000000");
                    index_2("0.0010000000, 0.1000000000");
                    values("0.1100000000, 0.1100000000", \
                        "0.1100000000, 0.1100000000");
                }
                fall_transition ("del_1_2_2") {
                    index_1("0.0100000000, 1.0100000000");
                    index_2("0.0010000000, 0.1000000000");
                    values("0.2100000000, 0.2100000000", \
                        "0.2100000000, 0.2100000000");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "!S2&S1&!S0";
                sdf_cond : "!S2 & S1 & !S0";
                cell_rise ("del_1_2_2") {
                    index_1("0.0100000000, 1.0100000000");
                    index_2("0.0010000000, 0.1000000000");
                    values("0.1400000000, 0.1400000000", \
                        "0.1400000000, 0.1400000000");
                }
                cell_fall ("del_1_2_2") {
                    index_1("0.0100000000, 1.0100000000");
                    index_2("0.0010000000, 0.1000000000");
                    values("0.1200000000, 0.1200000000", \
                        "0.2200000000, 0.2200000000");
                }
                rise_transition ("del_1_2_2") {
                    index_1("0.0100000000, 1.0100000000");
                    index_2("0.0010000000, 0.1000000000");
                    values("0.1100000000, 0.1100000000", \
                        "0.1100000000, 0.1100000000");
                }
                fall_transition ("del_1_2_2") {
                    index_1("0.0100000000, 1.0100000000");
                    index_2("0.0010000000, 0.1000000000");
                    values("0.2100000000, 0.2100000000", \
                        "0.2100000000, 0.2100000000");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "!S2&S1&S0";
                sdf_cond : "!S2 & S1 & S0";
                cell_rise ("del_1_2_2") {
                    index_1("0.0100000000, 1.0100000000");
                    index_2("0.0010000000, 0.1000000000");
                    values("0.1500000000, 0.1500000000", \
                        "0.1500000000, 0.1500000000");
                }
                cell_fall ("del_1_2_2") {
                    index_1("0.0100000000, 1.0100000000");
                    index_2("0.0010000000, 0.1000000000");
                    values("0.1300000000, 0.1300000000", \
                        "0.2300000000, 0.2300000000");
                }
                rise_transition ("del_1_2_2") {
                    index_1("0.0100000000, 1.0100000000");
                    index_2("0.0010000000, 0.1000000000");
                    values("0.1100000000, 0.1100000000", \
                        "0.1100000000, 0.1100000000");
                }
                fall_transition ("del_1_2_2") {
                    index_1("0.0100000000, 1.0100000000");
                    index_2("0.0010000000, 0.1000000000");
                    values("0.2100000000, 0.2100000000", \
                        "0.2100000000, 0.2100000000");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "S2&!S1&!S0";
                sdf_cond : "S2 & !S1 & !S0";
                cell_rise ("del_1_2_2") {
                    index_1("0.0100000000, 1.0100000000");
                    index_2("0.0010000000, 0.1000000000");
                    values("0.1600000000, 0.1600000000", \
                        "0.1600000000, 0.1600000000");
                }
                cell_fall ("del_1_2_2") {
                    index_1("0.0100000000, 1.0100000000");
                    index_2("0.0010000000, 0.1000000000");
                    values("0.1400000000, 0.1400000000", \
                        "0.2400000000, 0.2400000000");
                }
                rise_transition ("del_1_2_2") {
                    index_1("0.0100000000, 1.0100000000");
                    index_2("0.0010000000, 0.1000000000");
                    values("0.1100000000, 0.1100000000", \
                        "0.1100000000, 0.1100000000");
                }
                fall_transition ("del_1_2_2") {
                    index_1("0.0100000000, 1.0100000000");
                    index_2("0.0010000000, 0.1000000000");
                    values("0.2100000000, 0.2100000000", \
                        "0.2100000000, 0.2100000000");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "S2&!S1&S0";
                sdf_cond : "S2 & !S1 & S0";
                cell_rise ("del_1_2_2") {
                    index_1("0.0100000000, 1.0100000000");
                    index_2("0.0010000000, 0.1000000000");
                    values("0.1700000000, 0.1700000000", \
                        "0.1700000000, 0.1700000000");
                }
                cell_fall ("del_1_2_2") {
                    index_1("0.0100000000, 1.0100000000");
                    index_2("0.0010000000, 0.1000000000");
                    values("0.1500000000, 0.1500000000", \
                        "0.2500000000, 0.2500000000");
                }
                rise_transition ("del_1_2_2") {
                    index_1("0.0100000000, 1.0100000000");
                    index_2("0.0010000000, 0.1000000000");
                    values("0.1100000000, 0.1100000000", \
                        "0.1100000000, 0.1100000000");
                }
                fall_transition ("del_1_2_2") {
                    index_1("0.0100000000, 1.0100000000");
                    index_2("0.0010000000, 0.1000000000");
                    values("0.2100000000, 0.2100000000", \
                        "0.2100000000, 0.2100000000");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "S2&S1&!S0";
                sdf_cond : "S2 & S1 & !S0";
                cell_rise ("del_1_2_2") {
                    index_1("0.0100000000, 1.0100000000");
                    index_2("0.0010000000, 0.1000000000");
                    values("0.1800000000, 0.1800000000", \
                        "0.1800000000, 0.1800000000");
                }
                cell_fall ("del_1_2_2") {
                    index_1("0.0100000000, 1.0100000000");
                    index_2("0.0010000000, 0.1000000000");
                    values("0.1600000000, 0.1600000000", \
                        "0.2600000000, 0.2600000000");
                }
                rise_transition ("del_1_2_2") {
                    index_1("0.0100000000, 1.0100000000");
                    index_2("0.0010000000, 0.1000000000");
                    values("0.1100000000, 0.1100000000", \
                        "0.1100000000, 0.1100000000");
                }
                fall_transition ("del_1_2_2") {
                    index_1("0.0100000000, 1.0100000000");
                    index_2("0.0010000000, 0.1000000000");
                    values("0.2100000000, 0.2100000000", \
                        "0.2100000000, 0.2100000000");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "S2&S1&S0";
                sdf_cond : "S2 & S1 & S0";
                cell_rise ("del_1_2_2") {
                    index_1("0.0100000000, 1.0100000000");
                    index_2("0.0010000000, 0.1000000000");
                    values("0.1900000000, 0.1900000000", \
                        "0.1900000000, 0.1900000000");
                }
                cell_fall ("del_1_2_2") {
                    index_1("0.0100000000, 1.0100000000");
                    index_2("0.0010000000, 0.1000000000");
                    values("0.1700000000, 0.1700000000", \
                        "0.2700000000, 0.2700000000");
                }
                rise_transition ("del_1_2_2") {
                    index_1("0.0100000000, 1.0100000000");
                    index_2("0.0010000000, 0.1000000000");
                    values("0.1100000000, 0.1100000000", \
                        "0.1100000000, 0.1100000000");
                }
                fall_transition ("del_1_2_2") {
                    index_1("0.0100000000, 1.0100000000");
                    index_2("0.0010000000, 0.1000000000");
                    values("0.2100000000, 0.2100000000", \
                        "0.2100000000, 0.2100000000");
                }
            }
        }
    }
    cell ("alstave_jm__dlinv_1") {
        area : 5.0048;
        pin ("A") {
            direction : "input";
            capacitance : 0.0040;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_transition : 1.5000000000;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_2_2") {
                    index_1("0.0100000000, 1.0100000000");
                    index_2("0.0010000000, 0.1000000000");
                    values("0.0300000000, 0.0300000000", \
                        "0.0300000000, 0.0300000000");
                }
                cell_fall ("del_1_2_2") {
                    index_1("0.0100000000, 1.0100000000");
                    index_2("0.0010000000, 0.1000000000");
                    values("0.0250000000, 0.0250000000", \
                        "0.1250000000, 0.1250000000");
                }
                rise_transition ("del_1_2_2") {
                    index_1("0.0100000000, 1.0100000000");
                    index_2("0.0010000000, 0.1000000000");
                    values("0.0800000000, 0.0800000000", \
                        "0.0800000000, 0.0800000000");
                }
                fall_transition ("del_1_2_2") {
                    index_1("0.0100000000, 1.0100000000");
                    index_2("0.0010000000, 0.1000000000");
                    values("0.0600000000, 0.0600000000", \
                        "0.0600000000, 0.0600000000");
                }
            }
        }
    }
    cell ("alstave_jm__dynlatch_1") {
        area : 5.7500;
        latch ("IQ","IQ_N") {
            data_in : "D";
            enable : "!GATE_N";
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0030;
        }
        pin ("GATE_N") {
            clock : "true";
            direction : "input";
            capacitance : 0.0015;
        }
        pin ("Q_N") {
            direction : "output";
            function : "IQ_N";
            max_transition : 1.5000000000;
            timing () {
                related_pin : "GATE_N";
                timing_sense : "non_unate";
                timing_type : "falling_edge";
                cell_rise (scalar) {
                    values("0.0400000000");
                }
                cell_fall (scalar) {
                    values("0.0400000000");
                }
                rise_transition (scalar) {
                    values("0.0500000000");
                }
                fall_transition (scalar) {
                    values("0.0500000000");
                }
            }
            timing () {
                related_pin : "D";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise (scalar) {
                    values("0.0300000000");
                }
                cell_fall (scalar) {
                    values("0.0300000000");
                }
                rise_transition (scalar) {
                    values("0.0500000000");
                }
                fall_transition (scalar) {
                    values("0.0500000000");
                }
            }
        }
    }
}
