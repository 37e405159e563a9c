Crossing runs
=============

Before the corners count as closed, each block's shortest bench ran once at the
crossings of the specification's ranges that CI does not reach. The runs used the
configurations in ``crossings/``, with the core, rtrim and the start-up extracted from
their layouts as in CI. Each command runs every corner of its configuration. The
figures below come from the runs on commit c3aedbb (the design with the TC trim, M2 in an
isolated p-well, 14/6.8 um core units and rtrim with TC groups, whose trim, margin, gm,
compliance and TC benches read operating points) with the four corners added after it in
``crossings/crossings.toml``; the design is the one of commit c5a1bb9. The runs of the
design before the TC trim (commit a022df1) are kept under "Before the TC trim".

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - rppd and MIM
     - Temperature
     - Supply
   * - ss_cold_high
     - ss
     - bcs, wcs
     - -40 C
     - 3.6 V
   * - ff_hot_low
     - ff
     - wcs, bcs
     - 125 C
     - 2.7 V
   * - ss_bcs_hot_{low,high}
     - ss
     - bcs, wcs
     - 125 C
     - 2.7 and 3.6 V
   * - ff_wcs_cold_{low,high}
     - ff
     - wcs, bcs
     - -40 C
     - 2.7 and 3.6 V
   * - ss_wcs_{cold,hot}_{low,high}
     - ss
     - wcs, wcs
     - -40 and 125 C
     - 2.7 and 3.6 V
   * - ff_bcs_{cold,hot}_{low,high}
     - ff
     - bcs, bcs
     - -40 and 125 C
     - 2.7 and 3.6 V

Results
-------

``make crossings`` ran the seven commands below on c3aedbb with the 14 corners, in 350 s
on 8 cores, with nothing beside it. The figures are worst values over the corners named.

.. list-table::
   :header-rows: 1

   * - Block and command
     - Figure
     - Result
     - Where
   * - core: ``signoff sim crossings/crossings.toml ramp``
     - output error after a 1 us ramp, mid code, untrimmed (row ``function``, 40%)
     - 55.5%, missed; 44.4% at ff_bcs_hot_high, also missed; 29.7% low at
       ff_wcs_cold_low; 24.5% low at ss_wcs_cold_low; 3.3% at ss_cold_high
     - ss_bcs_hot_high (55.4% at ss_bcs_hot_low)
   * - mirror: ``signoff sim crossings/crossings.toml compliance``
     - output change for 0.3 V to VDD - 0.8 V (row ``compliance``, 1%)
     - 0.033%, every corner run (the windowed deck had failed to start at
       ff_bcs_cold_low and ff_bcs_cold_high on c5a1bb9)
     - ff_wcs_cold_high
   * - start-up: ``signoff sim crossings/crossings.toml release``
     - core branch current at release (row ``release_threshold``, 0.1 to 1.85 uA)
     - 0.390 to 1.315 uA
     - ss_wcs_cold_low, ff_wcs_cold_high
   * - rtrim: ``signoff sim crossings/crossings.toml trim``
     - worst output at the picked codes, 27 C and 3.3 V (row ``iout_trimmed``, 3%)
     - 0.75%; value codes 9 to 24, TC codes 4 and 5
     - ff_bcs
   * - core: ``signoff sim crossings/crossings.toml margin``
     - least saturation margin, -40 and 125 C, 2.7 and 3.6 V (row ``saturation_margin``,
       50 mV)
     - 72.3 mV, M4 (drain X4, gate PG, source VDD) at -40 C and 2.7 V
     - ss with rppd bcs
   * - core: ``signoff sim crossings/crossings.toml gm``
     - replica gm from -40 to 125 C at the picked codes (row ``gm_tc_trimmed``, 1.5%)
     - 0.55%
     - ff with rppd wcs
   * - rtrim: ``signoff sim crossings/crossings.toml tc``
     - R's slope range from TC code 4 (rows ``tc_range_up`` and ``tc_range_down``,
       120 ppm/K) and its steps
     - at least 123.4 ppm/K up and 160.5 down; steps 39.7 to 47.2 ppm/K, rising
       with every code
     - rppd wcs

The trim, margin and gm benches trim at 27 C and 3.3 V (and at 125 C for the TC code)
and then run their own temperatures and supplies, so their figures depend on the process
and rppd pair only.

