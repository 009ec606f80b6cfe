* Akarel channel: the amplifier with its bridge-offset DAC, chopped by an outside clock driver
.subckt akarel_channel vdd vss en inp inn outp outn p1 p1b p2 p2b q qb g0 g1 g2 g3 d0 d1 d2 d3 d4 d5
xbias vdd vss en itail icas iab icm akarel_bias
xin vdd vss inp inn fbp fbn p1 p1b p2 p2b q qb itail foldp foldn akarel_input_stage
xout vdd vss en foldp foldn outp outn q qb icas iab vcmfb akarel_output_stage
xcm vdd vss en cm icm vcmfb akarel_cmfb
xnet vdd vss outp outn fbp fbn cm g0 g1 g2 g3 akarel_gain_network
xdac vdd vss en d0 d1 d2 d3 d4 d5 vdac vref akarel_offset_dac
xgm vdd vss vdac vref p1 p1b p2 p2b q qb itail foldp foldn akarel_offset_gm

* estimated wire loads
xwip inp vss cparasitic c=50f
xwin inn vss cparasitic c=50f
xwfp fbp vss cparasitic c=40f
xwfn fbn vss cparasitic c=40f
xwcm cm vss cparasitic c=30f
xwop outp vss cparasitic c=50f
xwon outn vss cparasitic c=50f
xwlp foldp vss cparasitic c=60f
xwln foldn vss cparasitic c=60f
xwvc vcmfb vss cparasitic c=40f
.ends
