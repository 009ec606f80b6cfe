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

RESULTS_TABLE

## Using the design

| pin | function |
|---|---|
| vdd, vss | 3.0 to 3.6 V supply |
| inp, inn | bridge inputs, common mode near vdd/2 |
| outp, outn | differential outputs, common mode vdd/2, 5 pF each |
| ck1, ck2 | 20 kHz two-phase chopper clock: ck1 high selects phase 1, ck2 high phase 2, both low hold the phase |
| en | high enables; low draws under 1 µA |
| g3 g2 g1 g0 | gain code, gain = 1 + 2Rf/Rc: 0000 gives 20, 0001 50, 0010 100, 0100 200, 1000 30, others the sum of the branch weights |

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
