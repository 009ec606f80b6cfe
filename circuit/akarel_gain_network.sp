* akarel_gain_network: feedback divider with code-switched Rc and the common-mode tap

.subckt akarel_gain_network vdd vss outp outn fbp fbn cm g0 g1 g2 g3

* Rf, 20 units per side
* Every resistor is the same 1 um wide rppd unit of about 10 kOhm, so Rf and Rc
* track in sheet and contact resistance.
xr1 outp rfp1 vss rppd w=1e-6 l=38.65e-6 b=0  $ 10.0 kOhm unit
xr2 rfp1 rfp2 vss rppd w=1e-6 l=38.65e-6 b=0
xr3 rfp2 rfp3 vss rppd w=1e-6 l=38.65e-6 b=0
xr4 rfp3 rfp4 vss rppd w=1e-6 l=38.65e-6 b=0
xr5 rfp4 rfp5 vss rppd w=1e-6 l=38.65e-6 b=0
xr6 rfp5 rfp6 vss rppd w=1e-6 l=38.65e-6 b=0
xr7 rfp6 rfp7 vss rppd w=1e-6 l=38.65e-6 b=0
xr8 rfp7 rfp8 vss rppd w=1e-6 l=38.65e-6 b=0
xr9 rfp8 rfp9 vss rppd w=1e-6 l=38.65e-6 b=0
xr10 rfp9 rfp10 vss rppd w=1e-6 l=38.65e-6 b=0
xr11 rfp10 rfp11 vss rppd w=1e-6 l=38.65e-6 b=0
xr12 rfp11 rfp12 vss rppd w=1e-6 l=38.65e-6 b=0
xr13 rfp12 rfp13 vss rppd w=1e-6 l=38.65e-6 b=0
xr14 rfp13 rfp14 vss rppd w=1e-6 l=38.65e-6 b=0
xr15 rfp14 rfp15 vss rppd w=1e-6 l=38.65e-6 b=0
xr16 rfp15 rfp16 vss rppd w=1e-6 l=38.65e-6 b=0
xr17 rfp16 rfp17 vss rppd w=1e-6 l=38.65e-6 b=0
xr18 rfp17 rfp18 vss rppd w=1e-6 l=38.65e-6 b=0
xr19 rfp18 rfp19 vss rppd w=1e-6 l=38.65e-6 b=0
xr20 rfp19 rfp20 vss rppd w=1e-6 l=38.65e-6 b=0

* always-on gate, about 730 Ohm
* Rf carries the same share of gate on-resistance as each Rc branch, so the
* on-resistance cancels in Rf/Rc over supply, temperature and process. The gate
* sits at the fbp end, where its channel is at the common mode like the centre
* gates'. It is 6% narrower than the exact share, which centres the corners.
xmfp rfp20 vdd fbp vss sg13_hv_nmos w=4.7u l=0.45u ng=1
xmfpb rfp20 vss fbp vdd sg13_hv_pmos w=2.8u l=0.45u ng=1

