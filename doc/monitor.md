# Monitor

The monitor measures the CK high phase in stage delays. A rising CK edge runs down two chains of dlinv stages. Chain B starts about t/2 after chain A, which halves the LSB to t/2. Each chain starts with a pdinv_1, whose setting S2 S1 S0 places chain B's start in steps of about t/8. Every tap drives one dynlatch_1. GATE_N of the latches is driven from CK through kit clock cells. The latches are transparent while CK is high and store their taps when CK falls. In the product each stored tap then goes through a thermenc_1 to give one thermometer bit.

The chain input is launched from CK through a copy of the sampler clock path with its load, plus margin. The falling CK edge must reach the first tap only after every sampler has closed and its hold time has passed (capture margin). The samplers must be transparent before the rising edge reaches the first tap (open margin).

The product netlist (netlist/monitor.spice) has 16 stages per chain. The bench has 8 stages per chain and no thermenc_1. It sweeps the CK high phase across the window in LSB steps and places each code transition by bisection with a fixed number of steps. Neither the netlist nor the bench is built yet, and both need pdinv_1. The rules below apply to them when they are built. Until a rule is met, its row stays in signoff/pending.

## Build rules

| rule | netlist and bench | pending row |
|---|---|---|
| GATE_N load | GATE_N and its launch copy carry the product's 32 sampler gates and the product's clock cells, also in the 8-stage bench | alstave:monitor:gate_load |
| Readout cycle | a divide-by-two enable gates GATE_N and the launch copy through sky130_fd_sc_hd__dlclkp, the divider starts in a set state, and the word is read one CK cycle after capture | alstave:monitor:readout_gate |
| Bench time | one bench transient is timed before the other rules are fixed, and sweep and bisection transients read the word about 1 ns after capture | alstave:monitor:bench_time |
| Shortest opening | the shortest GATE_N low pulse at the latch pins is longer than dynlatch_1's min_pulse_width at the bench's GATE_N slew | alstave:monitor:shortest_opening |
| Start state | every monitor transient starts with each storage node opposite to the value it is expected to store | alstave:monitor:start_state |
| Chain B setting | one setting per process, held over 1.62 V to 1.98 V and -55 C to 125 C, with the offset term taken from the measured drift | met by rows offset_tt, offset_ss and offset_ff; the dnl run at the worst point is alstave:monitor:fixed_setting |
| Retention | D is driven to the rail opposite the stored value from just after the hold time | met, benches/retention.sp |
| Mismatch | the DNL budget holds Monte Carlo terms for the chains at the last stage and for the samplers | jm_cells:spec:chain_mismatch, alstave:monitor:mismatch_dnl |
| Stage fault | a patch applied to a copy lengthens one chain A stage inside the bench, and the transition finder reports codes of zero width | jm_cells:faults:stage_length |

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

A chip in use keeps S2 S1 S0 fixed while the supply and the temperature move. We choose the setting once per process and hold it over the whole range of 1.62 V to 1.98 V and -55 C to 125 C, so ff_n40C_1v98 and ff_n55C_1v98 share one setting. Chain A keeps setting 0 (`CHAIN_A_SETTING` in alstave/library.py) and chain B the setting of its process (`CHAIN_B_SETTING`).

benches/pdinv_offset.sp runs chain A and chain B at all eight settings from one CK edge. Each chain is a pdinv_1 and four dlinv_2, every tap sampled, and the bench prints for each setting the spacing of tap 2 of chain B after tap 2 of chain A, less t/2, in LSB of t/2. The rows offset_tt, offset_ss and offset_ff of signoff/jm_cells.toml hold chain B's setting of each process to 0.125 LSB at 1.62, 1.80 and 1.98 V and -55, 25 and 125 C. A downstream tap is read, not the pdinv_1 output, because the slower edge of a loaded pdinv_1 also slows the next stage. A first cell whose loads gave steps of t/8 at its own output gave steps of about 2.4 t/8 at tap 2.

| process | setting kept | offset error over the range (LSB) | worst point |
|---|---|---|---|
| tt | 4 | -0.097 to +0.098 | 1.98 V, 125 C |
| ss | 4 | -0.109 to +0.101 | 1.62 V, -55 C |
| ff | 4 | -0.113 to +0.082 | 1.62 V, -55 C |

Setting 4 holds at every process, within 0.113 LSB at worst. The settings next to it are 0.27 LSB away, so one step is about 1.05 t/8. The figures come from `signoff sim -j 6 signoff/jm_cells.toml pdinv_offset` (36 runs in 52 s on 6 cores, on the cell of commit 0720cda), with the choice and the steps from `.venv/bin/python -m alstave.offset` on its output folder, which picks the setting whose worst error over the range is least and takes the lower setting of a tie.

