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

The lengthened rtrim strip (see "Untrimmed current at ff with rppd bcs, 125 C") moved
the edge again: in the next whole run the 1 ms ramp of the core's own configuration
stopped at tt and at ss_cold, both at -40 C (time 496 us at tt). Every startup and
release deck of that run (24 decks) was then rerun with one option changed. A step limit
of 100 ns and method=trap each passed the tt deck alone; abstol=1e-13 passed it but
stopped four other decks; reltol=1e-5 passed all 24, for about 6% more CPU time than
the decks took before. A whole run with reltol=1e-5 in every configuration passed, but
its models configuration alone took 18.6 minutes of spec runs, against 11 before, most
of it in the 30 mismatch seeds of the trim bench. The startup and release decks now set
reltol=1e-5 themselves, and the configurations keep reltol=1e-4.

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

Trim step and span could not both be met
----------------------------------------

The review asked for steps between 1.5% and 2.6% at tt and a span reaching -25%
and +30%. With a linear R(code) the largest step is the last one (code 30 to 31)
and the span below the mid code is set by R(0), so both ends pull the same
R_lsb/R(16) the opposite way, and the exponent also grows from 1.47 at code 0 to
1.52 at code 31. The codes bench at tt gave:

- base 29.5 units (R_lsb 1.349% of R(16)): span down 24.85%, top step 2.58%
- base 29.25 units (1.360%): span down 25.00%, top step 2.61%
- base 29.33 units (1.357%): span down 24.95%, top step 2.60%

Bit 4 now carries a seventh of a unit (seven strips in parallel) above its 16 LSB.
That lifts R only for codes 0 to 15, so the span down reaches 25.1% while the top
step stays at 2.58%, and the step from code 15 to 16 grows to about 2.5%. The trim
module carries the excess as ``excess_fraction``.

Code sweep read before the core settled
---------------------------------------

The first codes bench held each code for 10 us and read the last 3 us. The core
settles after a code change with a time constant of about 1.5 us, and a reading
over 3 to 6 us after the change differed from one over 7 to 10 us by 0.13%, which
moved the step figures by up to 0.02%. Each code is now held for 15 us and read over
its last 5 us.

Self-biased cascode window
--------------------------

The margin bench reproduced the review's case: with 80 kohm in both strings XM1C
read -24 mV at ff_hot (125 C, 3.6 V, code 24) and M1 +85 mV at ss_cold (-40 C,
2.7 V, code 8). M1 and M1C share Vgs(M1), and the string drop grows with
temperature while the threshold falls, so shortening the NMOS string moves margin
from M1 to M1C at about 5 mV per kohm hot and 3 mV per kohm cold:

- 70 kohm, cascodes 20/4.8: M1C +29 mV at ff_hot, M1 +55 mV at ss_cold, so the
  best split of that window was about 46 mV for both
- 70 kohm, cascodes 20/2.4: M1C +18 mV, M1 +89 mV; the window grew by about 20 mV
- 60 kohm, cascodes 20/2.4: M1C +72 mV, M1 +60 mV, and every core and mirror
  device keeps at least 60 mV at all five process and rppd pairs

The PMOS string stays at 80 kohm, where M4 keeps 72 mV at ss_cold and M4C 104 mV
at ff_hot. No device needed the triode exception.

