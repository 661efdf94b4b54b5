* trim_driver: plate drivers of the comparator's trim arrays
.subckt trim_driver trimp6 trimp5 trimp4 trimp3 trimp2 trimp1 trimp0 trimn6 trimn5 trimn4 trimn3 trimn2 trimn1 trimn0 platep6 platep5 platep4 platep3 platep2 platep1 platep0 platen6 platen5 platen4 platen3 platen2 platen1 platen0 vdd vss

* One inverter a bit, one finger a unit, so every unit sees the same driver impedance and the
* binary ratio holds at the carry into bit 6. The logic drives the gates directly because the
* bits are static through every conversion.

* trimp plates
xtrimp0_n platep0 trimp0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xtrimp0_p platep0 trimp0 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xtrimp1_n platep1 trimp1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=2
xtrimp1_p platep1 trimp1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=2
xtrimp2_n platep2 trimp2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=4
xtrimp2_p platep2 trimp2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=4
xtrimp3_n platep3 trimp3 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=8
xtrimp3_p platep3 trimp3 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=8
xtrimp4_n platep4 trimp4 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=16
xtrimp4_p platep4 trimp4 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=16
xtrimp5_n platep5 trimp5 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=32
xtrimp5_p platep5 trimp5 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=32
xtrimp6_n platep6 trimp6 vss vss sg13_lv_nmos w=9.6u l=0.13u ng=64
xtrimp6_p platep6 trimp6 vdd vdd sg13_lv_pmos w=9.6u l=0.13u ng=64

* trimn plates
xtrimn0_n platen0 trimn0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xtrimn0_p platen0 trimn0 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xtrimn1_n platen1 trimn1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=2
xtrimn1_p platen1 trimn1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=2
xtrimn2_n platen2 trimn2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=4
xtrimn2_p platen2 trimn2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=4
xtrimn3_n platen3 trimn3 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=8
xtrimn3_p platen3 trimn3 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=8
xtrimn4_n platen4 trimn4 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=16
xtrimn4_p platen4 trimn4 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=16
xtrimn5_n platen5 trimn5 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=32
xtrimn5_p platen5 trimn5 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=32
xtrimn6_n platen6 trimn6 vss vss sg13_lv_nmos w=9.6u l=0.13u ng=64
xtrimn6_p platen6 trimn6 vdd vdd sg13_lv_pmos w=9.6u l=0.13u ng=64
.ends trim_driver
