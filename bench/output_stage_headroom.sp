* Akarel output-stage headroom on its extraction: held operating point at gain 100, choppers in phase 1
.include $ROOT/circuit/akarel_bias.sp
.include $ROOT/circuit/akarel_clock_driver.sp
.include $ROOT/circuit/akarel_input_stage.sp
.include $ROOT/circuit/akarel_cmfb.sp
.include $ROOT/circuit/akarel_gain_network.sp
.include $ROOT/circuit/akarel_cfia.sp
.include $ROOT/bench/fixture.inc
.include $ROOT/bench/shunts.inc
.include $ROOT/bench/held_op.inc
.param g0=0 g1=1 g2=0 g3=0
vsup sup 0 {vdd}
ven ens 0 {vdd}
vck1 ck1s 0 {vdd}
vck2 ck2s 0 0
vs bx 0 0
xdut vdd 0 inp inn outp outn ck1 ck2 en g0 g1 g2 g3 akarel_cfia
.control
op
* PSP's vsat is vds less its own saturation voltage vdss
set width=300
show n : vds vdss vsat ids > headroom_devices.txt
.endc
.end
