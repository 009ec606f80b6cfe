* Akarel channel and its clock driver held off by en while the clock runs, DAC at full code
.include $ROOT/circuit/akarel_channel.sp
.include $ROOT/bench/channel_fixture.inc
.include $ROOT/bench/clock.inc
.include $ROOT/bench/transient_solver.inc
.param g0=0 g1=1 g2=0 g3=0
.param rise_p=0 rise_n=0 code=31
vsup sup 0 pwl(0 0 1u {vdd})
ven ens 0 0
vs bx 0 0
xclk vdd 0 en ck1 ck2 p1 p1b p2 p2b q qb akarel_clock_driver
xdut vdd 0 en inp inn outp outn p1 p1b p2 p2b q qb g0 g1 g2 g3 d0 d1 d2 d3 d4 d5 akarel_channel
.control
set wr_vecnames
set wr_singlescale
save vsense#branch ck1 ck2
tran 250n 76u uic
wrdata channel_disabled.txt i(vsense) v(ck1) v(ck2)
.endc
.end
