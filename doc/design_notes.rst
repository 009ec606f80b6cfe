Design notes
============

Figures come from ``signoff sim`` runs of the named bench at tt unless a
corner is given. Through "CPU time per bench" they are from the schematic, and
after it from the extracted input stage (capacitance only) with the other
blocks from their schematics.

Common-mode loop margin of 38°
------------------------------

``cmfb`` read 38° at code 1111 with 0.4 pF feed-forward capacitors from each
output to cm. Gm2's gate capacitance (about 0.8 pF a side) behind the two
10.5 kΩ base halves puts a pole near 0.6 MHz at cm, at the crossover.
With 2 pF each the margin is 63.6°, and ``loop`` stays at 75°.

Supply current of 1.9 µA with en low
------------------------------------

The disabled output stage pulled its output gates to the rails, but the
floating class-AB pairs kept their bias and conducted between those nodes.
Their gates are now pulled off too, and ``enable`` reads 0.016 µA disabled.

Operating point lost in mismatch samples
----------------------------------------

The operating point failed in most ``offset`` samples and later in ``loop``,
because the bias core and the clock driver's phase latch each have more than
one state, and with both clock pins low the latch has no preferred one. The
bench clock now opens with ck1 high, transients start from a 1 µs supply ramp
with ``uic``, and the small-signal benches use ``rshunt=1e10`` (1e12 was not
enough once the cascodes grew), which lowers the impedance of the output
stage's gate nodes by under 2 %.

Timestep too small at clock edges
---------------------------------

Transients stopped at inp a few ns after a clock edge in up to 9 of 10
mismatch samples. Loading the inputs (50 fF a wire, 1 pF in the bench) did not
cure it, and ``method=trap``, ``vntol`` or ``reltol`` moved the failure
elsewhere. ``trtol=1`` keeps the steps short through the clock
driver's RC delay nodes and let the runs through at about the same CPU time.

Unchopped offset from the cascodes
----------------------------------

``offset`` read 2.6 µV to 72 µV over the samples against the 30 µV limit.
``offset_phases`` (clock held in each phase) gave an unchopped part of 49 µV
at 1σ, and 5 µV without output stage mismatch. The cascodes sit after CH3 and
CH4, so their Vgs mismatch is not chopped, and the output conductance of the
recycling mirrors (0.24 V) and sinks (0.2 V) made it a current offset. The
cascodes are now 112/4 µm (PMOS) and 56/4 µm (NMOS) with 0.33 V on the mirrors
and 0.36 V on the sinks, and ``offset_phases`` reads 2 µV at 1σ (10 samples).

Bias block
----------

