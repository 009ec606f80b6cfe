* Chopper clock driver: latched phase, own dead time, q and qb switched mid-gap

.subckt akarel_clock_driver vdd vss en ck1 ck2 p1 p1b p2 p2b q qb

* clock inputs
* Both pins go through the same NAND, so both phases start at the same input threshold.
* Enable low holds both outputs high, so a running clock draws nothing while disabled.
xmn1 ck1b ck1 ck1x vss sg13_hv_nmos w=1.2u l=0.45u ng=1
xmn2 ck1x en vss vss sg13_hv_nmos w=1.2u l=0.45u ng=1
xmp1 ck1b ck1 vdd vdd sg13_hv_pmos w=1.5u l=0.45u ng=1
xmp2 ck1b en vdd vdd sg13_hv_pmos w=1.5u l=0.45u ng=1
xmn3 ck2b ck2 ck2x vss sg13_hv_nmos w=1.2u l=0.45u ng=1
xmn4 ck2x en vss vss sg13_hv_nmos w=1.2u l=0.45u ng=1
xmp3 ck2b ck2 vdd vdd sg13_hv_pmos w=1.5u l=0.45u ng=1
xmp4 ck2b en vdd vdd sg13_hv_pmos w=1.5u l=0.45u ng=1

* phase 1 request, also forced by enable low
xmn5 req1 ck1b req1x vss sg13_hv_nmos w=1.2u l=0.45u ng=1
xmn6 req1x en vss vss sg13_hv_nmos w=1.2u l=0.45u ng=1
xmp5 req1 ck1b vdd vdd sg13_hv_pmos w=1.5u l=0.45u ng=1
xmp6 req1 en vdd vdd sg13_hv_pmos w=1.5u l=0.45u ng=1

* phase 2 request, blocked by the phase 1 request
* The series pull-up is twice as wide as the NAND's, so both requests rise together.
xmn7 req2 ck2b vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1
xmn8 req2 req1 vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1
xmp7 req2x ck2b vdd vdd sg13_hv_pmos w=3u l=0.45u ng=1
xmp8 req2 req1 req2x vdd sg13_hv_pmos w=3u l=0.45u ng=1

* phase latch, holds while both clock pins are low
xmn9 ph2 req1 vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1
xmn10 ph2 ph1 vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1
xmp9 ph2x req1 vdd vdd sg13_hv_pmos w=3u l=0.45u ng=1
xmp10 ph2 ph1 ph2x vdd sg13_hv_pmos w=3u l=0.45u ng=1
xmn11 ph1 req2 vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1
xmn12 ph1 ph2 vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1
xmp11 ph1x req2 vdd vdd sg13_hv_pmos w=3u l=0.45u ng=1
xmp12 ph1 ph2 ph1x vdd sg13_hv_pmos w=3u l=0.45u ng=1

* p1 enable
* The old phase drops at once. q follows one delay after it, and the new phase one delay after q.
* Both transitions pass through the same gates, so the two phases stay equally long.
xmn13 on1 ph2 vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1
xmn14 on1 qbdly vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1
xmp13 on1x ph2 vdd vdd sg13_hv_pmos w=3u l=0.45u ng=1
xmp14 on1 qbdly on1x vdd sg13_hv_pmos w=3u l=0.45u ng=1

* p2 enable
xmn15 on2 ph1 vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1
xmn16 on2 qdly vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1
xmp15 on2x ph1 vdd vdd sg13_hv_pmos w=3u l=0.45u ng=1
xmp16 on2 qdly on2x vdd sg13_hv_pmos w=3u l=0.45u ng=1

* q reset
xmn17 rst ph1 vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1
xmn18 rst p1dly vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1
xmp17 rstx ph1 vdd vdd sg13_hv_pmos w=3u l=0.45u ng=1
xmp18 rst p1dly rstx vdd sg13_hv_pmos w=3u l=0.45u ng=1

* q set
xmn19 set ph2 vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1
xmn20 set p2dly vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1
xmp19 setx ph2 vdd vdd sg13_hv_pmos w=3u l=0.45u ng=1
xmp20 set p2dly setx vdd sg13_hv_pmos w=3u l=0.45u ng=1

* q latch
xmn21 qn rst vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1
xmn22 qn qbn vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1
xmp21 qnx rst vdd vdd sg13_hv_pmos w=3u l=0.45u ng=1
xmp22 qn qbn qnx vdd sg13_hv_pmos w=3u l=0.45u ng=1
xmn23 qbn set vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1
xmn24 qbn qn vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1
xmp23 qbnx set vdd vdd sg13_hv_pmos w=3u l=0.45u ng=1
xmp24 qbn qn qbnx vdd sg13_hv_pmos w=3u l=0.45u ng=1

