Rosterbias datasheet
====================

Rosterbias is a trimmed constant-gm bias macro for IHP SG13G2. It sources four 10 uA
outputs whose gm-setting current holds from 2.7 to 3.6 V and from -40 to 125 C. A
cascoded beta multiplier with K = 4 sets a branch current of about 5 uA whose gm is
fixed by an rppd resistor. M2 sits in an isolated p-well with its body on its source, so
the devices add only about -45 ppm/K to gm's slope, and the resistor's slope is centred
to cancel it. A 5-bit rppd segment in that resistor trims the current, a 3-bit TC trim
sets the resistor's slope for each part, both picked from a room and a hot insertion at
production test, and a cascoded PMOS mirror copies the branch current 1:2 into each
output. A current-mode start-up kicks both core loops and then switches itself off.
EN low powers the macro down to the leakage of its devices and wells, and EN high wakes
it through the same start-up. Every device is sg13_hv MOS, rppd or cap_cmim.

The design has no logic. The trim codes arrive on static pins from the chip's fuse
register, so there is no RTL, no RTL bench and no OpenROAD flow.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDD
     - supply
     - 2.7 to 3.6 V
   * - VSS
     - ground
     - ground and substrate
   * - IOUT0 to IOUT3
     - output
     - 10 uA sourced into the next stage, 0.3 V to VDD - 0.8 V
   * - TRIM4 to TRIM0
     - input
     - static CMOS levels at VDD, TRIM4 is the MSB; code 16 is the mid code, and a
       higher code gives more current
   * - TC2 to TC0
     - input
     - static CMOS levels at VDD, TC2 is the MSB; code 4 is the mid code, and a higher
       code gives gm a more positive slope over temperature
   * - RSENSE
     - test
     - the core resistor's top (RTOP), with no switch in the macro, for the chip's
       analog test bus at production test; 200 fF and test-bus leakage at most
   * - EN
     - input
     - static CMOS levels at VDD; 1 runs the macro, 0 powers it down, and the trim pins
       keep their meaning in both states

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply
     - 2.7 to 3.6 V; ramps of 1 us and 1 ms are signed off. Ramps up to 100 ms and dips
       from 0 to 2.4 V were run on the first circuit's schematic at the design review
       (doc/design_review.rst)
   * - Temperature
     - -40 to 125 C
   * - Load
     - each output into a next stage at 0.3 V to VDD - 0.8 V; the benches load every
       output with an NMOS diode of two core units (14/6.8 um, two fingers, each)
   * - Trim pins
     - held static; a 1 at VDD, driven through 1 kohm with 1 ns edges in the benches
   * - EN
     - a 1 at VDD through 1 kohm in every bench that does not drive it; the power-down
       benches drive it with 1 ns edges through 1 kohm

Figures
-------

Every figure below comes from the ``.ci/run`` of commit c1f6673 on a clean clone (CI in
the Run column), from its ``signoff run signoff/rosterbias.toml``, unless the Run column
names another run. Where a corner is named, the value is the worst over tt (3.3 V, 27 C),
ss_cold (ss, rppd bcs, 2.7 V, -40 C) and ff_hot (ff, rppd wcs, 3.6 V, 125 C). In the
Source column, drawn means the core, rtrim and the start-up simulated from the netlists
that Magic extracted from their layouts (capacitance only), with the schematic mirror and
estimated loads on the routes between the blocks; signoff's table marks such a row "met
on the schematic", because the mirror has no layout. Model means ``rosterbias/model.py``
as the model bench fitted it in the same run. Codes are given as value code and TC code.