Without its start-up device the core started at ff_hot on a 1 ms ramp from
the leakage of the K = 4 device (see "Start-up fault without the zero-state
keeper"). The bcs resistors add about 10 % to a nearly PTAT current, so the
source resistor puts tt 7 % low (1.85 µA for 2 µA) and both extreme corners
within ±30 % (``bias_startup``).

Clock driver
------------

Dead times were wrong by up to 15 ns because the simulator stepped past the
RC delay nodes, so the block bench uses ``trtol=1``. ck1 and ck2 drove gates
of different thresholds (2.6 ns of duty error) and now drive identical NANDs
(0.2 ns). q and qb crossed 0.2 V off mid-supply until the first inverter of
the q path was made as small as the others (``clock_driver``).

Start-up fault hidden by the node shunts
----------------------------------------

``startup_current`` missed the planted start-up fault, because the 1e10 node
shunts drew about 300 pA from the core's PMOS gate line and started it 200 µs
to 700 µs after the ramp. With 1e15, below the devices' own leakage, the
faulty supply current stays at 1.8 µA, and the complete design reads 87 µA at
tt, 66 µA at ss_cold and 122 µA at ff_hot, settling within 5.2 µs of the 1 µs
ramp. Since then only noise, loop, cmfb and psrr_hf include the shunts
(``bench/shunts.inc``).

CPU time per bench
------------------

The first whole run took about 250 CPU minutes. Chopping costs about 4.5 CPU
minutes per simulated millisecond, and psrr took 40 % (99 CPU minutes over 10
samples). Later notes record what cut it.

Start-up fault without the zero-state keeper
--------------------------------------------

An off NMOS (xmn4) on ngate made the start-up fault fail at ff_hot, but
lowered the bias block's supply current there by 0.4 %. A circuit is not made
weaker to catch a fault, so it was removed. The fault still fails
``startup_current`` at tt and ss_cold, and at ff_hot the core starts 464 µs
after the 1 µs ramp. The table is from ``signoff sim signoff/akarel.toml
startup --corner C -j 2``.

===============  ===========  ===========  =============
µA, 1 µs / 1 ms  tt           ss_cold      ff_hot
===============  ===========  ===========  =============
with the fault   1.76 / 1.56  1.09 / 1.10  122.1 / 122.1
complete design  87.2 / 87.2  66.2 / 66.2  122.1 / 122.1
===============  ===========  ===========  =============

The complete design settles within 4.0 µs, 4.8 µs and 5.1 µs of the 1 µs ramp
at tt, ss_cold and ff_hot (``startup_time``).

Bias restart read as 200 µs
---------------------------

``bias_startup`` read 200 µs, its whole window, because the deck compared the
supply current with its own final mean. It gave 200 µs only with the fault
and 1e10 shunts at ff_hot, and 0.011 µs at tt for a core that never
restarted. Each output current is now compared with its value before en
falls, and one under half its design current counts as not started. On the
schematic (``signoff sim signoff/akarel.toml bias_startup --corner C -j 2``)
``start_us`` reads 5.0 µs at tt, 5.7 µs at ss_cold and 4.2 µs at ff_hot, and
200 µs at every corner with the fault.

Crossings of supply, temperature and passives
---------------------------------------------

Each block's shortest bench ran once outside CI at the crossings below
(``signoff sim signoff/crossings.toml BENCH --corner CORNER -j 2``). The first
pass missed ``gain_network_codes`` (±0.1 %) at ff_hot_low (-0.143 %),
ss_cold_bcs (-0.146 %) and ss_hot (-0.217 %), and ``psrr_10mhz`` (≥ 40 dB) at
ff_hot_low (38.1 dB), ff_hot_wcs (36.9 dB) and tt_wcs (39.1 dB). The table
is after the gain network change, with the CI corners from
``signoff/akarel.toml``.

===========  ===============  =========  ========  ========
corner       V, °C, passives  codes (%)  loop (°)  cmfb (°)
===========  ===============  =========  ========  ========
tt                            0.010      72.7      60.9
ss_cold                       -0.015     75.0      63.0
ff_hot                        0.020      66.5      53.1
ff_hot_low   3.0, 105, bcs    0.023      66.9      53.1
ss_cold_bcs  3.0, -20, bcs    -0.014     71.2      58.6
ff_hot_wcs   3.6, 105, wcs    0.016      71.4      58.6
ss_hot       3.0, 105, wcs    0.020      74.5      62.8
ff_cold      3.6, -20, bcs    0.009      70.1      58.1
tt_bcs       3.3, 27, bcs     0.014      70.5      58.5
tt_wcs       3.3, 27, wcs     0.008      74.4      62.9
===========  ===============  =========  ========  ========

The loop keeps its margin at the passive crossings (Design review, R4).

Gain network error at the crossings
-----------------------------------

Each centre gate was 0.34 % of its branch at tt, and the branch was shortened
by as much, but the gate spans 0.63 to 1.85 times its tt value (g1: 10.8 Ω at
ff_cold, 17.2 Ω at tt, 31.9 Ω at ss_hot) while rppd moves by ±10 %. Rf and
the base branch now carry always-on gates of the same share (4.7/2.8 µm in Rf,
95/57 µm in each base half), g0, g2 and g3 have g1's exact share (75/45,
450/270 and 25/15 µm), and every unit is back to full length, so the
on-resistance cancels in the ratio. The gates cost about 2° of common-mode
and under 1° of loop margin.

Cases closed after the crossings
--------------------------------

These runs use the final input stage (fingers merged). Without nodesets, noise
and psrr_hf found no operating point at ss_hot. With ``bench/held_op.inc``
they read 40.6 nV/rtHz and 70.5 dB.

The stretch row missed at five corners, down to 37.3 dB at ff_hot_wcs, while
``--schematic`` gave 74.3 dB at tt. The first drawing coupled dl 25.8 fF to g2n
but dr 4.4 fF to g2p, and averaging mirrored pairs gave 69.7 dB at tt_bcs
against 41.0 dB as drawn. Routed symmetrically (to 0.1 fF) the row reads
70.5 dB to 75.5 dB.

``gm_ratio`` held the folding nodes at 2.96 V at any supply, leaving 40 mV on
the mirrors at 3.0 V, so Gm1 fell to 39 µS at ss_hot. At vdd - 0.4 V it reads
145 µS at tt.

``cmfb`` at ff_cold (not a CI corner) then found no operating point (60.1°
before), while ``loop`` and ``psrr_hf`` converged there (70.1° and 76.9 dB).
It is closed under "Common-mode loop at ff_cold".

Operating point of the small-signal benches
-------------------------------------------

``loop`` and ``cmfb`` needed the transient fallback, because gmin and source
stepping failed at ff_hot. Nodesets from the enabled phase 1 state
(``bench/probed_top.inc``, ``bench/held_op.inc``) converge at every CI corner
with margins unchanged to 0.1°. KLU failed some operating points and has no
``.noise``, so every deck keeps Sparse.

