* Akarel gain network alone: feedback factor, supply coupling and noise at fbp, fbn for every code
.param g0=0 g1=0 g2=0 g3=0
vdd vdd 0 dc {vdd} ac 0
vcm ocm 0 {vdd/2}
vdm dm 0 dc 0 ac 1
eop outp ocm dm 0 0.5
eon outn ocm dm 0 -0.5
vg0 g0 0 {g0*vdd}
vg1 g1 0 {g1*vdd}
vg2 g2 0 {g2*vdd}
vg3 g3 0 {g3*vdd}
xdut vdd 0 outp outn fbp fbn cm g0 g1 g2 g3 akarel_gain_network

* Gm2's gates through CH2, and the CMFB input
cfp fbp 0 0.8p
cfn fbn 0 0.8p
ccm cm 0 0.1p

.control
set wr_vecnames
set wr_singlescale
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bit = $code % 2
  alterparam g0 = $&bit
  let bit = floor($code / 2) % 2
  alterparam g1 = $&bit
  let bit = floor($code / 4) % 2
  alterparam g2 = $&bit
  let bit = floor($code / 8) % 2
  alterparam g3 = $&bit
  reset

  alter vdm acmag = 1
  alter vdd acmag = 0
  ac lin 1 1k 1k
  let beta = v(fbp, fbn) / v(outp, outn)
  wrdata network_beta_$code beta

  alter vdm acmag = 0
  alter vdd acmag = 1
  ac dec 1 1k 10meg
  let supply = v(fbp, fbn)
  wrdata network_supply_$code supply

  alter vdm acmag = 1
  alter vdd acmag = 0
  noise v(fbp, fbn) vdm lin 1 20k 20k
  wrdata network_noise_$code onoise_spectrum
end
.endc
.end
