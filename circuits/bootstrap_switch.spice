* bootstrap_switch: bootstrapped NMOS sampling switch
.subckt bootstrap_switch vin vout sample vdd vss

* phase logic
* hold is the gate pull-down. boost starts after release has let go of the capacitor's
* bottom plate and stops first, and release waits three stages after hold, so the bottom
* plate is never grounded while it sits on vin.
xn_first sample_b sample vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xp_first sample_b sample vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xn_buffer sample_d sample_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xp_buffer sample_d sample_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xn_hold hold sample_d vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xp_hold hold sample_d vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
xn_delay1 delay1 hold vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xp_delay1 delay1 hold vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xn_delay2 delay2 delay1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xp_delay2 delay2 delay1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xn_delay3 late delay2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xp_delay3 late delay2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* boost = nor(sample_b, hold)
xn_boost1 boost sample_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xn_boost2 boost hold vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xp_boost1 boost_mid sample_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xp_boost2 boost hold boost_mid vdd sg13_lv_pmos w=1.2u l=0.13u ng=1

* release = nor(sample_d, late)
xn_release1 release sample_d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xn_release2 release late vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xp_release1 release_mid sample_d vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xp_release2 release late release_mid vdd sg13_lv_pmos w=1.2u l=0.13u ng=1

* boost capacitor, charged to vdd in hold
* PMOS wells sit on the capacitor's top plate, which rises to vin + vdd.
xc_boost top bottom cap_cmim w=14u l=14u
xn_bottom bottom release vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* Long and weak: the hold phase is 83 ns, and it leaks little while the gate rises.
xp_charge top gate vdd top sg13_lv_pmos w=0.3u l=1u ng=1

* gate drive
* xp_top is kept weak so that, when hold pulls the gate down, the gate falls faster than
* the capacitor's top plate and xp_pass turns xp_top off before it can dump the boost
* charge into the falling gate. xp_top's gate follows the bottom plate while boosting,
* so it sees vdd, never vin + vdd.
xp_top gate pass top top sg13_lv_pmos w=1u l=0.13u ng=1
xp_pass pass gate top top sg13_lv_pmos w=0.4u l=0.13u ng=1
xn_pass1 pass boost bottom vss sg13_lv_nmos w=2u l=0.13u ng=1
xn_pass2 pass gate bottom vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xn_input bottom gate vin vss sg13_lv_nmos w=2u l=0.13u ng=1

* gate discharge
* The cascode holds the lower device's drain below vdd while the gate is at vin + vdd.
xn_cascode gate vdd gate_low vss sg13_lv_nmos w=3u l=0.13u ng=2
xn_off gate_low hold vss vss sg13_lv_nmos w=3u l=0.13u ng=2

* switch
xn_switch vout gate vin vss sg13_lv_nmos w=10u l=0.13u ng=4

* wire and well loads
cw_bottom bottom vss 3f
cw_well top vss 3f
cw_gate gate vss 2f
.ends bootstrap_switch
