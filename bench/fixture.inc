* bench bridge and amplifier supply sense
.include $ROOT/bench/bench_cells.inc
vsense sup vdd 0
xbridge sup inp inn bx bench_bridge
.include $ROOT/bench/pins.inc
