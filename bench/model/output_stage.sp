* Akarel output stage with its bias, CMFB and gain network: transimpedance, supply coupling and noise referred to the folding nodes
.include $ROOT/bench/shunts.inc
* ifold, gfold, fold_drop and the code pins g0 to g3 are parameters of the model bench
vdd vdd 0 dc {vdd} ac 0
xbias vdd 0 vdd itail icas iab icm akarel_bias
.nodeset v(xbias.ngate)=0.55 v(xbias.pgate)={vdd-0.9} v(xbias.det)={vdd} v(xbias.nsu)={vdd}

* operating point of the enabled stage, which the ideal folding currents and
* the servo otherwise leave to a rail at some corners
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(cm)={vdd/2} v(vcmfb)=0.7 v(slow)=0
.nodeset v(foldp)={vdd-0.34} v(foldn)={vdd-0.34} v(xout.ap)={vdd-0.7} v(xout.an)={vdd-0.7}
.nodeset v(xout.bp)=0.67 v(xout.bn)=0.67 v(xout.csp)=0.37 v(xout.csn)=0.37 v(xout.sl)=0.37 v(xout.sr)=0.37
.nodeset v(xout.nsink)=0.71 v(xout.pcasc)={vdd-1.32} v(xcm.tail)={vdd-0.64}
eq q 0 vdd 0 1
vqb qb 0 0

* the input stage's folding-node outputs as Norton sources: the current that
* its deck delivers fold_drop under vdd, and its output conductance
ifp vdd foldp {ifold}
ifn vdd foldn {ifold}
efold fold 0 vdd 0 1
vfold fold nfold {fold_drop}
rfp foldp nfold {1/gfold} noisy=0
rfn foldn nfold {1/gfold} noisy=0

* the signal between them
iin foldn foldp dc 0 ac 0

* DC servo that holds the differential output at vset, open above a microhertz
* The stage alone has no differential feedback, so without it the outputs
* would sit at a rail. Its resistor is noiseless.
vset set 0 0
elp servo set outp outn 1
rlp servo slow 1g noisy=0
clp slow 0 1
gfb foldn foldp slow 0 100u

vg0 g0 0 {g0*vdd}
vg1 g1 0 {g1*vdd}
vg2 g2 0 {g2*vdd}
vg3 g3 0 {g3*vdd}
xout vdd 0 vdd foldp foldn outp outn q qb icas iab vcmfb akarel_output_stage
xcm vdd 0 vdd cm icm vcmfb akarel_cmfb
xnet vdd 0 outp outn fbp fbn cm g0 g1 g2 g3 akarel_gain_network
cl1 outp 0 5p
cl2 outn 0 5p

.control
set wr_vecnames
set wr_singlescale
op
let vout = v(outp) - v(outn)
let vcm = (v(outp) + v(outn)) / 2
let vfold = v(foldp)
wrdata output_op.txt vout vcm vfold

alter iin acmag = 1
ac dec 5 1 100meg
let zt = v(outp) - v(outn)
alter iin acmag = 0
alter vdd acmag = 1
ac dec 5 1 100meg
let supply = v(outp) - v(outn)
let transimpedance = ac1.zt
wrdata output_ac.txt transimpedance supply

alter vdd acmag = 0
noise v(outp, outn) iin dec 5 10 10meg 1
setplot previous
set filetype=ascii
write output_noise.raw

* the current that holds each differential output, up to past full scale
* This sweep comes last, because an analysis after it would start its
* operating point from the sweep's last output. The servo is weakened for
* it, so that the current it feeds, 100 nS times v(slow), is a
* well-resolved voltage; the operating point needs the strong one.
alter gfb gain = 100n
dc vset -2.6 2.6 0.1
let hold = 100n * v(slow)
let vout = v(outp) - v(outn)
wrdata output_hold.txt vout hold
.endc
.end
