# Delay-line cells

The delay line of the jitter monitor is a chain of static inverters. Every tap drives the next stage and one tap sampler (alstave_jm__dynlatch_1). We have two stage sizes, a unit stage and one of twice the width. Both are plain transistor netlists under `cells/` with the kit's supply pin names.

| cell | pins | devices (W/L in um) | function | role |
|---|---|---|---|---|
| alstave_jm__dlinv_1 | A, Y, VPWR, VGND, VPB, VNB | sky130_fd_pr__nfet_01v8 0.42/0.15, sky130_fd_pr__pfet_01v8 0.93/0.15 | Y = !A | delay-line stage, unit size |
| alstave_jm__dlinv_2 | A, Y, VPWR, VGND, VPB, VNB | sky130_fd_pr__nfet_01v8 0.84/0.15, sky130_fd_pr__pfet_01v8 1.98/0.15 | Y = !A | delay-line stage, twice the width |

The subcircuit pin order is `A VGND VNB VPB VPWR Y`. The nfet of dlinv_2 is exactly twice that of dlinv_1, and each pfet is set for balance in its own chain, so the pfet of dlinv_2 is not exactly twice that of dlinv_1.

We use the standard-threshold sky130_fd_pr__pfet_01v8 because it balances the nfet at about 2.2 to 2.4 times its width where the hvt device needs about 4.7 to 5.1 times, which gives less gate width on every tap and a shorter stage delay at every corner (see the comparison below).

## Sizing

Each pfet width is set for equal rise and fall 50 percent delay at tt_025C_1v80 with the nfet width held. The testbench is a chain of 7 stages of the same cell, each output loaded by the next stage and by a 3 fF capacitor for the sampler (`SAMPLER_LOAD_PF` in `alstave/library.py`). The chain input is an ideal 50 ps ramp, and we measure stage 4, whose input edge is shaped by the chain itself.

The search is a bisection on the pfet width over 1 to 8 times the nfet width, 10 steps after both ends have been run. It stops with the run folder named if rise minus fall delay has the same sign at both ends. The crossing is interpolated between the last two widths and snapped to 0.01 um. After sizing, both cells are run at the snapped widths at all four locked corners. The netlists under `cells/` were written by hand from that result, and the command reports whether they still match it.

### Sampler load

The sampler is not built yet, so every tap carries an estimate of the D-pin load of one dynlatch_1 while it is transparent. The plan estimates a storage node of about 2.6 fF behind a transmission gate of about 0.42 um devices. The storage node plus the diffusion and channel of the two gate devices is taken as 3 fF. The sizes and delays below change when dynlatch_1 is built and its real D-pin load replaces this number.

## Results

Rise is the output rising edge and fall the output falling edge. The stage delay t is the mean of the two, and the LSB of two interleaved chains is t/2.

| cell | corner | rise (ps) | fall (ps) | rise/fall | t (ps) | t/2 (ps) | LSB bound (ps) |
|---|---|---|---|---|---|---|---|
| dlinv_1 | tt_025C_1v80 | 51.7 | 51.7 | 1.001 | 51.7 | 25.9 | 25 |
| dlinv_1 | ss_125C_1v62 | 70.1 | 83.8 | 0.836 | 77.0 | 38.5 | 50 |
| dlinv_1 | ff_n40C_1v98 | 41.4 | 35.0 | 1.183 | 38.2 | 19.1 | 25 |
| dlinv_1 | ff_n55C_1v98 | 41.8 | 34.5 | 1.211 | 38.2 | 19.1 | 25 |
| dlinv_2 | tt_025C_1v80 | 35.6 | 35.6 | 1.000 | 35.6 | 17.8 | 25 |
| dlinv_2 | ss_125C_1v62 | 47.1 | 53.6 | 0.879 | 50.4 | 25.2 | 50 |
| dlinv_2 | ff_n40C_1v98 | 27.8 | 25.2 | 1.104 | 26.5 | 13.3 | 25 |
| dlinv_2 | ff_n55C_1v98 | 27.9 | 24.7 | 1.127 | 26.3 | 13.2 | 25 |

These figures were made with ngspice-45, on the code of commit 271d5de, by

```
.venv/bin/python -m alstave.sizing
```

run from the repository root. It runs 25 ngspice sessions (11 per cell for the search and one per process for the corners) in about 22 s, with run folders under `build/runs/sizing/sky130_fd_pr__pfet_01v8/`. ff_n55C_1v98 lies below the -40 C limit of the device models, so its row is an extrapolation.

The LSB bounds of the monitor are at most 25 ps at tt_025C_1v80 and the ff corners and at most 50 ps at ss_125C_1v62. With the estimated sampler load:

- dlinv_2 meets every bound, with its largest t/2 of 25.2 ps at ss_125C_1v62.
- dlinv_1 meets the ss and ff bounds but misses the tt bound by 0.9 ps (t/2 of 25.9 ps).

These are single-stage figures. The LSB that the bounds apply to is the mean code width from the monitor bench, which is not built yet.

Note that equal 50 percent delays alone do not give equal odd and even code widths, because the sampler decides at its own trip point and adjacent taps carry opposite edges (design review of the first plan, finding 2). The joint sizing of the stages with dynlatch_1 is still to come. The rise/fall ratio also drifts from 0.84 at ss_125C_1v62 to 1.21 at ff_n55C_1v98 for dlinv_1.

### pfet flavour

The same search with sky130_fd_pr__pfet_01v8_hvt (`.venv/bin/python -m alstave.sizing --pfet sky130_fd_pr__pfet_01v8_hvt`) balances at pfet widths of 1.99 um (dlinv_1) and 4.26 um (dlinv_2).

| cell | pfet | t at tt_025C_1v80 (ps) | t at ss_125C_1v62 (ps) | t at ff_n40C_1v98 (ps) | rise/fall at ff_n55C_1v98 |
|---|---|---|---|---|---|
| dlinv_1 | pfet_01v8 0.93 um | 51.7 | 77.0 | 38.2 | 1.211 |
| dlinv_1 | pfet_01v8_hvt 1.99 um | 53.7 | 83.5 | 39.0 | 1.158 |
| dlinv_2 | pfet_01v8 1.98 um | 35.6 | 50.4 | 26.5 | 1.127 |
| dlinv_2 | pfet_01v8_hvt 4.26 um | 40.3 | 58.7 | 38.7 | 1.319 |
