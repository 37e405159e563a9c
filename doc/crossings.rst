Crossing runs
=============

Before the corners count as closed, each block's shortest bench ran once at the
crossings of the specification's ranges that CI does not reach. The runs used the
configurations in ``crossings/``, with the core, rtrim and the start-up extracted from
their layouts as in CI. Each command runs every corner of its configuration. The
figures below come from the runs on commit c5a1bb9, the design with the TC trim (M2 in
an isolated p-well, 14/6.8 um core units, rtrim with TC groups). The runs of the design
before it (commit a022df1) are kept under "Before the TC trim".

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

``make crossings`` ran the seven commands below on c5a1bb9 beside the planted faults of a
CI run. The figures are worst values over the corners named. ``make crossings`` was
stopped for time after its second command, so the release, trim, margin, gm and tc
commands were not run on c5a1bb9; they stay listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Block and command
     - Figure
     - Result
     - Where
   * - core: ``signoff sim crossings/crossings.toml ramp``
     - output error after a 1 us ramp, mid code, untrimmed (row ``function``, 40%)
     - 44.4%, missed; 24.5% low at ss_wcs cold; 11.7% at ff_hot_low; 3.3% at
       ss_cold_high
     - ff_bcs_hot_high (44.3% at ff_bcs_hot_low)
   * - mirror: ``signoff sim crossings/crossings.toml compliance``
     - output change for 0.3 V to VDD - 0.8 V (row ``compliance``, 1%)
     - 0.032% at eight corners; at ff_bcs_cold_low and ff_bcs_cold_high the run
       failed ("Transient op failed, timestep too small"), a miss
     - ss_wcs_cold_high
   * - start-up, rtrim, core and mirror: the release, trim, margin, gm and tc commands
     - not run on c5a1bb9 (stopped for time)
     -
     -

The trim, margin and gm benches trim at 27 C and 3.3 V (and at 125 C for the TC code)
and then run their own temperatures and supplies, so their figures depend on the process
and rppd pair only.

The case that missed
--------------------

Fast MOS with rppd bcs at 125 C puts the untrimmed mid-code output at 14.44 uA, 44.4%
above 10 uA, against the 40% of row ``function``, and slow MOS with rppd wcs at -40 C
puts it 24.5% low. The spread from one end to the other is a ratio of 1.91, against
1.84 before the TC trim. Centred alone it would fit within +-38%, but row
``function_tt`` holds the mid code at tt within 5% (it reads 2.2% low), and with tt at
5% low the fast end still reads 40.3%. The untrimmed spread itself must shrink, so the
case stays in ``signoff/pending`` and in this command.

Before the TC trim
------------------

On commit a022df1 (3.25 um strips, M2's body on VSS) the same ramp command read 37.9%
at ff_bcs_hot_high and 25.1% low at ss_wcs cold, compliance 0.033%, release 0.385 to
1.295 uA, trim 0.96% (codes 9 to 25) and the least saturation margin 59.7 mV.

Trim with mismatch at the corners
---------------------------------

``make trim-mismatch`` runs the trim bench with the 30 fixed mismatch seeds at ss_cold
and ff_hot (``crossings/mismatch.toml``), one corner a call. It ran on c5a1bb9 in 35
minutes beside
the planted faults of a CI run and ``make crossings``. Each seed runs both production
insertions at its corner's process and rppd pair, picks the value and TC codes, and
reads all four outputs at the picked codes at 27 C and 3.3 V; the figure is the worst
output's error against 10 uA (row ``iout_trimmed_mismatch``, 3%, where CI runs it at
tt).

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
10 ppm/K at ss_cold (from -64.6 to -14.6 ppm/K), because the mirror's mismatch moves
with temperature and V(RSENSE) / IOUT0 carries the mirror ratio. That is a quarter of a
TC step, and the TC code picked moved between 3 and 4.
