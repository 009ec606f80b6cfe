* Akarel with both clock pins low for 1 ms, then a 5 mV step 150 us after restart
.include $ROOT/circuit/akarel_cfia.sp
.include $ROOT/bench/fixture.inc
.param g0=0 g1=1 g2=0 g3=0
* The supply ramps up from zero, so no operating point is needed.
vsup sup 0 pwl(0 0 1u {vdd})
een ens 0 sup 0 1
vck1p ck1p 0 pulse({vdd} 0 24.9u 10n 10n 25.19u 50u)
vck2p ck2p 0 pulse(0 {vdd} 25.1u 10n 10n 24.79u 50u)
* fine time steps through each edge group while the clock runs; the deck runs
* at a 250 ns largest step
.include $ROOT/bench/clock_stop_steps.inc
.include $ROOT/bench/transient_solver.inc
* the clock stops low from 200 us to 1.2 ms, inside a gap
vrun run 0 pwl(0 1 199.99u 1 200u 0 1.2m 0 1.20001m 1)
bck1 ck1s 0 v = v(ck1p) * v(run)
bck2 ck2s 0 v = v(ck2p) * v(run)
vs bx 0 pwl(0 0 1.3505m 0 1.35051m -10m)
xdut vdd 0 inp inn outp outn ck1 ck2 en g0 g1 g2 g3 akarel_cfia
.control
set wr_vecnames
set wr_singlescale
save outp outn inp inn ck1 ck2
tran 250n 1.502m uic
wrdata clock_stop.txt v(outp) v(outn) v(inp) v(inn) v(ck1) v(ck2)
.endc
.end
