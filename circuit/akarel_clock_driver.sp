* Chopper clock driver: latched phase, one RC ramp a phase, q switched mid-gap

.subckt akarel_clock_driver vdd vss en ck1 ck2 p1 p1b p2 p2b q qb

* phase latch
* The clock pins pull the latch nodes down directly, so a falling clock pin moves no node.
* The ck2 pair is twice as wide as the ck1 device, so both pins flip the latch at the same level.
* Enable low blocks ck2 and pulls ph1 up, which parks the driver in phase 1 with no current.
* xmp3 is wider than xmp2 because ph1 carries the enable devices' drains, so both phases start alike.
xmn1 ph2 ck1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xmn2 ph1 ck2 ck2x vss sg13_hv_nmos w=2u l=0.45u ng=1
xmn3 ck2x en vss vss sg13_hv_nmos w=2u l=0.45u ng=1
xmp1 ph1 en vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1
xmn4 ph2 ph1 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
xmp2 ph2 ph1 vdd vdd sg13_hv_pmos w=0.5u l=0.45u ng=1
xmn5 ph1 ph2 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
xmp3 ph1 ph2 vdd vdd sg13_hv_pmos w=0.7u l=0.45u ng=1

* phase 1 ramp
* The latch node charges the MIM cap through an rppd resistor, so the dead time is an RC time
* that moves little with the supply or the MOS corner. The ramp is reset at once in phase 2.
* The ramp reaches the q latch's set device first and the receiver later, which splits the dead time.
xr1 ph1 ramp1 vss rppd w=0.5e-6 l=365e-6 b=0 ; about 190 kOhm
xc1 ramp1 vss cap_cmim w=20e-6 l=20e-6 ; about 0.6 pF
xmn6 ramp1 ph2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xmn7 on1b ramp1 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xmp4 on1b ramp1 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1

* phase 2 ramp
xr2 ph2 ramp2 vss rppd w=0.5e-6 l=365e-6 b=0
xc2 ramp2 vss cap_cmim w=20e-6 l=20e-6
xmn8 ramp2 ph1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xmn9 on2b ramp2 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xmp5 on2b ramp2 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1

* q latch, set by the phase 1 ramp and reset by the phase 2 ramp
xmn10 qn ramp1 vss vss sg13_hv_nmos w=4u l=0.45u ng=1
xmn11 qbn ramp2 vss vss sg13_hv_nmos w=4u l=0.45u ng=1
xmn12 qn qbn vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xmp6 qn qbn vdd vdd sg13_hv_pmos w=0.5u l=0.45u ng=1
xmn13 qbn qn vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xmp7 qbn qn vdd vdd sg13_hv_pmos w=0.5u l=0.45u ng=1

* output stages
* 3u/8u give 10-90% edges of 0.7 ns falling and 2.9 ns rising into today's 0.3 pF a pin,
* and 1.8 ns and 4.3 ns into the 0.9 pF of two channels and the DAC's choppers.
* The rising edge is slower because the receiver follows the ramp.
* The complements take one small inverter more.
xmn14 p1 on1b vss vss sg13_hv_nmos w=3u l=0.45u ng=1
xmp8 p1 on1b vdd vdd sg13_hv_pmos w=8u l=0.45u ng=1
xmn15 on1 on1b vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xmp9 on1 on1b vdd vdd sg13_hv_pmos w=1.5u l=0.45u ng=1
xmn16 p1b on1 vss vss sg13_hv_nmos w=3u l=0.45u ng=1
xmp10 p1b on1 vdd vdd sg13_hv_pmos w=8u l=0.45u ng=1

xmn17 p2 on2b vss vss sg13_hv_nmos w=3u l=0.45u ng=1
xmp11 p2 on2b vdd vdd sg13_hv_pmos w=8u l=0.45u ng=1
xmn18 on2 on2b vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xmp12 on2 on2b vdd vdd sg13_hv_pmos w=1.5u l=0.45u ng=1
xmn19 p2b on2 vss vss sg13_hv_nmos w=3u l=0.45u ng=1
xmp13 p2b on2 vdd vdd sg13_hv_pmos w=8u l=0.45u ng=1

xmn20 q qn vss vss sg13_hv_nmos w=3u l=0.45u ng=1
xmp14 q qn vdd vdd sg13_hv_pmos w=8u l=0.45u ng=1
xmn21 qd qn vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xmp15 qd qn vdd vdd sg13_hv_pmos w=2.5u l=0.45u ng=1
xmn22 qb qd vss vss sg13_hv_nmos w=3u l=0.45u ng=1
xmp16 qb qd vdd vdd sg13_hv_pmos w=8u l=0.45u ng=1

.ends akarel_clock_driver
