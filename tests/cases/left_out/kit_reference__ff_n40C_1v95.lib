/* Stand-in for a left-out corner's Liberty; only its cell groups are read. */
library ("kit_reference__ff_n40C_1v95") {
    time_unit : "1ns";
    cell ("sky130_fd_sc_hd__inv_1") {
        area : 4.3792;
    }
    cell ("sky130_fd_sc_hd__nand2_1") {
        area : 4.3792;
    }
}
