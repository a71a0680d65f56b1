set liberty $::env(ALSTAVE_LIBERTY)
set rtl $::env(ALSTAVE_RTL)

# MAPPING RULES FROM THE LIBERTY FUNCTIONS
# ABC refuses a library whose cells all have one function ("Library with only
# 1 cell classes cannot be used"), and ours has only inverters. cellmatch
# builds techmap rules from the Liberty functions instead.
yosys read_liberty $liberty
yosys design -save liberty_cells
yosys design -reset
yosys read_verilog -icells +/simcells.v
yosys cellmatch -lib liberty_cells {$_NOT_}

# SYNTHESIS
yosys design -reset
yosys read_liberty -lib $liberty
yosys read_verilog $rtl
yosys synth -top delay_chain
yosys techmap -map {%$cellmatch}
yosys setattr -mod -unset keep_hierarchy
yosys flatten -noscopeinfo
yosys opt_clean -purge

# OUTPUT
yosys write_json mapped.json
yosys write_verilog -noattr mapped.v
yosys stat
