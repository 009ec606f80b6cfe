Design notes
============

Each design failure met while building the first transistor-level amplifier,
with its cause and fix. Figures come from the schematic, from ``signoff sim``
runs of the bench named beside them at tt while designing, unless a corner or
the whole sign-off run is named.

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
off NMOS that leaks more than that device now holds the zero state. The core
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