Simulator settings for a two-core CI
------------------------------------

The budget is 180 CPU minutes, two hours on two cores. The run first took
about 257 CPU minutes on the schematic, and the extracted input stage
added about 12 % per transient. The records were cut to the periods they
measure (figures equal to 1e-5 of gain, 0.001 µV and 0.01 dB), the 89
extracted input stage fingers are merged (step took 56 CPU seconds, not 68,
and read the same 499.98 mV), the held-clock benches run at a 250 ns largest
step, and CI runs at most four simulations at once.

A plain 250 ns step lost 8 of 64 chopping runs in CI to "timestep too small"
where ck2 rises. Of the settings tried only a 20 ns step never failed.
Counting ``log`` calls on non-positive arguments (``LD_PRELOAD``) in two
failing runs showed that a wild Newton iterate through the impact ionization
current made the kit's PSP model, which has no ``$limit``, take the log of a
negative number, after which every node was NaN. With ``swimpact=0`` in a copy
outside the project, the clock driver alone went from 4 failures in 8 to none.
The benches use the kit's model unchanged.

The chopping benches now run at 250 ns with breakpoints every 20 ns from
0.2 µs before to 0.8 µs after each clock edge group (``bench/edge_steps.inc``).
Rerun from the decks of commit a1f351b, all 64 went through and no figure
moved by a tenth of its margin (largest 0.77 dB of psrr). The CI run of commit
469a155 (2026-12-23) took 224.2 CPU minutes against 219.8 at a 20 ns step, on
a slower machine.

Every transient but the clock driver's (which keeps ``trtol=1``) now runs with
``trtol=2``. Outside CI the 64 chopping runs and 43 other transient decks went
through, both start-up faults still caught, and no figure moved by a tenth of
its margin. The CI run of commit e03d67e (2026-12-23) passed with 2477 s of
wall time and 161.7 CPU minutes. Part of the fall is the machine's, because
benches whose setting did not change ran at 0.48 to 1.28 of their former
times.

Operating point of the model's output-stage deck
------------------------------------------------

The model's output-stage deck found no operating point at ss_cold and railed
at ff_hot, because its ideal folding sources (and a 12 µA default that
overrode the bench's) left Newton no conductance at the folding nodes. Fix:
the input stage enters as a Norton source (current and output conductance
from its own deck), the deck has no defaults, and the servo is strong (100 µS)
except in the last sweep. Converges at the three corners (``signoff sim
signoff/akarel.toml model``).

Common-mode loop at ff_cold
---------------------------

``cmfb`` found no operating point at ff_cold (ff, 3.6 V, -20 °C, bcs) while
the options held the KLU solver and 1 aF node shunts. Gmin and source stepping
failed, and the transient fallback ended on NaN from the kit's PSP model at a
wild Newton iterate, because only the bias core and the phase latches had
guesses. With today's Sparse solver and no shunts the deck converges there
anyway. ``bench/probed_top.inc`` and ``bench/held_op.inc`` now guess every
block's nodes from the enabled phase 1 state (tt values as offsets from vdd,
vdd/2 or ground, within 0.35 V of the solution at the ten corners of both
configurations), and with them even a copy with KLU and the shunts converges
at all ten. ``loop``, ``cmfb``, ``noise`` and ``psrr_hf`` read the same
figures as the CI run of e03d67e at tt, ss_cold and ff_hot (``signoff sim
signoff/akarel.toml BENCH --corner C``, 2026-12-23), and at ff_cold the probes
read 58.3° and ``cm_step`` 52.4° (``signoff sim signoff/crossings.toml``).
Both are rows of the crossings configuration at ff_cold.

Common-mode step margin at ff_hot
---------------------------------

``cm_step`` read 46.3° at ff_hot against 53.2° from the cmfb probes, because
both output cascodes ran in triode there, which raised the output node's
common-mode impedance at 400 kHz from 520 Ω to 3.8 kΩ. Fixed by the headroom
change below: 52.2° (CI run of 02113c7, extracted).

Output-stage headroom at every corner
-------------------------------------

At ff_hot the output cascodes sat in triode (PMOS 0.16 V, NMOS 0.13 V against
a vdss of 0.22 V) and the model's loop gain at gain 100 was 48 dB. The
output gates above the cascodes fall with Vth while the PTAT sink drop rises,
and the cascodes ran in moderate inversion. Fix: sinks three times wider,
PMOS cascodes 224/2 µm and NMOS cascodes 112/4 µm, all in weak inversion
where vdss tracks the drop; a 200k sink drop (xrcn 390u); a 16/2 µm output
PMOS for room above the folding node. Tripling the vcmfb sinks too cost the
cm step margin (42.7°), and 2u NMOS cascodes raised the unchopped offset
(model 2.89 µV at 1σ against 2.35), so neither was kept. Headroom now 98.2,
82.0 and 74.3 mV and at least 73.3 mV at the crossings, loop gain 86.8, 86.2
and 91.9 dB, unchopped offset -1.62 to 2.47 µV (CI run of 02113c7, extracted).