The case that missed
--------------------

Slow MOS with rppd bcs at 125 C puts the untrimmed mid-code output at 15.55 uA, 55.5%
above 10 uA, against the 40% of row ``function``; fast MOS with rppd bcs at 125 C reads
44.4%. The low end is fast MOS with rppd wcs at -40 C, 29.7% low, so the spread from one
end to the other is a ratio of 2.21. Four things stack at the high end: rppd bcs (the
sheet about 8% low, and the current goes with R to the power -1.57), the slow MOS (7%
more current than the fast at the same rppd and temperature, 9.667 against 8.982 uA at
-40 C), and the rise from 27 to 125 C (1.34 at tt), which is what holds gm: the current
follows 1/mobility so that gm stays within 0.55% over temperature. Centred alone the
spread would fit within +-40% (2.21 is under 1.4 / 0.6), but the whole 40% window sits
around a typical mid code that row ``function_tt`` holds within 5% of 10 uA: with tt at
5% low the slow hot end would still read about 51% high. The spread must shrink, and
its largest part, the temperature rise, is the constant-gm function itself. Even typical
MOS would not fit: with tt 5% low, the rise from 27 to 125 C at tt (13.097 against
9.783 uA in the trim bench's settled readings, a ratio of 1.339) and rppd bcs (about
1.13, the square root of the 1.277 between bcs and wcs at ff, -40 C) give
0.95 x 1.339 x 1.13 = 1.44 of 10 uA at 125 C.

