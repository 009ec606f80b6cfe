* Akarel top level built from its blocks as in akarel_cfia, with a Tian
* probe in each output wire between the output stage and the gain network.
* The 5 pF loads stay on the stage side (outp, outn) and the network's
* feed-forward capacitors on the network side (netp, netn).
xbias vdd 0 en itail icas iab icm akarel_bias
xclk vdd 0 en ck1 ck2 p1 p1b p2 p2b q qb akarel_clock_driver
xin vdd 0 inp inn fbp fbn p1 p1b p2 p2b q qb itail foldp foldn akarel_input_stage
xout vdd 0 en foldp foldn outp outn q qb icas iab vcmfb akarel_output_stage
xcm vdd 0 en cm icm vcmfb akarel_cmfb
xnet vdd 0 netp netn fbp fbn cm g0 g1 g2 g3 akarel_gain_network
xwfp fbp 0 cparasitic c=40f
xwfn fbn 0 cparasitic c=40f
xwcm cm 0 cparasitic c=30f
xwop outp 0 cparasitic c=50f
xwon outn 0 cparasitic c=50f
xwlp foldp 0 cparasitic c=40f
xwln foldn 0 cparasitic c=40f
xwvc vcmfb 0 cparasitic c=40f
vprp outp netp dc 0 ac 0
iprp 0 outp dc 0 ac 0
vprn outn netn dc 0 ac 0
iprn 0 outn dc 0 ac 0

* operating point from the enabled phase 1 state
* With no guess for the bias core and the phase latches, gmin and source
* stepping fail at ff_hot and ngspice falls back to a transient operating
* point, which can leave either in a wrong state.
.nodeset v(xbias.ngate)=0.55 v(xbias.pgate)={vdd-0.9} v(xbias.det)={vdd} v(xbias.nsu)={vdd}
.nodeset v(xclk.req1)={vdd} v(xclk.req2)=0 v(xclk.ph1)={vdd} v(xclk.ph2)=0
.nodeset v(xclk.on1)={vdd} v(xclk.on2)=0 v(xclk.rst)=0 v(xclk.set)={vdd} v(xclk.qn)={vdd} v(xclk.qbn)=0
