# Monitor

The monitor measures the CK high phase in stage delays. A rising CK edge runs down two chains of dlinv stages. Chain B starts about t/2 after chain A, which halves the LSB to t/2. Each chain starts with a pdinv_1, whose setting S2 S1 S0 places chain B's start in steps of about t/8. Every tap drives one dynlatch_1. GATE_N of the latches is driven from CK through kit clock cells. The latches are transparent while CK is high and store their taps when CK falls. In the product each stored tap then goes through a thermenc_1 to give one thermometer bit.

The chain input is launched from CK through a copy of the sampler clock path with its load, plus margin. The falling CK edge must reach the first tap only after every sampler has closed and its hold time has passed (capture margin). The samplers must be transparent before the rising edge reaches the first tap (open margin).

The product netlist (netlist/monitor.spice) has 16 stages per chain. The bench has 8 stages per chain and no thermenc_1. It sweeps the CK high phase across the window in LSB steps and places each code transition by bisection with a fixed number of steps. Neither the netlist nor the bench is built yet, and both need pdinv_1 and dynlatch_1. The rules below apply to them when they are built. Until a rule is met, its row stays in signoff/pending.

## Build rules

| rule | netlist and bench | pending row |
|---|---|---|
| GATE_N load | GATE_N and its launch copy carry the product's 32 sampler gates and the product's clock cells, also in the 8-stage bench | alstave:monitor:gate_load |
| Readout cycle | a divide-by-two enable gates GATE_N and the launch copy through sky130_fd_sc_hd__dlclkp, the divider starts in a set state, and the word is read one CK cycle after capture | alstave:monitor:readout_gate |
| Bench time | one bench transient is timed before the other rules are fixed, and sweep and bisection transients read the word about 1 ns after capture | alstave:monitor:bench_time |
| Shortest opening | the shortest GATE_N low pulse at the latch pins is longer than dynlatch_1's min_pulse_width at the bench's GATE_N slew | alstave:monitor:shortest_opening |
| Start state | every monitor transient starts with each storage node opposite to the value it is expected to store | alstave:monitor:start_state |
| Chain B setting | one setting per process, held over 1.62 V to 1.98 V and -55 C to 125 C, with the offset term taken from the measured drift | alstave:monitor:fixed_setting |
| Retention | D is driven to the rail opposite the stored value from just after the hold time | alstave:monitor:retention_drive |
| Mismatch | the DNL budget holds Monte Carlo terms for the chains at the last stage and for the samplers | jm_cells:spec:chain_mismatch, alstave:monitor:mismatch_dnl |
| Stage fault | the lengthened stage lies in chain A inside the bench, and the transition finder reports codes of zero width | jm_cells:faults:stage_length |

### GATE_N load

The bench keeps 8 stages per chain, but GATE_N and the launch copy are loaded as in the product. The copied path matches the clock delay only up to the trip point of pdinv_1. The rest of the GATE_N edge, until the transmission gates are fully off, and the latch hold time both grow with the GATE_N slew, and that slew can nearly double from 16 to 32 gates. A capture margin measured with 16 gates can therefore turn negative in the product.

The 16 latches on the bench taps are joined by 16 dummies. A dummy keeps only the dynlatch_1 devices whose gates are on GATE_N, which keeps the bench small. The dummies' D inputs are tied alternately to VPWR and VGND, because the idle taps alternate and the gate capacitance of the transmission gate depends on the level it passes.

### Readout cycle

Without gating, the samplers open again at the next CK rise, half a CK period after capture (5 ns at 100 MHz), and a word read after that is the live chain. A divide-by-two enable keeps GATE_N high for the whole CK cycle after a capture, so the samplers reopen every other cycle, as the readout and the retention row assume.

The enable reaches GATE_N through the kit's latch-based clock gate (sky130_fd_sc_hd__dlclkp), so it changes only while CK is low. An enable that switched on the CK edge into a plain AND gate would give runt pulses on GATE_N and on the launch copy. The same gating cell sits in the launch copy, so that the launch still tracks GATE_N. The divider has no defined state at t = 0, so every transient sets it with `.ic` or a reset.

The word is read once, one CK cycle after capture (10 ns at 100 MHz). The bench runs one transient from each divider start state and fails if any GATE_N pulse is narrower than a CK phase.

### Bench time

The signoff step of CI has 20 minutes on 2 cores, which is 2,400 core-s. The bench needs about 500 transients over the four corners and the fault, so each can take at most about 4.8 s. The GATE_N load rule doubles the latches to 32, and a transient that runs to the read time lasts 12 ns or more instead of about 2 ns. We time one bench transient on the CI machine before the other rules are fixed.

To stay inside that time, the sweep and bisection transients end about 1 ns after capture and read the word there. The gated cycle, the reopening and the retention are run in a few transients of their own at each corner.

### Shortest opening

