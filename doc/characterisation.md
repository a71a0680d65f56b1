# Characterisation

`alstave build` characterises every built cell of alstave_jm at the four locked corners with ngspice and writes one Liberty file per corner, lib/alstave_jm__CORNER.lib. The decks are Jinja2 templates under alstave/decks/, rendered into plain ngspice decks, one run folder per ngspice session under build/runs/.

## Method

A cell at one process (tt, ss or ff) is characterised in a handful of sessions, one per step below. Each session loops over every supply and temperature point of its process with `alterparam`, `reset` and `option temp`, so ff_n40C_1v98 and ff_n55C_1v98 share the ff sessions. Every analysis must report the corner's own temperature in its log, or the build stops.

1. The load at which the slower output edge reaches max_transition (1.5 ns) is found by secant steps on the load, at the smallest slew, to within 1 percent. It becomes the last load point and, except for Q_N of dynlatch_1 (section Latch), `max_capacitance`.
2. Leakage is taken from an operating point with the inputs held, for every input state, as the power of all sources. Pin capacitance is the charge drawn from the ideal input source from the start of the input edge until the output has settled (the transient's stop time), divided by VDD, at the third slew and second load point. Stopping at the end of a ramp would miss the Miller charge that flows while the output is still moving. D of dynlatch_1 is the exception of section Pin capacitance, and the view with the samplers closed has its own D and A of dlinv_2 (section Samplers closed).
3. The grid starts from the kit's index points for the kit cell of the same drive (sky130_fd_sc_hd inv_1 for dlinv_1, inv_2 for dlinv_2) at the matching kit corner (tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95). Slews stop at 1.5 ns and loads at the max_transition load.
4. Every edge midpoint and rectangle centre of the grid is simulated and compared with the bilinear interpolation that OpenSTA does. Where a delay or transition misses by more than 2.5 percent or 1 ps, whichever is larger (half of signoff's bound), a midpoint is added to that interval. At most three rounds are run. A cell that still misses signoff's bound of 5 percent or 2 ps afterwards is left out of that corner's Liberty and listed by name with its error.

The input edge of alstave_jm is the chain edge of section Driver waveform, stretched so that its 20 to 80 percent time is the index slew, and the same shape is the `normalized_driver_waveform` of the header. The kit reference keeps the kit's linear ramp. One input edge is simulated per transient. The stop time is the whole input edge plus five expected output transitions (from the load search) plus 50 ps, and the maximum step is a fortieth of the shorter of the input edge and the expected transition. A transient whose output is not within 2 percent of its rail at the stop time is rerun with twice the span, at most three times, and then the build stops with the run folder named. A failed measure, an ngspice error or a missing output line also stops the build with the run folder. No value is ever filled in.

Internal energy is the VPWR energy from the start of the ramp to the stop time, less the leakage of the final state over that window, and less the charge that VPWR gave the load times VDD for a rising output.

Note that the decks load only the MOSFET part of each corner section of libs.tech/combined/sky130.lib.spice (the corner's FET parameters and models_global and models_fet, with the section's own parameters, and the special_nfet_01v8 and special_pfet_01v8_hvt models that the kit's latches and flip-flops use in their feedback). The whole section also loads bipolar, diode, resistor and legacy models that no cell uses. tests/test_models.py runs one dlinv_1 edge both ways at tt 25 C, ss 125 C and ff -55 C and requires the same delay and supply charge within one part per million.

Every deck sets `.option gmin=1e-15`, and so do our signoff benches. ngspice's default gmin of 1e-12 S across a junction at 1.8 V passes 1.8 pA, or 3.2 pW from the supply, while the off-nfet state of dlinv_1 leaks 0.076 pW at tt at 1e-15 S (lib/alstave_jm__tt_025C_1v80.lib of the build below). signoff's own checks of jm_cells run at ngspice's default gmin. Its leakage check takes an operating point of each state at that gmin and at 1e-15 S and accepts either figure, and it recognises a dynamic node that drifts to mid-rail by the difference between the two. With 1e-15 S set for the whole configuration both points were equal, and the held state `!D&GATE_N&Q_N` of dynlatch_1 was compared at 0.66 uW, the crowbar current of the output inverter with its floating input at mid-rail (`signoff run --only liberty,logic,arcs` on a configuration of dynlatch_1 alone, with a tt Liberty built from the latch code before commit 6e01eff).

### Programmable stage

pdinv_1 has one A to Y arc for each setting of S2 S1 S0, and each arc is characterised with the selects held at its own `when`, on one grid that all eight share. Its Liberty gives each arc a `sdf_cond` as well, the same condition in Verilog, which the kit reference leaves out as the kit does. A select pin has no arc, so its capacitance is taken from an edge on it with A and the other selects low, with Y still. The build refuses pdinv_1 at a corner where any cell_rise or cell_fall entry is not longer at the next setting than at the one before, and lists every such entry.

### Latch

dynlatch_1 goes through the same steps, starting from the index points of sky130_fd_sc_hd__dlxtn_1, and through a few of its own (alstave/characterise/latch.py, with the deck template alstave/decks/sequence.sp.j2).

- D to Q_N is timed with GATE_N held low, like an inverter arc. GATE_N to Q_N (`falling_edge`, `non_unate`) is timed in a sequence: the old value is written while GATE_N is low, GATE_N rises and D moves to the new value, each by a 10 ps edge with 0.3 ns between them, and then GATE_N falls with the index slew. Energy and input charge are integrated from the start of that fall.
- Setup and hold of D against GATE_N rising, and the shortest GATE_N low pulse, follow the definition that the kit's latch names in each constraint group (`violation_delay_degrade_pct` of 10), and ours carry the same attribute. D always moves to the level opposite the stored one. A trial passes when Q_N stays within 10 percent of the supply of the rail it should hold over a 1 ns window starting 0.5 ns after GATE_N's closing ramp (for hold, over the whole sequence). For setup and pulse width its delay, from D or from GATE_N falling, must also be no more than 10 percent longer than at the long end of the bracket.
- Each search simulates both ends of its bracket first. The short end must fail and the long end pass, or the build stops and names the run folder. Twelve bisection steps follow, and the table takes the passing end of the last bracket. All points of all corners of a process share one session per step. The points are the kit's constraint slews (0.01, 0.5 and 1.5 ns at tt and ff) capped at 1.5 ns, with their middle added where the cap leaves two.
- The store of dynlatch_1 follows Q_N through the gate to drain capacitance of the output inverter, and a store written close to the inverter's threshold drives a heavier load more slowly into the band. Setup, hold and pulse width therefore change with the load on Q_N, while a constraint table has no load axis. Every search is run with 0, 1, 2.5 and 5 fF on Q_N, and the table takes the longest of the four. `max_capacitance` of Q_N is 5 fF at every corner, which must hold one thermenc_1 input and its wire. The delay tables keep their load axis up to the max_transition load. The kit's latch and flip-flop are searched at the kit's smallest load alone, as the kit's own tables that they are compared with.
- The pulse width is the larger of the two stored levels, and never less than the length of one whole input edge (4.44 times the slew for the chain edge), which is the shortest pulse that reaches the rail, as the kit's tables do with their ramp. A shorter pulse is the sum of its falling and rising edges held between the rails, which is also how signoff builds one.
- With GATE_N high the store of dynlatch_1 floats, and an operating point lets it drift to the level at which its leakage currents balance, near mid-rail, where the output inverter conducts. The leakage of the four held states is therefore taken from an operating point in which a source holds the store at its rail, as the power of VPWR and the input sources. The transparent states use a plain operating point.
- D capacitance is taken with GATE_N low, by the definition of section Pin capacitance. GATE_N capacitance and internal energy come from GATE_N edges with D at the stored level, so Q_N holds still, as the mean over both stored levels.

The same code serves any latch whose enable is active low (`enable : "!PIN"` in its latch group), with the data pin, the enable and the output's polarity taken from that group and the output's function. A latch with a static store (dlxtn_1 of the kit reference) has no storage node named, so its held states are written through the open latch, which then closes before D moves to the state's level. The supply power is averaged over the last tenth of a 1 ms transient whose steps grow to 50 us. The store's internal nodes are charged only by leakage. In probe runs of dfxtp_1 at tt (decks not kept), one held state read 13 nW 3 ns after the last edge and 1.5 nW after 20 ns, and another read 32 pW after 1 us, 12.7 pW after 0.1 ms and 12.5 pW after 1 ms. The output must still show the stored level at the end, or the build stops.

Note that 10 percent of the transparent D to Q_N delay is only a few picoseconds at a light load. The gate starts to close early in a slow GATE_N edge, so the setup time at the 1.5 ns GATE_N slew approaches the part of that ramp before its 50 percent point.

#### Loads on Q_N

`alstave check loads` searches every setup, hold and pulse width entry of dynlatch_1 again at every corner, with the same bisection and criterion. The loads on Q_N lie between those of the tables: 0.5, 1.6 and 3.5 fF, and the A input of an extracted sky130_fd_sc_hd__inv_1 or sky130_fd_sc_hd__xor2_1 with its other input low. An entry fails where the direct figure is longer than the shipped one by more than 5 percent of the direct figure or 2 ps, whichever is larger. CI runs the check, and it also prints how much longer each shipped figure is than the direct one. In `alstave check loads --jobs 6` on the sources of commit 49c7e6d (205 s wall), all 780 entries held:

| corner | largest shortfall of the table | largest surplus of the table |
|---|---|---|
| tt_025C_1v80 | 1.9 ps (setup, D rising, GATE_N 1.5 ns, D 0.01 ns, 0.5 fF) | 736.0 ps (setup, D rising, GATE_N 1.5 ns, D 0.5 ns, 0.5 fF) |
| ss_125C_1v62 | none | 570.4 ps (setup, D falling, GATE_N 1.5 ns, D 1.5 ns, xor2_1) |
| ff_n40C_1v98 | 1.6 ps (setup, D rising, GATE_N 0.5 ns, D 0.01 ns, xor2_1) | 202.0 ps (setup, D rising, GATE_N 1.5 ns, D 0.01 ns, 0.5 fF) |
| ff_n55C_1v98 | 0.8 ps (setup, D rising, GATE_N 0.5 ns, D 0.01 ns, 3.5 fF) | 217.3 ps (setup, D rising, GATE_N 1.5 ns, D 0.01 ns, 0.5 fF) |

The surplus is the price of one table for every load, and it stands in signoff/pending (alstave:cells:constraint_surplus). tests/test_loads.py keeps the fault that the light load hid. The tt setup of 313.6 ps at GATE_N and D slews of 0.5 ns, D rising, which was searched with 0.5 fF on Q_N, fails the criterion with an inv_1 on Q_N, and the committed 484.0 ps passes. In `alstave check loads --corner tt_025C_1v80` on the sources of f23baf9 with the Liberty of 72e8683, 38 of 195 entries failed, and that setup needed 438.0 ps. A single trial at 313.6 ps (`trial_verdict` of alstave/checks/loads.py, same sources) left Q_N at 0.479 V in the window, against 0.18 V allowed. signoff notes that the 5 fF `max_capacitance` lies far below the last load of the tables.

### Flip-flop

dfxtp_1 of the kit reference is characterised by alstave/characterise/flipflop.py, which reuses the latch code with its own sequences. Every sequence starts with a 10 ps clock pulse that stores the old level.

- CLK to Q (`rising_edge`, `non_unate`) is timed from a clock edge at the index slew. D moves to the new level by a 10 ps edge and settles for at least 0.3 ns before that clock edge starts. A sequence whose data edge comes later is refused. Under a heavy load Q needs time to reach the stored level after the storing pulse, so the timed edge waits 1 ns plus five expected output transitions after it, and the build stops if Q is not within 2 percent of the supply of that level when the timed edge starts. Energy and input charge are integrated from the start of the clock edge, and the leakage of the final state is taken off over that window.
- Setup and hold of D against CLK rising, and the shortest CLK high and low pulses, use the kit's definition as for the latch. The clock-to-Q delay is timed in every trial, so each must store the level and push the delay out by no more than 10 percent over the long end of its bracket. A setup trial moves D to the new level gap before the clock edge. A hold trial first settles D at the other level and moves it back gap after the clock edge, so the table's rise_constraint is the trial whose returning D edge rises. A high pulse follows a settled new D. A low pulse follows a clock that stayed high after storing the old level, while D moved. rise_constraint of min_pulse_width is the high pulse and fall_constraint the low one, each the larger of the two data levels and never less than one whole input edge.
- The eight leakage states of CLK, D and Q are held states as above. D capacitance comes from a D edge with CLK low and Q still. CLK capacitance and internal energy come from CLK edges with D at the stored level, as the mean over both levels.
- Constraint points are the kit's own at each corner (0.01, 0.5 and 1.5 ns at tt, 0.01, 2.5 and 5 ns at ss), for the kit's latch too. Our own cells keep the capped points above.

tests/test_flipflop_sweep.py finds the setup of dfxtp_1 at tt for a rising D, with 0.01 ns on CLK and D, by the bisection and again by a deck of its own that sweeps the data offset in 1 ps steps and judges each trial in the test. In its run on commit ca5c181 the bisection gave 73.19 ps and the sweep passed first at 74.19 ps, one step above. The sweep deck places its clock edge 1.5 ns in, later than the characteriser's 0.8 ns, and that alone moved the delay at 73.19 ps by 0.2 ps in scratch runs of the same deck.

## Results

The committed library was built by `alstave build --jobs 6` on the sources of commit 0720cda, with ngspice-45 on 6 cores of an 8-core machine (5,633 s wall, most of it pdinv_1 at ff in one session), and judged by `signoff run -j 6 signoff/jm_cells.toml`. Its liberty, logic and arcs checks pass for every cell that is built, arcs with 473 of 473 items, and the arcs were replayed with the chain edge. The dlinv tables are those of the build on commit 58b9ed3. dynlatch_1 was built again by `alstave build --cell alstave_jm__dynlatch_1 --jobs 3` on the sources of commit 49c7e6d, with its constraints taken over the loads of section Latch (908 s wall on 3 cores). Its delay, transition, energy, capacitance and leakage tables came out the same as in the 58b9ed3 build, and only its constraint tables and `max_capacitance` differ. The CPU figures below come from these two builds. pdinv_1's A capacitance is 4.61 to 4.72 fF and its S0 capacitance 1.31 to 1.37 fF over the corners. The library was built again by `alstave build --jobs 5 --out build/full/lib` on the sources of commit 93e6403, which mark pdinv_1 and dynlatch_1 `dont_use`. Every table came out the same, and the `dont_use` lines are the only difference (2 h 46 min wall on a loaded machine, pdinv_1 at ff taking 9,362 CPU s).

| cell | corner | grid (slews x loads) | last load point (pF) | worst between-point error after refinement |
|---|---|---|---|---|
| dlinv_1 | tt_025C_1v80 | 11 x 12 | 0.1610 | cell_fall, 2.99 ps at 0.863 ns and 5.1 fF |
| dlinv_1 | ss_125C_1v62 | 11 x 13 | 0.1293 | cell_rise, 1.01 ps at 54 ps and 1.3 fF |
| dlinv_1 | ff_n40C_1v98 | 11 x 13 | 0.1886 | cell_fall, 0.88 ps at 88 ps and 3.3 fF |
| dlinv_1 | ff_n55C_1v98 | 11 x 13 | 0.1862 | cell_fall, 4.19 ps at 1.288 ns and 15.8 fF |
| dlinv_2 | tt_025C_1v80 | 10 x 12 | 0.2816 | cell_fall, 5.32 ps at 0.863 ns and 19.2 fF |
| dlinv_2 | ss_125C_1v62 | 10 x 11 | 0.2311 | cell_rise, 1.17 ps at 54 ps and 2.7 fF |
| dlinv_2 | ff_n40C_1v98 | 11 x 14 | 0.3256 | cell_fall, 0.90 ps at 88 ps and 6.0 fF |
| dlinv_2 | ff_n55C_1v98 | 11 x 14 | 0.3231 | cell_fall, 0.91 ps at 88 ps and 6.0 fF |
| dynlatch_1 | tt_025C_1v80 | 12 x 12 | 0.0770 | cell_fall, 15.9 ps at 1.5 ns and 42.7 fF |
| dynlatch_1 | ss_125C_1v62 | 9 x 7 | 0.0582 | cell_rise, 26.4 ps at 1.282 ns and 26.1 fF |
| dynlatch_1 | ff_n40C_1v98 | 14 x 15 | 0.1019 | cell_fall, 2.40 ps at 0.374 ns and 8.7 fF |
| dynlatch_1 | ff_n55C_1v98 | 14 x 15 | 0.1011 | cell_fall, 2.55 ps at 0.374 ns and 8.7 fF |
| pdinv_1 | tt_025C_1v80 | 11 x 11 | 0.4337 | cell_fall, 20.5 ps at 1.288 ns and 0.222 pF |
| pdinv_1 | ss_125C_1v62 | 10 x 10 | 0.3525 | cell_rise, 1.00 ps at 54 ps and 0.5 fF |
| pdinv_1 | ff_n40C_1v98 | 11 x 14 | 0.5115 | cell_fall, 0.97 ps at 88 ps and 3.2 fF |
| pdinv_1 | ff_n55C_1v98 | 11 x 14 | 0.5098 | cell_fall, 0.99 ps at 1.288 ns and 12.2 fF |

The A capacitance of dlinv_1 is 1.633 to 1.677 fF and that of dlinv_2 2.996 to 3.066 fF over the corners, the same for both edges within 0.1 percent. tests/test_figures.py compares the tt value of dlinv_1 with a series ammeter over 1 ns within 0.5 percent. An earlier rebuild on commit 4ecf159 had moved the window from the end of the ramp to the settled output and raised these figures by up to 6.4 percent.

### Cost

CPU seconds per table entry, counting every session of the cell at its process (load search, static figures, grid and refinement rounds, and for dynlatch_1 the constraint searches), over the number of delay and slew table entries written:

| cell | process | sessions | transients | CPU s | CPU s per entry |
|---|---|---|---|---|---|
| dlinv_1 | tt | 5 | 972 | 37.7 | 0.143 |
| dlinv_1 | ss | 7 | 1060 | 38.0 | 0.133 |
| dlinv_1 | ff | 6 | 2112 | 108.8 | 0.190 |
| dlinv_2 | tt | 5 | 880 | 53.9 | 0.224 |
| dlinv_2 | ss | 7 | 807 | 34.9 | 0.159 |
| dlinv_2 | ff | 6 | 2280 | 124.7 | 0.202 |
| dynlatch_1 | tt | 22 | 4505 | 305.2 | 0.530 |
| dynlatch_1 | ss | 22 | 3272 | 195.7 | 0.777 |
| dynlatch_1 | ff | 22 | 11042 | 901.8 | 0.537 |
| pdinv_1 | tt | 7 | 7084 | 1446.6 | 0.747 |
| pdinv_1 | ss | 6 | 5812 | 892.8 | 0.558 |
| pdinv_1 | ff | 7 | 18178 | 5506.5 | 1.117 |

### Driver waveform

Inside the delay line a stage is driven by the previous stage, not by a ramp. A tap edge has a long tail. From its 50 percent point it takes 0.99 of its 20 to 80 percent time to reach 90 percent and 2.35 to reach 98 percent, where a linear ramp takes 0.67 and 0.80. A stage driven by such an edge is slower than one driven by a ramp of the same slew, so tables made with the ramp time the chain fast. A probe of the 16-stage dlinv_1 path at ss_125C_1v62 (scratch decks on commit 2b72fd1, before this change) split OpenSTA's -7.79 percent per stage into -10.0 percent from the edge shape, +2.2 percent from the pin capacitance standing in for the next stage, and no measurable share from table interpolation. A single stage at the chain's own slew ran 9.4 percent slower on a falling output and 5.5 percent slower on a rising output with the real edge than with the ramp.

alstave_jm is therefore characterised with an edge taken from the chain. `python -m alstave.chain_edge` runs a 9-stage dlinv_2 chain with a dynlatch_1 on every tap at the four corners and reads the falling edge of tap 5 and the rising edge of tap 6. Each edge is scaled so that its 20 to 80 percent time is one unit, falling edges mirrored, and the eight edges are averaged at fixed shares of the swing (1, 2, 5, 10, 20 ... 80, 90, 95, 98 and 99 percent). Below 50 percent the last crossing before the 50 percent point is taken and above it the first one after, so that the kick of a tap against its edge is not picked. The 0 and 100 percent points carry the outermost slopes on to the rails. The shape is written to lib/chain_edge.json with the hashes of the two netlists, and a unit test fails when a netlist changes after it. The same 17 points are `[models] waveform` of signoff/jm_cells.toml, so that signoff replays our arcs with this edge, and a unit test holds the two equal.

| share | 0 | 1 % | 5 % | 10 % | 20 % | 50 % | 80 % | 90 % | 95 % | 98 % | 99 % | 100 % |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| time (20-80 units) | 0 | 0.030 | 0.132 | 0.233 | 0.405 | 0.871 | 1.405 | 1.864 | 2.469 | 3.224 | 3.833 | 4.441 |

One shape serves every corner, both edges and every input pin, because signoff takes one list and mirrors it for falling edges. The edges differ from it mostly above 90 percent. Over all shares the largest difference is 0.11 (fall) and 0.37 (rise) at tt_025C_1v80, 0.23 and 0.54 at ss_125C_1v62 and 0.56 to 0.60 (fall) and 0.08 (rise) at the ff corners, in units of the 20 to 80 percent time. Below 90 percent every edge is within 0.13. GATE_N of dynlatch_1 is driven by kit clock cells in the monitor, not by a chain tap, and gets the same shape. With its samplers closed the line has a tap edge of its own, which only the closed view's dlinv_2 takes (section Samplers closed). The shape comes from `.venv/bin/python -m alstave.chain_edge --jobs 2` on the sources of commit 7133e8a (three ngspice sessions, 8 s).

### Pin capacitance

D of dynlatch_1 reaches the storage node through the transmission gate, whose resistance and the node's 2 fF or so make an RC of about 20 ps. When a chain tap drives D, most of the stored charge arrives after the tap has crossed its 50 percent point, so it slows the tap's later tail but not its delay. A Liberty capacitance equal to the whole charge over the swing (2.93 fF at tt_025C_1v80) made the 16-stage delay line 20 to 21 percent slow in OpenSTA at every corner (`alstave check paths` on the library built from the sources of commit 7133e8a), although a dlinv_2 driving a plain capacitor of the Liberty's total load reproduced its table within 1.5 percent (a scratch deck at tt, not committed).

The D capacitance is therefore the charge drawn from the ideal D source from the start of its edge until the edge's 50 percent point, divided by half the supply, the load that a driver sees up to its delay threshold. It is taken with GATE_N low, for a rising and a falling D at the rising and falling tap slews of the chain at that corner, which `python -m alstave.chain_edge --jobs 2` on the sources of commit 58b9ed3 stores in lib/chain_edge.json (38 and 25 ps at tt, 50 and 39 ps at ss_125C_1v62, 32 and 19 ps at the ff corners). For a plain capacitor the figure is the capacitance itself. Every other pin keeps the charge until the output settles, because no resistance lies between it and its gates.

The figure holds for taps and other fast edges. A D edge much slower than the tap slews delivers more of the stored charge before its 50 percent point and sees up to the whole 2.93 fF, so a design that drives D from a slow net is timed optimistic. The whole charge stays in the cell notes (Delay-line cells, section D capacitance) for power.

signoff compares pin capacitance as the charge over the swing within a factor of 1.35, which D no longer meets (2.93 fF against 1.3 to 2.1 fF), and it takes another definition only for a whole configuration. signoff/jm_cells.toml therefore sets `[models] differs` for capacitance, and signoff compares no capacitance of alstave_jm. The waiver covers every cell, not only D, and stands in signoff/pending as a `tool:` row (alstave:tool:jm_cells_capacitance). Our own checks stand in. tests/test_characterise.py runs a pin of 0.5 fF with 2 fF behind 10 kohm through the engine and holds it to a step-by-step integration of the same network, within 1 percent, and the same pin without the exception to its 2.5 fF. tests/test_figures.py holds the A capacitance of dlinv_1 and tests/test_latch_figures.py the GATE_N capacitance of dynlatch_1 to decks of their own. The timed path of the next section is the check of the D figure in use.

`alstave check capacitance` runs in CI and holds every input pin of lib/alstave_jm__tt_025C_1v80.lib to a series ammeter of its own (alstave/decks/capacitance.sp.j2, one run folder per pin under build/runs/capacitance/). Each pin is driven at the point and side state the build uses, through a 0 V source, and the current written by wrdata is integrated with NumPy until the output has settled and divided by the swing. D is driven with the chain edge at the tap slews and counted to its own 50 percent crossing over half the swing. A pin fails when its rise or fall value lies more than 0.5 percent from the ammeter. The two implementations agreed within 0.1 percent on the committed file, a doubled value is 100 percent off, and D with its edges swapped is 35 and 55 percent off. On every other pin the two edges agree within 0.1 percent, so a swap there can't be seen. Only tt_025C_1v80 is checked.

| cell | pin | Liberty rise / fall (fF) | ammeter rise / fall (fF) | error rise / fall |
|---|---|---|---|---|
| dlinv_1 | A | 1.6432 / 1.6433 | 1.6433 / 1.6432 | -0.01 / +0.01 % |
| dlinv_2 | A | 3.0086 / 3.0080 | 3.0083 / 3.0081 | +0.01 / -0.00 % |
| pdinv_1 | A | 4.6301 / 4.6304 | 4.6300 / 4.6298 | +0.00 / +0.01 % |
| pdinv_1 | S0 | 1.3313 / 1.3313 | 1.3312 / 1.3312 | +0.01 / +0.01 % |
| pdinv_1 | S1 | 1.5547 / 1.5546 | 1.5546 / 1.5546 | +0.01 / +0.00 % |
| pdinv_1 | S2 | 1.9994 / 1.9991 | 1.9991 / 1.9991 | +0.01 / +0.00 % |
| dynlatch_1 | D, to its 50 percent point | 2.0429 / 1.3165 | 2.0427 / 1.3167 | +0.01 / -0.02 % |
| dynlatch_1 | GATE_N | 1.5131 / 1.5142 | 1.5133 / 1.5127 | -0.01 / +0.09 % |

The table is from `alstave check capacitance --jobs 2` on commit 6ef7785. The whole D charge until settled, over the full swing, was 2.9257 fF rising and 2.9255 fF falling in the same run.

### Samplers closed

Once GATE_N has risen, both devices of every transmission gate are off. In the monitor the falling CK edge runs down the line in this state, and the line is then another load with another tap edge. Each corner therefore has a second Liberty view, lib/alstave_jm__CORNER_closed.lib (library alstave_jm__CORNER_closed), which `alstave closed` writes from the corner's Liberty. It differs in the chain stage and the sampler:

- `python -m alstave.characterise.chain_edge` runs its 9-stage chain a second time with every GATE_N high and writes lib/chain_edge_closed.json, averaged as in section Driver waveform. Without the transparent samplers' charge the taps are faster and their edge has less tail. From its 50 percent point it reaches 98 percent in 1.69 units of its 20 to 80 percent time, against 2.35 with the samplers transparent.
- dlinv_2's delay, transition and energy tables are made again with that edge at A, on the axes and `max_capacitance` of the corner's Liberty, with the grid and one round of between-point probes. A table past signoff's bound between points leaves dlinv_2 out of the closed view, and the path check then fails at that corner. The header gains a second `normalized_driver_waveform`, named closed_chain_edge, which dlinv_2's `driver_waveform_rise` and `driver_waveform_fall` name, and the sha256 of the file it came from.
- A of dlinv_2 is the charge drawn into it inside the closed line from the start of the transient up to its own 50 percent point, over half the swing. The chain run reads it through a 0 V source in front of the stages after taps 5 and 6. This is the load that the driving tap sees up to its delay threshold. The charge until the next stage's output has settled (the corner's Liberty) adds the Miller charge that flows after that threshold, and with the samplers closed A is most of a tap's load.
- D of dynlatch_1 is taken by the definition of section Pin capacitance with GATE_N high (alstave/decks/closed_input.sp.j2), at the closed line's tap slews and with its edge. GATE_N is low at first, so the store takes D's starting level, rises at 0.5 ns and stays high, and D makes its edge 1 ns later.

pdinv_1, dlinv_1 and dynlatch_1 keep the tables and figures of the corner's Liberty, because no tap of the closed line drives them. The view's pin capacitances are loads up to the delay threshold, so power is read from the corner's Liberty, as the header says.

| corner | tap slews, rise / fall (ps) | A of dlinv_2, rise / fall (fF) | A until settled (fF) | D, rise / fall (fF) | worst dlinv_2 table between points |
|---|---|---|---|---|---|
| tt_025C_1v80 | 27.0 / 19.0 | 2.6622 / 2.5421 | 3.0086 / 3.0080 | 0.5638 / 0.5597 | cell_fall 1.32 ps at 88 ps and 6.5 fF |
| ss_125C_1v62 | 35.7 / 28.9 | 2.6272 / 2.5049 | 2.9960 / 2.9957 | 0.6282 / 0.6205 | cell_rise 1.06 ps at 54 ps and 1.1 fF |
| ff_n40C_1v98 | 22.4 / 14.0 | 2.7395 / 2.6563 | 3.0657 / 3.0654 | 0.5007 / 0.5014 | cell_fall 0.97 ps at 88 ps and 6.0 fF |
| ff_n55C_1v98 | 22.3 / 13.8 | 2.7315 / 2.6352 | 3.0476 / 3.0474 | 0.4990 / 0.4995 | cell_fall 0.97 ps at 88 ps and 6.0 fF |

The slews and A figures come from `.venv/bin/python -m alstave.characterise.chain_edge --jobs 3` and the D figures and tables from `alstave closed --jobs 6`, both on the sources of commit f5e5b11 with the Liberty files of section Results (82 s wall on 6 cores for the four closed views). The open chain edge came out byte for byte the same. Every worst error between points lies within signoff's bound of 5 percent or 2 ps. At ss_125C_1v62 it is past the refinement bound of 1.00 ps that a full build would refine on.

A of dlinv_2 is the load term and no more. One dlinv_2 driven at the closed line's 19.0 ps by the transparent line's edge (a scratch deck at tt on commit 719503a) took 33.36 ps into a plain 3.5659 fF, the load of the earlier closed view, and 32.02 ps into a real tap whose next stage drives a real tap. The open table at 2.68 fF of A and the closed D gives 31.81 ps. With the closed line's edge the same stage takes 31.15 ps, and inside the line 29.64 ps.

tests/test_closed.py holds these figures to runs of its own:

- the tt D figures to a deck (tests/cases/closed/d_charge.sp) that integrates the drive source's current with NumPy, within 0.2 percent (measured 0.008 percent). Rise and fall lie 0.72 percent apart, so swapped edges fail;
- the tt A figures to a closed line of its own (tests/cases/closed/a_charge.sp) with the charge integrated by NumPy up to its own crossing, within 0.2 percent. Rise and fall lie 4.7 percent apart;
- one dlinv_2 table entry (10 ps, the fourth load) at every corner to a deck of its own driving the closed line's edge, within 1 percent (measured within 0.02 percent). The open view's entry, made with the transparent line's edge, is 2.2 to 3.2 percent slower there and must fail;
- one dlinv_2 at tt driven by the closed line's edge into a real tap against the closed table at the closed A and D, within 2 percent (measured -0.68 percent on a rising output and -0.81 percent on a falling one).

The measured figures come from these decks run on the sources of commit f5e5b11.

CI writes the closed views again into build/closed/, and a `[[rebuilt]]` entry of signoff/jm_cells.toml holds the committed ones to them. signoff's other checks read only the open views, and `alstave check paths` is the only reader of the closed ones.

The open view times the rising CK edge and everything else that happens while GATE_N is low. The closed view times the falling CK edge, and with it the capture margin. OpenSTA must read the two views in separate sessions, or in one session with `define_corners` and `read_liberty -corner`. A plain `read_liberty` of both files reports the cells under the first library and times them with the last one, without a warning.

## Timed path

netlist/delay_line.v is a pdinv_1 followed by a chain of 16 dlinv_2, and every stage's output drives the D pin of a dynlatch_1. In the monitor the rising CK edge runs down the line while GATE_N is low and every sampler is transparent, and the falling edge runs after GATE_N has risen and every sampler is closed. `alstave check paths` times each edge of `in` with OpenSTA (sta/delay_line.tcl) from the view of the state it meets, the open view for a rise and the closed view for a fall (section Samplers closed), and runs the same chain with the same samplers in ngspice. There GATE_N is held low through a rising transient and high from before a falling `in` enters. Every corner and setting is run with two drivers of `in`:

- the chain edge at the 50 ps input slew that OpenSTA is given, the input edge of pdinv_1's tables. The check fails if it reaches `in` more than 1 percent off that slew;
- the launch copy. CK takes the chain edge at 50 ps and reaches `in` through a sky130_fd_sc_hd__clkinv_4 carrying 17 dynlatch_1 GATE_N pins, then a sky130_fd_sc_hd__clkinv_2, both from the layouts that `signoff extract` writes. ngspice measures the 20 to 80 percent slew at `in` for each corner, setting and edge, and OpenSTA times that path with `set_input_transition` at the measured slew. The monitor's own clock path, with its 32 sampler gates and the dlclkp of the readout gate, is not built yet, and this copy stands in for it.

Every path is judged: every tap of both edges, at every setting and corner, from both drivers, in min and in max analysis, and each must agree within 10 percent. Each A to Y arc of pdinv_1 has a `when` condition on S2 S1 S0, and sta/delay_line.tcl fixes the setting by case analysis on s[2:0]. The constants disable the other seven arcs for OpenSTA's arrival search, but its delay calculation still merges their output slews at pdinv_1's Y, the largest (setting 7's) in max analysis and the smallest (setting 0's) in min analysis, and times the next stage with that slew. The Liberty can't prevent that, because the delay calculation skips only an arc whose from pin is constant, whose function has no sense, or which set_disable_timing disables; a `when` or `mode` made false by the constants does not count. So the script then disables every edge that the constants disable, and it stops unless exactly one pdinv_1 arc from A to Y is left. A flow that fixes the setting by case analysis needs the same lines. With case analysis alone, the path to tap[0] of a rising `in` at tt is 20.8 percent slow at setting 0 in max analysis and 15.0 percent fast at setting 7 in min analysis (tests/test_paths.py, `test_first_taps_timed_with_merged_pdinv_1_slews_fail`, which runs `alstave check paths` with that copy of the script; the figures are from its run on commit 4d15b8f).

| corner | driver | slew at `in`, rise / fall (ps) | rise, every tap and setting | fall, every tap and setting | tap[0], rise / fall (ps) |
|---|---|---|---|---|---|
| tt_025C_1v80 | chain edge | 50 / 50 | -3.72 to +4.58 % | -0.96 to +1.78 % | -4.3 to +3.3 / -0.8 to +1.2 |
| tt_025C_1v80 | launch copy | 33.5 to 33.8 / 35.3 to 35.4 | -0.85 to +6.40 % | +0.41 to +7.82 % | -0.9 to +4.6 / +3.6 to +8.3 |
| ss_125C_1v62 | chain edge | 50 / 50 | -2.51 to +3.23 % | -2.40 to +0.38 % | -3.9 to +3.0 / -2.6 to +0.6 |
| ss_125C_1v62 | launch copy | 49.2 to 49.5 / 53.7 to 54.0 | +1.66 to +6.44 % | -0.93 to +6.77 % | +2.5 to +6.7 / +3.1 to +10.2 |
| ff_n40C_1v98 | chain edge | 50 / 50 | -4.41 to +4.52 % | -1.42 to +1.52 % | -3.9 to +2.7 / -0.9 to -0.2 |
| ff_n40C_1v98 | launch copy | 27.4 to 27.9 / 28.2 to 28.3 | -2.04 to +5.92 % | +1.45 to +7.59 % | -1.6 to +3.1 / +2.8 to +5.7 |
| ff_n55C_1v98 | chain edge | 50 / 50 | -4.43 to +4.71 % | -1.41 to +1.67 % | -3.9 to +2.8 / -0.8 to -0.2 |
| ff_n55C_1v98 | launch copy | 27.1 to 27.5 / 27.9 to 28.0 | -2.08 to +6.02 % | +1.71 to +8.01 % | -1.6 to +3.2 / +3.0 to +5.9 |

The table is from `alstave check paths --jobs 6` on commit d3e3757, with the Liberty files of section Results and the closed views of section Samplers closed. Min and max analysis give the same delay on every path, so the tap[0] errors hold for both. A positive tap[0] error is OpenSTA slow, which an STA capture margin of the falling edge would count as margin that the line does not have. The rising edge is fastest at tap[0] of setting 7 and slowest at tap[0] or tap[1] of setting 0. The falling edge from the launch copy is slowest at tap[0] at every corner, and that error is pdinv_1's: its tables take the chain edge at A, and the edge of a kit gate has less tail (Delay-line cells, section Input stage). It stands in signoff/pending as `alstave:cells:pdinv_1_launch_edge`, beside the 5 ps that capture_margin_ps needs.

The check also prints, for each corner, driver and edge, the largest error of one stage inside the line, the step between two taps in OpenSTA against ngspice. It does not judge it, because the bound is on whole paths. The largest is +2.80 ps on a stage of 54.24 ps (ss_125C_1v62, rising `in` from the launch copy, setting 6, tap[0] to tap[1]). Over all corners, settings and drivers, 14 steps of the rising edge and 3 of the falling edge miss 5 percent or 2 ps, each the stage from tap[0] to tap[1] at a setting of 2 or more. They stand as `alstave:cells:stage_in_line`.

The closed view before the chain stage was tabled with the closed line's edge (the corner's Liberty with the closed D alone) times the falling `in` from the launch copy 10.20 to 11.40 percent slow at tap[1] to tap[15] at tt, setting 0, and 9.59 percent at tap[0] (tests/test_paths.py, `test_falling_edge_from_the_launch_copy_with_the_transparent_line_tables_fails`, on commit f5e5b11). With the open D figures in place of the closed ones, the check puts the falling edge from the chain edge 25 to 31 percent slow at tap[15] (`test_falling_edge_timed_with_open_samplers_fails`, at tt and setting 0).

From setting 0 to 7 the rising path to tap[15] grows by 32.8 ps in OpenSTA and by 38.9 ps in ngspice at tt. With case analysis alone OpenSTA's step was 16.6 ps (the check with that copy of the script at tt, settings 0 and 7, on commit 4d15b8f: 0.6505 and 0.6671 ns to tap[15]), because every setting took setting 7's slew at pdinv_1's output in max analysis, so the slower next stage of a higher setting was lost. The difference that is left comes from the stage after pdinv_1. A scratch run of the paths deck at tt with the node between the two measured as well (not committed), against OpenSTA's report_checks with the script of commit ca5677b, gave for a rising `in`:

| setting | pdinv_1 delay, ngspice / OpenSTA (ps) | its output slew, 20 to 80 %, ngspice / OpenSTA (ps) | next stage delay, ngspice / OpenSTA (ps) |
|---|---|---|---|
| 0 | 38.0 / 38.6 | 29.2 / 28.4 | 40.5 / 43.2 |
| 7 | 55.2 / 55.2 | 70.5 / 66.8 | 60.5 / 56.3 |

From setting 0 to 7 pdinv_1's own arc grows by 17.2 ps in ngspice and 16.6 ps in OpenSTA, and the next stage by 20.0 ps and 13.1 ps. At setting 7 OpenSTA gives that stage a slew 3.7 ps short and times it 4.2 ps fast, where at setting 0 it times it 2.7 ps slow. The run does not separate the part that comes from the shorter slew from the part that comes from the shape of the edge. The falling path's step from the chain edge is 1.6 to 2.6 ps larger in OpenSTA than in ngspice at every corner (47.3 against 44.7 ps at tt), and from the launch copy 3.9 to 6.4 ps larger. The offset of chain B is taken from ngspice (Monitor, section Chain B setting), not from OpenSTA or the SDF.

The D figure of section Pin capacitance was chosen on the whole path of the delay line, both edges with GATE_N low, before pdinv_1 was added:

| corner | edge | before, ngspice / OpenSTA (ns) | before, error | chain edge, D as whole charge | after, ngspice / OpenSTA (ns) | after, error |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | rise | 0.8124 / 0.7655 | -5.77 % | +21.47 % | 0.5743 / 0.5958 | +3.76 % |
| tt_025C_1v80 | fall | 0.8192 / 0.7707 | -5.92 % | +21.01 % | 0.5849 / 0.6058 | +3.57 % |
| ss_125C_1v62 | rise | 1.2043 / 1.1162 | -7.31 % | +21.31 % | 0.8225 / 0.8433 | +2.54 % |
| ss_125C_1v62 | fall | 1.2064 / 1.1124 | -7.79 % | +21.07 % | 0.8300 / 0.8497 | +2.38 % |
| ff_n40C_1v98 | rise | 0.6018 / 0.5815 | -3.37 % | +20.58 % | 0.4249 / 0.4381 | +3.11 % |
| ff_n40C_1v98 | fall | 0.6104 / 0.5894 | -3.44 % | +19.79 % | 0.4367 / 0.4488 | +2.77 % |
| ff_n55C_1v98 | rise | 0.6012 / 0.5816 | -3.26 % | +20.95 % | 0.4212 / 0.4356 | +3.44 % |
| ff_n55C_1v98 | fall | 0.6104 / 0.5901 | -3.33 % | +20.09 % | 0.4337 / 0.4470 | +3.07 % |

"Before" is the chain of 16 dlinv_1 with 3 fF capacitors in place of the samplers and tables made with the ramp (`alstave check paths` on commit 2b72fd1). The middle column is the chain of dlinv_2 with its samplers and tables made with the chain edge, but with the whole D charge as the D capacitance (the library built by `alstave build --jobs 6` on the sources of commit 7133e8a, 888 s on 6 cores). "After" adds the D capacitance of section Pin capacitance (the library built by `alstave build --jobs 6` on the sources of commit 58b9ed3, 794 s on 6 cores, which is the committed one). OpenSTA is now 2.4 to 3.8 percent slow at every corner. The rest is the charge until settled on the A pins of the next stages, which the probe of section Driver waveform put at +2.2 percent. Yosys maps the chain written as RTL (rtl/delay_chain.v) to 16 alstave_jm__dlinv_1 at every corner with its `cellmatch` pass, because ABC refuses a library whose cells all have the same function.

## Kit reference

To check the method against an independent reference, we characterise ten sky130_fd_sc_hd cells (inv_1, inv_2, clkinv_1, buf_1, clkbuf_1, nand2_1, nor2_1, xor2_1, the latch dlxtn_1 and the flip-flop dfxtp_1) with the same code and compare them with the kit's shipped tables. `alstave build --library kit_reference` writes lib/kit_reference__CORNER.lib at the kit's corners tt_025C_1v80, ss_100C_1v60 and ff_n40C_1v95. dlxtn_1 goes through the latch code of dynlatch_1 (section Latch) and dfxtp_1 through the flip-flop code (section Flip-flop), with nothing written for either cell alone.

The method differs from alstave_jm in five places:

- The netlists are the kit's layouts as `signoff extract signoff/kit_reference.toml` writes them into build/extracted/, with C-only parasitics. The build runs the extraction itself (about 3 s), and signoff's checks of this configuration simulate the same extraction.
- The grid starts from the kit's own index points of the cell at that corner and is not capped at max_transition, so the ss tables run to 5 ns and 0.41 pF as the kit's do. Points are added between them by the same refinement as for alstave_jm. `max_capacitance` is the load at which the slower edge reaches 1.5 ns, or the last load point if that is smaller.
- A side input takes a level under which the arc's input moves the output in the arc's sense and which the arc's `when` allows. Where several levels qualify, the slowest one at the middle of the grid is used for each edge. For the eight cells every arc has exactly one such level (B high for nand2_1 A, B low for nor2_1 A).
- xor2_1 has a positive_unate arc with `when : "!B"` and a negative_unate arc with `when : "B"` from each input, like the kit's two groups per pin.
- Setup, hold and pulse width are searched at the kit's own constraint points of the corner, up to 5 ns at ss, with the kit's ramp.

### Results

The library with dlxtn_1 and dfxtp_1 was built by `alstave build --library kit_reference --jobs 6` on the sources of commit ca5c181 (6 cores, 2026 s wall) and judged by `signoff run -j 6 signoff/kit_reference.toml` on those files (commit b94b1f7). The eight combinational cells came out the same at tt, and at ss within a few femtoseconds of the earlier build, which loaded the models without the special FETs. The medians are signoff's figures kit_median_error_CORNER_extracted_pct from its report.json. The columns without the two cells are our median over signoff's models/reference.CORNER.csv with their rows taken out, and they equal the figures of the earlier build. ff_n40C_1v95 is the left-out corner, judged by the same build in build/left_out/.

| corner | median, all ten cells | without dlxtn_1 and dfxtp_1 | dlxtn_1 alone | dfxtp_1 alone |
|---|---|---|---|---|
| tt_025C_1v80 | 8.90 % of 7216 entries | 9.08 % of 6628 | 7.9 % of 392 | 5.1 % of 196 |
| ss_100C_1v60 | 9.13 % of 9976 entries | 8.87 % of 9304 | 9.6 % of 448 | 13.4 % of 224 |
| ff_n40C_1v95 (left out) | 19.59 % of 9228 entries | 19.67 % of 8640 | 19.5 % of 392 | 16.7 % of 196 |

The rising output of both cells has a rise_transition about 15 percent slower than the kit's at tt, as for the combinational cells. At ss their delays are faster than the kit's (cell_rise -11 and -17 percent, fall_transition -21 percent at the median), so dfxtp_1 alone misses 10 percent there. signoff judges the median of a corner, which passes. signoff's arcs check passed every item of both cells at both corners (401 of 401 items), including its own trials at our setup, hold and pulse width and 30 percent short of them.

The constraints are compared by signoff only roughly. Their median comes from the same report.json (kit_median_error_CORNER_constraints_pct), and the worst entries from `alstave report constraints`, which pairs each of our setup_rising, hold_rising and min_pulse_width tables with the kit's table at the kit's own index points. The error is (ours - kit) / |kit|, and the difference is ours - kit.

| corner | signoff median | kind | entries | worst error | worst difference |
|---|---|---|---|---|---|
| tt_025C_1v80 | 12.5 % | setup | 36 | +171 % (dfxtp_1 D falling at CLK 0.5 ns, D 0.01 ns: 7.7 against -10.8 ps) | +90.5 ps (dlxtn_1 D falling at 1.5, 1.5 ns) |
| tt_025C_1v80 | | hold | 36 | -100 % (dlxtn_1 D rising at 1.5, 0.01 ns: -0.1 against 36.0 ps) | -94.8 ps (dlxtn_1 D falling at 1.5, 1.5 ns) |
| tt_025C_1v80 | | min_pulse_width | 9 | +83 % (dlxtn_1 GATE_N low at 0.01 ns: 253.9 against 139.0 ps) | +114.9 ps (the same entry) |
| ss_100C_1v60 | 27.7 % | setup | 36 | +1722 % (dlxtn_1 D falling at 2.5, 0.01 ns: 198.4 against -12.2 ps) | +415.5 ps (dlxtn_1 D falling at 5, 0.01 ns) |
| ss_100C_1v60 | | hold | 36 | -672 % (dfxtp_1 D rising at 5, 2.5 ns: -193.6 against -25.1 ps) | -372.6 ps (dlxtn_1 D falling at 5, 5 ns) |
| ss_100C_1v60 | | min_pulse_width | 9 | +43 % (dlxtn_1 GATE_N low at 0.01 ns: 413.0 against 289.6 ps) | +123.5 ps (the same entry) |
| ff_n40C_1v95 (left out) | 14.5 % | | | | |

The ff median is from the left-out corner's report.json (build/left_out/signoff/ff_n40C_1v95). Near the fastest clock edge the tables agree within tens of picoseconds, and the largest differences lie at the kit's 2.5 and 5 ns clock slews at ss, where a few percent of the clock ramp decides the constraint. There the kit's setup of dlxtn_1 for a falling D falls with the GATE_N slew (234, -12 and -55 ps) and ours does not (221, 198 and 361 ps). The percent errors are large wherever the kit's value is near zero, as for most hold entries. The pulse width of dlxtn_1 is that of a rising Q (254 ps at tt), while the kit's 139 ps lies close to our falling Q (159 ps). Every other pulse width of the kit is the length of its own ramp, as ours is.

The eight combinational cells were first built by `alstave build --library kit_reference --jobs 6` on the sources of commit 872d846 (6 cores, 20 min wall, 73 min CPU). signoff's verdicts below are from `signoff run -j 6 signoff/kit_reference.toml` on those files, once with all three corners given their lib and once as committed. The pin capacitance was then taken until the output settles and the tt and ss files rebuilt by the same command on commit 4ecf159. Only capacitance lines changed, and signoff gave the same medians on them.

| corner | kit median error (signoff) | signed median, cell_rise / cell_fall / rise_transition / fall_transition | furthest cells (median error) |
|---|---|---|---|
| tt_025C_1v80 | 9.08 % of 6628 entries | +16.3 / +2.0 / +12.1 / +3.2 % | buf_1 10.0, clkbuf_1 10.0, clkinv_1 9.8 % |
| ss_100C_1v60 | 8.87 % of 9304 entries | +5.5 / -18.4 / -0.1 / -13.1 % | inv_1 18.6, nand2_1 10.6, clkinv_1 9.0 % |
| ff_n40C_1v95 | 19.67 % of 8640 entries | +26.2 / +16.6 / +26.3 / +4.3 % | nor2_1 24.5, inv_1 24.3, nand2_1 20.6 % |

A positive error means that our table, and ngspice, is slower than the kit's table. The signed medians come from signoff's models/reference.CORNER.csv.

tt_025C_1v80 and ss_100C_1v60 meet the 10 percent bound. ff_n40C_1v95 misses it, so its Liberty is left out of the written library and the corner stands in signoff/pending as kit_reference:liberty:ff_n40C_1v95/present. A full `alstave build --library kit_reference` still characterises it, into build/left_out/, and judges that Liberty with `signoff run --only reference` on a configuration written there for the measurement alone. It prints the median that signoff's report.json gives (figure kit_median_error_CORNER_extracted_pct) and the row to put into signoff/pending, and copies the Liberty into lib/ only when the median is within the bound. That flow is tested on copies with synthetic reports (tests/test_left_out.py), and a probe of the committed tt Liberty through the same signoff call read back 9.08 percent. The build on ca5c181 was the first to measure the ff corner this way, at 19.59 percent. The rising outputs drive the miss. To check that the gap lies between the kit's table and the installed models and not in our decks, one rising-output edge of inv_1 (53 ps input slew, 3.9 fF) was run with the kit's whole `ff` section of sky130.lib.spice instead of our MOSFET subset. It gave a delay of 61.1 ps and a slew of 50.0 ps, the same as our table, against 47.7 ps and 34.5 ps in the kit's table. signoff's arcs check passed at all three corners (447 items with ff, 299 without), and its largest error was about 0.31 of its bound at every corner.

| cell | tt_025C_1v80 grid | ss_100C_1v60 grid | ff_n40C_1v95 grid (not written) |
|---|---|---|---|
| inv_1 | 13 x 14 | 16 x 15 | 13 x 15 |
| inv_2 | 13 x 15 | 18 x 18 | 13 x 17 |
| clkinv_1 | 12 x 12 | 15 x 14 | 12 x 14 |
| buf_1 | 9 x 7 | 10 x 7 | 11 x 9 |
| clkbuf_1 | 9 x 7 | 10 x 7 | 11 x 9 |
| nand2_1 | 12 x 12 | 15 x 14 | 13 x 14 |
| nor2_1 | 13 x 13 | 15 x 14 | 13 x 15 |
| xor2_1 | 12 x 8 | 13 x 11 | 13 x 12 |
| dlxtn_1 | 7 x 7 | 8 x 7 | 7 x 7 |
| dfxtp_1 | 7 x 7 | 8 x 7 | 7 x 7 |

The kit's grids are 7 x 7. In the build on ca5c181 the sequential cells cost the most: dfxtp_1 took 950, 1422 and 939 CPU s at tt, ss and ff (about 1,150 to 1,230 transients each, most of them in the twelve bisection steps), and dlxtn_1 546, 939 and 537 CPU s. In the build on 872d846 a table entry cost 0.19 to 0.68 CPU s (cost.csv of its run folder), and the most was xor2_1 at ss (4236 transients, 783 CPU s) because its four arcs each need their own refinement.

The CI sample holds inv_1 and nand2_1 at tt_025C_1v80 in lib/sample/kit_reference__tt_025C_1v80.lib, written by `alstave build --library kit_reference --sample`. Their tables are the same as in the full build. `alstave build --library kit_reference --sample --jobs 2` took 2 min 19 s on 2 cores on the sources of commit 4ecf159.

tests/test_kit_figures.py compares the leakage of inv_1 in both input states with the average supply current of a settled 200 ns transient in a second deck, within 1 percent. In that test's run on commit 872d846 the two states differed by a factor of about 13 (0.21 and 2.71 pW), so a swap or a factor of 2 lands outside.

## Mapped design

rtl/therm_encoder.v is the readout of a 16-tap thermometer code. It marks the top of the code (a tap that is high with a low tap above it) and ORs the positions into a 5-bit count. Yosys maps it with the kit reference Liberty of each corner (yosys/therm_encoder.tcl, ABC without the clock cells). `alstave check mapped` then does the following at every kit corner:

1. OpenSTA finds the worst unconstrained path with a 50 ps input slew and 5 fF on every output (sta/therm_encoder.tcl), and the same pins from the other start edge.
2. The side inputs are searched over all 2^15 words for the lowest one under which only the path's start switches, every side input of every path gate stays static at a non-controlling level that the timed arc's `when` allows, and every path net moves with the edge that OpenSTA reported. A path that no word sensitises is refused.
3. ngspice runs the whole mapped netlist from the extracted cells with those levels and the same ramp and loads. The whole-path delay must agree with OpenSTA within 10 percent for both edges.

A kit corner with no Liberty is printed as not timed, with the reason of its row kit_reference:liberty:CORNER/present in signoff/pending, which must give the measured median with its unit. It fails nothing by itself, and ff_n40C_1v95 is printed so. The check fails when a corner's Liberty is absent without that exact row (a wildcard row can't stand in), when the row stands beside a written Liberty, and when no corner is timed. It also fails at a written corner whose Liberty lacks a kit cell that the design maps onto where every cell is present, because Yosys would map around the missing cell and the timed path would no longer be the design's. The first OpenSTA column is from `alstave check mapped` on commit 872d846, with the pin capacitance taken during the ramp, and the second from the same command on commit 4ecf159, with the charge taken until the output settles. The ff rows use an unwritten Liberty of each build (`--lib-dir` on its build folder).

