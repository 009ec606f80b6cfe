* Fully differential two-pole loops with known margins, probed as in the loop and cmfb benches
.param gd1=1m rd1=1meg cd1=159.155p
.param gd2=1u rd2=1meg cd2=0.159155p
.param gc1=1m rc1=300k cc1=53.0516p
.param gc2=1u rc2=1meg cc2=0.0795775p

* differential path: 1000 with poles at 1 kHz and 1 MHz
bd1 0 ad i = {gd1} * (v(xp) - v(xn)) / 2
rd1 ad 0 {rd1}
cd1 ad 0 {cd1}
gd2 0 bd ad 0 {gd2}
rd2 bd 0 {rd2}
cd2 bd 0 {cd2}

* common-mode path: 300 with poles at 10 kHz and 2 MHz
bc1 0 ac i = {gc1} * (v(xp) + v(xn)) / 2
rc1 ac 0 {rc1}
cc1 ac 0 {cc1}
gc2 0 bc ac 0 {gc2}
rc2 bc 0 {rc2}
cc2 bc 0 {cc2}

* drivers with some output resistance, and a load on the far side
byp dp 0 v = -v(bd) - v(bc)
byn dn 0 v = v(bd) - v(bc)
rop dp outp 100
ron dn outn 100
rlp netp 0 10k
rln netn 0 10k
rpp netp xp 1k
rpn netn xn 1k
rxp xp 0 1meg
rxn xn 0 1meg

vprp outp netp dc 0 ac 0
iprp 0 outp dc 0 ac 0
vprn outn netn dc 0 ac 0
iprn 0 outn dc 0 ac 0
.control
set wr_vecnames
set wr_singlescale
alter vprp acmag = 1
alter vprn acmag = 1
alter vprn acphase = 180
ac dec 40 10 1g
let vv = (v(outp) - v(outn)) / 2
let iv = (i(vprp) - i(vprn)) / 2
let vc = (v(outp) + v(outn)) / 2
let ic = (i(vprp) + i(vprn)) / 2
wrdata loop_v.txt vv iv
alter vprp acmag = 0
alter vprn acmag = 0
alter iprp acmag = 1
alter iprn acmag = 1
alter iprn acphase = 180
ac dec 40 10 1g
let vi = (v(outp) - v(outn)) / 2
let ii = (i(vprp) - i(vprn)) / 2
wrdata loop_i.txt vi ii
alter iprp acmag = 0
alter iprn acmag = 0
alter vprp acmag = 1
alter vprn acmag = 1
alter vprn acphase = 0
ac dec 40 10 1g
let vv = (v(outp) + v(outn)) / 2
let iv = (i(vprp) + i(vprn)) / 2
wrdata cm_v.txt vv iv
alter vprp acmag = 0
alter vprn acmag = 0
alter iprp acmag = 1
alter iprn acmag = 1
alter iprn acphase = 0
ac dec 40 10 1g
let vi = (v(outp) + v(outn)) / 2
let ii = (i(vprp) + i(vprn)) / 2
wrdata cm_i.txt vi ii
.endc
.end