The launch copy puts the first code transition at a CK high phase of only the capture margin plus the hold time, which is tens of ps. The samplers are open for about as long, through a clock path of 50 to 110 ps. After a long high phase the later taps store 'passed', and a short high phase that follows must rewrite them to idle within that opening.

The latches see the GATE_N low pulse, not the CK high phase. The two differ by the rise and fall skew of the clock path, estimated at 5 to 20 ps with 32 gates, and min_pulse_width grows with the slow GATE_N edge. The bench measures the shortest GATE_N low pulse at the latch pins and compares it with dynlatch_1's min_pulse_width at the bench's GATE_N slew. The launch delay is lengthened until the pulse is the longer of the two.

### Start state

An operating point taken with CK low lets every storage node leak to its idle tap level, so a latch that never rewrites would still read the right low code. For this reason every monitor transient starts with `.ic` on each storage node at the value opposite to the one it should capture.

### Chain B setting

A chip in use keeps S2 S1 S0 fixed while the supply and the temperature move. We choose the setting once per process and hold it in the bench over the whole range of 1.62 V to 1.98 V and -55 C to 125 C. The corners ff_n40C_1v98 and ff_n55C_1v98 therefore share one setting. Where the best setting moves by one step (t/8) across that range, the fixed setting is off by up to t/16 + t/8 = 3t/16, which is 0.375 LSB. Together with 0.2 LSB for odd and even widths and 0.05 LSB for the bisection step this is 0.625 LSB, more than the 0.5 LSB limit before any mismatch. The odd and even share is already used by the rise/fall ratio of 1.21 of dlinv_1 at ff_n55C_1v98.

For each process we run every pdinv_1 setting against the chain's t at 1.62, 1.80 and 1.98 V and at -55, 25 and 125 C. The offset term of the DNL budget is set from how far the best setting drifts over these points. If it moves by a step, pdinv_1 needs finer steps, either a fourth select bit (t/16 steps, at most 0.19 LSB) or a trim built from dlinv-type gate loads.

The four spec corners don't reach the worst point of the range for a fixed setting (for example ss at 1.98 V and -55 C). The bench therefore runs dnl once per process with the fixed setting at the worst point that the sweep finds. The datasheet states how the user finds the setting on a chip.

### Retention

retention_ns is measured on the storage node of dynlatch_1, at 125 C at every corner. When CK falls the chain returns to idle, so a passed tap holds its value with D at the opposite rail and the full supply across the closed transmission gate. The retention bench therefore drives D to the opposite rail from just after the hold time. It runs a stored 0 and a stored 1 and reports the shorter time, which must be at least 20 ns (two CK cycles at 100 MHz). The transmission gate is sized for this leakage (see Cell rules).

### Stage fault

A patch (tests/faults/stage_length.patch) doubles the transistor length of one chain stage. It is a `[[fault]]` of signoff/jm_cells.toml and must make the dnl row fail. The patch is not written yet.

A patch on the generated 16-stage netlist can land on stages 9 to 16, which the 8-stage bench does not run, and it is lost when the netlist is regenerated. The netlist generator therefore has an option that names the lengthened stage, a chain A stage inside the bench (for example stage 4), and the patch sets that option.

Where the long stage lands, code widths pair near 0 and 2 LSB, and one bisection bracket can span several codes. The transition finder must place every transition inside such a bracket and report a code of zero width, not stop. The fault run must end with a dnl of at least 0.8 LSB, and the finder has a unit test on a bracket that jumps two codes.

## Cell rules

