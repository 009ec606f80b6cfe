* Akarel offset DAC and Gm3 at every code, and Gm1 to refer them to the input, choppers held in phase 1
.include $ROOT/bench/shunts.inc
vdd vdd 0 {vdd}
ven en 0 {vdd}
xbias vdd 0 en itail icas iab icm akarel_bias
.nodeset v(xbias.ngate)=0.55 v(xbias.pgate)={vdd-0.9} v(xbias.det)={vdd} v(xbias.nsu)={vdd}

* chopper phase 1
vp1 p1 0 {vdd}
vp1b p1b 0 0
vp2 p2 0 0
vp2b p2b 0 {vdd}
vq q 0 {vdd}
vqb qb 0 0

* folding nodes held 0.4 V under vdd, Gm1's and Gm3's on their own sources
vfs vdd fold 0.4
vfp fold foldp 0
vfn fold foldn 0
vgp fold gmp 0
vgn fold gmn 0

* inputs about vdd/2
ecm cm 0 vdd 0 0.5
vdi di 0 0
ein1 inp cm di 0 0.5
ein2 inn cm di 0 -0.5
xin vdd 0 inp inn cm cm p1 p1b p2 p2b q qb itail foldp foldn akarel_input_stage

* code from one swept source, one bit a pin
vcode code 0 0
bd0 d0 0 v = v(vdd) * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2))
bd1 d1 0 v = v(vdd) * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bd2 d2 0 v = v(vdd) * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bd3 d3 0 v = v(vdd) * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bd4 d4 0 v = v(vdd) * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bd5 d5 0 v = v(vdd) * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
xdac vdd 0 en d0 d1 d2 d3 d4 d5 vdac vref akarel_offset_dac
xgm vdd 0 vdac vref p1 p1b p2 p2b q qb itail gmp gmn akarel_offset_gm

.control
set wr_vecnames
set wr_singlescale
dc vdi -0.5m 0.5m 0.5m
let first = (i(vfp) - i(vfn)) / 2
wrdata dac_gm1.txt first
dc vcode 0 63 1
let third = (i(vgp) - i(vgn)) / 2
let differential = v(vdac) - v(vref)
let supply = v(vdd)
wrdata dac_codes.txt third differential supply
.endc
.end
