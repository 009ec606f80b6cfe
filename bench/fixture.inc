* bench bridge and amplifier supply sense
vsense sup vdd 0
rb1 sup inp 10k
rb2 inp 0 10k
rb3 sup inn 10k
rb4 inn bx 10k
* bridge and wiring capacitance at the inputs
cbp inp 0 1p
cbn inn 0 1p
.include $ROOT/bench/pins.inc
