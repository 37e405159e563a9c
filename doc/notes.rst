Design notes
============

Failures met while designing, each with its cause and the fix that stands.

Cascode bias branches could not be kicked
-----------------------------------------

The plan biased the cascodes from two small branches mirrored off PG and KICK.
With the core dead, both branches are dead too, so a current into KICK found the
NMOS cascodes off. We replaced both branches with self-biased cascodes: 80 kohm of
rppd carries each branch current between the cascode gate line and the main gate
line. A current injected at KICK now flows through the string into M1 and opens
both NMOS cascodes, and M2 then pulls PG down by itself. The bias costs no supply
current, and because both the resistor drop and the saturation voltage of M1 scale
with the current times the core resistor, the margin holds over temperature.

Release edge stops the transient solver
---------------------------------------

Runs that pass through the release edge ended in "timestep too small" at the node
VDD, first at tt and -40 C in the 1 ms ramp (release at a supply of 1.64 V), then in
up to 13 of the 30 mismatch seeds of the trim bench. Each step below was tried on
the failing decks, and the ones that stand are:

- A 200 ns step limit on every transient.
- One kohm of rppd in series with the PG filter cap. The kit's cap_cmim model has a
  55 mohm series resistor, and its internal node (a 0.13 ps time constant with
  2.4 pF) stopped the solver. An ideal capacitor in its place also passed, which
  showed the cause.
- Clamps that hold the Wilson gates at VDD and the sink node at VSS after release,
  where they floated between off devices. A clamp on the switch source WOUT made the
  failures worse and was removed.
- A charge tolerance of 1e-15 (chgtol) in the signoff configuration.
- 1 nF of decoupling beside the benches' 1 ohm supply resistance. With 100 pF the
  1 ms run at tt and -40 C still failed, and a tighter reltol of 1e-5 or a 50 ns step
  limit also passed it.

With these, every run of `signoff run` completes. The edge remains numerically
delicate, so a change to the start-up should be followed by a whole run.

Noise operating point landed nowhere
------------------------------------

The ``.noise`` analysis computes its own operating point, and with only PG, PC and
KICK set it failed to converge (gmin and source stepping both failed). The noise
bench now sets every internal node of the core, the mirror and the start-up latch
to its running value, and prints 1000 pA/rtHz if IOUT0 is below the floor, so a
dead first operating point cannot pass.

The floor reads IOUT0 from the first operating point, while ``.noise`` solves its
own from the same starting values, so the two could in principle differ. The three
corners give 15.1 to 15.7 pA/rtHz, which a dead core could not, but the noise figure
has no floor of its own.

Temperature reset by each reset
-------------------------------

In the command benches, ``option temp`` before a ``reset`` was lost, because the
reset restores the ``.temp`` of signoff's header. The gm sweep first showed the same
gm at every temperature. The trim search now sets ``option temp=27`` after each
reset, and the gm sweep changes temperature without a reset.

Command bench netlist holds one cell
------------------------------------

A command bench gets only its own ``cell`` in ``$SIGNOFF_NETLIST``. The trim bench
first failed on an unknown ``rtrim`` subcircuit. The decks of ``rosterbias/bench.py``
include the other leaves from ``spice/``. Once a leaf is drawn, its extracted
netlist must replace the schematic there too.

Inverters at mid-supply during the ramp
---------------------------------------

Below about 0.7 V of supply both inverters of the release pair sit near mid-supply,
and PWU crossed 0.5 V for 0.2 us at ss_cold. The release bench first read this as a
trip at zero current. It now reads PWU from 2 us on. The glitch does nothing in the
macro, because no start current can flow at that supply.
