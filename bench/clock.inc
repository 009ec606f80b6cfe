* 20 kHz two-phase clock, 10 ns edges, gap between the phases set by gap
* ck1 is high at the operating point, so the driver's phase latch starts set.
.param gap=200n
vck1 ck1s 0 pulse({vdd} 0 {25u - gap/2} 10n 10n {25u + gap - 10n} 50u)
vck2 ck2s 0 pulse(0 {vdd} {25u + gap/2} 10n 10n {25u - gap - 10n} 50u)
* fine time steps through each edge group; the decks run at a 250 ns largest step
.include $ROOT/bench/edge_steps.inc
