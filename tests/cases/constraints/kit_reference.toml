[library]
cells = ["sky130_fd_sc_hd__dfxtp_1"]

[[corner]]
name = "tt_025C_1v80"
lib = ["lib/kit_reference__tt_025C_1v80.lib"]

[[corner]]
name = "ss_100C_1v60"
lib = ["lib/kit_reference__ss_100C_1v60.lib"]

[[corner]]
name = "ff_n40C_1v95"
