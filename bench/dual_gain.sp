* Akarel dual: each channel's gain at 1 kHz with the choppers held in phase 1
.include $ROOT/circuit/akarel_channel.sp
.include $ROOT/circuit/akarel_dual.sp
.include $ROOT/bench/dual_fixture.inc
.include $ROOT/bench/shunts.inc
.include $ROOT/bench/dual_held_op.inc
* the gains and DAC codes of dual_step: a at 0010 (100) and +20, b at 0000 (20) and 0
.param ga0=0 ga1=1 ga2=0 ga3=0 gb0=0 gb1=0 gb2=0 gb3=0 codea=20 codeb=0
vsup src 0 {vdd}
ven ens 0 {vdd}
vck1 ck1s 0 {vdd}
vck2 ck2s 0 0
* both bridges driven at once, in phase
vsa bxa 0 dc 0 ac 1
vsb bxb 0 dc 0 ac 1
xdut vdd 0 inpa inna outpa outna inpb innb outpb outnb ck1 ck2 en
+ ga0 ga1 ga2 ga3 gb0 gb1 gb2 gb3 da0 da1 da2 da3 da4 da5 db0 db1 db2 db3 db4 db5 akarel_dual
.control
set wr_vecnames
set wr_singlescale
ac lin 1 1k 1k
let gain_a = (v(outpa) - v(outna)) / (v(inpa) - v(inna))
let gain_b = (v(outpb) - v(outnb)) / (v(inpb) - v(innb))
wrdata dual_gain.txt gain_a gain_b
.endc
.end