| rule | cell | requirement | pending row |
|---|---|---|---|
| Chain stage | dlinv | t/2 at least 15 percent below the LSB bound at every corner, with 3 fF and 5 fF taps | alstave:cells:chain_stage |
| Joint sizing | dlinv, dynlatch_1 | stage and sampler front end sized together for equal odd and even code widths | alstave:cells:joint_sizing |
| Gate leakage | dynlatch_1 | transmission gate sized for leakage, with no added storage capacitance | alstave:cells:gate_leakage |
| D capacitance | dynlatch_1 | D pin capacitance measured with GATE_N low | jm_cells:liberty:alstave_jm__dynlatch_1/*/present |

### Chain stage

In a chain with 3 fF per tap, dlinv_1 gives t = 51.7 ps at tt_025C_1v80, so t/2 = 25.9 ps against the 25 ps bound. dlinv_2 gives t/2 = 17.8 ps (doc/cells.md, from `.venv/bin/python -m alstave.sizing`). The 3 fF tap load is an estimate. By hand estimate an open dynlatch_1 loads its tap with 3.5 to 5 fF, which would put dlinv_1 at 27 to 32 ps.

The chain is run at all four corners with 3 fF and 5 fF taps. The stage (dlinv_2 or a size between the two) must give t/2 at least 15 percent below the bound, which is 21.25 ps at tt_025C_1v80 and the ff corners and 42.5 ps at ss_125C_1v62. The bench's lsb rows then judge the choice with the real samplers. The stage is not chosen yet.

### Joint sizing

Sizing the stages for equal 50 percent delays leaves finding 2 of the first design review open. By hand estimate, with a sampler that decides near 0.43 VPWR and tap edges of about 80 ps full swing at tt, alternate code widths move by about 11 ps (0.43 LSB). The measured rise/fall ratios add 0.17 to 0.19 LSB of drift across corners. Together that is two to three times the 0.2 LSB share of the DNL budget.

We sketch the front end of dynlatch_1 (transmission gate, storage node and output inverter) now and size it together with the stage. The run is an 8-stage chain with 16 sampler sketches at each corner, with the CK high phase swept in 0.05 LSB steps over two adjacent codes. It reports the odd to even code width ratio per corner.

### Gate leakage

By hand estimate a closed transmission gate at ff, 1.98 V and 125 C leaks 70 to 120 nA into a storage node of about 2.6 fF. That loses 10 percent of 1.98 V in 4 to 7 ns, against the 20 ns of the retention row. The transmission gate is therefore sized for leakage before the sampler is fixed, with a longer channel (0.3 to 0.5 um) or a high-threshold pfet. Storage capacitance is not added, because it loads the taps and slows the chain. The first run is the retention bench at ff, 1.98 V and 125 C on a sampler sketch, for a stored 0 and a stored 1.

### D capacitance

The D pin capacitance of dynlatch_1 is measured with GATE_N low (transparent), because that is the load a tap sees while the edge runs down the chain. With GATE_N high the storage node is cut off, and the Liberty would give a smaller tap load than the chain has. The timed-path check has little margin for that (see the design review, case 8 of the review of the first build).

## DNL budget

The DNL limit of 0.5 LSB is spent as follows.

| term | share | source |
|---|---|---|
| odd and even code widths | 0.2 LSB | dlinv and dynlatch_1 sized together, across corners |
| chain B offset | from the measured drift of the fixed setting, 0.125 LSB if it does not move | pdinv_1 sweep over supply and temperature |
| bisection step | 0.05 LSB | bench |
| chain mismatch | 3 sigma of the code width error at the last stage | Monte Carlo |
| sampler mismatch | 3 sigma of the difference of two sampler delays | Monte Carlo |

Chains A and B are never realigned after their start. The spacing of tap k of chain A from tap k of chain B therefore holds the mismatch of 2k stages, and its sigma is sqrt(2k) times the sigma of one stage, 5.7 times at stage 16. The nominal dnl row runs 8 stages without mismatch, so it can't see this term.

With 0.375 LSB spent on the first three terms, 0.125 LSB (0.0625 t) remains for both mismatch terms.

The chain term is measured by benches/chain_mismatch.sp, which the rows chain_mismatch, chain_mismatch_tap1 and chain_mismatch_tap8 of signoff/jm_cells.toml run. Two 16-stage dlinv_1 chains with 3 fF taps start from one CK edge on the tt_mm models, and each of 100 samples, on signoff's fixed seeds, prints the spacing of tap k of chain A from tap k of chain B in LSB (t/2 of the same sample). Chain B starts together with chain A, because pdinv_1 is not built yet, so the nominal spacing is zero. Each row holds the spacing to 0.5 LSB at 3 sigma about the mean. Only the tap 16 row gates, and the other two are stretch rows.

| tap | mean less 3 sigma (LSB) | mean plus 3 sigma (LSB) | sigma (LSB) |
|---|---|---|---|
| 1 | -0.52 | 0.56 | 0.18 |
| 8 | -1.58 | 1.69 | 0.55 |
| 16 | -2.37 | 2.48 | 0.81 |

These figures come from `signoff sim signoff/jm_cells.toml chain_mismatch` on commit 4f7b3aa (build/signoff/jm_cells.sim.chain_mismatch/spec/table.md), and each sigma is a sixth of the range that signoff printed. The tap 1 spacing has a sigma of 0.18 LSB, or 0.09 t, so one stage has a delay sigma of about 0.09 t / sqrt(2), 6.4 percent of t. That is three to four times the Pelgrom estimate of 1.5 to 2 percent that this budget first assumed.

The chain term alone misses 0.5 LSB at every tap, tap 1 included, so no chain length meets it with dlinv_1. If the relative delay sigma falls as one over the square root of the gate area, tap 16 would need stages of about 25 times the area of dlinv_1 to reach 0.5 LSB and about 400 times to fit the 0.125 LSB left in the budget. Each sampler adds about 1 ps of delay sigma by estimate, 0.16 LSB at 3 sigma for two samplers, which is not measured until dynlatch_1 is built.

The remedy must be chosen before more cells are sized, because each choice changes the stage and sampler sizes. The candidates are a per-chip calibration of code widths by a code-density test, much larger stages, or chain B taps interpolated from chain A. The choice changes the plan and is not made yet, so the row chain_mismatch stays in signoff/pending with its figure.
