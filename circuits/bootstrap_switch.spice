* bootstrap_switch: bootstrapped NMOS sampling switch
.subckt bootstrap_switch vin vout sample vdd vss

* phase logic
* hold pulls the switch gate down and sets the sampling instant. boost starts last and
* stops first. release is not(boost) about 0.4 ns late, so the capacitor's bottom plate
* stays grounded while the gate charges; left floating it would be dragged below ground.
xn_first sample_b sample vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xp_first sample_b sample vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xn_buffer sample_d sample_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xp_buffer sample_d sample_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xn_hold hold sample_d vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xp_hold hold sample_d vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1

* boost = nor(sample_b, hold)
xn_boost1 boost sample_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xn_boost2 boost hold vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xp_boost1 boost_mid sample_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xp_boost2 boost hold boost_mid vdd sg13_lv_pmos w=1.2u l=0.13u ng=1

* release = not(boost), delayed by two capacitor-loaded stages. The capacitors' top plates
* are on vss, so delay1 and delay2 are the drawn Metal5 plates.
xn_delay1 delay1 boost vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xp_delay1 delay1 boost vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xc_delay1 vss delay1 cap_cmim w=3u l=3u
xn_delay2 delay2 delay1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xp_delay2 delay2 delay1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xc_delay2 vss delay2 cap_cmim w=3u l=3u
xn_release release delay2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xp_release release delay2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1

* boost capacitor, charged to vdd in hold
* About 390 fF against about 60 fF on the gate, so the gate ends 0.88 vdd above vin.
* PMOS wells sit on the capacitor's top plate, which rises to vin + vdd.
xc_boost top bottom cap_cmim w=16u l=16u
xn_bottom bottom release vss vss sg13_lv_nmos w=2u l=0.13u ng=1
* Long and weak: the hold phase is 83 ns, and it leaks little while the gate rises.
xp_charge top gate vdd top sg13_lv_pmos w=0.3u l=1u ng=1

* gate drive
* xp_park holds xp_top's gate on vdd in hold, so for low inputs xp_top turns off as soon
* as boost falls. For high inputs xp_top stays on until release lowers the top plate, so it
* is kept weak (1 um) against the gate pull-down. While boosting, xp_top's gate follows the
* bottom plate, so it sees vdd, never vin + vdd. In hold xp_park and xp_pass recharge the
* capacitor from vdd, and xp_park turns off at once when boost rises.
xp_top gate pass top top sg13_lv_pmos w=1u l=0.13u ng=1
* Once the gate is down and before release grounds the bottom plate, xp_pass and xp_park
* bring the top plate back to vdd. At 0.3 um the top plate still stood 1.44 V above the
* grounded gate across xp_top at ss, 1.32 V, -40 C (extracted); at 0.6 um 1.39 V.
xp_pass pass gate top top sg13_lv_pmos w=0.6u l=0.13u ng=1
* Well on vdd: on the top plate it held 2.0 V to the gate for 0.4 ns after boost fell.
* Against xp_pass it keeps pass within 0.11 V of vdd, so its drain junction stays off.
xp_park pass boost vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xn_pass1 pass boost bottom vss sg13_lv_nmos w=1u l=0.13u ng=1
xn_pass2 pass gate bottom vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xn_input bottom gate vin vss sg13_lv_nmos w=2u l=0.13u ng=1

* gate discharge
* The cascode keeps xn_off's drain below vdd while the gate is at vin + vdd. Its drain is
* the gate (up to 2.15 V), so it sits in an isolated p-well tied to its source; on the
* substrate that junction would exceed the kit's 1.6 V.
* When hold rises, xn_off pulls gate_low down until the cascode carries its current, and
* only then does the gate start to fall. gate_low drops to vdd less the cascode's gate-source
* voltage at that current, which is largest at ss and -40 C. 16 um against xn_off's 2 um
* keeps the cascode at 1.40 V there at 1.32 V; with 10 um gate_low fell to 0.59 V under a
* gate still at 2.09 V (1.496 V). A weaker xn_off slows the fall at low inputs and adds to
* the differential pedestal.
xn_cascode gate vdd gate_low gate_low sg13_lv_nmos w=16u l=0.13u ng=4
* the cascode's p-well and tap: nBuLay with an n-well ring on vdd, 6.6 by 8.2 um as drawn
xiso gate_low vdd vss isolbox w=8.2u l=6.6u
* Holds gate_low on vdd while tracking: the discharge starts with 0.8 V on the cascode, and
* the p-well (about 25 fF) charges from vdd, not from the boost. At 0.3 um it was still
* charging when boost rose, which cost about 20 mV of boost.
xp_low gate_low hold vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xn_off gate_low hold vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* switch
* About 150 ohm at ss with a 1.0 V input: under 1 ns with the 100 ohm source on 3.7 pF.
xn_switch vout gate vin vss sg13_lv_nmos w=14u l=0.13u ng=4

.ends bootstrap_switch