Attempt 1 recentred this design by one value code: the mid code read at code 15,
which is R(16) made one value step longer. tt then reads 9.539 uA, 4.6% low (the trim
bench's settled reading at tt), and the ramp command's deck at code 15 read 40.8% at
ff_bcs_hot_high and 26.4% low at ss_wcs_cold_low (run by hand on that run's folders).
A longer R(16) also takes the span below code 16 under the 25% of row
``trim_span_down`` unless the value step grows past the 2.6% of ``trim_step_max``
(2.56% now). The case stays in ``signoff/pending`` and in this command.

Two more attempts were made on the design of commit ce874ef (the wells on RTOP), as runs
on copies of the decks and configurations outside the project, each on the crossing
corners with the core and rtrim extracted unless named. The unchanged ramp command on
that design read 55.6% at ss_bcs_hot_high and 44.5% at ff_bcs_hot_high, as before.

Attempt 2 centred the mid code at the edge that row ``function_tt`` allows. A copy of the
ramp deck scaled the whole rtrim string by 1.0186, with an ideal source between RSENSE and
the string's top standing for every strip made 1.9% longer. tt then read 9.507 uA, 4.93%
low. The crossing ramp read 51.1% at ss_bcs_hot_high and 50.9% at ss_bcs_hot_low, 40.3% at
ff_bcs_hot_high, 31.7% low at ff_wcs_cold_low and 26.7% low at ss_wcs_cold_low (15 corners
in 3 minutes). The codes bench at tt on the same copy read steps of 1.63 to 2.55% and a
span of -25.15% and +39.37%, so the value trim would keep its rows, but both hot corners
with rppd bcs still miss 40%.

Attempt 3 took the lever on the current's exponent against R. ``tools/device_slope.py
--tied`` gave exponents from 1.565 for today's 14/6.8 um unit down to 1.054 for a
120/0.8 um unit of the same gate area at weaker inversion. Two of them ran in copies of the
core and of the next stages (schematic core, which reads today's unit to the fourth digit
against its extraction), each with R scaled so that tt reads 4.9% low:

.. list-table::
   :header-rows: 1

   * - Corner
     - 120/0.8 um, exponent 1.05
     - 40/2.4 um, exponent 1.29
   * - ss_bcs_hot_high
     - 44.4%
     - 45.7%
   * - ss_bcs_hot_low
     - 44.2%
     - 45.5%
   * - ff_bcs_hot_high
     - 42.9%
     - 40.1%
   * - ff_wcs_cold_low
     - 33.3% low
     - 32.1% low
   * - ss_wcs_cold_low
     - 32.3% low
     - 29.2% low

The 120/0.8 um unit also costs the value trim: the codes bench at tt read steps of 1.10 to
1.71% and a span of -17.8% and +25.0%, which miss rows ``trim_step_min``,
``trim_span_down`` and ``trim_span_up``. Its M1 keeps 34 mV over vdss at ff_wcs_cold_low,
where today's unit keeps 83 mV in the same reading at the end of the ramp, and the
replica's gm triples, so a next stage built from today's unit would drift by +429 ppm/K.

Why the row is out of reach. With tt 5% low, the hot end may rise 1.40 / 0.95 = 1.474
times above tt. Three factors stack there, each measured in the runs above: the rise from
27 to 125 C at tt, rppd bcs against typical at 125 C, and ss against tt.

.. list-table::
   :header-rows: 1

   * - Unit
     - Exponent
     - Rise, 27 to 125 C
     - rppd bcs
     - ss MOS
     - Product
     - With tt 4.9% low
   * - 14/6.8 um (the design)
     - 1.56
     - 1.339
     - 1.144
     - 1.037
     - 1.589
     - 1.511
   * - 40/2.4 um
     - 1.29
     - 1.346
     - 1.117
     - 1.020
     - 1.533
     - 1.457
   * - 120/0.8 um
     - 1.05
     - 1.380
     - 1.094
     - 1.006
     - 1.519
     - 1.444

Weaker inversion lowers the rppd and MOS factors but raises the rise, because constant gm
asks for a current that follows n U_T. The best of each factor over the three units
multiplies to about 1.47, and no single unit has all three. The rise is the constant-gm
function itself, and rppd's sheet spread is the kit's. The spread from end to end (2.21)
would fit inside +-40%, but centring on it needs tt 12% low, against the 5% of row
``function_tt``. With three recorded attempts the row is out of reach on this
architecture: it stays in ``signoff/pending`` as unmet, with its best figure of 44.4% at
ss_bcs_hot_high (attempt 3, which breaks the value trim) and 51.1% with the value trim
kept (attempt 2). The design as built reads 55.5%.

Before this design, two attempts brought the same row under 40% at ff_bcs_hot (see
doc/notes.rst, "Untrimmed current at ff with rppd bcs, 125 C"): a 1:1.95 mirror, taken
back because the specification describes 1:2, and a longer rtrim strip, which stood
until the TC trim raised the spread from 1.84 to 1.91. The slow-MOS, low-rppd corner at
125 C was not among the crossings then.

Before the TC trim
------------------

On commit a022df1 (3.25 um strips, M2's body on VSS) the same ramp command read 37.9%
at ff_bcs_hot_high and 25.1% low at ss_wcs cold, compliance 0.033%, release 0.385 to
1.295 uA, trim 0.96% (codes 9 to 25) and the least saturation margin 59.7 mV.

Trim with mismatch at the corners
---------------------------------

``make trim-mismatch`` runs the trim bench with the 30 fixed mismatch seeds at ss_cold
and ff_hot (``crossings/mismatch.toml``), one corner a call. It ran on c3aedbb in 131 s
on 8 cores, with nothing beside it (35 minutes on c5a1bb9 with windowed readings). Each
seed runs both production insertions at its corner's process and rppd pair, picks the
value and TC codes, and reads all four outputs at the picked codes at 27 C and 3.3 V; the
figure is the worst output's error against 10 uA (row ``iout_trimmed_mismatch``, 3%, where
CI runs it at tt).

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes picked
     - Trimmed outputs
     - Worst error
     - Next worst
   * - ss_cold (ss, rppd bcs)
     - value 8 to 11, TC 3 and 4
     - 9.886 to 10.145 uA
     - 1.45%, seed 23
     - 1.23% (seed 7), 1.14% (seed 8)
   * - ff_hot (ff, rppd wcs)
     - value 23 to 26, TC 4 and 5
     - 9.857 to 10.129 uA
     - 1.43%, seed 3
     - 1.34% (seed 19), 1.31% (seed 30)

All 60 runs trimmed, with the output rising from code 15 to 17, and none missed 3%.
With mismatch, the resistor slope that the procedure reads spreads with a sigma of
10 ppm/K at ss_cold (from -64.6 to -14.5 ppm/K), because the mirror's mismatch moves
with temperature and V(RSENSE) / IOUT0 carries the mirror ratio. That is a quarter of a
TC step, and the TC code picked moved between 3 and 4.
