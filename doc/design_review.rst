Design review
=============

The first review searched the plan for faults in ordinary operation, at limits and mode changes, and against the budgets, in three parts written apart from the plan. The figures in the findings are estimates from kit cells and calculations, not simulations of our cells. The table gives each finding with the fix that the plan now holds and the test or run that covers it. Where that part is not built yet, the row names the part and its row in ``signoff/pending``.

.. list-table:: Findings of the first review
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - No.
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - 1
     - The sampler clock path (about 30 GATE_N pins, 50 to 110 ps) is slower than one stage (30 to 45 ps). The falling CK edge overwrites the first taps before the samplers close, and at CK rise the samplers open after the edge has entered the chain, so every code has a bubble.
     - high
     - The chain is launched through a copy of the sampler clock path and its load, plus margin.
     - Not built yet. Spec rows capture_margin, open_margin and bubbles need the monitor bench (``jm_cells:spec:capture_margin``, ``jm_cells:spec:open_margin``, ``jm_cells:spec:bubbles``).
   * - 2
     - Equal 50 percent delays do not give equal code widths. The sampler trips near 0.43 VPWR and adjacent taps carry opposite edges, so odd and even codes differ by about 0.5 LSB at tt.
     - high
     - dlinv and the sampler are sized together for equal odd and even widths, and the DNL budget is a sum of terms.
     - Not built yet. Spec row dnl needs the monitor bench (``jm_cells:spec:dnl``), and the odd to even width ratio per corner belongs to the datasheet (``alstave:views:datasheet``).
   * - 3
     - With four pdinv settings in t/4 steps the offset error reaches 0.25 LSB, which with the other terms exceeds 0.5 LSB.
     - medium
     - pdinv_1 has three select bits, eight settings in t/8 steps, so the offset error is at most 0.125 LSB.
     - Not built yet. pdinv_1 (``jm_cells:liberty:alstave_jm__pdinv_1/*/present``), spec row dnl, and a test of the offset choice with unequal candidates in both orders.
   * - 4
     - An LSB of at most 30 ps can't be met at ss_125C_1v62, where kit inv_1 in a chain already gives t of about 71 ps.
     - high
     - The bound is set per corner: 25 ps at tt and the ff corners, 50 ps at ss_125C_1v62.
     - Not built yet. Spec rows lsb and lsb_slow need the monitor bench (``jm_cells:spec:lsb``, ``jm_cells:spec:lsb_slow``).
   * - 5
     - A retention of 100 ns fails at 125 C, and it was never run at ff and 125 C, where leakage is highest.
     - high
     - The need follows from the readout: 20 ns, two CK cycles at 100 MHz, run at 125 C at every corner.
     - Spec row retention on benches/retention.sp at 125 C at every corner: 978.5 ns at tt, 3984.7 ns at ss and 310.9 ns at both ff corners (`signoff sim signoff/jm_cells.toml retention` on commit 5e3ac21). The estimate of 4 to 7 ns in case 7 of the review of the first build took 70 to 120 nA of leakage, five to eight times what the minimum-size gate shows (35.5 ns at ff, about 14 nA).
   * - 6
     - A monitor sweep in LSB/10 steps takes about 1,280 transients of 600 devices over four corners, which does not fit CI.
     - high
     - The bench has 8 stages per chain and no encoders, sweeps in LSB steps and bisects each transition with a fixed count, about 100 transients per corner.
     - Not built yet (``alstave:monitor:bench``). Its CI time will show on the signoff step of ``make test``.
   * - 7
     - Full characterisation of the kit sample and of alstave_jm does not fit 20 minutes of CI on 2 cores.
     - high
     - CI rebuilds a fixed sample into its own files, committed under lib/sample/, and the full build runs outside CI.
     - The ``[[rebuilt]]`` entries of signoff/jm_cells.toml and signoff/kit_reference.toml hold lib/sample/ to build/sample/ in ``make test``, which prints the wall time of every step. On commit bdd29c3, .ci/run on a fresh clone held to 2 cores took 18 s to install, 48 s for the unit tests, 274 s for both samples, 8 s for the two timed-path checks and 162 s for both signoff runs.
   * - 8
     - At ss, in the cold and at 0.90 V a stage hardly switches, so a transient stops before its output crosses and one failed measure stops the whole build. A 50 percent droop at ss_125C_1v62 leaves the scaling model's range.
     - high
     - Stop times follow the expected delay with a bounded count of extensions, a datasheet point that does not switch is reported so, and the scaling model states its valid range per corner.
     - tests/test_characterise.py, with a transient whose output never crosses, which must stop after a fixed number of extensions and name its run folder. The datasheet and the scaling model are not built yet (``alstave:views:datasheet``, ``alstave:views:scaling``).
   * - 9
     - A cell left out of one corner's library breaks that corner's delay-line netlist, SDF, specify triplet and Yosys mapping, and the timed-path check then fails CI.
     - medium
     - Each corner's views are built from the cells present. The missing cell stands in ``signoff/pending`` as ``jm_cells:liberty:CELL/CORNER/present`` with its measured error, and the timed path of that corner, an accuracy check that can't run, fails CI whatever the pending list holds.
     - ``test_missing_stage_cell_with_pending_row_fails``, ``test_missing_stage_cell_without_pending_row_fails`` and ``test_missing_stage_cell_leaves_other_corners_checked`` in tests/test_paths.py. ``alstave pending --check`` refuses a row for a timed path (``test_row_covering_an_accuracy_figure_fails`` in tests/test_pending.py).
   * - 10
     - The setup and hold bisection takes a failed capture as a pass, because Q_N that stays at its old rail is also at a final rail.
     - medium
     - D changes to the value opposite the stored one and the capture is judged against the new rail. Both ends of the bracket are simulated first, and the search stops unless exactly one passes.
     - Not built yet. dynlatch_1 and its setup and hold search (``jm_cells:liberty:alstave_jm__dynlatch_1/*/present``), with tests of a bracket whose ends both pass and both fail.
   * - 11
     - The kit's ss tables reach 5 ns of slew and 0.41 pF, beyond our max_transition cap, so half the kit points would be extrapolated.
     - low
     - Kit reference cells use the kit's own index points, and only the alstave_jm grids are capped.
     - signoff's reference check on signoff/kit_reference.toml, which compares at our points that lie inside the kit's range. The ss_100C_1v60 tables run to 5 ns and 0.41 pF (``signoff run -j 6 signoff/kit_reference.toml`` on commit 872d846, median 8.87 percent over 9304 entries). The ff_n40C_1v95 corner misses the 10 percent median and is left out (``kit_reference:liberty:ff_n40C_1v95/present``).

Second review
-------------

A second review of the plan raised six cases against the monitor run. All six hold for the plan. Five need the monitor netlist, its bench, pdinv_1 or dynlatch_1, which are not built, so they can't be simulated yet. The chain part of case 5 needs only dlinv_1 and was run. Each case is now a rule in the monitor notes and a row in ``signoff/pending``.

