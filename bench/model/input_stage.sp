* Akarel input stage with its bias: Gm1, Gm2, transfer, supply coupling and noise at the folding nodes, choppers held in phase 1
.include $ROOT/bench/shunts.inc
vdd vdd 0 dc {vdd} ac 0
xbias vdd 0 vdd itail icas iab icm akarel_bias
.nodeset v(xbias.ngate)=0.55 v(xbias.pgate)={vdd-0.9} v(xbias.det)={vdd} v(xbias.nsu)={vdd}

* chopper phase 1, straight through CH3
* The high phases follow the supply, as the clock driver's outputs do, so
* that supply ripple couples through the switches' gates.
ep1 p1 0 vdd 0 1
vp1b p1b 0 0
vp2 p2 0 0
ep2b p2b 0 vdd 0 1
eq q 0 vdd 0 1
vqb qb 0 0

* folding nodes held fold_drop under vdd, about where the output stage's
* cascode sources sit (fold_drop is a parameter of the model bench)
* Their currents are the outputs; hdiff turns half their difference into a
* voltage for .noise.
efold fold 0 vdd 0 1
vfs fold fsrc {fold_drop}
vfp fsrc foldp 0
vfn fsrc foldn 0
hdiff diff 0 poly(2) vfp vfn 0 0.5 -0.5

* inputs about vdd/2, which follows the supply as the bridge's and the
* output common mode do
ecm cm 0 vdd 0 0.5
vdi di 0 dc 0 ac 0
vdf df 0 dc 0 ac 0
ein1 inp cm di 0 0.5
ein2 inn cm di 0 -0.5
efb1 fbp cm df 0 0.5
efb2 fbn cm df 0 -0.5
xdut vdd 0 inp inn fbp fbn p1 p1b p2 p2b q qb itail foldp foldn akarel_input_stage

.control
set wr_vecnames
set wr_singlescale
op
let ifold = i(vfp) + i(vfn)
let vtail = v(itail)
wrdata input_op.txt ifold vtail

alter vdi acmag = 1
ac dec 1 1k 10meg
let gm1 = v(diff)
alter vdi acmag = 0
alter vdf acmag = 1
ac dec 1 1k 10meg
let gm2 = v(diff)
alter vdf acmag = 0
alter vdd acmag = 1
ac dec 1 1k 10meg
let supply = v(diff)
alter vdd acmag = 0
alter vfs acmag = 1
ac dec 1 1k 10meg
let conductance = i(vfp)
let first = ac1.gm1
let second = ac2.gm2
let ripple = ac3.supply
wrdata input_ac.txt first second ripple conductance

dc vdi -40m 40m 2m
let i1 = v(diff)
wrdata input_dc1.txt i1
dc vdf -40m 40m 2m
let i2 = v(diff)
wrdata input_dc2.txt i2

alter vfs acmag = 0
noise v(diff) vdi dec 5 10 10meg 1
setplot previous
set filetype=ascii
write input_noise.raw
.endc
.end