xr21 outn rfn1 vss rppd w=1e-6 l=38.65e-6 b=0  $ 10.0 kOhm unit
xr22 rfn1 rfn2 vss rppd w=1e-6 l=38.65e-6 b=0
xr23 rfn2 rfn3 vss rppd w=1e-6 l=38.65e-6 b=0
xr24 rfn3 rfn4 vss rppd w=1e-6 l=38.65e-6 b=0
xr25 rfn4 rfn5 vss rppd w=1e-6 l=38.65e-6 b=0
xr26 rfn5 rfn6 vss rppd w=1e-6 l=38.65e-6 b=0
xr27 rfn6 rfn7 vss rppd w=1e-6 l=38.65e-6 b=0
xr28 rfn7 rfn8 vss rppd w=1e-6 l=38.65e-6 b=0
xr29 rfn8 rfn9 vss rppd w=1e-6 l=38.65e-6 b=0
xr30 rfn9 rfn10 vss rppd w=1e-6 l=38.65e-6 b=0
xr31 rfn10 rfn11 vss rppd w=1e-6 l=38.65e-6 b=0
xr32 rfn11 rfn12 vss rppd w=1e-6 l=38.65e-6 b=0
xr33 rfn12 rfn13 vss rppd w=1e-6 l=38.65e-6 b=0
xr34 rfn13 rfn14 vss rppd w=1e-6 l=38.65e-6 b=0
xr35 rfn14 rfn15 vss rppd w=1e-6 l=38.65e-6 b=0
xr36 rfn15 rfn16 vss rppd w=1e-6 l=38.65e-6 b=0
xr37 rfn16 rfn17 vss rppd w=1e-6 l=38.65e-6 b=0
xr38 rfn17 rfn18 vss rppd w=1e-6 l=38.65e-6 b=0
xr39 rfn18 rfn19 vss rppd w=1e-6 l=38.65e-6 b=0
xr40 rfn19 rfn20 vss rppd w=1e-6 l=38.65e-6 b=0
xmfn rfn20 vdd fbn vss sg13_hv_nmos w=4.7u l=0.45u ng=1
xmfnb rfn20 vss fbn vdd sg13_hv_pmos w=2.8u l=0.45u ng=1

* base branch, weight 19, with an always-on gate of 36 Ohm in each half
xmbp fbp vdd bsp vss sg13_hv_nmos w=95u l=0.45u ng=10
xmbpb fbp vss bsp vdd sg13_hv_pmos w=57u l=0.45u ng=6
xr41 bsp cm vss rppd w=1e-6 l=40.7e-6 b=0  $ 20/19 unit, 10.53 kOhm
xr42 cm bsn vss rppd w=1e-6 l=40.7e-6 b=0
xmbn bsn vdd fbn vss sg13_hv_nmos w=95u l=0.45u ng=10
xmbnb bsn vss fbn vdd sg13_hv_pmos w=57u l=0.45u ng=6

* g0 branch, weight 30, halves of three strings of two units
xr43 fbp g0p1 vss rppd w=1e-6 l=38.65e-6 b=0
xr44 g0p1 s0p vss rppd w=1e-6 l=38.65e-6 b=0
xr45 fbp g0p2 vss rppd w=1e-6 l=38.65e-6 b=0
xr46 g0p2 s0p vss rppd w=1e-6 l=38.65e-6 b=0
xr47 fbp g0p3 vss rppd w=1e-6 l=38.65e-6 b=0
xr48 g0p3 s0p vss rppd w=1e-6 l=38.65e-6 b=0
xr49 fbn g0n1 vss rppd w=1e-6 l=38.65e-6 b=0
xr50 g0n1 s0n vss rppd w=1e-6 l=38.65e-6 b=0
xr51 fbn g0n2 vss rppd w=1e-6 l=38.65e-6 b=0
xr52 g0n2 s0n vss rppd w=1e-6 l=38.65e-6 b=0
xr53 fbn g0n3 vss rppd w=1e-6 l=38.65e-6 b=0
xr54 g0n3 s0n vss rppd w=1e-6 l=38.65e-6 b=0

* g1 branch, weight 80, halves of four parallel units
xr55 fbp s1p vss rppd w=1e-6 l=38.65e-6 b=0
xr56 fbp s1p vss rppd w=1e-6 l=38.65e-6 b=0
xr57 fbp s1p vss rppd w=1e-6 l=38.65e-6 b=0
xr58 fbp s1p vss rppd w=1e-6 l=38.65e-6 b=0
xr59 fbn s1n vss rppd w=1e-6 l=38.65e-6 b=0
xr60 fbn s1n vss rppd w=1e-6 l=38.65e-6 b=0
xr61 fbn s1n vss rppd w=1e-6 l=38.65e-6 b=0
xr62 fbn s1n vss rppd w=1e-6 l=38.65e-6 b=0

