* 20 kHz two-phase clock, 200 ns gaps, 10 ns edges
* ck1 is high at the operating point, so the driver's phase latch starts set.
vck1 ck1s 0 pulse({vdd} 0 24.9u 10n 10n 25.19u 50u)
vck2 ck2s 0 pulse(0 {vdd} 25.1u 10n 10n 24.79u 50u)
