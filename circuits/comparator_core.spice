* comparator_core: strong-arm latch, binary MOS-capacitor trim on both integration nodes
.subckt comparator_core inp inn clk outp outn trimp6 trimp5 trimp4 trimp3 trimp2 trimp1 trimp0 trimn6 trimn5 trimn4 trimn3 trimn2 trimn1 trimn0 vdd vss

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
* drain, the plate, are pulled to vss when the bit is set. Its channel is then inverted over
* the whole integration swing and it adds 0.46 fF more than with the plate at vdd, where the
* channel stays depleted. A bit passes a minimum inverter, a second minimum inverter and a
* driver with one finger a unit, so every unit sees the same driver impedance and the binary
* ratio holds at the carry into bit 6. Bits 3 to 6 are 8-finger devices because the kit's
* mismatch model gives each instance, not each finger, one length error.

* trimp array on intp
xtrimp0_firstn trimp0_inv trimp0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xtrimp0_firstp trimp0_inv trimp0 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xtrimp0_secondn trimp0_buf trimp0_inv vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xtrimp0_secondp trimp0_buf trimp0_inv vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xtrimp0_driven trimp0_plate trimp0_buf vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xtrimp0_drivep trimp0_plate trimp0_buf vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xtrimp0_unit trimp0_plate intp trimp0_plate vss sg13_lv_nmos w=0.15u l=0.32u ng=1
xtrimp1_firstn trimp1_inv trimp1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xtrimp1_firstp trimp1_inv trimp1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xtrimp1_secondn trimp1_buf trimp1_inv vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xtrimp1_secondp trimp1_buf trimp1_inv vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xtrimp1_driven trimp1_plate trimp1_buf vss vss sg13_lv_nmos w=0.3u l=0.13u ng=2
xtrimp1_drivep trimp1_plate trimp1_buf vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=2
xtrimp1_unit trimp1_plate intp trimp1_plate vss sg13_lv_nmos w=0.3u l=0.32u ng=2
xtrimp2_firstn trimp2_inv trimp2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xtrimp2_firstp trimp2_inv trimp2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xtrimp2_secondn trimp2_buf trimp2_inv vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xtrimp2_secondp trimp2_buf trimp2_inv vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xtrimp2_driven trimp2_plate trimp2_buf vss vss sg13_lv_nmos w=0.6u l=0.13u ng=4
xtrimp2_drivep trimp2_plate trimp2_buf vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=4
xtrimp2_unit trimp2_plate intp trimp2_plate vss sg13_lv_nmos w=0.6u l=0.32u ng=4
xtrimp3_firstn trimp3_inv trimp3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xtrimp3_firstp trimp3_inv trimp3 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xtrimp3_secondn trimp3_buf trimp3_inv vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xtrimp3_secondp trimp3_buf trimp3_inv vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xtrimp3_driven trimp3_plate trimp3_buf vss vss sg13_lv_nmos w=1.2u l=0.13u ng=8
xtrimp3_drivep trimp3_plate trimp3_buf vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=8
xtrimp3_unit trimp3_plate intp trimp3_plate vss sg13_lv_nmos w=1.2u l=0.32u ng=8
xtrimp4_firstn trimp4_inv trimp4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xtrimp4_firstp trimp4_inv trimp4 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xtrimp4_secondn trimp4_buf trimp4_inv vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xtrimp4_secondp trimp4_buf trimp4_inv vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xtrimp4_driven trimp4_plate trimp4_buf vss vss sg13_lv_nmos w=2.4u l=0.13u ng=16
xtrimp4_drivep trimp4_plate trimp4_buf vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=16
xtrimp4_unit0 trimp4_plate intp trimp4_plate vss sg13_lv_nmos w=1.2u l=0.32u ng=8
xtrimp4_unit1 trimp4_plate intp trimp4_plate vss sg13_lv_nmos w=1.2u l=0.32u ng=8
xtrimp5_firstn trimp5_inv trimp5 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xtrimp5_firstp trimp5_inv trimp5 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xtrimp5_secondn trimp5_buf trimp5_inv vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xtrimp5_secondp trimp5_buf trimp5_inv vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xtrimp5_driven trimp5_plate trimp5_buf vss vss sg13_lv_nmos w=4.8u l=0.13u ng=32
xtrimp5_drivep trimp5_plate trimp5_buf vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=32
xtrimp5_unit0 trimp5_plate intp trimp5_plate vss sg13_lv_nmos w=1.2u l=0.32u ng=8
xtrimp5_unit1 trimp5_plate intp trimp5_plate vss sg13_lv_nmos w=1.2u l=0.32u ng=8
xtrimp5_unit2 trimp5_plate intp trimp5_plate vss sg13_lv_nmos w=1.2u l=0.32u ng=8
xtrimp5_unit3 trimp5_plate intp trimp5_plate vss sg13_lv_nmos w=1.2u l=0.32u ng=8
xtrimp6_firstn trimp6_inv trimp6 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xtrimp6_firstp trimp6_inv trimp6 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xtrimp6_secondn trimp6_buf trimp6_inv vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xtrimp6_secondp trimp6_buf trimp6_inv vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xtrimp6_driven trimp6_plate trimp6_buf vss vss sg13_lv_nmos w=9.6u l=0.13u ng=64
xtrimp6_drivep trimp6_plate trimp6_buf vdd vdd sg13_lv_pmos w=9.6u l=0.13u ng=64
xtrimp6_unit0 trimp6_plate intp trimp6_plate vss sg13_lv_nmos w=1.2u l=0.32u ng=8
xtrimp6_unit1 trimp6_plate intp trimp6_plate vss sg13_lv_nmos w=1.2u l=0.32u ng=8
xtrimp6_unit2 trimp6_plate intp trimp6_plate vss sg13_lv_nmos w=1.2u l=0.32u ng=8
xtrimp6_unit3 trimp6_plate intp trimp6_plate vss sg13_lv_nmos w=1.2u l=0.32u ng=8
xtrimp6_unit4 trimp6_plate intp trimp6_plate vss sg13_lv_nmos w=1.2u l=0.32u ng=8
xtrimp6_unit5 trimp6_plate intp trimp6_plate vss sg13_lv_nmos w=1.2u l=0.32u ng=8
xtrimp6_unit6 trimp6_plate intp trimp6_plate vss sg13_lv_nmos w=1.2u l=0.32u ng=8
xtrimp6_unit7 trimp6_plate intp trimp6_plate vss sg13_lv_nmos w=1.2u l=0.32u ng=8

