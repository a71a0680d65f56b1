Design review
=============

Three readers with no part in the first plan searched it for faults in ordinary operation, at limits and mode changes, and against the budgets. The figures in the findings are estimates from kit cells and hand calculations, not measurements of our cells. The table gives each finding with the fix that the plan now holds and the test or run that covers it. Where that part is not built yet, the row names the part and its row in ``signoff/pending``.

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
     - Not built yet. Spec row retention needs dynlatch_1 and its bench (``jm_cells:spec:retention``). The hand calculation of I t / C in case 7 of the review of the first build gives 4 to 7 ns at ff, 1.98 V and 125 C.
   * - 6
     - A monitor sweep in LSB/10 steps takes about 1,280 transients of 600 devices over four corners, which does not fit CI.
     - high
     - The bench has 8 stages per chain and no encoders, sweeps in LSB steps and bisects each transition with a fixed count, about 100 transients per corner.
     - Not built yet (``alstave:monitor:bench``). Its CI time will show on the signoff step of ``make test``.
   * - 7
     - Full characterisation of the kit sample and of alstave_jm does not fit 20 minutes of CI on 2 cores.
     - high
     - CI rebuilds a fixed sample into its own files, committed under lib/sample/, and the full build runs outside CI.
     - The ``[[rebuilt]]`` entry of signoff/jm_cells.toml holds lib/sample/\*.lib to build/sample/\*.lib in ``make test``, which prints the wall time of every step for the closing note. The kit part of the sample is not built yet (``alstave:kit:sample``).
   * - 8
     - At ss, in the cold and at 0.90 V a stage hardly switches, so a transient stops before its output crosses and one failed measure stops the whole build. A 50 percent droop at ss_125C_1v62 leaves the scaling model's range.
     - high
     - Stop times follow the expected delay with a bounded count of extensions, a datasheet point that does not switch is reported so, and the scaling model states its valid range per corner.
     - tests/test_characterise.py, with a transient whose output never crosses, which must stop after a fixed number of extensions and name its run folder. The datasheet and the scaling model are not built yet (``alstave:views:datasheet``, ``alstave:views:scaling``).
   * - 9
     - A cell left out of one corner's library breaks that corner's delay-line netlist, SDF, specify triplet and Yosys mapping, and the timed-path check then fails CI.
     - medium
     - Each corner's views are built from the cells present, and a view that needs a missing cell gets its own pending row.
     - tests/test_paths.py, with a corner whose Liberty lacks dlinv_1, which must give a pending row for that corner's timed path and no broken view.
   * - 10
     - The setup and hold bisection takes a failed capture as a pass, because Q_N that stays at its old rail is also at a final rail.
     - medium
     - D changes to the value opposite the stored one and the capture is judged against the new rail. Both ends of the bracket are simulated first, and the search stops unless exactly one passes.
     - Not built yet. dynlatch_1 and its setup and hold search (``jm_cells:liberty:alstave_jm__dynlatch_1/*/present``), with tests of a bracket whose ends both pass and both fail.
   * - 11
     - The kit's ss tables reach 5 ns of slew and 0.41 pF, beyond our max_transition cap, so half the kit points would be extrapolated.
     - low
     - Kit reference cells use the kit's own index points, and only the alstave_jm grids are capped.
     - Not built yet. signoff's reference check on signoff/kit_reference.toml (``alstave:kit:sample``, ``alstave:kit:signoff``).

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
     - Not built yet (``alstave:monitor:retention_drive``).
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

A third review took the monitor build rules in doc/monitor.md and the characterisation method as built. It worked from the requirements and the plan with hand calculations and ran no simulation, so its figures are estimates. Figures in the last column come from our own runs and name them. The severities are the review's. The cases on parts that are not built yet (the monitor, pdinv_1, dynlatch_1 and the datasheet) are now rules in doc/monitor.md and rows in ``signoff/pending``, and none of them has been simulated. No limit of the specification was changed.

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
     - Not built yet. With 3 fF taps the sizing run in doc/cells.md gives dlinv_1 t/2 = 25.9 ps at tt against 25 ps and 38.5 ps at ss_125C_1v62, and dlinv_2 t/2 = 17.8 ps at tt. The stage choice is open (rule Chain stage, ``alstave:cells:chain_stage``).
   * - 4
     - Sizing for equal 50 percent delays leaves finding 2 of the first review open. By estimate alternate code widths move by about 0.43 LSB at tt, and the measured rise/fall ratios add 0.17 to 0.19 LSB, two to three times the 0.2 LSB share.
     - high
     - Not built yet. The stage is sized together with a sketch of the dynlatch_1 front end, and the odd to even width ratio is reported per corner (rule Joint sizing, ``alstave:cells:joint_sizing``).
   * - 5
     - The CI time of the sample rebuild was estimated from 0.5 s per transient.
     - high
     - One dlinv_1 transient costs about 0.05 s of CPU, or 0.19 s with its model load, and a table entry with its refinement probes 0.17 to 0.23 s. The sample rebuild (``alstave build --sample``, dlinv_1 at four corners) took 221 s in .ci/run on a fresh clone held to 2 cores, against the 5 min budget. The ff job, which covers two corners, takes most of it. The kit part of the sample is not built yet (``alstave:kit:sample``).
   * - 6
     - The monitor rules multiply the bench cost, which was never timed. About 500 bench transients in the 2,400 core-s of the signoff step leave about 4.8 s each, while the rules double the latches to 32 and stretch a transient from about 2 ns to 12 ns or more.
     - high
     - Not built yet. One bench transient is timed on the CI machine before the rules are fixed, sweep and bisection transients read the word about 1 ns after capture, and the dummy latches keep only their GATE_N devices (rules Bench time and GATE_N load, ``alstave:monitor:bench_time``).
   * - 7
     - Retention with D at the opposite rail likely fails at ff and 125 C. By hand calculation 70 to 120 nA into 2.6 fF loses 10 percent of 1.98 V in 4 to 7 ns, against 20 ns.
     - high
     - Not built yet. The transmission gate is sized for leakage with a longer channel or a high-threshold pfet, and no storage capacitance is added. The first run is the retention bench at ff, 1.98 V and 125 C (rule Gate leakage, ``alstave:cells:gate_leakage``).
   * - 8
     - The timed-path check has little margin, because the tables are made with a ramp input while the chain stages see real inverter edges.
     - medium
     - Open. ``alstave check paths`` gives -9.24 percent at ss_125C_1v62 (falling output, 1.095 ns in OpenSTA against 1.206 ns in ngspice over 16 dlinv_1 stages) against the 10 percent bound, and CI runs it at every corner. Characterising with a real driver, as the review proposes, conflicts with the requirement that our normalized_driver_waveform match the kit's ramp, and with signoff's replay of arcs by that waveform. An accuracy check can't be pending, so the case has no row. The D capacitance of dynlatch_1 is to be measured with GATE_N low (rule D capacitance).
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
     - Not built yet. A generator option places the long stage in chain A inside the bench, and the transition finder handles brackets that span several codes and reports codes of zero width. The fault run must end with a dnl of at least 0.8 LSB (rule Stage fault, ``jm_cells:faults:stage_length``).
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
     - Fixed. With ngspice's default gmin of 1e-12 S the off-nfet state of dlinv_1 read 3.3 pW at tt and about 3.9 pW at each ff corner, nearly all of it gmin times the supply squared. signoff's report gave 0.0756 pW for that state at 1e-15 S. Every characterisation session now sets gmin to 1e-15, and signoff/jm_cells.toml sets the same under ``[spice]``. VPB is tied to VPWR in our decks, so its current is included. ``test_leakage_matches_operating_point`` in tests/test_figures.py compares with an operating point at the same gmin.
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
