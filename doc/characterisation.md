# Characterisation

`alstave build` characterises every built cell of alstave_jm at the four locked corners with ngspice and writes one Liberty file per corner, lib/alstave_jm__CORNER.lib. The decks are Jinja2 templates under alstave/decks/, rendered into plain ngspice decks, one run folder per ngspice session under build/runs/.

## Method

A cell at one process (tt, ss or ff) is characterised in a handful of sessions, one per step below. Each session loops over every supply and temperature point of its process with `alterparam`, `reset` and `option temp`, so ff_n40C_1v98 and ff_n55C_1v98 share the ff sessions. Every analysis must report the corner's own temperature in its log, or the build stops.

1. The load at which the slower output edge reaches max_transition (1.5 ns) is found by secant steps on the load, at the smallest slew, to within 1 percent. It becomes the last load point and `max_capacitance`.
2. Leakage is taken from an operating point with the inputs held, for every input state, as the power of all sources. Pin capacitance is the charge drawn from the ideal input source while the input ramps, divided by VDD, at the third slew and second load point.
3. The grid starts from the kit's index points for the kit cell of the same drive (sky130_fd_sc_hd inv_1 for dlinv_1, inv_2 for dlinv_2) at the matching kit corner (tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95). Slews stop at 1.5 ns and loads at the max_transition load.
4. Every edge midpoint and rectangle centre of the grid is simulated and compared with the bilinear interpolation that OpenSTA does. Where a delay or transition misses by more than 2.5 percent or 1 ps, whichever is larger (half of signoff's bound), a midpoint is added to that interval. At most three rounds are run. A cell that still misses signoff's bound of 5 percent or 2 ps afterwards is left out of that corner's Liberty and listed by name with its error.

The input is a linear ramp whose 20 to 80 percent time is the index slew, the same ramp as the `normalized_driver_waveform` of the header, and one input edge is simulated per transient. The stop time is the ramp plus five expected output transitions (from the load search) plus 50 ps, and the maximum step is a fortieth of the shorter of the ramp and the expected transition. A transient whose output is not within 2 percent of its rail at the stop time is rerun with twice the span, at most three times, and then the build stops with the run folder named. A failed measure, an ngspice error or a missing output line also stops the build with the run folder. No value is ever filled in.

Internal energy is the VPWR energy from the start of the ramp to the stop time, less the leakage of the final state over that window, and less the charge that VPWR gave the load times VDD for a rising output.

Note that the decks load only the MOSFET part of each corner section of libs.tech/combined/sky130.lib.spice (the corner's FET parameters and models_global and models_fet, with the section's own parameters). This takes 0.3 s per session against about 8 s for the whole section, which also loads bipolar, diode, resistor and legacy models that no cell uses. tests/test_models.py runs one dlinv_1 edge both ways at tt 25 C, ss 125 C and ff -55 C and requires the same delay and supply charge within one part per million.

Every deck sets `.option gmin=1e-15`, and signoff/jm_cells.toml sets the same for signoff's runs. With ngspice's default gmin of 1e-12 S the off-nfet state of dlinv_1 read 3.3 pW at tt, which is gmin times the supply, against 0.076 pW at 1e-15.

## Results

The library was built by `alstave build --jobs 4` on the commit that added it (271d5de), with ngspice-45 on an 8-core machine. signoff was run by `signoff run -j 4 signoff/jm_cells.toml` on those files.

| cell | corner | grid (slews x loads) | max_capacitance (pF) | worst between-point error after refinement |
|---|---|---|---|---|
| dlinv_1 | tt_025C_1v80 | 11 x 14 | 0.1716 | fall_transition, 22.2 ps at 1.288 ns and 0.120 pF (2.5 %) |
| dlinv_1 | ss_125C_1v62 | 13 x 15 | 0.1297 | cell_rise, 1.02 ps at 0.115 ns and 1.3 fF |
| dlinv_1 | ff_n40C_1v98 | 13 x 14 | 0.1943 | cell_fall, 3.60 ps at 0.374 ns and 15.8 fF |
| dlinv_1 | ff_n55C_1v98 | 14 x 15 | 0.1915 | cell_fall, 0.85 ps at 0.559 ns and 0.9 fF |
| dlinv_2 | tt_025C_1v80 | 11 x 14 | 0.3690 | cell_fall, 5.52 ps at 0.863 ns and 19.2 fF |
| dlinv_2 | ss_125C_1v62 | 14 x 16 | 0.3030 | rise_transition, 0.85 ps at 19 ps and 0.8 fF |
| dlinv_2 | ff_n40C_1v98 | 12 x 15 | 0.4340 | cell_fall, 17.6 ps at 1.288 ns and 0.214 pF |
| dlinv_2 | ff_n55C_1v98 | 12 x 15 | 0.4293 | cell_fall, 17.1 ps at 1.288 ns and 0.213 pF |

signoff's arcs check passed all 104 items. The largest delay or slew errors it printed, one grid point and one point between grid points per table, are:

| corner | item | table | ngspice | error |
|---|---|---|---|---|
| tt_025C_1v80 | dlinv_1 slew A to Y fall, between points | 42.68 ps | 43.23 ps | -0.55 ps (-1.3 %) |
| ss_125C_1v62 | dlinv_2 delay A to Y rise, between points | 33.38 ps | 33.69 ps | -0.31 ps (-0.9 %) |
| ff_n40C_1v98 | dlinv_2 slew A to Y rise, between points | 12.30 ps | 11.90 ps | +0.40 ps (+3.4 %) |
| ff_n55C_1v98 | dlinv_2 slew A to Y fall, between points | 47.91 ps | 47.42 ps | +0.49 ps (+1.0 %) |

The ff_n55C_1v98 file also holds a delay of -2.65 ps (table) against -2.27 ps (ngspice) for dlinv_1 at a 1.18 ns slew and 2.3 fF, inside the 2 ps floor. Negative delays are real there, because a slow input edge crosses the inverter's switching point before its own 50 percent point.

### Cost

CPU seconds per table entry, counting every session of the cell at its process (load search, static figures, grid and refinement rounds), over the number of delay and slew table entries written:

| cell | process | sessions | transients | CPU s | CPU s per entry |
|---|---|---|---|---|---|
| dlinv_1 | tt | 6 | 1140 | 57.9 | 0.188 |
| dlinv_1 | ss | 7 | 1460 | 69.7 | 0.179 |
| dlinv_1 | ff | 6 | 2928 | 149.7 | 0.191 |
| dlinv_2 | tt | 5 | 1142 | 71.5 | 0.232 |
| dlinv_2 | ss | 7 | 1683 | 81.6 | 0.182 |
| dlinv_2 | ff | 6 | 2680 | 140.3 | 0.195 |

One bare transient of dlinv_1 at tt in its own session (models loaded, one edge at 10 fF) takes 0.19 s of CPU, of which the model load is 0.17 s. A table entry therefore costs about one bare session, and one transient inside a session about 0.05 s.

## Timed path

netlist/delay_line.v is a chain of 16 dlinv_1 with the estimated sampler load of 3 fF on every tap. `alstave check paths` times it with OpenSTA and our Liberty (sta/delay_line.tcl) and runs the same chain in ngspice with the same 50 ps input ramp, and the whole-path delay must agree within 10 percent at every corner. Run on the Liberty above:

| corner | edge | OpenSTA (ns) | ngspice (ns) | error |
|---|---|---|---|---|
| tt_025C_1v80 | rise | 0.7561 | 0.8124 | -6.93 % |
| tt_025C_1v80 | fall | 0.7620 | 0.8192 | -6.99 % |
| ss_125C_1v62 | rise | 1.0983 | 1.2043 | -8.80 % |
| ss_125C_1v62 | fall | 1.0950 | 1.2064 | -9.24 % |
| ff_n40C_1v98 | rise | 0.5778 | 0.6018 | -3.99 % |
| ff_n40C_1v98 | fall | 0.5860 | 0.6104 | -3.99 % |
| ff_n55C_1v98 | rise | 0.5778 | 0.6012 | -3.90 % |
| ff_n55C_1v98 | fall | 0.5867 | 0.6104 | -3.89 % |

OpenSTA is fast at every corner. A one-stage probe at ss put the tables within 1 percent of a ramp-driven stage and showed the stage 9 percent slower when driven by a real dlinv_1 edge of the same 20 to 80 percent slew. The gap is the ramp against the real edge's shape, and it leaves 0.76 percent of margin at ss. Yosys maps the chain written as RTL (rtl/delay_chain.v) to 16 alstave_jm__dlinv_1 at every corner with its `cellmatch` pass, because ABC refuses a library whose cells all have the same function.