* trimn array on intn
xtrimn0_firstn trimn0_inv trimn0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xtrimn0_firstp trimn0_inv trimn0 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xtrimn0_secondn trimn0_buf trimn0_inv vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xtrimn0_secondp trimn0_buf trimn0_inv vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xtrimn0_driven trimn0_plate trimn0_buf vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xtrimn0_drivep trimn0_plate trimn0_buf vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xtrimn0_unit trimn0_plate intn trimn0_plate vss sg13_lv_nmos w=0.15u l=0.32u ng=1
xtrimn1_firstn trimn1_inv trimn1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xtrimn1_firstp trimn1_inv trimn1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xtrimn1_secondn trimn1_buf trimn1_inv vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xtrimn1_secondp trimn1_buf trimn1_inv vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xtrimn1_driven trimn1_plate trimn1_buf vss vss sg13_lv_nmos w=0.3u l=0.13u ng=2
xtrimn1_drivep trimn1_plate trimn1_buf vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=2
xtrimn1_unit trimn1_plate intn trimn1_plate vss sg13_lv_nmos w=0.3u l=0.32u ng=2
xtrimn2_firstn trimn2_inv trimn2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xtrimn2_firstp trimn2_inv trimn2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xtrimn2_secondn trimn2_buf trimn2_inv vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xtrimn2_secondp trimn2_buf trimn2_inv vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xtrimn2_driven trimn2_plate trimn2_buf vss vss sg13_lv_nmos w=0.6u l=0.13u ng=4
xtrimn2_drivep trimn2_plate trimn2_buf vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=4
xtrimn2_unit trimn2_plate intn trimn2_plate vss sg13_lv_nmos w=0.6u l=0.32u ng=4
xtrimn3_firstn trimn3_inv trimn3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xtrimn3_firstp trimn3_inv trimn3 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xtrimn3_secondn trimn3_buf trimn3_inv vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xtrimn3_secondp trimn3_buf trimn3_inv vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xtrimn3_driven trimn3_plate trimn3_buf vss vss sg13_lv_nmos w=1.2u l=0.13u ng=8
xtrimn3_drivep trimn3_plate trimn3_buf vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=8
xtrimn3_unit trimn3_plate intn trimn3_plate vss sg13_lv_nmos w=1.2u l=0.32u ng=8
xtrimn4_firstn trimn4_inv trimn4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xtrimn4_firstp trimn4_inv trimn4 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xtrimn4_secondn trimn4_buf trimn4_inv vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xtrimn4_secondp trimn4_buf trimn4_inv vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xtrimn4_driven trimn4_plate trimn4_buf vss vss sg13_lv_nmos w=2.4u l=0.13u ng=16
xtrimn4_drivep trimn4_plate trimn4_buf vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=16
xtrimn4_unit0 trimn4_plate intn trimn4_plate vss sg13_lv_nmos w=1.2u l=0.32u ng=8
xtrimn4_unit1 trimn4_plate intn trimn4_plate vss sg13_lv_nmos w=1.2u l=0.32u ng=8
xtrimn5_firstn trimn5_inv trimn5 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xtrimn5_firstp trimn5_inv trimn5 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xtrimn5_secondn trimn5_buf trimn5_inv vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xtrimn5_secondp trimn5_buf trimn5_inv vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xtrimn5_driven trimn5_plate trimn5_buf vss vss sg13_lv_nmos w=4.8u l=0.13u ng=32
xtrimn5_drivep trimn5_plate trimn5_buf vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=32
xtrimn5_unit0 trimn5_plate intn trimn5_plate vss sg13_lv_nmos w=1.2u l=0.32u ng=8
xtrimn5_unit1 trimn5_plate intn trimn5_plate vss sg13_lv_nmos w=1.2u l=0.32u ng=8
xtrimn5_unit2 trimn5_plate intn trimn5_plate vss sg13_lv_nmos w=1.2u l=0.32u ng=8
xtrimn5_unit3 trimn5_plate intn trimn5_plate vss sg13_lv_nmos w=1.2u l=0.32u ng=8
xtrimn6_firstn trimn6_inv trimn6 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xtrimn6_firstp trimn6_inv trimn6 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xtrimn6_secondn trimn6_buf trimn6_inv vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xtrimn6_secondp trimn6_buf trimn6_inv vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xtrimn6_driven trimn6_plate trimn6_buf vss vss sg13_lv_nmos w=9.6u l=0.13u ng=64
xtrimn6_drivep trimn6_plate trimn6_buf vdd vdd sg13_lv_pmos w=9.6u l=0.13u ng=64
xtrimn6_unit0 trimn6_plate intn trimn6_plate vss sg13_lv_nmos w=1.2u l=0.32u ng=8
xtrimn6_unit1 trimn6_plate intn trimn6_plate vss sg13_lv_nmos w=1.2u l=0.32u ng=8
xtrimn6_unit2 trimn6_plate intn trimn6_plate vss sg13_lv_nmos w=1.2u l=0.32u ng=8
xtrimn6_unit3 trimn6_plate intn trimn6_plate vss sg13_lv_nmos w=1.2u l=0.32u ng=8
xtrimn6_unit4 trimn6_plate intn trimn6_plate vss sg13_lv_nmos w=1.2u l=0.32u ng=8
xtrimn6_unit5 trimn6_plate intn trimn6_plate vss sg13_lv_nmos w=1.2u l=0.32u ng=8
xtrimn6_unit6 trimn6_plate intn trimn6_plate vss sg13_lv_nmos w=1.2u l=0.32u ng=8
xtrimn6_unit7 trimn6_plate intn trimn6_plate vss sg13_lv_nmos w=1.2u l=0.32u ng=8

* estimated wire loads
* integration nodes: about 60 um through the trim array
cw_intp intp vss 4f
cw_intn intn vss 4f
* outputs: to the latch inverters beside the block
cw_outp outp vss 1.5f
cw_outn outn vss 1.5f
cw_tail tail vss 1f
.ends comparator_core
