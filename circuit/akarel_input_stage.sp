* Akarel input stage: CH1, CH2, Gm1 and Gm2 recycling folded cascodes, CH3
.subckt akarel_input_stage vdd vss inp inn fbp fbn p1 p1b p2 p2b q qb itail foldp foldn

* CH1, bridge to Gm1
* 6u/0.45u and 12u/0.45u give about 500 Ohm at mid-supply
xch1sn inp p1 g1p vss sg13_hv_nmos w=6u l=0.45u
xch1sp inp p1b g1p vdd sg13_hv_pmos w=12u l=0.45u
xch1tn inn p1 g1n vss sg13_hv_nmos w=6u l=0.45u
xch1tp inn p1b g1n vdd sg13_hv_pmos w=12u l=0.45u
xch1un inp p2 g1n vss sg13_hv_nmos w=6u l=0.45u
xch1up inp p2b g1n vdd sg13_hv_pmos w=12u l=0.45u
xch1vn inn p2 g1p vss sg13_hv_nmos w=6u l=0.45u
xch1vp inn p2b g1p vdd sg13_hv_pmos w=12u l=0.45u

* CH2, gain network to Gm2
xch2sn fbp p1 g2p vss sg13_hv_nmos w=6u l=0.45u
xch2sp fbp p1b g2p vdd sg13_hv_pmos w=12u l=0.45u
xch2tn fbn p1 g2n vss sg13_hv_nmos w=6u l=0.45u
xch2tp fbn p1b g2n vdd sg13_hv_pmos w=12u l=0.45u
xch2un fbp p2 g2n vss sg13_hv_nmos w=6u l=0.45u
xch2up fbp p2b g2n vdd sg13_hv_pmos w=12u l=0.45u
xch2vn fbn p2 g2p vss sg13_hv_nmos w=6u l=0.45u
xch2vp fbn p2b g2p vdd sg13_hv_pmos w=12u l=0.45u

* tail mirror
* 8.5u/14u units at 2 uA sit near 0.3 V overdrive, and seven of them
* make each tail 833 um2, so the Gm1/Gm2 current ratio matches to 0.2%
xmtd itail itail vss vss sg13_hv_nmos w=8.5u l=14u
xmt1 s1 itail vss vss sg13_hv_nmos w=59.5u l=14u ng=7
xmt2 s2 itail vss vss sg13_hv_nmos w=59.5u l=14u ng=7

* Gm1 halves
* 100u/4u halves at 3.5 uA run in weak inversion, 800 um2 a side
xm1pa dl g1p s1 vss sg13_hv_nmos w=100u l=4u ng=4
xm1pb xl g1p s1 vss sg13_hv_nmos w=100u l=4u ng=4
xm1na dr g1n s1 vss sg13_hv_nmos w=100u l=4u ng=4
xm1nb xr g1n s1 vss sg13_hv_nmos w=100u l=4u ng=4

* Gm2 halves, wired so that its current subtracts from Gm1's
xm2pa dr g2p s2 vss sg13_hv_nmos w=100u l=4u ng=4
xm2pb xr g2p s2 vss sg13_hv_nmos w=100u l=4u ng=4
xm2na dl g2n s2 vss sg13_hv_nmos w=100u l=4u ng=4
xm2nb xl g2n s2 vss sg13_hv_nmos w=100u l=4u ng=4

* recycling mirrors, K = 3, shared by Gm1 and Gm2
* 30u/7u keeps the diode's pole high and leaves 0.4 V on the outputs;
* each device is over 200 um2 for the raw offset
xmrdl dl dl vdd vdd sg13_hv_pmos w=30u l=7u ng=2
xmrol xr dl vdd vdd sg13_hv_pmos w=90u l=7u ng=6
xmrdr dr dr vdd vdd sg13_hv_pmos w=30u l=7u ng=2
xmror xl dr vdd vdd sg13_hv_pmos w=90u l=7u ng=6

* CH3 at the folding nodes
* The nodes sit 0.4 V under vdd, where only PMOS conducts, so the
* chopper is PMOS alone: straight on qb low, crossed on q low.
xch3s xl qb foldp vdd sg13_hv_pmos w=6u l=0.45u
xch3t xr qb foldn vdd sg13_hv_pmos w=6u l=0.45u
xch3u xl q foldn vdd sg13_hv_pmos w=6u l=0.45u
xch3v xr q foldp vdd sg13_hv_pmos w=6u l=0.45u


.ends
