* Akarel common-mode feedback amplifier
.subckt akarel_cmfb vdd vss en cm icm vcmfb

* vdd/2 reference, off with en low
* 2 x 1.3 MOhm keeps the divider near 1.3 uA
xrr1 vdd ref vss rppd w=0.5u l=2500u b=0
xrr2 ref rb vss rppd w=0.5u l=2500u b=0
xmrs rb en vss vss sg13_hv_nmos w=4u l=0.45u

* tail bias
xmid icm icm vss vss sg13_hv_nmos w=2u l=4u
xmim pb icm vss vss sg13_hv_nmos w=2u l=4u
xmpd pb pb vdd vdd sg13_hv_pmos w=4u l=4u
xmpt tail pb vdd vdd sg13_hv_pmos w=16u l=4u ng=4

* error pair
* cm above ref starves the vcmfb side, so the steered sinks give way and
* the output common mode falls back
xmp1 vcmfb cm tail vdd sg13_hv_pmos w=20u l=2u ng=2
xmp2 dump ref tail vdd sg13_hv_pmos w=20u l=2u ng=2

* loads, four 2u/4u units each, the same as the sinks' units
xmlv vcmfb vcmfb vss vss sg13_hv_nmos w=8u l=4u ng=4
xmld dump dump vss vss sg13_hv_nmos w=8u l=4u ng=4

* enable pull-off of the tail
xmep pb en vdd vdd sg13_hv_pmos w=1u l=0.45u

xw1 ref vss cparasitic c=20f
.ends
