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

Each figure below says where it comes from. "Extracted" figures simulate the
whole amplifier with the input stage, the gain network and the output stage
extracted from their layouts (Magic, capacitance only, parallel fingers merged
and shorted dummies dropped) and the bias, CMFB and clock driver from their
schematics. "Schematic" figures run one block's bench on its
schematic alone. "Model" figures come from the behavioural model, whose
parameters the model bench simulates at the same corner. Unless another run
is named, every figure and plot comes from the sign-off run that CI made in a
fresh clone on 2026-12-24 (commit dd6a621), which the README's tables also
come from.

The substrate-tie bands of the input and output stages (Layout, below) were
drawn after that run. The CI run of e84fb51, with them, passed in all six
configurations, with the worst figures of the rows without mismatch within one
unit of the last digit shown here. Magic now lists the input stage's devices
in another order, so each mismatch sample falls on other devices. In that run
the sampled rows read at tt (extracted): residual offset 0.44 to 4.08 µV, unchopped
offset -2.31 to 3.78 µV, raw offset 652 µV standard deviation, gain error -0.45
to +0.34 % (-0.52 to +0.36 % at ss_cold, -0.37 to +0.28 % at ff_hot), full-scale
gain error -0.43 to +0.22 % (-0.52 to +0.23 % at ss_cold, -0.35 to +0.17 % at
ff_hot), Gm1/Gm2 less 1 -0.27 to +0.43 %, supply rejection at 1 kHz 131.2 to
157.6 dB, and the channel's residual offset 1.17 to 3.94 µV.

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
stopped clock, holds the last phase. Each phase starts an RC ramp (rppd into a
MIM capacitor) when it is latched, so the driver makes its own dead time
between p1 and p2 (90 ns at tt, 105 ns at ss_cold, 78 ns at ff_hot) and
switches q and qb inside it. At the seven crossings of ``signoff/crossings.toml``
its bench reads 73 ns to 116 ns (schematic, ``signoff sim`` outside CI).

The output carries a square-wave ripple of G·Vos at the chopper frequency,
where Vos is the raw offset of the transconductors, so a reading must be
averaged over whole chopper periods. The raw offset has a standard deviation
of 548 µV over the 10 samples of ``offset_phases`` at tt (extracted), and the
model puts its 1σ at 476 µV to 480 µV over the corners from the kit's mismatch
figures. At gain 200 the model's ripple is 95 mV peak at that 1σ offset, on top of the ±2 V full-scale signal
(``ripple_gain.png`` below). What is left after averaging is the part of the
offset that the choppers cannot modulate, made by the cascodes after CH3 and
CH4 (-2.0 µV to 3.5 µV over 10 samples at tt from ``offset_phases``, 2.1 µV to
2.5 µV at 1σ from the model), which is why the residual offset does not
follow the raw offset from one part to the next.

With en low the bias core, the CMFB reference divider and tail and the output
gates are switched off and the clock driver is parked in phase 1. The
amplifier then draws 0.016 µA at tt (``enable``). When en rises, the bias restarts through its
start-up circuit in about 5 µs.

Characteristics
---------------

Empty cells are corners that the row does not run. The offset, unchopped
offset, Gm1/Gm2 and 1 kHz supply-rejection rows sample mismatch at tt only,
and the full-scale row runs at every corner, because ss_cold has the least
swing and ff_hot the least loop gain.
tt is 3.3 V and 27 °C, ss_cold is ss at 3.0 V and -20 °C with wcs passives,
and ff_hot is ff at 3.6 V and 105 °C with bcs passives.

