# Delay-line cells

The delay line of the jitter monitor is a chain of static inverters. Every tap drives the next stage and one tap sampler (alstave_jm__dynlatch_1). We have two stage sizes, a unit stage and one of twice the nfet width. Both are plain transistor netlists under `cells/` with the kit's supply pin names. The chain uses alstave_jm__dlinv_2 (section Chain stage).

| cell | pins | devices (W/L in um) | function | role |
|---|---|---|---|---|
| alstave_jm__dlinv_1 | A, Y, VPWR, VGND, VPB, VNB | sky130_fd_pr__nfet_01v8 0.42/0.15, sky130_fd_pr__pfet_01v8 0.87/0.15 | Y = !A | delay-line stage, unit size |
| alstave_jm__dlinv_2 | A, Y, VPWR, VGND, VPB, VNB | sky130_fd_pr__nfet_01v8 0.84/0.15, sky130_fd_pr__pfet_01v8 1.52/0.15 | Y = !A | delay-line stage, twice the width, the chain's stage |

The subcircuit pin order is `A VGND VNB VPB VPWR Y`. Every device carries the diffusion of its intended layout by the rule of section Diffusion rule (ad = as = 0.29 um times W, pd = ps = 2 (W + 0.29) um).

We use the standard-threshold sky130_fd_pr__pfet_01v8 because it balances the nfet at about half the width of the hvt device, which gives less gate width on every tap and a shorter stage delay at every corner (see the comparison below).

## Sizing

The sampler decides at its own trip point, and adjacent taps carry opposite edges, so equal 50 percent delays do not give equal code widths (design review of the first plan, finding 2). Each pfet width is therefore set for equal odd and even code widths at tt_025C_1v80, with the nfet width held. The trip point is the D level at which Q_N of a transparent dynlatch_1 crosses half the supply in a DC sweep. The testbench is a chain of 9 stages of the cell under sizing, and every tap drives the next stage and one real dynlatch_1 with GATE_N low. The chain input is an ideal 50 ps ramp, so taps 3 to 7 see the chain's own edges.

A code width is the time from one tap crossing the trip point to the next tap crossing it. An odd width starts at an odd tap, which falls after a rising input edge, and an even width at an even tap. The odd and even widths are each the mean of two. With chain B half a stage behind chain A, the codes alternate between t/2 and a width less t/2, so an odd to even ratio r moves each code by 2 |r - 1| / (r + 1) LSB. That is the odd and even share of the DNL budget, 0.2 LSB.

The search is a bisection on the pfet width over 1 to 8 times the nfet width, 10 steps after both ends have been run. It stops with the run folder named if odd minus even width has the same sign at both ends. The crossing is interpolated between the last two widths and snapped to 0.01 um. After sizing, both cells are run at the snapped widths at all four locked corners.

### Front end

The trip point is set by the output inverter of dynlatch_1. We sized dlinv_2 against five widths of that inverter's pfet, with its nfet at 0.42 um (`--output-pfet`), and read the largest code width error over the four corners.

| output pfet W (um) | trip at tt (V) | dlinv_2 pfet W (um) | largest code width error (LSB) | at |
|---|---|---|---|---|
| 0.42 (committed) | 0.826 | 1.52 | 0.048 | ff_n40C_1v98 |
| 0.55 | 0.849 | 1.79 | 0.052 | ff_n40C_1v98 |
| 0.70 | 0.868 | 2.06 | 0.058 | ff_n40C_1v98 |
| 0.84 | 0.881 | 2.26 | 0.065 | ss_125C_1v62 and ff_n40C_1v98 |
| 1.00 | 0.892 | 2.44 | 0.076 | ss_125C_1v62 |

A wider output pfet raises the trip point towards half the supply and needs a wider stage pfet, and the error across corners grows. The committed front end, every device at 0.42 um, gives the least error and keeps the retention and D load of section Tap sampler, so it is kept.

## Results

Rise is the 50 percent delay of a stage with a rising output and fall that of a falling output. The odd and even widths are read at the trip point. The stage delay t is the mean of the two, and the LSB of two interleaved chains is t/2. The last column is the code width error of the ratio.

