Rosterbias datasheet
====================

Rosterbias is a trimmed constant-gm bias macro for IHP SG13G2. It sources four 10 uA
outputs whose gm-setting current holds from 2.7 to 3.6 V and from -40 to 125 C. A
cascoded beta multiplier with K = 4 sets a branch current of about 5 uA whose gm is
fixed by an rppd resistor. A 5-bit rppd segment in that resistor trims the current at
one room-temperature insertion, and a cascoded PMOS mirror copies the branch current
1:2 into each output. A current-mode start-up kicks both core loops and then switches
itself off. Every device is sg13_hv MOS, rppd or cap_cmim.

The design has no logic. The trim code arrives on static pins from the chip's fuse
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
       output with an NMOS diode of two core units (20/4.8 um, two fingers, each)
   * - Trim pins
     - held static; a 1 at VDD, driven through 1 kohm with 1 ns edges in the benches

Figures
-------

Every figure below comes from the ``.ci/run`` of commit f820dc2 on a clean clone (CI in
the Run column), from its ``signoff run signoff/rosterbias.toml``, unless the Run column
names another run. Where a corner is named, the value is the worst over tt (3.3 V, 27 C),
ss_cold (ss, rppd bcs, 2.7 V, -40 C) and ff_hot (ff, rppd wcs, 3.6 V, 125 C). In the
Source column, drawn means the core, rtrim and the start-up simulated from the netlists
that Magic extracted from their layouts (capacitance only), with the schematic mirror and
estimated loads on the routes between the blocks; signoff's table marks such a row "met
on the schematic", because the mirror has no layout. Model means ``rosterbias/model.py``
as the model bench fitted it in the same run.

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
     - 1.00%
     - tt, code 18 (0.17% at ss_cold, code 9; 0.60% at ff_hot, code 25)
     - drawn
     - CI
   * - The same, 30 fixed mismatch seeds (``iout_trimmed_mismatch``)
     - 3%
     - 1.44%
     - tt, seed 16
     - drawn
     - CI
   * - The same, 30 seeds at ss_cold and at ff_hot
     - 3%
     - 1.58%, 1.63%
     - ss_cold seed 11, ff_hot seed 10
     - drawn
     - ``make trim-mismatch`` (doc/crossings.rst)
   * - Replica gm over -40 to 125 C against 27 C, trimmed (``gm_drift``, stretch ``gm_drift_stretch``)
     - 10% (stretch 5%)
     - 3.97%
     - ff_hot (3.87% tt, 3.75% ss_cold)
     - drawn
     - CI
   * - Output change over 2.7 to 3.6 V, mid code (``line``)
     - 2%
     - 0.107%
     - ff_hot
     - drawn
     - CI
   * - Start-up to 95% after the supply crosses 2.7 V, 1 us and 1 ms ramps (``startup_time``)
     - 20 us
     - 6.88 us
     - ss_cold, 125 C
     - drawn
     - CI
   * - Start current left after release (``startup_residual``)
     - 10 nA
     - 0.219 nA
     - ff_hot, 125 C
     - drawn
     - CI
   * - Output change for 0.3 V to VDD - 0.8 V at 2.7 V (``compliance``)
     - 1%
     - 0.0041%
     - ff_hot
     - drawn
     - CI
   * - Supply current less the four outputs (``supply_current``)
     - 35 uA
     - 9.70 uA
     - tt
     - drawn
     - CI
   * - Output noise at 1 kHz (``noise_stretch``, stretch)
     - 20 pA/rtHz
     - 15.3 pA/rtHz
     - ss_cold (14.8 tt, 14.9 ff_hot)
     - drawn, .noise
     - CI
   * - The same from the model
     -
     - 16.6 pA/rtHz
     - ss_cold (16.0 tt and ff_hot)
     - model
     - CI
   * - Untrimmed output after a 1 us ramp, mid code, tt (``function_tt``)
     - 5%
     - 3.00% (9.70 uA)
     - tt
     - drawn
     - CI
   * - Untrimmed output after a 1 us ramp, mid code (``function``)
     - 40%
     - 4.36%
     - ff_hot
     - drawn
     - CI
   * - The same at the crossings of process, rppd, temperature and supply
     - 40%
     - 37.9%
     - ff with rppd bcs, 125 C, 3.6 V
     - drawn
     - ``make crossings`` (doc/crossings.rst)
   * - Core ripple over the last 50 us of the 1 ms ramp (``release_stability``)
     - 1%
     - 4.1e-6 %
     - ss_cold, 125 C
     - drawn
     - CI
   * - Least and greatest trim step at tt (own rows ``trim_step_min``, ``trim_step_max``)
     - about 2% (1.5 to 2.6%)
     - 1.60 to 2.57%
     - tt
     - drawn
     - CI
   * - Trim span below and above code 16 at tt (own rows ``trim_span_down``, ``trim_span_up``)
     - about 30% (at least 25% and 30%)
     - -25.1%, +40.3%
     - tt
     - drawn
     - CI
   * - Least step at every corner (own row ``trim_monotonic``)
     - at least 1%
     - 1.56%
     - ff_hot
     - drawn
     - CI
   * - Model against transistors on output current (``model_agreement``)
     - 2%
     - 0.74%
     - ff_hot (0.67% tt, 0.61% ss_cold)
     - model and drawn
     - CI
   * - Output error against code, every 5 C and three supplies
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
     - 0.385 to 1.296 uA
     - ss_cold -40 C to ff_hot -40 C
     - drawn core and start-up, forced branch current
     - CI
   * - Compliance at code 31, 125 C, 2.7 V (own row ``compliance_trimmed_hot``)
     - 1%
     - 0.0030%
     - tt
     - drawn
     - CI
   * - Line at codes 0 and 31 (own row ``line_code_ends``)
     - 2%
     - 0.150%
     - ff_hot, code 31
     - drawn
     - CI
   * - Least saturation margin of any core or mirror device (own row ``saturation_margin``)
     - at least 50 mV
     - 59.7 mV, M1
     - ss_cold, -40 C, 2.7 V
     - drawn
     - CI
   * - PWD falls a supply ramp (own row ``release_count``)
     - at most 1
     - 1
     - every corner
     - drawn
     - CI

