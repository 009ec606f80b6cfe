Design notes
============

Each design failure met while building the amplifier and drawing its input
stage, with its cause and fix. Figures come from ``signoff sim`` runs of the
bench named beside them at tt while designing, unless a corner or the whole
sign-off run is named. Sections up to "CPU time per bench" simulate the
schematic alone; later ones simulate the extracted input stage (capacitance
only) with the schematics of the other blocks, unless they say otherwise.

Common-mode loop margin of 38°
------------------------------

The ``cmfb`` bench read 38° at code 1111 with 0.4 pF feed-forward capacitors
from each output to cm. The plan counted only the 105 kΩ at cm, but cm also
sees Gm2's gate capacitance (about 0.8 pF a side) through the two 10.5 kΩ base
halves, which gives a pole near 0.6 MHz, right at the common-mode crossover.
Raising each feed-forward capacitor to 2 pF brought the margin to 63.6° at tt,
and the differential margin stayed at 75° (``loop`` bench).

Supply current of 1.9 µA with en low
------------------------------------

The output stage pulled its output gates to the rails when disabled, but the
floating class-AB pairs still had their gate bias, so they conducted from the
pulled-up PMOS gate node to the pulled-down NMOS gate node. Their gates are now
pulled off as well, and the ``enable`` bench reads 0.016 µA while disabled.

Operating point lost in mismatch samples
----------------------------------------

With mismatch, the operating point of the whole amplifier failed in most
samples of the ``offset`` bench, and later in the ``loop`` bench at tt (gmin
and source stepping both fail). The constant-gm core and the clock driver's
phase latch each have more than one state, and with both clock pins low at time
zero the latch has no preferred one. Three changes were made: the bench clock
opens with ck1 high, the transient benches start from a 1 µs supply ramp with
``uic`` so that no operating point is needed, and ``rshunt=1e10`` is in the
simulator options for the small-signal benches. A shunt of 1e12 was not enough
once the cascodes grew; 1e10 lowers the impedance of the output stage's gate
nodes by under 2 %.

Timestep too small at clock edges
---------------------------------

Transients stopped with "timestep too small" at node inp, a few nanoseconds
after a clock edge, in up to nine of ten mismatch samples. The inputs first
had only the chopper switches' junctions on them, so a 50 fF wire load on each
input wire in the top level and 1 pF for the bridge and its wiring in the bench
were added, which was not enough alone. ``method=trap`` failed elsewhere, and a
looser ``vntol`` or ``reltol`` moved the failure to another edge. The run went
through with ``trtol=1``, which keeps the steps short through the RC delay
nodes of the clock driver, as its block bench had already shown. The CPU time
per simulated millisecond stayed about the same.

Unchopped offset from the cascodes
----------------------------------

With the first sizes, the ``offset`` bench read 2.6 µV to 72 µV over the
samples against the 30 µV limit, and the output plateaus of the two chopper
phases were not symmetric about zero. A run that holds the clock in each phase
in turn (``offset_phases``) gave the same unchopped part, 49 µV at 1σ, and
with the output stage's mismatch switched off it fell to 5 µV. The PMOS and
NMOS cascodes sit after CH3 and CH4, so their Vgs mismatch is not chopped, and
it moves the folding and sink nodes. The recycling mirrors' outputs had only
0.24 V across them and the sinks 0.2 V, close to the edge of saturation, so
that voltage became a current offset through their output conductance. The
cascodes are now 112/4 µm (PMOS) and 56/4 µm (NMOS), and the bias resistors
leave 0.33 V on the mirrors and 0.36 V on the sinks; the unchopped part fell to
2 µV at 1σ (``offset_phases``, 10 samples at tt).

Bias block
----------

Without its start-up device the constant-gm core started by itself at ff_hot on
a 1 ms ramp, because the leakage of the K = 4 device grew into a full start. An
off NMOS that leaked more than that device held the zero state for a while; it
was removed again (see "Start-up fault without the zero-state keeper"). The core
current is close to PTAT, and the bcs resistors add about 10 %, so the source
resistor was lengthened until tt sits 7 % low (1.85 µA for 2 µA) and both
extreme corners stay within ±30 % (``bias_startup`` block bench).

Clock driver
------------

Dead times and duty errors were first wrong by up to 15 ns, because the
simulator stepped past the slow RC delay nodes; the block bench uses
``trtol=1``. The phase start first depended on which clock pin fired (2.6 ns of
duty error), because ck1 and ck2 went into gates with different thresholds;
both now go into identical NANDs, which brought the error to 0.2 ns. q and qb
crossed 0.2 V away from mid-supply until the first inverter of the q path was
made as small as the others (``clock_driver`` block bench).


Start-up fault hidden by the node shunts
----------------------------------------