| corner | edge | ngspice (ns) | OpenSTA (ns), error, before | OpenSTA (ns), error, after |
|---|---|---|---|---|
| tt_025C_1v80 | rise | 0.4028 | 0.3857, -4.23 % | 0.4117, +2.22 % |
| tt_025C_1v80 | fall | 0.3307 | 0.3133, -5.26 % | 0.3289, -0.53 % |
| ss_100C_1v60 | rise | 0.6226 | 0.5823, -6.48 % | 0.6268, +0.67 % |
| ss_100C_1v60 | fall | 0.4972 | 0.4570, -8.08 % | 0.4837, -2.70 % |
| ff_n40C_1v95 (not written) | rise | 0.2977 | 0.2989, +0.41 % | 0.3090, +3.81 % |
| ff_n40C_1v95 (not written) | fall | 0.2556 | 0.2535, -0.84 % | 0.2603, +1.84 % |

The input capacitance of the kit cells grew by 6 to 15 percent at tt (nand2_1 A from 2.164 to 2.483 fF, inv_1 from 2.249 to 2.423 fF), more than that of dlinv_1, so the mapped path moved further than the delay line.

Yosys maps the encoder to 15 inv_1, 30 nand2_1 and 7 nor2_1, and the worst path runs from t[15] to count[1] through five cells. A ones counter was tried first. Its worst path (15 cells from t[0] to count[3] through the carry logic) is a false path, because no input word carries an edge through it with static side inputs. The check refused it, and tests/cases/mapped/ones_counter.v keeps it as a test case.

