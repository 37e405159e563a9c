Design review
=============

The plan was read against the specification before any design work, by reviewers
who had no part in it. They worked concrete cases through it by hand and reported
only faults that they could show. A second reading later added three cases (S1 to
S3). A second round (R11 to R17) ran the first circuit's netlists and read the
layout and model plan. A third round (R18 to R22) read the plan of the
temperature-coefficient trim against the kit's rppd model and the CI run of the design
that had no TC trim. A fourth round (R23 to R27) ran the TC-trimmed design on its
extracted leaves and read the plans of the power-down mode and of the drawn top. R25 to
R27 and the round's moderate findings (M1 to M3) are fixed here; the row that covers R26
still misses at ff_hot and 125 C, for another cause (the mirror's leakage), and stands in
``signoff/pending``. R23 and R24 wait for the drawn mirror and top. Every finding below changed the plan
or the circuit, and each names the test, bench or row of ``signoff/rosterbias.toml`` that
covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The 20/4.8 NMOS units run near gm/ID 10, in moderate inversion, so the
       current goes as R to the power -1.47 to -1.52, not -2. A 1% resistance step
       would trim in 1.5% steps, and a square-law model misses the range ends by
       over 10%.
     - serious
     - R_lsb is 1.525% of R(16), taken from the simulated exponent. Codes 15, 16
       and 17 give steps of 2.3%, and the trim module uses alpha = 1.49 from the top
       at codes 0 to 31. R12 later resized R_lsb to 1.35%. The trim module now takes
       alpha and the step from the model fit at tt (``rosterbias/trim_design.py``).
     - trim bench (``iout0_code15_ua`` to ``iout0_code17_ua``), rows
       ``iout_trimmed`` and ``model_agreement``
   * - R2
     - A step taken from the mid code lands one code off at the range ends, and a
       linear step refuses a part that code 0 would trim.
     - serious
     - ``rosterbias/trim.py`` inverts the I(code) curve in the resistance domain and
       refuses only a target more than half a step beyond code 0 or 31.
     - ``tests/test_trim.py`` at 0.765 and 1.342 of target, near codes 2 and 29,
       and just inside and outside both ends; faults ``doubled_step`` and
       ``inverted_sign``
   * - R3
     - A start current into KICK alone cannot open a core whose cascode gates hang
       on PG, so PG never falls and the sense never releases.
     - serious
     - Both cascode biases are self-biased from the core's own branch current
       through 80 kohm rppd strings, so the current injected at KICK (the NMOS
       cascode gate line) reaches the cascodes and the main devices at once. The
       start-up also sinks from PG.
     - faults ``startup_unconnected_function`` and ``startup_unconnected_startup``
       (dead state at every corner); row ``startup_time``
   * - R4
     - At ss_cold the supply ends at 2.7 V and never crosses it, and with the 1 ms
       ramp the core is up long before 2.7 V, so the start-up time came out
       negative. A leakage into KICK read as a negative residual.
     - serious
     - The reference instant is the supply reaching min(2.7 V, VDD - 10 mV), the
       figure is max(0, last time below 95% of final minus the reference) over both
       ramps, and the residual is a magnitude listed in ``as_printed``.
     - ``tests/test_startup_known_answer.py`` (5 nA at KICK reads 5 nA); rows
       ``startup_time``, ``startup_residual``
   * - R5
     - A dead core reaches its own final value at once and shows no change with
       supply or load, so it could pass the start-up, line and compliance rows.
     - moderate
     - Every bench checks the core current against 4.3 uA of output (half the
       coldest expected) and prints a failing figure (1000%, or the run length as
       start-up time) below it.
     - fault ``startup_unconnected_startup``; floors in ``ramp``, ``dc``,
       ``compliance``, ``startup``, ``noise``, ``trim`` and ``gm``
   * - R6
     - One inverter a bit opens a segment on a 1, so code c acts as 31 - c.
     - moderate
     - Each switch gate is driven through two inverters, so a 1 shorts its segment.
     - trim bench ``code_rising``: IOUT0 must rise from code 15 to 16 to 17
   * - R7
     - Two 20/2 PMOS units an output give 0.9% sigma between outputs, against a
       0.37% budget.
     - serious
     - Each output is two 48/4.8 units (460 um2 of gate), the core's own unit.
     - row ``iout_trimmed_mismatch`` (30 seeds)
   * - R8
     - Core mismatch was missing from the trim range, and CI runs mismatch at tt
       only.
     - moderate
     - Core NMOS units of 96 um2, and a range of -27% to +48% around code 16.
       A trim with mismatch at ss_cold and ff_hot is a make target outside CI.
     - ``trim_mismatch_corners`` in ``signoff/pending`` until that target is run
   * - R9
     - With 2 uA of start current and 20 pF on PG, the start-up takes about 14 us
       of the 20 us at ss_cold.
     - moderate
     - PG carries 9.7 pF with gates, and the self-biased NMOS cascodes let M2 pull
       PG down with the core's own current as soon as KICK rises. The start source
       gives 3 uA at ss_cold.
     - row ``startup_time`` at ss_cold (6.2 to 7.1 us on the schematic)
   * - R10
     - 20 um2 core NMOS units would give about 31 pA/rtHz at IOUT0.
     - moderate
     - 96 um2 core units and 230 um2 PMOS units.
     - row ``noise_stretch``
   * - S1
     - A start sink of 4 uA forces the equivalent of 4 uA through the sense copy,
       above half the core's final current, so no threshold can both exceed it and
       stay below half.
     - serious
     - The sink, the threshold and the start source are fixed ratios of one
       divider current (0.3x, 0.3x and 3x of the divider through equal 10 um long
       devices), and the sense copy is half a core unit, so the sink alone forces
       half the threshold at every corner. The source into KICK does the starting.
     - bench ``release``, own row ``release_threshold`` (trip between 0.1 uA and
       1.85 uA of core branch current, at both temperature ends)
   * - S2
     - An ammeter at KICK alone cannot see a sink on PG that stays on after release.
     - serious
     - The start-up bench has ammeters in both start paths, and ``residual_na`` is
       the sum of their magnitudes.
     - row ``startup_residual``
   * - S3
     - Compliance ran only at the mid code, so a slow part trimmed up and hot, with
       20% more current in weaker PMOS, was never run.
     - moderate
     - The compliance bench also runs at 125 C and 2.7 V at code 31, the most
       current any trimmed part can carry, at every process corner, and the dc
       bench at codes 0 and 31.
     - own rows ``compliance_trimmed_hot`` and ``line_code_ends``
   * - R11
     - The compliance windows each read the level before the one meant, so the
       top of the range (VDD - 0.8 V) was never judged.
     - serious
     - Each level is now the load source's own DC value, read as an operating point,
       so no reading can belong to another level; the nine levels run from 0.3 V to
       VDD - 0.8 V. (Until the readings became operating points, the deck read v(load)
       in every window and printed 1000 unless it was the level meant within 1 mV.)
     - rows ``compliance`` and ``compliance_trimmed_hot``
   * - R12
     - The trim steps ran from 1.8% to 3.1% and the span from -27% to +48%.
     - moderate
     - R_lsb is half a unit of R(16) = 37 units, 1.35% (the unit was 449 ohm then,
       and is 455 ohm since the strip grew to 3.25 um). At tt the window
       between a -25% span and a 2.6% top step was empty by 0.05%, so bit 4 carries
       a seventh of a unit more than 16 LSB, which lowers codes 0 to 15 only. The
       trim module models that excess. The codes bench sweeps all 32 codes in one
       run; ``benches/rtrim_sweep.sp`` is folded into it.
     - own rows ``trim_step_min``, ``trim_step_max``, ``trim_span_down``,
       ``trim_span_up`` (tt) and ``trim_monotonic`` (every corner); fault
       ``rtrim_bits_swapped``
   * - R13
     - XM1C sat at -24 mV of saturation margin at ff with rppd wcs, 125 C, and M3,
       M4 and the outputs at +70 mV at ss with rppd bcs, -40 C.
     - serious
     - The NMOS string is 60 kohm and the PMOS string stays at 80 kohm, and the NMOS
       cascodes are half as long (20/2.4), whose lower saturation voltage widens the
       window between M1 and M1C.
     - bench ``margin`` and own row ``saturation_margin`` at the three corners,
       the ``margin`` bench of ``make crossings`` for ss with rppd wcs and ff with
       rppd bcs
   * - R14
     - Command benches included every leaf but their own from spice/, so a drawn
       leaf would run as schematic or be defined twice.
     - serious
     - ``rosterbias/bench.py`` includes only the leaves that signoff's netlist
       lacks, and the command benches of the models configuration list all four.
     - ``tests/test_decks.py``; rows ``iout_trimmed``, ``gm_drift`` and
       ``saturation_margin`` on the extracted leaves
   * - R15
     - The model's known terms (contacts, one alpha, a fixed Ron0) use up its 2%.
     - serious
     - The model bench fits R_unit on rtrim's own strips, so the contacts are inside
       it, fits Ron0 against temperature and supply, and fits the core on rtrim
       itself at codes 4, 12, 20 and 28, which the comparison never uses. alpha
       carries a temperature term, and the temperature law a term in log T (see
       doc/notes.rst, "Model: one temperature exponent").
     - row ``model_agreement`` at the three corners (0.67% tt, 0.61% ss_cold, 0.74%
       ff_hot in the CI run of commit f820dc2); ``tests/test_model.py``
   * - R16
     - The model's fit and its comparison share temperatures.
     - moderate
     - The comparison grid runs at -40, 0, 85 and 125 C, so 0 and 85 C lie between
       the fit's -40, 27 and 125 C, at codes 0, 8, 16, 24 and 31 and at 2.7 and
       3.6 V, none of which a fit uses.
     - row ``model_agreement`` (same run); the grid points print as ``grid_c*_ua``
       beside the model's ``grid_c*_model_ua``
   * - R17
     - Benches that wire the blocks themselves would lose the route estimates, and
       the release bench kept its own copy of the PMOS string.
     - moderate
     - ``spice/routes.sp`` holds the route estimates for the top and for the
       startup and release benches. The release bench runs the real core with its
       branch current forced at RTOP, so the strings come from ``spice/core.sp``.
     - rows ``startup_time``, ``startup_residual`` and ``release_threshold`` on
       the extracted core and start-up
   * - S4
     - The ramp bench counted PWD falls against a fixed 1.2 V, so a release below
       1.2 V of supply counted none (a 100 ms ramp at tt released at 0.94 V).
     - moderate
     - The startup bench counts PWD falls against half the supply on both ramps.
       A core that starts from its own leakage may release none.
     - own row ``release_count`` (at most one release a ramp)
   * - R18
     - rppd cannot reach the slope that the plan asked of it. Its most negative unit
       (0.5 um long) gives -222 ppm/K at tt and -199 ppm/K at rppd wcs, while the
       devices gave about -240 ppm/K of gm's slope.
     - serious
     - The devices' slope was traced to M2's body effect (doc/notes.rst, "Where the
       devices' temperature slope comes from"). M2 now sits in an isolated p-well with
       its body on its source, and the 14/6.8 um unit sets the devices' share to
       about -45 ppm/K at every process corner. The resistor's centre sits there.
     - ``tools/device_slope.py``; rows ``gm_tc_trimmed`` and ``gm_drift`` (0.49 to 0.55% at the three corners in the CI run of commit c5a1bb9) and
       ``tc_range_up`` and ``tc_range_down`` at every corner
   * - R19
     - The TC step and range cannot both hold at the rppd corners with steps sized
       at tt, and a switch sized to a tenth of a step adds 46 ppm/K.
     - serious
     - The step is about 44 ppm/K at tt, so three steps give at least 120 ppm/K at
       rppd wcs. The long units of the TC groups are 2 x 24.7 um (+167 ppm/K), so
       the groups need 80% of R(16) and not the whole resistor. Both paths of a TC
       bit carry equal switches, so no TC code adds or removes switch resistance.
     - rows ``tc_range_up``, ``tc_range_down``, ``tc_monotonic`` and
       ``tc_step_max`` (steps 39.7 to 47.2 ppm/K, ranges 123.5 and 160.6 ppm/K at ff_hot, same run)
   * - R20
     - Shorting TC groups moves the 27 C current beyond the value trim, and swapped
       groups differ at the rppd corners by 1.6 to 2.1% of current.
     - serious
     - Each TC bit swaps long units for short units of equal resistance at tt, never
       shorts them. Production test reads IOUT0 at code 16 at every TC code at 27 C,
       and the value code comes from the reading at the TC code written.
     - rows ``tc_swap_low`` and ``tc_swap_high`` at tt, ``iout_trimmed_tc_ends`` at
       ss_cold and ff_hot, and the value trim's rows at TC codes 0 and 7 (at most 0.002% at tt, 1.29% output error at ff_hot with TC code 0, same run)
   * - R21
     - The value code changes the slope that the TC code was picked for, by 38 to
       53 ppm/K between codes 0 and 31 with long value units.
     - moderate
     - Each value unit is a composite of a short-type and a long-type strip in series
       with the centre's own slope, and the trim module still iterates the two
       codes on the model's value slope.
     - rows ``value_slope_shift`` at every corner and ``gm_tc_value_ends`` at forced
       value codes 0 and 31 (11.7 ppm/K at ss_cold, gm within 0.79%, same run)
   * - R22
     - Two output readings cannot give gm's slope: a kelvin of insertion error reads
       as 16 ppm/K, and the devices' own slope enters with the wrong sign.
     - serious
     - RTOP comes out as the test pin RSENSE, and the resistor's slope is the change
       of V(RSENSE) / IOUT0 between the insertions. The insertion temperatures are
       inputs of the procedure.
     - ``tests/test_trim.py``: ``test_insertion_error_moves_the_tc_code_by_one_at_most``
       and ``test_device_slope_leaves_the_tc_code``; the trim and gm benches run the
       two-insertion procedure on transistors at every corner; fault
       ``doubled_tc_step``
   * - R27
     - M2's isolated wells coupled the supply into RTOP. Their nBuLay and NWell ring sat
       on VDD, which put 648 fF of isolbox junction from VDD onto the resistor's top. The
       supply bench on the drawn leaves at tt read 1.53 %/V at 10 kHz and 10.7 %/V at
       100 kHz, and a 100 mV supply step moved IOUT0 by 1.12% for 5.3 us.
     - serious
     - The rings and nBuLay are tied to RTOP with the p-wells (doc/notes.rst, "Tie of
       M2's isolated wells"), which leaves about 100 fF a well from RTOP to VSS and
       1.7 nA of leakage at 125 C. The core was redrawn, and DRC, LVS and the rule
       script pass. The startup bench's count of releases had read the numerical zeros
       of the first time point, which the new tie exposed, and now reads PWD only above
       0.1 V of supply.
     - own rows ``supply_rejection_10k`` (0.31 %/V), ``supply_rejection_100k``
       (2.13 %/V), ``supply_step`` (0.29%) and ``supply_step_settle`` (2.95 us) at every
       corner, and the start-up rows and ``release_threshold`` with the new tie
       (7.19 us, 0.217 nA, one release a ramp, 0.386 to 1.299 uA), all in the CI run of
       commit 3264e50
   * - R25
     - Forcing PWD and PWU by EN leaves the latch released, so every wake ends dead.
       SENSE holds VDD on 150 fF after release, and with the core off nothing pulls it
       down, so at the wake the first inverter releases again within a gate delay and
       no start current flows.
     - serious
     - While EN is low XMSR holds SENSE at VSS, and PWD and PWU follow through the
       inverter pair to the armed state. XMSR is a 0.3/10 um NMOS, stronger than the
       running sense copy but slow on SENSE, so that the re-arm comes as the core's
       current falls (doc/notes.rst, "Crowbar at the re-arm").
     - rows ``wake_time`` (8.08 us at most, ss_cold, 125 C) and ``wake_releases`` (one
       fall in every case) at every corner and both temperature ends,
       ``pulse_wake_time`` (7.23 us); fault ``sense_reset_missing`` (schematic and
       layout, caught by ``wake_time``); all in the CI run of commit c1f6673
   * - R26
     - The armed state closes the divider's switch, so a power-down that only clamps
       VBN leaves the diode XMDP with the full supply across it, 5 to 8 uA.
     - serious
     - XMDE opens the divider in series while EN is low, and XMVB holds VBN at VSS
       behind it. At the entry XMDE opens before PWU closes the divider's own switch,
       so the divider never conducts into the clamp.
     - row ``disabled_supply_current`` at every corner (16.2 nA at tt and 14.1 nA at
       ss_cold, both at 125 C, in the CI run of commit c1f6673; 23.6 nA at ff_hot, 125 C,
       missed and in ``signoff/pending``, where the mirror's cascode drains leak,
       doc/notes.rst, "Leakage in power-down")
   * - M1
     - The disabled current must be budgeted node by node in the power-down state, with
       the NWell-to-substrate junctions (about 1e4 um^2, 3 to 5 nA at 125 C), which no
       netlist carries, as a computed term.
     - moderate
     - doc/notes.rst, "Leakage in power-down", gives each block's current at ff_hot,
       125 C and the voltages that its devices hold. ``tools/nwell_junctions.py`` takes
       every drawn well at VDD from the GDS and the mirror's from its unit footprints,
       and the power bench adds the kit's ddnwpsub current for them (11.1 nA at 125 C,
       3.6 V) to the simulated current.
     - row ``disabled_supply_current``; ``tests/test_nwell_junctions.py`` checks the
       include against the drawn leaves
   * - M2
     - No row bounded the output spike at the wake or after an EN pulse.
     - moderate
     - Rows ``wake_overshoot``, ``pulse_overshoot`` and ``wake_overshoot_ramp`` join
       ``entry_overshoot`` at 120%. The first wake overshot by 2.1 times at ff, -40 C,
       and the mirror's gates now sit behind 83 kohm (doc/notes.rst, "Overshoot at the
       wake").
     - rows ``entry_overshoot`` (101.0%), ``wake_overshoot`` (104.4%) and
       ``pulse_overshoot`` (100.6%), all at ff_hot, in the CI run of commit c1f6673
   * - M3
     - A 100 ns EN pulse can be shorter than the PG switch's pull-up.
     - moderate
     - The power bench prints the pull-up time (``pg_pullup_us``, 1.61 to 1.91 us in the
       CI run of commit c1f6673). A shorter
       pulse leaves the core running and the start-up released, and a longer one stops
       the core and re-arms it; the pulse bench checks 100 ns, 1 us and 10 us, with a
       trim code change inside the last.
     - rows ``pulse_wake_time``, ``pulse_overshoot`` and ``pulse_releases``