.. list-table:: Cases of the second review
   :header-rows: 1
   :widths: 4 40 30 26

   * - No.
     - Case
     - Rule
     - Status
   * - 1
     - Nothing keeps the samplers closed after capture. They reopen at the next CK rise, 5 ns later at 100 MHz, while the readout is given one full cycle.
     - A divide-by-two enable gates GATE_N, with the same gating cell in the launch copy, and the word is read one full cycle after capture.
     - Not built yet (``alstave:monitor:readout_gate``).
   * - 2
     - The shortest CK high phase in the window opens the samplers for only tens of ps, which may not rewrite taps stored by a longer phase. A transient that starts from its operating point hides this.
     - Every transient starts with the storage nodes opposite to the expected word, and the launch delay is lengthened until the shortest high phase exceeds the GATE_N minimum pulse width.
     - Not built yet (``alstave:monitor:shortest_opening``, ``alstave:monitor:start_state``).
   * - 3
     - Chain B's setting is chosen per corner, but a chip keeps one setting over supply and temperature. Where the best setting moves by a step, the offset error reaches 0.375 LSB.
     - One setting per process, held over 1.62 V to 1.98 V and -55 C to 125 C. The datasheet tells the user how to find it.
     - Not built yet (``alstave:monitor:fixed_setting``).
   * - 4
     - The retention row does not set D, so a bench can hold D at the stored value and see almost no leakage across the closed gate.
     - D is driven to the opposite rail from just after the hold time, for a stored 0 and a stored 1, and the shorter time is reported.
     - Met. benches/retention.sp drives D to the opposite rail 200 ps after GATE_N reaches its rail and keeps it there, for a stored 0 and a stored 1, and the shorter time is the figure (`signoff sim signoff/jm_cells.toml retention` on commit 5e3ac21).
   * - 5
     - The DNL budget has no mismatch term, though the two chains are never realigned and their spacing at stage 16 carries the mismatch of 32 stages.
     - The 3 sigma code width error at stage 16, from the Monte Carlo stage delays, is a term of the DNL budget.
     - Still open. Row chain_mismatch of signoff/jm_cells.toml runs two 16-stage dlinv_1 chains with 3 fF taps over 100 mismatch samples at tt and gives 2.48 LSB at tap 16 (``signoff sim signoff/jm_cells.toml chain_mismatch`` on commit 4f7b3aa) (3 sigma about the mean), and 0.56 LSB even at tap 1, against 0.5 LSB. It stands in ``signoff/pending`` (``jm_cells:spec:chain_mismatch``) until a remedy is chosen. The sampler term needs dynlatch_1 (``alstave:monitor:mismatch_dnl``).
   * - 6
     - The bench has 16 samplers on GATE_N and the product 32, so the slower GATE_N edge and longer hold of the product are not in the bench margins.
     - The bench keeps 8 stages per chain, but GATE_N and its launch copy carry 32 sampler gates and the product's clock cells.
     - Not built yet (``alstave:monitor:gate_load``).

Review of the first build
-------------------------

A third review took the build rules of the monitor notes (Monitor, section Build rules) and the characterisation method as built. It worked from the requirements and the plan with calculations and ran no simulation, so its figures are estimates. Figures in the last column come from our own runs and name them. The severities are the review's. The cases on parts that are not built yet (the monitor, pdinv_1, dynlatch_1 and the datasheet) are now rules in the monitor notes and rows in ``signoff/pending``, and none of them has been simulated. No limit of the specification was changed.

