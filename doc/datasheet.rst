Akarel datasheet
================

Akarel is a chopper-stabilized current-feedback instrumentation amplifier for
reading an on-die piezoresistive stress bridge. The bridge drives Gm1 directly
through its own resistance, and the gain network feeds Gm2, so the bridge sees
only gate capacitance and chopper switches. Both transconductors are recycling
folded cascodes with K = 3 and share their recycling mirrors, so Gm1/Gm2
depends on the tail currents alone and the gain is 1 + 2Rf/Rc to within the
tail match. Choppers at both inputs (CH1, CH2), at the folding nodes (CH3) and
at the sinks (CH4) move the offset and flicker noise of everything ahead of the
cascodes to 20 kHz, and averaging over whole chopper periods removes them.

All figures here come from the sign-off run that CI made in a fresh clone on
2026-12-23 (commit e03d67e), which the README's table also comes from, unless
another run is named. That run simulates the input stage and its choppers as extracted from
their layout (capacitance only, parallel fingers merged) and the other blocks
from their schematics.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - function
   * - vdd, vss
     - 3.0 to 3.6 V supply
   * - inp, inn
     - bridge inputs, common mode near vdd/2
   * - outp, outn
     - differential outputs, common mode vdd/2, 5 pF each
   * - ck1, ck2
     - 20 kHz two-phase chopper clock: ck1 high selects phase 1, ck2 high phase 2, both low hold the phase
   * - en
     - high enables; low draws under 1 µA
   * - g3 g2 g1 g0
     - gain code, gain = 1 + 2Rf/Rc: 0000 gives 20, 0001 50, 0010 100, 0100 200, 1000 30, others the sum of the branch weights

Operation
---------

The bench clock is 20 kHz with the two phases separated by gaps. The clock
driver latches the phase on the clock pins, so a gap of any length, or a
stopped clock, holds the last phase; it makes its own dead time between p1 and
p2 (88 ns at tt, 76 ns at ff_hot, 103 ns at ss_cold) and switches q and qb in
the middle of it. The output carries a square-wave ripple of G·Vos at the
chopper frequency, where Vos is the raw offset of the transconductors (485 µV
at 1σ over 10 samples at tt, ``offset_phases``), so a reading must be averaged
over whole chopper periods. At gain 200 that ripple is about ±0.10 V at 1σ on
top of the signal.

With en low the bias core, the CMFB reference divider and tail, the output
gates and the clock inputs are switched off, and the amplifier draws 0.016 µA
at tt (``enable``). When en rises, the bias restarts through its start-up
circuit in about 5 µs.

Characteristics
---------------

.. list-table::
   :header-rows: 1

   * - parameter
     - tt
     - range over corners
     - bench
   * - input noise at 20 kHz, gain 100 (estimate, choppers held)
     - 33.6 nV/rtHz
     - 32.4 to 36.3
     - noise
   * - residual offset, 10 samples
     - 0.01 to 4.4 µV
     - tt only
     - offset
   * - gain error at code 100, 8 samples a corner
     - -0.69 to +0.14 %
     - -0.80 to +0.15 %
     - gain
   * - supply rejection at 1 kHz, 10 samples
     - 126.5 dB or more
     - tt only
     - psrr
   * - supply rejection at 10 MHz
     - 74.1 dB
     - 72.0 to 74.1
     - psrr_hf
   * - loop crossover and phase margin at gain 20
     - 465 kHz, 72.6°
     - 66.3° to 74.9°
     - loop
   * - common-mode loop phase margin
     - 61.0°
     - 53.2° to 63.1°
     - cmfb
   * - supply current, enabled
     - 87.4 µA
     - 66 to 122 µA
     - current, startup
   * - supply current, en low
     - 0.016 µA
     - 0.013 to 0.033 µA
     - enable
   * - start-up after a 1 µs supply ramp
     - 4.0 µs
     - 5.0 to 5.4 µs
     - startup

The step response and the loop gain at tt are drawn below (``make plots``,
``akarel/plots.py``, from the records of the same run).

.. image:: step_tt.png

.. image:: loop_tt.png

The noise is an estimate: ngspice has no periodic noise analysis, so the noise
bench holds the choppers in phase 1 and runs ``.noise``. The model that will
give linearity and long spectra is not built yet.

Layout
------

Only the input stage is drawn so far. It occupies 174.4 µm × 77.5 µm
(13 514 µm², ``signoff run signoff/input_stage.toml``, which also runs DRC and
LVS on it). The Gm1 and Gm2 input devices form one row of 32 fingers of
25/4 µm with a dummy at each end, and each of the eight half-devices has four
fingers placed about the row's common centroid. Below the row, the two tails
are interdigitated as seven 8.5/14 µm units each around their reference diode.
Above it, the recycling mirrors form a row of eight finger pairs, in which each
1:3 mirror is centred on its own diode. CH1 and CH2 sit at the two ends as
mirror images, and the two halves of CH3 sit at the ends of the mirror row.
The signal tracks run in groups separated by vss tracks, so mirror-image nets
are loaded equally, to within 0.1 fF on the gate and output nets. The picture
is drawn from the GDS by ``make layout-png`` (``layout/plot_layout.py``).

.. image:: input_stage_layout.png