Each drawn block also passed its own configuration in the same run, with zero DRC errors
in the kit's deck, an LVS match and one row on the extracted block alone: core
``startup_time`` 6.89 us (ss_cold, 125 C), rtrim ``iout_trimmed`` 1.00% (tt), and start-up
``startup_residual`` 0.219 nA (ff_hot, 125 C). The six planted faults of the models configuration
(doubled trim step, inverted trim sign, rtrim bits swapped, start-up path cut, caught
twice, and one mirror unit off) and the start-up's layout fault were all caught.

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
that the TC code was picked for. R(code) falls by one R_lsb, XXLSB% of R(16), for each
value code up, with a seventh of a unit more below code 16, and the current goes as R to
the power -XXALPHA at tt and 27 C, which makes each value step about 2% of the output.

The core's M2 sits in an isolated p-well whose body is its source, so the devices' own
share of gm's slope is about -45 ppm/K at every process corner, and a resistor slope of
about -35 ppm/K from 27 to 125 C (the design centre) holds the replica's gm over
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

The codes that it picks are simulated on transistors at every corner by the trim and gm
benches, which run both insertions through the same module, and with 30 mismatch seeds at
tt in CI and at ss_cold and ff_hot by ``make trim-mismatch`` (doc/crossings.rst).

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
used, and compares every output and the replica's gm with the model.

