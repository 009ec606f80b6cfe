* Clock driver bench: dead time, q duty over three clock gaps, clock stop, enable, supply current

.csparam supply = {vdd}

* The ramp nodes are slow RC edges, and a looser truncation tolerance misplaced
* the earlier driver's RC delays by up to 15 ns, so this deck keeps trtol=1.
.option trtol=1
.include $ROOT/bench/transient_solver.inc

* Supplies and inputs ramp up over 1 us from an all-zero start (uic), because the
* latches' operating point does not converge at ss_cold.
vsup vdd 0 pwl(0 0 1u {vdd})
xdut vdd 0 en ck1 ck2 p1 p1b p2 p2b q qb akarel_clock_driver

* chopper gate loads
xl1 p1 0 cparasitic c=300f
xl2 p1b 0 cparasitic c=300f
xl3 p2 0 cparasitic c=300f
xl4 p2b 0 cparasitic c=300f
xl5 q 0 cparasitic c=300f
xl6 qb 0 cparasitic c=300f

* enable low from 580 us to 680 us, each time while ck2 is high
ven ensrc 0 pwl(0 0 1u {vdd} 580u {vdd} 580.01u 0 680u 0 680.01u {vdd})
ren ensrc en 10k

* 25 us per phase: gaps of 200 ns, 20 ns and 1 us, a 100 us stop after phase 2, then 200 ns again
vck1 ck1src 0 pwl(
+ 0 0  1u {vdd}  25.8u {vdd}
+ 25.81u 0  51u 0  51.01u {vdd}  75.8u {vdd}
+ 75.81u 0  101u 0  101.01u {vdd}  125.8u {vdd}
+ 125.81u 0  151u 0  151.01u {vdd}  175.98u {vdd}
+ 175.99u 0  201u 0  201.01u {vdd}  225.98u {vdd}
+ 225.99u 0  251u 0  251.01u {vdd}  275u {vdd}
+ 275.01u 0  301u 0  301.01u {vdd}  325u {vdd}
+ 325.01u 0  351u 0  351.01u {vdd}  375u {vdd}
+ 375.01u 0  500u 0  500.01u {vdd}  524.8u {vdd}
+ 524.81u 0  550u 0  550.01u {vdd}  574.8u {vdd}
+ 574.81u 0  600u 0  600.01u {vdd}  624.8u {vdd}
+ 624.81u 0  650u 0  650.01u {vdd}  674.8u {vdd}
+ 674.81u 0  700u 0  700.01u {vdd}  724.8u {vdd}
+ 724.81u 0  750u 0  750.01u {vdd}  774.8u {vdd}
+ 774.81u 0
+ )
rck1 ck1src ck1 1k

vck2 ck2src 0 pwl(
+ 0u 0  26u 0  26.01u {vdd}  50.8u {vdd}
+ 50.81u 0  76u 0  76.01u {vdd}  100.8u {vdd}
+ 100.81u 0  126u 0  126.01u {vdd}  150.8u {vdd}
+ 150.81u 0  176u 0  176.01u {vdd}  200.98u {vdd}
+ 200.99u 0  226u 0  226.01u {vdd}  250.98u {vdd}
+ 250.99u 0  276u 0  276.01u {vdd}  300u {vdd}
+ 300.01u 0  326u 0  326.01u {vdd}  350u {vdd}
+ 350.01u 0  376u 0  376.01u {vdd}  400u {vdd}
+ 400.01u 0  525u 0  525.01u {vdd}  549.8u {vdd}
+ 549.81u 0  575u 0  575.01u {vdd}  599.8u {vdd}
+ 599.81u 0  625u 0  625.01u {vdd}  649.8u {vdd}
+ 649.81u 0  675u 0  675.01u {vdd}  699.8u {vdd}
+ 699.81u 0  725u 0  725.01u {vdd}  749.8u {vdd}
+ 749.81u 0
+ )
rck2 ck2src ck2 1k

.control
set noaskquit
save v(p1) v(p1b) v(p2) v(p2b) v(q) v(qb) vsup#branch
tran 1n 760u 0 20n uic

let half = supply*0.5
let low = supply*0.1
let high = supply*0.9

* phase 1 to 2 at 76 us and 2 to 1 at 101 us, 200 ns gap
meas tran p1_fall50 when v(p1)=$&half fall=1 td=76u
meas tran p2_rise50 when v(p2)=$&half rise=1 td=76u
meas tran p1_fall10 when v(p1)=$&low fall=1 td=76u
meas tran p1b_rise90 when v(p1b)=$&high rise=1 td=76u
meas tran p2_rise10 when v(p2)=$&low rise=1 td=76u
meas tran p2b_fall90 when v(p2b)=$&high fall=1 td=76u
meas tran q_fall50 when v(q)=$&half fall=1 td=76u
meas tran qb_rise50 when v(qb)=$&half rise=1 td=76u
meas tran q_fall90 when v(q)=$&high fall=1 td=76u
meas tran q_fall10 when v(q)=$&low fall=1 td=76u
meas tran qb_rise10 when v(qb)=$&low rise=1 td=76u
meas tran qb_rise90 when v(qb)=$&high rise=1 td=76u
meas tran qcross_fall_volts find v(q) when v(q)=v(qb) td=76u

