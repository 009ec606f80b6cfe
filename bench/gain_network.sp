gain network: gain over all codes, common-mode tap and gate on-resistance

* supply and output drive
vdd vdd 0 {vdd}
vcm ocm 0 dc {vdd/2} ac 1
vdm dm 0 0.5
eop outpx ocm dm 0 0.5
eon outnx ocm dm 0 -0.5
vsp outpx outp 0
vsn outnx outn 0

* code pins, static, through 10 kOhm
vk0 k0 0 0
vk1 k1 0 0
vk2 k2 0 0
vk3 k3 0 0
bc0 c0 0 v = v(vdd)*v(k0)
bc1 c1 0 v = v(vdd)*v(k1)
bc2 c2 0 v = v(vdd)*v(k2)
bc3 c3 0 v = v(vdd)*v(k3)
rc0 c0 g0 10k
rc1 c1 g1 10k
rc2 c2 g2 10k
rc3 c3 g3 10k

xdut vdd 0 outp outn fbp fbn cm g0 g1 g2 g3 akarel_gain_network

* loads: Gm2 gates through CH2 and the CMFB amplifier input
* Gm2's common-mode gate capacitance is about 0.75 pF a side, because its
* 800 um2 pairs sit in weak inversion where the gate-bulk term dominates.
cfp fbp 0 0.8p
cfn fbn 0 0.8p
ccm cm 0 0.1p

.control
* every code at four drives, worst figures kept
set worst_error = 0
set worst_spread = 0
set worst_cm = 0
foreach b3 0 1
  foreach b2 0 1
    foreach b1 0 1
      foreach b0 0 1
        alter vk0 dc = $b0
        alter vk1 dc = $b1
        alter vk2 dc = $b2
        alter vk3 dc = $b3
        set code = $b3$b2$b1$b0
        set lowest = 1e9
        set highest = -1e9

        foreach vd 0.5 -0.5 1 -1
          alter vdm dc = $vd
          destroy all
          op
          let design = 20 + 30*$b0 + 80*$b1 + 180*$b2 + 10*$b3
          let gain = v(outp, outn)/v(fbp, fbn)
          let error = 100*(gain/design - 1)
          let cm_error = 1000*(v(cm) - (v(outp) + v(outn))/2)
          if abs(error) > abs($worst_error)
            set worst_error = "$&error"
          end
          if error < $lowest
            set lowest = "$&error"
          end
          if error > $highest
            set highest = "$&error"
          end
          if abs(cm_error) > abs($worst_cm)
            set worst_cm = "$&cm_error"
          end

          if $vd = 0.5
            set gain_nominal = "$&gain"
            set error_nominal = "$&error"
            * The base branch is measured alone at code 0000, and its current is
            * taken off the total to leave the switched branch current.
            let ibranch = i(vsp)
            let vfb = v(fbp, fbn)
            if $code = 0
              let rbase = vfb/ibranch
              set rbase = "$&rbase"
            end
            if $code = 10
              let ron = v(xdut.s1p, xdut.s1n)/(ibranch - vfb/$rbase)
              set ron_g1 = "$&ron"
            end
            if $code = 100
              let ron = v(xdut.s2p, xdut.s2n)/(ibranch - vfb/$rbase)
              set ron_g2 = "$&ron"
            end
          end
        end

        let spread = $highest - $lowest
        if spread > $worst_spread
          set worst_spread = "$&spread"
        end
        echo "gain_$b3$b2$b1$b0 = $gain_nominal"
        echo "error_pct_$b3$b2$b1$b0 = $error_nominal"
      end
    end
  end
end
* common-mode tracking of the tap, at code 1111
destroy all
ac dec 20 1k 100meg
let cm_gain = db(v(cm)/v(ocm))
let cm_phase = 180/pi*ph(v(cm)/v(ocm))
meas ac cm_gain_db_100k find cm_gain at=100k
meas ac cm_gain_db_1meg find cm_gain at=1meg
meas ac cm_gain_db_10meg find cm_gain at=10meg
meas ac cm_phase_min_deg min cm_phase

echo "worst_error_pct = $worst_error"
echo "drive_spread_pct = $worst_spread"
echo "cm_error_mv = $worst_cm"
echo "ron_g1_ohm = $ron_g1"
echo "ron_g2_ohm = $ron_g2"
.endc
.end
