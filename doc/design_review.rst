Design review
=============

The plan was reviewed by reading only, before any circuit existed, and the
findings below were fixed in the plan. A second reading later added three cases
(S1 to S3), the review of the work beyond the specification added F1, and
the review of the DAC, the crosstalk step and the simulation cost added C1 to C4. Each finding keeps the bench, test or run that guards it. "Not yet
built" means that its guard is on the pending list (``signoff/pending``).

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Guard and state
   * - R1
     - Chopper ripple G·Vos at gain 200 and 320 adds to the ±2 V full scale and
       clips the outputs at ss_cold with 40/2 µm input halves.
     - serious
     - Input sides of 800 µm² (two 100/4 µm halves), recycling mirror devices
       of 210 µm² and more.
     - Bench ``full_scale`` (codes 0100 and 1111, tt, ss_cold and ff_hot, 10
       samples each), project row ``full_scale``. The offset bench prints the ripple and the largest
       output excursion. Built.
   * - R2
     - The bridge draws 330 µA from the same supply, so a current read at the
       shared node hides a dead bias.
     - serious
     - The amplifier's vdd pin has its own 0 V sense source; every current
       figure reads it.
     - Fault ``tests/faults/no_startup.patch`` removes the start-up device and
       must fail ``startup_current`` (it does at tt and ss_cold, while at
       ff_hot leakage starts the core) and, as ``no_startup_block``, the bias
       block's own ``bias_start`` row (at every corner). The startup bench
       prints the output common-mode error. Built.
   * - R3
     - Both clock pins low (gap, stopped clock, static bench) opened CH3 and CH4,
       and the folding nodes collapsed.
     - serious
     - CH3 and CH4 switch on q and qb, so one state is always closed. The clock
       driver latches its phase (see S2).
     - Bench ``clock_stop`` (1 ms stop and restart), project rows on the
       stopped output and the step after restart. Built. The offset bench at
       20 ns and 200 ns gaps was run once outside CI (``signoff sim
       signoff/akarel.toml offset --corner tt --samples 3 --at gap=20n,200n``,
       schematic with the extracted input stage and 100 ns steps): the three
       samples read 1.484, 1.440 and -2.756 µV at both gaps, equal to
       0.0001 µV, because the clock driver latches the phase and makes its
       own dead time. Built.
   * - R4
     - Phase margin summed to about 54° at tt with Cm = 3 pF.
     - moderate
     - Cascode compensation with 4.5 pF a side split between the two cascode
       sources, output pole above 5·f_c.
     - Bench ``loop`` at the three corners (``phase_margin`` row). Run once
       outside CI at the passive crossings: 70.1° at ff_cold (3.6 V, bcs),
       70.5° at tt_bcs, 74.4° at tt_wcs (Design notes, Crossings of supply,
       temperature and passives). Built.
   * - R5
     - Enable reached only the bias.
     - moderate
     - en turns off the clock driver, the CMFB divider and tail, the output
       gates and the floating pairs' gates.
     - Bench ``enable``, project row on the disabled current. Built.
   * - R6
     - Gm1/Gm2 ratio mismatch took the whole ±1.5 % of the gain row.
     - serious
     - Gm1 and Gm2 share the recycling mirrors, so K cancels; tails of 833 µm²
       from one reference; 400 µm² input halves.
     - Gain row with 8 samples at three corners, and the ``gm_ratio`` block
       bench (project row ``gm_ratio``, 10 samples at tt). Built.
   * - R7
     - The bench CPU table did not add up.
     - moderate
     - Transient benches start from a supply ramp; the step, offset, psrr
       and gain benches measure from ck2's first rising edge, half a chopper
       period after it (three to four periods in the plan, cut once the
       records showed the amplifier settled within them; full scale waits a
       whole period); the table is corrected from measured times.
     - The per-bench table of the design notes (Chopper period at 0.56 of its
       CPU), and ``.ci/run`` prints its CPU
       minutes beside its wall time. The CI run of commit e03d67e in a fresh
       clone took 161.7 CPU minutes against the budget of 180, with 250 ns
       steps, 20 ns breakpoints through the clock edges and ``trtol=2``; the
       runs before took 219.8 and 224.2, and a plain 250 ns step lost runs
       (Design notes, Simulator settings for a two-core CI). The CI run of
       commit 154d19a, with the model bench at three corners and a third
       planted fault, took 128.7 CPU minutes and 2030 s. The CI run of commit
       02113c7, with three drawn blocks and full scale at every corner, took
       243.0 CPU minutes and 4088 s, over the budget. With KLU, measuring
       windows from ck2's first edge and shorter start-up records, the CI run
       of commit d47ffe6 took 175.3 CPU minutes and 2744 s, and the same
       decks 174.8 and 180.8 in the runs of d2edeee and dab5186 (Design
       notes, CPU time back within the budget). With the clock driver of one
       ramp a phase, the CI run of aa594c6 took 98.8 CPU minutes and 1588 s
       (see C1). Met.
   * - R8
     - One gate per gain branch with all centres joined left half of each off
       branch in circuit (code 0010 gave 152).
     - serious
     - Each switched branch has its own gate at its own floating centre; only
       the base branch is tapped for cm.
     - Bench ``gain_network`` over all 16 codes. Built.
   * - R9
     - One probe cannot measure a fully differential loop.
     - serious
     - One Tian probe in each output wire, driven in opposite phase (loop) and
       in phase (cmfb).
     - pytest on a fully differential two-pole case with known differential and
       common-mode margins (``tests/test_post.py``). Bench ``overshoot``: a
       1 mV step at gain 20 with the choppers held, whose overshoot gives the
       margin of the two-pole loop that overshoots as much (project row
       ``step_phase_margin``, at least 55°, pytest on a known second-order
       response). In the CI run of 2026-12-23 it reads 74.9°, 76.0° and 69.0° at tt, ss_cold and ff_hot
       against 72.6°, 74.9° and 66.3° from the probes. Built.
   * - R10
     - The cm sense node puts a low pole in a fast common-mode loop.
     - serious
     - A quarter of each sink steered by vcmfb, feed-forward capacitors from the
       outputs to cm (2 pF each, see the design notes).
     - Bench ``cmfb`` at codes 0000 and 1111 at every corner. Bench
       ``cm_step``: a 1 µA step into each output at code 1111 with the
       choppers held, taken out by the CMFB, whose first undershoot gives a
       two-pole margin (project row ``cm_step_phase_margin``, at least 45°).
       In the CI run of commit 02113c7 it reads 54.8°, 56.8° and 52.2° at tt,
       ss_cold and ff_hot, against 60.3°, 62.4° and 57.6° from the probes; the step response reads a few
       degrees low because it also carries the output node's own pole. At the
       ff_cold crossing (3.6 V, -20 °C, bcs), rows of the crossings
       configuration, the probes read 57.6° and the step 52.3° (Design notes,
       Common-mode loop at ff_cold). The step read 46.3° at ff_hot while the
       output cascodes ran in triode there (Design notes, Common-mode step
       margin at ff_hot, and Output-stage headroom at every corner). Built.
   * - R11
     - The bench's series source moves the input by half its value.
     - moderate
     - Every gain and noise figure is referred to the measured v(inp, inn).
     - pytest cases on the referral; the step bench prints ``in_step_mv``.
       Built.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Guard and state
   * - S1
     - The offset bench subtracted v(inp, inn), which holds the offset that
       CH1's injection drives across the bridge, so a balanced bridge could
       pass with 40 µV of true offset.
     - serious
     - Vos is the mean output over eight whole periods divided by the design
       gain, with the bridge balanced; v(inp, inn) is printed beside it and not
       subtracted.
     - Bench ``offset`` and its pytest cases. Fixed.
   * - S2
     - Treating the clock gap as phase 1 made phase 1 longer than phase 2 by the
       gap (0.8 % at 200 ns), and p1 and p2 then changed together.
     - serious
     - The clock driver latches the phase (ck1 sets phase 1, ck2 phase 2, both
       low hold, en low forces phase 1) and makes its own dead time.
     - Bench ``clock_driver``: q duty error 0.4, 0.27 and 0.4 ns at 20 ns,
       200 ns and 1 µs gaps, dead time 90 ns at tt. Fixed.
   * - S3
     - Probes on the fbp and fbn wires would miss the common-mode loop.
     - serious
     - Both probes sit in the outp and outn wires between the output stage and
       the gain network, with the 5 pF loads on the stage side and the
       feed-forward capacitors on the network side.
     - Benches ``loop`` and ``cmfb`` through ``bench/probed_top.inc``. The case
       held: with the probes there, the cmfb bench read 38° with 0.4 pF
       feed-forward capacitors, which led to the 2 pF fix. Fixed.