.. list-table::
   :header-rows: 1

   * - parameter
     - tt
     - ss_cold
     - ff_hot
     - source
     - bench
   * - input noise at 20 kHz, gain 100 (estimate, choppers held)
     - 33.6 nV/rtHz
     - 32.4
     - 36.3
     - extracted
     - noise
   * - the same from the model
     - 33.6 nV/rtHz
     - 32.3
     - 36.3
     - model
     - model
   * - model against transistors (limit ±1.5 dB)
     - -0.01 dB
     - -0.02
     - +0.00
     - model, extracted
     - model
   * - residual offset, 10 samples
     - 0.46 to 3.6 µV
     -
     -
     - extracted
     - offset
   * - unchopped offset, static phases, 10 samples
     - -2.0 to 3.5 µV
     -
     -
     - extracted
     - offset_phases
   * - unchopped offset, 1σ
     - 2.1 µV
     - 2.3
     - 2.5
     - model
     - model
   * - raw transconductor offset, 1σ
     - 477 µV
     - 480
     - 475
     - model
     - model
   * - gain error at code 0010, 8 samples a corner
     - -0.64 to +0.30 %
     - -0.74 to +0.34
     - -0.51 to +0.23
     - extracted
     - gain
   * - gain error at code 0010, no mismatch
     - +0.003 %
     - -0.017
     - +0.017
     - model
     - model
   * - full-scale gain error, codes 0100 and 1111, 10 samples
     - -0.53 to +0.18 %
     - -0.65 to +0.20
     - -0.43 to +0.12
     - extracted
     - full_scale
   * - Gm1/Gm2 less 1, 10 samples
     - -0.27 to +0.52 %
     -
     -
     - extracted
     - gm_ratio
   * - gain network alone, worst of 16 codes
     - +0.010 %
     - -0.015
     - +0.020
     - schematic
     - gain_network
   * - DC loop gain at gain 100
     - 86.8 dB
     - 86.2
     - 91.9
     - model
     - model
   * - output-stage headroom, smallest vds - vdss
     - 98.2 mV
     - 82.0
     - 74.3
     - extracted
     - headroom
   * - supply rejection at 1 kHz, chopping, 10 samples
     - 125.6 to 159.5 dB
     -
     -
     - extracted
     - psrr
   * - supply rejection at 10 MHz, choppers held, no mismatch
     - 49.7 dB
     - 46.3
     - 52.7
     - extracted
     - psrr_hf
   * - the same from the model, no mismatch
     - 48.6 dB
     - 45.7
     - 51.2
     - model
     - model
   * - loop crossover and phase margin at gain 20
     - 464 kHz, 72.8°
     - 75.0°
     - 69.8°
     - extracted
     - loop
   * - phase margin seen in a gain-20 step
     - 75.0°
     - 76.3°
     - 71.8°
     - extracted
     - overshoot
   * - common-mode loop phase margin
     - 60.3°
     - 62.4°
     - 57.6°
     - extracted
     - cmfb
   * - common-mode margin seen in a 1 µA output step
     - 54.8°
     - 56.8°
     - 52.2°
     - extracted
     - cm_step
   * - 5 mV bridge step at gain 100
     - 499.9 mV
     - 499.8
     - 499.9
     - extracted
     - step
   * - supply current, enabled
     - 86.5 µA
     - 65.7
     - 120.1
     - extracted
     - current, startup
   * - supply current, en low
     - 0.017 µA
     - 0.014
     - 0.032
     - extracted
     - enable
   * - start-up after a 1 µs supply ramp
     - 4.3 µs
     - 5.3
     - 4.9
     - extracted
     - startup
   * - output common mode against vdd/2 after start-up
     - 15.9 mV
     - 12.8
     - 21.2
     - extracted
     - startup
   * - output excursion with the clock stopped 1 ms
     - 15.9 mV
     - 12.8
     - 21.2
     - extracted
     - clock_stop
   * - bias output currents against design
     - -7.5 %
     - -28.3
     - +28.1
     - schematic
     - bias_outputs
   * - p1/p2 dead time
     - 90.2 ns
     - 104.5
     - 78.3
     - schematic
     - clock_driver

The step response and the loop gain at tt, from the records of the same run
(``make plots``):

.. image:: step_tt.png

.. image:: loop_tt.png

Behavioural model
-----------------

``akarel/model.py`` describes the amplifier by what happens at the folding
nodes. Gm1 and Gm2 deliver their currents there, the output stage turns the
difference into the output through its transimpedance Zt, and the gain
network feeds a share β of the output back to Gm2. Every parameter comes from
a block simulated alone at the same corner by the model bench
(``akarel/model_bench.py``, decks in ``bench/model/``):

