Design notes
============

Figures come from ``signoff sim`` runs of the named bench at tt unless a
corner is given. Through "Start-up fault hidden by the node shunts" they are
from the schematic, and later notes use the extracted drawn blocks
(capacitance only) with the other blocks from their schematics.

Common-mode loop margin of 38°
------------------------------

``cmfb`` read 38° at code 1111 with 0.4 pF feed-forward capacitors from each
output to cm, because Gm2's gates behind the base halves put a pole near
0.6 MHz at cm. With 2 pF each it reads 63.6°, and ``loop`` stays at 75°.

Supply current of 1.9 µA with en low
------------------------------------

The floating class-AB pairs kept their bias with en low and conducted between
the railed output gates. Their gates are pulled off too, and ``enable`` reads
0.016 µA.

Operating point lost in mismatch samples
----------------------------------------

The operating point failed in most ``offset`` samples, because the bias core
and the phase latch have more than one state. The bench clock opens with ck1
high, transients start from a 1 µs supply ramp with ``uic``, and the
small-signal benches use ``rshunt=1e10``.

Timestep too small at clock edges
---------------------------------

Transients stopped at inp a few ns after a clock edge in up to 9 of 10
mismatch samples. Input loading, ``method=trap`` and tolerances moved the
failure elsewhere (Simulator settings for a two-core CI).

Unchopped offset from the cascodes
----------------------------------

``offset`` read up to 72 µV over the samples, and ``offset_phases`` gave an
unchopped part of 49 µV at 1σ. The cascodes sit after CH3 and CH4, and the
low Vds of the mirrors and sinks made their Vgs mismatch a current offset.
Cascodes of 112/4 µm (PMOS) and 56/4 µm (NMOS), with 0.33 V on the mirrors
and 0.36 V on the sinks, bring it to 2 µV at 1σ (10 samples).

Bias block
----------

Without its start-up device the core started at ff_hot from the K = 4
device's leakage. The bcs resistors add about 10 % to a nearly PTAT current,
so the source resistor puts tt 7 % low (1.85 µA for 2 µA) and both extreme
corners within ±30 % (``bias_startup``).

Start-up fault hidden by the node shunts
----------------------------------------

``startup_current`` missed the planted start-up fault, because the 1e10 node
shunts drew about 300 pA from the core's PMOS gate line and started it 200 µs
to 700 µs after the ramp. Only noise, loop, cmfb and psrr_hf now include the
shunts (``bench/shunts.inc``), and the faulty supply current stays at 1.8 µA.

Start-up fault without the zero-state keeper
--------------------------------------------

An off NMOS (xmn4) on ngate made the start-up fault fail at ff_hot too, but
cost 0.4 % of the bias current there, so it was removed. The fault fails
``startup_current`` at tt and ss_cold, and at ff_hot the core starts 464 µs
after the ramp (``startup --corner C``).

Bias restart read as 200 µs
---------------------------

``bias_startup`` compared the supply current with its own final mean. Each
output current is now compared with its value before en falls (4.2 µs to
5.7 µs over the corners).

Crossings of supply, temperature and passives
---------------------------------------------

Each block's shortest bench ran once outside CI at the crossings below
(``signoff sim signoff/crossings.toml BENCH --corner CORNER -j 2``). The first
pass missed ``gain_network_codes`` (±0.1 %) down to -0.217 % (ss_hot) and
``psrr_10mhz`` (≥ 40 dB) down to 36.9 dB (ff_hot_wcs). The table is after the
gain network change.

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

With the final input stage, noise and psrr_hf needed nodesets at ss_hot
(``bench/held_op.inc``). The stretch row missed at five corners (37.3 dB at
ff_hot_wcs) because the first drawing coupled dl 25.8 fF to g2n but dr 4.4 fF
to g2p. Routed symmetrically (to 0.1 fF) it reads 70.5 dB to 75.5 dB.
``gm_ratio`` held the folding nodes at 2.96 V at any supply, and now holds
them at vdd - 0.4 V.

Operating point of the small-signal benches
-------------------------------------------

``loop`` and ``cmfb`` needed the transient fallback at ff_hot. Nodesets from
the enabled phase 1 state (``bench/probed_top.inc``, ``bench/held_op.inc``)
converge at every CI corner with margins unchanged to 0.1°.

Simulator settings for a two-core CI
------------------------------------

A plain 250 ns step lost 8 of 64 chopping runs in CI to "timestep too small"
where ck2 rises, and only a 20 ns step never failed. Counting ``log`` calls on
non-positive arguments (``LD_PRELOAD``) in two failing runs showed a wild
Newton iterate through the impact ionization current driving the kit's PSP
model, which has no ``$limit``, to NaN. With ``swimpact=0`` in a copy outside
the project the clock driver went from 4 failures in 8 to none, but the
benches use the kit's model unchanged. The chopping benches run at 250 ns with
breakpoints every 20 ns from 0.2 µs before to 0.8 µs after each clock edge
group (``bench/edge_steps.inc``), and every transient but the clock driver's
runs with ``trtol=2``. Rerun outside CI, all 64 chopping runs and 43 other
transients went through and no figure moved by a tenth of its margin.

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

