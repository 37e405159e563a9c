Crossing runs
=============

Before the corners count as closed, each block's shortest bench ran once at the
crossings of the specification's ranges that CI does not reach. The runs used the
configurations in ``crossings/``, with the core, rtrim and the start-up extracted from
their layouts as in CI. Each command runs every corner of its configuration. The
figures below come from the runs on commit a022df1, with the 3.25 um rtrim strip and
reltol=1e-4 in every deck (the startup and release decks have set 1e-5 since). The
first runs, on the 3.2 um strip, are kept under "The case that missed".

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

``make crossings`` ran the five commands below in 5 minutes on 8 cores, beside other
runs. The figures are worst values over the corners named.

.. list-table::
   :header-rows: 1

   * - Block and command
     - Figure
     - Result
     - Where
   * - core: ``signoff sim crossings/crossings.toml ramp``
     - output error after a 1 us ramp, mid code, untrimmed (row ``function``, 40%)
     - 37.9%; 25.1% low at ss_wcs cold; 4.3% at ff_hot_low; 0.65% at ss_cold_high
     - ff_bcs_hot_high (37.8% at ff_bcs_hot_low)
   * - mirror: ``signoff sim crossings/crossings.toml compliance``
     - output change for 0.3 V to VDD - 0.8 V (row ``compliance``, 1%)
     - 0.033%, every window on its level
     - ss_wcs_cold_high
   * - start-up: ``signoff sim crossings/crossings.toml release``
     - release trip (own row ``release_threshold``, 0.1 to 1.85 uA)
     - 0.385 to 1.295 uA
     - ss_wcs_cold_low, ff_bcs_cold_high
   * - rtrim: ``signoff sim crossings/crossings.toml trim``
     - trimmed output error (row ``iout_trimmed``, 3%), output rising from code 15
       to 17 at every corner
     - 0.96%, codes 9 to 25
     - ff_bcs (code 12)
   * - core and mirror: ``signoff sim crossings/crossings.toml margin``
     - least saturation margin (own row ``saturation_margin``, 50 mV)
     - 59.7 mV, M1 at -40 C and 2.7 V
     - ss_cold_high; 64 mV at ff_bcs, 100 mV at ss_wcs, 72 mV (M1C) at ff_hot_low

The trim and margin benches trim at 27 C and 3.3 V and then run their own
temperatures and supplies, so their figures depend on the process and rppd pair
only.

The case that missed
--------------------

The first runs, with the 3.2 um strip, put the untrimmed mid-code output at 14.09 uA at
ff with rppd bcs and 125 C, 40.9% above 10 uA, against the 40% of row ``function``;
ss with rppd wcs at -40 C read 23.5% low. Fast MOS and low rppd both raise the current,
and a constant-gm core raises its current further with temperature, because gm is held
while the mobility falls. The rtrim strip now runs 3.25 um long, which lowers every
current by 2.2% and keeps every ratio of the string (doc/notes.rst). The ramp command
then read the results in the table above, and the case stays in that command.

Trim with mismatch at the corners
---------------------------------

``make trim-mismatch`` runs the trim bench with the 30 fixed mismatch seeds at ss_cold
and ff_hot (``crossings/mismatch.toml``).

``make trim-mismatch`` ran in 9 minutes on 8 cores, one corner a call, on the same
tree as the table above. Each seed trims at 27 C and 3.3 V at its corner's process and
rppd pair and reads all four outputs at the picked code; the figure is the worst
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
     - 8 to 11
     - 9.842 to 10.129 uA
     - 1.58%, seed 11
     - 1.29% (seed 19), 1.24% (seed 27)
   * - ff_hot (ff, rppd wcs)
     - 24 to 26
     - 9.837 to 10.111 uA
     - 1.63%, seed 10
     - 1.57% (seed 23), 1.29% (seed 5)

All 60 runs trimmed, with the output rising from code 15 to 17, and none missed 3%.
