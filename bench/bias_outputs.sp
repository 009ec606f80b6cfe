akarel_bias output currents against pin voltage
vsup vdd_dut 0 pwl(0 0 1u {vdd})
ven en_src 0 pwl(0 0 1u {vdd})
ren en_src en 10k

xdut vdd_dut 0 en itail icas iab icm akarel_bias

* design currents
.csparam itail_design=2u
.csparam icas_design=2u
.csparam iab_design=2u
.csparam icm_design=1u

* pins swept from 0.3 V to 2.0 V after the bias has settled, 0.6 V at 276.5 us
vpin pin 0 pwl(0 0.3 100u 0.3 1.1m 2.0)
vitail itail pin 0
vicas icas pin 0
viab iab pin 0
vicm icm pin 0

.control
save i(vitail) i(vicas) i(viab) i(vicm)
tran 1u 1.1m 0 1u

* each output over the sweep, and the one farthest from its design value
let worst = 0
foreach pin itail icas iab icm
  meas tran lo_{$pin} find i(v{$pin}) at=100u
  meas tran mid_{$pin} find i(v{$pin}) at=276.5u
  meas tran hi_{$pin} find i(v{$pin}) at=1.1m
  meas tran least_{$pin} min i(v{$pin}) from=100u to=1.1m
  meas tran most_{$pin} max i(v{$pin}) from=100u to=1.1m
  let dev = 100 * (hi_{$pin} - lo_{$pin}) / mid_{$pin}
  let mid_ua = mid_{$pin} * 1e6
  let low_error = 100 * (least_{$pin} / {$pin}_design - 1)
  let high_error = 100 * (most_{$pin} / {$pin}_design - 1)
  if abs(low_error) > abs(worst)
    let worst = low_error
  end
  if abs(high_error) > abs(worst)
    let worst = high_error
  end
  echo "{$pin}_ua = $&mid_ua"
  echo "{$pin}_change_pct = $&dev"
end
echo "worst_error_pct = $&worst"
.endc
.end
