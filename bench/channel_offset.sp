* Akarel channel residual offset, balanced bridge, DAC at code 0, gain 100
.include $ROOT/circuit/akarel_channel.sp
.include $ROOT/bench/channel_fixture.inc
.include $ROOT/bench/clock.inc
.include $ROOT/bench/transient_solver.inc
.param g0=0 g1=1 g2=0 g3=0
.param rise_p=0 rise_n=0 code=0
vsup sup 0 pwl(0 0 1u {vdd})
een ens 0 sup 0 1
vs bx 0 0
xclk vdd 0 en ck1 ck2 p1 p1b p2 p2b q qb akarel_clock_driver
xdut vdd 0 en inp inn outp outn p1 p1b p2 p2b q qb g0 g1 g2 g3 d0 d1 d2 d3 d4 d5 akarel_channel
.control
set wr_vecnames
set wr_singlescale
save outp outn inp inn ck1 ck2
tran 250n 426u uic
wrdata offset.txt v(outp) v(outn) v(inp) v(inn) v(ck1) v(ck2)
.endc
.end