``cmfb`` found no operating point at ff_cold (ff, 3.6 V, -20 °C, bcs) with
KLU and 1 aF node shunts. Gmin and source stepping failed, and the transient
fallback ended on the PSP NaN, because only the bias core and the phase
latches had guesses. ``bench/probed_top.inc`` and ``bench/held_op.inc`` now
guess every block's nodes from the enabled phase 1 state (within 0.35 V at
the ten corners), and even a copy with KLU and the shunts converges at all
ten. At ff_cold the probes read 58.3° and ``cm_step`` 52.4° (``signoff sim
signoff/crossings.toml``), both rows of the crossings configuration.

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

Failure: the CI run of 02113c7 took 243.0 CPU minutes against 180. Cause:
about 780 time points in each clock edge group, mostly device evaluation.
Fixes, run outside CI on its decks: KLU in every transient deck that needs no
operating point (14 % to 25 % less CPU), records measured from ck2's first
rising edge (gain and step 151 µs, offset 426 µs, psrr 2.026 ms; figures
moved by at most 6e-5 % of gain, 4e-5 µV and 0.4 dB), start-up 300 µs past
its ramp, no ramp breakpoints in full scale. Run: the CI runs of d47ffe6,
d2edeee and dab5186 took 175.3, 174.8 and 180.8 CPU minutes.

Supply rejection at 10 MHz with the output stage drawn
------------------------------------------------------

``psrr_10mhz`` (stretch) fell from 73.4 to 49.7 dB at tt. foldp and foldn
carry 74.6 and 72.3 fF of wiring to the supply shields, about 1 mV/V at the
input at 10 MHz. Still met, so the layout is kept (CI run of 02113c7).

Shorted resistor dummies in the merged gain network
---------------------------------------------------

The merged gain network kept its four rppd dummies (both ends and body on
vss). ``akarel/merge_fingers.py`` now drops a resistor whose terminals are all
one net, as it does for MOS dummies, so the benches see 84 rppd instead of 88
while the layout keeps its dummies. ``gain_network`` at tt reads 0.009867 %
before and after (extracted, ``signoff sim``).

Bias currents at ss_cold
------------------------

``bias_currents`` reads -28.3 % at ss_cold against ±30 %. The core runs in
weak inversion, so its current is about n·UT·ln(K)/R. From tt to ss_cold UT
falls by 16 % (-20 °C) and the wcs rppd sheet rises by about 10 %, and tt sits
7.5 % low by design (Bias block), which gives about -29 %. The transistors
biased from it stay in weak inversion, where gm is about I/(n·UT), so gm falls
only with the resistor. The CI run of d47ffe6 read at ss_cold 32.4 nV/rtHz of
noise against 60, 82.0 mV of output-stage headroom against 50, 65.7 µA after
start-up against at least 30 (these on the extracted blocks) and 86.2 dB of
loop gain from the model against 80, so the low
current leaves those rows their margins.

Clock driver with one ramp a phase
----------------------------------

Failure: the first clock driver (94 MOS, four RC delays) cost about 60 % of
every chopping transient (a gain deck at tt took 28 CPU s, 10 s with ideal
pulses at its outputs). Fix: ck1 and ck2 set a weak phase latch, and each
phase starts one ramp, an rppd of about 190 kΩ into 0.6 pF (a PMOS gave 65 ns
to 157 ns), that sets q and then the phase's outputs: three switching events
an edge group. xmp3 at 0.7 µm against xmp2's 0.5 µm takes the duty error
from -2.0 ns to 0.4 ns. Run: ``signoff sim signoff/akarel.toml clock_driver
--corner C`` and the same on ``signoff/crossings.toml`` (schematic), 73 ns to
116 ns over the ten corners.

Clock stop held at 2 ns steps
-----------------------------

Failure: with the new driver, ``clock_stop`` at tt took 850 CPU s against
104 s, in steps of about 2 ns. Cause: the behavioural sources that gated the
clock. With piecewise-linear pins, or plain resistors for the driver's two
rppd, a 12 µs copy took 35 and 38 points from 8 µs to 12 µs, against 1758. Fix: the deck's clock
pins are piecewise linear with the same edges. It reads 15.8588 mV and
491.486 mV as before in 80 CPU s.

Mismatch samples after the clock driver change
----------------------------------------------

