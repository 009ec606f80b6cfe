* clock driver (instance xdut.xclk) and its phase lines in phase 1
.nodeset v(xdut.xclk.ph1)={vdd} v(xdut.xclk.ph2)=0 v(xdut.xclk.ck2x)=0 v(xdut.xclk.ramp1)={vdd} v(xdut.xclk.ramp2)=0
.nodeset v(xdut.xclk.on1b)=0 v(xdut.xclk.on1)={vdd} v(xdut.xclk.on2b)={vdd} v(xdut.xclk.on2)=0
.nodeset v(xdut.xclk.qn)=0 v(xdut.xclk.qbn)={vdd} v(xdut.xclk.qd)={vdd}
.nodeset v(xdut.p1)={vdd} v(xdut.p1b)=0 v(xdut.p2)=0 v(xdut.p2b)={vdd} v(xdut.q)={vdd} v(xdut.qb)=0