| cell | corner | pfet W (um) | trip (V) | rise (ps) | fall (ps) | odd (ps) | even (ps) | odd/even | t (ps) | t/2 (ps) | error (LSB) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| dlinv_1 | tt_025C_1v80 | 0.87 | 0.826 | 54.9 | 44.1 | 49.5 | 49.4 | 1.003 | 49.5 | 24.7 | 0.002 |
| dlinv_1 | ss_125C_1v62 | 0.87 | 0.808 | 74.7 | 78.0 | 74.4 | 78.3 | 0.950 | 76.4 | 38.2 | 0.051 |
| dlinv_1 | ff_n40C_1v98 | 0.87 | 0.857 | 41.8 | 28.5 | 34.7 | 35.6 | 0.974 | 35.2 | 17.6 | 0.026 |
| dlinv_1 | ff_n55C_1v98 | 0.87 | 0.855 | 42.0 | 27.9 | 35.0 | 34.9 | 1.001 | 34.9 | 17.5 | 0.001 |
| dlinv_2 | tt_025C_1v80 | 1.52 | 0.826 | 40.4 | 32.5 | 36.4 | 36.4 | 1.000 | 36.4 | 18.2 | 0.000 |
| dlinv_2 | ss_125C_1v62 | 1.52 | 0.808 | 53.3 | 51.6 | 53.1 | 51.8 | 1.026 | 52.4 | 26.2 | 0.025 |
| dlinv_2 | ff_n40C_1v98 | 1.52 | 0.857 | 31.7 | 22.3 | 26.3 | 27.6 | 0.953 | 27.0 | 13.5 | 0.048 |
| dlinv_2 | ff_n55C_1v98 | 1.52 | 0.855 | 31.8 | 21.7 | 26.4 | 27.1 | 0.973 | 26.8 | 13.4 | 0.027 |

These figures were made with ngspice-45, on the sources of commit 7133e8a, by the commands below (the module was alstave.sizing then)

```
.venv/bin/python -m alstave.monitor.sizing --jobs 2
.venv/bin/python -m alstave.monitor.sizing --cell alstave_jm__dlinv_2 --output-pfet W
```

run from the repository root, the second once for each width of section Front end. The first runs 25 ngspice sessions in about 5 min on two cores, with run folders under `build/runs/sizing/sky130_fd_pr__pfet_01v8/`. ff_n55C_1v98 lies below the -40 C limit of the device models, so its rows are an extrapolation.

The odd and even widths of both cells stay within 0.051 LSB of equal at every corner, a quarter of the 0.2 LSB share. The stages are now far from equal 50 percent delays (dlinv_2 rises 24 percent slower than it falls at tt), because the trip point lies at 0.46 of the supply and the tap edges are slow.

### Storage node reading

The same runs also read the widths at the storage node of each sampler, behind its transmission gate. There the odd to even ratio of dlinv_2 is 0.856 at tt, 1.183 at ss_125C_1v62 and 0.584 to 0.586 at the ff corners, because the gate passes rising and falling taps with different delay, and that difference moves with the corner. The sampler stores the level of this node when GATE_N rises, and the captured codes follow neither reading. A capture run of the built line and samplers, filed with issue 38 and not committed here, already gives odd code widths far below the even ones, outside both readings, and bits left between the rails: a tap captured near the close keeps a level between them, because nothing in the sampler regenerates it. That run had netlist/delay_line.v with its dynlatch_1 samplers, GATE_N driven from CK through a sky130_fd_sc_hd__clkinv_4, `in` launched through a copy of that path, each Q_N on a sky130_fd_sc_hd__inv_1, and the word read 1.5 ns after CK fell. The tap reading is the one the sizing uses, so the sizing does not hold in capture, and rows lsb, lsb_slow, dnl and bubbles of signoff/pending are not met. The monitor bench that judges them is not built yet. The gap is listed as `alstave:cells:capture_width`.

## Chain stage

The stage must give t/2 at least 15 percent below the LSB bound at every corner, that is at most 21.25 ps at tt_025C_1v80 and the ff corners and 42.5 ps at ss_125C_1v62, with a real dynlatch_1 on every tap. Of the candidates that meet this, the one with the largest margin at its worst corner is chosen.