Full scale stopped in the supply ramp
-------------------------------------

``full_scale`` sample 10 at ff_hot (bab9825) and sample 7 at tt (CI run of
02113c7) stopped with "timestep too small" at inp inside the 1 µs ramp.
Cause: the kit's PSP impact-ionisation NaN at a wild Newton iterate (a model
copy with ``swimpact=0`` went through), reached only by this bench, which
applied -20 mV at t = 0. 10 ns ramp breakpoints did not cure it, and were
later dropped (CPU time back within the budget). Fix: the bridge source stays
at zero until 2 µs. Both decks then ran through, and all 30 samples at the
three corners ran, worst -0.76 % (``signoff sim signoff/akarel.toml
full_scale --samples 10``, extracted; the same in the CI run of d47ffe6). The
202 µs record reads as the old 302 µs one to 0.0001 %.

Planted gain-network fault under extraction
-------------------------------------------

With the network extracted, the netlist-only g1 slip reached no bench, and the
unmatched extraction lost its net names, so the row gave no value. Fix: that
slip is caught by the network's LVS, and the gain fault types the base unit
47.0 µm in netlist and layout alike (-12.6 % at code 0000, model -2.52 % at
0010, at tt). Its first try left cm open because the cm label fell off its
riser; the label now sits mid-riser. Run: a trial configuration with the
network bench and the fault.

Cost of the extracted blocks
----------------------------

Merged extractions hold 114 devices (gain network) and 44 (output stage). The
output stage's three merged dummy groups cost 13 % of the step deck, so the
merge drops dummies on one net. Grounding small couplings saved nothing. The
step deck at tt takes 102.6 CPU s against 84.5 s with the input stage alone
drawn, decks run side by side. The CI run of 02113c7 took 243.0 CPU minutes,
psrr 113 of them; the next note brings it back within the budget.

CPU time back within the budget
-------------------------------

Failure: the CI run of 02113c7 took 243.0 CPU minutes against 180, and full
scale at three corners added about 40 more. Cause: about 0.2 CPU minutes a
chopper period, mostly device evaluation (78 % of the solve time in a gain
deck) through the clock driver's edges, about 780 time points an edge group,
and psrr alone runs 420 periods. ``trtol=7`` stopped psrr sample 1 and offset
sample 10 at ck2's rising edge ("timestep too small", the PSP NaN), so
``trtol=2`` stays. Fixes, each run outside CI on the decks of 02113c7:

- KLU (``bench/transient_solver.inc``) in every transient deck that needs no
  operating point (start-up's is at zero supply): the same time points, gain
  and offset equal to 1e-6 % and 0.0000 µV, psrr within 0.4 dB, 14 to 25 %
  less CPU, start-up 2.5 times less.
- Windows from ck2's first rising edge at 25.1 µs: gain and step records
  151 µs (one whole period each side, the after-window 24.6 µs past the
  step), offset 426 µs, psrr 2.026 ms, current 126 µs. On the records of
  02113c7 gain moved by at most 6e-5 %, offset by 4e-5 µV, psrr by 0.4 dB
  (worst sample unchanged), current by 2e-5 µA. Full scale keeps 202 µs: at
  ±2 V the first phase 2 after a change reads 0.35 % low (tt sample 5, code
  1111, -0.83 % against -0.62 %).
- Start-up runs to 300 µs past its ramp, clock_stop keeps breakpoints only
  while its clock runs, and full scale drops its ramp breakpoints (10 samples
  at tt read as before, -0.62989 %).

Run: the CI run of d47ffe6 (2026-12-24) passed in 2744 s and 175.3 CPU
minutes; psrr took about 70 of them, full scale 48, offset 15, gain 13. The
same decks took 174.8 and 180.8 CPU minutes in the CI runs of d2edeee and
dab5186 (full scale's runs 97 s against 107 s), so the margin is within the
spread and the item stays pending.

Supply rejection at 10 MHz with the output stage drawn
------------------------------------------------------

``psrr_10mhz`` (stretch) fell from 73.4 to 49.7 dB at tt. foldp and foldn
carry 74.6 and 72.3 fF of wiring to the supply shields, about 1 mV/V at the
input at 10 MHz. Still met, so the layout is kept (CI run of 02113c7).
