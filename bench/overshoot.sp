* Akarel gain-20 step with the choppers held, to set beside the loop's phase margin
.include $ROOT/circuit/akarel_cfia.sp
.include $ROOT/bench/fixture.inc
.include $ROOT/bench/transient_solver.inc
.param g0=0 g1=0 g2=0 g3=0
* The supply ramps up from zero, so no operating point is needed.
vsup sup 0 pwl(0 0 1u {vdd})
een ens 0 sup 0 1
eck1 ck1s 0 sup 0 1
vck2 ck2s 0 0
* 2 mV in one arm moves v(inp, inn) by about 1 mV, 20 mV at the output
vs bx 0 pwl(0 0 25u 0 25.001u -2m)
xdut vdd 0 inp inn outp outn ck1 ck2 en g0 g1 g2 g3 akarel_cfia
.control
set wr_vecnames
set wr_singlescale
save outp outn inp inn
tran 10n 40u uic
wrdata overshoot.txt v(outp) v(outn) v(inp) v(inn)
.endc
.end