.. list-table:: Cases of the review of the first build
   :header-rows: 1
   :widths: 4 38 8 50

   * - No.
     - Case
     - Severity
     - Outcome
   * - 1
     - With one chain B setting per process the DNL terms add up to 0.2 + 0.375 + 0.05 = 0.625 LSB before mismatch. The measured rise/fall ratio of 1.21 at ff_n55C_1v98 already uses the odd and even share, and the four corners don't reach the fixed setting's worst point (ss at 1.98 V and -55 C, for example).
     - high
     - Not built yet. A sweep of every pdinv_1 setting over supply and temperature sets the offset term from the measured drift, and one dnl run uses the fixed setting at its worst point (rule Chain B setting, ``alstave:monitor:fixed_setting``).
   * - 2
     - The mismatch term can't fit. A Pelgrom estimate gives 1.5 to 2 percent of t per stage against the 0.37 percent allowed, about 0.6 LSB at 3 sigma at stage 16. The samplers' own mismatch (0.16 LSB at 3 sigma) is not in the budget.
     - high
     - Open, and worse than the estimate. The chain Monte Carlo run (``signoff sim signoff/jm_cells.toml chain_mismatch``, 100 samples at tt on commit 4f7b3aa) gives a stage delay sigma of about 6.4 percent of t and 2.48 LSB at 3 sigma at tap 16 (``jm_cells:spec:chain_mismatch``). The remedy is open (calibration by a code-density test, larger stages or interpolated taps). The budget has a sampler term, not measured yet (DNL budget, ``alstave:monitor:mismatch_dnl``).
   * - 3
     - dlinv_1 misses the LSB bound. An open dynlatch_1 may load a tap with 3.5 to 5 fF instead of 3 fF, and scaled to ss_125C_1v62 the LSB is estimated at about 54 ps against 50 ps.
     - high
     - Met. With a real dynlatch_1 on every tap and the diffusion terms, dlinv_1 gives t/2 = 24.7 ps at tt, 1.1 percent below the bound, and dlinv_2 18.2 ps at tt and 26.2 ps at ss_125C_1v62, 27.1 percent below the bound at worst. The chain stage is dlinv_2 (Delay-line cells, section Chain stage, from ``python -m alstave.sizing --jobs 2`` on commit 7133e8a).
   * - 4
     - Sizing for equal 50 percent delays leaves finding 2 of the first review open. By estimate alternate code widths move by about 0.43 LSB at tt, and the measured rise/fall ratios add 0.17 to 0.19 LSB, two to three times the 0.2 LSB share.
     - high
     - Met at the taps. The stage pfet is sized in a chain of real dynlatch_1 for equal code widths at the sampler's trip point, against five output inverter widths, and the odd to even ratio of dlinv_2 is 0.953 to 1.026 over the corners, at most 0.048 LSB (Delay-line cells, section Sizing). Read at the storage nodes the ratio is 0.584 to 1.183, which stays open (Chain build, case 14).
   * - 5
     - The CI time of the sample rebuild was estimated from 0.5 s per transient.
     - high
     - One dlinv_1 transient costs about 0.05 s of CPU, or 0.19 s with its model load, and a table entry with its refinement probes 0.17 to 0.23 s. The sample rebuild (``alstave build --sample``, dlinv_1 at four corners, then ``alstave build --library kit_reference --sample``, inv_1 and nand2_1 at tt_025C_1v80) took 274, 306 and 359 s in .ci/run on fresh clones of commits bdd29c3, f304587 and 4970753 held to 2 cores, against the 5 min budget. With dynlatch_1 at tt_025C_1v80 added to the sample it took 452 s on a fresh clone of commit 6e01eff. The kit part alone took 140 s with 2 workers on 2 cores, on the sources of commit 4ecf159. On fresh clones of commits 58b9ed3 and 8ca08e4, which rebuild the same sample with the chain-edge waveform, it took 288.8 s and 387.6 s, so it stays listed (``alstave:ci:sample_budget``).
   * - 6
     - The monitor rules multiply the bench cost, which was never timed. About 500 bench transients in the 2,400 core-s of the signoff step leave about 4.8 s each, while the rules double the latches to 32 and stretch a transient from about 2 ns to 12 ns or more.
     - high
     - Not built yet. One bench transient is timed on the CI machine before the rules are fixed, sweep and bisection transients read the word about 1 ns after capture, and the dummy latches keep only their GATE_N devices (rules Bench time and GATE_N load, ``alstave:monitor:bench_time``).
   * - 7
     - Retention with D at the opposite rail likely fails at ff and 125 C. An estimate of 70 to 120 nA into 2.6 fF, not a simulation, loses 10 percent of 1.98 V in 4 to 7 ns, against 20 ns.
     - high
     - Met. The retention bench, with D at the opposite rail for a stored 0 and a stored 1, gives 35.5 ns at ff and 125 C with every gate device at minimum size and 311 ns with the gate's pfet at 0.42/0.20 um, the chosen design (`signoff sim signoff/jm_cells.toml retention` on commit 5e3ac21). No storage capacitance is added.
   * - 8
     - The timed-path check has little margin, because the tables are made with a ramp input while the chain stages see real inverter edges.
     - medium
     - Fixed. ``alstave check paths`` gave -9.24 percent at ss_125C_1v62 on commit 872d846 and -7.79 percent on commit 4ecf159 (16 dlinv_1 with 3 fF taps). alstave_jm is now characterised with an edge taken from the chain, written as our normalized_driver_waveform and given to signoff as ``[models] waveform``, and the D capacitance of dynlatch_1 is the charge to the 50 percent point of a tap edge. The delay line of 16 dlinv_2 with a dynlatch_1 on every tap now agrees within +2.4 to +3.8 percent at every corner (Characterisation, sections Driver waveform, Pin capacitance and Timed path, and Chain build below).
   * - 9
     - A CI rebuild could choose another grid than the committed build, because points are added where the error between them needs them.
     - medium
     - Residual risk, not changed. CI runs the same ngspice build on the same inputs, so the grid should come out the same. If a refinement decision does come out differently, the ``[[rebuilt]]`` check fails on the differing tables instead of passing.
   * - 10
     - The readout rule does not say how the divide-by-two enable meets CK. An enable that switches on the CK edge into a plain AND gives runt pulses on GATE_N and the launch copy, the divider's state at t = 0 is undefined, and two read times 5 ns apart were given.
     - medium
     - Not built yet. The enable passes through sky130_fd_sc_hd__dlclkp in both paths, every transient sets the divider, and the word is read once, one CK cycle after capture. A transient from each divider start state must show no GATE_N pulse narrower than a CK phase (rule Readout cycle, ``alstave:monitor:readout_gate``).
   * - 11
     - The stage-length fault can miss or stop the bench. A patch on the 16-stage netlist may land on stages 9 to 16, which the bench doesn't run, or be lost when the netlist is regenerated. Where it lands, code widths pair near 0 and 2 LSB, and a bisection that expects one code per bracket stops instead of giving dnl.
     - medium
     - Not built yet. The patch edits the device lines of one chain A stage inside the bench in the netlist template, in signoff's copy of the project, and the product gets no option for it. The transition finder handles brackets that span several codes and reports codes of zero width. The fault run must end with a dnl of at least 0.8 LSB (rule Stage fault in the monitor notes, ``jm_cells:faults:stage_length``).
   * - 12
     - At large loads the output is about 2 percent short of the rail at the stop time, and the full C VDD squared of the load was subtracted, so that shortfall entered the internal energy.
     - medium
     - Fixed. The load's share is now C times VDD times the output at the stop time less the output at the start. ``test_internal_energy_matches_supply_integral`` in tests/test_figures.py compares the energy with a second simulation at one grid point.
   * - 13
     - The MOSFET-only subset of the kit's model sections may not give what the full sections give, nominal or with mismatch.
     - medium
     - Fixed for the nominal models. ``test_mosfet_subset_gives_what_the_full_kit_section_gives`` in tests/test_models.py runs one dlinv_1 edge with each at tt 25 C, ss 125 C and ff -55 C and requires equal delay and supply charge within 1e-6. The tt_mm Monte Carlo section is not built yet, so the mismatch part stays open with the datasheet (``alstave:views:datasheet``).
   * - 14
     - Leakage may sit at the level of gmin.
     - low
     - Fixed. ngspice's default gmin of 1e-12 S passes gmin times the supply squared from each junction at the supply, 3.2 pW at 1.8 V, while the off-nfet state of dlinv_1 leaks 0.0756 pW at tt at 1e-15 S (lib/alstave_jm__tt_025C_1v80.lib from ``alstave build --jobs 4`` on commit 271d5de). Every characterisation session and every signoff bench deck now sets gmin to 1e-15. signoff/jm_cells.toml set the same under ``[spice]`` until dynlatch_1 was built, and no longer does, because signoff's leakage check finds a floating node that drifts to mid-rail by comparing the configured gmin with 1e-15 S, and compares at both (Characterisation, section Method). VPB is tied to VPWR in our decks, so its current is included. ``test_leakage_matches_operating_point`` in tests/test_figures.py compares with an operating point at the same gmin.
   * - 15
     - Grid refinement must act on the larger of 2.5 percent and 1 ps.
     - low
     - Already so in the code. tests/test_grid.py now holds cases for it. 1.5 ps on 400 ps does not refine, 3 ps on 100 ps does, and the 1 ps floor decides on a 20 ps value.
   * - 16
     - A maximum load close to a kit point gives a duplicate index, and the slew axis can run past 1.5 ns.
     - low
     - Already handled. Kit points within 10 percent below the maximum load are dropped, and the slew axis ends on 1.5 ns. ``test_maximum_load_near_a_kit_point_gives_no_duplicate`` and ``test_slew_axis_that_jumps_past_max_transition_ends_on_it`` in tests/test_grid.py.
   * - 17
     - The latches see the GATE_N low pulse, which differs from the CK high phase by the clock path's rise and fall skew (5 to 20 ps at 32 gates), and min_pulse_width grows with that slow edge. Shortest opening and start state shared one pending row, and dummies tied to one rail don't reproduce the alternating tap levels.
     - low
     - Not built yet. The bench compares the GATE_N low pulse at the latch pins with min_pulse_width at its GATE_N slew (rule Shortest opening, ``alstave:monitor:shortest_opening``). The dummies are tied alternately to VPWR and VGND (rule GATE_N load, ``alstave:monitor:gate_load``).
   * - 18
     - The stop time must allow for the whole input ramp, not only its 20 to 80 percent time.
     - low
     - Already so, because the stop time adds slew/0.6. It has no test of its own. The maximum time step is left as it is.
   * - 19
     - The ff sessions run two temperatures, and nothing showed that each record ran at its corner's temperature.
     - low
     - Fixed. Each record's transient must report exactly the corner's temperature in ngspice's 'Doing analysis at TEMP' line, or the build stops and names the run folder. ``test_analysis_at_the_wrong_temperature_stops`` in tests/test_spice.py.

