* Akarel common-mode loop gain at codes 0000 and 1111, choppers held in phase 1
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
alter vprn acphase = 0
ac dec 20 1k 200meg
let vv = (v(outp) + v(outn)) / 2
let iv = (i(vprp) + i(vprn)) / 2
wrdata cmfb_v_0000.txt vv iv
alter vprp acmag = 0
alter vprn acmag = 0
alter iprp acmag = 1
alter iprn acmag = 1
alter iprn acphase = 0
ac dec 20 1k 200meg
let vi = (v(outp) + v(outn)) / 2
let ii = (i(vprp) + i(vprn)) / 2
wrdata cmfb_i_0000.txt vi ii
alterparam g0=1
alterparam g1=1
alterparam g2=1
alterparam g3=1
reset
alter iprp acmag = 0
alter iprn acmag = 0
alter vprp acmag = 1
alter vprn acmag = 1
alter vprn acphase = 0
ac dec 20 1k 200meg
let vv = (v(outp) + v(outn)) / 2
let iv = (i(vprp) + i(vprn)) / 2
wrdata cmfb_v_1111.txt vv iv
alter vprp acmag = 0
alter vprn acmag = 0
alter iprp acmag = 1
alter iprn acmag = 1
alter iprn acphase = 0
ac dec 20 1k 200meg
let vi = (v(outp) + v(outn)) / 2
let ii = (i(vprp) + i(vprn)) / 2
wrdata cmfb_i_1111.txt vi ii
.endc
.end
