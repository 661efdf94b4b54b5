* sar_logic in ngspice: d_cosim behind XSPICE bridges

* The digital side is brought out as ports, so that any library with the ports of
* sar_logic_cosim (status[31:0], dac[31:0], readout[7:0]) sits behind exactly these bridges.
.subckt sar_logic_bridges clk rst_n decision recal trim_load
+ trim_in7 trim_in6 trim_in5 trim_in4 trim_in3 trim_in2 trim_in1 trim_in0 sample cm_short comp_en
+ down_p8 down_p7 down_p6 down_p5 down_p4 down_p3 down_p2 down_p1 up_p8 up_p7 up_p6 up_p5 up_p4
+ up_p3 up_p2 up_p1 down_n8 down_n7 down_n6 down_n5 down_n4 down_n3 down_n2 down_n1 up_n8 up_n7
+ up_n6 up_n5 up_n4 up_n3 up_n2 up_n1 lsb_p lsb_n trimp6 trimp5 trimp4 trimp3 trimp2 trimp1
+ trimp0 trimn6 trimn5 trimn4 trimn3 trimn2 trimn1 trimn0 data9 data8 data7 data6 data5 data4
+ data3 data2 data1 data0 valid cal_done cal_error trim_code7 trim_code6 trim_code5 trim_code4
+ trim_code3 trim_code2 trim_code1 trim_code0 vdd vss
+ clk_d rst_n_d decision_d recal_d trim_load_d trim_in7_d trim_in6_d trim_in5_d trim_in4_d
+ trim_in3_d trim_in2_d trim_in1_d trim_in0_d status31 status30 status29 status28 status27
+ status26 status25 status24 status23 status22 status21 status20 status19 status18 status17
+ status16 status15 status14 status13 status12 status11 status10 status9 status8 status7 status6
+ status5 status4 status3 status2 status1 status0 dac31 dac30 dac29 dac28 dac27 dac26 dac25 dac24
+ dac23 dac22 dac21 dac20 dac19 dac18 dac17 dac16 dac15 dac14 dac13 dac12 dac11 dac10 dac9 dac8
+ dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 readout7 readout6 readout5 readout4 readout3 readout2
+ readout1 readout0

* inputs, threshold at half the supply
ainputs [
+ clk rst_n decision recal trim_load trim_in7 trim_in6 trim_in5 trim_in4 trim_in3 trim_in2
+ trim_in1 trim_in0
+ ] [
+ clk_d rst_n_d decision_d recal_d trim_load_d trim_in7_d trim_in6_d trim_in5_d trim_in4_d
+ trim_in3_d trim_in2_d trim_in1_d trim_in0_d
+ ] logic_input
.model logic_input adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

* outputs, in packing order: status[31:0], dac[31:0], then readout[7:0]
aoutputs [
+ status31 status30 status29 status28 status27 status26 status25 status24 status23 status22
+ status21 status20 status19 status18 status17 status16 status15 status14 status13 status12
+ status11 status10 status9 status8 status7 status6 status5 status4 status3 status2 status1
+ status0 dac31 dac30 dac29 dac28 dac27 dac26 dac25 dac24 dac23 dac22 dac21 dac20 dac19 dac18
+ dac17 dac16 dac15 dac14 dac13 dac12 dac11 dac10 dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1
+ dac0 readout7 readout6 readout5 readout4 readout3 readout2 readout1 readout0
+ ] [
+ sample cm_short comp_en lsb_p lsb_n trimp6 trimp5 trimp4 trimp3 trimp2 trimp1 trimp0 trimn6
+ trimn5 trimn4 trimn3 trimn2 trimn1 trimn0 data9 data8 data7 data6 data5 data4 data3 data2 data1
+ data0 valid cal_done cal_error down_p8 down_p7 down_p6 down_p5 down_p4 down_p3 down_p2 down_p1
+ up_p8 up_p7 up_p6 up_p5 up_p4 up_p3 up_p2 up_p1 down_n8 down_n7 down_n6 down_n5 down_n4 down_n3
+ down_n2 down_n1 up_n8 up_n7 up_n6 up_n5 up_n4 up_n3 up_n2 up_n1 trim_code7 trim_code6
+ trim_code5 trim_code4 trim_code3 trim_code2 trim_code1 trim_code0
+ ] logic_output
.model logic_output dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=100p t_fall=100p)
.ends sar_logic_bridges