With the 14/6.8 um pair of the TC trim, M1's Vgs and vdss both rose, and the window
moved again. The NMOS cascodes became 28/1.6 um with four fingers (the 7 um fingers
line up with M1's), whose lower Vgs and vdss widen the sum of the M1 and M1C margins
from 147 to 160 mV. The NMOS string is now 6 x 18.4 um (58 kohm), which shares that
window as 79 mV for M2 at ss_cold and -40 C and 76 mV for M1C at ff_hot and 125 C.
The PMOS string is 8 x 19.7 um (83 kohm), which evens M3 and M4 when cold against M4C
when hot at 72 and 73 mV.

Release bench on the real core
------------------------------

The release bench used to emulate the core's PMOS side with its own copy of the
string, which would have drifted from the core. It now instantiates the core and
forces its branch current with a bench source at RTOP in place of rtrim, so the
PMOS diode carries that current plus the start sink through the core's own
strings and cascodes, and the drawn core and start-up are simulated extracted.

Faults planted in a schematic miss a drawn leaf
-----------------------------------------------

Once the start-up was drawn, the planted cut of both start paths in
``spice/startup.sp`` changed nothing that was simulated, and the startup bench
could not read PWD on the patched netlist. The cut now leaves out the Via2 of the
two start outputs in ``layout/startup.py``, PWD and PWU are labelled in the
start-up's top cell, and LVS in ``signoff/startup.toml`` catches the same patch.
The rtrim fault swaps the trim pins of bits 1 and 2 in the schematic and in the
layout alike, so LVS still matches and only the codes bench can see it.

Layout traps in the kit's PCells
--------------------------------

- ``kit.pcell`` first turned every parameter into a string, and via_stack then
  failed inside the PCell on ``vn_columns`` while KLayout carried on with a broken
  cell. Parameters now pass through as given.
- In a multi-finger nmosHV or pmosHV, ``w`` is the total width, and the PCell draws
  separate gate fingers without a gate contact. The scripts draw their own poly bar
  and contacts.
- An ntap1's ``w`` is its x size, so a 1 um wide horizontal rail (NBL.a) is the
  PCell turned by 90 degrees. Its 0.24 um of NWell is too little inside thick gate
  oxide (NW.e1 asks 0.62 um), and its nBuLay needs 1.5 um to the next piece (NBL.b).
- Thick gate oxide drawn by each small PCell breaks TGO.e at the buffers' 2.75 um inverter
  pitch, so one rectangle covers the buffer row.
- Via arrays larger than 3 by 3 need 0.29 um between cuts (V1.b1, V2.b1).
- Magic gives the whole VDD and VSS diffusion to one shorted dummy in the extracted
  core. The dummy is tied to one rail on every terminal, so it draws no current.

Extracted core on the 1 ms ramp
-------------------------------

An intermediate core layout (seven NMOS string units) stopped the 1 ms ramp at tt
and -40 C with "timestep too small" at the node vdd near the release edge, while
the same netlist with every extracted capacitor scaled by 0.99 or 1.01 passed. The
final layout passes every run, but the release edge stays numerically delicate.

Switch wiring in rtrim is not extracted
---------------------------------------

The extraction is capacitance only, so the wires of the trim switches are not
simulated. Estimated from the layout, the bit-0 path adds about 2.2 ohm to its
1.7 ohm switch and the bit-1 path about 2.3 ohm to 3.4 ohm. These are not binary
weighted, so Ron no longer cancels exactly, and each step moves by about 1 to 2%
of an LSB.

Parallel runs of one configuration
----------------------------------

Two ``signoff sim`` runs of the same configuration and bench share one run folder,
and started together they emptied each other's results. Runs while designing are
made one at a time, or once without ``--corner`` for all corners.

Compliance bench stalled on the extracted leaves
------------------------------------------------

The compliance bench first held four whole macros, one for each swept output. With
the extracted leaves (165 switch fingers and 534 wiring capacitors in rtrim alone)
the run at ss_cold and -40 C had not passed 0.5 us of its 130 us after 2 minutes,
while one macro ran the whole 130 us in 20 s. The bench now holds one macro and
sweeps each output in a run of its own, switching the load by resistor values (1 ohm
or 1 Tohm) set from a parameter.

Untrimmed current at ff with rppd bcs, 125 C
--------------------------------------------

The crossing runs (doc/crossings.rst) put the untrimmed mid-code output at 14.09 uA
at ff with rppd bcs and 125 C, 40.9% high against the 40% of row ``function``. Cause:
fast MOS and low rppd both raise the constant-gm current, and the current rises with
temperature because gm is held while the mobility falls. The untrimmed spread runs
from 0.765 (ss with rppd wcs, -40 C) to 1.409 (ff with rppd bcs, 125 C) of 10 uA, a
ratio of 1.84, so its geometric middle lies 4% above 10 uA, while the typical mid code
gave 9.91 uA.

Two ways of lowering the whole current by about 2% were tried. A mirror of 1:1.95
(main units 46.8 um wide) brought the case to 37.4% in the ramp crossing run, but the
specification describes a 1:2 mirror, so it was taken back. The rtrim strip is now
3.25 um long instead of 3.2 um, 455 ohm instead of 449 ohm at tt. Every ratio of the
string stays, so the trim step and span keep their shape (the codes bench at tt read
steps of 1.60 to 2.57% and a span of -25.1% and +40.3%). The case now reads 37.9%,
ss with rppd wcs at -40 C reads -25.1%, and the typical mid code reads 9.70 uA, 3.0%
under 10 uA against the 5% of row ``function_tt``. The layout script takes the length
as a constant, and DRC, LVS and the rule script passed on the redrawn block.

Model: one temperature exponent
-------------------------------

The first fit wrote the core current as I_ref (R / R_ref)^-alpha(T) (T / T_ref)^beta.
Fitted on the core sweep at -40, 27 and 125 C, it sat 2.3% above the transistors at
27 C and 1.1 to 1.4% below them at both ends, and the comparison grid at tt read
1.94% against the 2% of row ``model_agreement``. The log of the current is curved
in log T: at gm/ID near 10 the core is in moderate inversion, and neither the
strong- nor the weak-inversion law holds over 165 K. The exponent now carries a
term in log T, (T / T_ref)^(beta + beta2 log(T / T_ref)). The same run refitted
offline gave 0.63%, and the bench then read 0.64% at tt, 0.59% at ss_cold and
0.71% at ff_hot (runs while designing, before the rtrim strip was lengthened).

Model: the supply term counted the switches twice
-------------------------------------------------

The supply coefficient was first the relative slope of IOUT0 against VDD. The known-
answer test of the fit, on points made from a model with a 1e-3 /V coefficient,
returned 0.4e-3, because the switch on-resistance already moves R with the supply.
The fit now divides each output by what the rtrim, core and mirror terms predict at
that supply, and fits the slope of the rest.

Model bench windows
-------------------

The model bench changes code and supply inside one transient a temperature, rather
than starting the core again for every point. A step from code 0 to code 8 at tt and
-40 C settled with a time constant of about 2 us: the 3 us average that ends 15 us
after the step reads 0.004% under the final value, and one that ends 10 us after
the step reads 0.05% under it. With reltol=1e-5 (see "Release edge stops the
transient solver") the bench took 5.6 minutes a corner, so its windows were cut to
12 us, and the first one, in which the core starts, to 25 us. The grid then read code 0
at 3.6 V up to 0.16% high at tt, because that window followed code 31 at 2.7 V, a step
of half the current and of the supply at once, which settles more slowly. The grid now
runs up the codes at 2.7 V and down them at 3.6 V, and the core sweep takes its supply
steps between neighbouring codes. At tt, -40 and 125 C, every grid point of 12 us
windows then read within 0.05% of the same point with 40 us windows.
The windows have since given way to operating points (see "Readings from operating
points").

Layout scripts started together
-------------------------------

Two planted faults rebuild the start-up layout, and signoff built them at the same time.
One build stopped on FileNotFoundError for /tmp/bondpad_code_pre.py: the kit's PCell
library writes each module, preprocessed, into the temporary folder at import and
removes it after, so the second import removed the first one's file. layout/kit.py now
points the temporary folder of each run at a folder of its own before the import, and
four layout scripts started together then all completed.

Mismatch samples run at one corner a call
-----------------------------------------

``signoff sim crossings/mismatch.toml trim --samples 30`` without ``--corner`` ran
the 30 seeds at ss_cold only, and a second call at ff_hot reused the run folder, so
the first corner's per-seed logs were gone. ``make trim-mismatch`` now calls each
corner in turn and prints its three worst seeds before the next call.

Where the devices' temperature slope comes from
-----------------------------------------------

At the trimmed code the replica's gm fell by -325 ppm/K from -40 to 125 C at every
corner. The strip (2 x 3.25 um) gives +95 ppm/K of it, so about -230 ppm/K was the
devices'. rppd cannot cancel that alone: its most negative unit (0.5 um long, where the
contact heads carry 35% of the resistance) gives -220 ppm/K at tt and -196 ppm/K at rppd
wcs, and the TC trim's range must fit inside the rppd span on top of the centre.

We measured the NMOS pair's own slope with ``tools/device_slope.py``: M1 as a diode fed
by an ideal current, K repeated M1 units as M2 over a resistor with no temperature
coefficient, the loop's operating point found by a DC sweep of the feed at each
temperature. The replica runs at the core's density, so M1's gm stands for it. The
runs (tt unless named, slope as the straight line from -40 to 125 C over gm at 27 C):

=====================  ======  =====  =====  ========  ========
Unit W/L (um), K       Body    gm/ID  alpha  Slope     R (kohm)
=====================  ======  =====  =====  ========  ========
20/4.8, 4 (the old)    VSS     10.2   1.51   -210      16.4
14/6.8, 4              VSS     7.7    1.58   -252      21.2
10/9.6, 4              VSS     5.9    1.63   -288      27.7
6/16, 4                VSS     3.8    1.71   -337      42.4
60/1.6, 4              VSS     20.6   1.20   -172      8.9
120/0.8, 4             VSS     26.6   1.06   -297      7.6
20/4.8, 2              VSS     10.2   1.54   -231      9.1
20/4.8, 8              VSS     10.2   1.47   -177      22.3
20/4.8, 4              source  10.2   1.50   +19       21.7
16/6, 4                source  8.6    1.54   -21       25.4
14/6.8, 4              source  7.7    1.57   -45       28.0
12/8, 4                source  6.8    1.59   -74       31.6
10/9.6, 4              source  5.9    1.62   -108      36.4
=====================  ======  =====  =====  ========  ========

Neither inversion level nor K moves the slope far. The textbook limits (gm R = ln K / n
in weak inversion, 2 (1 - 1/sqrt K) / n in strong inversion) keep the slope factor n,
and n grows with temperature as the surface potential falls. Stronger inversion made the
slope worse, not better, in the kit's PSP model, and the weakest long-channel units
stopped at -172 ppm/K with alpha near 1.2, where the value trim's step and span rows
cannot both be met. M2's body is the lever: with M2 in an isolated p-well whose body
is its source, the step between the gates no longer passes through n, and the same
unit moves from -210 to +19 ppm/K. The inversion level then sets the slope smoothly.

We chose the tied body with a 14/6.8 um unit (95 um^2, as before, so mismatch and
flicker noise hold). Its pair slope is -45 ppm/K at tt, -47 at ss and -42 at ff, so the
process corners barely move it and the TC trim only has to follow the resistor. In the
whole schematic macro with a constant resistor in place of rtrim
(``tools/device_slope.py --full``, tt) the replica's gm moved by +0.12% at -40 C and
-0.73% at 125 C, -51 ppm/K, against -229 ppm/K for the old unit with its body on VSS. alpha rises from 1.50 to 1.57,
which is outside 1.40 to 1.51, so R_lsb is resized to 1.25% of R(16) and the excess to
0.35%. The unit needs 28 kohm at the mid code in place of 16.8 kohm. The stronger
inversion raises Vgs by about 80 mV and vdss by about 45 mV at 27 C, and M1's Vgs now
falls by only 32 mV from -40 to 125 C against 78 mV before, so the cascode strings are
re-centred with the margin bench.

The resistor's centre then follows from what rppd can give. A TC step of about
42.5 ppm/K at tt gives 40 ppm/K at rppd wcs, so codes 0 to 7 span seven steps, about
300 ppm/K, while the difference between the shortest unit and a 2 x 3.25 um unit is only
307 ppm/K. The TC groups therefore use long units of about 25 um (+168 ppm/K), whose
difference to the short unit is 388 ppm/K, and even so they take 80% of R(16). The value
segment, 19% of R(16) at the mid code, is built from composite units with the centre's
own slope, so the value code does not move the slope that the TC code was picked for.

Operating point of the extracted rtrim
--------------------------------------

The TC bench and the model bench's rtrim sweep run rtrim alone from .op. On the extracted
rtrim the first operating point converged after gmin stepping, but the one at 27 C that
followed an operating point at -40 C never finished (a 5 minute run was stopped, and the
model bench's sweep ran 17 minutes before it was stopped). The schematic, where the same
deck took 15 s, never showed it. ngspice first reported a singular matrix at a node inside
the off path of a TC bit, which hangs from the common node through up to 32 strips and
ends at an open switch. ``.option rshunt=1e12`` in those two decks, a 1 Tohm shunt on every
node (3.6 pA at most), made the TC bench on the extracted rtrim complete in 14 s with the
same figures as the schematic to the fourth digit. The whole-macro benches start from a
transient operating point and did not need it.

Sign-off time with the TC trim
------------------------------

The first whole ``signoff run signoff/rosterbias.toml`` with the TC trim on the drawn
leaves took 42 minutes for its rows alone on 8 cores, against 22 minutes for the whole CI
before. Summed over runs, the trim bench took 99 CPU minutes (30 mismatch seeds and the
forced TC codes), the codes bench 47 (its 520 us transient takes 3 to 5 minutes on the
extracted rtrim, at six forced TC cases besides the three corners), the model bench 40,
the gm bench 40 and the margin bench 38. Every trim, gm and margin run now reads both
production insertions, a 175 us and a 40 us transient. The extracted rtrim holds 1198
capacitors, 852 of them under 0.1 fF, against a few hundred before, and every transient
of the macro carries them. A step limit of 1 us in place of 200 ns left the insertion
runs as slow, so the solver is held by its error control, not by the limit.

The ``.ci/run`` on a clean clone of c5a1bb9 passed in 72 minutes: 44 minutes of rows, then
24 minutes of planted faults, during which ``make crossings`` and ``make trim-mismatch``
ran beside it. The levers then seen were fewer or shorter insertion windows (a TC code
moves R at tt by 0.002%, so its window settles at once), the grid of the model bench, and
an rtrim layout with fewer internal nodes. Reading operating points in place of windows
did more than any of them (see "Readings from operating points").

Running state after the pin change
----------------------------------

The noise bench and the model bench's noise sweep start .op from ``running_state.inc``.
When RTOP came out of the top as RSENSE, the nodeset still named ``xdut.rtop`` and the
old operating point (RTOP 0.08 V, GN 0.73 V). The model bench's noise sweep then ran for
more than 4 minutes on the drawn leaves before it was stopped. With the nodeset on
``rsense`` at 0.14 V, GN at 0.80 V and the cascode sources at 0.34 and 0.40 V, as a
transient at tt settles, the noise bench completed in 5 s at each corner.

Value step with the composite units
-----------------------------------

With R_lsb at 1.25% of R(16), the value the exponent of 1.565 asked for, the codes bench
read a span below code 16 of 24.87% at tt, under the 25% of row trim_span_down. R_lsb is
now half a 726.6 ohm value unit less Ron0, 1.27% of R(16), with the excess at 0.36%, and
the same bench reads 25.19% and a greatest step of 2.56%.

Readings from operating points
------------------------------

The trim, gm, margin, codes and model benches read settled values, as a tester does, but
each held its settings for windows of a transient: 175 us and 40 us for the two insertions
of every trim, gm and margin run, 520 us for the codes bench. A transient step profile of
the room insertion at tt on the drawn leaves (run by hand from the run folder of the
signoff run of c5a1bb9) showed where the time went: the start-up took 418 time points,
every change of code 120 to 190 more, and every settled microsecond five at the 200 ns
step limit. With a 2 us limit the settled parts shrank to one point a step, but the run
took 86 s against 105 s, because the code changes stayed, and code 15 read 0.011% low.

Those benches now read an operating point at each setting (``settled_run`` in
``rosterbias/bench.py``; a loop of ``alterparam``, ``reset`` and ``op`` in
``benches/codes.sp``), each started from ``running_state.inc``, so that no start-up and
no settling is simulated. The start-up itself stays with the ramp, startup and release
benches, which exist for it, and the dc bench keeps its supply steps in one transient
(48 s a run), so that one bench still reads a settled output that no operating point
chose.

On the drawn leaves the operating point hung or landed wrong without help, as the TC
bench did (see "Operating point of the extracted rtrim"). Runs of 14 operating points,
one at each of -40, 27 and 125 C in the run folders of the three corners and five mismatch
seeds (24 runs), were made with each shunt:

- no shunt: seed 17 at 27 C did not finish in 8 minutes;
- ``rshunt=1e14``: ff_hot at 27 C failed gmin and source stepping, and ngspice's fallback
  (a 10 us transient) gave 8.39287 uA against the settled 8.38414 uA;
- ``rshunt=1e12``: all 24 ran in 14 to 27 s, but IOUT0 read 0.008% high at every corner
  (9.78389 against 9.78313 uA at tt, code 16);
- ``rshunt=1e13``: all 24 ran in 13 to 29 s with no failed gmin stepping, and IOUT0 read
  within 0.001% of the settled transient (9.78320 against 9.78313 uA at tt, 8.38422
  against 8.38414 uA at ff_hot, 9.50455 against 9.50448 uA at seed 17). In the codes
  bench at tt, code 0 read 7.31884 uA against the transient's 7.31876 uA, 0.0011% high.

The benches use ``rshunt=1e13``, and a log that shows failed source stepping, the sign of
that fallback, now voids the run. Each bench's floor still catches a core that lands dead.
On the drawn leaves at tt the codes bench then took 40 s for its three cases (was 282 to
299 s each) and read the same step and span rows to the fourth digit
(trim_step_max 2.5554% against 2.5556%); the trim bench took 79 s for its 33 runs with
iout_trimmed_mismatch at 1.254% (seed 17, was 1.25%); gm, margin and the model bench read
gm drift 0.5299% (was 0.5299%), margin 97.72 mV (was 97.72 mV) and model_agreement 0.40%
(was 0.44%).

The model's fit moved with the settled core sweep: the design centre is now -32.12 ppm/K
in place of -32.57, and ``rosterbias/trim_design.py`` was generated again from that model
run at tt.

The compliance bench went the same way: each of its nine load levels is the load source's
DC value, read as an operating point for each output in turn. At tt its two cases read
0.00067% and 0.0026% (code 31, 125 C), where the transient windows had read 0.0018% and
0.0035% with their settling left in; both ran in 49 s together, against 187 s for one
before. Its next-stage replicas were still the old 20/4.8 um core units; they are now
14/6.8 um, as in ``next_stages.inc``, and RSENSE carries its 200 fF as in every bench.

A whole ``signoff run signoff/rosterbias.toml`` on the drawn leaves with the settled
readings (compliance still windowed) passed with its rows in 697 s on 8 cores, against
2661 s in the CI run of c5a1bb9. Summed over runs, the start-up bench now led with 1552 s,
then compliance 970, the model 694, codes 469, dc 438 and trim (37 runs) 589.

Planted start-up fault ran a dead core to the end
-------------------------------------------------

The same run spent 1258 s on its planted faults, nearly all in the cut start-up path,
whose six startup cases signoff runs one after another. With no start-up the core never
starts, and each case ran both ramps to their ends, 1.1 ms of a dead core at reltol=1e-5,
for up to 9 minutes a case (559 s at tt and 125 C in a run of c5a1bb9). A core still dead after the 1 us ramp has failed row
startup_time already, so the startup bench now stops there and prints that ramp's
figures (startup_us = 101). The fault's six cases then took 18 to 123 s each, and the
row still failed at every one.

With the settled readings, the compliance bench as operating points and the start-up
bench's stop, ``.ci/run`` on a clean clone of 12145d6 with an empty HOME passed in 908 s
(15 minutes) on 8 cores: 599 s of rows and 228 s of planted faults in the rosterbias
configuration, and SIGNOFF PASS in all four configurations.

Tie of M2's isolated wells
--------------------------

M2's two isolated p-wells sit on RTOP, and their nBuLay and NWell ring were tied to VDD.
The kit's isolbox model then put 324 fF a well (at the tt operating point, RTOP at
139 mV) from VDD onto RTOP, and the core's loop turned the supply's ripple into output
current. The supply bench on the drawn leaves at tt read IOUT0's supply rejection as
1.53 %/V at 10 kHz and 10.7 %/V at 100 kHz, and a 100 mV supply step moved IOUT0 by 1.12%
for 5.3 us (code 17, the code the trim picks at tt).

We looked at three places for the tie:

- RTOP itself. The p-well, the ring and the nBuLay are then one node, the p-well junction
  has no bias and no charge, and the only junction left is nBuLay to substrate, from RTOP
  to VSS. The model gives 100 fF a well there, so the pair puts 200 fF on RTOP against
  VSS in place of 648 fF against VDD. Nothing of the supply reaches the resistor's top
  through the wells.
- A filtered supply. An rppd and cap_cmim low-pass from VDD keeps the 648 fF on RTOP. Its
  corner must sit well under 10 kHz to meet the row there, which takes megohms or
  hundreds of picofarads, and the junction's leakage at 125 C would then move the
  filtered node.
- An internal node such as GN or KICK. Both move with the core's current and carry the
  loop's own signal, so the junction would couple one loop node into another.

RTOP wins on every count, and it costs nothing in area. The figures behind the choice:

- Pole on RTOP. The node looks into rtrim in parallel with M2's source, 15.2 kohm at
  ss_cold from a current injected at RSENSE in the running macro. 200 fF there is a pole
  at 52 MHz, where 648 fF was one at 16 MHz. The same injection shows the loop's own
  roll-off at 2.2 MHz (2.0 MHz with the old tie) and no peaking up to 1 GHz with either
  tie, so the loop's phase is not at stake. The RTOP node's impedance at 10 MHz rises
  from 6.8 to 8.0 kohm with the smaller junction.
- Leakage at 125 C. With 0.19 V of reverse bias, the nBuLay junction leaks 0.84 nA a well
  (dio_tt), 1.7 nA in all, out of RTOP into the substrate: 0.026% of the 6.5 uA hot
  branch current. It bypasses the resistor, so the hot V(RSENSE) / IOUT0 reads R 0.026%
  low, which the TC procedure sees as 2.6 ppm/K of slope (the trim bench at tt read
  -23.3 ppm/K against -20.6 ppm/K with the old tie), a sixteenth of a TC step. At 27 C
  the leakage is under 1 pA a well.
- Latch-up and well rules. The kit's deck has no rule on the potential of an NWell tie.
  The ring holds no P+ active, so LU.a has nothing to check, and LU.b is unchanged
  (9.3 um in the core). RTOP is the top of a resistor to VSS and never falls below VSS,
  so the nBuLay and ring junctions to the substrate stay reverse biased. The vertical NPN
  under M2 (drain, p-well, nBuLay) has its base and collector both on RTOP, and the ring
  holds no P+ to form a PNP, so there is no thyristor path.
- The isolbox terminals in ``spice/routes.sp`` are now RTOP, RTOP and VSS.

``layout/core.py`` now runs the ring ties on Metal1 to the left of the left well and up to
the RTOP bus on Metal2, where VDD's column used to take them. DRC, LVS and the rule
script pass on the redrawn core. With the new tie the CI run of commit 3264e50 read, at
tt, 0.23 %/V at 10 kHz, 1.79 %/V at 100 kHz and a 0.23% move settling in 2.7 us at code
17 (0.25 %/V, 1.91 %/V and 0.24% at the mid code). The worst of the three corners were
0.31 %/V at 10 kHz (ff_hot, mid code), 2.13 %/V at 100 kHz (ss_cold, code 9) and a 0.29%
step (ss_cold), with settling in 2.95 us at most (ff_hot). A run at tt with the new tie in
``spice/routes.sp`` but the core not yet redrawn read 0.26 %/V and 1.97 %/V at the mid
code, so the ring's metal on RTOP moves the figures by a few percent of themselves.

Supply bench
------------

The supply bench (``benches/supply.py``) trims the part with the production procedure,
then runs the picked codes and the mid code in turn. Each case is an operating point from
the running state, a ``.ac`` sweep from 10 Hz to 1 MHz with the AC source in the supply
source behind the benches' 1 ohm and 1 nF (the trim pins follow the supply, as the fuse
register's level shifters do), and a transient of a 100 mV supply step with 1 us edges,
40 us each way. The rejection is the AC current of IOUT0 into its next stage over its DC
current, in %/V. The step figure is the largest move of IOUT0 from its value before the
step, and the settling time runs from the start of each edge until IOUT0 stays within
0.1% of the value it holds at the end of that edge's 40 us. At 2.7 V the step goes up
and back, so the supply stays within the specified range. A core under the output floor
prints 1000 %/V and a 40 us settling time.

Release count at the first time point
-------------------------------------

With the wells on RTOP, the startup bench counted two falls of PWD in four of its six CI
cases (tt at -40 and 125 C, ss_cold and ff_hot at 125 C), and in the 1 us ramps
at ss with rppd bcs, 125 C, and ff with rppd bcs, -40 C, both at 3.6 V. A dump of PWD and
VDD on the 1 us ramp showed one release, at 2.29 us. The other fall was at the first time
step: the transient's first point holds PWD at 7e-19 V and VDD at 3e-26 V, so PWD read
high against half the supply, and low 50 ps later. The old tie happened to leave PWD under
VDD / 2 there. PWD now reads low until the supply passes 0.1 V, where no device conducts
yet, and ``signoff sim signoff/rosterbias.toml startup --corner tt`` then read one release
at -40 and at 125 C. A release at a low supply on a slow ramp still counts.

The review had seen the 1 ms ramp at ff with rppd bcs, -40 C and 3.6 V stop on "timestep
too small" at reltol=1e-4 with the old tie. We ran the startup deck at reltol=1e-4 at that
crossing and at ss with rppd bcs, 125 C, 3.6 V, and ff with rppd wcs, -40 C, 2.7 V, on the
drawn leaves of commit ce874ef (a copy of the deck without its reltol=1e-5 line and a
configuration of those three corners). All six ramps ran to their end, with start-up
times of 1.17, 4.83 and 3.62 us, and the same figures as the deck at 1e-5 to the third
digit. The deck keeps reltol=1e-5.

r3_cmc warnings from the TC switches
------------------------------------

The tc, trim, gm and model benches at tt logged 81,907 r3_cmc warnings that V(i1,c) or
V(i2,c) passed vmax, which the kit leaves at 9.9e9 V. We reran the warned decks by hand
with the log's lines in time order. In the tc and model benches and in two trim seeds,
every warning came in the first Newton iteration of an operating point, on the TC paths
of rtrim, and dynamic gmin stepping then converged. In the gm bench at code 31 and 85 C
the first iteration ran out quietly and dynamic gmin stepping failed. The warnings then
came in true gmin stepping, on the core's strings and the PG filter resistor, and source
stepping converged. The transient benches showed none.

No converged point held such a voltage. We printed every node after the 30 operating
points of the tc bench and the five of the gm bench, and the largest was the 3.3 V
supply. The open TC paths sat at their upper group node (0.141 V on RTOP and the open
bit-0 short path at TC code 0, -40 C).

The resistor's only DC path runs through one switch of each TC bit. The solver starts the
switch gates at 0 V, so the current meets open switches, and the warnings began at the
strips on RTOP and moved down the open short path one strip per iteration.
``running_state.inc`` now sets the six TC gate nodes to the levels of the TC code, and the
tc bench and the model bench's rtrim sweep, which hold rtrim at their top level, take the
same gates from ``tc_gates.inc`` and set RTOP at 0.14 V.

All 13 benches ran at tt before and after, on a copy of commit ce874ef. The warnings went
to none, and gmin stepping in the operating-point benches went from 153 points to 3.
Every row and figure held to the fourth digit, except the TC-path coefficients of the
model's fit. Those rest on R differences of about 2e-5 between TC codes, read to six
printed digits, and R moved by up to 1.1e-6. The model_agreement row read 0.4117% against
0.4118%, and the model's design centre -31.53 against -31.68 ppm/K. Refitted from R at
twelve digits, the centre read -31.29 before and -31.30 ppm/K after, so the six printed
digits alone move it by about 0.4 ppm/K. The trim module's parameters were not generated
again.

Other options did less on the same decks. noopiter quieted the tc bench but not the gm
bench, itl1=400 the gm bench but not the others, and rshunt=1e9 quieted the tc bench but
moved R by 0.33%.

Power-down mode
---------------

EN low stops the macro and holds the start-up armed, and EN high wakes it through the same
start-up as a supply ramp. Each block that uses EN (core and start-up) takes the pin
itself through a two-inverter buffer of its own, like a trim bit's, so that no buffered
net runs between blocks. The inverters are l = 1 um, because an l = 0.45 um sg13_hv NMOS
leaks about 210 pA at ff, 125 C and 3.6 V when off, and an l = 1 um one 22 pA. rtrim's 16
buffer inverters went to l = 1 um for the same reason.

What each block does while EN is low:

- Core. A PMOS switch pulls PG to VDD and an NMOS switch pulls KICK to VSS, each through
  five rppd units of its string (52 and 49 kohm). GN follows KICK through the NMOS string
  and PC follows PG through the PMOS string once no current flows, so the core, its
  cascodes and the mirror are all off, and RTOP falls to VSS.
- Start-up. XMSR pulls SENSE to VSS, so PWD rises and PWU falls, and the start-up is
  armed. XMDE, in series with the divider's own switch, opens the divider, and XMVB holds
  VBN at VSS, so the Wilson source and the sink are off. XMWE holds the Wilson's gates at
  VDD. XMCE opens the sink node's clamp.
- The mirror's main gates sit behind 83 kohm of rppd (see "Overshoot at the wake").

The order of the start-up's switches matters at both edges. At the entry the divider is
already open through XMDS, because PWU is high while the macro runs. EN opens XMDE and
closes XMVB within a gate delay, and PWU falls only later, once SENSE has fallen. So XMDS
closes into a divider that XMDE already holds open, and VBN is clamped by XMVB before
XMDC lets go of it. At the wake EN closes XMDE and releases XMVB with PWU still low, and
the divider sets VBN and the start currents as it does on a supply ramp.

The PG pull-up time sets the shortest EN pulse that stops the core. The power bench prints
it as ``pg_pullup_us``, the time from EN falling until PG is within 0.1 V of the supply:
1.61 to 1.91 us over the corners and both temperature ends in the CI run of commit
c1f6673. A pulse shorter than that leaves the core running, and SENSE, which XMSR discharges only
as the sense copy's current falls, keeps the start-up released. A longer pulse stops the
core and re-arms the start-up. The EN pulse bench runs 100 ns, 1 us and 10 us.

Output spike at the entry
-------------------------

The first cut pulled PG up with a 4/0.45 um PMOS and GN and KICK down with 2/0.45 um NMOS,
with no resistors. The power bench on the schematic leaves at tt read an output spike of
173% of the running current at the entry, 4 ns after EN fell. PG rose by 0.2 V in 5 ns,
and the mirror's main gates coupled that step into their drains (X0 to X3). The cascodes,
whose gate PC had not moved, then passed that charge into the next stage. A weak pull-up
(1/10 um) alone still read 146%, because the switch's channel charge pulled PG down by
5 mV when it turned on, and fast edges on KICK coupled PC down through M2C. Switches
of 1/0.45 um, whose gates inject little charge, in series with 50 kohm move PG and KICK
in about a microsecond. That change brought the spike to 103% at tt with the start-up's
reset taken out.

Crowbar at the re-arm
---------------------

With the reset in, the spike came back at 152%. At the re-arm PWD rises one gate delay
before PWU falls, so XMSG (PG to the sink node) closed while XMCS (sink node to VSS) still
conducted, and 0.2 mA ran out of PG for a nanosecond. XMCS now reaches VSS through XMCE,
which EN opens before the re-arm, and the spike read 119%. The rest came from SENSE falling
3.3 V in a nanosecond under a 1/0.45 um reset, which coupled into PC through the sense
copy's cascode. The reset is now a 0.3/10 um NMOS, 7 to 9 uA, stronger than the 2 to 3 uA
of the running sense copy but slow on SENSE's 150 fF, and the spike read 102%.

Overshoot at the wake
---------------------

After the entry was clean, the wake overshot at the cold corners: 146% at tt and 210% at
ff_hot, both at -40 C. At ff, -40 C and 3.6 V the Wilson source injects 13.4 uA into
KICK, which lifts KICK to 2.1 V (its running value is about 1.0 V) before SENSE trips,
and the loop carries about twice its final current when the start paths open. The mirror
copied that. A smaller SENSE capacitor (54 fF) or half the start current did not help
enough (176% and 184%, 155% with both), and both would have moved the start-up's own
margins.

The mirror's main gates now sit behind 83 kohm of rppd (four 0.5/39.4 um units) against
their 9 pF, so that the outputs follow the core with about 0.75 us of lag. On the
schematic leaves 31 kohm left 128% at ff_hot, -40 C, and 83 kohm 101%. The filter also
moves the supply rejection at 100 kHz, because the main gates no longer load PG
directly: at ss_cold on the schematic leaves it read 3.10 %/V with 31 kohm, 2.94 %/V with
52 kohm and 2.68 %/V with 83 kohm, against the 3 %/V row. The CI run of commit c1f6673 on
the drawn leaves read 1.63 %/V there. The mirror gained a VSS port for the resistors' substrate.

The same 83 kohm as eight units of 19.7 um, the core string's unit, stopped the start-up
bench at ss_cold and -40 C and the dc bench at ss_cold, code 31, on "timestep too small"
in the isolbox diode on RTOP, at 50 ps and 0.2 us, on the drawn leaves. We did not find
why. Four units of twice the length ran both cases through (6.8 us of start-up and 0.087%
of line), and the power bench at ff_hot, -40 C read the same wake overshoot with either
chain (104.4% and 104.3%).

Leakage in power-down
---------------------

The disabled supply current is read from the power bench's transient over the 20 us
before the wake, 80 to 100 us after EN fell, never from an operating point. In that state
every node sits at a rail or at its leakage balance:

- PG, PC, the mirror's gates and the start-up's WIN are at VDD. KICK, GN, RTOP, SENSE and
  VBN are at VSS. The outputs sit low, where the next stage's diode takes the mirror's
  leakage.
- rtrim's switches see 0 V, since RTOP and every node of the resistor are at VSS.
- The divider is open in XMDE, which holds the full supply; XMDP and XMDN carry its
  leakage only.
- Each of the 22 inverters (rtrim's 16, the start-up's pair and the two blocks' EN
  buffers) holds VDD across one off device.
- Every PMOS drain at VSS or at an output holds the full supply to its NWell: the
  mirror's cascode drains (96 um of width an output), the core's M3C (drain on KICK) and
  the sense copy's cascode (drain on SENSE).

Block ammeters in a copy of the power deck on the schematic leaves, at ff_hot, 125 C and
3.6 V, read the mirror 9.6 nA, the core 1.8 nA, the start-up 1.4 nA and rtrim 1.0 nA.
The mirror's current is the junction of its cascodes' drains, about 23 pA an um of PMOS
drain width at 3.3 V of reverse bias in the kit's PSP junction model (a single 48/4.8 um
PMOS read 1.10 nA with its drain at 0.3 V, 0.98 nA at l = 20 um, so the channel adds
little). The isolbox junctions of M2's wells sit on RTOP, which is at VSS, so they leak
nothing.

The NWell-to-substrate junctions of every well at VDD are in neither the schematics nor
the capacitance extraction. ``tools/nwell_junctions.py`` reads each drawn leaf's NWell
(leaving out the rings of M2's isolated wells, which their isolbox carries), takes the
mirror's well from the footprint of 20 of its units until it is drawn, and writes
``benches/nwell_junctions.inc``, the kit's ddnwpsub diode at each area and perimeter on a
source of its own. The power bench prints that current (``disabled_wells_na``), the
simulated supply current (``disabled_simulated_na``) and their sum, which the row holds.
At 125 C and 3.6 V the kit's model gives 2.6 nA for the core's 2650 um^2, 1.3 nA for the
start-up's 970 um^2, 1.9 nA for rtrim's 870 um^2 and 5.3 nA for the mirror's estimated
6670 um^2, 11.1 nA in all. At 27 C the model gives picoamperes.

So ff_hot at 125 C reads about 25 nA against 20 nA on the schematic leaves, and each
output 2.4 nA against 1 nA. The CI run of commit c1f6673 on the drawn leaves read 23.6 nA
(12.5 nA simulated and 11.1 nA of NWell) and 2.40 nA there, and 16.2 nA and 0.92 nA at tt
and 125 C. Three attempts, each run with the power and supply benches on the schematic
leaves:

1. As built, with the cascodes at the core's unit (2 x 48/4.8 um an output): 24.7 nA and
   2.40 nA at ff_hot, 125 C. Every other row holds.
2. Cascodes of 2 x 12/1.6 um an output, three quarters of the main devices' W/L: 18.0 nA
   and 0.74 nA, but the supply rejection at tt read 0.53 %/V at 10 kHz and 4.6 %/V at
   100 kHz, against 0.5 and 3 %/V.
3. Cascodes of 2 x 16/1.6 um, the main devices' W/L (about 0.95 nA an output): the
   rejection read 0.50 %/V and 4.2 %/V at ss_cold. At tt, 2 x 16/3.2 um read 0.50 and
   4.1 %/V, and 2 x 12/2.4 um 0.52 and 4.3 %/V.

The rejection follows the cascodes' gate area, not their W/L or length, and rises with
frequency from 1 kHz on, where the core's own PG ripple grows by 40%. Capacitors of up to
6 pF from PC to VDD or to the cascodes' sources, in place of the lost gate area, restored
the 100 kHz figure only in part and the 10 kHz figure not at all. So the narrow cascode
costs two rows that hold today. The design keeps attempt 1, and rows
``disabled_supply_current`` and ``disabled_output`` stand in ``signoff/pending`` with
their best figures. The leakage is the mirror's, which is drawn next, so the cascode and
the well are the place to look again.

Saturation margin and the switches
----------------------------------

The margin bench held every core and mirror device with distinct drain and source to
saturation, and the EN buffer's conducting devices, at Vds = 0, read -1.9 V. The bench now
keeps only the devices whose gate is on one of the analog gate lines (PG, PC, KICK, GN and
the mirror's filtered gate), which are every device that the bias path needs in
saturation.