* g2 branch, weight 180, halves of nine parallel units
xr63 fbp s2p vss rppd w=1e-6 l=38.65e-6 b=0
xr64 fbp s2p vss rppd w=1e-6 l=38.65e-6 b=0
xr65 fbp s2p vss rppd w=1e-6 l=38.65e-6 b=0
xr66 fbp s2p vss rppd w=1e-6 l=38.65e-6 b=0
xr67 fbp s2p vss rppd w=1e-6 l=38.65e-6 b=0
xr68 fbp s2p vss rppd w=1e-6 l=38.65e-6 b=0
xr69 fbp s2p vss rppd w=1e-6 l=38.65e-6 b=0
xr70 fbp s2p vss rppd w=1e-6 l=38.65e-6 b=0
xr71 fbp s2p vss rppd w=1e-6 l=38.65e-6 b=0
xr72 fbn s2n vss rppd w=1e-6 l=38.65e-6 b=0
xr73 fbn s2n vss rppd w=1e-6 l=38.65e-6 b=0
xr74 fbn s2n vss rppd w=1e-6 l=38.65e-6 b=0
xr75 fbn s2n vss rppd w=1e-6 l=38.65e-6 b=0
xr76 fbn s2n vss rppd w=1e-6 l=38.65e-6 b=0
xr77 fbn s2n vss rppd w=1e-6 l=38.65e-6 b=0
xr78 fbn s2n vss rppd w=1e-6 l=38.65e-6 b=0
xr79 fbn s2n vss rppd w=1e-6 l=38.65e-6 b=0
xr80 fbn s2n vss rppd w=1e-6 l=38.65e-6 b=0

* g3 branch, weight 10, halves of two series units
xr81 fbp g3p vss rppd w=1e-6 l=38.65e-6 b=0
xr82 g3p s3p vss rppd w=1e-6 l=38.65e-6 b=0
xr83 fbn g3n vss rppd w=1e-6 l=38.65e-6 b=0
xr84 g3n s3n vss rppd w=1e-6 l=38.65e-6 b=0

* centre gates and their code inverters
* The NMOS carries most of the conductance at a mid-supply channel. Every gate,
* the always-on ones too, is 0.34% of its branch at tt. The on-resistance spans
* 0.63 to 1.85 times its tt value over the corners, and the rppd sheet moves by
* 10%, so a gate compensated by a shorter unit left up to 0.34% of gain error.
xmn1 s0p g0 s0n vss sg13_hv_nmos w=75u l=0.45u ng=8  $ 46 Ohm
xmp1 s0p g0b s0n vdd sg13_hv_pmos w=45u l=0.45u ng=6
xmn2 g0b g0 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xmp2 g0b g0 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1

xmn3 s1p g1 s1n vss sg13_hv_nmos w=200u l=0.45u ng=20  $ 17 Ohm, 11 to 32 over the corners
xmp3 s1p g1b s1n vdd sg13_hv_pmos w=120u l=0.45u ng=12
xmn4 g1b g1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xmp4 g1b g1 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1

xmn5 s2p g2 s2n vss sg13_hv_nmos w=450u l=0.45u ng=45  $ 7.7 Ohm
xmp5 s2p g2b s2n vdd sg13_hv_pmos w=270u l=0.45u ng=27
xmn6 g2b g2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xmp6 g2b g2 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1

xmn7 s3p g3 s3n vss sg13_hv_nmos w=25u l=0.45u ng=5  $ 138 Ohm
xmp7 s3p g3b s3n vdd sg13_hv_pmos w=15u l=0.45u ng=2
xmn8 g3b g3 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xmp8 g3b g3 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1

* common-mode feed-forward, 2 pF each
* cm also sees Gm2's gate capacitance through the base halves, so 0.4 pF left
* 38 degrees in the common-mode loop; 2 pF brings it above 60.
* The bottom plate is placed on the output so that its substrate capacitance stays off cm.
xc1 cm outp cap_cmim w=36.5e-6 l=36.5e-6
xc2 cm outn cap_cmim w=36.5e-6 l=36.5e-6

.ends akarel_gain_network