.. list-table::
   :header-rows: 1
   :widths: 34 14 12 18 12 10

   * - Figure
     - Limit
     - Value
     - Corner
     - Source
     - Run
   * - Output current after trim at 27 C and 3.3 V (``iout_trimmed``)
     - 10 uA within 3%
     - 0.51%
     - ss_cold, codes 9 and 4 (0.20% at tt, codes 17 and 4; 0.44% at ff_hot, codes 24 and 5)
     - drawn
     - CI
   * - The same, 30 fixed mismatch seeds (``iout_trimmed_mismatch``)
     - 3%
     - 1.27%
     - tt, seed 15
     - drawn
     - CI
   * - The same, 30 seeds at ss_cold and at ff_hot
     - 3%
     - 1.45% at ss_cold; ff_hot 1.43%, seed 3, codes 23 to 26 and TC 4 to 5
     - ss_cold seed 23, codes 8 to 11 and TC 3 to 4
     - drawn
     - ``make trim-mismatch`` (doc/crossings.rst)
   * - Output current after trim at forced TC codes 0 and 7 (own row ``iout_trimmed_tc_ends``)
     - 3%
     - 1.29%
     - ff_hot, TC 0
     - drawn
     - CI
   * - Replica gm over -40 to 125 C against 27 C at the picked codes (``gm_drift``, stretch ``gm_drift_stretch``, own row ``gm_tc_trimmed``)
     - 10% (stretch 5%, own row 1.5%)
     - 0.55%
     - ff_hot (0.51% tt, 0.49% ss_cold)
     - drawn
     - CI
   * - The same at forced value codes 0 and 31 (own row ``gm_tc_value_ends``)
     - 1.5%
     - 0.78%
     - ss_cold, code 31 (0.46 to 0.78% over the six cases)
     - drawn
     - CI
   * - Fall of R's slope from TC code 4 to 7 and rise from 4 to 0 (own rows ``tc_range_up``, ``tc_range_down``)
     - at least 120 ppm/K each
     - 123.5, 160.6 ppm/K
     - ff_hot (rppd wcs)
     - drawn rtrim
     - CI
   * - Least and greatest step of R's slope between TC codes (own rows ``tc_monotonic``, ``tc_step_max``)
     - at least 20 ppm/K; at most 45 ppm/K at tt
     - 39.7 ppm/K; 43.2 ppm/K
     - ff_hot; tt
     - drawn rtrim
     - CI
   * - 27 C resistance over the TC codes against TC code 4 (own rows ``tc_swap_low``, ``tc_swap_high``)
     - -0.78% to +0.40% at tt
     - -0.002% to +0.002%
     - tt (-1.65% to +1.42% at the rppd corners)
     - drawn rtrim
     - CI
   * - Change of R's slope between value codes 0 and 31 (own row ``value_slope_shift``)
     - 15 ppm/K
     - 11.8 ppm/K
     - ss_cold (7.4 tt, 3.7 ff_hot)
     - drawn rtrim
     - CI
   * - Output change over 2.7 to 3.6 V, mid code (``line``)
     - 2%
     - 0.104%
     - ff_hot
     - drawn
     - CI
   * - Start-up to 95% after the supply crosses 2.7 V, 1 us and 1 ms ramps (``startup_time``)
     - 20 us
     - 7.58 us
     - ss_cold, 125 C
     - drawn
     - CI
   * - Start current left after release (``startup_residual``)
     - 10 nA
     - 0.217 nA
     - ff_hot, 125 C
     - drawn
     - CI
   * - Output change for 0.3 V to VDD - 0.8 V at 2.7 V, mid code (``compliance``)
     - 1%
     - 0.0035%
     - ff_hot
     - drawn
     - CI
   * - Supply current less the four outputs (``supply_current``)
     - 35 uA
     - 9.78 uA
     - tt
     - drawn
     - CI
   * - Output noise at 1 kHz (``noise_stretch``, stretch)
     - 20 pA/rtHz
     - 15.2 pA/rtHz
     - ff_hot (14.3 tt, 14.1 ss_cold), each at mid code (16 and 4)
     - drawn, .noise
     - CI
   * - The same from the model
     -
     - 16.5 pA/rtHz
     - ff_hot (15.5 tt, 15.4 ss_cold), each at mid code (16 and 4)
     - model
     - CI
   * - Untrimmed output after a 1 us ramp, mid code, tt (``function_tt``)
     - 5%
     - 2.17% (9.78 uA)
     - tt
     - drawn
     - CI
   * - Untrimmed output after a 1 us ramp, mid code (``function``)
     - 40%
     - 11.8%
     - ff_hot
     - drawn
     - CI
   * - The same at the crossings of process, rppd, temperature and supply
     - 40%
     - 55.5%, missed (in ``signoff/pending``); 44.4% at ff with rppd bcs, 125 C, also
       missed; 29.7% low at the other end
     - ss with rppd bcs, 125 C, 3.6 V; ff with rppd wcs, -40 C, 2.7 V
     - drawn
     - ``make crossings`` (doc/crossings.rst)
   * - Core ripple over the last 50 us of the 1 ms ramp (``release_stability``)
     - 1%
     - 4.5e-6 %
     - ss_cold, 125 C
     - drawn
     - CI
   * - Least and greatest trim step at tt (own rows ``trim_step_min``, ``trim_step_max``, and the same at TC codes 0 and 7)
     - about 2% (1.5 to 2.6%)
     - 1.63 to 2.56%
     - tt, every TC code run
     - drawn
     - CI
   * - Trim span below and above code 16 at tt (own rows ``trim_span_down``, ``trim_span_up``, and the same at TC codes 0 and 7)
     - about 30% (at least 25% and 30%)
     - -25.19%, +39.45%
     - tt, every TC code run
     - drawn
     - CI
   * - Least step at every corner (own rows ``trim_monotonic``, ``trim_monotonic_tc_ends``)
     - at least 1%
     - 1.57%
     - ff_hot, TC 0
     - drawn
     - CI
   * - Model against transistors on output current (``model_agreement``)
     - 2%
     - 0.55%
     - ff_hot (0.41% tt, 0.33% ss_cold)
     - model and drawn
     - CI
   * - Model against transistors on the replica's gm
     -
     - 0.55%
     - ss_cold (0.43% tt, 0.39% ff_hot)
     - model and drawn
     - CI
   * - Output error against code, every 5 C and three supplies; gm against temperature at every TC code
     -
     - records
     - each corner
     - model
     - ``make model-records``
   * - Output noise from 1 Hz to 1 MHz
     -
     - records
     - each corner
     - model
     - ``make model-records``
   * - Release trip, core branch current (own row ``release_threshold``)
     - 0.1 to 1.85 uA
     - 0.386 to 1.289 uA
     - ss_cold -40 C to ff_hot -40 C
     - drawn core and start-up, forced branch current
     - CI
   * - Compliance at code 31, 125 C, 2.7 V (own row ``compliance_trimmed_hot``)
     - 1%
     - 0.0044%
     - ss_cold
     - drawn
     - CI
   * - Line at codes 0 and 31 (own row ``line_code_ends``)
     - 2%
     - 0.146%
     - ff_hot, code 31
     - drawn
     - CI
   * - Least saturation margin of any core or mirror device (own rows ``saturation_margin``, ``saturation_margin_tc_ends``)
     - at least 50 mV
     - 72.3 mV, M4 at the picked codes; 63.0 mV at TC 7
     - ss_cold, -40 C, 2.7 V; ff_hot, 125 C
     - drawn
     - CI
   * - PWD falls a supply ramp (own row ``release_count``)
     - at most 1
     - 1
     - every corner
     - drawn
     - CI
   * - Supply rejection of IOUT0 at 10 kHz, at the picked and the mid codes (own row ``supply_rejection_10k``)
     - 0.5 %/V
     - 0.20 %/V
     - ff_hot (0.11 tt, 0.10 ss_cold)
     - drawn
     - CI
   * - The same at 100 kHz (own row ``supply_rejection_100k``)
     - 3 %/V
     - 1.63 %/V
     - ss_cold (1.43 tt, 1.41 ff_hot)
     - drawn
     - CI
   * - Largest move of IOUT0 for a 100 mV supply step with 1 us edges (own row ``supply_step``)
     - 0.5%
     - 0.22%
     - ss_cold (0.17% tt, 0.13% ff_hot)
     - drawn
     - CI
   * - Settling of IOUT0 to 0.1% after each edge of that step (own row ``supply_step_settle``)
     - 10 us
     - 2.76 us
     - ff_hot (2.51 tt, 2.69 ss_cold)
     - drawn
     - CI
   * - Supply current with EN low, read 80 to 100 us into a power-down: simulated, plus the NWell junctions computed from the kit's diode model (own row ``disabled_supply_current``)
     - 20 nA
     - 23.6 nA (12.5 simulated, 11.1 NWell), missed, in ``signoff/pending``
     - ff_hot, 125 C (16.2 tt, 14.1 ss_cold at 125 C; 0.52 nA at most at -40 C)
     - drawn, NWell computed
     - CI
   * - Each output with EN low (own row ``disabled_output``)
     - 1 nA
     - 2.40 nA, missed, in ``signoff/pending``
     - ff_hot, 125 C (0.92 tt, 0.54 ss_cold at 125 C; 0.10 nA at most at -40 C)
     - drawn
     - CI
   * - Every output under 1% of its running value after EN falls (own row ``entry_time``)
     - 10 us
     - 1.16 us
     - ff_hot, 125 C
     - drawn
     - CI
   * - Highest output after EN falls (own row ``entry_overshoot``)
     - 120%
     - 101.0%
     - ff_hot, -40 C
     - drawn
     - CI
   * - PG within 0.1 V of the supply after EN falls (``pg_pullup_us``, printed)
     -
     - 1.61 to 1.91 us
     - ss_cold -40 C to ff_hot 125 C
     - drawn
     - CI
   * - Core at 95% after EN rises, supply held, after 100 us of power-down (own row ``wake_time``)
     - 20 us
     - 8.08 us
     - ss_cold, 125 C
     - drawn
     - CI
   * - Highest output after the wake (own row ``wake_overshoot``)
     - 120%
     - 104.4%
     - ff_hot, -40 C (100.0% in the other cases)
     - drawn
     - CI
   * - PWD falls from EN falling to the end of the wake (own row ``wake_releases``)
     - exactly 1
     - 1
     - every corner, both temperature ends
     - drawn
     - CI
   * - EN rising halfway up a 100 us supply ramp: core at 95% after the supply crosses 2.7 V, highest output, PWD falls (own rows ``wake_time_ramp``, ``wake_overshoot_ramp``, ``release_count_ramp``)
     - 20 us; 120%; exactly 1
     - 0 us (at 95% before the crossing); 100%; 1
     - every corner
     - drawn
     - CI
   * - Core at 95% after EN low pulses of 100 ns, 1 us and 10 us, TRIM0 rising in the last (own row ``pulse_wake_time``)
     - 20 us
     - 7.23 us
     - ss_cold (5.08 tt, 5.24 ff_hot)
     - drawn
     - CI
   * - Highest output over each pulse and the 30 us after it (own row ``pulse_overshoot``); PWD falls after a pulse (``pulse_releases``)
     - 120%; at most 1
     - 100.6%; 1
     - ff_hot; every corner
     - drawn
     - CI
   * - Output impedance of each output
     -
     - 0.84 to 37 Gohm at DC; 2.3 to 2.6 Mohm at 1 MHz
     - the three corners
     - drawn
     - held-out runs of the fourth design review round, on commit dfc3b96
   * - Move of the other outputs for a 1.6 V step in 100 ns on IOUT1's load
     -
     - 0.83% at most, for 3.6 us, no DC shift
     - the three corners
     - drawn
     - held-out runs of the fourth design review round, on commit dfc3b96

