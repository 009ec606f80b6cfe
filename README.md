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

The two-channel version (`akarel_dual`) holds two channels (`akarel_channel`),
each of which adds a bridge-offset DAC and a third transconductor to the same
blocks and takes its chopper phases from an outside clock driver:

```
 vdd ─ en ─ Rtop ─┬─ 31 units ─┬─ Rbottom ─ en ─ vss       one rppd string, 4 µA
                  │ taps 31..1  │ tap 0 = vref
                  └─► 5-level NMOS tree (d4..d0) ─► sign cross (d5) ─► vdac, vref
 vdac, vref ─► CH5 (p1, p2) ─► Gm3 pair, PMOS loads ─► CH6 (q, qb) ─► foldp, foldn
```

One clock driver chops both channels in step, one en enables both, and each
channel keeps its own bias core and start-up:

```
                     ┌─► channel a: inpa, inna ─► outpa, outna   ga3..ga0, da5..da0
 ck1, ck2, en ─► clock driver ─► p1, p1b, p2, p2b, q, qb ─┤
                     └─► channel b: inpb, innb ─► outpb, outnb   gb3..gb0, db5..db0
 vdd ─ one supply for both channels (and, on the die, both bridges)
```

## Results

The figures below come from the whole sign-off run that `.ci/run` made in a
fresh clone on 2026-12-24 (commit dd6a621), which ended in SIGNOFF PASS in all
six configurations, at tt (3.3 V, 27 °C), ss_cold (ss,
3.0 V, -20 °C, wcs passives) and ff_hot (ff, 3.6 V, 105 °C, bcs passives).
Rows marked "extracted" simulate the whole amplifier with the input stage, the
gain network and the output stage extracted from their layouts (Magic,
capacitance only, parallel fingers merged and shorted dummies dropped) and the
bias, CMFB and clock driver from their schematics. Rows marked "schematic" run
a block bench on its schematic alone. Each row names its bench; "worst" is the
worst over the corners and mismatch samples that the row runs.

The input and output stages' substrate-tie bands (Design notes, N+ active
areas over 20 µm from a substrate tie) were drawn after that run. The CI run
of e84fb51, with them, passed in all six configurations on 2026-12-25. Its
worst figures for the rows without mismatch are within one unit of the last
digit shown below (the common-mode loop margin reads 57.7° at ff_hot). Magic
now lists the input stage's devices in another order, so each mismatch sample
falls on other devices, and the sampled rows read (extracted): residual offset 0.44 to
4.08 µV (tt sample 4 worst); gain error at tt -0.45 to +0.34 %, worst -0.52 %
(ss_cold sample 7); supply rejection at 1 kHz 131.2 to 157.6 dB; full-scale
gain error at tt -0.43 to +0.22 %, worst -0.52 % (ss_cold sample 7); unchopped
offset -2.31 to 3.78 µV; Gm1/Gm2 -0.27 to +0.43 %; the channel's residual
offset 1.17 to 3.94 µV.

| row | limit | tt | worst (where) | bench | netlist | state |
|---|---|---|---|---|---|---|
| input noise at 20 kHz, gain 100, estimate from .noise | ≤ 60 nV/rtHz | 33.6 | 36.3 (ff_hot) | noise | extracted | met |
| residual offset, 10 samples | ≤ 30 µV | 0.46 to 3.63 | 3.63 (tt sample 4) | offset | extracted | met |
| gain error at code 100, 8 samples a corner | ±1.5 % | -0.64 to +0.30 | -0.74 (ss_cold sample 6) | gain | extracted | met |
| supply rejection, 1 kHz, 10 samples | ≥ 80 dB | 125.6 to 159.5 | 125.6 (tt sample 9) | psrr | extracted | met |
| phase margin at gain 20 | ≥ 55° | 72.8 | 69.8 (ff_hot) | loop | extracted | met |
| supply current | ≤ 120 µA | 86.5 | tt only | current | extracted | met |
| supply rejection at 10 MHz (stretch), no mismatch | ≥ 40 dB | 49.7 | 46.3 (ss_cold) | psrr_hf | extracted | met without mismatch. With mismatch, samples fall below 40 dB |
| model noise against transistors | ±1.5 dB | -0.01 | -0.02 (ss_cold) | model | model, extracted | met |
| 5 mV step at gain 100, tt | 475 to 525 mV | 499.9 | tt only | step | extracted | met |
| 5 mV step at gain 100, every corner | 475 to 525 mV | 499.9 | 499.8 (ss_cold) | step | extracted | met |
| common-mode loop margin, codes 0000 and 1111 | ≥ 45° | 60.3 | 57.6 (ff_hot) | cmfb | extracted | met |
| start-up time after the supply ramp | ≤ 100 µs | 4.3 | 5.3 (ss_cold, 1 µs ramp) | startup | extracted | met |
| supply current after start-up | ≥ 30 µA | 86.0 | 65.7 (ss_cold) | startup | extracted | met |

