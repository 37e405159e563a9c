# Rosterbias

Rosterbias is a trimmed constant-gm bias macro for IHP SG13G2, made for an automotive
sensor-interface chip. It delivers four 10 uA outputs whose gm-setting current holds
from 2.7 to 3.6 V and from -40 to 125 C. A cascoded beta multiplier sets a current
whose gm is fixed by an rppd resistor, a 5-bit rppd segment trims that current at one
room-temperature insertion, and a cascoded PMOS mirror copies it 1:2 into the outputs.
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
      │              │ RTOP ──► rtrim ◄────┼── TRIM4..TRIM0 pins  │
VSS ──┴──────────────┴─────────────────────┴──────────────────────┘
```

The core's cascodes are self-biased: 80 kohm of rppd carries each branch current between
the cascode gate line and the main gate line. KICK is the NMOS cascode gate line, so the
start current injected there opens the NMOS cascodes and the main devices at once, and M2
then pulls PG down with the core's own current. The start-up also sinks a small current
from PG, below its release threshold. A half-size PMOS copy of the core current trips a
latch, whose inverter pair makes PWD and PWU. PWD falls, PWU rises, and every start path
and the divider switch off, leaving no static current in the start-up.

## Results

All figures are on the schematic (transistors, kit rppd and cap_cmim, estimated wire loads),
from the `signoff run signoff/rosterbias.toml` that `.ci/run` makes on this tree (its table is
build/signoff/rosterbias/spec/table.md). The worst value over the corners tt
(3.3 V, 27 C), ss_cold (ss, 2.7 V, -40 C) and ff_hot (ff, 3.6 V, 125 C) is given.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Output error after a 1 us ramp, mid code, tt (function_tt) | 5% | 0.81% | tt |
| Output error after a 1 us ramp, mid code, untrimmed (function) | 40% | 6.4% | ff_hot |
| Output error at the code the production trim picks (iout_trimmed) | 3% | 1.09% | ss_cold, trimmed at 27 C, 3.3 V |
| The same over 30 fixed mismatch seeds (iout_trimmed_mismatch) | 3% | 1.65% | tt, seed 21 |
| Output change over 2.7 to 3.6 V (line) | 2% | 0.086% | ff_hot |
| Output change for 0.3 V to VDD - 0.8 V at 2.7 V (compliance) | 1% | 0.0033% | ff_hot |
| Supply current less the four outputs (supply_current) | 35 uA | 9.9 uA | tt |
| Replica gm drift over -40 to 125 C at the trimmed code (gm_drift) | 10% | 4.0% | ff_hot |
| Core at 95% after the supply crosses 2.7 V, 1 us and 1 ms ramps (startup_time) | 20 us | 7.0 us | ss_cold, 125 C |
| Start current left after release, KICK and PG paths (startup_residual) | 10 nA | 0.22 nA | ff_hot, 125 C |
| Core ripple over the last 50 us of the 1 ms ramp run (release_stability) | 1% | under 1e-7 % | ss_cold, 125 C |
| Output noise at 1 kHz, from .noise (noise_stretch, stretch) | 20 pA/rtHz | 15.7 pA/rtHz | ss_cold |
| gm drift, stretch goal (gm_drift_stretch) | 5% | 4.0% | ff_hot |
| Python model against transistors (model_agreement) | 2% | not built | |

Our own rows hold three cases found by reading the plan (see doc/design_review.rst): the
core current that releases the start-up lies between 0.38 and 1.29 uA (limits 0.1 and
1.85 uA, release_threshold), compliance at code 31, 125 C and 2.7 V is 0.0020%
(compliance_trimmed_hot), and line at codes 0 and 31 is 0.15% (line_code_ends).

The start-up and residual rows must finally hold on the extracted layout, which is not drawn
yet. Every open item stands in `signoff/pending`, and today's verdict is SIGNOFF OPEN.

![Start-up at tt](doc/startup_tt.png)

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 2.7 to 3.6 V |
| VSS | ground | substrate and ground |
| IOUT0..IOUT3 | output | 10 uA sourced into the next stage, compliance 0.3 V to VDD - 0.8 V |
| TRIM4..TRIM0 | input | static CMOS at VDD levels, TRIM4 is the MSB, code 16 is the mid code, a higher code gives more current |

IOUT0 is the output that production test measures. The trim procedure is
`rosterbias/trim.py`: it reads IOUT0 at code 16 and inverts the current against code in
the resistance domain, with R(code) = R_base + (31 - code) R_lsb, R_lsb = 1.525% of
R(16) and a current exponent of -1.49.

## Layout of the repository

| Folder | Content |
|---|---|
| spice/ | one subcircuit a file: core, rtrim, startup, mirror, and the top rosterbias |
| benches/ | ngspice decks (ramp, dc, compliance, startup, release, noise) and command benches (trim, gm) |
| rosterbias/ | the trim procedure, the bench runner and the measurement helpers |
| tools/ | gm/ID table generator and the start-up plot |
| tables/ | gm/ID tables of sg13_hv devices, generated by tools/gmid.py |
| signoff/ | the signoff configuration, the locked limits and the pending list |
| tests/ | pytest tests and the planted faults |
| doc/ | design review, design notes, plots |

## Commands

`make` runs the main job, the ramp and dc benches at tt, and prints their figures.
`make test` runs what CI runs: pytest, then `signoff run signoff/rosterbias.toml`.
`make tables` regenerates the gm/ID tables and `make plots` the start-up plot.

## Tools

- ngspice 45 and the IHP SG13G2 kit under `PDK_ROOT`.
- `signoff`, the project's sign-off command. Its last line is the verdict, and only
  SIGNOFF PASS is signed off. Today's verdict is SIGNOFF OPEN: every failing item is on the
  pending list.
- Python 3.11 with the packages of requirements.txt (numpy, pytest, matplotlib).

Every package that the specification names is served here.
