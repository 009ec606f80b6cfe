* Akarel residual offset, balanced bridge, gain 100
.include $ROOT/circuit/akarel_cfia.sp
.include $ROOT/bench/fixture.inc
.include $ROOT/bench/clock.inc
.include $ROOT/bench/transient_solver.inc
.param g0=0 g1=1 g2=0 g3=0
* The supply ramps up from zero, so no operating point is needed.
vsup sup 0 pwl(0 0 1u {vdd})
een ens 0 sup 0 1
vs bx 0 0
xdut vdd 0 inp inn outp outn ck1 ck2 en g0 g1 g2 g3 akarel_cfia
.control
set wr_vecnames
set wr_singlescale
save outp outn inp inn ck1 ck2
tran 250n 426u uic
wrdata offset.txt v(outp) v(outn) v(inp) v(inn) v(ck1) v(ck2)
.endc
.end