## Clocked path

rtl/therm_readout.v puts a 16-bit register on the thermometer word, the encoder of section Mapped design, and a 5-bit register on its count. Yosys maps it with the kit reference Liberty of each corner, with dfflibmap onto dfxtp_1 (yosys/therm_readout.tcl), to 21 dfxtp_1, 13 inv_1, 27 nand2_1 and 14 nor2_1. `alstave check clocked` then times the worst register-to-register path at every kit corner whose Liberty is written, and prints a corner with no Liberty as not timed under the same rule as the mapped check.

The two figures measure the same thing, the least clock period at which the capture register takes the launched data:

- OpenSTA (sta/therm_readout.tcl) runs an ideal clock with no latency or uncertainty and a 50 ps clock and input slew. Its figure is the data arrival at the capture D pin, counted from the 50 percent point of the launch clock edge (clock to Q plus logic), plus the setup time that it looked up in our dfxtp_1 table. This equals the period less the slack, which the check confirms.
- ngspice runs the mapped netlist from the extracted cells with a ramp of the same slew on the clock. Two clock pulses load the word before the move, the input word moves well clear of any clock edge, and the launch edge follows. The capture edge comes a period later, with the clock high for half of it. The capture register passes when its Q reaches within 10 percent of the supply of the new level and stays there, and its clock-to-Q delay is no more than 10 percent longer than in a reference trial whose period is three times OpenSTA's figure. That is the kit's `violation_delay_degrade_pct` of 10, which also defines our setup table. The capture Q must keep its old level until the capture edge, and every path net must move with the edge that OpenSTA reports.
- The ngspice figure is the least passing period. A bracket of 0.9 to 1.112 times OpenSTA's figure is simulated first at both ends, with the reference trial and a trial at OpenSTA's own figure, which must capture or the check fails with its run folder. The error is taken over the ngspice figure, so capture at the short end is an error of +11.1 percent or more and a miss at the long end one below -10 percent, and either fails the check with the end named. The trial at OpenSTA's figure makes the first split and six bisection steps follow. A final bracket that lies across the bound fails too.
- The gates, the launch and capture registers and any register whose D loads a path net are simulated. Every other input register holds its Q still, so a source at its level stands in for it, and the other output registers are left out, because the 21 registers hold most of the devices. On the sources of commit b94b1f7 the whole netlist and the reduced one gave the same figures within 0.3 percent (0.7404 and 0.7395 ns at tt rising, 1.4189 and 1.4222 ns at ss falling), and the check ran about five times faster, partly because it took nine bisection steps instead of twelve.

