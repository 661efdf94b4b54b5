* cap_dac: split binary-weighted MIM DAC, one side

* unit groups, one cap_cmim instance a unit so that every unit mismatches on its own
.subckt cap_dac_units1 top bottom
xc top bottom cap_cmim w=2u l=2u
.ends cap_dac_units1

.subckt cap_dac_units2 top bottom
x1 top bottom cap_dac_units1
x2 top bottom cap_dac_units1
.ends cap_dac_units2

.subckt cap_dac_units4 top bottom
x1 top bottom cap_dac_units2
x2 top bottom cap_dac_units2
.ends cap_dac_units4

.subckt cap_dac_units8 top bottom
x1 top bottom cap_dac_units4
x2 top bottom cap_dac_units4
.ends cap_dac_units8

.subckt cap_dac_units16 top bottom
x1 top bottom cap_dac_units8
x2 top bottom cap_dac_units8
.ends cap_dac_units16

.subckt cap_dac_units32 top bottom
x1 top bottom cap_dac_units16
x2 top bottom cap_dac_units16
.ends cap_dac_units32

.subckt cap_dac_units64 top bottom
x1 top bottom cap_dac_units32
x2 top bottom cap_dac_units32
.ends cap_dac_units64

.subckt cap_dac_units128 top bottom
x1 top bottom cap_dac_units64
x2 top bottom cap_dac_units64
.ends cap_dac_units128

* bottom-plate driver for a half that starts on vrefp (control high: vrefn)
* The bridge sees only the minimum first inverter. The buffer (wbn/wbp) grows with the
* reference inverter so that it drives it at a fan-out of about 5 (pairs 6 to 8).
.subckt cap_dac_drive_down in bottom vrefp vrefn vdd vss wn=0.3u wp=0.5u ng=1 wbn=0.3u wbp=0.6u
xn1 first in vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xp1 first in vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xn2 gate first vss vss sg13_lv_nmos w={wbn} l=0.13u ng=1
xp2 gate first vdd vdd sg13_lv_pmos w={wbp} l=0.13u ng=1
* PMOS well on vrefp, so it never forward biases while the supply and references ramp
xn3 bottom gate vrefn vss sg13_lv_nmos w={wn} l=0.13u ng={ng}
xp3 bottom gate vrefp vrefp sg13_lv_pmos w={wp} l=0.13u ng={ng}
.ends cap_dac_drive_down

* bottom-plate driver for a half that starts on vrefn (control high: vrefp)
* One inverter more than cap_dac_drive_down for the polarity. On pairs 7 and 8 the second
* (wan/wap) sits between the minimum first inverter and the buffer, for fan-outs of 2 to 5.
.subckt cap_dac_drive_up in bottom vrefp vrefn vdd vss wn=0.3u wp=0.5u ng=1 wan=0.3u wap=0.6u wbn=0.3u wbp=0.6u
xn1 first in vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xp1 first in vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xn2 second first vss vss sg13_lv_nmos w={wan} l=0.13u ng=1
xp2 second first vdd vdd sg13_lv_pmos w={wap} l=0.13u ng=1
xn3 gate second vss vss sg13_lv_nmos w={wbn} l=0.13u ng=1
xp3 gate second vdd vdd sg13_lv_pmos w={wbp} l=0.13u ng=1
xn4 bottom gate vrefn vss sg13_lv_nmos w={wn} l=0.13u ng={ng}
xp4 bottom gate vrefp vrefp sg13_lv_pmos w={wp} l=0.13u ng={ng}
.ends cap_dac_drive_up

* small halves (pairs 1 to 4, lsb), control high: vrefn
* The reference inverter is the bridge's first stage, which is why only halves whose inverter
* is at most 0.75/1.25 um use it.
.subckt cap_dac_drive_down_small in bottom vrefp vrefn vss wn=0.3u wp=0.5u
xn1 bottom in vrefn vss sg13_lv_nmos w={wn} l=0.13u ng=1
xp1 bottom in vrefp vrefp sg13_lv_pmos w={wp} l=0.13u ng=1
.ends cap_dac_drive_down_small

* small halves (pairs 1 to 4), control high: vrefp
* A minimum inverter sets the polarity and drives the reference inverter at a fan-out of 2.2 or less.
.subckt cap_dac_drive_up_small in bottom vrefp vrefn vdd vss wn=0.3u wp=0.5u
xn1 first in vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xp1 first in vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xn2 bottom first vrefn vss sg13_lv_nmos w={wn} l=0.13u ng=1
xp2 bottom first vrefp vrefp sg13_lv_pmos w={wp} l=0.13u ng=1
.ends cap_dac_drive_up_small