.subckt sar_logic_a clk rst_n decision recal trim_load
+ trim_in7 trim_in6 trim_in5 trim_in4 trim_in3 trim_in2 trim_in1 trim_in0 sample cm_short comp_en
+ down_p8 down_p7 down_p6 down_p5 down_p4 down_p3 down_p2 down_p1 up_p8 up_p7 up_p6 up_p5 up_p4
+ up_p3 up_p2 up_p1 down_n8 down_n7 down_n6 down_n5 down_n4 down_n3 down_n2 down_n1 up_n8 up_n7
+ up_n6 up_n5 up_n4 up_n3 up_n2 up_n1 lsb_p lsb_n trimp6 trimp5 trimp4 trimp3 trimp2 trimp1
+ trimp0 trimn6 trimn5 trimn4 trimn3 trimn2 trimn1 trimn0 data9 data8 data7 data6 data5 data4
+ data3 data2 data1 data0 valid cal_done cal_error trim_code7 trim_code6 trim_code5 trim_code4
+ trim_code3 trim_code2 trim_code1 trim_code0 vdd vss
xbridges clk rst_n decision recal trim_load
+ trim_in7 trim_in6 trim_in5 trim_in4 trim_in3 trim_in2 trim_in1 trim_in0 sample cm_short comp_en
+ down_p8 down_p7 down_p6 down_p5 down_p4 down_p3 down_p2 down_p1 up_p8 up_p7 up_p6 up_p5 up_p4
+ up_p3 up_p2 up_p1 down_n8 down_n7 down_n6 down_n5 down_n4 down_n3 down_n2 down_n1 up_n8 up_n7
+ up_n6 up_n5 up_n4 up_n3 up_n2 up_n1 lsb_p lsb_n trimp6 trimp5 trimp4 trimp3 trimp2 trimp1
+ trimp0 trimn6 trimn5 trimn4 trimn3 trimn2 trimn1 trimn0 data9 data8 data7 data6 data5 data4
+ data3 data2 data1 data0 valid cal_done cal_error trim_code7 trim_code6 trim_code5 trim_code4
+ trim_code3 trim_code2 trim_code1 trim_code0 vdd vss
+ clk_d rst_n_d decision_d recal_d trim_load_d trim_in7_d trim_in6_d trim_in5_d trim_in4_d
+ trim_in3_d trim_in2_d trim_in1_d trim_in0_d status31 status30 status29 status28 status27
+ status26 status25 status24 status23 status22 status21 status20 status19 status18 status17
+ status16 status15 status14 status13 status12 status11 status10 status9 status8 status7 status6
+ status5 status4 status3 status2 status1 status0 dac31 dac30 dac29 dac28 dac27 dac26 dac25 dac24
+ dac23 dac22 dac21 dac20 dac19 dac18 dac17 dac16 dac15 dac14 dac13 dac12 dac11 dac10 dac9 dac8
+ dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 readout7 readout6 readout5 readout4 readout3 readout2
+ readout1 readout0
+ sar_logic_bridges

* The 1.0 ns output delay stands for the routed logic's clock-to-output delay at the slow
* corner (0.965 ns from the clk port in the stock flow, its clock tree included), which leaves
* the DAC 3.07 ns of the 4.17 ns low phase.
* Verilator's headers put the 8-bit readout ahead of the two 32-bit vectors, and d_cosim
* takes the ports in that order.
alogic [
+ clk_d rst_n_d decision_d recal_d trim_load_d trim_in7_d trim_in6_d trim_in5_d trim_in4_d
+ trim_in3_d trim_in2_d trim_in1_d trim_in0_d
+ ] [
+ readout7 readout6 readout5 readout4 readout3 readout2 readout1 readout0 status31 status30
+ status29 status28 status27 status26 status25 status24 status23 status22 status21 status20
+ status19 status18 status17 status16 status15 status14 status13 status12 status11 status10
+ status9 status8 status7 status6 status5 status4 status3 status2 status1 status0 dac31 dac30
+ dac29 dac28 dac27 dac26 dac25 dac24 dac23 dac22 dac21 dac20 dac19 dac18 dac17 dac16 dac15 dac14
+ dac13 dac12 dac11 dac10 dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ ] null sar_logic_library
.model sar_logic_library d_cosim simulation="$ROOT/build/sar_logic_cosim.so" delay=1.0n
.ends sar_logic_a
