set liberty $::env(ALSTAVE_LIBERTY)
set rtl $::env(ALSTAVE_RTL)

# SYNTHESIS
yosys read_liberty -lib $liberty
yosys read_verilog $rtl
yosys synth -flatten -top therm_encoder

# MAPPING
# The clock cells are kept for clock nets, so ABC maps data logic without them.
yosys abc -liberty $liberty -dont_use *__clkinv_* -dont_use *__clkbuf_*
yosys opt_clean -purge

# OUTPUT
# The instances and nets take short public names, so the JSON and Verilog
# netlists and the OpenSTA pin names all agree.
yosys rename -enumerate -pattern n% w:*
yosys rename -enumerate -pattern g% c:*
yosys write_json mapped.json
yosys write_verilog -noattr mapped.v
yosys stat
