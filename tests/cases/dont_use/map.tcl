set liberty $::env(ALSTAVE_LIBERTY)
set rtl $::env(ALSTAVE_RTL)

# INVERTER RULES FROM THE LIBERTY FUNCTIONS
# as in yosys/delay_chain.tcl, because ABC refuses a library of inverters only
yosys read_liberty $liberty
yosys design -save liberty_cells
yosys design -reset
yosys read_verilog -icells +/simcells.v
yosys cellmatch -lib liberty_cells {$_NOT_}

# SYNTHESIS
yosys design -reset
yosys read_liberty -lib $liberty
yosys read_verilog $rtl
yosys synth -top latch_and_inverter
yosys techmap -map {%$cellmatch}
yosys flatten -noscopeinfo
yosys opt_clean -purge
yosys write_json combinational.json

# LATCH
# dfflibmap stops with an error when the library offers no latch it may use
yosys dfflibmap -liberty $liberty
yosys write_json mapped.json