Each drawn block also passed its own configuration in the same run, with zero DRC errors
in the kit's deck, an LVS match and one row on the extracted block alone: core
``startup_time`` 7.64 us (ss_cold, 125 C), rtrim ``iout_trimmed`` 0.51% (ss_cold) and
start-up ``startup_residual`` 0.217 nA (ff_hot, 125 C). The eight planted faults of the
models configuration (doubled value step, inverted value sign and doubled TC step in the
trim module, rtrim value bits swapped, start-up path cut, caught twice, one mirror unit
off, and the start-up latch's reset by EN left out) and the start-up's layout fault were
all caught.

Trim
----

The core resistor rtrim runs from RTOP to VSS in three parts: the TC groups, a fixed part
and the value segment. It is made of three kinds of rppd strip, whose slopes differ
because a strip's two contact heads (-950 ppm/K) carry a share 70 / (70 + 260 l) of it
whatever its width, against +170 ppm/K for the body:

.. list-table::
   :header-rows: 1

   * - Strip
     - Size (um)
     - R at tt, 27 C
     - Slope (-40 to 125 C)
     - Use
   * - short
     - 0.5 x 0.52
     - 404 ohm
     - -210 ppm/K
     - TC groups, 8 in series against one long strip
   * - long
     - 2 x 24.745
     - 3233 ohm
     - +170 ppm/K
     - TC groups
   * - value unit
     - 2 x 2.925 in series with 0.63 x 0.5
     - 727 ohm
     - -45 ppm/K
     - value segment, 2 R_lsb a unit

TC bit b swaps 2^b pairs between two parallel paths, one long strip a pair against eight
short strips, which are equal at tt and 27 C. Each path has its own NMOS switch of the
same size, so exactly one path conducts and the switches drop out of the TC step. A 1 on
TCb turns the short path on, so R's slope falls by about 43 ppm/K for each TC code up and
gm's slope rises by the same. The TC groups make 80% of R(16), which lets codes 0 to 7
span more than 120 ppm/K either side of code 4 at every rppd corner. The value segment is
built from units that carry the centre's slope, so the value code hardly moves the slope
that the TC code was picked for. R(code) falls by one R_lsb, 1.270% of R(16), for each
value code up, with a seventh of a unit more below code 16, and the current goes as R to
the power -1.566 at tt and 27 C, which makes each value step about 2% of the output.

The core's M2 sits in an isolated p-well whose body is its source, so the devices' own
share of gm's slope is about -45 ppm/K at every process corner, and a resistor slope of
-32.1 ppm/K from 27 to 125 C at tt (the design centre, CENTRE_PPMK) holds the replica's gm over
temperature.

Production trim, with two insertions:

1. At 27 C and 3.3 V, set value code 16 and read IOUT0 at each of the eight TC codes, and
   V(RSENSE) at TC code 4.
2. At 125 C and 3.3 V, read IOUT0 and V(RSENSE) at codes 16 and 4.
3. ``rosterbias.trim.pick_codes(room_currents, room_sense, hot_current, hot_sense,
   room_temperature, hot_temperature)`` takes the resistor's slope from the change of
   V(RSENSE) / IOUT0 between the insertions, so the mirror ratio and the devices' own slope
   drop out, and a kelvin of insertion error costs about 2 ppm/K. It picks the TC code that
   brings that slope to the design centre, with the TC step at this part's sheet
   resistance (read from V(RSENSE) / IOUT0 at 27 C), then the value code from the 27 C
   reading at that TC code, and repeats both until neither moves. The value pick inverts
   the model's current against code in the resistance domain. The step, exponent, TC step
   and centre come from the model fit at tt (``rosterbias/trim_design.py``, written by
   ``tools/trim_design.py``).
4. It refuses a reading that is not a positive finite number, a value target more than
   half an LSB beyond code 0 or 31, and a slope that needs a TC code more than half a step
   beyond 0 or 7. Without a hot reading it picks TC code 4 and says so in its notes.
5. Blow both codes into the fuse register.

The TC step that the procedure uses follows the part's sheet resistance only. The kit's
corners vary no temperature coefficient, but a lot whose rppd contact coefficient differs
moves the true step: held-out runs at the design review's fourth round, on 13 parts with
tc1 from 120 to 220 ppm/K and tc1rc from -700 to -1200 ppm/K, put it between about 31 and
59 ppm/K. Three of those picks were one TC code off, which cost 0.1 to 0.2 points of gm
drift, and every part still held gm within 0.69%. We take this as a known limit of the
procedure.

The codes that it picks are simulated on transistors at every corner by the trim and gm
benches, which run both insertions through the same module, and with 30 mismatch seeds at
tt in CI and at ss_cold and ff_hot by ``make trim-mismatch`` (doc/crossings.rst). Like a
tester, which reads a settled part, those benches read each setting as an operating point
started from the running state (doc/notes.rst, "Readings from operating points").

Model
-----

``rosterbias/model.py`` gives the output current and the replica's gm against value code,
TC code, temperature and supply, and the output noise against frequency:

- R(code, tc, T, VDD) = sheet(T) S(code, tc) + head(T) H(code, tc) + code Ron0(T, VDD) +
  R_tc(T, VDD), where S counts the body squares and H the contact heads (over width) of
  every strip in the path, from the drawn sizes. sheet(T) = sheet (1 + sheet_tc1 dT +
  sheet_tc2 dT^2), head(T) likewise, Ron0(T, VDD) = Ron0 (1 + ron_tc dT)(1 + ron_vc (VDD
  - 3.3 V)), and R_tc is the three TC switches in the path
- I_branch = I_ref (R / R_ref)^-alpha(T) (T / T_ref)^(beta + beta2 ln(T / T_ref)), with
  alpha(T) = alpha0 + alpha1 dT
- IOUT = m I_branch (1 + lambda_s (VDD - 3.3 V))
- gm = IOUT g_ref (T / T_ref)^(gm_heat + gm_heat2 ln(T / T_ref)) (IOUT / 10 uA)^gm_current
- S_I(f) = S_white + K_flicker / f

The model bench fits it at each corner from block sweeps on the drawn leaves: rtrim
alone at value codes 3, 13, 19 and 29 and TC codes 1, 3 and 6, at -40, 27 and 125 C and
three supplies; the core on rtrim at codes 4, 12, 20 and 28 at the same temperatures,
where the replica's gm is read too; code 20 at 2.7, 3.3 and 3.6 V for the supply; and a
.noise run of IOUT0 at code 16 from 1 Hz to 100 kHz. It then simulates the whole macro at
value codes 0, 8, 16, 24 and 31 at TC code 4 at -40, 0, 85 and 125 C, and at codes 0, 16
and 31 at TC codes 0 and 7 at -40 and 125 C, each at 2.7 and 3.6 V, none of which a fit
used, and compares every output and the replica's gm with the model. Each point of the
core sweep and of the grid is an operating point started from the running state, and
rtrim alone is read at operating points with a 5 uA test current.

The fitted parameters at each corner, as the model bench printed them in the CI run of
commit 12145d6 (the CI run of 3264e50 read model_agreement 0.41% at tt against 0.40%, and
the wells' new tie and the TC gates' starting values are its only changes that reach the
model bench):

.. list-table::
   :header-rows: 1

   * - Parameter
     - Unit
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - sheet
     - ohm/sq
     - 259.3
     - 233.2
     - 285.3
     - rtrim sweep: body sheet resistance at 27 C
   * - sheet_tc1
     - 1/K
     - 0.0001593
     - 0.0001572
     - 0.0001595
     - rtrim sweep: linear term of the body over -40, 27 and 125 C
   * - sheet_tc2
     - 1/K^2
     - 3.722e-07
     - 4.372e-07
     - 2.733e-07
     - rtrim sweep: square term of the body
   * - head
     - ohm um
     - 34.4
     - 34.44
     - 34.35
     - rtrim sweep: one contact head times strip width at 27 C
   * - head_tc1
     - 1/K
     - -0.0009801
     - -0.0009796
     - -0.0009822
     - rtrim sweep: linear term of the heads
   * - head_tc2
     - 1/K^2
     - -3.434e-08
     - 2.654e-08
     - -1.412e-07
     - rtrim sweep: square term of the heads
   * - ron
     - ohm
     - 1.176
     - 1.14
     - 1.119
     - rtrim sweep: value bit 0 switch on-resistance at 27 C and 3.3 V
   * - ron_tc
     - 1/K
     - 0.0009753
     - 0.00229
     - -0.00271
     - rtrim sweep: value switch on-resistance against temperature
   * - ron_vc
     - 1/V
     - -0.2864
     - -0.2833
     - -0.4815
     - rtrim sweep: switch on-resistance against supply
   * - rtc
     - ohm
     - 47.73
     - 66.23
     - 36.82
     - rtrim sweep: the three TC switches in the path at 27 C and 3.3 V
   * - rtc_tc
     - 1/K
     - 0.01055
     - 0.006831
     - 0.01842
     - rtrim sweep: TC switch on-resistance against temperature
   * - i_ref
     - A
     - 4.896e-06
     - 5.78e-06
     - 4.196e-06
     - core sweep: branch current at r_ref and 27 C
   * - r_ref
     - ohm
     - 2.847e+04
     - 2.621e+04
     - 3.072e+04
     - R(16, TC 4) of the fitted rtrim at 27 C and 3.3 V
   * - alpha0
     - 1
     - 1.566
     - 1.587
     - 1.545
     - core sweep: current exponent against R at 27 C
   * - alpha1
     - 1/K
     - 0.0001332
     - 0.0002044
     - 6.579e-05
     - core sweep: change of the exponent with temperature
   * - beta
     - 1
     - 0.8365
     - 0.8397
     - 0.836
     - core sweep: current exponent against absolute temperature at 27 C
   * - beta2
     - 1
     - 0.6536
     - 0.6818
     - 0.6224
     - core sweep: change of that exponent with the log of absolute temperature
   * - mirror_ratio
     - 1
     - 2
     - 2
     - 2
     - core sweep: IOUT0 over the branch current through rtrim at 3.3 V
   * - supply_coefficient
     - 1/V
     - -0.0001699
     - -0.0005426
     - -0.0004837
     - supply sweep: relative change of IOUT0 against VDD
   * - gm_ref
     - 1/V
     - 7.733
     - 7.553
     - 7.93
     - gm sweep: the replica's gm over IOUT0 at 10 uA and 27 C
   * - gm_heat
     - 1
     - -0.5282
     - -0.5293
     - -0.5288
     - gm sweep: exponent of gm / IOUT0 against absolute temperature
   * - gm_heat2
     - 1
     - -0.4457
     - -0.4527
     - -0.439
     - gm sweep: change of that exponent with the log of absolute temperature
   * - gm_current
     - 1
     - -0.3852
     - -0.3925
     - -0.378
     - gm sweep: exponent of gm / IOUT0 against IOUT0
   * - noise_white
     - A^2/Hz
     - 1.996e-23
     - 1.892e-23
     - 2.206e-23
     - noise sweep: white floor of IOUT0
   * - noise_flicker
     - A^2
     - 2.108e-19
     - 2.102e-19
     - 2.395e-19
     - noise sweep: flicker coefficient of IOUT0, density times frequency

Records too long for CI come from the model: ``make model-records`` writes every code at
every 5 C from -40 to 125 C and at 2.7, 3.3 and 3.6 V, and the noise spectrum from
1 Hz to 1 MHz, for each corner under build/model/, and says so in each file.

Curves
------

.. figure:: iout_code.png

   IOUT0 against code at 3.6 V and -40, 0, 85 and 125 C at the three corners. Lines are
   the model, points the transistors of the model bench's comparison grid (drawn leaves,
   schematic mirror).

