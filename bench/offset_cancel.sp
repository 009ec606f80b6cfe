* Akarel channel: a 4 mV bridge offset of each sign cancelled by the DAC, with a step for the gain at code 0010
.include $ROOT/circuit/akarel_channel.sp
.include $ROOT/bench/channel_fixture.inc
.include $ROOT/bench/clock.inc
.include $ROOT/bench/transient_solver.inc
.param g0=0 g1=1 g2=0 g3=0
* 48.5 Ohm on one arm gives vdd * 48.5 / 40097, 4.0 mV at 3.3 V, and the DAC's
* step is vdd / 20460 at the input, so code 25 is the nearest at every supply.
.param rise_p=48.5 rise_n=0 code=25
vsup sup 0 pwl(0 0 1u {vdd})
een ens 0 sup 0 1
* before the step: 25.1 to 75.1 us; after it: 100.1 to 150.1 us
vs bx 0 pwl(0 0 75.5u 0 75.51u 10m)
xclk vdd 0 en ck1 ck2 p1 p1b p2 p2b q qb akarel_clock_driver
xdut vdd 0 en inp inn outp outn p1 p1b p2 p2b q qb g0 g1 g2 g3 d0 d1 d2 d3 d4 d5 akarel_channel
.control
set wr_vecnames
set wr_singlescale
save outp outn inp inn ck1 ck2 vsense#branch
tran 250n 151u uic
wrdata offset_cancel_positive.txt v(outp) v(outn) v(inp) v(inn) v(ck1) v(ck2) i(vsense)

* the other sign: the upper arm raised and the sign bit set
alterparam rise_p=0
alterparam rise_n=48.5
alterparam code=57
reset
tran 250n 151u uic
wrdata offset_cancel_negative.txt v(outp) v(outn) v(inp) v(inn) v(ck1) v(ck2) i(vsense)
.endc
.end