| cell | tt_025C_1v80 | ss_125C_1v62 | ff_n40C_1v98 | ff_n55C_1v98 |
|---|---|---|---|---|
| dlinv_1 | 1.1 % | 23.6 % | 29.6 % | 30.1 % |
| dlinv_2 | 27.1 % | 47.6 % | 46.0 % | 46.5 % |

dlinv_1 misses at tt_025C_1v80, so the chain stage is dlinv_2 (`CHAIN_STAGE` in alstave/library.py), with a worst margin of 27.1 percent at tt_025C_1v80. netlist/delay_line.v is a pdinv_1 followed by 16 dlinv_2, with a dynlatch_1 on every stage's output.

### pfet flavour

An earlier sizing, for equal 50 percent delays with a 3 fF capacitor in place of the sampler and no diffusion terms, compared the two pfet flavours (`.venv/bin/python -m alstave.sizing --pfet sky130_fd_pr__pfet_01v8_hvt` on commit 271d5de). The hvt device balanced at pfet widths of 1.99 um (dlinv_1) and 4.26 um (dlinv_2).

| cell | pfet | t at tt_025C_1v80 (ps) | t at ss_125C_1v62 (ps) | t at ff_n40C_1v98 (ps) | rise/fall at ff_n55C_1v98 |
|---|---|---|---|---|---|
| dlinv_1 | pfet_01v8 0.93 um | 51.7 | 77.0 | 38.2 | 1.211 |
| dlinv_1 | pfet_01v8_hvt 1.99 um | 53.7 | 83.5 | 39.0 | 1.158 |
| dlinv_2 | pfet_01v8 1.98 um | 35.6 | 50.4 | 26.5 | 1.127 |
| dlinv_2 | pfet_01v8_hvt 4.26 um | 40.3 | 58.7 | 38.7 | 1.319 |

## Input stage (pdinv_1)

alstave_jm__pdinv_1 starts each chain. It is an inverter one and a half times the size of dlinv_2 whose output carries three switched gate loads of one, two and four units, so the setting S2 S1 S0 (S2 the most significant bit) adds up to seven units of load. Each load is the gate of an inverter behind a transmission gate. A small inverter on each select pin makes the gate's second phase, and with the gate off an nfet holds the load's gate at VGND, so that no node floats in any setting. Y = !A at every setting, and the delay grows with the setting.

The subcircuit pin order is `A S0 S1 S2 VGND VNB VPB VPWR Y`. All devices have L = 0.15 um and the diffusion of section Diffusion rule.

| devices | drain | gate | source | W (um), load 0 / 1 / 2 |
|---|---|---|---|---|
| XMN, XMP (stage) | Y | A | VGND, VPWR | nfet 1.30, pfet 2.35 |
| XMIkN, XMIkP (select inverter) | sbk | Sk | VGND, VPWR | 0.42, 0.42 |
| XMTkN, XMTkP (transmission gate) | Y | Sk, sbk | loadk | 0.42 / 0.84 / 1.68 each |
| XMHk (hold-down) | loadk | sbk | VGND | 0.42 |
| XMLkN, XMLkP (load) | dummyk | loadk | VGND, VPWR | 0.42 / 0.84 / 1.68 each |

A setting step is 4.80 ps at tt_025C_1v80, 5.58 ps at ss and 4.13 ps at ff, at 1.8 V and 25 C and read at the second tap after pdinv_1, which is 1.04 to 1.06 times t/8 of the chain (Monitor, section Chain B setting). The sizes were set on that bench with trial cells that were not committed: a first cell of the size of dlinv_2 with 0.6 um units gave steps of 2.4 t/8, an inverter of twice dlinv_2 with 0.42 um units 0.8 t/8 at tt, and one and a half times (1.26/2.28 um) 1.07 t/8 at ff, which put setting 4 up to 0.139 LSB late at 1.98 V and 125 C. The committed 1.30/2.35 um inverter centres setting 4 on the range.

