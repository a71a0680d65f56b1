set liberty $::env(ALSTAVE_LIBERTY)
set rtl $::env(ALSTAVE_RTL)

# SYNTHESIS
# The encoder is instantiated from its own file beside the readout.
yosys read_liberty -lib $liberty
yosys read_verilog [file join [file dirname $rtl] therm_encoder.v]
yosys read_verilog $rtl
yosys synth -flatten -top therm_readout
yosys select -assert-min 1 t:\$_DFF_P_

# REGISTERS
yosys dfflibmap -liberty $liberty

# MAPPING
# The clock cells are kept for clock nets, so ABC maps data logic without them.
yosys abc -liberty $liberty -dont_use *__clkinv_* -dont_use *__clkbuf_*
yosys opt_clean -purge

# STORAGE CHECK
# A register that dfflibmap left as a generic cell, or mapped onto any flip-flop
# or latch but dfxtp_1, stops the run.
yosys select -assert-none t:\$*
yosys select -assert-none t:*__df* t:*__sdf* t:*__edf* t:*__dl* t:*__sdl* %u %u %u %u \
  t:sky130_fd_sc_hd__dfxtp_1 %d
yosys select -assert-min 1 t:sky130_fd_sc_hd__dfxtp_1

# OUTPUT
# The instances and nets take short public names, so the JSON and Verilog
# netlists and the OpenSTA pin names all agree.
yosys rename -enumerate -pattern n% w:*
yosys rename -enumerate -pattern g% c:*
yosys write_json mapped.json
yosys write_verilog -noattr mapped.v
yosys stat
