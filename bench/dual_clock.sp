* Akarel dual: the clock driver's dead times and q duty with both channels' choppers as its load
.include $ROOT/circuit/akarel_channel.sp
.include $ROOT/circuit/akarel_dual.sp
.include $ROOT/bench/dual_fixture.inc
.include $ROOT/bench/transient_solver.inc
* The driver's ramps are slow RC edges, so this deck keeps the clock driver
* bench's trtol=1.
.option trtol=1
* the gains and DAC codes of dual_step, both bridges balanced
.param ga0=0 ga1=1 ga2=0 ga3=0 gb0=0 gb1=0 gb2=0 gb3=0 codea=20 codeb=0
vsup src 0 pwl(0 0 1u {vdd})
een ens 0 sup 0 1
vsa bxa 0 0
vsb bxb 0 0
* 25 us a phase, as the clock driver bench: gaps of 200 ns at 25 and 50 us for
* the dead times, then of 1 us from 75 us for q's duty over the period from
* ck1's rise at 100.5 us
vck1 ck1s 0 pwl(0 0 1u {vdd} 24.9u {vdd} 24.91u 0 50.1u 0 50.11u {vdd}
+ 74.5u {vdd} 74.51u 0 100.5u 0 100.51u {vdd} 124.5u {vdd} 124.51u 0 150.5u 0 150.51u {vdd})
vck2 ck2s 0 pwl(0 0 25.1u 0 25.11u {vdd} 49.9u {vdd} 49.91u 0
+ 75.5u 0 75.51u {vdd} 99.5u {vdd} 99.51u 0 125.5u 0 125.51u {vdd} 149.5u {vdd} 149.51u 0)
xdut vdd 0 inpa inna outpa outna inpb innb outpb outnb ck1 ck2 en
+ ga0 ga1 ga2 ga3 gb0 gb1 gb2 gb3 da0 da1 da2 da3 da4 da5 db0 db1 db2 db3 db4 db5 akarel_dual
.control
set wr_vecnames
set wr_singlescale
save xdut.p1 xdut.p2 xdut.q ck1 ck2
tran 250n 152u uic
wrdata dual_clock.txt v(xdut.p1) v(xdut.p2) v(xdut.q) v(ck1) v(ck2)
.endc
.end
