* Akarel output stage: cascodes, CH4, Monticelli class-AB outputs, cascode compensation
.subckt akarel_output_stage vdd vss en foldp foldn outp outn q qb icas iab vcmfb

* enable inverter
xmie enb en vss vss sg13_hv_nmos w=1u l=1u
xmip enb en vdd vdd sg13_hv_pmos w=2u l=1u

* sink and NMOS cascode bias
* icas sets 0.5 uA in each 6u/4u unit. The cascodes' gates sit on icas, 200k
* above the diode, which leaves the sinks about 90 mV above their vdss. The
* drop follows the core's PTAT current as vdss does, so that margin holds at
* every corner while the output gates above the cascodes fall with Vth.
* The sinks must stay in saturation: the cascodes are not chopped, and
* their Vgs mismatch times the sinks' output conductance is an offset current
* that CH4 does not modulate.
xmsd nsink nsink vss vss sg13_hv_nmos w=24u l=4u ng=4
xrcn icas nsink vss rppd w=0.5u l=390u b=0

* PMOS cascode bias
* The replica sits near the cascodes' density, so the 260k drop is what is
* left across the recycling mirrors' outputs, for the same reason as at the sinks.
xmpr pcr pcr vdd vdd sg13_hv_pmos w=28u l=2u ng=2
xrcp pcr pcasc vss rppd w=0.5u l=500u b=0
xmpb pcasc nsink vss vss sg13_hv_nmos w=24u l=4u ng=4

* class-AB bias legs
* Each stack replicates an output device at a quarter of its current and
* a floating-pair device at 2/7 of it, which sets 8 uA in the outputs.
xmai iab iab vss vss sg13_hv_nmos w=8u l=4u ng=4
xrpo rpo rpo vdd vdd sg13_hv_pmos w=4u l=2u
xrpa vabp vabp rpo vdd sg13_hv_pmos w=4u l=1u
xmab vabp iab vss vss sg13_hv_nmos w=8u l=4u ng=4
xmns vabn rpo vdd vdd sg13_hv_pmos w=4u l=2u
xrna vabn vabn rno vss sg13_hv_nmos w=2u l=1u
xrno rno rno vss vss sg13_hv_nmos w=5u l=1u

* PMOS cascodes, 14 uA a side
* 450 um2 each keeps their unchopped Vgs mismatch near 0.2 mV, and 2u
* length keeps them in weak inversion, where vdss is least.
xmcpp ap pcasc foldp vdd sg13_hv_pmos w=224u l=2u ng=16
xmcpn an pcasc foldn vdd sg13_hv_pmos w=224u l=2u ng=16

* floating class-AB pairs
xmfpp bp vabp ap vdd sg13_hv_pmos w=14u l=1u ng=2
xmfnp ap vabn bp vss sg13_hv_nmos w=7u l=1u
xmfpn bn vabp an vdd sg13_hv_pmos w=14u l=1u ng=2
xmfnn an vabn bn vss sg13_hv_nmos w=7u l=1u

* NMOS cascodes
* 450 um2 for their unchopped mismatch, as the PMOS ones
xmcnp bp icas csp vss sg13_hv_nmos w=112u l=4u ng=8
xmcnn bn icas csn vss sg13_hv_nmos w=112u l=4u ng=8

* CH4 at the cascode sources
* The nodes sit 0.3 V above vss, where only NMOS conducts.
xch4s sl q csp vss sg13_hv_nmos w=6u l=0.45u
xch4t sr q csn vss sg13_hv_nmos w=6u l=0.45u
xch4u sl qb csn vss sg13_hv_nmos w=6u l=0.45u
xch4v sr qb csp vss sg13_hv_nmos w=6u l=0.45u

* sinks
* A quarter of each sink follows vcmfb, so the common-mode loop keeps
* its gain low and the sense pole at cm stays above its crossover.
* The fixed part is wide for a low vdss. The vcmfb part is not, because
* its gate capacitance is a pole of the common-mode loop.
xmskl sl nsink vss vss sg13_hv_nmos w=126u l=4u ng=21
xmscl sl vcmfb vss vss sg13_hv_nmos w=14u l=4u ng=7
xmskr sr nsink vss vss sg13_hv_nmos w=126u l=4u ng=21
xmscr sr vcmfb vss vss sg13_hv_nmos w=14u l=4u ng=7

* output devices, 8 uA quiescent
* The PMOS runs near 0.85 V of Vsg, which leaves room for both the
* recycling mirrors and the PMOS cascodes below vdd at ff_hot.
xmopp outp ap vdd vdd sg13_hv_pmos w=16u l=2u ng=2
xmonp outp bp vss vss sg13_hv_nmos w=20u l=1u ng=2
xmopn outn an vdd vdd sg13_hv_pmos w=16u l=2u ng=2
xmonn outn bn vss vss sg13_hv_nmos w=20u l=1u ng=2

* cascode compensation, 4.5 pF a side split between both cascode sources
xccpp outp foldp cap_cmim w=38u l=40u
xccnp outp csp cap_cmim w=38u l=40u
xccpn outn foldn cap_cmim w=38u l=40u
xccnn outn csn cap_cmim w=38u l=40u

* enable pull-offs
* The floating pairs' gates are pulled off too, or the pairs would conduct
* between the pulled-up and pulled-down output gates.
xmepa vabp en vdd vdd sg13_hv_pmos w=1u l=0.45u
xmena vabn enb vss vss sg13_hv_nmos w=1u l=0.45u
xmepp ap en vdd vdd sg13_hv_pmos w=1u l=0.45u
xmepn an en vdd vdd sg13_hv_pmos w=1u l=0.45u
xmenp bp enb vss vss sg13_hv_nmos w=1u l=0.45u
xmenn bn enb vss vss sg13_hv_nmos w=1u l=0.45u

.ends