On a chip the setting is found as on this bench, by the code density of a long run of uncorrelated CK phases: with the right setting the odd and even codes of chain A and chain B come out equally often. The four spec corners don't reach every point of the range, so the bench runs dnl once per process with the fixed setting at its worst point of the sweep (1.62 V and -55 C at ss and ff, 1.98 V and 125 C at tt). That run needs the monitor bench and stays in `alstave:monitor:fixed_setting`.

### Retention

retention_ns is measured on the storage node of dynlatch_1, at 125 C at every corner. When CK falls the chain returns to idle, so a passed tap holds its value with D at the opposite rail and the full supply across the closed transmission gate. The retention bench therefore drives D to the opposite rail from just after the hold time. It runs a stored 0 and a stored 1 and reports the shorter time, which must be at least 20 ns (two CK cycles at 100 MHz). The transmission gate is sized for this leakage (see Cell rules).

### Stage fault

A patch (tests/faults/stage_length.patch) doubles the transistor length of one chain stage. It is a `[[fault]]` of signoff/jm_cells.toml and must make the dnl row fail. The patch is not written yet.

A patch on the generated 16-stage netlist can land on stages 9 to 16, which the 8-stage bench does not run, and it is lost when the netlist is regenerated. The patch therefore edits the device lines of one chain A stage inside the bench (for example stage 4) in the template that generates the monitor netlist, and `build` regenerates the netlist in signoff's copy of the project. The product has no option for it. The patch's first lines say that it is a deliberate test bug.

Where the long stage lands, code widths pair near 0 and 2 LSB, and one bisection bracket can span several codes. The transition finder must place every transition inside such a bracket and report a code of zero width, not stop. The fault run must end with a dnl of at least 0.8 LSB, and the finder has a unit test on a bracket that jumps two codes.

## Cell rules

| rule | cell | requirement | pending row |
|---|---|---|---|
| Chain stage | dlinv | t/2 at least 15 percent below the LSB bound at every corner, with a dynlatch_1 on every tap | met, dlinv_2 |
| Joint sizing | dlinv, dynlatch_1 | stage and sampler front end sized together for equal odd and even code widths at the sampler's trip point | met at the taps, not met in capture, alstave:cells:capture_width |
| Gate leakage | dynlatch_1 | transmission gate sized for leakage, with no added storage capacitance | met, Delay-line cells, section Tap sampler |
| D capacitance | dynlatch_1 | D pin capacitance measured with GATE_N low | met, every corner's Liberty |

### Chain stage

The chain stage is dlinv_2. In a chain whose every tap drives a real dynlatch_1 it gives t/2 = 18.2 ps at tt_025C_1v80, 26.2 ps at ss_125C_1v62 and 13.4 to 13.5 ps at the ff corners, which is 27.1 percent below the bound at worst (tt). dlinv_1 gives t/2 = 24.7 ps at tt, only 1.1 percent below the 25 ps bound, and is refused (Delay-line cells, section Chain stage). The bench's lsb rows judge the choice with the whole monitor.

### Joint sizing

The stage pfet is sized in that chain for equal odd and even code widths at the sampler's own trip point, the D level at which a transparent dynlatch_1 switches (0.46 of the supply at tt). The output inverter of the sampler sets that trip point, and of five widths of its pfet the committed 0.42 um gives the least spread across corners. The odd to even ratio of dlinv_2 is 1.000 at tt, 1.026 at ss_125C_1v62, 0.953 at ff_n40C_1v98 and 0.973 at ff_n55C_1v98, which moves a code by at most 0.048 LSB (Delay-line cells, sections Sizing and Results).

Read at the storage nodes behind the transmission gates, the same chain gives ratios of 0.584 to 1.183. The sampler decides on its storage node when GATE_N rises, and the captured codes follow neither reading (Delay-line cells, section Storage node reading, and `alstave:cells:capture_width`).

### Gate leakage

An estimate made before the sampler was built put the leakage of a closed transmission gate at ff, 1.98 V and 125 C at 70 to 120 nA, which would have lost 10 percent of 1.98 V in 4 to 7 ns. The retention bench on the built gate measured far less. With every device at minimum size the storage node holds for 35.5 ns at ff and 125 C, and with the pfet of the gate lengthened to 0.20 um for 311 ns (`signoff sim signoff/jm_cells.toml retention` on commit 5e3ac21). Storage capacitance is not added, because it loads the taps and slows the chain. The sizes and the designs tried are in the cell notes (Delay-line cells, section Tap sampler).

### D capacitance

The D pin capacitance of dynlatch_1 is measured with GATE_N low (transparent), because that is the load a tap sees while the edge runs down the chain. With GATE_N high the storage node is cut off, and the Liberty would give a smaller tap load than the chain has. The timed-path check has little margin for that (see the design review, case 8 of the review of the first build).

## DNL budget

The DNL limit of 0.5 LSB is spent as follows.

