* Akarel +-2 V differential full scale at codes 0100 and 1111
.include $ROOT/circuit/akarel_cfia.sp
.include $ROOT/bench/fixture.inc
.include $ROOT/bench/clock.inc
.include $ROOT/bench/transient_solver.inc
.param g0=0 g1=0 g2=1 g3=0
.param vstep=20m
* The supply ramps up from zero, so no operating point is needed.
vsup sup 0 pwl(0 0 1u {vdd})
een ens 0 sup 0 1
* The input is half of vs, so vs = 20 mV gives 2 V out at gain 200.
* vs stays at zero through the supply ramp, because a full-scale input there
* drove the kit's PSP model to NaN in some mismatch samples.
* before the step: 50.1 to 100.1 us; after it: 150.1 to 200.1 us, because at
* full scale the first phase 2 after a change is 0.3 % short (design notes)
vs bx 0 pwl(0 0 2u 0 3u {-vstep} 100.5u {-vstep} 100.51u {vstep})
xdut vdd 0 inp inn outp outn ck1 ck2 en g0 g1 g2 g3 akarel_cfia
.control
set wr_vecnames
set wr_singlescale
save outp outn inp inn ck1 ck2
tran 250n 202u uic
wrdata full_scale_0100.txt v(outp) v(outn) v(inp) v(inn) v(ck1) v(ck2)
alterparam g0=1
alterparam g1=1
alterparam g2=1
alterparam g3=1
alterparam vstep=12.5m
reset
tran 250n 202u uic
wrdata full_scale_1111.txt v(outp) v(outn) v(inp) v(inn) v(ck1) v(ck2)
.endc
.end
