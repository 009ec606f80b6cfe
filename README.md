# Akarel

Akarel is a chopper-stabilized current-feedback instrumentation amplifier on
IHP SG13G2. It reads an on-die piezoresistive stress bridge on an AI
accelerator die, so that package warpage can be watched while the compute array
switches beside it. Both transconductors are recycling folded cascodes (RFC):
their folding devices are current mirrors that recycle the input pair's current,
so the folding current adds gm instead of being wasted. It runs from 3.0 to
3.6 V, -20 to 105 °C, with a gain of 20 to 320 set by a 4-bit code.

```
 bridge ─► CH1 ─► Gm1 (RFC) ──┐                      ┌──────────► outp ─┐
                              ├─► CH3 ─► cascodes, ──┤ Monticelli        │
 fbp/fbn ─► CH2 ─► Gm2 (RFC) ─┘   CH4 at the sinks   │ class-AB, cascode ├─ 5 pF each
    ▲                                                └──────────► outn ─┘
    └──────── gain network: 2 x 200 kΩ, Rc(code), cm tap ◄────────┘
                                   │ cm
 bias (constant gm, start-up) ─► tails, cascodes, class-AB, CMFB ◄── cm, vdd/2
 clock driver: ck1, ck2 ─► p1, p1b, p2, p2b (CH1, CH2), q, qb (CH3, CH4)
```

## Results

All figures below come from the schematic (no layout is drawn yet), from the
whole sign-off run that `.ci/run` made in a fresh clone on 2026-12-22, at tt
(3.3 V, 27 °C), ss_cold (ss, 3.0 V, -20 °C, wcs passives) and ff_hot (ff,
3.6 V, 105 °C, bcs passives). Each cell names the bench that made it; "worst"
is the worst over the corners and mismatch samples that the row runs.

| row | limit | tt | worst (where) | bench | state |
|---|---|---|---|---|---|
| input noise at 20 kHz, gain 100, estimate from .noise | ≤ 60 nV/rtHz | 33.6 | 36.3 (ff_hot) | noise | met |
| residual offset, 10 samples | ≤ 30 µV | 0.4 to 3.8 | 3.8 (tt sample 8) | offset | met |
| gain error at code 100, 8 samples a corner | ±1.5 % | -0.26 to +0.20 | -0.60 (ff_hot sample 3) | gain | met |
| supply rejection, 1 kHz, 10 samples | ≥ 80 dB | 126 to 166 | 126 (tt sample 7) | psrr | met |
| phase margin at gain 20 | ≥ 55° | 73.7 | 67.7 (ff_hot) | loop | met |
| supply current | ≤ 120 µA | 88.3 | tt only | current | met |
| supply rejection at 10 MHz (stretch) | ≥ 40 dB | 68.1 | 65.8 (ss_cold) | psrr_hf | met |
| model noise against transistors | ±1.5 dB | none | | model | not built, pending |
| 5 mV step at gain 100, tt | 475 to 525 mV | 500.0 | tt only | step | met |
| 5 mV step at gain 100, every corner | 475 to 525 mV | 500.0 | 498.4 (ff_hot) | step | met |
| common-mode loop margin, codes 0000 and 1111 | ≥ 45° | 62.8 | 55.1 (ff_hot) | cmfb | met |
| start-up time after the supply ramp | ≤ 100 µs | 4.0 | 5.2 (ff_hot, 1 µs ramp) | startup | met |
| supply current after start-up | ≥ 30 µA | 87.2 | 66.2 (ss_cold) | startup | met |

Rows of the project, each guarding a finding of the design review
(`doc/design_review.rst`):

| row | limit | tt | worst (where) | bench | state |
|---|---|---|---|---|---|
| full-scale gain error, codes 0100 and 1111, 10 samples | ±1.5 % | ss_cold only | -0.40 (ss_cold sample 4) | full_scale | met |
| output excursion with the clock stopped 1 ms | ≤ 100 mV | 12.4 | 17.0 (ff_hot) | clock_stop | met |
| 5 mV step 150 µs after the clock restarts | 475 to 525 mV | 491.7 | 489.6 (ss_cold) | clock_stop | met |
| supply current with en low | ≤ 1 µA | 0.21 | 0.24 (ff_hot) | enable | met |
| gain change after en rises again | ±1 % | 0.000 | 0.000 | enable | met |
| output common mode after start-up | ±50 mV | 9.9 | 14.5 (ff_hot) | startup | met |
| gain over all 16 codes, network alone | ±0.1 % | 0.024 | -0.038 (ss_cold) | gain_network | met |
| p1/p2 dead time, both directions | 50 to 150 ns | 88.4 | 76.1 (ff_hot) | clock_driver | met |
| q duty error with 1 µs clock gaps | ±10 ns | -0.2 | -0.4 (ss_cold) | clock_driver | met |
| unchopped offset, static phases, 10 samples | ±10 µV | -2.6 to 3.7 | tt only | offset_phases | met |
| Gm1/Gm2 of the input stage, 10 samples | ±1 % | -0.46 to 0.28 | tt only | gm_ratio | met |

The whole run took 34 minutes of wall time on eight cores (257 CPU minutes).
The planted fault that removes the bias start-up
(`tests/faults/no_startup.patch`) is run by every sign-off against
`startup_current`. Items not yet built (the model, the input-stage layout and
the two faults that depend on them) are listed in `signoff/pending`.


## Using the design

The pins, operation and main curves are in the datasheet (`doc/datasheet.rst`).

The circuits are hand-written SPICE in `circuit/`, one block a file, with
`circuit/akarel_cfia.sp` as the top level. The testbenches are plain ngspice
decks in `bench/`, and `akarel/` holds the Python that turns their records into
figures. `doc/` has the datasheet, the design review table and the design notes.

## Running it

The project needs `signoff` (the sign-off command), ngspice 45 with the IHP
SG13G2 kit under `PDK_ROOT`, GNU make, and Python 3 with venv. The Python
packages (numpy, matplotlib, pytest) are installed by `make` into
`build/venv`. scipy will join them with the behavioural model.

| command | what it does |
|---|---|
| `make` | sets up the Python packages, runs the tests, then `signoff run signoff/akarel.toml` |
| `make test` | runs the pytest cases of the measurement code |
| `make plots` | redraws the datasheet plots from the last sign-off run |
| `signoff sim signoff/akarel.toml BENCH --corner tt` | one bench at one corner while designing |

Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failing item is on the pending list (`signoff/pending`), which CI prints.