.. list-table::
   :header-rows: 1

   * - block deck
     - what it gives the model
   * - input stage with its bias, extracted, choppers held, folding nodes held
       0.4 V under vdd
     - Gm1 and Gm2, their DC transfer over ±40 mV, the folding-node current
       noise of each device group (white and flicker fitted from 10 Hz to
       1 MHz), the supply coupling from 1 kHz to 10 MHz, the folding-node
       conductance, and each pair and mirror device's gm for the raw offset
   * - output stage with its bias, the CMFB and the gain network as its load,
       the input stage as a Norton source
     - Zt from 1 Hz to 100 MHz, the current that holds each differential
       output over a sweep to ±2.6 V, the supply coupling, the current noise of the
       cascodes, class-AB stage and sinks referred to the folding nodes, and
       the sinks' output conductance
   * - gain network alone, outputs driven
     - β for all 16 codes, with the gates' on-resistance in it, the thermal
       noise at Gm2's gates, and the supply coupling

The equations are the usual ones for a current-feedback amplifier. The gain is
(Gm1/Gm2)/β reduced by the DC loop gain T = β·Gm2·Zt, and the DC transfer
solves I2(β·vout) + Ihold(vout) = I1(vin), so the transconductors'
compression and the output stage's swing give the full-scale linearity. The
held-phase input noise is the bridge's 4kT·10 kΩ, each folding-node source
divided by Gm1², and the network's noise times (Gm2/Gm1)². With the choppers
running, sources ahead of CH3 (and the sinks, behind CH4) are multiplied by a
square wave, whose odd harmonics carry 4/(πk)² of the power each way, so
their flicker moves to 20 kHz and its odd harmonics. The raw offset is the
Pelgrom sum over the pair halves and the recycling mirrors, each weighted by
the current that it steers into a folding node (the kit's σ(Vth)·√(WL) of
7 mV·µm for sg13_hv_nmos and 4.5 mV·µm for sg13_hv_pmos). The ripple is the
square wave G·Vos through the closed loop's pole, so its peak is
G·Vos·tanh(T/(4τ)). The residual offset is the unchopped part that the
cascodes' mismatch leaves through the folding-node and sink conductances.
CH1's charge injection into the bridge has a term in the model but no block
simulation behind it yet, so it is left at zero (pending item
``model_injection``).

The model bench runs in CI at every corner and also simulates the noise
bench's own deck on the whole amplifier, so that the ``model_noise`` row
compares the two from one run.

Noise
-----

The noise is an estimate: ngspice has no periodic noise analysis, so the
noise bench holds the choppers in phase 1 and runs ``.noise`` on the whole
amplifier. The model builds the same figure from the blocks alone, and the
two agree within 0.03 dB at the three corners (``model_noise`` row,
limit ±1.5 dB). The model's budget by source at 20 kHz, gain 100, choppers
held, is:

.. list-table:: Input-referred noise at 20 kHz by source, nV/rtHz (model bench)
   :header-rows: 1

   * - source
     - tt
     - ss_cold
     - ff_hot
   * - bridge, 10 kΩ differential
     - 12.9
     - 11.8
     - 14.5
   * - Gm1 pair, thermal / flicker
     - 14.3 / 8.1
     - 14.0 / 7.7
     - 15.3 / 8.9
   * - Gm2 pair, thermal / flicker
     - 14.3 / 8.1
     - 14.0 / 7.7
     - 15.3 / 8.9
   * - recycling mirrors, thermal / flicker
     - 12.7 / 7.1
     - 12.6 / 6.6
     - 13.3 / 8.2
   * - CH1 and CH2, each
     - 4.0
     - 4.2
     - 4.3
   * - output stage sinks (chopped by CH4)
     - 10.3
     - 9.8
     - 11.3
   * - output stage cascodes and class-AB devices
     - 0.09
     - 0.07
     - 0.25
   * - gain network at code 0010
     - 8.2
     - 7.8
     - 8.8
   * - tails, CH3, bias, CMFB
     - under 0.05
     - under 0.05
     - under 0.05
   * - total, model
     - 33.6
     - 32.3
     - 36.3
   * - whole amplifier, .noise (noise bench's deck)
     - 33.6
     - 32.4
     - 36.3

The pairs and the recycling mirrors dominate, and about a quarter of each
of their power at 20 kHz is flicker, which the choppers move to 20 kHz and its
odd harmonics when they run. The sinks are chopped by CH4. What the choppers
do not move is the bridge, the gain network, CH3 and the cascodes and
class-AB devices of the output stage, so the chopped spectrum at 1 Hz is
within 1.5 nV/rtHz of the held figure at 20 kHz at every corner (33.5, 32.3 and
37.7 nV/rtHz at tt, ss_cold and ff_hot; ``noise_tt.png`` and the one-minute
record below).

.. image:: noise_tt.png

Gain, linearity and ripple
--------------------------

The model's gain error at every code (``gain_codes.png``) is the finite loop
gain's, with Gm1/Gm2 as extracted and β as the gain network gives it. It stays
within a few hundredths of a percent at every corner (+0.003 %, -0.017 % and
+0.017 % at code 0010, -0.006 %, -0.026 % and +0.012 % at 1111), because the
loop gain at gain 100 is 86 dB or more at every corner now that the output
stage's cascodes and sinks keep their headroom (Design notes, Output-stage
headroom at every corner). Before that fix the loop gain was 48 dB at ff_hot
and the model's error at 1111 was -1.26 % there. The mismatch of Gm1 and Gm2,
which the gain row samples, is not in the model. The linearity and ripple
figures below come from the model bench of commit 154d19a and were not run
again. Full-scale linearity against the end-point line is under 0.0001 % at tt and
ss_cold and under 0.007 % at ff_hot, at every code, because Gm1 and Gm2
compress alike and the loop cancels it. The ripple at a 1σ raw offset is
95 mV peak at gain 200 and 150 mV at 320, at every corner
(``ripple_gain.png``).

