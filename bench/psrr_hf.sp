* Akarel supply rejection at 10 MHz, choppers held in phase 1
.include $ROOT/circuit/akarel_cfia.sp
.include $ROOT/bench/fixture.inc
.include $ROOT/bench/shunts.inc
.include $ROOT/bench/held_op.inc
.param g0=0 g1=1 g2=0 g3=0
vsup sup 0 dc {vdd} ac 0
ven ens 0 {vdd}
vck1 ck1s 0 {vdd}
vck2 ck2s 0 0
vs bx 0 dc 0 ac 1
xdut vdd 0 inp inn outp outn ck1 ck2 en g0 g1 g2 g3 akarel_cfia
.control
set wr_vecnames
set wr_singlescale
ac lin 1 10meg 10meg
let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
alter vs acmag = 0
alter vsup acmag = 1
ac lin 1 10meg 10meg
let supply = (v(outp) - v(outn)) / v(sup)
let signal = ac1.gain
wrdata psrr_hf.txt signal supply
.endc
.end
