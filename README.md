# Rosterbias

Rosterbias is a trimmed constant-gm bias macro for IHP SG13G2, made for an automotive
sensor-interface chip. It delivers four 10 uA outputs whose gm-setting current holds
from 2.7 to 3.6 V and from -40 to 125 C. A cascoded beta multiplier sets a current
whose gm is fixed by an rppd resistor, a 5-bit rppd segment trims that current and a
3-bit temperature-coefficient (TC) trim sets the resistor's slope over temperature, both
picked at production test from a room and a hot insertion, and a cascoded PMOS mirror
copies the current 1:2 into the outputs.
An adjustable current-mode start-up, after the cascode Wilson start-up of the thesis
"Adjustable Current Mode Startup Circuit" (chapter 4), kicks both core loops and then
switches itself off. Every device is sg13_hv MOS, rppd or cap_cmim.

```
VDD ──┬──────────────┬─────────────────────┬──────────────────────┐
      │ startup      │ core                │ mirror               │
      │ divider      │ M1 (1) M2 (4)       │ 4 x cascoded PMOS,   │
      │ Wilson ──────┼─► KICK    PG ───────┼─► 2 units each ──────┼─► IOUT0..IOUT3
      │ sink ────────┼─► PG      PC ───────┼─►                    │
      │ sense ◄──────┼── PG PC             │ gates behind 83 kohm │
      │ PWD, PWU     │ cap_cmim on PG      │                      │
      │              │ RTOP ──► rtrim ◄────┼── TRIM4..0, TC2..0   │
      │              │ RSENSE ◄─┘          │                      │
      │ EN ◄─────────┼── EN ◄──────────────┼───────────────────── EN
VSS ──┴──────────────┴─────────────────────┴──────────────────────┘
```

The core's M2 sits in an isolated p-well whose body is its source. That takes the slope
factor out of gm R and leaves the devices about -45 ppm/K of gm's slope at every process
corner. The well's NWell ring and nBuLay sit on the same node, so no junction couples the
supply into the resistor. The resistor's slope is centred there, and the TC trim follows each part's rppd.
The core's cascodes are self-biased: a string of rppd units carries each branch current
between the cascode gate line and the main gate line, 83 kohm on the PMOS side and 58
kohm on the NMOS side, where the cascodes are wide and short to widen the saturation
window. KICK is the NMOS cascode gate line, so the start current injected there opens the
NMOS cascodes and the main devices at once, and M2 then pulls PG down with the core's own current. The start-up
also sinks a small current from PG, below its release threshold. A half-size PMOS copy of
the core current trips a latch, whose inverter pair makes PWD and PWU. PWD falls, PWU
rises, and every start path and the divider switch off, leaving no static current in the
start-up.

EN low powers the macro down: the core pulls PG to VDD and KICK to VSS through about
50 kohm each, the start-up resets its latch and holds itself armed with the divider open,
and every output stops. EN high wakes it through the same start-up as a supply ramp. The
mirror's main gates sit behind 83 kohm of rppd, so that the core's overshoot at the
start-up's release does not reach the outputs.

## Results

