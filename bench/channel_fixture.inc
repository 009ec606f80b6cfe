* bench bridge with an arm imbalance, supply sense, code pins
.include $ROOT/bench/bench_cells.inc
vsense sup vdd 0
xbridge sup inp inn bx bench_bridge rise_p={rise_p} rise_n={rise_n}
.include $ROOT/bench/pins.inc
xcode sup d0 d1 d2 d3 d4 d5 code_pins code={code}
