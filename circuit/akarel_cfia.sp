* Akarel top level
.subckt akarel_cfia vdd vss inp inn outp outn ck1 ck2 en g0 g1 g2 g3
xbias vdd vss en itail icas iab icm akarel_bias
xclk vdd vss en ck1 ck2 p1 p1b p2 p2b q qb akarel_clock_driver
xin vdd vss inp inn fbp fbn p1 p1b p2 p2b q qb itail foldp foldn akarel_input_stage
xout vdd vss en foldp foldn outp outn q qb icas iab vcmfb akarel_output_stage
xcm vdd vss en cm icm vcmfb akarel_cmfb
xnet vdd vss outp outn fbp fbn cm g0 g1 g2 g3 akarel_gain_network

* estimated wire loads
xwip inp vss cparasitic c=50f
xwin inn vss cparasitic c=50f
xwfp fbp vss cparasitic c=40f
xwfn fbn vss cparasitic c=40f
xwcm cm vss cparasitic c=30f
xwop outp vss cparasitic c=50f
xwon outn vss cparasitic c=50f
xwlp foldp vss cparasitic c=40f
xwln foldn vss cparasitic c=40f
xwvc vcmfb vss cparasitic c=40f
.ends
