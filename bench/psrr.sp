* Akarel rejection of 30 mVpp supply ripple at 1 kHz, bridge on the same supply
.include $ROOT/circuit/akarel_cfia.sp
.include $ROOT/bench/fixture.inc
.include $ROOT/bench/clock.inc
.include $ROOT/bench/transient_solver.inc
.param g0=0 g1=1 g2=0 g3=0
* The supply ramps up from zero, so no operating point is needed.
vsup sup ripple pwl(0 0 1u {vdd})
vripple ripple 0 sin(0 15m 1k)
een ens 0 sup 0 1
vs bx 0 0
xdut vdd 0 inp inn outp outn ck1 ck2 en g0 g1 g2 g3 akarel_cfia
.control
set wr_vecnames
set wr_singlescale
save outp outn inp inn ck1 ck2 sup
tran 250n 2.026m uic
wrdata psrr.txt v(outp) v(outn) v(inp) v(inn) v(ck1) v(ck2) v(sup)
.endc
.end
