* Akarel top level built from its blocks as in akarel_cfia, with a Tian
* probe in each output wire between the output stage and the gain network.
* The 5 pF loads stay on the stage side (outp, outn) and the network's
* feed-forward capacitors on the network side (netp, netn).
xbias vdd 0 en itail icas iab icm akarel_bias
xclk vdd 0 en ck1 ck2 p1 p1b p2 p2b q qb akarel_clock_driver
xin vdd 0 inp inn fbp fbn p1 p1b p2 p2b q qb itail foldp foldn akarel_input_stage
xout vdd 0 en foldp foldn outp outn q qb icas iab vcmfb akarel_output_stage
xcm vdd 0 en cm icm vcmfb akarel_cmfb
xnet vdd 0 netp netn fbp fbn cm g0 g1 g2 g3 akarel_gain_network
xwfp fbp 0 cparasitic c=40f
xwfn fbn 0 cparasitic c=40f
xwcm cm 0 cparasitic c=30f
xwop outp 0 cparasitic c=50f
xwon outn 0 cparasitic c=50f
xwlp foldp 0 cparasitic c=40f
xwln foldn 0 cparasitic c=40f
xwvc vcmfb 0 cparasitic c=40f
vprp outp netp dc 0 ac 0
iprp 0 outp dc 0 ac 0
vprn outn netn dc 0 ac 0
iprn 0 outn dc 0 ac 0

* operating point from the enabled phase 1 state
* With no guess for the bias core and the phase latches, gmin and source
* stepping fail at ff_hot and ngspice falls back to a transient operating
* point, which can leave either in a wrong state. The analog blocks get
* guesses too, because Newton from a poor start can reach iterates where the
* kit's PSP model returns NaN, and then every fallback fails as well (ff_cold
* with the KLU solver). The values are tt's, kept as offsets from vdd, vdd/2
* or ground, and lie within 0.35 V of the solution at the ten corners of the
* main and crossings configurations.

* bias core and start-up detector
.nodeset v(xbias.ngate)=0.55 v(xbias.pgate)={vdd-0.9} v(xbias.det)={vdd} v(xbias.nsu)={vdd}

* clock driver in phase 1
.nodeset v(xclk.ph1)={vdd} v(xclk.ph2)=0 v(xclk.ck2x)=0 v(xclk.ramp1)={vdd} v(xclk.ramp2)=0
.nodeset v(xclk.on1b)=0 v(xclk.on1)={vdd} v(xclk.on2b)={vdd} v(xclk.on2)=0
.nodeset v(xclk.qn)=0 v(xclk.qbn)={vdd} v(xclk.qd)={vdd}
.nodeset v(p1)={vdd} v(p1b)=0 v(p2)=0 v(p2b)={vdd} v(q)={vdd} v(qb)=0

* output stage
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(foldp)={vdd-0.34} v(foldn)={vdd-0.34}
.nodeset v(xout.ap)={vdd-0.7} v(xout.an)={vdd-0.7} v(xout.bp)=0.67 v(xout.bn)=0.67
.nodeset v(xout.csp)=0.37 v(xout.csn)=0.37 v(xout.sl)=0.37 v(xout.sr)=0.37
.nodeset v(xout.nsink)=0.7 v(xout.pcasc)={vdd-1.3} v(xout.pcr)={vdd-0.82}
.nodeset v(xout.rpo)={vdd-0.69} v(xout.rno)=0.67 v(xout.vabp)={vdd-1.8} v(xout.vabn)=1.55 v(xout.enb)=0

* CMFB
.nodeset v(cm)={vdd/2} v(vcmfb)=0.7 v(xcm.ref)={vdd/2} v(xcm.rb)=0 v(xcm.pb)={vdd-0.9} v(xcm.tail)={vdd-0.65} v(xcm.dump)=0.7

* gain network
.nodeset v(netp)={vdd/2} v(netn)={vdd/2} v(fbp)={vdd/2} v(fbn)={vdd/2} v(xnet.bsp)={vdd/2} v(xnet.bsn)={vdd/2}
.nodeset v(xnet.s0p)={vdd/2} v(xnet.s0n)={vdd/2} v(xnet.s1p)={vdd/2} v(xnet.s1n)={vdd/2}
.nodeset v(xnet.s2p)={vdd/2} v(xnet.s2n)={vdd/2} v(xnet.s3p)={vdd/2} v(xnet.s3n)={vdd/2}
