akarel_bias output currents against pin voltage
vsup vdd_dut 0 pwl(0 0 1u {vdd})
ven en_src 0 pwl(0 0 1u {vdd})
ren en_src en 10k

xdut vdd_dut 0 en itail icas iab icm akarel_bias

* pins swept from 0.3 V to 2.0 V after the bias has settled, 0.6 V at 276.5 us
vpin pin 0 pwl(0 0.3 100u 0.3 1.1m 2.0)
vitail itail pin 0
vicas icas pin 0
viab iab pin 0
vicm icm pin 0

.control
save i(vitail) i(vicas) i(viab) i(vicm)
tran 1u 1.1m 0 1u
foreach pin itail icas iab icm
  meas tran lo_{$pin} find i(v{$pin}) at=100u
  meas tran mid_{$pin} find i(v{$pin}) at=276.5u
  meas tran hi_{$pin} find i(v{$pin}) at=1.1m
  let dev = 100 * (hi_{$pin} - lo_{$pin}) / mid_{$pin}
  let mid_ua = mid_{$pin} * 1e6
  echo "{$pin}_ua = $&mid_ua"
  echo "{$pin}_change_pct = $&dev"
end
.endc
.end