Only t[13] moves, and the worst path runs from g58/CLK to g73/D through six gates at both corners. The figures are from `alstave check clocked --jobs 2` on commit 7d43e65 (125 s wall on 2 cores, against 159 s for the same command with the earlier bracket on commit 6dc2e0f).

| corner | edge at D | clock to Q (ns) | logic (ns) | setup (ns) | OpenSTA (ns) | ngspice (ns) | error |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | rise | 0.3220 | 0.3616 | 0.0752 | 0.7588 | 0.7398 | +2.56 % |
| tt_025C_1v80 | fall | 0.3238 | 0.4262 | 0.1214 | 0.8714 | 0.8496 | +2.56 % |
| ss_100C_1v60 | rise | 0.5217 | 0.5434 | 0.1870 | 1.2520 | 1.2070 | +3.73 % |
| ss_100C_1v60 | fall | 0.5352 | 0.6558 | 0.3088 | 1.4999 | 1.4202 | +5.61 % |
| ff_n40C_1v95 | not timed, no Liberty | | | | | | |

The bisection leaves the ngspice figure within 0.16 percent of the path (0.1 times OpenSTA's figure over 64) where ngspice is faster than OpenSTA, as at every row here, and within 0.18 percent where it is slower. The earlier bracket of 0.5 to 2 times OpenSTA's figure and nine steps left 0.29 percent and gave 0.7395, 0.8493, 1.2092 and 1.4222 ns. Each earlier final bracket overlaps the new one of its row, so the two runs agree on where the least period lies. The ss rising figures differ by 0.0022 ns, more than the new step of 0.0020 ns, because each run reports the capturing end of its own bracket. At OpenSTA's own figure the capture register took the new level in every case, with clock to Q 0.6 to 4.7 percent over the reference.