The Liberty gives one A to Y arc for each setting, with `when` and `sdf_cond`. OpenSTA's delay calculation merges the output slews of the arcs that case analysis on S2 S1 S0 disables, so a script that fixes the setting that way must disable those arcs too, as sta/delay_line.tcl does (Characterisation, section Timed path). S0, S1 and S2 have a capacitance, taken with A low and the other selects low, and no arc. The build refuses the cell at a corner where any delay table entry is not longer at the next setting than at the one before (alstave/settings.py). The cell is marked `dont_use : true`, so that synthesis can't place it as a plain inverter with open selects. The delay line and the monitor place it by name.

Its tables take the chain edge at A, as signoff's arcs check replays them, while the monitor drives A from kit clock cells. Their edge has less tail, and the stage's nfet turns off sooner. From the launch copy of the path check (Characterisation, section Timed path) the falling path to tap[0] is 2.8 to 10.2 ps slower in OpenSTA than in ngspice over the corners, and the rising one up to 6.7 ps. From the launch copy at tt, setting 0, OpenSTA times pdinv_1's output 8.4 percent slow in the closed line, and a pdinv_1 tabled with the closed line's tap edge instead brought that to 6.4 percent (a scratch build and run on commit 719503a, 1,170 CPU s). The gap stands in signoff/pending as `alstave:cells:pdinv_1_launch_edge`.

## Tap sampler (dynlatch_1)

alstave_jm__dynlatch_1 samples one tap of the delay line. D reaches a storage node through a transmission gate, and an output inverter drives Q_N from the storage node. An inverter on GATE_N makes the second clock phase (net `gate`) for the nfet of the transmission gate. The latch is transparent while GATE_N is low (Q_N = !D) and holds from the rising edge of GATE_N. Nothing else loads the storage node (net `store`), so its capacitance is the drain diffusion of the two gate devices and the gate of the output inverter.

The subcircuit pin order is `D GATE_N VGND VNB VPB VPWR Q_N`.

| device | drain | gate | source | model | W (um) | L (um) | ad, as (um²) | pd, ps (um) |
|---|---|---|---|---|---|---|---|---|
| XMCN | gate | GATE_N | VGND | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 0.1218 | 1.42 |
| XMCP | gate | GATE_N | VPWR | sky130_fd_pr__pfet_01v8 | 0.42 | 0.15 | 0.1218 | 1.42 |
| XMTN | store | gate | D | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 0.1218 | 1.42 |
| XMTP | store | GATE_N | D | sky130_fd_pr__pfet_01v8 | 0.42 | 0.20 | 0.1218 | 1.42 |
| XMON | Q_N | store | VGND | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 0.1218 | 1.42 |
| XMOP | Q_N | store | VPWR | sky130_fd_pr__pfet_01v8 | 0.42 | 0.15 | 0.1218 | 1.42 |

### Diffusion rule

Every diffusion is drawn as contacted, 0.29 um long, so ad = as = 0.29 um times W and pd = ps = 2 (W + 0.29) um, gate edge included. A diffusion shared by two series devices and not contacted is 0.21 um long. It is split evenly between the two devices, so each side gets 0.105 um times W and a perimeter of W + 0.21 um. The chosen netlist has no series devices. The rule for shared diffusions was used for the stacked designs below.

### Retention

The storage node must stay within 10 percent of its rail for at least 20 ns at 125 C at every corner (row `retention` of signoff/jm_cells.toml). The testbench (benches/retention.sp) writes a 1 into one latch and a 0 into another through the open gate. GATE_N rises over 100 ps at 1 ns, and 200 ps after it has reached the rail D is driven to the opposite rail over 100 ps and stays there. The 200 ps lies well past the hold time. At the 0.01 ns point of both slews the hold tables of the four Liberty files give -8.8 to +5.1 ps (Characterised figures below). The retention figure is the shorter of the two times from the D switch (its 50 percent crossing) until the storage node leaves its band.

