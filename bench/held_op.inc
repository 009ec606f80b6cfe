* operating point of akarel_cfia (instance xdut) from the enabled phase 1 state
* Without a guess for the bias core and the phase latches, gmin and source
* stepping fail at some corners and ngspice falls back to a transient
* operating point, which can leave either in a wrong state.
.nodeset v(xdut.xbias.ngate)=0.55 v(xdut.xbias.pgate)={vdd-0.9} v(xdut.xbias.det)={vdd} v(xdut.xbias.nsu)={vdd}
.nodeset v(xdut.xclk.req1)={vdd} v(xdut.xclk.req2)=0 v(xdut.xclk.ph1)={vdd} v(xdut.xclk.ph2)=0
.nodeset v(xdut.xclk.on1)={vdd} v(xdut.xclk.on2)=0 v(xdut.xclk.rst)=0 v(xdut.xclk.set)={vdd} v(xdut.xclk.qn)={vdd} v(xdut.xclk.qbn)=0