The planted fault that deletes the bias start-up device was not caught by
``startup_current``: the core still started, 200 µs to 700 µs after the ramp.
The 1e10 node shunts of the simulator options draw about 300 pA from the
core's PMOS gate line, which is enough to pull it out of its zero-current
state. The startup bench does not need an operating point, so it sets the
shunts to 1e15, below the devices' own leakage. With the fault the supply
current then stays at 1.8 µA at tt; without it the bench reads 87 µA at tt,
66 µA at ss_cold and 122 µA at ff_hot, settling within 5.2 µs of the 1 µs
ramp.

CPU time per bench
------------------

Times per run at tt from the first whole sign-off run (schematic, one ngspice
thread a run, eight runs at a time on eight cores), with the total of all runs
of the bench at every corner and sample. The whole spec check took 32 minutes
of wall time, about 250 CPU minutes. Chopping transients cost about 4.5 CPU
minutes per simulated millisecond, somewhat above the 3.3 that the plan
assumed, and the psrr bench alone takes 40 % of the total. On a two-core
machine the run would take about two hours.

.. list-table::
   :header-rows: 1

   * - bench
     - analysis
     - runs
     - s per run at tt
     - CPU min, all runs
   * - noise
     - .ac and .noise at 20 kHz
     - 3
     - 3
     - 0.2
   * - offset
     - 0.6 ms transient
     - 10
     - 172
     - 28
   * - gain
     - 0.5 ms transient
     - 24
     - 136
     - 55
   * - psrr
     - 2.2 ms transient
     - 10
     - 601
     - 99
   * - loop
     - two .ac sweeps
     - 3
     - 2
     - 0.3
   * - cmfb
     - four .ac sweeps
     - 3
     - 4
     - 0.6
   * - current
     - 0.2 ms transient
     - 1
     - 56
     - 0.9
   * - psrr_hf
     - two .ac points
     - 3
     - 2
     - 0.1
   * - step
     - 0.35 ms transient
     - 3
     - 102
     - 5
   * - startup
     - 1.3 ms transient, static clock
     - 6
     - 65
     - 6
   * - full_scale
     - two 0.3 ms transients, ss_cold
     - 10
     - 175 (ss_cold)
     - 29
   * - clock_stop
     - 1.5 ms transient
     - 3
     - 245
     - 12
   * - enable
     - 0.5 ms transient
     - 3
     - 126
     - 6
   * - clock_driver
     - 0.76 ms transient, driver alone
     - 3
     - 71
     - 3.5
   * - gain_network
     - 64 operating points
     - 3
     - 1
     - 0

Start-up fault without the zero-state keeper
--------------------------------------------

The bias core carried an off NMOS on ngate (xmn4, 200/0.45 µm), the keeper
described under "Bias block". It served only to make the planted start-up
fault fail at ff_hot, where the leakage of xmn3 otherwise starts the core by
itself. It also drew leakage from ngate in normal operation (the bias block's
supply current was 0.4 % lower at ff_hot in ``bias_startup``), and a circuit is
not made weaker so that a fault gets caught, so it was removed and
``tests/faults/no_startup.patch`` was re-based onto the shorter netlist.

The fault is still caught, because ``startup_current`` fails as soon as one
corner fails. With the patch applied the core stays at zero current at tt and
ss_cold, while at ff_hot it starts from leakage on both ramps, 464 µs after the
1 µs ramp. The figures below come from ``signoff sim signoff/akarel.toml startup
--corner C -j 2`` on the schematic, with the input stage from its extracted
layout (capacitance only), in a clean copy and in a copy with the patch.

.. list-table::
   :header-rows: 1

   * - startup_current, 1 µs / 1 ms ramp
     - tt
     - ss_cold
     - ff_hot
   * - without the start-up device
     - 1.76 / 1.56 µA
     - 1.09 / 1.10 µA
     - 122.1 / 122.1 µA
   * - complete design
     - 87.2 / 87.2 µA
     - 66.2 / 66.2 µA
     - 122.1 / 122.1 µA

The complete design settles within 4.0 µs (tt), 4.8 µs (ss_cold) and 5.1 µs
(ff_hot) of the 1 µs ramp (``startup_time``).

Bias restart read as 200 µs
---------------------------

An earlier ``bias_startup`` run read a restart time of 200 µs, which is exactly
its window after en rises. The deck took the supply current against its own
mean over the last 10 µs of the run, so the figure told how close the current
ended to itself, not whether the core had come back. The 200 µs was reproduced
only with the start-up fault planted and node shunts of 1e10 in the deck, at
ff_hot on both ramps, because the shunt current was still lifting the dead
core when the run ended. The same deck read 0.011 µs at tt for a core that never
restarted, and 4.1 µs to 5.7 µs for the complete design at every corner, with
or without the keeper and the shunts.