| term | share | source |
|---|---|---|
| odd and even code widths | 0.2 LSB | dlinv and dynlatch_1 sized together, across corners |
| chain B offset | 0.113 LSB, the worst error of the fixed setting over 1.62 to 1.98 V and -55 to 125 C | rows offset_tt, offset_ss and offset_ff |
| bisection step | 0.05 LSB | bench |
| chain and sampler mismatch | 3 sigma of the code width error at the last stage, 1.79 LSB measured | Monte Carlo of both chains with their samplers |

Chains A and B are never realigned after their start. The spacing of tap k of chain A from tap k of chain B therefore holds the mismatch of 2k stages, and its sigma is sqrt(2k) times the sigma of one stage, 5.7 times at stage 16. The nominal dnl row runs 8 stages without mismatch, so it can't see this term.

With 0.363 LSB spent on the first three terms (0.2, the measured 0.113 and 0.05), 0.137 LSB (0.068 t) remains for both mismatch terms.

The two mismatch terms are measured together by benches/chain_mismatch.sp, which the rows chain_mismatch, chain_mismatch_tap1, chain_mismatch_tap4, chain_mismatch_tap8 and stage_sigma of signoff/jm_cells.toml run. Two 16-stage dlinv_2 chains start from one CK edge on the tt_mm models, and every tap drives a transparent dynlatch_1. Each of 100 samples, on signoff's fixed seeds, prints the spacing of tap k of chain A from tap k of chain B, read where the Q_N of their samplers cross half the supply, in LSB (t/2 of the same sample). That crossing follows the storage node passing the sampler's own trip point, so the sampler's transmission gate and output inverter are in the figure, and so is the small delay of the unloaded output inverter. Chain B starts together with chain A, because pdinv_1 is not built yet, so the nominal spacing is zero. Each row holds the spacing to 0.5 LSB at 3 sigma about the mean. Only the tap 16 row gates, and the others are stretch rows. benches/chain_mismatch_wide.sp is the same bench with every stage made of two dlinv_2 in parallel (rows chain_mismatch_wide and chain_mismatch_wide_tap8).

| bench | tap | mean less 3 sigma (LSB) | mean plus 3 sigma (LSB) | sigma (LSB) |
|---|---|---|---|---|
| dlinv_2 | 1 | -0.49 | 0.49 | 0.16 |
| dlinv_2 | 4 | -1.22 | 1.12 | 0.39 |
| dlinv_2 | 8 | -1.60 | 1.46 | 0.51 |
| dlinv_2 | 16 | -1.79 | 1.72 | 0.58 |
| two dlinv_2 per stage | 1 | -0.49 | 0.52 | 0.17 |
| two dlinv_2 per stage | 8 | -1.47 | 1.56 | 0.50 |
| two dlinv_2 per stage | 16 | -1.46 | 1.44 | 0.48 |

The delay of one dlinv_2 stage with its sampler's load (stage 9 of chain A, at 50 percent of its taps) has a mean of 32.3 ps and a sigma of 1.31 ps, 4.05 percent, against 2.33 percent for the double stage. The LSB itself (t/2 from taps 1 to 16 of one chain) has a sigma of 0.82 percent.

These figures come from `signoff sim -j 2 --out build/signoff/mm_main2 signoff/jm_cells.toml chain_mismatch` and the same with `--out build/signoff/mm_wide2` and `chain_mismatch_wide`, on the benches of this change (132 s and 192 s on two cores), with the sigmas from `.venv/bin/python -m alstave.mismatch` on their sample folders under spec/. The benches first ran with a 0.5 ps step to 1.5 ns and then with the committed 1 ps step to 1 ns, and every figure agreed to four digits.

The 32 stages of two 16-stage chains would give sqrt(32) times 4.05 percent of t, or 0.46 LSB sigma, from the stages alone. The measured sigma at tap 16 is 0.58 LSB, and doubling the stage area lowers it only to 0.48 LSB, while tap 4 and tap 8 hardly change. The samplers therefore carry most of the term. At tap 8, an even tap whose storage node rises through the transmission gate, the Q_N crossing of chain A has a sigma of 6.4 ps against 3.3 ps at the tap itself, and at tap 16 7.6 ps against 4.8 ps. The earlier bench with dlinv_1 and 3 fF capacitors in place of the samplers gave 2.48 LSB at tap 16 (commit 4f7b3aa).

The term misses 0.5 LSB from tap 4 on, and only tap 1 meets it (0.49 LSB), so neither a shorter chain nor a larger stage reaches the budget, which leaves 0.137 LSB for mismatch. The remedy must be chosen before the monitor is built: a per-chip calibration of code widths by a code-density test, a larger transmission gate (which costs retention and D load), or chain B taps interpolated from chain A. The choice changes the plan and is not made yet, so the row chain_mismatch stays in signoff/pending with its figure.