The core, rtrim and the start-up are drawn (see Layout below). Every figure of the tables
comes from the `signoff run signoff/rosterbias.toml` that `.ci/run` made on commit c1f6673
on a clean clone (its table is build/signoff/rosterbias/spec/table.md). All 454 tests and
the rule script passed, core, rtrim and startup ended in SIGNOFF PASS, and rosterbias
ended in SIGNOFF OPEN, because two power-down rows stand in `signoff/pending` (below). The
whole of `.ci/run` took 1540 s (26 minutes) on 8 cores with an empty HOME and only
/usr/local/bin, /usr/bin and /bin on the PATH, the virtual environment included: 943 s of
rows and 471 s of planted faults. In
that run those three leaves are the netlists that Magic extracted from their layouts, with
wiring capacitance; the mirror and the routes between the blocks are schematic with
estimated wire loads, and the isolated wells' junctions come from the kit's isolbox model.
The Source column says which: "drawn leaves, mirror schematic" means extracted core, rtrim
and start-up with the schematic mirror, and signoff's own table marks such a row "met on
the schematic", because its bench holds a block with no layout. The worst value over the
corners tt (3.3 V, 27 C), ss_cold (ss, rppd bcs, 2.7 V, -40 C) and ff_hot (ff, rppd wcs,
3.6 V, 125 C) is given. The datasheet, doc/datasheet.rst, lists every figure with its
corner, source and run, the model's parameters and the main curves.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Output error after a 1 us ramp, mid code, tt (function_tt) | 5% | 2.17% | tt | drawn leaves, mirror schematic |
| Output error after a 1 us ramp, mid code, untrimmed (function) | 40% | 11.8% | ff_hot | drawn leaves, mirror schematic |
| Output error at the codes the production trim picks (iout_trimmed) | 3% | 0.51% | ss_cold, codes 9 and 4, trimmed at 27 C, 3.3 V | drawn leaves, mirror schematic |
| The same over 30 fixed mismatch seeds (iout_trimmed_mismatch) | 3% | 1.27% | tt, seed 15 | drawn leaves, mirror schematic |
| Output change over 2.7 to 3.6 V, mid code (line) | 2% | 0.10% | ff_hot | drawn leaves, mirror schematic |
| Output change for 0.3 V to VDD - 0.8 V at 2.7 V, mid code (compliance) | 1% | 0.0035% | ff_hot | drawn leaves, mirror schematic |
| Supply current less the four outputs (supply_current) | 35 uA | 9.8 uA | tt | drawn leaves, mirror schematic |
| Replica gm drift over -40 to 125 C at the picked codes (gm_drift) | 10% | 0.55% | ff_hot | drawn leaves, mirror schematic |
| Core at 95% after the supply crosses 2.7 V, 1 us and 1 ms ramps (startup_time) | 20 us | 7.6 us | ss_cold, 125 C | drawn leaves, mirror schematic |
| Start current left after release, KICK and PG paths (startup_residual) | 10 nA | 0.22 nA | ff_hot, 125 C | drawn leaves, mirror schematic |
| Core ripple over the last 50 us of the 1 ms ramp run (release_stability) | 1% | 4e-6 % | ss_cold, 125 C | drawn leaves, mirror schematic |
| Output noise at 1 kHz, from .noise (noise_stretch, stretch) | 20 pA/rtHz | 15.2 pA/rtHz | ff_hot, mid code (16 and 4) | drawn leaves, mirror schematic |
| gm drift, stretch goal (gm_drift_stretch) | 5% | 0.55% | ff_hot | drawn leaves, mirror schematic |
| Python model against transistors on output current (model_agreement) | 2% | 0.55% | ff_hot | model, fitted in the same run on the drawn leaves and the schematic mirror |

Each drawn leaf also has a configuration of its own, in which that leaf alone is extracted
and the other blocks are schematic. In the same CI run, core.toml, rtrim.toml and
startup.toml each ended in SIGNOFF PASS with zero DRC errors and an LVS match (figures in
the datasheet).

Our own rows hold the cases found by reading the plan and the first circuit (see
doc/design_review.rst), from the same run:

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Core branch current that releases the start-up (release_threshold) | 0.1 to 1.85 uA | 0.386 to 1.289 uA | ss_cold and ff_hot, -40 C | drawn core and start-up |
| Compliance at code 31, 125 C, 2.7 V (compliance_trimmed_hot) | 1% | 0.0044% | ss_cold | drawn leaves, mirror schematic |
| Line at codes 0 and 31 (line_code_ends) | 2% | 0.15% | ff_hot, code 31 | drawn leaves, mirror schematic |
| Least step between neighbouring codes, tt (trim_step_min) | at least 1.5% | 1.63% | tt | drawn leaves, mirror schematic |
| Greatest step between neighbouring codes, tt (trim_step_max) | 2.6% | 2.56% | tt | drawn leaves, mirror schematic |
| Least step at every corner (trim_monotonic) | at least 1% | 1.61% | ff_hot | drawn leaves, mirror schematic |
| IOUT0 at code 0 below code 16, tt (trim_span_down) | at least 25% | 25.2% | tt | drawn leaves, mirror schematic |
| IOUT0 at code 31 above code 16, tt (trim_span_up) | at least 30% | 39.4% | tt | drawn leaves, mirror schematic |
| Least Vds less vdss of any core or mirror device at the picked codes, -40 and 125 C, 2.7 and 3.6 V (saturation_margin) | at least 50 mV | 72.3 mV, M4 | ss_cold, -40 C, 2.7 V | drawn leaves, mirror schematic |
| PWD falls a supply ramp (release_count) | at most 1 | 1 | every corner | drawn leaves, mirror schematic |
| IOUT0's supply rejection at 10 kHz, picked and mid codes (supply_rejection_10k) | 0.5 %/V | 0.20 %/V | ff_hot | drawn leaves, mirror schematic |
| The same at 100 kHz (supply_rejection_100k) | 3 %/V | 1.63 %/V | ss_cold | drawn leaves, mirror schematic |
| Move of IOUT0 for a 100 mV supply step with 1 us edges (supply_step) | 0.5% | 0.22% | ss_cold | drawn leaves, mirror schematic |
| Settling of IOUT0 to 0.1% after each edge of that step (supply_step_settle) | 10 us | 2.76 us | ff_hot | drawn leaves, mirror schematic |