.. image:: gain_codes.png

.. image:: ripple_gain.png

Supply rejection
----------------

With the choppers held, the model's rejection falls by 20 dB a decade to
48.6, 45.7 and 51.2 dB at 10 MHz at tt, ss_cold and ff_hot, where the psrr_hf
bench reads 49.7, 46.3 and 52.7 dB (``psrr.png``). Both fell by about 20 dB
when the benches took the output stage's extraction, whose foldp and foldn
wiring differ by 2.3 fF to the supply shields (Design notes, Supply rejection
at 10 MHz with the output stage drawn). These figures are without mismatch;
with the kit's mismatch, some samples at tt fall below the 40 dB stretch
target. With the choppers running, the model has only the output stage's
own coupling at 1 kHz, which is symmetric in the nominal circuit, so it gives
no useful figure there; the psrr bench's 125.6 dB worst of 10 samples comes from mismatch,
which the model does not carry (pending item ``model_psrr_1khz``).

.. image:: psrr.png

Bridge-offset DAC
-----------------

A die's bridge is never balanced: with 10 kΩ arms a 0.3 % arm mismatch leaves
about 2.5 mV, which takes 0.8 V of output swing at gain 320. The channel
(``circuit/akarel_channel.sp``) holds the amplifier's blocks with a
sign-magnitude DAC and a third transconductor Gm3 that subtract up to about
±5 mV at the input in steps of vdd/20 460 (0.161 mV at 3.3 V). akarel_cfia
stays the single-channel amplifier without them. The channel takes its
chopper phases as pins, because the two-channel version drives two channels
from one clock driver, and its benches drive it through one
akarel_clock_driver.

The DAC (``circuit/akarel_offset_dac.sp``, written by
``akarel/offset_dac_tree.py``) is one rppd string of about 818 kΩ across the
supply, opened at both ends by en. Tap 0 sits at vdd/2 and is vref, and 31
units of 160 Ω rise above it, each vdd/5115. A five-level tree of single NMOS
pass devices selects tap d4..d0, and a cross of four NMOS switches swaps the
selected tap and vref when d5 is high. Magnitude 0 selects vref's own tap, so
codes 0 and 32 both add nothing. The window's units are 30 µm wide, so rppd's
end resistance, which has its own temperature coefficient and no corner
shift, is 1.5 % of a unit.

Gm3 (``circuit/akarel_offset_gm.sp``) is a plain NMOS pair whose sides are
each one of Gm1's halves at Gm1's current, so Gm3/Gm1 is 1/4 by unit count and
tracks over process and temperature. Its own chopper CH5 (on p1 and p2) sits
at its gates and CH6 (on q and qb) at its drains, which feed the input
stage's folding nodes. PMOS current sources carry the pair's DC current, so
only its signal current passes CH6.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Pin
     - Function
   * - d5
     - sign: low adds a correction that cancels a positive v(inp, inn)
   * - d4..d0
     - magnitude, 0 to 31 steps

For a bridge offset Vb the code is the nearest integer to Vb·20 460/vdd, with
d5 set for a negative Vb. The correction scales with the supply, as the
bridge's offset does, so one code serves every supply and the cancellation
holds while the supply ripples.

.. image:: dac_transfer.png

