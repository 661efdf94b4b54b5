* sar_adc: 10-bit differential SAR converter, top level
.subckt sar_adc vinp vinn clk rst_n recal trim_load
+ trim_in7 trim_in6 trim_in5 trim_in4 trim_in3 trim_in2 trim_in1 trim_in0 vrefp vrefn vcm
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid cal_done cal_error
+ trim_code7 trim_code6 trim_code5 trim_code4 trim_code3 trim_code2 trim_code1 trim_code0 vdd vss

* clock and reset buffers
xclkbuf clk_buf clk vdd vss sg13g2_buf_4
xrstbuf rst_buf rst_n vdd vss sg13g2_buf_1

* comparator clock gate
* comp_en only moves on the falling edge, so the AND never glitches while clk is high
xgate clk_gated clk_buf comp_en vdd vss sg13g2_and2_1
xcmpbuf clk_cmp clk_gated vdd vss sg13g2_buf_4

* gate and buffer sit beside the comparator, about 40 um of clock route
cw_clk_cmp clk_cmp vss 6f

* sampling switches
xsw_p vinp top_p sample vdd vss bootstrap_switch
xsw_n vinn top_n sample vdd vss bootstrap_switch

* DAC, one a side
xdac_p top_p down_p8 down_p7 down_p6 down_p5 down_p4 down_p3 down_p2 down_p1 up_p8 up_p7 up_p6 up_p5 up_p4 up_p3 up_p2 up_p1 lsb_p cm_short vrefp vrefn vcm vdd vss cap_dac
xdac_n top_n down_n8 down_n7 down_n6 down_n5 down_n4 down_n3 down_n2 down_n1 up_n8 up_n7 up_n6 up_n5 up_n4 up_n3 up_n2 up_n1 lsb_n cm_short vrefp vrefn vcm vdd vss cap_dac

* comparator and output latch
* outn falls when top_p is above top_n, which sets the latch
xcmp top_p top_n clk_cmp outp outn platep6 platep5 platep4 platep3 platep2 platep1 platep0 platen6 platen5 platen4 platen3 platen2 platen1 platen0 vdd vss comparator_core
xtrim trimp6 trimp5 trimp4 trimp3 trimp2 trimp1 trimp0 trimn6 trimn5 trimn4 trimn3 trimn2 trimn1 trimn0 platep6 platep5 platep4 platep3 platep2 platep1 platep0 platen6 platen5 platen4 platen3 platen2 platen1 platen0 vdd vss trim_driver
xlatch outn outp decision_q decision_qb vdd vss sr_latch
* buf_4: the decision fans out to about 45 flip-flops in the logic at the end of its budget
xdecbuf decision decision_q vdd vss sg13g2_buf_4
* the decision crosses to the logic, about 150 um
cw_decision decision vss 20f

* logic
xlogic clk_buf rst_buf decision recal trim_load trim_in7 trim_in6 trim_in5 trim_in4 trim_in3 trim_in2 trim_in1 trim_in0 sample cm_short comp_en
+ down_p8 down_p7 down_p6 down_p5 down_p4 down_p3 down_p2 down_p1 up_p8 up_p7 up_p6 up_p5 up_p4 up_p3 up_p2 up_p1 down_n8 down_n7 down_n6 down_n5 down_n4 down_n3 down_n2 down_n1 up_n8 up_n7 up_n6 up_n5 up_n4 up_n3 up_n2 up_n1 lsb_p lsb_n
+ trimp6 trimp5 trimp4 trimp3 trimp2 trimp1 trimp0 trimn6 trimn5 trimn4 trimn3 trimn2 trimn1 trimn0 data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid cal_done cal_error
+ trim_code7 trim_code6 trim_code5 trim_code4 trim_code3 trim_code2 trim_code1 trim_code0 vdd vss sar_logic_a
.ends sar_adc