The TC trim's rows, from the same run:

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Replica gm against 27 C over -40 to 125 C at the picked codes (gm_tc_trimmed) | 1.5% | 0.55% | ff_hot, codes 24 and 5 | drawn leaves, mirror schematic |
| The same at forced value codes 0 and 31 (gm_tc_value_ends) | 1.5% | 0.78% | ss_cold, code 31 | drawn leaves, mirror schematic |
| Fall of R's slope from TC code 4 to 7 (tc_range_up) | at least 120 ppm/K | 123.5 ppm/K | ff_hot | drawn rtrim |
| Rise of R's slope from TC code 4 to 0 (tc_range_down) | at least 120 ppm/K | 160.6 ppm/K | ff_hot | drawn rtrim |
| Least step of R's slope between TC codes (tc_monotonic) | at least 20 ppm/K | 39.7 ppm/K | ff_hot | drawn rtrim |
| Greatest step of R's slope, tt (tc_step_max) | 45 ppm/K | 43.2 ppm/K | tt | drawn rtrim |
| 27 C resistance over the TC codes against TC code 4, tt (tc_swap_low, tc_swap_high) | -0.78% to +0.40% | -0.002% to +0.002% | tt | drawn rtrim |
| Change of R's slope between value codes 0 and 31 (value_slope_shift) | 15 ppm/K | 11.8 ppm/K | ss_cold | drawn rtrim |
| Output error at forced TC codes 0 and 7 (iout_trimmed_tc_ends) | 3% | 1.29% | ff_hot, TC 0 | drawn leaves, mirror schematic |
| Value steps, spans and monotonic at TC codes 0 and 7 (trim_*_tc_ends) | as the rows above | 1.63% to 2.56%, 25.19% and 39.45% at tt; 1.57% least step | tt; ff_hot, TC 0 | drawn leaves, mirror schematic |
| Saturation margin at forced TC codes 0 and 7 (saturation_margin_tc_ends) | at least 50 mV | 63.0 mV | ff_hot, TC 7 | drawn leaves, mirror schematic |

The power-down mode's rows, from the same run (EN low for 100 us with the supply held,
then high; EN low pulses; EN rising halfway up a supply ramp):

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Supply current with EN low, simulated plus the computed NWell junctions (disabled_supply_current) | 20 nA | 23.6 nA (12.5 simulated, 11.1 NWell), missed, in `signoff/pending` | ff_hot, 125 C; 16.2 nA at tt, 125 C | drawn leaves, mirror schematic |
| Each output with EN low (disabled_output) | 1 nA | 2.40 nA, missed, in `signoff/pending` | ff_hot, 125 C; 0.92 nA at tt, 125 C | drawn leaves, mirror schematic |
| Every output under 1% after EN falls (entry_time) | 10 us | 1.16 us | ff_hot, 125 C | drawn leaves, mirror schematic |
| Highest output after EN falls (entry_overshoot) | 120% | 101.0% | ff_hot, -40 C | drawn leaves, mirror schematic |
| Core at 95% after EN rises, supply held (wake_time) | 20 us | 8.1 us | ss_cold, 125 C | drawn leaves, mirror schematic |
| Highest output after the wake (wake_overshoot) | 120% | 104.4% | ff_hot, -40 C | drawn leaves, mirror schematic |
| PWD falls from the entry to the end of the wake (wake_releases) | exactly 1 | 1 | every case | drawn leaves, mirror schematic |
| Core at 95% after EN rises on a 100 us supply ramp, from the supply's crossing of 2.7 V (wake_time_ramp, wake_overshoot_ramp, release_count_ramp) | 20 us, 120%, exactly 1 | 0 us (at 95% before the crossing), 100%, 1 | every corner | drawn leaves, mirror schematic |
| Core at 95% after EN low pulses of 100 ns, 1 us and 10 us, TRIM0 rising in the last (pulse_wake_time) | 20 us | 7.2 us | ss_cold | drawn leaves, mirror schematic |
| Highest output over each pulse and the 30 us after it (pulse_overshoot) | 120% | 100.6% | ff_hot | drawn leaves, mirror schematic |
| PWD falls after one pulse (pulse_releases) | at most 1 | 1 | every corner | drawn leaves, mirror schematic |

