* bench subcircuits: a bridge of four 10 kOhm arms, the gain code pins, the DAC code pins

* The bridge's offset is made by one arm's resistance, never by a source in
* series, so that it follows the supply as the DAC's correction does.
* rise_p raises inp's lower arm, rise_n its upper one; bx is the foot of inn's lower arm.
.subckt bench_bridge sup inp inn bx rise_p=0 rise_n=0
rb1 sup inp {10k + rise_n}
rb2 inp 0 {10k + rise_p}
rb3 sup inn 10k
rb4 inn bx 10k
* bridge and wiring capacitance at the inputs
cbp inp 0 1p
cbn inn 0 1p
.ends

* gain code bits b3..b0, each pin at sup or 0 through 10 kOhm
.subckt gain_pins sup g0 g1 g2 g3 b0=0 b1=0 b2=0 b3=0
eg0 gs0 0 sup 0 {b0}
eg1 gs1 0 sup 0 {b1}
eg2 gs2 0 sup 0 {b2}
eg3 gs3 0 sup 0 {b3}
rg0 gs0 g0 10k
rg1 gs1 g1 10k
rg2 gs2 g2 10k
rg3 gs3 g3 10k
.ends

* DAC code 0 to 63 as sign d5 and magnitude d4..d0, each pin at sup or 0 through 10 kOhm
.subckt code_pins sup d0 d1 d2 d3 d4 d5 code=0
ed0 ds0 0 sup 0 {code - 2 * floor(code / 2)}
ed1 ds1 0 sup 0 {floor(code / 2) - 2 * floor(code / 4)}
ed2 ds2 0 sup 0 {floor(code / 4) - 2 * floor(code / 8)}
ed3 ds3 0 sup 0 {floor(code / 8) - 2 * floor(code / 16)}
ed4 ds4 0 sup 0 {floor(code / 16) - 2 * floor(code / 32)}
ed5 ds5 0 sup 0 {floor(code / 32) - 2 * floor(code / 64)}
rd0 ds0 d0 10k
rd1 ds1 d1 10k
rd2 ds2 d2 10k
rd3 ds3 d3 10k
rd4 ds4 d4 10k
rd5 ds5 d5 10k
.ends