meas tran p2_fall50 when v(p2)=$&half fall=1 td=101u
meas tran p1_rise50 when v(p1)=$&half rise=1 td=101u
meas tran p2_fall10 when v(p2)=$&low fall=1 td=101u
meas tran p2b_rise90 when v(p2b)=$&high rise=1 td=101u
meas tran p1_rise10 when v(p1)=$&low rise=1 td=101u
meas tran p1b_fall90 when v(p1b)=$&high fall=1 td=101u
meas tran q_rise50 when v(q)=$&half rise=1 td=101u
meas tran qb_fall50 when v(qb)=$&half fall=1 td=101u
meas tran q_rise10 when v(q)=$&low rise=1 td=101u
meas tran q_rise90 when v(q)=$&high rise=1 td=101u
meas tran qb_fall90 when v(qb)=$&high fall=1 td=101u
meas tran qb_fall10 when v(qb)=$&low fall=1 td=101u
meas tran qcross_rise_volts find v(q) when v(q)=v(qb) td=101u

* dead time on the 50% points, and from the old phase fully off to the new one starting
let dead_p1p2_ns = (p2_rise50 - p1_fall50)*1e9
let dead_p2p1_ns = (p1_rise50 - p2_fall50)*1e9
let p1_off = max(p1_fall10, p1b_rise90)
let p2_on = min(p2_rise10, p2b_fall90)
let p2_off = max(p2_fall10, p2b_rise90)
let p1_on = min(p1_rise10, p1b_fall90)
let dead_p1p2_1090_ns = (p2_on - p1_off)*1e9
let dead_p2p1_1090_ns = (p1_on - p2_off)*1e9

* q and qb edges, from their 90% or 10% start to their end, inside the dead time
let q_start_12 = min(q_fall90, qb_rise10)
let q_end_12 = max(q_fall10, qb_rise90)
let q_start_21 = min(q_rise10, qb_fall90)
let q_end_21 = max(q_rise90, qb_fall10)
let q_after_p_ns = min((q_start_12 - p1_off), (q_start_21 - p2_off))*1e9
let q_before_p_ns = min((p2_on - q_end_12), (p1_on - q_end_21))*1e9
let q_skew_ns = max(abs(q_fall50 - qb_rise50), abs(q_rise50 - qb_fall50))*1e9
let q_cross_fall_v = qcross_fall_volts
let q_cross_rise_v = qcross_rise_volts
print dead_p1p2_ns dead_p2p1_ns dead_p1p2_1090_ns dead_p2p1_1090_ns
print q_after_p_ns q_before_p_ns q_skew_ns q_cross_fall_v q_cross_rise_v

* q duty over one whole period after each kind of gap
meas tran g200_rise1 when v(q)=$&half rise=1 td=51u
meas tran g200_fall when v(q)=$&half fall=1 td=76u
meas tran g200_rise2 when v(q)=$&half rise=1 td=101u
meas tran g20_rise1 when v(q)=$&half rise=1 td=201u
meas tran g20_fall when v(q)=$&half fall=1 td=226u
meas tran g20_rise2 when v(q)=$&half rise=1 td=251u
meas tran g1000_rise1 when v(q)=$&half rise=1 td=301u
meas tran g1000_fall when v(q)=$&half fall=1 td=326u
meas tran g1000_rise2 when v(q)=$&half rise=1 td=351u
let q_duty_error_g20_ns = (2*g20_fall - g20_rise1 - g20_rise2)*1e9
let q_duty_error_g200_ns = (2*g200_fall - g200_rise1 - g200_rise2)*1e9
let q_duty_error_g1000_ns = (2*g1000_fall - g1000_rise1 - g1000_rise2)*1e9
print q_duty_error_g20_ns q_duty_error_g200_ns q_duty_error_g1000_ns

* clock stopped after phase 2 from 400 us to 500 us
meas tran q_stop_max max v(q) from=401u to=499.9u
meas tran p2_stop_min min v(p2) from=401u to=499.9u
meas tran p1_stop_max max v(p1) from=401u to=499.9u
meas tran restart when v(q)=$&half rise=1 td=500u
let phase_held = (q_stop_max lt low) & (p1_stop_max lt low) & (p2_stop_min gt high)
let restart_ns = (restart - 500u)*1e9
print phase_held restart_ns

* enable low from 580 us, clock running
meas tran p1_off_min min v(p1) from=585u to=679.9u
meas tran q_off_min min v(q) from=585u to=679.9u
meas tran p2_off_max max v(p2) from=585u to=679.9u
meas tran wake when v(p2)=$&half rise=1 td=680u
let parked_phase1 = (p1_off_min gt high) & (q_off_min gt high) & (p2_off_max lt low)
let wake_ns = (wake - 680u)*1e9
print parked_phase1 wake_ns

* supply current over two whole periods, and while disabled
meas tran idd_avg avg i(vsup) from=50.5u to=150.5u
meas tran idd_off avg i(vsup) from=590u to=679.9u
let idd_avg_ua = -idd_avg*1e6
let idd_off_ua = -idd_off*1e6
print idd_avg_ua idd_off_ua
.endc

.end