PG reaches 0.1 V under the supply 1.6 to 1.9 us after EN falls (`pg_pullup_us` of the
power bench), the time that a pulse needs to stop the core. The two leakage rows miss at
125 C only, and most at ff: the mirror's cascode drains, 96 um of PMOS drain an output at
the full supply in power-down, leak 9.6 nA there in the kit's junction model. Narrower
cascodes met both rows but cost the supply rejection rows; the three recorded attempts
are in doc/notes.rst, "Leakage in power-down".

The eight planted faults of the configuration were all caught in that run: the trim
module's doubled value step, inverted value sign and doubled TC step, rtrim's swapped
value bits, the start-up's cut path (caught twice), one mirror unit off, and the start-up
latch's reset by EN left out (caught by wake_time).

The runs outside CI, at the crossings of the ranges and with mismatch at ss_cold and
ff_hot, are recorded in doc/crossings.rst. The untrimmed mid-code output reaches 55.5%
above 10 uA at ss with rppd bcs, 125 C, and 44.4% at ff with rppd bcs, 125 C, which miss
the 40% of row function; every other crossing figure met its row. With mismatch the
trimmed error was at most 1.45% (seed 23) at ss_cold and 1.43% (seed 3) at ff_hot.
Three recorded attempts on that row (the mid code one step lower, the mid code at the 5%
edge of row function_tt, and a core unit at weaker inversion) read at best 51.1% with the
value trim kept and 44.4% with a unit that breaks it. The rise of the current from 27 to
125 C that holds gm (1.34 times), rppd bcs (1.14) and slow MOS (1.04) stack past the 1.47
that function_tt leaves, so the row is out of reach on this architecture and stands in
`signoff/pending` as unmet, with the analysis in doc/crossings.rst. `signoff/pending`
also lists the two power-down leakage rows above and the parts not built yet: the drawn
mirror, and the drawn top with its pins and abstract. `make test` prints the list first.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 2.7 to 3.6 V |
| VSS | ground | substrate and ground |
| IOUT0..IOUT3 | output | 10 uA sourced into the next stage, compliance 0.3 V to VDD - 0.8 V |
| TRIM4..TRIM0 | input | static CMOS at VDD levels, TRIM4 is the MSB, code 16 is the mid code, a higher code gives more current |
| TC2..TC0 | input | static CMOS at VDD levels, TC2 is the MSB, code 4 is the mid code, a higher code gives gm a more positive slope over temperature |
| RSENSE | test | the core resistor's top (RTOP), no switch inside the macro, for the chip's analog test bus; 200 fF and test-bus leakage at most |
| EN | input | static CMOS at VDD levels, 1 runs the macro, 0 powers it down; the trim pins keep their meaning in both states |

IOUT0 and RSENSE are what production test measures. The trim procedure is
`rosterbias/trim.py`. At 27 C it reads IOUT0 at value code 16 at each of the eight TC
codes and V(RSENSE) at TC code 4; at 125 C it reads both again at codes 16 and 4. The
change of V(RSENSE) / IOUT0 between the insertions is the resistor's own slope, so the
mirror ratio and the devices' slope drop out. The module picks the TC code that brings
that slope to the design centre, then the value code from the 27 C reading at that TC
code, inverting the current against code in the resistance domain, and repeats both
until neither moves. The value step, the excess below code 16, the current exponent, the
TC step and the centre come from the model fit at tt: `tools/trim_design.py` writes them
into `rosterbias/trim_design.py` (R_lsb 1.270% of R(16), excess 0.364%, exponent -1.566,
TC step 44.2 ppm/K, centre -32.1 ppm/K from 27 to 125 C). The datasheet,
doc/datasheet.rst, gives the production procedure and the integration notes.

The design has no logic. The trim code arrives on static pins, so there is no RTL, no RTL
bench and no OpenROAD flow.

## Layout

Each drawn block is one short script in layout/ that places the kit's PCells, made through
the klayout module, and wires them with gdstk. `make gds` writes build/gds/BLOCK.gds.