Rows of the project, each guarding a finding of the design review
(`doc/design_review.rst`):

| row | limit | tt | worst (where) | bench | netlist | state |
|---|---|---|---|---|---|---|
| full-scale gain error, codes 0100 and 1111, 10 samples a corner | ±1.5 % | -0.53 to +0.18 | -0.65 (ss_cold sample 6) | full_scale | extracted | met |
| output-stage headroom, smallest vds - vdss | ≥ 50 mV | 98.2 | 74.3 (ff_hot) | headroom | extracted | met |
| the same at the seven crossings | ≥ 50 mV | 96.9 to 99.5 (tt_bcs, tt_wcs) | 73.3 (ff_hot_wcs) | headroom | extracted | met |
| DC loop gain at gain 100 | ≥ 80 dB | 86.8 | 86.2 (ss_cold) | model | model, extracted | met |
| output excursion with the clock stopped 1 ms | ≤ 100 mV | 15.9 | 21.2 (ff_hot) | clock_stop | extracted | met |
| 5 mV step 150 µs after the clock restarts | 475 to 525 mV | 491.5 | 489.5 (ss_cold) | clock_stop | extracted | met |
| supply current with en low | ≤ 1 µA | 0.017 | 0.032 (ff_hot) | enable | extracted | met |
| gain change after en rises again | ±1 % | 0.000 | 0.000 | enable | extracted | met |
| output common mode after start-up | ±50 mV | 15.9 | 21.2 (ff_hot) | startup | extracted | met |
| phase margin seen in a gain-20 step's overshoot | ≥ 55° | 75.0 | 71.8 (ff_hot) | overshoot | extracted | met |
| common-mode margin seen in a 1 µA output step | ≥ 45° | 54.8 | 52.2 (ff_hot) | cm_step | extracted | met |
| unchopped offset, static phases, 10 samples | ±10 µV | -1.99 to 3.50 | tt only | offset_phases | extracted | met |
| Gm1/Gm2 of the input stage, 10 samples | ±1 % | -0.27 to 0.52 | tt only | gm_ratio | extracted | met |
| gain over all 16 codes, drawn network alone | ±0.1 % | 0.010 | 0.020 (ff_hot) | gain_network | extracted | met |
| output-stage headroom, drawn stage with the other blocks' schematics | ≥ 50 mV | 97.6 | 74.6 (ff_hot) | output_stage_headroom | extracted | met |
| p1/p2 dead time, both directions | 50 to 150 ns | 90.2 and 91.4 | 78.3 (ff_hot) | clock_driver | schematic | met |
| q duty error with 1 µs clock gaps | ±10 ns | 0.4 | 0.8 (ss_cold) | clock_driver | schematic | met |
| bias output currents against design | ±30 % | -7.5 | -28.3 (ss_cold) | bias_outputs | schematic | met |
| bias start-up and restart after en | ≤ 20 µs | 4.9 | 5.8 (ss_cold, 1 µs ramp) | bias_startup | schematic | met |

Full scale runs at the three corners with 10 samples each: -0.43 % to
+0.12 % at ff_hot, where the loop gain is least, and -0.65 % to +0.20 % at
ss_cold, where the swing is least. Its bridge source stays at zero through the
supply ramp (Design notes, Full scale stopped in the supply ramp).