ngspice draws the kit's mismatch in netlist order, and the clock driver now
draws for 42 devices instead of 102, so every block after it gets new draws.
Without mismatch the figures hardly moved (gain -0.0161 % against -0.0158 %,
offset 0.0065 µV against 0.0018 µV, psrr 164.4 dB against 164.7 dB, at tt,
extracted, ``--samples 0``). The sampled worst figures (extracted) of the CI
run of aa594c6 against that of d47ffe6 are gain at code 0010 -0.74 % against
-0.58 %, full scale -0.65 % against -0.76 %, offset 3.63 µV against
2.34 µV, unchopped offset 3.50 µV against 2.47 µV and psrr 125.6 dB against
127.0 dB. Gain and unchopped offset moved by more than a tenth of their
margins, from the draws and not from the driver.

Chopper period at 0.56 of its CPU
---------------------------------

A gain run at tt without mismatch took 18.0 CPU s against 32.1 s on the decks
of f166235 (``python3 -m akarel.profile``, extracted blocks, one thread), with
5216 accepted points against 6184 and 13.5 s of device evaluation against
24.9 s. Of the levers measured, the driver and the dropped dummies were taken;
``reltol=3e-4`` moved psrr by 0.46 dB and ``reltol=1e-3`` stopped two samples
at the PSP NaN. Every bench of ``signoff/akarel.toml`` at tt took 798 CPU s
against 1287 s, and CI 98.8 CPU minutes in the run of aa594c6.

DAC window 0.57 % wide
----------------------

The first DAC netlist put the window's share 0.57 % high, because the kit
widens every rppd by 6 nm and its model by 6 nm more.
``akarel/offset_dac_tree.py`` sizes with a 12 nm width offset, and the share
is within 1e-5 of 31/5115 at tt (a DC deck, outside CI).

Gm3 tail 2 % low
----------------

Gm3's tail first had seven 4.25 µm fingers (3.5 of the input stage's 8.5 µm
tail units) and ran 2 % low, as narrow fingers carry less current at the same
Vgs: Gm3/Gm1 read 0.2478. Four 7.44 µm fingers give 0.2526 at tt (a deck of
Gm3 and the input stage, outside CI).

Channel transient cost
----------------------

One ``offset_cancel`` record of the channel (151 µs, three chopper periods)
took 29 CPU s at tt, against 18.0 s for the single channel's gain run, so a
channel period costs 1.6 single ones and not the 1.2 that the plan counted.
The DAC and Gm3 add 101 MOS devices (62 in the tree) and 33 rppd.
``signoff run signoff/dual.toml`` took 21.0 CPU minutes.

Model bench without ROOT
------------------------

The CI run of 6fed5e4 failed ``model_noise`` and ``loop_gain``, because the
model bench replaced ``$ROOT`` in its decks' own lines only, and the noise
deck's nodesets now include a second file. It now passes ROOT to ngspice, and
``model --corner tt`` reads -0.013 dB and 86.8 dB again.

Dual transient cost
-------------------

One ``dual_step`` record (251 µs, five chopper periods) took 117.4 CPU s at
tt (``python3 -m akarel.profile``): 8400 time points accepted, 2147
rejected, 30097 iterations, 5317 equations. A dual period costs
23.5 s, 3.9 single ones (gain run 18.0 s for three) against the plan's 2.5,
and 2.4 channel periods. ``dual_clock`` at tt took 85 CPU s, as its deck
keeps ``trtol=1``. ``signoff run signoff/dual.toml`` took 32.3 CPU minutes
against 45, and CI 138.7 (CI run of dd6a621).

Shared DAC bit, a trial
-----------------------

``tests/trials/shared_dac_bit.patch`` puts channel b's d4 on channel a's net
(a at code +20). Run once outside CI (``signoff sim signoff/dual.toml
dual_step --corner tt`` on a patched copy), b's level reads -152.6 mV against
-100.0 mV, ``level_error_steps`` -16.3 against ±0.5, while the step error
(+0.20 %) and the common mode (14.2 mV) pass. ``dual_level`` fails, as review
finding C3 asks.

N+ active areas over 20 µm from a substrate tie
-----------------------------------------------

Failure: read for every part of each area (a KLayout measurement of the GDS
kept outside the project), the middle of the input row and the top 3.3 µm of
the output stage's cascode band lay over 20 µm from a substrate tie (LU.b),
which the sign-off's deck passes when any part is within reach. Cause: ties at
the rails and row ends only. Fix: rows of ptap1 islands between the crossing
columns (``layout/substrate_ties.py``); the input row's upper row sits just
under the stack, since under its first vss track g1p gained 0.25 fF over g1n
(0.03 fF now, ``signoff extract``). Run: ``signoff run
signoff/input_stage.toml --only drc,lvs,pex``, the same for the output stage,
and the same measurement, which finds none now.