.subckt cap_dac top down8 down7 down6 down5 down4 down3 down2 down1 up8 up7 up6 up5 up4 up3 up2 up1 lsb
+ cm_short vrefp vrefn vcm vdd vss

* pair 8, 128 units a half
* Sized for slew plus settling into about 0.7 pF at ss, -40 C (about 150 ohm on each rail).
xc8a top bottom8a cap_dac_units128
xc8b top bottom8b cap_dac_units128
xd8a down8 bottom8a vrefp vrefn vdd vss cap_dac_drive_down wn=12u wp=20u ng=8 wbn=2u wbp=4u
xd8b up8 bottom8b vrefp vrefn vdd vss cap_dac_drive_up wn=12u wp=20u ng=8 wan=0.6u wap=1.2u wbn=2u wbp=4u

* pair 7, 64 units a half
xc7a top bottom7a cap_dac_units64
xc7b top bottom7b cap_dac_units64
xd7a down7 bottom7a vrefp vrefn vdd vss cap_dac_drive_down wn=6u wp=10u ng=4 wbn=1u wbp=2u
xd7b up7 bottom7b vrefp vrefn vdd vss cap_dac_drive_up wn=6u wp=10u ng=4 wan=0.4u wap=0.8u wbn=1u wbp=2u

* pair 6, 32 units a half
xc6a top bottom6a cap_dac_units32
xc6b top bottom6b cap_dac_units32
xd6a down6 bottom6a vrefp vrefn vdd vss cap_dac_drive_down wn=3u wp=5u ng=2 wbn=0.5u wbp=1u
xd6b up6 bottom6b vrefp vrefn vdd vss cap_dac_drive_up wn=3u wp=5u ng=2 wbn=0.5u wbp=1u

* pair 5, 16 units a half
xc5a top bottom5a cap_dac_units16
xc5b top bottom5b cap_dac_units16
xd5a down5 bottom5a vrefp vrefn vdd vss cap_dac_drive_down wn=1.5u wp=2.5u
xd5b up5 bottom5b vrefp vrefn vdd vss cap_dac_drive_up wn=1.5u wp=2.5u

* pairs 4 to 1 and the lsb unit on the short drivers
xc4a top bottom4a cap_dac_units8
xc4b top bottom4b cap_dac_units8
xd4a down4 bottom4a vrefp vrefn vss cap_dac_drive_down_small wn=0.75u wp=1.25u
xd4b up4 bottom4b vrefp vrefn vdd vss cap_dac_drive_up_small wn=0.75u wp=1.25u

xc3a top bottom3a cap_dac_units4
xc3b top bottom3b cap_dac_units4
xd3a down3 bottom3a vrefp vrefn vss cap_dac_drive_down_small wn=0.4u wp=0.6u
xd3b up3 bottom3b vrefp vrefn vdd vss cap_dac_drive_up_small wn=0.4u wp=0.6u

xc2a top bottom2a cap_dac_units2
xc2b top bottom2b cap_dac_units2
xd2a down2 bottom2a vrefp vrefn vss cap_dac_drive_down_small
xd2b up2 bottom2b vrefp vrefn vdd vss cap_dac_drive_up_small

xc1a top bottom1a cap_dac_units1
xc1b top bottom1b cap_dac_units1
xd1a down1 bottom1a vrefp vrefn vss cap_dac_drive_down_small
xd1b up1 bottom1b vrefp vrefn vdd vss cap_dac_drive_up_small

xclsb top bottomlsb cap_dac_units1
xdlsb lsb bottomlsb vrefp vrefn vss cap_dac_drive_down_small

* termination unit
xcterm top vrefn cap_dac_units1
* The layout's dummy ring has both plates on vss; LVS drops such shorted units, so they are not here.

* top plates to vcm
* Sized for 3 kohm at ss, -40 C where both devices are weakest (top near 0.53 V).
xn_short1 short_first cm_short vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xp_short1 short_first cm_short vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xn_short2 short_mid short_first vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xp_short2 short_mid short_first vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xn_short3 short_pgate short_mid vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xp_short3 short_pgate short_mid vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xn_short4 short_ngate short_pgate vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xp_short4 short_ngate short_pgate vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xn_short top short_ngate vcm vss sg13_lv_nmos w=30u l=0.13u ng=10
xp_short top short_pgate vcm vdd sg13_lv_pmos w=60u l=0.13u ng=20
.ends cap_dac