The deck now takes each output current against its settled value before en
falls, and an output below half its design current counts as not started for
the whole window. ``start_us`` is the later of the start after the supply ramp
and the restart after en rises, and each ramp is a run of its own. From
``signoff sim signoff/akarel.toml bias_startup --corner C -j 2`` on the
schematic it reads 5.0 µs at tt, 5.7 µs at ss_cold and 4.2 µs at ff_hot, and
200 µs at all three corners with the start-up fault planted, where the core
does not come back after en rises even at ff_hot.

Crossings of supply, temperature and passives
---------------------------------------------

CI runs every row at tt, ss_cold and ff_hot. Each block's shortest bench was
also run once, outside CI, at the crossings that the specification's supply
(3.0 to 3.6 V) and temperature (-20 to 105 °C) ranges allow. Every figure
below is a simulation with the extracted input stage (capacitance only) and
the schematics of the other blocks. Each run was

.. code-block:: sh

   signoff sim signoff/crossings.toml BENCH --corner CORNER -j 2

with ``--samples 0`` for ``gm_ratio`` (nominal) and both supply ramps, 1 µs
and 1 ms, for ``startup`` (``--at ramp=1u,1m``). The rows that judged the
first pass were copied unchanged from the specification's and the project's
own. Those met at every crossing have since been taken out of the
configuration, so these commands now print their figures without judging
them. ss_cold itself is a CI corner and was left out. CI never runs
``bias_startup``, which has no row, nor ``gm_ratio`` at ss_cold, so these two
were run there with the same command on ``signoff/akarel.toml``.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - supply (V)
     - temperature (°C)
     - passives
   * - ff_hot_low
     - ff
     - 3.0
     - 105
     - bcs
   * - ss_cold_bcs
     - ss
     - 3.0
     - -20
     - bcs
   * - ff_hot_wcs
     - ff
     - 3.6
     - 105
     - wcs
   * - ss_hot
     - ss
     - 3.0
     - 105
     - wcs
   * - ff_cold
     - ff
     - 3.6
     - -20
     - bcs
   * - tt_bcs
     - tt
     - 3.3
     - 27
     - bcs
   * - tt_wcs
     - tt
     - 3.3
     - 27
     - wcs

