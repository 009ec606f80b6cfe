* Akarel common-mode current step on both outputs, taken out by the CMFB, choppers held
.include $ROOT/circuit/akarel_cfia.sp
.include $ROOT/bench/fixture.inc
.include $ROOT/bench/transient_solver.inc
.param g0=1 g1=1 g2=1 g3=1
* The supply ramps up from zero, so no operating point is needed.
vsup sup 0 pwl(0 0 1u {vdd})
een ens 0 sup 0 1
eck1 ck1s 0 sup 0 1
vck2 ck2s 0 0
vs bx 0 0
* equal current steps into both outputs, which only the CMFB can take out
* A fast capacitive kick rings at the output stage's own 17 MHz pole pair
* instead, so the step rises over 100 ns.
ikp 0 outp pwl(0 0 25u 0 25.1u 1u)
ikn 0 outn pwl(0 0 25u 0 25.1u 1u)
xdut vdd 0 inp inn outp outn ck1 ck2 en g0 g1 g2 g3 akarel_cfia
.control
set wr_vecnames
set wr_singlescale
save outp outn inp inn
tran 10n 40u uic
wrdata cm_step.txt v(outp) v(outn) v(inp) v(inn)
.endc
.end
