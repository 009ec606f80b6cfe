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

The first whole run (eight at a time on eight cores) took 32 minutes, about
250 CPU minutes. Chopping costs about 4.5 CPU minutes per simulated
millisecond (3.3 in the plan), and psrr takes 40 %.

============  ====  =============  =======
bench         runs  s per run, tt  CPU min
============  ====  =============  =======
noise         3     3              0.2
offset        10    172            28
gain          24    136            55
psrr          10    601            99
loop          3     2              0.3
cmfb          3     4              0.6
current       1     56             0.9
psrr_hf       3     2              0.1
step          3     102            5
startup       6     65             6
full_scale    10    175 (ss_cold)  29
clock_stop    3     245            12
enable        3     126            6
clock_driver  3     71             3.5
gain_network  3     1              0
============  ====  =============  =======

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

The model bench simulates the output stage alone, with the input stage's
folding-node currents as ideal sources and a slow servo holding the
differential output. At ss_cold the operating point failed (gmin and source
stepping both gave up and the noise run that followed did not end in 10
minutes), and at ff_hot the outputs sat at vdd, because the deck's own default
of 12 µA overrode the bench's folding current and the fixed part of the sinks
took more than that. With no conductance at the folding nodes, Newton has
nothing to hold them while the sinks and the sources disagree. The deck now
takes the input stage as a Norton source, its current and output conductance
at the same folding-node voltage from the input stage's own deck, with
nodesets from the enabled tt state, and it has no defaults of its own. A weak
servo (100 nS), which resolves the current that holds each output, again left
ss_cold without an operating point, so the servo is strong (100 µS) for the
operating point and the small-signal runs and is weakened only for the last
sweep. ``signoff sim signoff/akarel.toml model --corner C`` then converges at
tt, ss_cold and ff_hot, and the sinks carry 7.39 µA at ss_cold, as in the
whole amplifier's operating point there.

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

``cm_step_phase_margin`` reads 46.3° at ff_hot against 53.2° from the cmfb
probes, and 51.5° to 57.8° at the other corners and crossings. At ff and
105 °C the output devices need only 0.58 V of gate drive, so both output
cascodes fall into triode (PMOS 0.16 V against a Vdsat of 0.22 V, NMOS
0.13 V against 0.22 V). The output node's common-mode impedance at 400 kHz
then rises from about 520 Ω to 3.8 kΩ, which costs about 6° of CMFB margin
and lifts the step's peak from 0.6 mV to 2.6 mV (ff_hot_low 46.7°,
ff_hot_wcs 51.5°). The same low output-stage gain shows in the model, whose
DC transimpedance is 1.6·10⁸ Ω at ff_hot against 2·10¹⁰ Ω at tt. Cascode bias
resistors xrcn and xrcp of 350 µm in place of 500 µm, tried in a copy, gave
59.5° and 53.5° at ff_hot, but leave the sinks 0.32 V against their 0.21 V
Vdsat, which the unchopped offset needs, and offset and gain were not run with
samples on it, so the design is unchanged and the item is on the pending list.
Runs: ``signoff sim signoff/akarel.toml cm_step --corner ff_hot`` and ``cmfb``
and ``cm_step`` at the crossings, 2026-12-23.

Output-stage headroom at every corner
-------------------------------------

The held operating point at gain 100 put both output cascodes in triode at
ff_hot (PMOS 0.16 V against a vdss of 0.22 V, NMOS 0.13 V against 0.22 V).
The output gates above them fall with Vth (the NMOS gate is 0.59 V at
ff_hot), while the sink drop, set by the core's PTAT current through rppd,
rises with temperature, and the cascodes ran in moderate inversion. The model's
loop gain at gain 100 fell to 48 dB. Four changes share the fix. The sinks are
three times wider and the cascodes run at 2u (PMOS) or 4u with twice the width
(NMOS), so both sit in weak inversion where vdss is about 4 UT and tracks the
drop. The sink drop is 200k (xrcn 390u), which leaves the sinks 80 to 100 mV
above vdss. The output PMOS is 16u/2u, so its Vsg of about 0.85 V leaves room
for the recycling mirrors and the PMOS cascodes. The vcmfb part of the sinks
keeps its size, because three times its gate capacitance took the common-mode
step margin at ff_hot to 42.7°. The NMOS cascodes were tried at 2u first,
where the sinks' higher output conductance raised the unchopped offset (model
2.89 µV at 1 sigma against 2.35), so they keep 4u at twice the width (2.18 µV).
The headroom bench now reads 104.5, 87.8 and 84.6 mV at tt, ss_cold and
ff_hot and 73.4 to 110.1 mV at the seven crossings, the model's loop gain is
86.4, 85.8 and 90.6 dB, and ``offset_phases`` over 10 samples reads -3.98 to
1.89 µV against -4.3 to 2.0 before. Runs: ``signoff sim signoff/akarel.toml
headroom``, ``model``, ``offset_phases --samples 10``, ``cmfb`` and ``cm_step``
at the three corners, and ``signoff sim signoff/crossings.toml headroom``,
on the schematic output stage, 2026-12-23.

