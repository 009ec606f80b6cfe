* Akarel dual: two channels chopped in step by one clock driver, with one enable
* Each channel holds its own bias core and start-up, so a fault or a start-up
* in one leaves the other's bias alone; one driver, so nothing beats between them.
.subckt akarel_dual vdd vss inpa inna outpa outna inpb innb outpb outnb ck1 ck2 en
+ ga0 ga1 ga2 ga3 gb0 gb1 gb2 gb3 da0 da1 da2 da3 da4 da5 db0 db1 db2 db3 db4 db5
xclk vdd vss en ck1 ck2 p1 p1b p2 p2b q qb akarel_clock_driver
xa vdd vss en inpa inna outpa outna p1 p1b p2 p2b q qb ga0 ga1 ga2 ga3 da0 da1 da2 da3 da4 da5 akarel_channel
xb vdd vss en inpb innb outpb outnb p1 p1b p2 p2b q qb gb0 gb1 gb2 gb3 db0 db1 db2 db3 db4 db5 akarel_channel

* estimated wire loads: each phase line runs from the driver past both channels,
* about 500 um of metal at 0.1 fF/um
xwp1 p1 vss cparasitic c=50f
xwp1b p1b vss cparasitic c=50f
xwp2 p2 vss cparasitic c=50f
xwp2b p2b vss cparasitic c=50f
xwq q vss cparasitic c=50f
xwqb qb vss cparasitic c=50f
.ends