The figures of the DAC come from the ``dac_codes`` bench (DAC and Gm3 from
their schematics with the extracted input stage, choppers held, folding nodes
held 0.4 V under vdd), and the channel's from benches that chop the channel
with one clock driver. All are from the CI run named above.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Characteristic
     - tt
     - ss_cold
     - ff_hot
     - bench
   * - step at the input (µV)
     - 161.1
     - 146.3
     - 177.3
     - dac_codes
   * - full-code correction, the smaller sign (mV)
     - 4.99
     - 4.53
     - 5.49
     - dac_codes
   * - full-code correction over vdd (×10⁻³)
     - 1.5135
     - 1.5118
     - 1.5265
     - dac_codes
   * - DNL, worst step (LSB)
     - -0.019
     - -0.021
     - -0.022
     - dac_codes
   * - output left by a ±4 mV bridge offset at code 25 (steps × gain)
     - 0.53
     - 0.55
     - 0.55
     - offset_cancel
   * - gain error at code 0010 with the offset cancelled (%)
     - -0.30
     - -0.37
     - -0.22
     - offset_cancel
   * - input noise at 20 kHz, DAC at code 0 (nV/rtHz)
     - 34.4
     - 33.1
     - 37.1
     - channel_noise
   * - supply current, channel and clock driver (µA)
     - 98.9
     - 75.8
     - 137.1
     - offset_cancel
   * - supply current with en low (µA)
     - 0.001
     - 0.0002
     - 0.042
     - channel_disabled

At tt the supply rejection at 2.5 kHz with the offset cancelled is 103.8 dB
(``psrr_cancel``), and the channel's residual offset at code 0 is 0.76 µV to
3.50 µV over 5 samples (``channel_offset``). The 48.5 Ω arm imbalance makes
vdd·48.5/40 097 (3.99 mV at tt), and code 25 corrects 25 steps, so the
residual includes 0.26 of a step by design. Codes 0 and 32 differ by 4.3 µV
at the input in ``dac_codes``, because the bench's 10 GΩ node shunts draw a
little current through the tree.

Gm1 sees the bridge's whole voltage, offset included, while Gm2 sees only the
corrected signal, so their compressions no longer cancel. The linearity with
the offset at each end of the range was not simulated in this release.

Two channels
------------

akarel_dual (``circuit/akarel_dual.sp``) reads two stress components of the
die at once: two channels, each with its own bias core and start-up, input
stage, output stage, CMFB, gain network, DAC and Gm3, and one clock driver
that chops both in step, so nothing beats between them. One en enables both
and parks the driver in phase 1. Each channel has its own gain and DAC code.
Each of the six phase lines runs from the driver past both channels, with
about 50 fF of estimated wiring.

.. list-table::
   :header-rows: 1

   * - pin
     - function
   * - vdd, vss
     - 3.0 to 3.6 V supply of both channels and the driver
   * - inpa, inna, inpb, innb
     - bridge inputs of channel a and channel b, common mode near vdd/2
   * - outpa, outna, outpb, outnb
     - differential outputs, common mode vdd/2, 5 pF each
   * - ck1, ck2
     - the chopper clock of both channels, as the single channel's
   * - en
     - high enables both channels; low draws under 2 µA
   * - ga3..ga0, gb3..gb0
     - each channel's gain code, as g3..g0
   * - da5..da0, db5..db0
     - each channel's DAC code, as d5..d0

The figures come from benches that feed both channels and both bench bridges
from one supply through a shared 1 Ω (``bench/dual_fixture.inc``), from the CI
run named above, with the DAC, Gm3 and clock driver from their schematics and
the three drawn blocks extracted in each channel. In ``dual_step`` both
bridges sit at -5 mV, channel a at gain 100 and code +20 and channel b at
gain 20 and code 0. Channel a steps by 5 mV and back while b holds, then b
steps while a holds.

