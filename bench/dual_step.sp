* Akarel dual: a 5 mV step in each channel while the other holds -5 mV, then the dual held off by en
.include $ROOT/circuit/akarel_channel.sp
.include $ROOT/circuit/akarel_dual.sp
.include $ROOT/bench/dual_fixture.inc
.include $ROOT/bench/clock.inc
.include $ROOT/bench/transient_solver.inc
* a at gain code 0010 (100) and DAC code +20, b at 0000 (20) and code 0, so
* that a net shared between the channels by mistake moves a level
.param ga0=0 ga1=1 ga2=0 ga3=0 gb0=0 gb1=0 gb2=0 gb3=0 codea=20 codeb=0
.param enable=1
vsup src 0 pwl(0 0 1u {vdd})
een ens 0 sup 0 {enable}
* bx at 10 mV holds a bridge at -5 mV. Channel a steps to 0 at 75.5 us and back
* at 150.5 us, b steps at 175.5 us. Both levels: 25.1 to 75.1 us; a's step:
* 100.1 to 150.1 us; b's step: 200.1 to 250.1 us.
vsa bxa 0 pwl(0 10m 75.5u 10m 75.51u 0 150.5u 0 150.51u 10m)
vsb bxb 0 pwl(0 10m 175.5u 10m 175.51u 0)
xdut vdd 0 inpa inna outpa outna inpb innb outpb outnb ck1 ck2 en
+ ga0 ga1 ga2 ga3 gb0 gb1 gb2 gb3 da0 da1 da2 da3 da4 da5 db0 db1 db2 db3 db4 db5 akarel_dual
.control
set wr_vecnames
set wr_singlescale
save outpa outna inpa inna outpb outnb inpb innb ck1 ck2 vsense#branch
tran 250n 251u uic
wrdata dual_step.txt v(outpa) v(outna) v(inpa) v(inna) v(outpb) v(outnb) v(inpb) v(innb) v(ck1) v(ck2) i(vsense)

* the same dual with en low while the clock runs
alterparam enable=0
reset
tran 250n 76u uic
wrdata dual_off.txt i(vsense) v(ck1) v(ck2)
.endc
.end
