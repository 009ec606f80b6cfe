* Akarel disabled for 150 us while chopping, then enabled again
.include $ROOT/circuit/akarel_cfia.sp
.include $ROOT/bench/fixture.inc
.include $ROOT/bench/clock.inc
.include $ROOT/bench/transient_solver.inc
.param g0=0 g1=1 g2=0 g3=0
* The supply ramps up from zero, so no operating point is needed.
vsup sup 0 pwl(0 0 1u {vdd})
ven ens 0 pwl(0 {vdd} 151u {vdd} 151.01u 0 301u 0 301.01u {vdd})
vs bx 0 -10m
xdut vdd 0 inp inn outp outn ck1 ck2 en g0 g1 g2 g3 akarel_cfia
.control
set wr_vecnames
set wr_singlescale
save vsense#branch outp outn inp inn ck1 ck2
tran 250n 502u uic
wrdata enable.txt i(vsense) v(outp) v(outn) v(inp) v(inn) v(ck1) v(ck2)
.endc
.end
