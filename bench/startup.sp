* Akarel start-up from a supply ramp, clocks static in phase 1
.include $ROOT/circuit/akarel_cfia.sp
.include $ROOT/bench/fixture.inc
.include $ROOT/bench/transient_solver.inc
.param g0=0 g1=1 g2=0 g3=0
.param ramp=1u
* the ramp and 300 us after it, at either ramp
.param tend={ramp+300u}
.csparam tend={tend}
vsup sup 0 pwl(0 0 {ramp} {vdd})
* en and ck1 follow the supply, as pins tied high on the die would
een ens 0 sup 0 1
eck1 ck1s 0 sup 0 1
vck2 ck2s 0 0
vs bx 0 0
xdut vdd 0 inp inn outp outn ck1 ck2 en g0 g1 g2 g3 akarel_cfia
.control
set wr_vecnames
set wr_singlescale
save vsense#branch outp outn sup
tran 250n $&tend
wrdata startup.txt i(vsense) v(outp) v(outn) v(sup)
.endc
.end