.. image:: dual_step.png

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Characteristic
     - tt
     - ss_cold
     - ff_hot
     - bench
   * - step error, the farther channel (%)
     - +0.15
     - +0.17
     - +0.08
     - dual_step
   * - level before the step against (-5 mV less the correction) × gain (steps × gain)
     - -0.29
     - -0.33
     - -0.27
     - dual_step
   * - output common mode against vdd/2, the farthest (mV)
     - 14.2
     - 11.3
     - 19.3
     - dual_step
   * - supply current, both channels and the driver (µA)
     - 197.6
     - 151.6
     - 273.8
     - dual_step
   * - supply current with en low (µA)
     - 0.002
     - 0.0002
     - 0.081
     - dual_step
   * - gain error at 1 kHz, choppers held, the farther channel (%)
     - +0.06
     - +0.05
     - +0.05
     - dual_gain
   * - p1 to p2 dead time, both channels' load (ns)
     - 91.1
     - 105.6
     - 79.0
     - dual_clock
   * - p2 to p1 dead time (ns)
     - 90.2
     - 104.4
     - 78.2
     - dual_clock
   * - q duty error, 1 µs clock gaps (ns)
     - 0.16
     - 0.69
     - 0.14
     - dual_clock

When channel a steps from -10 mV to +10 mV at gain 100, channel b's output
averaged over two whole periods either side moves by 4.4 × 10⁻⁶ µV at its
input (``crosstalk``, tt, both at gain 100). Without mismatch the coupling
through the shared supply reaches b's differential output only through its
own small asymmetry; mismatch was not sampled in this bench. The dead times
with both channels' load are within 0.3 ns of the single driver's with
0.3 pF a pin (90.2 and 91.4 ns at tt).

Long records
------------

.. include:: long_records.rst

.. image:: long_records.png

Layout
------

Three blocks are drawn, each by its own klayout.db script in ``layout/`` and
signed off by its own configuration (DRC, LVS and a row on its extraction).
The pictures are drawn from the GDS by ``make layout-png``
(``layout/plot_layout.py``).

The input stage occupies 174.4 µm × 78.8 µm (13 741 µm², ``signoff run
signoff/input_stage.toml``). The Gm1 and Gm2 input devices form one row of 32
fingers of 25/4 µm with a dummy at each end, and each of the eight
half-devices has four fingers placed about the row's common centroid. Below
the row, the two tails are interdigitated as seven 8.5/14 µm units each around
their reference diode. Above it, the recycling mirrors form a row of eight
finger pairs, in which each 1:3 mirror is centred on its own diode. CH1 and
CH2 sit at the two ends as mirror images, and the two halves of CH3 sit at the
ends of the mirror row. The signal tracks run in groups separated by vss
tracks, so mirror-image nets are loaded equally, to within 0.1 fF on the gate
and output nets. Two bands of substrate ties, islands between the columns that
cross them, run under a vss track below the tails' tracks and just under the
track stack above the row, so that no part of the row is more than 20 µm from
a tie (the kit's latch-up rule LU.b). The tails' s1 and s2 tracks each run
between a vss track and itail.

.. image:: input_stage_layout.png

The gain network occupies 184 µm × 174.4 µm (32 089 µm², ``signoff run
signoff/gain_network.toml``). All 84 resistors are 1 µm rppd units in one row,
the fbp side left of the axis and the fbn side its mirror image, with two
dummies at each end. On each side the units run
``RARCRBRCRARDRCRBRCRA C ARCRBRCRDRARCRBRCRAR E`` from the row end (R for Rf,
A to D for the g0 to g3 branches, E for the base half), a palindrome, so every
branch shares Rf's centroid and the ratios that set the gain match to the
units' gradient. The two base halves are the innermost pair and cm is tapped
between them. The switches sit below the row in eight rows centred on the
axis, each between its branch's two halves, and the two 2 pF feed-forward
capacitors sit above it. The p and n nets are loaded equally to 0.1 fF on fbp,
fbn, outp and outn.

.. image:: gain_network_layout.png

The output stage occupies 203 µm × 208 µm (42 194 µm², ``signoff run
signoff/output_stage.toml``), its two sides mirror images about one axis.
From the bottom, the sinks form one common-centroid row of 7/4 µm fingers, the
NMOS cascodes an ABBAABBA row with CH4, the floating-pair NMOS and the output
NMOS beside them on each side, the output and floating-pair PMOS the next
band, and the PMOS cascodes an ABBAABBAABBAABBA row, each row with dummies at
its ends. The four compensation capacitors form a mirrored 2 × 2 block at the
top. Every signal track runs between supply shields, which keeps ap and an
within 0.4 fF and csp and csn within 0.2 fF of each other. A band of substrate
ties under the vss shield just below the cascode band's devices keeps their
upper parts within 20 µm of a tie, which the rails either side of that band
do not.

.. image:: output_stage_layout.png
