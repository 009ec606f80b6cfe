* Akarel channel: rejection of 30 mVpp supply ripple at 2.5 kHz, with the bridge's 4 mV offset cancelled by the DAC
.include $ROOT/circuit/akarel_channel.sp
.include $ROOT/bench/channel_fixture.inc
.include $ROOT/bench/clock.inc
.include $ROOT/bench/transient_solver.inc
.param g0=0 g1=1 g2=0 g3=0
.param rise_p=48.5 rise_n=0 code=25
vsup sup ripple pwl(0 0 1u {vdd})
vripple ripple 0 sin(0 15m 2.5k)
een ens 0 sup 0 1
vs bx 0 0
xclk vdd 0 en ck1 ck2 p1 p1b p2 p2b q qb akarel_clock_driver
xdut vdd 0 en inp inn outp outn p1 p1b p2 p2b q qb g0 g1 g2 g3 d0 d1 d2 d3 d4 d5 akarel_channel
.control
set wr_vecnames
set wr_singlescale
save outp outn inp inn ck1 ck2 sup
tran 250n 826u uic
wrdata psrr_cancel.txt v(outp) v(outn) v(inp) v(inn) v(ck1) v(ck2) v(sup)
.endc
.end