The output stage's sinks and cascodes now run in weak inversion with a sink
drop that follows their saturation voltage, so the cascodes that sat in
triode at ff_hot keep 74 mV or more at every corner and crossing, and the
model's loop gain at gain 100 is 86 dB or more at every corner (48 dB at
ff_hot before). The model row compares the behavioural model, built from the
input stage, the output stage and the gain network simulated alone at the
same corner, with the whole amplifier's held-phase `.noise` from the same
bench run (33.6, 32.3 and 36.3 nV/rtHz from the model against 33.6, 32.4 and
36.3 from the transistors).

Each drawn block has its own configuration: `signoff/input_stage.toml`
(Gm1/Gm2 of its extraction within ±1 %), `signoff/gain_network.toml` (the
16-code gain of its extraction) and `signoff/output_stage.toml` (its
headroom), each with DRC clean and LVS matched. `signoff/crossings.toml`
keeps the rows that once missed at the crossings of supply, temperature and
passives, and the headroom row at all seven. The planted faults are the
missing bias start-up (`tests/faults/no_startup.patch`, caught by
`startup_current` and `bias_start`), the base branch's unit length typed
47.0 µm for 40.7 µm in the netlist and the layout script alike
(`tests/faults/swapped_base_length.patch`, caught by `gain_network_codes`,
-12.6 % at code 0000, and moving the model's gain at code 0010 by -2.52 % at
tt, run outside CI), a g1 unit's length typed in the netlist alone
(`tests/faults/swapped_unit_length.patch`, caught by the gain network's LVS),
and crossed chopper clocks in the input stage's layout script
(`tests/faults/crossed_chopper_clocks.patch`, caught by LVS).

The clock driver latches the phase on the clock pins and makes its dead time
with one RC ramp a phase, so each clock edge group has three switching events
and a chopper period costs about 0.6 of its former CPU time (Design notes,
Chopper period at 0.56 of its CPU). The driver has fewer devices than before,
and ngspice draws the kit's mismatch in netlist order, so the sampled figures
above come from new draws of the same spread, while the figures without
mismatch moved by less than 0.001 % of gain (Design notes, Mismatch samples
after the clock driver change).

The CI run took 2233 s of wall time with at most four simulations at once
on eight cores, and 138.7 CPU minutes of the 180 that a two-core machine can
finish in two hours. Its single-channel figures equal those of the CI run of
1a957b0 to every printed digit. The single channel's configurations took 98.8
CPU minutes in the CI run of aa594c6, against the 125 that they may take, and
`signoff run -j 4 signoff/dual.toml` alone, on the decks of 05e47f7 that
dd6a621 keeps, took 32.3 CPU minutes (21.0 for the channel with its DAC
before the dual's rows came), against the 45 that the channel and the
two-channel version may take.
The decks of f166235, before the clock driver changed, took 175.3, 174.8 and
180.8 CPU minutes in the CI runs of d47ffe6, d2edeee and dab5186, which read
the same decks, and f166235 itself took 167.7 CPU minutes (5203 s) on two
cores. Summed over their runs, psrr took about 70 of those minutes and full
scale 48. The pending list (`signoff/pending`) holds the model's CH1 injection
term and its chopped supply rejection at 1 kHz, which it does not yet predict,
and nothing of the specification that is not built.

The CI run of e84fb51 took 4480 s and 281.1 CPU minutes on eight cores, above
the 180 that the budget allows, where the CI run of f7d028d, before the tie bands,
took 134.3. On the machine of the later run the decks of f7d028d cost as much
as those of e84fb51: `signoff sim signoff/akarel.toml psrr --corner tt
--samples 2`, run outside CI, took 1040 CPU s against 1038, and `step` at tt
58.0 CPU s against 59.2.

### The channel with its bridge-offset DAC

`signoff/dual.toml` runs the channel that the two-channel version holds
twice: the amplifier's blocks (the same three drawn and extracted) with the
bridge-offset DAC and Gm3 from their schematics, chopped by one clock driver.
Its rows are the project's own. The figures come from the same CI run, which
ended in SIGNOFF PASS for this configuration too.

| row | limit | tt | worst (where) | bench | state |
|---|---|---|---|---|---|
| correction steps over -31 to +31 that do not rise | 0 | 0 | 0 | dac_codes | met |
| DNL of the correction, worst step | ±0.5 LSB | -0.019 | -0.022 (ff_hot) | dac_codes | met |
| the same, 10 samples | ±0.5 LSB | -0.019 to -0.023 | -0.023 (tt sample 8) | dac_codes | met |
| full-code correction at the input, the smaller sign | ≥ 4.3 mV | 4.99 | 4.53 (ss_cold) | dac_codes | met |
| full-code correction over vdd against tt | ±2 % | +0.05 | +0.90 (ff_hot) | dac_codes | met |
| output left by a ±4 mV bridge offset at code 25, in steps times the gain | ±1 | 0.53 | 0.55 (ss_cold) | offset_cancel | met |
| gain at code 0010 in the same records | ±1.5 % | -0.30 | -0.37 (ss_cold) | offset_cancel | met |
| supply rejection at 2.5 kHz with the offset cancelled | ≥ 80 dB | 103.8 | tt only | psrr_cancel | met |
| input noise at 20 kHz, DAC at code 0, estimate from .noise | ≤ 60 nV/rtHz | 34.4 | 37.1 (ff_hot) | channel_noise | met |
| residual offset, DAC at code 0, 5 samples | ≤ 30 µV | 0.76 to 3.50 | 3.50 (tt sample 4) | channel_offset | met |
| supply current of the channel and its clock driver | ≤ 120 µA | 98.9 | tt only | offset_cancel | met |
| the same with en low, DAC at code 31 | ≤ 1 µA | 0.001 | 0.042 (ff_hot) | channel_disabled | met |

The DAC's step at the input is vdd/20 460, 161.1 µV at tt, 146.3 µV at
ss_cold and 177.3 µV at ff_hot, and follows the bridge's offset with the
supply. The sign bit and the magnitude's top bit crossed inside the DAC
(`tests/faults/crossed_dac_sign.patch`) is caught by `dac_steps`. One
channel record of three chopper periods costs 1.6 times the single channel's
(Design notes, Channel transient cost).

### The two-channel version

`akarel_dual` (`circuit/akarel_dual.sp`) is the second version of Akarel: two
of the channels above and one clock driver, with one en. Its benches feed both
channels and both bench bridges from one supply through a shared 1 Ω, so
crosstalk goes through a shared supply as on the die. Its rows, in
`signoff/dual.toml` too, are the project's own, and the figures come from the
same CI run (the channels' DAC and Gm3 and the clock driver schematic, the
three drawn blocks extracted in each channel).

| row | limit | tt | worst (where) | bench | state |
|---|---|---|---|---|---|
| 5 mV step in each channel while the other holds -5 mV (a at gain 100, code +20; b at gain 20, code 0) | ±5 % | +0.15 | +0.17 (ss_cold) | dual_step | met |
| each channel's level before its step against (-5 mV less its correction) × gain, in steps × gain | ±0.5 | -0.29 | -0.33 (ss_cold) | dual_step | met |
| each channel's output common mode against vdd/2 | ±50 mV | 14.2 | 19.3 (ff_hot) | dual_step | met |
| supply current of both channels and the clock driver | ≤ 240 µA | 197.6 | tt only | dual_step | met |
| the same with en low | ≤ 2 µA | 0.002 | 0.081 (ff_hot) | dual_step | met |
| each channel's gain at 1 kHz, choppers held | ±1.5 % | +0.06 | +0.06 (tt) | dual_gain | met |
| channel b's change over two periods either side of a's 20 mV step at gain 100, at b's input | ±0.1 µV | 4.4 × 10⁻⁶ | tt only | crosstalk | met |
| p1/p2 dead time, both directions, both channels' load | 50 to 150 ns | 90.2 and 91.1 | 78.2 (ff_hot) | dual_clock | met |
| q duty error with 1 µs clock gaps, both channels' load | ±10 ns | 0.16 | 0.69 (ss_cold) | dual_clock | met |

Channel b's g1 pin on channel a's g1 net in the top level
(`tests/faults/shared_gain_pin.patch`) is caught by `dual_gain`: b then reads
99.96 to 99.98 instead of 20 at the three corners (+400 %). Channel b's d4 on a's net
(`tests/trials/shared_dac_bit.patch`), run once outside CI at tt, moves b's
level by -16.3 steps and fails `dual_level`, while the step and the common
mode pass (Design notes, Shared DAC bit, a trial). Without mismatch the
crosstalk reaches channel b only through its own small asymmetry, so the
figure is picovolts. One dual chopper period costs 3.9 single ones, against
the plan's 2.5 (Design notes, Dual transient cost). The DAC, Gm3 and the top
level are not drawn yet.

## Using the design

The pins, operation and main curves are in the datasheet (`doc/datasheet.rst`).

The circuits are hand-written SPICE in `circuit/`, one block a file, with
`circuit/akarel_cfia.sp` as the top level of the single channel,
`circuit/akarel_channel.sp` as the channel with its DAC and
`circuit/akarel_dual.sp` as the two-channel version. The DAC's netlist is
generated by `akarel/offset_dac_tree.py` (`make dac-netlist`), and the dual's
held-phase nodesets by `akarel/dual_nodesets.py` (`make dual-nodesets`). The testbenches are plain ngspice
decks in `bench/`, and `akarel/` holds the Python that turns their records into
figures. The behavioural model is `akarel/model.py`. Its bench
(`akarel/model_bench.py`, with its block decks in `bench/model/`) simulates the
input stage, the output stage and the gain network alone at each corner, fits
the model's parameters and compares the model's noise with the whole
amplifier's. `doc/` has the datasheet, the design review table and the design
notes.

## Running it

The project needs `signoff` (the sign-off command), ngspice 45 with the IHP
SG13G2 kit under `PDK_ROOT`, KLayout (which draws the layouts and runs the
kit's DRC deck), Magic and Netgen (extraction and LVS, run by `signoff`), GNU
make, and Python 3 with venv. The Python packages (numpy, scipy, matplotlib,
pytest) are installed by `make` into `build/venv`. `.ci/run` installs Debian's
packages for any of these tools that the machine lacks.

| command | what it does |
|---|---|
| `make` | sets up the Python packages, runs the tests, then `make signoff` |
| `make signoff` | draws and extracts the three drawn blocks, then `signoff run` on every configuration in `signoff/` (`akarel`, `crossings`, `dual`, `gain_network`, `input_stage`, `output_stage`), at most four simulations at once |
| `make test` | runs the pytest cases of the measurement code and the netlist tools |
| `make layout` | draws the input stage, the gain network and the output stage into `build/layout/` (`layout/akarel_input_stage.py`, `layout/akarel_gain_network.py`, `layout/akarel_output_stage.py`) |
| `make extracted` | extracts the three drawn blocks with Magic (`signoff extract`), and merges their parallel fingers and drops their shorted dummies for the benches (`akarel/merge_fingers.py`) |
| `make layout-png` | redraws `doc/input_stage_layout.png`, `doc/gain_network_layout.png` and `doc/output_stage_layout.png` from the GDS (`layout/plot_layout.py`) |
| `make plots` | redraws the datasheet plots from the last sign-off run |
| `make dac-netlist` | writes `circuit/akarel_offset_dac.sp` from `akarel/offset_dac_tree.py` |
| `make dual-nodesets` | writes `bench/dual_held_op.inc` from `akarel/dual_nodesets.py` and `bench/held_amp.inc` |
| `make long-records` | runs the model bench at tt, then the records too long for CI on the model (`akarel/records.py`): linearity at every code, a minute of chopped noise with the ripple, and its one-second drift; writes `doc/long_records.rst` and `doc/long_records.png` |
| `signoff sim signoff/akarel.toml BENCH --corner tt` | one bench at one corner while designing |

Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failing item is on the pending list (`signoff/pending`), which CI prints.