The first pass ran on the gain network as it stood before the change
described below. Its results are in the table, with the row's bound and the
CPU seconds of one run (signoff and ngspice together, including the input
stage's extraction). Figures outside their bound are marked "missed".

.. list-table::
   :header-rows: 1

   * - bench
     - row (unit)
     - bound
     - ff_hot_low
     - ss_cold_bcs
     - ff_hot_wcs
     - ss_hot
     - ff_cold
     - tt_bcs
     - tt_wcs
     - CPU s
   * - bias_startup
     - no row, tail current (µA)
     - none
     - 2.51
     - 1.82
     - 2.03
     - 2.01
     - 1.85
     - 2.10
     - 1.66
     - 3
   * - clock_driver
     - clock_dead_time (ns)
     - 50 to 150
     - 78.3
     - 73.1
     - 107.9
     - 113.4
     - 68.8
     - 73.7
     - 104.4
     - 60 to 76
   * - clock_driver
     - clock_dead_time_back (ns)
     - 50 to 150
     - 78.3
     - 73.2
     - 108.0
     - 113.5
     - 68.8
     - 73.8
     - 104.5
     -
   * - clock_driver
     - clock_duty (ns)
     - ±10
     - -0.4
     - -0.4
     - -0.2
     - -0.4
     - -0.2
     - -0.2
     - -0.2
     -
   * - gain_network
     - gain_network_codes (%)
     - ±0.1
     - -0.143 missed
     - -0.146 missed
     - 0.039
     - -0.217 missed
     - 0.093
     - -0.041
     - 0.026
     - 1 to 2
   * - gm_ratio
     - gm_ratio (%)
     - ±1
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 2 to 3
   * - loop
     - phase_margin (°)
     - ≥ 55
     - 67.7
     - 72.0
     - 72.1
     - 75.1
     - 71.0
     - 71.3
     - 75.1
     - 4 to 7
   * - cmfb
     - cmfb_phase_margin (°)
     - ≥ 45
     - 54.8
     - 60.5
     - 60.4
     - 64.6
     - 60.1
     - 60.4
     - 64.8
     - 7 to 12
   * - noise
     - noise (nV/rtHz)
     - ≤ 60
     - 37.0
     - 30.5
     - 38.5
     - no value
     - 29.0
     - 32.6
     - 34.5
     - 5 to 15, 93 at ss_hot
   * - psrr_hf
     - psrr_10mhz, stretch (dB)
     - ≥ 40
     - 38.1 missed
     - 40.7
     - 36.9 missed
     - no value
     - 41.7
     - 41.0
     - 39.1 missed
     - 5 to 16, 96 at ss_hot
   * - step
     - function (mV)
     - 475 to 525
     - 497.6
     - 499.3
     - 499.2
     - 498.8
     - 500.5
     - 499.8
     - 500.1
     - 114 to 142
   * - startup
     - startup_time, 1 µs and 1 ms ramps (µs)
     - ≤ 100
     - 5.5, 0
     - 3.8, 0
     - 6.1, 0
     - 4.2, 0
     - 3.6, 0
     - 3.5, 0
     - 4.6, 0
     - 147 to 192 for both ramps
   * - startup
     - startup_current, both ramps (µA)
     - ≥ 30
     - 117.6
     - 83.6
     - 97.2
     - 93.8
     - 88.1
     - 98.3
     - 78.3
     -
   * - startup
     - startup_common_mode, both ramps (mV)
     - ±50
     - 13.9
     - 9.1
     - 12.7
     - 12.6
     - 9.0
     - 10.9
     - 9.2
     -

The 70 runs took 49 CPU minutes. At ss_cold the bias core gives 1.44 µA
of tail current, 28 % under its 2 µA target and inside the ±30 % window, and
``gm_ratio`` reads 0.000 %.

The main loop keeps its margin at the passive crossings that the design
review asks for (Design review, R4): 71.0° at ff_cold (3.6 V, bcs), 71.3° at
tt_bcs and 75.1° at tt_wcs. The lowest margin of all crossings is 67.7° at
ff_hot_low, where bcs capacitors meet the fastest transistors at low supply.

Gain network error at the crossings
-----------------------------------

``gain_network_codes`` missed at three crossings, by the most at ss_hot
(-0.217 % at code 0110). The error grew with the share of the switched branches
in Rc and was near zero at code 0000, which has no gate. Each centre gate was
0.34 % of its branch at tt, and its branch resistors were shortened by that
much. The gate's on-resistance does not track the rppd units. Over the
corners it spans 0.63 to 1.85 times its tt value (g1: 10.8 Ω at ff_cold,
17.2 Ω at tt, 31.9 Ω at ss_hot), and the rppd sheet moves by ±10 % with the
passive corner. Slow or hot transistors at 3.0 V with bcs resistors therefore
read low, and fast cold transistors with wcs resistors read high (+0.093 % at
ff_cold). Wider gates cut the error only in proportion to their width, and
about five times the width would have been needed, with its capacitance on
the common-mode loop's sense path.

Rf and the base branch now carry always-on transmission gates of the same
share of their resistance (4.7/2.8 µm at the fbp and fbn ends of Rf, 95/57 µm
in each base half on the fbp and fbn side), and every switched unit is back
to full length. The g0, g2 and g3 gates were resized to the g1 gate's exact
share (75/45, 450/270 and 25/15 µm). The on-resistance then appears in Rf and
Rc alike and cancels in the ratio. The same command on the changed network
gives the figures below, with the CI corners run on ``signoff/akarel.toml``.
A scratch copy of the crossings configuration with two more corners gave
-0.336 % before the change and +0.028 % after it at ss hot with bcs passives,
and +0.135 % and +0.004 % at ff cold with wcs passives.

.. list-table::
   :header-rows: 1

   * - row
     - tt
     - ss_cold
     - ff_hot
     - ff_hot_low
     - ss_cold_bcs
     - ff_hot_wcs
     - ss_hot
     - ff_cold
     - tt_bcs
     - tt_wcs
   * - gain_network_codes (%)
     - 0.010
     - -0.015
     - 0.020
     - 0.023
     - -0.014
     - 0.016
     - 0.020
     - 0.009
     - 0.014
     - 0.008
   * - phase_margin (°)
     - 72.7
     - 75.0
     - 66.5
     - 66.9
     - 71.2
     - 71.4
     - 74.5
     - 70.1
     - 70.5
     - 74.4
   * - cmfb_phase_margin (°)
     - 60.9
     - 63.0
     - 53.1
     - 53.1
     - 58.6
     - 58.6
     - 62.8
     - 58.1
     - 58.5
     - 62.9
   * - noise (nV/rtHz)
     - 33.6
     - 32.4
     - 36.3
     - 36.9
     - 30.6
     - 38.5
     - not run
     - 29.0
     - 32.6
     - 34.5
   * - psrr_10mhz, stretch (dB)
     - 40.2
     - 38.9
     - 39.0
     - 38.7
     - 40.9
     - 37.3
     - not run
     - 41.9
     - 41.1
     - 39.2

The added gates cost about 2° of common-mode margin and under 1° of loop
margin. The step bench reads 500.0 mV at tt and 499.9 mV at ss_hot.
``gain_network_codes`` stays in ``signoff/crossings.toml`` at ff_hot_low,
ss_cold_bcs and ss_hot, where it missed, for about 5 CPU seconds in CI.

Cases closed after the crossings
-------------------------------

Three cases were left open by the first crossing runs and have since been
closed. The figures come from ``signoff sim signoff/crossings.toml BENCH
--corner CORNER -j 2`` on the final drawing of the input stage (extracted,
capacitance only, fingers merged) and the schematics of the other blocks.

At ss_hot the noise and psrr_hf benches gave no value, because their operating
point failed in gmin and source stepping and then in the transient fallback.
Unlike the probed loop benches, these decks had no nodesets for the bias core
and the clock driver's latches. They now include ``bench/held_op.inc`` with
the same guesses, and ss_hot reads 40.6 nV/rtHz and 70.5 dB. The noise row stays
in ``signoff/crossings.toml`` at ss_hot.

The stretch row at 10 MHz missed at five corners, down to 37.3 dB at
ff_hot_wcs, while ``--schematic`` gave 74.3 dB at tt. The first drawing of
the input stage coupled dl 25.8 fF to g2n where dr coupled 4.4 fF to g2p, and
dr 25.9 fF to xl where dl coupled 5.8 fF to xr. Averaging every mirrored pair of
wiring capacitors in the extracted netlist restored 69.7 dB at tt_bcs, against
41.0 dB as drawn. The routing is now symmetric, with vss tracks between the
signal groups, and mirror-image nets agree to 0.1 fF. The row reads 70.5 dB
to 75.5 dB over the crossings, and stays in ``signoff/crossings.toml`` at
ff_hot_wcs.

The ``gm_ratio`` bench held both folding nodes at 2.96 V whatever the supply.
In the amplifier they sit about 0.4 V under vdd (2.59 V at ff_hot_low), so at
3.0 V the recycling mirrors' outputs kept only 40 mV and Gm1 fell from
145 µS at tt_bcs to 39 µS at ss_hot. The bench now holds them at vdd - 0.4 V,
and Gm1 reads 145 µS at tt, 157 µS at ss_cold and 125 µS at ff_hot.

One case is open. At ff_cold the ``cmfb`` bench has found no operating point
since the symmetric routing, the merged fingers and the 1 aF node shunts came
in (it read 60.1° before them). gmin and source stepping fail,
and ngspice's transient fallback ran for over 12 CPU minutes without an end,
so the run was stopped. ``loop`` and ``psrr_hf`` converge there once the
decks use the Sparse solver (70.1° and 76.9 dB). ff_cold is not a
CI corner, and the case is listed in ``signoff/pending``.

Node shunts out of the transients
---------------------------------

The node shunts (``rshunt=1e10``) were in the simulator options of every run,
and they started the bias core without its start-up device, so they could hide
any other stuck state as well. They are now in ``bench/shunts.inc``, which
only the decks that need an operating point include (``noise``, ``loop``,
``cmfb`` and ``psrr_hf``). Every transient starts from a supply ramp with
``uic`` and runs without them. The zero-state keeper that the start-up fault
once needed is gone, see "Start-up fault without the zero-state keeper".

Operating point of the small-signal benches
-------------------------------------------

signoff noted that ``loop`` and ``cmfb`` reached their operating point only
through ngspice's transient fallback, which can leave the clock driver's latch
or the bias core in a wrong state. gmin and source stepping failed at ff_hot,
because with no guess the bias core and the phase latches have more than one
solution. The probed top level (``bench/probed_top.inc``) and the other
small-signal decks (``bench/held_op.inc``) now set nodesets from the enabled
phase 1 state: the bias gate lines near their running values, the start-up
detector high, and each latch in the state that ck1 high gives. The
operating point then converges directly at every CI corner, and the margins
are unchanged to 0.1°.

With the KLU solver, tried for the transients, the operating point of
``loop`` and ``psrr_hf`` failed at ff_cold and that of ``psrr_hf`` at tt, and
ngspice has no ``.noise`` with KLU, so every deck keeps the default Sparse
solver.

Simulator settings for a two-core CI
------------------------------------

The whole CI run took about 257 CPU minutes on the schematic, and the
extracted input stage made each transient about 12 % slower, against a budget
of 180 CPU minutes that a two-core machine can finish within two hours. The
chopping transients cost nearly all of it, because every clock edge sets off
the clock driver's chain of gates and each chopper period needs about 1800
time points. Four changes were kept, and none drops a corner, a sample or a
row.

The records were cut to the periods that they measure. The gain bench now
averages two whole chopper periods either side of its step in place of four,
and the step, offset and psrr benches start measuring one chopper period
after the supply ramp in place of three. On the same records the shorter
windows gave the same figures to 1e-5 of the gain, 0.001 µV of offset and
0.01 dB of rejection, because the amplifier has settled within its first
chopper period. The gain record fell from 502 µs to 302 µs, offset from
602 µs to 502 µs, psrr from 2.202 ms to 2.102 ms and step from 352 µs to
302 µs.

Magic writes each finger of the input stage as a transistor of its own, 89
in all where the schematic has 31 instances, and each costs a PSP evaluation
at every time point. ``make extracted`` merges parallel fingers back into
multi-finger devices (``akarel/merge_fingers.py``), with their junction areas
and perimeters summed and every wiring capacitor kept, and the benches of the
whole amplifier simulate that netlist. The step bench then took 56 CPU
seconds in place of 68 and read the same 499.98 mV, and the loop, cmfb, noise
and psrr_hf figures moved by under 0.05 at the three corners.

The two benches with the clock held, ``startup`` and ``offset_phases``, run
with a 250 ns largest step (was 50 ns and 100 ns). offset_phases gave the same
figures to 0.0001 µV over its 10 samples, and startup_time read 4.066 µs
against 4.031 µs, against a limit of 100 µs. CI also runs at most four
simulations at once, because a run took up to twice as long with all eight
cores busy.

A plain 250 ns largest step for the chopping transients, first tried with the
KLU solver, took 65 % of the CPU time on one netlist and moved no figure at tt
by more than a tenth of its margin (largest moves: 0.03 mV of
``clock_stop_restart``, 0.027 dB of ``psrr``, 0.04° of ``cmfb_phase_margin``),
and the first whole CI run with it (and 1 aF node shunts) took 209 CPU
minutes with eight simulations at once on eight cores. That run lost 8 of its
64 chopping transients to "timestep too small", each exactly where ck2 starts
to rise, so a run with it would not reliably pass. These attempts were
recorded, most of them on the 8 lost runs, each run again from its own deck
and netlist (runs stopped by hand before their end are not counted):

.. list-table::
   :header-rows: 1

   * - change
     - runs that went through
   * - default ``trtol`` (7) in place of 1, on earlier netlists
     - few; most chopping runs stopped at an edge
   * - ``trtol=3``, ``method=trap``, ``reltol`` 3e-4 or 1e-3, or
       ``vntol=1e-5``, on earlier netlists
     - some; each setting stopped other runs
   * - 1 aF from every node to ground (``cshunt=1e-18``)
     - it was in the run that lost the 8
   * - breakpoints 40 ns and 20 ns ahead of each rising clock edge
     - 3 of 5
   * - clock edges drawn as smooth functions of time
     - 0 of 7
   * - ``abstol=1e-13`` (with the 1 aF shunts)
     - 5 of 6
   * - ``abstol=1e-14``
     - 4 of 5
   * - ``abstol=1e-15``
     - 6 of 7
   * - 100 ns largest step
     - 5 of 7
   * - 20 ns largest step
     - 2 of 2 tried

The cause was then found by running the failures again with a small library
loaded in front of ngspice (``LD_PRELOAD``) that counts the calls of ``log``
with an argument that is not positive. The clock driver alone, at a 250 ns
largest step with the default ``trtol``, fails the same way at its ck1 and ck2
edges (4 of 8 clock gaps from 150 ns to 270 ns), so it served as a three-second
case. In the two failing runs checked this way (the clock driver alone, and
the step bench at tt with a 250 ns step and the default ``trtol``), the kit's
PSP model (``psp103.osdi``) took the log of negative numbers at the failing
time point, and from then on every evaluation of every transistor got NaN
until ngspice gave up. The PSP code
has no Newton limiting (``$limit``) on any branch, so a Newton iterate can
step far outside the physical range; ngspice then starts each smaller step
again from the last iterate, which already holds NaN, so no step is small
enough. The node that ngspice names (inp, or ck1b in the clock driver alone)
is only the first node of the netlist: every node is NaN. The same count was
zero in the two runs checked that went through (the step bench at tt to
80 µs with ``trtol=1``, at 20 ns and 250 ns largest steps). In the model, switching off impact
ionization (``swimpact=0``) or the bulk resistor network (``rbulko``,
``rwello``, ``rjunso``, ``rjundo`` set to zero) in a copy outside the project
took the clock driver alone from 4 failures in 8 to none, so the wild iterate
comes through the impact-ionization current into the bulk nodes. Those copies
were for this test only; every bench uses the kit's model as it is. Small
capacitors on the driver's series nodes did not help (7 of 24 failed, as
without them).