.. figure:: temperature.png

   Trimmed IOUT0 and the replica's gm against temperature, each corner trimmed by the
   two-insertion procedure and run at its own supply. Points are the gm bench on
   transistors, lines the model at the picked codes.

.. figure:: gm_tc.png

   The replica's gm against temperature at value code 16 and TC codes 0, 4 and 7 (model
   lines), and at the codes that the procedure picked (gm bench points, transistors). The
   grey band is the +-1.5% of row ``gm_tc_trimmed``.

.. figure:: startup_tt.png

   Start-up at tt and 27 C on a 1 us ramp, with the core, rtrim and the start-up
   extracted (``tools/plot_startup.py``).

.. figure:: supply.png

   IOUT0's supply rejection against frequency (left, from the AC source in the supply
   source behind 1 ohm and 1 nF) at the picked codes and the mid code (dashed), and
   IOUT0 through the 100 mV supply step at the picked codes (right), at the three corners.
   Drawn from the supply bench's run folders of the CI run of commit c1f6673 by
   ``tools/plot_supply.py``.

.. figure:: power.png

   IOUT0 into its next stage at the entry (left, EN falling at 0) and at the wake after
   200 us of power-down (right, EN rising at 0), supply held, at the three corners and both
   temperature ends, on the drawn leaves. Drawn from the power bench's run folders of the
   CI run of commit c1f6673 by ``tools/plot_power.py``.