* p1 and p1b drivers
* Output stages of 3u/8u give edges of about 1 ns into 0.3 pF, equal rising and falling.
* The complement takes one small inverter more, and the direct path starts with a small one too, so both edges line up.
xmn25 on1b on1 vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1
xmp25 on1b on1 vdd vdd sg13_hv_pmos w=1.5u l=0.45u ng=1
xmn26 p1 on1b vss vss sg13_hv_nmos w=3u l=0.45u ng=1
xmp26 p1 on1b vdd vdd sg13_hv_pmos w=8u l=0.45u ng=1
xmn27 on1s on1 vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1
xmp27 on1s on1 vdd vdd sg13_hv_pmos w=1.5u l=0.45u ng=1
xmn28 on1r on1s vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xmp28 on1r on1s vdd vdd sg13_hv_pmos w=2.5u l=0.45u ng=1
xmn29 p1b on1r vss vss sg13_hv_nmos w=3u l=0.45u ng=1
xmp29 p1b on1r vdd vdd sg13_hv_pmos w=8u l=0.45u ng=1

* p2 and p2b drivers
xmn30 on2b on2 vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1
xmp30 on2b on2 vdd vdd sg13_hv_pmos w=1.5u l=0.45u ng=1
xmn31 p2 on2b vss vss sg13_hv_nmos w=3u l=0.45u ng=1
xmp31 p2 on2b vdd vdd sg13_hv_pmos w=8u l=0.45u ng=1
xmn32 on2s on2 vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1
xmp32 on2s on2 vdd vdd sg13_hv_pmos w=1.5u l=0.45u ng=1
xmn33 on2r on2s vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xmp33 on2r on2s vdd vdd sg13_hv_pmos w=2.5u l=0.45u ng=1
xmn34 p2b on2r vss vss sg13_hv_nmos w=3u l=0.45u ng=1
xmp34 p2b on2r vdd vdd sg13_hv_pmos w=8u l=0.45u ng=1

* q and qb drivers
xmn35 qb1 qn vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1
xmp35 qb1 qn vdd vdd sg13_hv_pmos w=1.5u l=0.45u ng=1
xmn36 q qb1 vss vss sg13_hv_nmos w=3u l=0.45u ng=1
xmp36 q qb1 vdd vdd sg13_hv_pmos w=8u l=0.45u ng=1
xmn37 qs qn vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1
xmp37 qs qn vdd vdd sg13_hv_pmos w=1.5u l=0.45u ng=1
xmn38 qr qs vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xmp38 qr qs vdd vdd sg13_hv_pmos w=2.5u l=0.45u ng=1
xmn39 qb qr vss vss sg13_hv_nmos w=3u l=0.45u ng=1
xmp39 qb qr vdd vdd sg13_hv_pmos w=8u l=0.45u ng=1

* dead-time delays
* Each is about 200 kOhm of rppd into 0.29 pF, 44 ns to the receiver's threshold, two per dead time.
* The receivers have 2 um channels because their inputs ramp slowly, which keeps the crossbar current small.
xmn40 p1inv p1 vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1
xmp40 p1inv p1 vdd vdd sg13_hv_pmos w=1.5u l=0.45u ng=1
xr1 p1inv p1rc vss rppd w=0.5e-6 l=380e-6 b=0
xc1 p1rc vss cap_cmim w=14e-6 l=14e-6
xmn41 p1dly p1rc vss vss sg13_hv_nmos w=0.5u l=2u ng=1
xmp41 p1dly p1rc vdd vdd sg13_hv_pmos w=1.2u l=2u ng=1

xmn42 p2inv p2 vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1
xmp42 p2inv p2 vdd vdd sg13_hv_pmos w=1.5u l=0.45u ng=1
xr2 p2inv p2rc vss rppd w=0.5e-6 l=380e-6 b=0
xc2 p2rc vss cap_cmim w=14e-6 l=14e-6
xmn43 p2dly p2rc vss vss sg13_hv_nmos w=0.5u l=2u ng=1
xmp43 p2dly p2rc vdd vdd sg13_hv_pmos w=1.2u l=2u ng=1

xmn44 qinv q vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1
xmp44 qinv q vdd vdd sg13_hv_pmos w=1.5u l=0.45u ng=1
xr3 qinv qrc vss rppd w=0.5e-6 l=380e-6 b=0
xc3 qrc vss cap_cmim w=14e-6 l=14e-6
xmn45 qdly qrc vss vss sg13_hv_nmos w=0.5u l=2u ng=1
xmp45 qdly qrc vdd vdd sg13_hv_pmos w=1.2u l=2u ng=1

xmn46 qbinv qb vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1
xmp46 qbinv qb vdd vdd sg13_hv_pmos w=1.5u l=0.45u ng=1
xr4 qbinv qbrc vss rppd w=0.5e-6 l=380e-6 b=0
xc4 qbrc vss cap_cmim w=14e-6 l=14e-6
xmn47 qbdly qbrc vss vss sg13_hv_nmos w=0.5u l=2u ng=1
xmp47 qbdly qbrc vdd vdd sg13_hv_pmos w=1.2u l=2u ng=1

.ends akarel_clock_driver
