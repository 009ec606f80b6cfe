* Akarel offset in each static chopper phase, balanced bridge, gain 100
.include $ROOT/circuit/akarel_cfia.sp
.include $ROOT/bench/fixture.inc
.include $ROOT/bench/transient_solver.inc
.param g0=0 g1=1 g2=0 g3=0
* The supply ramps up from zero, so no operating point is needed.
vsup sup 0 pwl(0 0 1u {vdd})
een ens 0 sup 0 1
* phase 1 until 100 us, then phase 2
vck1 ck1s 0 pwl(0 {vdd} 100u {vdd} 100.01u 0)
vck2 ck2s 0 pwl(0 0 100.2u 0 100.21u {vdd})
vs bx 0 0
xdut vdd 0 inp inn outp outn ck1 ck2 en g0 g1 g2 g3 akarel_cfia
.control
set wr_vecnames
set wr_singlescale
save outp outn
tran 250n 200u uic
wrdata offset_phases.txt v(outp) v(outn)
.endc
.end