| Block | Size | Matching | Wiring capacitance |
|---|---|---|---|
| core | 167.2 x 64.8 um | M2 M2 M1 M2 M2 with end dummies, each M2 pair in an isolated p-well (nBuLay in an NWell ring, all tied to RTOP with the body tap) and M1 on the substrate between them; cascodes likewise; M3 M4 M4 M3 halves with end dummies, cascodes likewise; both strings as unit strips with end dummies, each running on into the five units of its power-down pull; the EN buffer and the two power-down switches between the NMOS and PMOS rows | 448 fF |
| rtrim | 247.3 x 70.8 um | TC array: columns of eight short strips interdigitated with the long strips so that bits 1 and 2 centre on the array's middle and bit 0's two paths sit either side of it, end dummies of each kind; value array: bit 4 over the whole array, smaller bits at its middle, end dummies; switches in a row under both | 894 fF |
| startup | 135.3 x 25.1 um | the l = 10 um divider copies stacked on one gate poly, in one orientation; the EN buffer, the SENSE reset and the other power-down switches in the two device rows | 171 fF |

![core](doc/layout_core.png)
![rtrim](doc/layout_rtrim.png)
![startup](doc/layout_startup.png)

`tools/rules.py` measures LU.b and the wide-metal spacing rules on each drawn block
(`make rules`, run in CI). On the current layouts the farthest N+ lies 9 um (startup),
10.2 um (core) and 16 um (rtrim) from a substrate tie, against 20 um, and no wide-metal
space is short.

## Layout of the repository

| Folder | Content |
|---|---|
| spice/ | one subcircuit a file: core, rtrim (typed out by tools/rtrim_units.py), startup, mirror, the routes between blocks with the isolated wells' junctions, and the top rosterbias |
| benches/ | ngspice decks (ramp, dc, compliance, codes, startup, release, noise, tc, power, en_pulse, en_ramp) and command benches (trim, gm, margin, model, supply), with their includes (the blocks as wired in the top, the pins, the next stages, the running state, and the NWell junctions that tools/nwell_junctions.py writes from the drawn leaves) |
| layout/ | one drawing script a drawn block, and the kit's PCells through the klayout module (kit.py) |
| rosterbias/ | the Python model, the trim procedure and its generated parameters, the bench runner and the measurement helpers |
| tools/ | gm/ID table generator, the devices' slope analysis, rtrim's design tool, the rule script, the trim parameter generator, the NWell junction generator, the model records, the datasheet and layout plots |
| tables/ | gm/ID tables of sg13_hv devices, generated by tools/gmid.py |
| signoff/ | the signoff configurations, the locked limits and the pending list |
| crossings/ | configurations for the runs outside CI (crossings, trim with mismatch at the corners) |
| tests/ | pytest tests and the planted faults |
| doc/ | datasheet, design review, design notes, crossing runs, plots |

## Commands

`make` runs the main job: it draws the layouts, runs the ramp and dc benches at tt on
them, and prints their figures. `make test` runs what CI runs: pytest, `make gds`, the rule
script, and `signoff run` on every configuration in signoff/. Both first make a virtual
environment under build/venv with the packages of requirements.txt when it is missing, and
put it first on the PATH, so the benches that signoff starts as python3 run in it too. `make crossings` and `make trim-mismatch` run the records
outside CI. `make model-records` runs the model bench at the three corners and writes the
model's records under build/model (every code at every 5 C, the noise spectrum), and `make
plots` (or `make datasheet-plots`) adds the gm runs and redraws the datasheet's curves.
`make trim-design` rewrites the trim module's parameters from the model fit at tt, and
`make rtrim-netlist` types out spice/rtrim.sp from `tools/rtrim_units.py`, whose other
commands print the strips' and the whole resistor's figures. `make tables` regenerates
the gm/ID tables, `python3 tools/device_slope.py` prints the devices' share of gm's
temperature slope for candidate core units, and `python3 tools/plot_layout.py core rtrim
startup` redraws the layout pictures from build/gds, `python3 tools/plot_supply.py
--runs RUN` the supply rejection and step curves from a run's supply bench folders, and
`python3 tools/plot_power.py --runs RUN` the entry and wake curves from a run's power
bench folders. `make nwell-junctions` writes benches/nwell_junctions.inc from the drawn
leaves again after a layout change, and a test fails while it is out of date.

## Tools

- ngspice 45 and the IHP SG13G2 kit under `PDK_ROOT`.
- `signoff`, the project's sign-off command. Its last line is the verdict, and only
  SIGNOFF PASS is signed off.
- Python 3 with its venv module (Debian's python3-venv) and make. The Makefile installs
  the packages of requirements.txt (numpy, pytest, matplotlib, gdstk and the klayout
  module, which the layout scripts use) into build/venv itself.
- Magic and Netgen, which signoff runs for extraction and LVS.

Every package that the specification names is served here.
