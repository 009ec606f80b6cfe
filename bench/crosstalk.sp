* Akarel dual: channel a stepped from -10 mV to +10 mV at gain 100, channel b's output beside it
.include $ROOT/circuit/akarel_channel.sp
.include $ROOT/circuit/akarel_dual.sp
.include $ROOT/bench/dual_fixture.inc
.include $ROOT/bench/clock.inc
.include $ROOT/bench/transient_solver.inc
* both channels at gain code 0010 (100) and DAC code 0, b's bridge balanced
.param ga0=0 ga1=1 ga2=0 ga3=0 gb0=0 gb1=1 gb2=0 gb3=0 codea=0 codeb=0
vsup src 0 pwl(0 0 1u {vdd})
een ens 0 sup 0 1
* bx at 20 mV holds a's bridge at -10 mV and at -20 mV at +10 mV: the step
* comes at 150.5 us, between b's windows of two whole periods, 50.1 to 150.1 us
* and 200.1 to 300.1 us
vsa bxa 0 pwl(0 20m 150.5u 20m 150.51u -20m)
vsb bxb 0 0
xdut vdd 0 inpa inna outpa outna inpb innb outpb outnb ck1 ck2 en
+ ga0 ga1 ga2 ga3 gb0 gb1 gb2 gb3 da0 da1 da2 da3 da4 da5 db0 db1 db2 db3 db4 db5 akarel_dual
.control
set wr_vecnames
set wr_singlescale
save outpa outna inpa inna outpb outnb inpb innb ck1 ck2
tran 250n 301u uic
wrdata crosstalk.txt v(outpa) v(outna) v(inpa) v(inna) v(outpb) v(outnb) v(inpb) v(innb) v(ck1) v(ck2)
.endc
.end
