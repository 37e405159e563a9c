Crossing runs
=============

Before the corners count as closed, each block's shortest bench ran once at the
crossings of the specification's ranges that CI does not reach. The runs used the
configurations in ``crossings/``, with the core, rtrim and the start-up extracted from
their layouts as in CI, and the tree of the commit that adds this file. Each command
runs every corner of its configuration.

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

``make crossings`` ran the five commands below in 6 minutes on 8 cores. The figures
are worst values over the corners named.

.. list-table::
   :header-rows: 1

   * - Block and command
     - Figure
     - Result
     - Where
   * - core: ``signoff sim crossings/crossings.toml ramp``
     - output error after a 1 us ramp, mid code, untrimmed (row ``function``, 40%)
     - **40.9%, missed**; 23.5% low at ss_wcs cold; 6.5% at ff_hot_low;
       1.5% at ss_cold_high
     - ff_bcs_hot_high (40.8% at ff_bcs_hot_low)
   * - mirror: ``signoff sim crossings/crossings.toml compliance``
     - output change for 0.3 V to VDD - 0.8 V (row ``compliance``, 1%)
     - 0.032%, every window on its level
     - ss_wcs_cold_high
   * - start-up: ``signoff sim crossings/crossings.toml release``
     - release trip (own row ``release_threshold``, 0.1 to 1.85 uA)
     - 0.38 to 1.29 uA
     - ss_wcs_cold_low, ff_bcs_cold_high
   * - rtrim: ``signoff sim crossings/crossings.toml trim``
     - trimmed output error (row ``iout_trimmed``, 3%), output rising from code 15
       to 17 at every corner
     - 0.65%, codes 8 to 24
     - ff_bcs (code 10)
   * - core and mirror: ``signoff sim crossings/crossings.toml margin``
     - least saturation margin (own row ``saturation_margin``, 50 mV)
     - 60.2 mV, M1 at -40 C and 2.7 V
     - ss_cold_high; 62 mV at ff_bcs, 100 mV at ss_wcs, 72 mV (M1C) at ff_hot_low

The trim and margin benches trim at 27 C and 3.3 V and then run their own
temperatures and supplies, so their figures depend on the process and rppd pair
only.

The missed case
---------------

At ff with rppd bcs and 125 C the untrimmed output at the mid code is 14.09 uA, 40.9%
above 10 uA, against the 40% of row ``function``. The same part reads 9.67 uA at
-40 C. Fast MOS and low rppd both raise the current, and a constant-gm core raises its
current further with temperature, because gm is held while the mobility falls. A
trimmed part at that pairing picks code 10 and lands within 0.65% at 27 C. Lowering the
whole current by 2% would bring the case inside 40% and still leave ss_wcs cold at
-25%, but it would move the typical mid code off 10 uA and redraw rtrim, so the case is
listed in ``signoff/pending`` as ``crossing_ff_bcs_hot_function`` with this figure.

Trim with mismatch at the corners
---------------------------------

``make trim-mismatch`` runs the trim bench with the 30 fixed mismatch seeds at ss_cold
and ff_hot (``crossings/mismatch.toml``).

``make trim-mismatch`` ran in 8 minutes on 8 cores, one corner a call. Each seed
trims at 27 C and 3.3 V at its corner's process and rppd pair and reads all four
outputs at the picked code; the figure is the worst output's error against 10 uA
(row ``iout_trimmed_mismatch``, 3%, where CI runs it at tt).

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes picked
     - Trimmed outputs
     - Worst error
     - Next worst
   * - ss_cold (ss, rppd bcs)
     - 7 to 10
     - 9.865 to 10.126 uA
     - 1.35%, seed 11
     - 1.26% (seed 3), 1.17% (seed 26)
   * - ff_hot (ff, rppd wcs)
     - 23 to 26
     - 9.839 to 10.134 uA
     - 1.62%, seed 23 (IOUT3 9.838 uA at code 23)
     - 1.61% (seed 10), 1.47% (seed 12)

All 60 runs trimmed, with the output rising from code 15 to 17, and none missed 3%.
