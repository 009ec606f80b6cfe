* Akarel offset transconductor Gm3: DAC correction summed at the folding nodes
.subckt akarel_offset_gm vdd vss vdac vref p1 p1b p2 p2b q qb itail foldp foldn

* CH5, DAC to Gm3
* A third of CH1's width is still a few kOhm, small against the DAC's tens
* of kOhm, and injects a third of CH1's charge.
xch5sn vdac p1 g3p vss sg13_hv_nmos w=2u l=0.45u
xch5sp vdac p1b g3p vdd sg13_hv_pmos w=4u l=0.45u
xch5tn vref p1 g3n vss sg13_hv_nmos w=2u l=0.45u
xch5tp vref p1b g3n vdd sg13_hv_pmos w=4u l=0.45u
xch5un vdac p2 g3n vss sg13_hv_nmos w=2u l=0.45u
xch5up vdac p2b g3n vdd sg13_hv_pmos w=4u l=0.45u
xch5vn vref p2 g3p vss sg13_hv_nmos w=2u l=0.45u
xch5vp vref p2b g3p vdd sg13_hv_pmos w=4u l=0.45u

* tail
xmt3 s3 itail vss vss sg13_hv_nmos w=29.75u l=14u ng=4 ; 3.5 units of the input stage's tail, 7 uA

* Gm3 pair
* Each side is one of Gm1's eight halves at the same 3.5 uA, so Gm3 is Gm1/4
* and tracks it. The drains are crossed (g3p drives dn) so that a positive
* vdac - vref cancels a positive offset at inp - inn.
xm3p dn g3p s3 vss sg13_hv_nmos w=100u l=4u ng=4
xm3n dp g3n s3 vss sg13_hv_nmos w=100u l=4u ng=4

* load bias
xmlc lbias itail vss vss sg13_hv_nmos w=8.5u l=14u ; one tail unit, 2 uA
xmld lbias lbias vdd vdd sg13_hv_pmos w=10u l=8u ng=4

* loads
* They carry the pair's DC, so only signal current passes CH6. Seven fingers
* against the diode's four give 3.5 uA. W/L 2.2 keeps their gm near a quarter
* of the pair's and Vdsat under 0.3 V, as the folding nodes leave 0.4 V.
xmlp dp lbias vdd vdd sg13_hv_pmos w=17.5u l=8u ng=7
xmln dn lbias vdd vdd sg13_hv_pmos w=17.5u l=8u ng=7

* CH6 at the folding nodes
* PMOS alone, as in CH3: straight on qb low, crossed on q low. Only signal
* current flows, so the switches are a third of CH3's.
xch6s dp qb foldp vdd sg13_hv_pmos w=2u l=0.45u
xch6t dn qb foldn vdd sg13_hv_pmos w=2u l=0.45u
xch6u dp q foldn vdd sg13_hv_pmos w=2u l=0.45u
xch6v dn q foldp vdd sg13_hv_pmos w=2u l=0.45u

.ends