The wild iterates come from steps that are long for the switching that they
cross. ``trtol=1`` keeps the steps inside each edge short, and a short largest
step kept the steps leading into the edges short as well, but it also cost
2500 time points a chopper period in the 24 µs between the edge groups, where
nothing switches. The chopping benches therefore now run at a 250 ns largest
step, and ``bench/edge_steps.inc`` (written by ``akarel/edge_steps.py``,
``make edge-steps``), included by ``bench/clock.inc`` and the ``clock_stop``
deck, holds a source on its own resistor whose breakpoints fall every 20 ns
from 0.2 µs before to 0.8 µs after each edge group of the bench clock, in
every chopper period. Inside those windows ngspice steps at least as finely
as with a 20 ns largest step; between them it takes 250 ns steps. The start-up ramp and
the input steps of the gain, full_scale, step and clock_stop benches fall
inside a window too.

The setting was checked on the 64 chopping transients of the CI run of
commit a1f351b, each run again from its own deck and netlist with only the
largest step and the include changed (outside CI, seven runs at once). All 64
went through (the same decks with a plain 100 ns step lost 4: enable and gain
at ff_hot and a full_scale sample, each where ck2 starts to rise). Their
figures moved by at most these amounts, against a tenth of each row's
margin at its worst sample:

.. list-table::
   :header-rows: 1

   * - figure
     - largest move over all samples and corners
     - tenth of the margin
   * - ``gain.error_pct`` (24 runs)
     - 0.0004 %
     - 0.07 %
   * - ``full_scale.error_pct`` (10 runs, ss_cold)
     - 0.0002 %
     - 0.07 %
   * - ``offset.vos_uv`` (10 runs, tt)
     - 0.0016 µV
     - 2.6 µV
   * - ``psrr.psrr_db`` (10 runs, tt)
     - 0.77 dB (worst sample 126.48 to 126.44 dB)
     - 4.6 dB
   * - ``step.out_step_mv`` (3 corners)
     - 0.002 mV
     - 2.5 mV
   * - ``clock_stop.out_step_mv`` / ``stopped_dev_mv``
     - 0.033 mV / under 0.00001 mV
     - 1.5 mV / 8.5 mV
   * - ``enable.idd_off_ua`` / ``recovery_pct``
     - 0.000005 µA / 0.000002 %
     - 0.1 µA / 0.1 %
   * - ``current.idd_ua``
     - none
     - 3.3 µA

