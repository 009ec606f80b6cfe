Design notes
============

Each design failure met while building the first transistor-level amplifier,
with its cause and fix. Figures come from the schematic at tt unless a corner is
named, each from the bench named beside it.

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
samples of the ``offset`` bench (gmin and source stepping both fail). The
constant-gm core and the clock driver's phase latch each have more than one
state, and with both clock pins low at time zero the latch has no preferred
one. Three changes were made: the bench clock opens with ck1 high, the
transient benches start from a 1 µs supply ramp with ``uic`` so that no
operating point is needed, and ``rshunt=1e12`` was added to the simulator
options for the small-signal benches.

Timestep too small at the inputs
--------------------------------

Transients stopped with "timestep too small" at node inp, at clock edges. The
inputs had only the chopper switches' junctions on them. A 50 fF wire load on
each input wire in the top level, and 1 pF for the bridge and its wiring in the
bench, removed most of the failures; two of ten mismatch samples of the
``offset`` bench still stop at a clock edge.

Bias block
----------

Without its start-up device the constant-gm core started by itself at ff_hot on
a 1 ms ramp, because the leakage of the K = 4 device grew into a full start. An
off NMOS that leaks more than that device now holds the zero state. The core
current is close to PTAT, and the bcs resistors add about 10 %, so the source
resistor was lengthened until tt sits 7 % low (1.85 µA for 2 µA) and both
extreme corners stay within ±30 %.

Clock driver
------------

Dead times and duty errors were first wrong by up to 15 ns, because the
simulator stepped past the slow RC delay nodes; the block bench uses
``trtol=1``. The phase start first depended on which clock pin fired (2.6 ns of
duty error), because ck1 and ck2 went into gates with different thresholds;
both now go into identical NANDs, which brought the error to 0.2 ns. q and qb
crossed 0.2 V away from mid-supply until the first inverter of the q path was
made as small as the others.

Residual offset
---------------

The ``offset`` bench reads 2.6 µV to 72 µV over the samples that finish, against
the 30 µV limit. The output plateaus of the two phases are not symmetric about
zero, so the residue is an offset that the choppers do not modulate, not an
unequal settling of the ripple. Its source is not found yet, and the row is on
the pending list.
