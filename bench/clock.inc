* 20 kHz two-phase clock, 200 ns gaps, 10 ns edges, opening in phase 1
vck1 ck1s 0 pulse(0 {vdd} 0.1u 10n 10n 24.79u 50u)
vck2 ck2s 0 pulse(0 {vdd} 25.1u 10n 10n 24.79u 50u)
