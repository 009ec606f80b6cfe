akarel_bias start-up from a supply ramp, then enable low and high again
.param ramp=1u
.param ton={ramp+200u}
.param toff={ton+100u}

* supply through a sense source, enable tied to the supply through 10 kOhm
vsup sup 0 pwl(0 0 {ramp} {vdd})
vsense sup vdd_dut 0
ven en_src 0 pwl(0 0 {ramp} {vdd} {ton} {vdd} {ton+10n} 0 {toff} 0 {toff+10n} {vdd})
ren en_src en 10k

xdut vdd_dut 0 en itail icas iab icm akarel_bias

* receiving diodes
vitail itail ltail 0
vicas icas lcas 0
viab iab lab 0
vicm icm lcm 0
xml1 ltail ltail 0 0 sg13_hv_nmos w=2u l=4u ng=1
xml2 lcas lcas 0 0 sg13_hv_nmos w=2u l=4u ng=1
xml3 lab lab 0 0 sg13_hv_nmos w=2u l=4u ng=1
xml4 lcm lcm 0 0 sg13_hv_nmos w=2u l=4u ng=1

.control
save i(vsense) i(vitail) i(vicas) i(viab) i(vicm) v(xdut.det) v(xdut.nsu)
let ramps = vector(2)
let ramps[0] = 1e-6
let ramps[1] = 1e-3
let k = 0
while k < 2
  let tr = ramps[k]
  if k = 0
    set tag = ramp1u
  else
    set tag = ramp1m
  end
  alterparam ramp = $&tr
  reset

  * t1 enable falls, t2 enable rises, t3 end
  let t1 = tr + 200e-6
  let t2 = t1 + 100e-6
  let t3 = t2 + 200e-6
  let t1a = t1 - 10e-6
  let t2a = t2 - 20e-6
  let t3a = t3 - 10e-6
  tran 20n $&t3 0 200n

  * settled values before enable falls
  meas tran m_idd avg i(vsense) from=$&t1a to=$&t1
  meas tran m_itail avg i(vitail) from=$&t1a to=$&t1
  meas tran m_icas avg i(vicas) from=$&t1a to=$&t1
  meas tran m_iab avg i(viab) from=$&t1a to=$&t1
  meas tran m_icm avg i(vicm) from=$&t1a to=$&t1
  let vsg = v(xdut.nsu) - v(xdut.det)
  meas tran m_vsg avg vsg from=$&t1a to=$&t1

  * disabled, then back on
  let iout = i(vitail) + i(vicas) + i(viab) + i(vicm)
  meas tran m_off avg i(vsense) from=$&t2a to=$&t2
  meas tran m_out_off avg iout from=$&t2a to=$&t2
  meas tran m_back avg i(vsense) from=$&t3a to=$&t3

  * last time outside a 5% band after the ramp, and after enable rises
  let win = (time ge tr) * (time le t1)
  let outside = abs(i(vsense) - m_idd) gt 0.05 * abs(m_idd)
  let settle = vecmax(outside * win * time) - tr
  if settle < 0
    let settle = 0
  end
  let win2 = (time ge t2) * (time le t3)
  let outside2 = abs(i(vsense) - m_back) gt 0.05 * abs(m_back)
  let recover = vecmax(outside2 * win2 * time) - t2
  if recover < 0
    let recover = 0
  end

  let itail_ua = m_itail * 1e6
  let icas_ua = m_icas * 1e6
  let iab_ua = m_iab * 1e6
  let icm_ua = m_icm * 1e6
  let idd_ua = m_idd * 1e6
  let time_us = settle * 1e6
  let startup_vsg_mv = m_vsg * 1e3
  let off_ua = m_off * 1e6
  let out_off_ua = m_out_off * 1e6
  let back_ua = m_back * 1e6
  let recover_us = recover * 1e6
  echo "itail_ua_$tag = $&itail_ua"
  echo "icas_ua_$tag = $&icas_ua"
  echo "iab_ua_$tag = $&iab_ua"
  echo "icm_ua_$tag = $&icm_ua"
  echo "idd_ua_$tag = $&idd_ua"
  echo "time_us_$tag = $&time_us"
  echo "startup_vsg_mv_$tag = $&startup_vsg_mv"
  echo "off_ua_$tag = $&off_ua"
  echo "out_off_ua_$tag = $&out_off_ua"
  echo "back_ua_$tag = $&back_ua"
  echo "recover_us_$tag = $&recover_us"
  let k = k + 1
end
.endc
.end
