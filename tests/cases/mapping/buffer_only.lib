library ("alstave_jm__tt_025C_1v80") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    cell ("alstave_jm__dlbuf_1") {
        area : 5.0048;
        pin ("A") {
            direction : "input";
            capacitance : 0.0020;
        }
        pin ("X") {
            direction : "output";
            function : "A";
        }
    }
}