.. figure:: noise.png

   Output current noise of IOUT0 at code 16. Lines are the model, points the .noise run
   of the model bench at each corner's temperature and supply.

.. figure:: layout_core.png

   core, 167.2 x 64.8 um

.. figure:: layout_rtrim.png

   rtrim, 247.3 x 70.8 um

.. figure:: layout_startup.png

   start-up, 135.3 x 25.1 um

The first five were drawn from the model and gm runs of the CI run of commit 12145d6
(``tools/model_records.py --runs build/signoff/rosterbias/spec/model``, the gm logs beside
them, then ``tools/plot_datasheet.py`` and ``tools/plot_startup.py``). ``make
datasheet-plots`` runs the model bench and the gm bench at the three corners itself and
redraws them, and ``tools/plot_layout.py`` draws the layouts from build/gds.

Integration notes
-----------------

- The trim pins (TRIM4 to TRIM0 and TC2 to TC0) are static. A pin left open is not
  allowed, because the buffers are plain CMOS inverters.
- RSENSE is the core resistor's top, about 0.14 V at tt. It carries no switch inside the
  macro, so the chip's analog test bus must add no more than about 200 fF and its leakage
  must stay far below the 5 uA branch current; the benches load it with 200 fF.
- Supply ramps from 1 us to 1 ms are signed off at every corner and at both ends of
  the temperature range; the start-up releases at most once a ramp. A core that starts
  from its own leakage on a slow ramp at 125 C may release none, which leaves no start
  current behind either.
