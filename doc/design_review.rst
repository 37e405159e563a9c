Design review
=============

The plan was read against the specification before any design work, by reviewers
who had no part in it. They worked concrete cases through it by hand and reported
only faults that they could show. A second reading later added three cases (S1 to
S3). Every finding below changed the plan or the circuit, and each names the test,
bench or row of ``signoff/rosterbias.toml`` that covers it.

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
       at codes 0 to 31.
     - trim bench (``iout0_code15_ua`` to ``iout0_code17_ua``), rows
       ``iout_trimmed``; ``model_agreement`` when the model lands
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