Work beyond the specification
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Guard and state
   * - F1
     - The full-scale row ran only at ss_cold, where the swing is least. At
       ff_hot, where the output cascodes ran in triode and the model's loop
       gain at gain 100 was 48 dB, the bench read -0.83 % to -1.15 % at code
       1111 over nine samples, and sample 10 stopped at 176 ns with "timestep
       too small".
     - serious
     - The output stage's sinks and cascodes run in weak inversion with a
       sink drop that follows vdss, and the output PMOS leaves room above the
       folding node (Design notes, Output-stage headroom at every corner). The
       full-scale deck holds its input at zero through the supply ramp
       (Design notes, Full scale stopped in the supply ramp).
     - Bench ``headroom`` (project row ``output_headroom``, at least 50 mV, at
       the three corners and the seven crossings), the model's loop gain at
       gain 100 (project row ``loop_gain``, at least 80 dB), ``full_scale`` at
       tt, ss_cold and ff_hot with 10 samples. Built.

Bridge-offset DAC
-----------------

D1 to D4 and C4 concern the channel with its DAC and Gm3 (``signoff/dual.toml``).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Guard and state
   * - D1
     - Without an enable switch the DAC string draws 3 µA to 3.6 µA a channel
       with en low, against 1 µA a channel.
     - serious
     - A PMOS switch at the top of the string and an NMOS one at the bottom,
       both off with en low. Their on-resistance is taken off the end
       resistors.
     - Bench ``channel_disabled`` (channel and clock driver, en low, DAC at
       code 31, clock running), project row ``channel_current_off`` at every
       corner. Met.
   * - D2
     - A bench bridge offset made by a source in series with an arm does not
       follow the supply while the DAC's correction does, so the supply
       rejection with the offset cancelled reads 59 dB.
     - serious
     - The bench bridge's offset is a 48.5 Ω imbalance on one arm
       (``bench/channel_fixture.inc``).
     - Bench ``psrr_cancel`` (tt), project row ``psrr_cancel``, at least
       80 dB. Met.
   * - D3
     - With a unit of 20 mV/32 the full code falls under 4.3 mV at ss_cold,
       and a drift row in millivolts misses by ±10 %, because the correction
       follows the supply.
     - moderate
     - The unit is 20 mV/31 of a 3.3 V supply, and the drift row judges the
       full-code correction divided by vdd.
     - Bench ``dac_codes`` at the three corners, project rows
       ``dac_full_code`` and ``dac_drift``. Met.
   * - D4
     - A 6-level tree of transmission gates adds about 290 devices a channel,
       more than the single channel holds, and every transient's CPU time
       rises about 2.5 times.
     - serious
     - The DAC and Gm3 sit in the channel only, never in akarel_cfia, and the
       tree is sign-magnitude with single NMOS pass devices (62).
     - CI's printed CPU minutes (147.2 in the CI run of 1a957b0, 138.7 in that of dd6a621). One channel record cost
       1.6 times the single channel's (Design notes, Channel transient cost).
       Met.
   * - C4
     - In a 215 Ω unit 1 µm wide rppd's end resistance is a third of the unit
       and moves the window's share of the string by about 1.4 % at ss_cold.
     - moderate
     - The units are 160 Ω and 30 µm wide, so their ends are 1.5 % of a
       unit, at 4 µA in the string.
     - Project row ``dac_drift`` at every corner (-0.16 % at ss_cold and +0.90 % at ff_hot in the CI run of 1a957b0; the window's share alone moves by -0.06 % at ss_cold in a DC deck of the DAC outside CI). Met.

Two channels
------------

D5 and C3 concern akarel_dual, two channels and one clock driver
(``signoff/dual.toml``).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Guard and state
   * - D5
     - cm is the centre tap of a symmetric branch, so channel a's differential
       signal puts nothing on it, and a planted cm_a to cm_b short is unseen
       by the crosstalk bench without mismatch.
     - moderate
     - ``dual_step`` runs the channels at different gains (a at 0010, b at
       0000) and DAC codes (+20 and 0) and checks each output common mode;
       the planted fault is one that a bench catches: channel b's g1 pin on
       channel a's g1 net.
     - Fault ``tests/faults/shared_gain_pin.patch`` on project row
       ``dual_gain`` (b reads 100 instead of 20) at every corner; rows
       ``dual_step`` and ``dual_cm`` at every corner. Met.
   * - C3
     - With a at code +20 and b at 0, channel b's d4 on a's net corrects b by
       16 steps, 52 mV at gain 20, before and after b's step alike, so the
       step and the common mode pass.
     - moderate
     - ``dual_step`` also checks each channel's chopper-averaged level before
       its step against (-5 mV less its correction) times the gain, within
       half a step times the gain.
     - Project row ``dual_level`` at every corner. The trial patch
       ``tests/trials/shared_dac_bit.patch``, run once outside CI at tt,
       reads -16.3 steps and fails it, while the step and the common mode
       pass (Design notes, Shared DAC bit, a trial). Met.

Simulation cost
---------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Guard and state
   * - C1
     - About 21 of CI's 175 CPU minutes do not scale with the chopper periods,
       so a single channel within 125 needs the chopping part cut by a third,
       and three CI runs of the same decks spread over 6 minutes.
     - serious
     - The clock driver latches the phase on the clock pins and makes its dead
       time with one RC ramp a phase, so each edge group has three switching
       events (Design notes, Clock driver with one ramp a phase).
     - One gain run at tt side by side with the decks of f166235 (Design
       notes, Chopper period at 0.56 of its CPU), and CI's printed CPU minutes:
       98.8 in the CI run of aa594c6. Met.
   * - C2
     - A channel adds 97 MOS devices and a dual period costs about 2.5 single
       ones, so with the g1 fault rerunning ``dual_step`` at three corners and
       supply rejection at 1 kHz the DAC's and the dual's rows come to 37 to
       49 CPU minutes.
     - serious
     - The g1 fault is caught by the held-phase ``.ac`` row ``dual_gain``;
       ``offset_cancel`` takes its level and gain from one record;
       ``psrr_cancel`` runs at 2.5 kHz over 16 periods; the crosstalk record
       is six periods.
     - One ``dual_step`` record timed at tt before the rows were settled:
       3.9 single periods a dual period (Design notes, Dual transient cost),
       and CI's printed CPU minutes: 138.7 in the CI run of dd6a621, of which
       ``signoff/dual.toml`` alone takes 32.3 against 45. Met.
