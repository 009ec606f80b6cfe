* operating point of akarel_channel (instance xdut) and its clock driver (xclk) in the enabled phase 1 state

.include $ROOT/bench/held_amp.inc

* clock driver in phase 1
.nodeset v(xclk.ph1)={vdd} v(xclk.ph2)=0 v(xclk.ck2x)=0 v(xclk.ramp1)={vdd} v(xclk.ramp2)=0
.nodeset v(xclk.on1b)=0 v(xclk.on1)={vdd} v(xclk.on2b)={vdd} v(xclk.on2)=0
.nodeset v(xclk.qn)=0 v(xclk.qbn)={vdd} v(xclk.qd)={vdd}
.nodeset v(p1)={vdd} v(p1b)=0 v(p2)=0 v(p2b)={vdd} v(q)={vdd} v(qb)=0