On a pair of step runs at tt started together, the windows took 55 % of the
CPU time of a 20 ns largest step (89 s against 163 s); an offset sample took
73 % (119 s against 163 s) and the clock_stop run at tt 51 % (148 s against
293 s), each pair started together. The machine's own speed moved by more than that
during the day: the same clock-driver run took 3.0 s at 04:15 UTC and 5.3 s at
05:50 UTC with nothing else running, so only runs made side by side are
compared here, and the CI CPU time printed by ``.ci/run`` is the figure of
record (see the README).

The CI run of commit 469a155 in a fresh clone (2026-12-23, 06:02 to 07:00
UTC) passed, with every figure as in the run before to the README's
precision, and printed 3455 s of wall time and 224.2 CPU minutes, against
219.8 in the run of a1f351b. The seconds of each bench, summed over its runs
(wall time of each run, four at once), compare the two runs:

.. list-table::
   :header-rows: 1

   * - bench
     - a1f351b, s
     - 469a155, s
     - ratio
   * - psrr (changed)
     - 5715
     - 5114
     - 0.89
   * - gain (changed)
     - 2165
     - 2314
     - 1.07
   * - full_scale (changed)
     - 1782
     - 1810
     - 1.02
   * - offset (changed)
     - 1404
     - 1805
     - 1.29
   * - clock_stop (changed)
     - 727
     - 644
     - 0.89
   * - clock_driver (unchanged)
     - 182
     - 245
     - 1.35
   * - offset_phases (unchanged)
     - 118
     - 170
     - 1.44
   * - startup (unchanged)
     - 101
     - 136
     - 1.35
   * - noise, loop, overshoot, cm_step (unchanged)
     - 99
     - 165
     - 1.67

