* Akarel channel input-referred noise at 20 kHz, gain 100, DAC at code 0, choppers held in phase 1
.include $ROOT/circuit/akarel_channel.sp
.include $ROOT/bench/channel_fixture.inc
.include $ROOT/bench/shunts.inc
.include $ROOT/bench/channel_held_op.inc
.param g0=0 g1=1 g2=0 g3=0
.param rise_p=0 rise_n=0 code=0
vsup sup 0 {vdd}
ven ens 0 {vdd}
vck1 ck1s 0 {vdd}
vck2 ck2s 0 0
vs bx 0 dc 0 ac 1
xclk vdd 0 en ck1 ck2 p1 p1b p2 p2b q qb akarel_clock_driver
xdut vdd 0 en inp inn outp outn p1 p1b p2 p2b q qb g0 g1 g2 g3 d0 d1 d2 d3 d4 d5 akarel_channel
.control
set wr_vecnames
set wr_singlescale
ac lin 1 20k 20k
let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
wrdata noise_gain.txt gain
* ngspice refers inoise to vs, which moves the input by only half its value,
* so only the output noise is kept.
noise v(outp, outn) vs lin 1 20k 20k
setplot noise1
wrdata noise_out.txt onoise_spectrum
.endc
.end
