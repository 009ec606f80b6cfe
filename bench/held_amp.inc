* operating point of the amplifier's blocks (instance xdut) from the enabled phase 1 state
* akarel_cfia and akarel_channel name their blocks alike, so both use these.

* bias core and start-up detector
.nodeset v(xdut.xbias.ngate)=0.55 v(xdut.xbias.pgate)={vdd-0.9} v(xdut.xbias.det)={vdd} v(xdut.xbias.nsu)={vdd}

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
