* two bench bridges and the dual's pins: one 1 Ohm source resistance (src to
* sup) feeds both channels and both bridges, so crosstalk goes through a
* shared supply as on the die; vsense carries the dual's own current
.include $ROOT/bench/bench_cells.inc
rshare src sup 1
vsense sup vdd 0
xbra sup inpa inna bxa bench_bridge
xbrb sup inpb innb bxb bench_bridge
rck1 ck1s ck1 1k
rck2 ck2s ck2 1k
ren ens en 10k
xga sup ga0 ga1 ga2 ga3 gain_pins b0={ga0} b1={ga1} b2={ga2} b3={ga3}
xgb sup gb0 gb1 gb2 gb3 gain_pins b0={gb0} b1={gb1} b2={gb2} b3={gb3}
xda sup da0 da1 da2 da3 da4 da5 code_pins code={codea}
xdb sup db0 db1 db2 db3 db4 db5 code_pins code={codeb}
cla1 outpa 0 5p
cla2 outna 0 5p
clb1 outpb 0 5p
clb2 outnb 0 5p