The fitted parameters at each corner, as the model bench printed them in the CI run
named under Figures:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Unit
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - r_unit
     - ohm
     - 455
     - 413
     - 497
     - rtrim sweep: one strip, contacts included, at 27 C
   * - r_tc1
     - 1/K
     - 8.38e-05
     - 7.507e-05
     - 9.092e-05
     - rtrim sweep: linear term of the strip over -40, 27 and 125 C
   * - r_tc2
     - 1/K^2
     - 3.686e-07
     - 3.661e-07
     - 3.691e-07
     - rtrim sweep: square term of the strip over -40, 27 and 125 C
   * - ron
     - ohm
     - 1.751
     - 1.86
     - 1.635
     - rtrim sweep: bit 0 switch on-resistance at 27 C and 3.3 V
   * - ron_tc
     - 1/K
     - 0.003493
     - 0.003507
     - 0.003525
     - rtrim sweep: switch on-resistance against temperature
   * - ron_vc
     - 1/V
     - -0.1839
     - -0.1862
     - -0.1864
     - rtrim sweep: switch on-resistance against supply
   * - i_ref
     - A
     - 4.857e-06
     - 5.748e-06
     - 4.167e-06
     - core sweep: branch current at r_ref and 27 C
   * - r_ref
     - ohm
     - 1.686e+04
     - 1.531e+04
     - 1.841e+04
     - R(16) of the fitted rtrim at 27 C and 3.3 V
   * - alpha0
     - 1
     - 1.497
     - 1.523
     - 1.472
     - core sweep: current exponent against R at 27 C
   * - alpha1
     - 1/K
     - -8.538e-05
     - -2.813e-05
     - -0.0001334
     - core sweep: change of the exponent with temperature
   * - beta
     - 1
     - 0.7307
     - 0.727
     - 0.7359
     - core sweep: current exponent against absolute temperature at 27 C
   * - beta2
     - 1
     - 0.4865
     - 0.5107
     - 0.4631
     - core sweep: change of that exponent with the log of absolute temperature
   * - mirror_ratio
     - 1
     - 1.9999
     - 2
     - 1.9999
     - core sweep: IOUT0 over the branch current through rtrim at 3.3 V
   * - supply_coefficient
     - 1/V
     - 0.0006376
     - 0.0004166
     - 0.001012
     - supply sweep: relative change of IOUT0 against VDD
   * - noise_white
     - A^2/Hz
     - 2.162e-23
     - 2.141e-23
     - 2.251e-23
     - noise sweep: white floor of IOUT0
   * - noise_flicker
     - A^2
     - 2.349e-19
     - 2.558e-19
     - 2.342e-19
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

   Trimmed IOUT0 and the replica's gm against temperature, each corner trimmed at 27 C
   and 3.3 V and run at its own supply. Points are the gm bench on transistors, lines
   the model at the trimmed code.

.. figure:: startup_tt.png

   Start-up at tt and 27 C on a 1 us ramp, with the core, rtrim and the start-up
   extracted (``tools/plot_startup.py``).

.. figure:: noise.png

   Output current noise of IOUT0 at code 16. Lines are the model, points the .noise run
   of the model bench at each corner's temperature and supply.

.. figure:: layout_core.png

   core, 167.5 x 56.6 um

.. figure:: layout_rtrim.png

   rtrim, 175.1 x 54.8 um

.. figure:: layout_startup.png

   start-up, 100.7 x 22.1 um

The first four were drawn from the model and gm runs of the CI run named under Figures
(``tools/model_records.py --runs build/signoff/rosterbias/spec/model``, the gm logs beside
them, then ``tools/plot_datasheet.py`` and ``tools/plot_startup.py``). ``make
datasheet-plots`` runs the model bench and the gm bench at the three corners itself and
redraws them, and ``tools/plot_layout.py`` draws the layouts from build/gds.

Integration notes
-----------------

- The trim pins are static. A pin left open is not allowed, because the buffers are
  plain CMOS inverters.
- Supply ramps from 1 us to 1 ms are signed off at every corner and at both ends of
  the temperature range; the start-up releases at most once a ramp. A core that starts
  from its own leakage on a slow ramp at 125 C may release none, which leaves no start
  current behind either.
- Each output must see its next stage between 0.3 V and VDD - 0.8 V. The benches load
  every output with a replica NMOS diode of two core units, and the compliance bench
  sweeps one output at a time while the others sit on their replicas.
- What is still schematic: the output mirror and the routes between the blocks, whose
  capacitances are estimates (60 fF on PG and PC, 30 fF on KICK and RTOP, 40 fF at each
  output). The core, rtrim and the start-up are drawn and simulated from their extracted
  netlists with wiring capacitance only.
- The untrimmed current spreads from -25% to +38% of 10 uA over process, rppd and
  temperature (doc/crossings.rst), so a part must be trimmed before its accuracy rows
  hold.