Full scale stopped at ff_hot
----------------------------

Sample 10 of ``full_scale`` at ff_hot stopped at 176 ns with "timestep too
small" at inp on commit bab9825, inside the 1 µs supply ramp, where the edge
steps already limit the step to 20 ns. The deck went through with
``swimpact=0`` in a copy of the kit's models outside the project, so it is the
impact-ionisation NaN of the kit's PSP model at a wild Newton iterate (see
Simulator settings for a two-core CI). A 10 ns breakpoint spacing through the
ramp, ``method=trap``, or a ramp of 0.5, 2 or 5 µs each let the same sample
through, and ``gmin=1e-15`` did not. Stepping the ramp every 10 ns
(``bench/ramp_steps.inc``) was not enough: in the CI run of commit 02113c7
sample 7 at tt stopped the same way at 285 ns. Only this bench applies its
input during the ramp (-20 mV from the bridge source at t = 0), while the
benches that hold the source at zero until the amplifier runs never stopped
there. The full-scale deck now holds the source at zero through the ramp and
moves it to its full-scale value from 2 µs to 3 µs, and both stopped decks
(bab9825 sample 10 at ff_hot, 02113c7 sample 7 at tt) then run through the
ramp. The benches use the kit's model unchanged. On the final deck all 30 samples of the three corners ran through, worst
-0.76 % at ss_cold and -0.49 % at ff_hot (-1.15 % there before). The record is cut to one period before
and one after the step (202 µs): on sample 5 at ff_hot it read -0.4992 %
against -0.4991 % from the 302 µs record. Runs: ``signoff sim
signoff/akarel.toml full_scale --samples 10`` (extracted), and the two
stopped decks run by hand to 5 µs, 2026-12-23.

Planted gain-network fault under extraction
-------------------------------------------

Once the benches simulate the drawn gain network, the planted slip in the
netlist alone (one g1 unit 36.85 µm long) no longer reached a bench, and the
extraction lost its net names, so ``gain_network_codes`` gave no value
instead of failing. That slip is now caught by LVS in the network's own
configuration. The fault that moves the gain is the base units' length typed
47.0 µm for 40.7 µm in the netlist and the layout script alike. Its first try
left cm unconnected, because the cm label sat 1 µm above the base head and
fell off the Metal3 riser when the head moved up. The label now sits halfway
along the riser, and the fault reads -12.6 % at code 0000 and -2.52 % at
code 0010 at tt. Run: ``signoff run`` on a trial configuration with the
network bench and the fault, 2026-12-23.

Cost of the extracted blocks
----------------------------

The gain network's extraction holds 259 devices, of which 171 are switch
fingers, and 1134 capacitors, and the output stage's 149 devices. Merged by
``akarel/merge_fingers.py`` they hold 114 and 44. The merge also drops every
dummy whose four terminals sit on one net, because the simulator still
evaluated those at every step: on the step deck at tt the output stage's three
merged dummy groups cost 13 % (97.9 s without them against 113.1 s).
Grounding the gain network's 902 couplings under 1 fF saved nothing
measurable, so the capacitors are kept as Magic writes them. The step deck at
tt now takes 102.6 CPU seconds against 84.5 s with the input stage alone drawn
(+21 %, of which about 4 % is the gain network), both decks run at once on the
same machine (ngspice on the ``step`` decks of ``signoff sim``, 2026-12-23).

Supply rejection at 10 MHz with the output stage drawn
------------------------------------------------------

The stretch row ``psrr_10mhz`` fell from 73.4 dB to 49.7 dB at tt (46.3 dB at
ss_cold) when the benches took the output stage's extraction. The supply
shields beside the signal tracks give foldp and foldn 74.6 fF and 72.3 fF of
wiring, and at 10 MHz that 2.3 fF difference to the supply is a differential
current of about 0.14 µA/V, roughly 1 mV/V at the input through Gm1. The row
gates nothing and is still met, so the layout is kept. Runs: ``signoff sim
signoff/akarel.toml psrr_hf`` at the three corners, 2026-12-23.