- EN is a static CMOS input, never left open. EN low stops every output within a few
  microseconds with no spike above its running value, holds the start-up armed and the
  divider open, and leaves the leakage of the devices and wells, which is highest at ff and
  125 C. EN high wakes the macro through the start-up, as a supply ramp does, also when it
  rises during the supply ramp. An EN pulse shorter than the PG pull-up time leaves the
  core running and the start-up released, and a longer one stops the core and re-arms the
  start-up. A trim code may change while EN is low.
- Each output must see its next stage between 0.3 V and VDD - 0.8 V. The benches load
  every output with a replica NMOS diode of two core units, and the compliance bench
  sweeps one output at a time while the others sit on their replicas.
- What is still schematic: the output mirror and the routes between the blocks, whose
  capacitances are estimates (60 fF on PG and PC, 30 fF on KICK and RTOP, 40 fF at each
  output). The core, rtrim and the start-up are drawn and simulated from their extracted
  netlists with wiring capacitance only. Magic extracts no well junctions, so the two
  isolated p-wells of M2 are added from the kit's isolbox model at their drawn size. The
  p-wells, their NWell rings and the nBuLay are all tied to RTOP, so the only junction
  left is nBuLay to substrate, about 100 fF a well from RTOP to VSS.
- The untrimmed current spreads over process, rppd and temperature (doc/crossings.rst),
  from 29.7% below 10 uA (ff with rppd wcs, -40 C) to 55.5% above it (ss with rppd bcs,
  125 C), so a part must be trimmed before its accuracy rows hold, and a next stage
  that runs before trim must take that range. A part trimmed at 27 C alone
  keeps TC code 4, whose gm holds within 0.55% over -40 to 125 C at value code 16 at
  the three corners in the model fits of the CI run of 12145d6; the kit's corners vary no
  temperature coefficient, and the hot insertion trims each part's own resistor slope.
