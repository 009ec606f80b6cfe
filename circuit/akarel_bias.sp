* akarel_bias: constant-gm bias currents for the amplifier
.subckt akarel_bias vdd vss en itail icas iab icm

* enable inverter
xmp1 enb en vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1
xmn1 enb en vss vss sg13_hv_nmos w=1u l=0.45u ng=1

* beta-multiplier core, K = 4
xmn2 ngate ngate vss vss sg13_hv_nmos w=20u l=4u ng=2 ; weak inversion at 0.46 uA
xmn3 pgate ngate nsrc vss sg13_hv_nmos w=80u l=4u ng=8 ; K = 4, same 10u fingers as xmn2
xr1 nsrc vss vss rppd w=0.5e-6 l=190e-6 b=0 ; about 100 kOhm, see note below
xmp2 ngate pgate vdd vdd sg13_hv_pmos w=4u l=8u ng=1 ; long L keeps the 1:1 ratio over supply
xmp3 pgate pgate vdd vdd sg13_hv_pmos w=4u l=8u ng=1

* The core current is close to PTAT, so xr1 sets tt 7% low (1.85 uA on a 2 uA
* output). That centres ss_cold (-28%) and ff_hot (+28%) in the +-30% window.

* bias line filters
xc1 pgate vdd cap_cmim w=20e-6 l=20e-6
xc2 ngate vss cap_cmim w=20e-6 l=20e-6

* enable pull-offs
xmn5 ngate enb vss vss sg13_hv_nmos w=1u l=1u ng=1
xmp4 pgate en vdd vdd sg13_hv_pmos w=1u l=1u ng=1

* start-up
xmp6 ngate det nsu vdd sg13_hv_pmos w=0.45u l=2u ng=1 ; about 20 uA into ngate until det rises

* start-up control
* det starts low (xc3, reset while disabled) and is pulled to vdd by a copy of
* the core current, which turns xmp6 fully off once the core runs.
xmp5 nsu enb vdd vdd sg13_hv_pmos w=1u l=1u ng=1
xmp7 det pgate vdd vdd sg13_hv_pmos w=4u l=8u ng=1
xmn6 det enb vss vss sg13_hv_nmos w=1u l=1u ng=1
xc3 det vss cap_cmim w=10e-6 l=10e-6

* output mirrors
xmp8 itail pgate vdd vdd sg13_hv_pmos w=16u l=8u ng=4 ; 4 units
xmp9 icas pgate vdd vdd sg13_hv_pmos w=16u l=8u ng=4 ; 4 units
xmp10 iab pgate vdd vdd sg13_hv_pmos w=16u l=8u ng=4 ; 4 units
xmp11 icm pgate vdd vdd sg13_hv_pmos w=8u l=8u ng=2 ; 2 units

* wire loads
xw1 pgate vss cparasitic c=20f
xw2 ngate vss cparasitic c=20f
xw3 itail vss cparasitic c=20f
xw4 icas vss cparasitic c=20f
xw5 iab vss cparasitic c=20f
xw6 icm vss cparasitic c=20f
.ends
