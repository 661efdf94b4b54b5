* comparator_core: strong-arm latch, binary MOS-capacitor trim on both integration nodes
.subckt comparator_core inp inn clk outp outn platep6 platep5 platep4 platep3 platep2 platep1 platep0 platen6 platen5 platen4 platen3 platen2 platen1 platen0 vdd vss

* input pair
* 4u/0.5u keeps the offset sigma near 4 mV. The long channel keeps the pair out of weak
* inversion at ss, -40 C, which holds the spread of I/gm, and so of the trim step, near 2.
xinputp intp inp tail vss sg13_lv_nmos w=4u l=0.5u ng=4
xinputn intn inn tail vss sg13_lv_nmos w=4u l=0.5u ng=4

* tail and reset
* clk drives these five gates directly, about 10 fF, which sg13g2_buf_4 switches in 50 ps.
xtail tail clk vss vss sg13_lv_nmos w=4u l=0.13u ng=4
xresetn outn clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xresetp outp clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xresetintp intp clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xresetintn intn clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* cross-coupled latch
xlatchnn outn outp intp vss sg13_lv_nmos w=1u l=0.13u ng=1
xlatchnp outp outn intn vss sg13_lv_nmos w=1u l=0.13u ng=1
xlatchpn outn outp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xlatchpp outp outn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* fixed integration capacitance
* About 50 fF a side, nearly half of each node. It sets the integration time, and with it
* the noise (near 0.25 mV rms at 85 C) and the size of one trim unit against the node.
xfixedp vss intp vss vss sg13_lv_nmos w=4u l=1u ng=1
xfixedn vss intn vss vss sg13_lv_nmos w=4u l=1u ng=1

* Trim unit: an NMOS (0.15u/0.32u) whose gate is the integration node and whose source and
* drain, the plate, are pulled to vss by trim_driver when the bit is set. Its channel is then
* inverted over the whole integration swing and it adds 0.46 fF more than with the plate at
* vdd, where the channel stays depleted. Bits 3 to 6 are 8-finger devices because the kit's
* mismatch model gives each instance, not each finger, one length error.

* trimp array on intp
xtrimp0_unit platep0 intp platep0 vss sg13_lv_nmos w=0.15u l=0.32u ng=1
xtrimp1_unit platep1 intp platep1 vss sg13_lv_nmos w=0.3u l=0.32u ng=2
xtrimp2_unit platep2 intp platep2 vss sg13_lv_nmos w=0.6u l=0.32u ng=4
xtrimp3_unit platep3 intp platep3 vss sg13_lv_nmos w=1.2u l=0.32u ng=8
xtrimp4_unit0 platep4 intp platep4 vss sg13_lv_nmos w=1.2u l=0.32u ng=8
xtrimp4_unit1 platep4 intp platep4 vss sg13_lv_nmos w=1.2u l=0.32u ng=8
xtrimp5_unit0 platep5 intp platep5 vss sg13_lv_nmos w=1.2u l=0.32u ng=8
xtrimp5_unit1 platep5 intp platep5 vss sg13_lv_nmos w=1.2u l=0.32u ng=8
xtrimp5_unit2 platep5 intp platep5 vss sg13_lv_nmos w=1.2u l=0.32u ng=8
xtrimp5_unit3 platep5 intp platep5 vss sg13_lv_nmos w=1.2u l=0.32u ng=8
xtrimp6_unit0 platep6 intp platep6 vss sg13_lv_nmos w=1.2u l=0.32u ng=8
xtrimp6_unit1 platep6 intp platep6 vss sg13_lv_nmos w=1.2u l=0.32u ng=8
xtrimp6_unit2 platep6 intp platep6 vss sg13_lv_nmos w=1.2u l=0.32u ng=8
xtrimp6_unit3 platep6 intp platep6 vss sg13_lv_nmos w=1.2u l=0.32u ng=8
xtrimp6_unit4 platep6 intp platep6 vss sg13_lv_nmos w=1.2u l=0.32u ng=8
xtrimp6_unit5 platep6 intp platep6 vss sg13_lv_nmos w=1.2u l=0.32u ng=8
xtrimp6_unit6 platep6 intp platep6 vss sg13_lv_nmos w=1.2u l=0.32u ng=8
xtrimp6_unit7 platep6 intp platep6 vss sg13_lv_nmos w=1.2u l=0.32u ng=8

* trimn array on intn
xtrimn0_unit platen0 intn platen0 vss sg13_lv_nmos w=0.15u l=0.32u ng=1
xtrimn1_unit platen1 intn platen1 vss sg13_lv_nmos w=0.3u l=0.32u ng=2
xtrimn2_unit platen2 intn platen2 vss sg13_lv_nmos w=0.6u l=0.32u ng=4
xtrimn3_unit platen3 intn platen3 vss sg13_lv_nmos w=1.2u l=0.32u ng=8
xtrimn4_unit0 platen4 intn platen4 vss sg13_lv_nmos w=1.2u l=0.32u ng=8
xtrimn4_unit1 platen4 intn platen4 vss sg13_lv_nmos w=1.2u l=0.32u ng=8
xtrimn5_unit0 platen5 intn platen5 vss sg13_lv_nmos w=1.2u l=0.32u ng=8
xtrimn5_unit1 platen5 intn platen5 vss sg13_lv_nmos w=1.2u l=0.32u ng=8
xtrimn5_unit2 platen5 intn platen5 vss sg13_lv_nmos w=1.2u l=0.32u ng=8
xtrimn5_unit3 platen5 intn platen5 vss sg13_lv_nmos w=1.2u l=0.32u ng=8
xtrimn6_unit0 platen6 intn platen6 vss sg13_lv_nmos w=1.2u l=0.32u ng=8
xtrimn6_unit1 platen6 intn platen6 vss sg13_lv_nmos w=1.2u l=0.32u ng=8
xtrimn6_unit2 platen6 intn platen6 vss sg13_lv_nmos w=1.2u l=0.32u ng=8
xtrimn6_unit3 platen6 intn platen6 vss sg13_lv_nmos w=1.2u l=0.32u ng=8
xtrimn6_unit4 platen6 intn platen6 vss sg13_lv_nmos w=1.2u l=0.32u ng=8
xtrimn6_unit5 platen6 intn platen6 vss sg13_lv_nmos w=1.2u l=0.32u ng=8
xtrimn6_unit6 platen6 intn platen6 vss sg13_lv_nmos w=1.2u l=0.32u ng=8
xtrimn6_unit7 platen6 intn platen6 vss sg13_lv_nmos w=1.2u l=0.32u ng=8
.ends comparator_core