The unchanged decks ran 1.35 to 1.8 times slower than in the run before, and
the clock-driver case above took 3.4 to 5.1 s in four runs during this CI run
against 3.0 s at 04:15 UTC, so the machine was slower, and the changed
benches ran at 0.89 to 1.29 of their former times on it. The budget is therefore still not shown
met. Three settings are now recorded against it (20 ns largest step with the
records cut, 219.8 CPU minutes; a plain 250 ns step, which lost runs; 250 ns
with 20 ns steps through the edges, 224.2 CPU minutes on the slower machine),
and the item stays in ``signoff/pending``. Looser ``reltol`` (3e-4 and 1e-3)
brought back the NaN failures on the clock driver alone (2 and 10 of 24 runs).

After that CI run, ``trtol=2`` with the same windows was run on the same 64
chopping transients outside CI (07:04 to 07:35 UTC, seven at once, the decks
of a1f351b with only the largest step, the include and ``trtol`` changed).
All 64 went through, and against the CI run of 469a155 their figures moved
by at most 1.2 dB of ``psrr`` (tenth of the margin 4.6 dB), 0.0014 µV of
offset, 0.00005 % of gain, 0.008 mV of ``clock_stop_restart`` and less
elsewhere. Six of them were run in the same batch with ``trtol=1`` as well,
and took 63 % to 92 % of those runs' CPU time (558 s against 719 s in all).
Because ``trtol`` is one option for every transient of the configuration,
the other transients were then run with it too (2026-12-23, 08:30 to 08:34
UTC, eight at once): the 43 decks of the CI run of 469a155 for the startup,
bias_startup, bias_outputs, offset_phases, overshoot and cm_step benches and
for both start-up faults, each run twice from its own deck and netlist, once
as it was and once with only ``trtol=2``. The runs as they were gave the CI
run's figures exactly. With ``trtol=2`` all 43 went through, both faults still
failed their rows with the same figures to three digits, and the largest moves
against a tenth of each row's margin were:

