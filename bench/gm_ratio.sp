* Akarel input stage alone: Gm1 and Gm2 at the folding nodes, choppers held in phase 1
vdd vdd 0 {vdd}
itail vdd itail 2u
vp1 p1 0 {vdd}
vp1b p1b 0 0
vp2 p2 0 0
vp2b p2b 0 {vdd}
vq q 0 {vdd}
vqb qb 0 0
* the output stage's cascode sources hold the folding nodes about 0.4 V under vdd
vfp foldp 0 {vdd-0.4}
vfn foldn 0 {vdd-0.4}
vcm cm 0 {vdd/2}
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
alter vdi acmag = 1
ac lin 1 1k 1k
let gm1 = (i(vfp) - i(vfn)) / 2
alter vdi acmag = 0
alter vdf acmag = 1
ac lin 1 1k 1k
let gm2 = (i(vfp) - i(vfn)) / 2
let first = ac1.gm1
wrdata gm_ratio.txt first gm2
.endc
.end
