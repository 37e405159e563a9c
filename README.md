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
      │ sense ◄──────┼── PG PC             │                      │
      │ PWD, PWU     │ cap_cmim on PG      │                      │
      │              │ RTOP ──► rtrim ◄────┼── TRIM4..0, TC2..0   │
      │              │ RSENSE ◄─┘          │                      │
VSS ──┴──────────────┴─────────────────────┴──────────────────────┘
```

The core's M2 sits in an isolated p-well whose body is its source, which takes the slope
factor out of gm R and leaves the devices about -45 ppm/K of gm's slope at every process
corner; the resistor's slope is centred there and the TC trim follows each part's rppd.
The core's cascodes are self-biased: a string of rppd units carries each branch current
between the cascode gate line and the main gate line, 83 kohm on the PMOS side and 58 kohm
on the NMOS side, where the cascodes are wide and short to widen the saturation window. KICK is the
NMOS cascode gate line, so the start current injected there opens the NMOS cascodes and the
main devices at once, and M2 then pulls PG down with the core's own current. The start-up
also sinks a small current from PG, below its release threshold. A half-size PMOS copy of
the core current trips a latch, whose inverter pair makes PWD and PWU. PWD falls, PWU
rises, and every start path and the divider switch off, leaving no static current in the
start-up.

## Results

The core, rtrim and the start-up are drawn (see Layout below). Every figure of the tables
comes from the `signoff run signoff/rosterbias.toml` that `.ci/run` made on commit f820dc2
on a clean clone (its table is build/signoff/rosterbias/spec/table.md; the whole of
`.ci/run` took 22 minutes on 8 cores, and every configuration ended in SIGNOFF PASS). In
that run those three leaves are the netlists that Magic extracted from their layouts, with
wiring capacitance; the mirror and the routes between the blocks are schematic with
estimated wire loads. The Source column says which: "drawn leaves, mirror schematic" means
extracted core, rtrim and start-up with the schematic mirror, and signoff's own table marks
such a row "met on the schematic", because its bench holds a block with no layout. The
worst value over the corners tt (3.3 V, 27 C), ss_cold (ss, rppd bcs, 2.7 V, -40 C) and
ff_hot (ff, rppd wcs, 3.6 V, 125 C) is given. The datasheet, doc/datasheet.rst, lists every
figure with its corner, source and run, the model's parameters and the main curves.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Output error after a 1 us ramp, mid code, tt (function_tt) | 5% | 3.00% | tt | drawn leaves, mirror schematic |
| Output error after a 1 us ramp, mid code, untrimmed (function) | 40% | 4.4% | ff_hot | drawn leaves, mirror schematic |
| Output error at the code the production trim picks (iout_trimmed) | 3% | 1.00% | tt, trimmed at 27 C, 3.3 V | drawn leaves, mirror schematic |
| The same over 30 fixed mismatch seeds (iout_trimmed_mismatch) | 3% | 1.44% | tt, seed 16 | drawn leaves, mirror schematic |
| Output change over 2.7 to 3.6 V (line) | 2% | 0.11% | ff_hot | drawn leaves, mirror schematic |
| Output change for 0.3 V to VDD - 0.8 V at 2.7 V (compliance) | 1% | 0.0041% | ff_hot | drawn leaves, mirror schematic |
| Supply current less the four outputs (supply_current) | 35 uA | 9.7 uA | tt | drawn leaves, mirror schematic |
| Replica gm drift over -40 to 125 C at the trimmed code (gm_drift) | 10% | 4.0% | ff_hot | drawn leaves, mirror schematic |
| Core at 95% after the supply crosses 2.7 V, 1 us and 1 ms ramps (startup_time) | 20 us | 6.9 us | ss_cold, 125 C | drawn leaves, mirror schematic |
| Start current left after release, KICK and PG paths (startup_residual) | 10 nA | 0.22 nA | ff_hot, 125 C | drawn leaves, mirror schematic |
| Core ripple over the last 50 us of the 1 ms ramp run (release_stability) | 1% | 4e-6 % | ss_cold, 125 C | drawn leaves, mirror schematic |
| Output noise at 1 kHz, from .noise (noise_stretch, stretch) | 20 pA/rtHz | 15.3 pA/rtHz | ss_cold | drawn leaves, mirror schematic |
| gm drift, stretch goal (gm_drift_stretch) | 5% | 4.0% | ff_hot | drawn leaves, mirror schematic |
| Python model against transistors on output current (model_agreement) | 2% | 0.74% | ff_hot | model, fitted in the same run on the drawn leaves and the schematic mirror |

Each drawn leaf also has a configuration of its own, in which that leaf alone is extracted
and the other blocks are schematic. In the same CI run, core.toml gave startup_time 6.9 us
(ss_cold, 125 C), rtrim.toml iout_trimmed 1.00% (tt) and startup.toml startup_residual
0.22 nA (ff_hot, 125 C), each with zero DRC errors and an LVS match, and each ended in
SIGNOFF PASS.

Our own rows hold the cases found by reading the plan and the first circuit (see
doc/design_review.rst), from the same run:

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Core branch current that releases the start-up (release_threshold) | 0.1 to 1.85 uA | 0.385 to 1.296 uA | ss_cold and ff_hot, -40 C | drawn core and start-up |
| Compliance at code 31, 125 C, 2.7 V (compliance_trimmed_hot) | 1% | 0.0030% | tt | drawn leaves, mirror schematic |
| Line at codes 0 and 31 (line_code_ends) | 2% | 0.15% | ff_hot, code 31 | drawn leaves, mirror schematic |
| Least step between neighbouring codes, tt (trim_step_min) | at least 1.5% | 1.60% | tt | drawn leaves, mirror schematic |
| Greatest step between neighbouring codes, tt (trim_step_max) | 2.6% | 2.57% | tt | drawn leaves, mirror schematic |
| Least step at every corner (trim_monotonic) | at least 1% | 1.56% | ff_hot | drawn leaves, mirror schematic |
| IOUT0 at code 0 below code 16, tt (trim_span_down) | at least 25% | 25.1% | tt | drawn leaves, mirror schematic |
| IOUT0 at code 31 above code 16, tt (trim_span_up) | at least 30% | 40.3% | tt | drawn leaves, mirror schematic |
| Least Vds less vdss of any core or mirror device at the trimmed code, -40 and 125 C, 2.7 and 3.6 V (saturation_margin) | at least 50 mV | 59.7 mV, M1 | ss_cold, -40 C, 2.7 V | drawn leaves, mirror schematic |
| PWD falls a supply ramp (release_count) | at most 1 | 1 | every corner | drawn leaves, mirror schematic |

The six planted faults of the configuration were all caught in that run. One of them
turns off one main unit of IOUT0's mirror: row function_tt catches it, and the model
bench run on the faulty copy at tt fitted a mirror ratio of 1.001 against 2.000.

The runs outside CI, at the crossings of the ranges and with mismatch at ss_cold and
ff_hot, are recorded in doc/crossings.rst. The untrimmed mid-code output reaches 37.9%
above 10 uA at ff with rppd bcs, 125 C, against the 40% of row function, and with mismatch
the trimmed error was at most 1.58% (seed 11) at ss_cold and 1.63% (seed 10) at ff_hot.
`signoff/pending` is empty: every row of the specification is built and met.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 2.7 to 3.6 V |
| VSS | ground | substrate and ground |
| IOUT0..IOUT3 | output | 10 uA sourced into the next stage, compliance 0.3 V to VDD - 0.8 V |
| TRIM4..TRIM0 | input | static CMOS at VDD levels, TRIM4 is the MSB, code 16 is the mid code, a higher code gives more current |
| TC2..TC0 | input | static CMOS at VDD levels, TC2 is the MSB, code 4 is the mid code, a higher code gives gm a more positive slope over temperature |
| RSENSE | test | the core resistor's top (RTOP), no switch inside the macro, for the chip's analog test bus; 200 fF and test-bus leakage at most |

IOUT0 is the output that production test measures. The trim procedure is
`rosterbias/trim.py`: it reads IOUT0 at code 16 and inverts the current against code in
the resistance domain, with R(code) = R_base + (31 - code) R_lsb and an excess of a
seventh of a unit below code 16 (bit 4 is drawn as eight units in series with a seventh
of a unit more). The step, the excess and the current exponent come from the model fit at
tt: `tools/trim_design.py` runs the model bench at tt and writes them into
`rosterbias/trim_design.py` (R_lsb 1.339% of R(16), excess 0.385%, exponent -1.497).
The datasheet, doc/datasheet.rst, gives the production procedure and the integration
notes.

The design has no logic. The trim code arrives on static pins, so there is no RTL, no RTL
bench and no OpenROAD flow.

## Layout

Each drawn block is one short script in layout/ that places the kit's PCells, made through
the klayout module, and wires them with gdstk. `make gds` writes build/gds/BLOCK.gds.

| Block | Size | Matching | Wiring capacitance |
|---|---|---|---|
| core | 167.5 x 56.6 um | M2 M2 M1 M2 M2 with end dummies, cascodes likewise; M3 M4 M4 M3 halves with end dummies, cascodes likewise; both strings as unit strips with end dummies | 403 fF |
| rtrim | 175.1 x 54.8 um | 55 equal 2 x 3.25 um strips in one row with end dummies, base and bit 4 spread over the row, smaller bits at its middle; switches in a row beside it | 563 fF |
| startup | 100.7 x 22.1 um | the l = 10 um divider copies stacked on one gate poly, in one orientation | 113 fF |

![core](doc/layout_core.png)
![rtrim](doc/layout_rtrim.png)
![startup](doc/layout_startup.png)

`tools/rules.py` measures LU.b and the wide-metal spacing rules on each drawn block
(`make rules`, run in CI). On the current layouts the farthest N+ lies 9 um (startup) to
16 um (rtrim) from a substrate tie, against 20 um, and no wide-metal space is short.

## Layout of the repository

| Folder | Content |
|---|---|
| spice/ | one subcircuit a file: core, rtrim, startup, mirror, the routes between blocks, and the top rosterbias |
| benches/ | ngspice decks (ramp, dc, compliance, codes, startup, release, noise) and command benches (trim, gm, margin, model) |
| layout/ | one drawing script a drawn block, and the kit's PCells through the klayout module (kit.py) |
| rosterbias/ | the Python model, the trim procedure and its generated parameters, the bench runner and the measurement helpers |
| tools/ | gm/ID table generator, the rule script, the trim parameter generator, the model records, the datasheet and layout plots |
| tables/ | gm/ID tables of sg13_hv devices, generated by tools/gmid.py |
| signoff/ | the signoff configurations, the locked limits and the pending list |
| crossings/ | configurations for the runs outside CI (crossings, trim with mismatch at the corners) |
| tests/ | pytest tests and the planted faults |
| doc/ | datasheet, design review, design notes, crossing runs, plots |

## Commands

`make` runs the main job, the ramp and dc benches at tt, and prints their figures.
`make test` runs what CI runs: pytest, `make gds`, the rule script, and `signoff run` on
every configuration in signoff/. `make crossings` and `make trim-mismatch` run the records
outside CI. `make model-records` runs the model bench at the three corners and writes the
model's records under build/model (every code at every 5 C, the noise spectrum), and `make
plots` (or `make datasheet-plots`) adds the gm runs and redraws the datasheet's curves.
`make trim-design` rewrites the trim module's parameters from the model fit at tt. `make
tables` regenerates the gm/ID tables, and `python3 tools/plot_layout.py core rtrim
startup` redraws the layout pictures from build/gds.

## Tools

- ngspice 45 and the IHP SG13G2 kit under `PDK_ROOT`.
- `signoff`, the project's sign-off command. Its last line is the verdict, and only
  SIGNOFF PASS is signed off.
- Python 3.11 with the packages of requirements.txt (numpy, pytest, matplotlib, gdstk) and
  the klayout module, which signoff's KLayout DRC and the layout scripts use.
- Magic and Netgen, which signoff runs for extraction and LVS.

Every package that the specification names is served here.
