* pin drives and output loads
rck1 ck1s ck1 1k
rck2 ck2s ck2 1k
ren ens en 10k
xgain sup g0 g1 g2 g3 gain_pins b0={g0} b1={g1} b2={g2} b3={g3}
cl1 outp 0 5p
cl2 outn 0 5p