Kit reference build
-------------------

Two failing cases came out of the first kit reference build. They are findings of the runs, not of a review.

.. list-table:: Cases of the kit reference build
   :header-rows: 1
   :widths: 4 40 8 24 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - At ff_n40C_1v95 our tables are 19.7 percent from the kit's at the median, against the locked 10 percent. Rising outputs are 26 percent slower than the kit's tables, and one inv_1 edge run with the kit's whole ff section agrees with our table, not with the kit's.
     - high
     - None within the project. The corner's Liberty is left out of the written library and listed as ``kit_reference:liberty:ff_n40C_1v95/present`` with its figures. ``alstave check mapped`` failed there until the plan was amended, and now prints the corner as not timed under that row (Landing the parked work, case 1).
     - ``signoff run -j 6 signoff/kit_reference.toml`` with the ff Liberty of the build on commit 872d846, and the inv_1 edge in Characterisation, section Kit reference.
   * - 2
     - The worst OpenSTA path of a ones counter, first tried as the mapped design, is a false path. No input word carries an edge through its 15 cells with static side inputs, so ngspice can't time the path that OpenSTA reports.
     - medium
     - The mapped design is the readout that marks the top of the thermometer code and ORs its position, whose paths do not reconverge. The check refuses a path that no word sensitises, rather than timing another one.
     - ``test_corner_whose_worst_path_is_false_fails`` in tests/test_mapped.py, on tests/cases/mapped/ones_counter.v.

Latch build
-----------

Six failing cases came out of building and checking the latch method for dynlatch_1. They are findings of the runs and of the unit tests written with it, not of a review.

