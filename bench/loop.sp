* Akarel differential loop gain at gain 20, choppers held in phase 1
.include $ROOT/bench/fixture.inc
.include $ROOT/bench/probed_top.inc
.include $ROOT/bench/shunts.inc
.param g0=0 g1=0 g2=0 g3=0
vsup sup 0 {vdd}
ven ens 0 {vdd}
vck1 ck1s 0 {vdd}
vck2 ck2s 0 0
vs bx 0 0
.control
set wr_vecnames
set wr_singlescale
alter vprp acmag = 1
alter vprn acmag = 1
alter vprn acphase = 180
ac dec 20 1k 200meg
let vv = (v(outp) - v(outn)) / 2
let iv = (i(vprp) - i(vprn)) / 2
wrdata loop_v.txt vv iv
alter vprp acmag = 0
alter vprn acmag = 0
alter iprp acmag = 1
alter iprn acmag = 1
alter iprn acphase = 180
ac dec 20 1k 200meg
let vi = (v(outp) - v(outn)) / 2
let ii = (i(vprp) - i(vprn)) / 2
wrdata loop_i.txt vi ii
.endc
.end
