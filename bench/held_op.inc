* operating point of akarel_cfia (instance xdut) from the enabled phase 1 state
* These are the probed top level's guesses, for the same reasons, with the
* probe nodes left out. Keep the two files alike.

* bias core and start-up detector
.nodeset v(xdut.xbias.ngate)=0.55 v(xdut.xbias.pgate)={vdd-0.9} v(xdut.xbias.det)={vdd} v(xdut.xbias.nsu)={vdd}

* clock driver in phase 1
.nodeset v(xdut.xclk.ph1)={vdd} v(xdut.xclk.ph2)=0 v(xdut.xclk.ck2x)=0 v(xdut.xclk.ramp1)={vdd} v(xdut.xclk.ramp2)=0
.nodeset v(xdut.xclk.on1b)=0 v(xdut.xclk.on1)={vdd} v(xdut.xclk.on2b)={vdd} v(xdut.xclk.on2)=0
.nodeset v(xdut.xclk.qn)=0 v(xdut.xclk.qbn)={vdd} v(xdut.xclk.qd)={vdd}
.nodeset v(xdut.p1)={vdd} v(xdut.p1b)=0 v(xdut.p2)=0 v(xdut.p2b)={vdd} v(xdut.q)={vdd} v(xdut.qb)=0

* output stage
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(xdut.foldp)={vdd-0.34} v(xdut.foldn)={vdd-0.34}
.nodeset v(xdut.xout.ap)={vdd-0.7} v(xdut.xout.an)={vdd-0.7} v(xdut.xout.bp)=0.67 v(xdut.xout.bn)=0.67
.nodeset v(xdut.xout.csp)=0.37 v(xdut.xout.csn)=0.37 v(xdut.xout.sl)=0.37 v(xdut.xout.sr)=0.37
.nodeset v(xdut.xout.nsink)=0.7 v(xdut.xout.pcasc)={vdd-1.3} v(xdut.xout.pcr)={vdd-0.82}
.nodeset v(xdut.xout.rpo)={vdd-0.69} v(xdut.xout.rno)=0.67 v(xdut.xout.vabp)={vdd-1.8} v(xdut.xout.vabn)=1.55 v(xdut.xout.enb)=0

* CMFB
.nodeset v(xdut.cm)={vdd/2} v(xdut.vcmfb)=0.7 v(xdut.xcm.ref)={vdd/2} v(xdut.xcm.rb)=0 v(xdut.xcm.pb)={vdd-0.9} v(xdut.xcm.tail)={vdd-0.65} v(xdut.xcm.dump)=0.7

* gain network
.nodeset v(xdut.fbp)={vdd/2} v(xdut.fbn)={vdd/2} v(xdut.xnet.bsp)={vdd/2} v(xdut.xnet.bsn)={vdd/2}
.nodeset v(xdut.xnet.s0p)={vdd/2} v(xdut.xnet.s0n)={vdd/2} v(xdut.xnet.s1p)={vdd/2} v(xdut.xnet.s1n)={vdd/2}
.nodeset v(xdut.xnet.s2p)={vdd/2} v(xdut.xnet.s2n)={vdd/2} v(xdut.xnet.s3p)={vdd/2} v(xdut.xnet.s3n)={vdd/2}