.. list-table::
   :header-rows: 1

   * - figure
     - largest move over the corners and samples
     - tenth of the margin
   * - ``startup.time_us``
     - 0.12 µs (ss_cold, 1 µs ramp)
     - 9.5 µs
   * - ``startup.idd_ua`` / ``cm_error_mv``
     - none / none
     - 3.6 µA / 3.5 mV
   * - ``bias_startup.start_us``
     - 0.17 µs (ss_cold, 1 ms ramp)
     - 1.4 µs
   * - ``bias_outputs.worst_error_pct``
     - none
     - 0.17 %
   * - ``offset_phases.unchopped_uv``
     - 0.0000001 µV
     - 0.57 µV
   * - ``overshoot.pm_equiv_deg``
     - 0.013°
     - 1.4°
   * - ``cm_step.pm_equiv_deg``
     - 0.029° (ss_cold)
     - 1.1°

These 43 decks took 493 CPU seconds with ``trtol=2`` against 558 with
``trtol=1`` in the same batch. The clock-driver deck sets its own ``trtol=1``
after the configuration's options; its run at tt with ``trtol=2`` in the
configuration gave the same 64 printed figures as the CI run, so it keeps the
finer setting. The crossings and input-stage configurations run no transient,
so ``trtol`` moves none of their figures; they carry the same options so that
the project has one setting. ``trtol=2`` is now in all three configurations.

The CI run of commit e03d67e in a fresh clone (2026-12-23, 08:37 to 09:18
UTC, ``trtol=2`` in the configuration) passed: akarel SIGNOFF OPEN with only
``model_noise`` failing under its pending row, crossings and input_stage
SIGNOFF PASS, both akarel faults caught. It printed 2477 s of wall time and
161.7 CPU minutes, within the budget of 180. Against the CI run of 469a155 its
figures moved by exactly what the runs outside CI had shown (largest: 1.21 dB
of ``psrr``, 0.16 µs of ``bias_start``, 0.12 µs of ``startup_time``, 0.0014 µV
of offset, 0.029° of ``cm_step_phase_margin``). The seconds of each bench,
summed over its runs (wall time of each run, four at once), compare the two
runs:

.. list-table::
   :header-rows: 1

   * - bench
     - 469a155, s
     - e03d67e, s
     - ratio
   * - psrr
     - 5113
     - 4104
     - 0.80
   * - gain
     - 2315
     - 1645
     - 0.71
   * - full_scale
     - 1809
     - 1259
     - 0.70
   * - offset
     - 1806
     - 1053
     - 0.58
   * - clock_stop
     - 643
     - 324
     - 0.50
   * - enable
     - 391
     - 214
     - 0.55
   * - step
     - 229
     - 223
     - 0.97
   * - startup, offset_phases, overshoot, cm_step, both faults
     - 622
     - 443
     - 0.71
   * - clock_driver (setting unchanged)
     - 245
     - 183
     - 0.75
   * - noise, loop, cmfb, psrr_hf (no transient), current (one run)
     - 121
     - 140
     - 1.16
   * - all simulations of the three configurations
     - 13335
     - 9615
     - 0.72

Part of the fall is the machine's: the benches whose setting did not change
ran at 0.48 to 1.28 of their former times, and the clock-driver case above
took 2.8 s at 08:22 UTC, before this run, and 5.2 s at 08:56 UTC, during it. In runs side
by side ``trtol=2`` took 63 % to 92 % of the CPU time of ``trtol=1`` on the
chopping transients and 88 % on the other transients, so on a machine as slow
as during the run of 469a155 the whole run would come to about 180 CPU
minutes (an estimate from those ratios, not a run). The budget is met by the printed figure of this run, with that little
margin on a slow day.