.. list-table:: Cases of the latch build
   :header-rows: 1
   :widths: 4 40 8 24 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - signoff compared the held state ``!D&GATE_N&Q_N`` of dynlatch_1 at tt at 0.66 uW against our 29.6 pW. Its operating point lets the floating store drift to mid-rail, where the output inverter conducts, and its test for such a drift compares the configured gmin with 1e-15 S, which were the same because signoff/jm_cells.toml set gmin under ``[spice]``.
     - medium
     - ``[spice]`` no longer sets gmin, so signoff's checks run at ngspice's default and its leakage check compares both figures. The three bench decks set gmin to 1e-15 themselves.
     - ``signoff run --only liberty,logic,arcs`` on a configuration of dynlatch_1 alone, with a tt Liberty built by ``alstave build --cell alstave_jm__dynlatch_1 --corner tt_025C_1v80`` from the latch code before commit 6e01eff, with and without the gmin setting, and ``signoff sim signoff/jm_cells.toml retention`` on 6e01eff's benches, which gives the same retention as before.
   * - 2
     - Held-state leakage averaged over 3 to 5 ns of a transient in which the store floats was off by up to a factor of 2.1 from an operating point with the store held at its rail. Trapezoidal integration rings on the floating store by about 87 nA around a mean of tens of picoamperes, so the mean depends on the time step (scratch copies of the engine's session deck, not committed).
     - medium
     - The held states are taken from an operating point in which a source holds the store at its rail (Characterisation, section Latch). The store right after closing sits about 0.2 V past its rail from charge injection, which this figure leaves out.
     - ``test_held_leakage_matches_operating_point`` in tests/test_latch_figures.py, within 1 percent, on a deck of its own. The transient figures (0.0159 to 0.0610 nW) came from the same tt build as case 1, and the held-store figures (0.0289 to 0.0506 nW) from that test's deck.
   * - 3
     - A GATE_N low pulse exactly as wide as its ramp gave two ramps that share a time point, and the sequence stopped as stepping back in time.
     - low
     - A pulse up to its ramp's width was drawn as a triangle whose 50 percent points were still the width apart. Since the chain-edge waveform, such a pulse is the sum of its two edges (Chain build, case 7).
     - ``test_pulse_reaches_the_rail_only_when_as_long_as_its_edges`` and ``test_every_sequence_moves_forward_in_time`` in tests/test_latch.py.
   * - 4
     - A kit Liberty table with a missing or garbled index raised a Python error without the file's name.
     - low
     - The index readers of alstave/kitlib.py raise with the file, the cell and the index named.
     - ``test_constraint_index_with_a_garbled_index_fails_with_a_message`` in tests/test_latch.py, on tests/cases/latch/garbled.lib.
   * - 5
     - The first build stopped at ff_n40C_1v98 because both ends of the setup bracket at a GATE_N slew of 0.01 ns and a D slew of 1.5 ns (D rising) failed. At ff and -40 C the output inverter switches well below half the supply, so Q_N crosses its 50 percent point before the slow D does, the reference delay is negative, and a delay compared as more than 1.1 times a negative number read as degraded by itself.
     - high
     - The push-out is taken as the delay less the reference, against 10 percent of the reference's size. For a positive reference nothing changes, and every bracket at tt and ss had one.
     - ``test_degradation_of_a_negative_reference`` in tests/test_latch.py, and the ff sessions of the rebuild.
   * - 6
     - Searched with 0.5 fF on Q_N, the tt setup was 313.6 ps, and an inv_1 on Q_N needs 438.0 ps (``alstave check loads`` on 72e8683's Liberty).
     - high
     - Longest over 0 to 5 fF, max_capacitance 5 fF.
     - ``alstave check loads``, tests/test_loads.py.

Chain build
-----------

The chain stage, its joint sizing with dynlatch_1, the chain-edge input waveform and the D capacitance of dynlatch_1 raised the cases below. Cases 1 to 12 come from a review of the waveform change made before it was built, and cases 16 to 26 from a review of the D capacitance change, each by a reviewer who saw only the plan, the requirements and the change, and ran no simulation. The others are findings of the runs.

.. list-table:: Cases of the chain build
   :header-rows: 1
   :widths: 4 40 8 24 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - One shape taken at tt_025C_1v80 is used at every corner, though the path misses worst at ss_125C_1v62 and the ff edges are never checked.
     - high
     - The shape is the mean of the falling and rising tap edges at all four corners, and each edge's largest difference from it is stored with it and given in Characterisation, section Driver waveform (up to 0.60 of the 20 to 80 percent time, above 90 percent of the swing). signoff takes one shape, so per-corner shapes were not built.
     - ``alstave check paths`` at all four corners (Characterisation, section Timed path).
   * - 2
     - Nothing showed that the ramp's shape causes the path error. The D load and table interpolation could grow towards ss too, and the change would then cost a rebuild and leave the error.
     - high
     - A probe before the change split the -7.79 percent at ss per stage: -10.0 percent from the edge shape, +2.2 percent from the pin capacitance standing in for the next stage, and no measurable share from interpolation.
     - Scratch decks and OpenSTA runs on commit 2b72fd1, not committed (Characterisation, section Driver waveform).
   * - 3
     - Averaging the rising and the mirrored falling edge fits neither, and the whole path hides stages that err in opposite directions.
     - medium
     - The difference of each edge from the mean is stored and given. One shape is what signoff's ``[models] waveform`` takes.
     - lib/chain_edge.json, and the rise and fall rows of ``alstave check paths``.
   * - 4
     - Taking the 1 and 99 percent crossings as the ends gives repeated times, and the kick of a tap against its edge can be taken for a crossing.
     - medium
     - The ends carry the outermost slopes on to the rails, shares below 50 percent take the last crossing before the middle and those above the first one after it, and a shape whose times or shares do not rise strictly is refused.
     - tests/test_chain_edge.py (a synthetic edge with a kick and a ring) and tests/test_waveform.py.
   * - 5
     - The header check against the kit is exact, and the shape would live in three places with nothing holding them equal.
     - medium
     - Thresholds, units and templates are still held exactly to the kit's header. The waveform group is compared with lib/chain_edge.json at the kit's slews, and so is ``[models] waveform``. Both are written from that file.
     - ``test_driver_waveform_is_the_chain_edge_at_the_kit_slews``, ``test_signoff_replays_the_committed_shape`` and ``test_every_cell_names_the_library_waveform`` in tests/test_liberty.py.
   * - 6
     - GATE_N of dynlatch_1 is driven by kit clock cells in the monitor, not by a chain tap, and still gets the chain shape, so its setup, hold and pulse width assume the wrong edge.
     - medium
     - Not fixed. One shape serves every pin because signoff takes one list. The error on GATE_N is not measured.
     - None yet; named in the closing note of the change.
   * - 7
     - The chain edge lasts about 4.4 times its slew against 1.67 for the ramp, so windows, stop times, brackets and pulses placed from the ramp's length would cut charge or overlap edges.
     - medium
     - Every window, stop time, bracket and floor takes the shape's own length before and after its middle. A pulse narrower than its edges is the sum of its two edges held between the rails, as signoff builds it, and min_pulse_width is never less than one whole edge.
     - ``test_every_sequence_moves_forward_in_time`` and ``test_pulse_reaches_the_rail_only_when_as_long_as_its_edges`` in tests/test_latch.py, at slews up to 1.5 ns.
   * - 8
     - The shape depends on the stage and sampler netlists and goes stale without notice when they change.
     - medium
     - lib/chain_edge.json holds the hashes of both netlists.
     - ``test_committed_shape_loads_and_is_current`` and ``test_changed_netlist_makes_shape_stale`` in tests/test_chain_edge.py.
   * - 9
     - Slower tables everywhere could turn tt or ff from fast to slow by more than 10 percent.
     - low
     - None needed if the path holds.
     - ``alstave check paths`` at all four corners.
   * - 10
     - A path that crosses from kit cells into alstave_jm cells mixes the two edge assumptions, as the monitor's launch into pdinv_1 will.
     - low
     - Not built. No such path exists until the monitor netlist does.
     - None yet; named in the closing note of the change.
   * - 11
     - 17 points per edge and longer stop times could push the CI steps over budget.
     - low
     - None needed if the steps fit.
     - CI step times in the closing note of the change.
   * - 12
     - The new PWL code is not covered by the kit comparison, because the kit reference keeps the ramp.
     - low
     - The kit reference goes through the same code with the ramp as its shape.
     - The kit sample rebuilt on this change is identical to the committed one, and ``[[rebuilt]]`` holds it in CI. ``test_kit_reference_keeps_the_kit_ramp`` in tests/test_liberty.py.
   * - 13
     - dlinv_1 gives t/2 = 24.7 ps at tt_025C_1v80 with a real dynlatch_1 on every tap, only 1.1 percent below the bound against the 15 percent required.
     - high
     - The chain stage is dlinv_2 (27.1 percent at tt, its worst corner).
     - ``python -m alstave.sizing --jobs 2`` on commit 7133e8a, and ``test_candidate_just_inside_15_percent_is_refused`` in tests/test_sizing.py.
   * - 14
     - Captured codes follow neither the tap nor the storage-node ratio (0.953 to 1.026, 0.584 to 1.183): odd widths fall far below even; bits stay between the rails.
     - high
     - Not fixed (``alstave:cells:capture_width``).
     - Sizing run on 7133e8a; issue 38's capture run.
   * - 15
     - The mismatch term at tap 16 is 1.79 LSB at 3 sigma with the samplers, and the samplers carry most of it: stages of twice the area give 1.46 LSB, and a chain of 4 stages 1.22 LSB.
     - high
     - Not fixed. The remedy (calibration, a larger transmission gate or interpolated taps) changes the plan (``jm_cells:spec:chain_mismatch``).
     - Rows chain_mismatch to chain_mismatch_wide_tap8 of signoff/jm_cells.toml (Monitor, section DNL budget).
   * - 16
     - The D capacitance taken at one slew at every corner comes out low at ss_125C_1v62, where the transmission gate is slower, and high at ff.
     - high
     - D is measured at each corner's own rising and falling tap slews, stored in lib/chain_edge.json.
     - ``alstave check paths`` at all four corners.
   * - 17
     - One D figure covers every slew. A D driven by a slow net receives nearly all its 2.93 fF before the 50 percent point, so setup and delay there are timed optimistic.
     - high
     - Not fixed. The limit is stated in Characterisation, section Pin capacitance, and no pin max_transition marks it.
     - None yet; named in the closing note of the change.
   * - 18
     - The whole-path bound hides stage errors of opposite sign on rising and falling taps, and tap slews that come out fast.
     - medium
     - Partly built. ``alstave check paths`` judges every tap of both edges in both analyses. Tap slews are not compared.
     - None yet; named in the closing note of the change.
   * - 19
     - With GATE_N high the gate is off and D is about 0.6 fF, so a figure taken in the wrong state would time the chain fast.
     - medium
     - D is taken with GATE_N low, the larger load.
     - The D charge with GATE_N low and high in Delay-line cells, section D capacitance (2.93 and 0.57 fF at tt).
   * - 20
     - Gate-only pins such as GATE_N, A of dlinv and later the select and encoder pins would lose their late Miller charge with no gain, and the 32-pin GATE_N net would come out lighter.
     - medium
     - Only pins behind a transmission gate (``shielded`` in alstave/library.py, D of dynlatch_1) take the new figure. Every other pin keeps the charge until the output settles.
     - ``test_shielded_pin_counts_charge_to_the_middle_of_its_tap_edge`` in tests/test_characterise.py, both cases.
   * - 21
     - ``[models] differs`` switches signoff's capacitance comparison off for every pin of alstave_jm, although only D needs it.
     - medium
     - signoff takes the setting only for a whole configuration. Decks of our own hold the A capacitance of dlinv_1 and the GATE_N capacitance of dynlatch_1 at tt.
     - ``test_pin_capacitance_matches_series_ammeter`` in tests/test_figures.py and ``test_gate_capacitance_matches_series_ammeter`` in tests/test_latch_figures.py.
   * - 22
     - A test that repeats the engine's integral, or runs a plain capacitor, can't fail on the window.
     - medium
     - The engine measures a pin of 0.5 fF with 2 fF behind 10 kohm, whose charge at the 50 percent point (1.46 fF) differs from the whole 2.5 fF, against a step-by-step integration of the network in the test.
     - ``test_shielded_pin_counts_charge_to_the_middle_of_its_tap_edge`` in tests/test_characterise.py.
   * - 23
     - OpenSTA's switching power of a tap net uses the pin figures, so it comes out about 1.4 fF per tap light.
     - medium
     - Not fixed. Monitor power is to be taken from ngspice.
     - None yet; named in the closing note of the change.
   * - 24
     - A capacitance point tied to a grid position moves when the grid gains a point, and the ``[[rebuilt]]`` check would then trip.
     - low
     - D is taken at the stated tap slews. The other pins keep the third index slew, which refinement never changes, because refinement adds points only after the static figures are taken.
     - ``[[rebuilt]]`` on the CI sample.
   * - 25
     - The kit reference keeps the charge until settled, so nets that mix kit and alstave_jm pins mix two conventions, and the kit's dlxtn_1 D pin has the same physics.
     - low
     - Not done. dlxtn_1 is not characterised yet (``kit_reference:liberty:sky130_fd_sc_hd__dlxtn_1/*/present``).
     - None yet; named in the closing note of the change.
   * - 26
     - A reader takes a Liberty capacitance as the whole charge.
     - low
     - The definition is stated in Characterisation, section Pin capacitance, and in the comment of signoff/jm_cells.toml. The Liberty file carries no comment on it.
     - None yet; named in the closing note of the change.
   * - 27
     - The falling CK edge meets closed samplers, but OpenSTA gave D its open load, so tap[15] read 25 to 31 percent slow.
     - high
     - A second view per corner, with D taken at GATE_N high.
     - ``alstave check paths``, and ``test_falling_edge_timed_with_open_samplers_fails``.
   * - 28
     - The closed view kept the transparent line's tables and A until settled. From the launch copy, tap[1] read 11.4 percent slow.
     - high
     - dlinv_2 tabled with the closed line's edge, A read inside it.
     - ``test_falling_edge_from_the_launch_copy_with_the_transparent_line_tables_fails``

Input stage build
-----------------

Building pdinv_1 and choosing chain B's setting raised the cases below. They are findings of the runs and of the tests written with them, not of a review.

.. list-table:: Cases of the input stage build
   :header-rows: 1
   :widths: 4 40 8 24 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Loads sized for steps of t/8 at the pdinv_1 output gave steps of about 2.4 t/8 at the taps, because a slower pdinv_1 edge also slows the next stage. No setting then held chain B within 0.125 LSB (setting 2 reached 0.27 LSB at ss, 1.98 V and 125 C).
     - high
     - The loads are sized on the bench that reads a downstream tap, and the stage is one and a half times dlinv_2 with 0.42 um units, which gives 1.04 to 1.06 t/8 and holds setting 4 within 0.113 LSB at every process.
     - Rows offset_tt, offset_ss and offset_ff of signoff/jm_cells.toml.
   * - 2
     - A load whose transmission gate is off would leave its inverter's gate floating, so its leakage and an operating point would depend on where the node drifts.
     - medium
     - An nfet driven by the select's inverted phase holds the load gate at VGND while the gate is off.
     - signoff's logic and arcs checks of pdinv_1, including its leakage states.
   * - 3
     - A select pin has no arc, and the engine took a pin's capacitance from its arc, so it stopped on S0.
     - medium
     - A pin without an arc is measured with every other input low and the output still, and the engine stops if such a pin would move the output.
     - ``test_select_capacitance_matches_series_ammeter`` in tests/test_pdinv.py against a deck of its own.
   * - 4
     - Two settings with the same delay at one table point would let the choice fall on either, and a deck whose select sources were swapped would characterise the wrong arc.
     - medium
     - The build refuses pdinv_1 at a corner where a delay does not grow with the setting, and each arc's side sources are read back from the deck.
     - tests/test_settings.py, and ``test_each_arc_simulates_the_state_its_when_names`` and ``test_a_deck_with_s1_and_s0_swapped_fails`` in tests/test_pdinv.py.
   * - 5
     - Yosys could map a plain inverter of a design onto pdinv_1, whose function is the same, and leave its selects open.
     - low
     - pdinv_1 carries ``dont_use : true`` (Landing the parked work, case 5).
     - tests/test_dont_use.py.
   * - 6
     - Case analysis left the disabled pdinv_1 arcs' slews in OpenSTA's delay calculation: tap[0] read 20.8 percent slow, the setting step 2.4 ps against 5.6 ps.
     - high
     - sta/delay_line.tcl disables those arcs; every tap is judged in both analyses.
     - ``test_first_taps_timed_with_merged_pdinv_1_slews_fail``

Landing the parked work
-----------------------

The work of the kit reference, the latch, the chain and the input stage could not land, because ``alstave check mapped`` failed at the kit corner whose Liberty is left out. The plan was amended for it, with findings 13 to 15 of the plan's review of that amendment (Design review of the first plan, section Review of the amendments after the kit reference build), and the cases below follow from building it. Cases 1 to 4 are those findings as built here. Case 5 is the input stage build's case 5 and the retention figure of the latch.

.. list-table:: Cases of landing the parked work
   :header-rows: 1
   :widths: 4 40 8 24 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - ff_n40C_1v95 has no kit reference Liberty, because the kit's ff tables lie 19.7 percent from the installed models at the median. The mapped-design check took the missing file as a check that can't run, so CI could never pass, and no project change can mend the kit's tables.
     - high
     - A kit corner with no Liberty is printed as not timed with the reason of its own row ``kit_reference:liberty:CORNER/present``, which must give a measured median with its unit. The check still fails when the Liberty is absent without that exact row (a wildcard or a row with no item can't stand in), when the row stands beside a written Liberty, and when no corner is timed. Every other corner is timed as before.
     - ``test_left_out_corner_with_its_row_is_not_timed``, ``test_left_out_corner_without_its_exact_row_fails``, ``test_row_beside_a_written_liberty_fails``, ``test_every_corner_left_out_times_nothing_and_fails``, ``test_row_must_give_a_measured_median_with_its_unit`` and ``test_committed_library_times_every_written_corner`` in tests/test_mapped.py.
   * - 2
     - A kit cell left out of a Liberty that is still written (for example xor2_1 at ss_100C_1v60) lets Yosys map around it, so the path timed at that corner is no longer the design's, and nothing fails.
     - medium
     - The design as mapped at a corner whose Liberty holds every kit cell gives the cells it needs. A written corner that lacks one of them fails and is not timed. A cell left out of every written Liberty fails at each of them, because the cells the design needs are then unknown.
     - ``test_cell_left_out_where_the_design_uses_it_fails`` (both corner orders), ``test_cell_left_out_everywhere_fails`` and ``test_xor_left_out_of_a_written_liberty_fails`` (the real check on a parity design with xor2_1 cut from a copy of the ss Liberty) in tests/test_mapped.py.
   * - 3
     - A later full kit build characterised only the corners with a Liberty, so the left-out corner's median was never measured again, and a corner that came to pass would go unseen.
     - medium
     - A full ``alstave build --library kit_reference`` also characterises each left-out corner into build/left_out/, judges it with ``signoff run --only reference`` on a configuration generated there, reads the median from signoff's report.json, and prints the row for signoff/pending. Its Liberty is copied into lib/ only when the median is within the locked bar.
     - tests/test_left_out.py, on copies with synthetic reports, and a probe of the committed tt Liberty through the same call (median 9.08 percent read back). The first real run of the ff corner comes with the next full kit build.
   * - 4
     - signoff's capacitance comparison is off for every cell of jm_cells, because ``differs`` works only per configuration and D of dynlatch_1 alone uses the 50 percent definition. A doubled pin capacitance of any other cell would pass CI.
     - medium
     - The waiver stays and stands as ``alstave:tool:jm_cells_capacitance`` in signoff/pending. ``alstave check capacitance`` runs in CI and holds every input pin of the tt Liberty to an ammeter deck of its own within 0.5 percent, by charge over swing, and D by its 50 percent definition at both edges.
     - ``test_a_doubled_value_fails_and_names_its_pin``, ``test_swapped_d_edges_fail`` and ``test_d_as_its_whole_charge_fails`` in tests/test_capacitance.py. A swap of rise and fall is caught only on D, whose edges differ by 55 percent; on every other pin the two edges agree within 0.1 percent.
   * - 5
     - A synthesised design could be mapped onto pdinv_1 with open selects, or onto dynlatch_1, which holds its state for 310.9 ns at ff and 125 C (Delay-line cells, section Retention).
     - low
     - pdinv_1 and dynlatch_1 carry ``dont_use : true``. The chain and monitor netlists place them by name.
     - tests/test_dont_use.py: Yosys maps a latch and an inverter with the tt Liberty and uses neither cell, and a copy without the flag maps the latch onto dynlatch_1. cellmatch and ABC did not pick pdinv_1 without the flag either, so for pdinv_1 the test of the committed flag is what guards it.

Kit latch and flip-flop
-----------------------

Building dlxtn_1 and dfxtp_1 of the kit reference with the latch code and a new flip-flop code raised the cases below. They are findings of the runs and of the tests written with them, not of a review.

.. list-table:: Cases of the kit latch and flip-flop
   :header-rows: 1
   :widths: 4 40 8 24 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The extracted kit latches and flip-flops use sky130_fd_pr__special_nfet_01v8 and special_pfet_01v8_hvt in their feedback, which our MOSFET subset of the kit's corner section did not load, so ngspice stopped on an unknown subcircuit.
     - high
     - The subset also loads the two special FET models of the process and their mismatch files, as the corner section does.
     - ``test_special_mosfets_of_the_kit_flop_match_the_full_kit_section`` in tests/test_models.py: one clock edge of the extracted dfxtp_1 gives the same delay and supply charge within one part per million with the subset and with the whole tt section.
   * - 2
     - The latch code named D, GATE_N and Q_N and took the output as inverted, so it could serve only dynlatch_1.
     - medium
     - The data pin, the enable and the output's polarity come from the latch group and the output's function. A latch whose enable is active high is refused with a message.
     - ``test_pins_of_the_kit_latch_and_flop``, ``test_enable_active_high_or_an_output_that_is_no_state_is_refused`` and ``test_latch_without_inversion_targets_the_data_level`` in tests/test_flipflop.py, and the unchanged tests/test_latch.py.
   * - 3
     - A held state of a static store read from the supply current 3 ns after the last edge gave 13 nW for dfxtp_1 at tt, where the settled figure is near 12.5 pW. Nodes that only leakage charges settle over hundreds of microseconds.
     - medium
     - The held state runs for 1 ms in steps that grow to 50 us, and the power is averaged over its last tenth. The output must still show the stored level at the end, or the build stops.
     - ``test_held_state_whose_output_lost_the_stored_level_stops`` in tests/test_flipflop.py, and signoff's leakage items of both cells on b94b1f7, which take their own operating points: for dlxtn_1 at tt our ``!D&GATE_N&Q`` is 5.763 pW against signoff's 5.75 pW and ``D&GATE_N&!Q`` 12.37 against 12.36 pW.
   * - 4
     - The first hold tables of dfxtp_1 had rise and fall swapped against the kit's: at tt, CLK 0.01 ns and D 0.5 ns, our D rising read -236 ps where the kit's fall_constraint reads -251 ps. A hold trial's own data edge is the one that returns D after the clock, which is opposite to the level that was stored.
     - medium
     - The hold trial's level is that of its returning edge, so rise_constraint is the trial whose D returns high.
     - ``test_hold_trial_returns_d_to_its_level_and_must_keep_the_other`` and ``test_flop_tables_take_d_rising_as_rise_and_the_high_pulse_as_rise`` in tests/test_flipflop.py.
   * - 5
     - Under a heavy load Q had not reached the level stored by the loading clock pulse when the timed clock edge started (0.97 V at tt and 0.08 pF), so the first build measured clock-to-Q from a moving output. The next one stopped at ff on an output 2.5 percent short of its rail at 0.216 pF.
     - high
     - The timed edge waits 1 ns plus five expected output transitions after the loading pulse. An output more than 2 percent of the supply from its stored level when the timed edge starts is rerun with twice the wait and twice the time after the edge, at most three times, and then the build stops with the run folder.
     - ``test_heavy_load_waits_for_the_stored_level_before_the_timed_edge``, ``test_output_not_at_its_stored_level_when_the_clock_edge_starts_stops`` and ``test_output_short_of_its_stored_level_is_rerun_with_twice_the_wait`` in tests/test_flipflop.py, and the build on ca5c181.
   * - 6
     - A clock-to-output sequence whose data edge came after the clock edge would measure a capture race rather than the arc.
     - medium
     - The sequence is refused unless D settles at least 0.3 ns before the clock edge starts.
     - ``test_data_edge_after_or_too_close_to_the_clock_edge_is_refused`` in tests/test_flipflop.py.
   * - 7
     - The constraints of both cells lie 12.5 percent (tt) and 27.7 percent (ss) from the kit's at signoff's median, up to 415 ps at the kit's 5 ns clock slews, and the pulse width of dlxtn_1 is 83 percent above the kit's at tt, because we take the slower of the two stored levels.
     - low
     - Not changed. signoff compares constraints only roughly and its arcs check passed our values at both corners. The figures are reported per corner and kind (Characterisation, section Kit reference).
     - ``alstave report constraints`` with signoff's report.json, on b94b1f7.
   * - 8
     - The clocked-path check ran the whole mapped readout, 21 registers and 54 gates, in every trial, and took 13 min at tt and 20 min at ss on 2 cores per corner, past the CI budget of the own checks.
     - medium
     - Registers off the path that hold their Q still are sources at their level, and output registers off the path are left out unless their D loads a path net. Nine bisection steps instead of twelve leave the figure within 0.3 percent of the path. The bracket is now 0.9 to 1.112 times OpenSTA's figure with seven splits, within 0.18 percent (Package layout, case 6).
     - ``test_deck_holds_the_logic_and_the_registers_on_the_path`` in tests/test_clocked.py, and the whole and reduced runs on b94b1f7, which agree within 0.3 percent (Characterisation, section Clocked path).
   * - 9
     - A period found by ngspice with a looser capture rule than OpenSTA's setup, such as Q merely reaching its new level, would be shorter than OpenSTA's figure for the same cells, and the comparison would mix two definitions.
     - medium
     - The ngspice capture uses the kit's 10 percent push-out of clock to Q against a long-period reference, the same rule as our setup tables, and the figure compared is the least capturing launch-to-capture period against OpenSTA's arrival plus setup.
     - ``alstave check clocked`` in CI; the capture rule and the bracket are tested in tests/test_clocked.py.

Package layout
--------------

The package was split into one folder for each stage of the flow (README, section Code). The layout's import rule came with the monitor bench amendment, and finding 25 of that amendment's review (Design review of the first plan, section Review of the monitor bench amendment) is case 1 below as built. The other cases are findings of making the move and of the issue that asked for it.

.. list-table:: Cases of the package layout
   :header-rows: 1
   :widths: 4 40 8 24 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The import rule of the layout broke the code as it stood. build.py and left_out.py import the Liberty writer and the Yosys mapping, cli.py imports every check, and the retention row of signoff/jm_cells.toml runs ``python -m alstave.retention``. (Finding 25 of the review of the monitor bench amendment.)
     - medium
     - The command line and the build driver form the top layer (cli.py and flow/), which may import every folder. The Liberty reader (liberty_cells.py) sits in the shared folder. The retention post line moved with its module to ``python -m alstave.monitor.retention``.
     - ``test_package_imports_run_down_the_layout`` and ``test_planted_wrong_import_fails`` in tests/test_layout.py, with four patches under tests/cases/layout/ applied to copies of the package (a shared module, a characteriser, a check and an import inside a function). The retention row of ``signoff run signoff/jm_cells.toml`` in CI runs the moved entry point.
   * - 2
     - Checks at one level imported helpers of the build driver above them: mapped.py took ``extract`` and constraints.py ``written_corners`` from build.py.
     - medium
     - ``extract`` moved to library.py and ``written_corners`` with ``left_out_corners`` to corners.py, both shared.
     - ``test_package_imports_run_down_the_layout`` in tests/test_layout.py.
   * - 3
     - Checks leaned on each other's internals. clocked.py took 20 names from mapped.py, and both took 14 from paths.py, among them the private ``_timed``.
     - low
     - What they share is in checks/gatelevel.py (the mapped gate-level design, its sensitisation, SPICE netlist and left-out kit corners) and checks/timing.py (the path comparison, OpenSTA runner, stimulus and job helpers). A check imports no other check.
     - ``test_planted_wrong_import_fails`` with tests/cases/layout/check_imports_check.patch in tests/test_layout.py.
   * - 4
     - Five tests marked xfail in tests/test_figures.py had no row in signoff/pending, so three capacitance cases that fail stood on no list.
     - medium
     - Each has a row under ``alstave:xfail`` with its measured figure. xfail is strict, so a listed case that starts to pass fails the unit step.
     - ``test_every_xfail_test_has_its_row_and_every_row_its_test`` and ``test_xfail_test_that_passes_fails_the_run`` in tests/test_listed_misses.py.
   * - 5
     - ``alstave check capacitance`` stood in for signoff's capacitance comparison at tt_025C_1v80 only.
     - medium
     - The check runs every input pin at all four corners. A corner with a missing or garbled Liberty, or one that lacks a built cell, fails by name.
     - tests/test_capacitance.py, and the capacitance step of CI (largest error +0.17 percent, GATE_N fall of dynlatch_1 at ff_n40C_1v98, in ``alstave check capacitance --jobs 2`` on commit fca1ef2).
   * - 6
     - ``alstave check clocked`` bisected each path over 0.5 to 2 times OpenSTA's figure in nine steps, and took 366 s of the fresh-clone CI run on 2 cores. A bracket of 0.9 to 1.1 would have cut off passing answers, because the error is taken over the ngspice figure, so a least period of 1.105 times OpenSTA's is an error of -9.5 percent.
     - low
     - The bracket is 0.9 to 1.112 times OpenSTA's figure, both ends simulated first. An end that fails is a miss of the bound, with the end named, and a final bracket across the bound fails as undecided. The trial at OpenSTA's figure makes the first split, so an edge costs 7 ngspice sessions instead of 10, with a finer final step.
     - ``test_end_of_the_bracket_fails_the_bound_naming_it``, ``test_bracket_ends_are_past_the_ten_percent_bound``, ``test_bracket_across_the_bound_fails_as_undecided``, ``test_resolution_is_no_coarser_than_before`` and ``test_trial_at_the_sta_period_is_the_first_split`` in tests/test_clocked.py, and ``alstave check clocked --jobs 2`` on commit 7d43e65 (Characterisation, section Clocked path).
   * - 7
     - The offset_ff row ran its nine supply and temperature points at ff_n40C_1v98 and again at ff_n55C_1v98, which differ only in temperature, and ``at`` sets the temperature.
     - low
     - The row runs at ff_n40C_1v98 alone, with that reason in the row.
     - The offset_ff row of ``signoff run signoff/jm_cells.toml`` in CI.
