* Akarel with both clock pins low for 1 ms, then a 5 mV step 150 us after restart
.include $ROOT/circuit/akarel_cfia.sp
.include $ROOT/bench/fixture.inc
.param g0=0 g1=1 g2=0 g3=0
* The supply ramps up from zero, so no operating point is needed.
vsup sup 0 pwl(0 0 1u {vdd})
een ens 0 sup 0 1
* fine time steps through each edge group while the clock runs; the deck runs
* at a 250 ns largest step
.include $ROOT/bench/clock_stop_steps.inc
.include $ROOT/bench/transient_solver.inc
* The clock of bench/clock.inc (gap 200 ns) runs four periods, stops low from
* 200 us to 1.2 ms inside a gap, and then runs on. The pins are piecewise
* linear because a behavioural source gating the clock, with this clock
* driver, held ngspice at steps of about 2 ns.
vck1 ck1s 0 pwl(
+ 0 {vdd}  24.9u {vdd}  24.91u 0  50.1u 0  50.11u {vdd}  74.9u {vdd}  74.91u 0
+ 100.1u 0  100.11u {vdd}  124.9u {vdd}  124.91u 0  150.1u 0  150.11u {vdd}  174.9u {vdd}  174.91u 0
+ 1200.1u 0  1200.11u {vdd}  1224.9u {vdd}  1224.91u 0  1250.1u 0  1250.11u {vdd}  1274.9u {vdd}  1274.91u 0
+ 1300.1u 0  1300.11u {vdd}  1324.9u {vdd}  1324.91u 0  1350.1u 0  1350.11u {vdd}  1374.9u {vdd}  1374.91u 0
+ 1400.1u 0  1400.11u {vdd}  1424.9u {vdd}  1424.91u 0  1450.1u 0  1450.11u {vdd}  1474.9u {vdd}  1474.91u 0
+ 1500.1u 0  1500.11u {vdd}
+ )
vck2 ck2s 0 pwl(
+ 0 0  25.1u 0  25.11u {vdd}  49.9u {vdd}  49.91u 0  75.1u 0  75.11u {vdd}  99.9u {vdd}  99.91u 0  125.1u 0  125.11u {vdd}  149.9u {vdd}  149.91u 0
+ 175.1u 0  175.11u {vdd}  199.9u {vdd}  199.91u 0  1225.1u 0  1225.11u {vdd}  1249.9u {vdd}  1249.91u 0  1275.1u 0  1275.11u {vdd}  1299.9u {vdd}  1299.91u 0  1325.1u 0  1325.11u {vdd}  1349.9u {vdd}  1349.91u 0
+ 1375.1u 0  1375.11u {vdd}  1399.9u {vdd}  1399.91u 0  1425.1u 0  1425.11u {vdd}  1449.9u {vdd}  1449.91u 0  1475.1u 0  1475.11u {vdd}  1499.9u {vdd}  1499.91u 0
+ )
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
