* bench bridge with an arm imbalance, supply sense, code pins
* The bridge's offset is made by one arm's resistance, never by a source in
* series, so that it follows the supply as the DAC's correction does.
* rise_p raises inp's lower arm, rise_n its upper one.
vsense sup vdd 0
rb1 sup inp {10k + rise_n}
rb2 inp 0 {10k + rise_p}
rb3 sup inn 10k
rb4 inn bx 10k
cbp inp 0 1p
cbn inn 0 1p
.include $ROOT/bench/pins.inc

* DAC code, sign d5 and magnitude d4..d0
ed0 ds0 0 sup 0 {d0}
ed1 ds1 0 sup 0 {d1}
ed2 ds2 0 sup 0 {d2}
ed3 ds3 0 sup 0 {d3}
ed4 ds4 0 sup 0 {d4}
ed5 ds5 0 sup 0 {d5}
rd0 ds0 d0 10k
rd1 ds1 d1 10k
rd2 ds2 d2 10k
rd3 ds3 d3 10k
rd4 ds4 d4 10k
rd5 ds5 d5 10k
.param d0={code - 2 * floor(code / 2)} d1={floor(code / 2) - 2 * floor(code / 4)}
.param d2={floor(code / 4) - 2 * floor(code / 8)} d3={floor(code / 8) - 2 * floor(code / 16)}
.param d4={floor(code / 16) - 2 * floor(code / 32)} d5={floor(code / 32) - 2 * floor(code / 64)}