- The band has one edge, 0.9 VPWR for a stored 1 and 0.1 VPWR for a stored 0. When the gate closes, charge injection from the transmission gate pushes the node beyond its rail, by up to 0.17 V in the chosen design (a stored 0 at ff). That level is stronger for the output inverter, so it counts as inside the band.
- The hold is run to 20 us, 2 ms and then 200 ms, and the deck stops at the first length in which both nodes have left the band. Each run has a maximum step of 1/10000 of its length.
- `python -m alstave.monitor.retention` (from the project's environment) reads the waveforms that the deck writes (retention.txt in the run folder) and prints `retention_ns`. A node still inside its band at the end of the longest run, a missing or unreadable file, or a run without both a stored 0 and a stored 1 makes it exit non-zero without a value.

#### Designs tried

Each design was run with the testbench above and the device lines listed, all other devices as in the table above. Retention is given at 125 C for process ff at 1.98 V (the corner ff_n40C_1v98 with the row's temperature), tt at 1.80 V and ss at 1.62 V. The D load is the charge drawn by D with GATE_N low at tt_025C_1v80 (see D capacitance).

| design | transmission gate and output inverter, W/L in um | ff 125 C (ns) | tt 125 C (ns) | ss 125 C (ns) | D load (fF) |
|---|---|---|---|---|---|
| A | nfet 0.42/0.15, pfet 0.42/0.15 | 35.5 | 153 | 1100 | 2.84 |
| B | nfet 0.42/0.15, pfet_01v8_hvt 0.42/0.15 | 1971 | 24917 | no figure | 2.83 |
| C | nfet 0.42/0.50, pfet 0.42/0.50 | 16101 | 22542 | 29000 | 4.24 |
| D | nfet 0.42/0.50, pfet_01v8_hvt 0.42/0.50 | 16523 | 23436 | 1.1 | 4.19 |
| E | two nfets 0.42/0.15 and two pfets 0.42/0.15 in series | 273 | 1039 | 4354 | 4.02 |
| F | as E with L = 0.50 | no figure | no figure | no figure | 6.70 |
| G | as C, output inverter L = 0.50 | 30555 | 42936 | 55174 | 5.81 |
| H | nfet 0.42/1.00, pfet 0.42/0.50 | 19789 | 25462 | 29766 | 5.48 |
| I | as B, output inverter L = 0.50 | 3810 | 47696 | no figure | 4.40 |
| J | nfet 0.42/0.35, pfet_01v8_hvt 0.42/0.15 | 2139 | 11889 | 21227 | 3.33 |
| K (chosen) | nfet 0.42/0.15, pfet 0.42/0.20 | 311 | 979 | 3985 | 2.93 |
| L | nfet 0.42/0.15, pfet 0.42/0.25 | 1095 | 2939 | 8885 | 3.01 |

"No figure" means that one node settled inside its band for the whole 200 ms. In design B at ss the stored 1 settles at 1.512 V against a band edge of 1.458 V, and in design F the stored 0 settles at 0.125 to 0.182 V against edges of 0.162 to 0.198 V. In design D at ss the stored 1 leaves its band 1.1 ns after the D switch, which was not investigated further.

Design A, with every device at minimum size, reaches only 1.8 times the 20 ns at ff. Lengthening its pfet to 0.20 um (design K) gives 311 ns at ff, 15 times the limit, for 0.08 fF more D load. Design B leaks less still at the same D load, but its stored 1 never leaves the band at ss, so the row gets no figure there. Longer channels and stacks add 0.5 to 3.9 fF of D load, which the chain can't afford.

#### Results

| corner (at 125 C) | retention (ns) |
|---|---|
| tt_025C_1v80 | 978.5 |
| ss_125C_1v62 | 3984.7 |
| ff_n40C_1v98 | 310.9 |
| ff_n55C_1v98 | 310.9 |

The two ff corners are the same point at 125 C. The row is met at every corner with a least value of 310.9 ns.

### D capacitance

The D capacitance is the charge drawn by the D source from 100 ps before a 100 ps full-swing D edge until 1.9 ns after it, divided by VPWR (benches/dynlatch_load.sp). It is measured with GATE_N low, which is the load a tap sees while the edge runs down the chain, and with GATE_N high for comparison. Rising and falling D agree to 0.01 percent with GATE_N low and to 0.2 percent with GATE_N high, and the table gives the larger of the two.

| corner | GATE_N low (fF) | GATE_N high (fF) |
|---|---|---|
| tt_025C_1v80 | 2.926 | 0.567 |
| ss_125C_1v62 | 3.042 | 0.632 |
| ff_n40C_1v98 | 2.849 | 0.507 |
| ff_n55C_1v98 | 2.828 | 0.505 |

The first sizing of the stages assumed a 3 fF tap load. The chain is now sized with a real dynlatch_1 on every tap (section Sizing), so this figure is no longer held to a bound of its own, and the stretch row `d_capacitance` was removed.

A unit test (tests/test_retention.py) runs the testbench at tt_025C_1v80 and a second deck (tests/cases/dynlatch/d_charge_ac.sp), which sums the small-signal D capacitance with GATE_N low at 41 D levels over the swing. The two agree to 0.1 percent, and the test allows 2 percent.

### Characterised figures

The Liberty files of dynlatch_1 carry the D to Q_N arc, the GATE_N to Q_N `falling_edge` arc, setup and hold of D against GATE_N rising, the shortest GATE_N low pulse, the capacitance of both inputs, GATE_N's internal energy and the leakage of all six states (Characterisation, section Latch). Setup and hold are given at the middle point of both slew axes (0.5 ns, and 0.755 ns at ss where the axis is capped at 1.5 ns), for D rising and D falling. The D capacitance is the charge to the 50 percent point of a chain tap edge, over half the swing (Characterisation, section Pin capacitance), and the whole charge of section D capacitance is 2.83 to 3.04 fF. With GATE_N high the gate's devices are off, and D's load falls to 0.50 to 0.63 fF. That figure is in a second Liberty view of each corner, lib/alstave_jm__CORNER_closed.lib, with dlinv_2 tabled again for the line with its samplers closed, which times the edges that run in that state (Characterisation, section Samplers closed). The cell is marked `dont_use : true`, because a latch that holds its state for 310.9 ns at ff and 125 C must not be picked by synthesis, and the samplers are placed by name.

| corner | D cap. rise / fall (fF) | GATE_N cap. (fF) | setup rise / fall (ps) | hold rise / fall (ps) | min_pulse_width at 0.01 ns (ps) |
|---|---|---|---|---|---|
| tt_025C_1v80 | 2.04 / 1.32 | 1.51 | 484.0 / 171.5 | -20.0 / -122.8 | 63.0 |
| ss_125C_1v62 | 2.01 / 1.46 | 1.48 | 734.1 / 455.8 | -164.2 / -173.8 | 84.1 |
| ff_n40C_1v98 | 2.06 / 1.25 | 1.56 | 224.3 / 158.0 | 1.6 / -118.8 | 46.4 |
| ff_n55C_1v98 | 2.05 / 1.23 | 1.55 | 225.6 / 159.4 | 1.6 / -118.8 | 46.9 |

At the slower GATE_N slews the pulse width is the length of one whole input edge (2220.5 ps at 0.5 ns). Setup, hold and pulse width are the longest over 0, 1, 2.5 and 5 fF on Q_N, and Q_N's `max_capacitance` is 5 fF (Characterisation, section Latch). They come from `alstave build --cell alstave_jm__dynlatch_1 --jobs 3` on the sources of commit 49c7e6d. The other figures come from `alstave build --jobs 6` on the sources of commit 58b9ed3, and the later build gave them again unchanged. signoff's liberty, logic and arcs checks passed for dynlatch_1 at all four corners on the files of 58b9ed3 (`signoff run -j 6 signoff/jm_cells.toml`, arcs 197 of 197 items, capacitance not compared), and its arcs check passed again on the new constraints (`signoff run -j 3 signoff/jm_cells.toml --only liberty,arcs`, 473 of 473 items over all cells).

### Runs

These figures were made with ngspice-45 on the code of commit 5e3ac21, from the repository root, by

```
signoff sim signoff/jm_cells.toml retention
signoff sim signoff/jm_cells.toml dynlatch_load
```

with the results in build/signoff/jm_cells.sim.retention/spec/table.md and build/signoff/jm_cells.sim.dynlatch_load/spec/table.md. The designs tried were run with the same two commands (the second with `--corner tt_025C_1v80`), with the device lines of cells/alstave_jm__dynlatch_1.spice changed as listed. At one corner, `signoff sim` of the retention testbench takes 2.8 to 4.0 s of CPU time (user and system). The ngspice session alone takes 1.05 s at ff, where one 20 us hold is enough, and 1.77 s at ss, which needs the 2 ms hold as well.
