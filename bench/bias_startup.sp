akarel_bias start-up from a supply ramp, then enable low and high again
.param ramp=1u
.param tdown={ramp+200u}
.param tup={tdown+100u}
.param tend={tup+200u}
.csparam ramp={ramp}
.csparam tdown={tdown}
.csparam tup={tup}
.csparam tend={tend}

* design currents
.csparam itail_design=2u
.csparam icas_design=2u
.csparam iab_design=2u
.csparam icm_design=1u

* supply through a sense source, enable tied to the supply through 10 kOhm
vsup sup 0 pwl(0 0 {ramp} {vdd})
vsense sup vdd_dut 0
ven en_src 0 pwl(0 0 {ramp} {vdd} {tdown} {vdd} {tdown+10n} 0 {tup} 0 {tup+10n} {vdd})
ren en_src en 10k

xdut vdd_dut 0 en itail icas iab icm akarel_bias

* receiving devices, as in the blocks that take each current
vitail itail ltail 0
vicas icas lcas 0
viab iab lab 0
vicm icm lcm 0
xmtail ltail ltail 0 0 sg13_hv_nmos w=8.5u l=14u ng=1
xrcas lcas lsink 0 rppd w=0.5u l=500u b=0
xmsink lsink lsink 0 0 sg13_hv_nmos w=8u l=4u ng=4
xmab lab lab 0 0 sg13_hv_nmos w=8u l=4u ng=4
xmcm lcm lcm 0 0 sg13_hv_nmos w=2u l=4u ng=1

.control
save i(vsense) i(vitail) i(vicas) i(viab) i(vicm) v(xdut.det) v(xdut.nsu)
tran 20n $&tend 0 200n

* settled values before enable falls
let before = tdown - 10e-6
meas tran idd avg i(vsense) from=$&before to=$&tdown
let vsg = v(xdut.nsu) - v(xdut.det)
meas tran vsg_running avg vsg from=$&before to=$&tdown

* disabled
let iout = i(vitail) + i(vicas) + i(viab) + i(vicm)
let off_from = tup - 20e-6
meas tran idd_off avg i(vsense) from=$&off_from to=$&tup
meas tran out_off avg iout from=$&off_from to=$&tup

* last time outside 5% of the settled value, after the ramp and after enable rises
* A core left at zero current settles on its leakage, which a relative band
* would call settled. An output below half its design current therefore counts
* as outside for the whole window.
let after_ramp = (time ge ramp) * (time le tdown)
let after_enable = time ge tup
let ramp_start = 0
let restart = 0
foreach pin itail icas iab icm
  meas tran {$pin}_settled avg i(v{$pin}) from=$&before to=$&tdown
  let settled = {$pin}_settled
  let design = {$pin}_design
  let outside = abs(i(v{$pin}) - settled) gt 0.05 * settled
  let last_ramp = vecmax(outside * after_ramp * time) - ramp
  let last_enable = vecmax(outside * after_enable * time) - tup
  if settled < 0.5 * design
    let last_ramp = tdown - ramp
    let last_enable = tend - tup
  end
  if last_ramp > ramp_start
    let ramp_start = last_ramp
  end
  if last_enable > restart
    let restart = last_enable
  end
  let current_ua = settled * 1e6
  echo "{$pin}_ua = $&current_ua"
end

let start = ramp_start
if restart > start
  let start = restart
end
let idd_ua = idd * 1e6
let startup_vsg_mv = vsg_running * 1e3
let off_ua = idd_off * 1e6
let out_off_ua = out_off * 1e6
let ramp_start_us = ramp_start * 1e6
let restart_us = restart * 1e6
let start_us = start * 1e6
echo "idd_ua = $&idd_ua"
echo "startup_vsg_mv = $&startup_vsg_mv"
echo "off_ua = $&off_ua"
echo "out_off_ua = $&out_off_ua"
echo "ramp_start_us = $&ramp_start_us"
echo "restart_us = $&restart_us"
echo "start_us = $&start_us"
.endc
.end
