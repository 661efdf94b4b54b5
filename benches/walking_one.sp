* walking_one: each logic output bit, through the product bridges, on its own node
.include "$ROOT/circuits/sar_logic_cosim.spice"

vsupply vdd 0 pwl(0 0 40n {vdd})
vground vss 0 0

* clock and reset through 100 ohm and kit buffers, released on the rising edge at 100 ns
vclock clock_source 0 pulse(0 {vdd} 0 100p 100p 4.0667n 8.3333n)
rclock clock_source clock_r 100
xclock clk clock_r vdd vss sg13g2_buf_4
vreset reset_source 0 pwl(0 0 99.95n 0 100.05n {vdd})
rreset reset_source reset_r 100
xreset rst_n reset_r vdd vss sg13g2_buf_4

* The sr_latch only serves as the decision source. It is cleared during the ramp and
* then holds q low, which the walk needs, so a swap of any two inputs stops the walk.
vclear clear_source 0 pwl(0 0 60n 0 60.1n {vdd})
rclear clear_source clear_r 100
xclear clear_n clear_r vdd vss sg13g2_buf_1
xlatch vdd clear_n q qb vdd vss sr_latch
xdecision decision q vdd vss sg13g2_buf_1

* The other inputs each repeat their own pattern of four cycles (recal high in the first,
* trim_in2 in the last and the first, and so on), which walking_one_cosim expects, so a swap
* of any two inputs stops the walk. Each changes on a rising edge, counted from the release,
* through 100 ohm. Kit buffers here made the run 40% longer.
vrecal recal_source 0 pulse(0 {vdd} 66.6668n 100p 100p 8.2333n 33.3332n)
rrecal recal_source recal 100
vtrim_load trim_load_source 0 pulse(0 {vdd} 75.0001n 100p 100p 8.2333n 33.3332n)
rtrim_load trim_load_source trim_load 100
vtrim_in7 trim_in7_source 0 pulse(0 {vdd} 83.3334n 100p 100p 8.2333n 33.3332n)
rtrim_in7 trim_in7_source trim_in7 100
vtrim_in6 trim_in6_source 0 pulse(0 {vdd} 91.6667n 100p 100p 8.2333n 33.3332n)
rtrim_in6 trim_in6_source trim_in6 100
vtrim_in5 trim_in5_source 0 pulse(0 {vdd} 66.6668n 100p 100p 16.5666n 33.3332n)
rtrim_in5 trim_in5_source trim_in5 100
vtrim_in4 trim_in4_source 0 pulse(0 {vdd} 75.0001n 100p 100p 16.5666n 33.3332n)
rtrim_in4 trim_in4_source trim_in4 100
vtrim_in3 trim_in3_source 0 pulse(0 {vdd} 83.3334n 100p 100p 16.5666n 33.3332n)
rtrim_in3 trim_in3_source trim_in3 100
vtrim_in2 trim_in2_source 0 pulse(0 {vdd} 91.6667n 100p 100p 16.5666n 33.3332n)
rtrim_in2 trim_in2_source trim_in2 100
vtrim_in1 trim_in1_source 0 pulse(0 {vdd} 66.6668n 100p 100p 24.8999n 33.3332n)
rtrim_in1 trim_in1_source trim_in1 100
vtrim_in0 trim_in0_source 0 pulse(0 {vdd} 75.0001n 100p 100p 24.8999n 33.3332n)
rtrim_in0 trim_in0_source trim_in0 100

* product bridges around the walking-one library
xbridges clk rst_n decision recal trim_load trim_in7 trim_in6 trim_in5 trim_in4 trim_in3 trim_in2
+ trim_in1 trim_in0 sample cm_short comp_en down_p8 down_p7 down_p6 down_p5 down_p4 down_p3
+ down_p2 down_p1 up_p8 up_p7 up_p6 up_p5 up_p4 up_p3 up_p2 up_p1 down_n8 down_n7 down_n6 down_n5
+ down_n4 down_n3 down_n2 down_n1 up_n8 up_n7 up_n6 up_n5 up_n4 up_n3 up_n2 up_n1 lsb_p lsb_n
+ trimp6 trimp5 trimp4 trimp3 trimp2 trimp1 trimp0 trimn6 trimn5 trimn4 trimn3 trimn2 trimn1
+ trimn0 data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid cal_done cal_error
+ trim_code7 trim_code6 trim_code5 trim_code4 trim_code3 trim_code2 trim_code1 trim_code0 vdd vss
+ clk_d rst_n_d decision_d recal_d trim_load_d trim_in7_d trim_in6_d trim_in5_d trim_in4_d
+ trim_in3_d trim_in2_d trim_in1_d trim_in0_d status31 status30 status29 status28 status27
+ status26 status25 status24 status23 status22 status21 status20 status19 status18 status17
+ status16 status15 status14 status13 status12 status11 status10 status9 status8 status7 status6
+ status5 status4 status3 status2 status1 status0 dac31 dac30 dac29 dac28 dac27 dac26 dac25 dac24
+ dac23 dac22 dac21 dac20 dac19 dac18 dac17 dac16 dac15 dac14 dac13 dac12 dac11 dac10 dac9 dac8
+ dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 readout7 readout6 readout5 readout4 readout3 readout2
+ readout1 readout0 sar_logic_bridges
awalk [
+ clk_d rst_n_d decision_d recal_d trim_load_d trim_in7_d trim_in6_d trim_in5_d trim_in4_d
+ trim_in3_d trim_in2_d trim_in1_d trim_in0_d
+ ] [
+ readout7 readout6 readout5 readout4 readout3 readout2 readout1 readout0 status31 status30
+ status29 status28 status27 status26 status25 status24 status23 status22 status21 status20
+ status19 status18 status17 status16 status15 status14 status13 status12 status11 status10
+ status9 status8 status7 status6 status5 status4 status3 status2 status1 status0 dac31 dac30
+ dac29 dac28 dac27 dac26 dac25 dac24 dac23 dac22 dac21 dac20 dac19 dac18 dac17 dac16 dac15 dac14
+ dac13 dac12 dac11 dac10 dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ ] null walking_one_library
.model walking_one_library d_cosim simulation="$ROOT/build/walking_one_cosim.so" delay=0.6n

* a minimum-size first stage on every output
xload_sample load_sample sample vdd vss sg13g2_inv_1
xload_cm_short load_cm_short cm_short vdd vss sg13g2_inv_1
xload_comp_en load_comp_en comp_en vdd vss sg13g2_inv_1
xload_down_p8 load_down_p8 down_p8 vdd vss sg13g2_inv_1
xload_down_p7 load_down_p7 down_p7 vdd vss sg13g2_inv_1
xload_down_p6 load_down_p6 down_p6 vdd vss sg13g2_inv_1
xload_down_p5 load_down_p5 down_p5 vdd vss sg13g2_inv_1
xload_down_p4 load_down_p4 down_p4 vdd vss sg13g2_inv_1
xload_down_p3 load_down_p3 down_p3 vdd vss sg13g2_inv_1
xload_down_p2 load_down_p2 down_p2 vdd vss sg13g2_inv_1
xload_down_p1 load_down_p1 down_p1 vdd vss sg13g2_inv_1
xload_up_p8 load_up_p8 up_p8 vdd vss sg13g2_inv_1
xload_up_p7 load_up_p7 up_p7 vdd vss sg13g2_inv_1
xload_up_p6 load_up_p6 up_p6 vdd vss sg13g2_inv_1
xload_up_p5 load_up_p5 up_p5 vdd vss sg13g2_inv_1
xload_up_p4 load_up_p4 up_p4 vdd vss sg13g2_inv_1
xload_up_p3 load_up_p3 up_p3 vdd vss sg13g2_inv_1
xload_up_p2 load_up_p2 up_p2 vdd vss sg13g2_inv_1
xload_up_p1 load_up_p1 up_p1 vdd vss sg13g2_inv_1
xload_down_n8 load_down_n8 down_n8 vdd vss sg13g2_inv_1
xload_down_n7 load_down_n7 down_n7 vdd vss sg13g2_inv_1
xload_down_n6 load_down_n6 down_n6 vdd vss sg13g2_inv_1
xload_down_n5 load_down_n5 down_n5 vdd vss sg13g2_inv_1
xload_down_n4 load_down_n4 down_n4 vdd vss sg13g2_inv_1
xload_down_n3 load_down_n3 down_n3 vdd vss sg13g2_inv_1
xload_down_n2 load_down_n2 down_n2 vdd vss sg13g2_inv_1
xload_down_n1 load_down_n1 down_n1 vdd vss sg13g2_inv_1
xload_up_n8 load_up_n8 up_n8 vdd vss sg13g2_inv_1
xload_up_n7 load_up_n7 up_n7 vdd vss sg13g2_inv_1
xload_up_n6 load_up_n6 up_n6 vdd vss sg13g2_inv_1
xload_up_n5 load_up_n5 up_n5 vdd vss sg13g2_inv_1
xload_up_n4 load_up_n4 up_n4 vdd vss sg13g2_inv_1
xload_up_n3 load_up_n3 up_n3 vdd vss sg13g2_inv_1
xload_up_n2 load_up_n2 up_n2 vdd vss sg13g2_inv_1
xload_up_n1 load_up_n1 up_n1 vdd vss sg13g2_inv_1
xload_lsb_p load_lsb_p lsb_p vdd vss sg13g2_inv_1
xload_lsb_n load_lsb_n lsb_n vdd vss sg13g2_inv_1
xload_trimp6 load_trimp6 trimp6 vdd vss sg13g2_inv_1
xload_trimp5 load_trimp5 trimp5 vdd vss sg13g2_inv_1
xload_trimp4 load_trimp4 trimp4 vdd vss sg13g2_inv_1
xload_trimp3 load_trimp3 trimp3 vdd vss sg13g2_inv_1
xload_trimp2 load_trimp2 trimp2 vdd vss sg13g2_inv_1
xload_trimp1 load_trimp1 trimp1 vdd vss sg13g2_inv_1
xload_trimp0 load_trimp0 trimp0 vdd vss sg13g2_inv_1
xload_trimn6 load_trimn6 trimn6 vdd vss sg13g2_inv_1
xload_trimn5 load_trimn5 trimn5 vdd vss sg13g2_inv_1
xload_trimn4 load_trimn4 trimn4 vdd vss sg13g2_inv_1
xload_trimn3 load_trimn3 trimn3 vdd vss sg13g2_inv_1
xload_trimn2 load_trimn2 trimn2 vdd vss sg13g2_inv_1
xload_trimn1 load_trimn1 trimn1 vdd vss sg13g2_inv_1
xload_trimn0 load_trimn0 trimn0 vdd vss sg13g2_inv_1
xload_data9 load_data9 data9 vdd vss sg13g2_inv_1
xload_data8 load_data8 data8 vdd vss sg13g2_inv_1
xload_data7 load_data7 data7 vdd vss sg13g2_inv_1
xload_data6 load_data6 data6 vdd vss sg13g2_inv_1
xload_data5 load_data5 data5 vdd vss sg13g2_inv_1
xload_data4 load_data4 data4 vdd vss sg13g2_inv_1
xload_data3 load_data3 data3 vdd vss sg13g2_inv_1
xload_data2 load_data2 data2 vdd vss sg13g2_inv_1
xload_data1 load_data1 data1 vdd vss sg13g2_inv_1
xload_data0 load_data0 data0 vdd vss sg13g2_inv_1
xload_valid load_valid valid vdd vss sg13g2_inv_1
xload_cal_done load_cal_done cal_done vdd vss sg13g2_inv_1
xload_cal_error load_cal_error cal_error vdd vss sg13g2_inv_1
xload_trim_code7 load_trim_code7 trim_code7 vdd vss sg13g2_inv_1
xload_trim_code6 load_trim_code6 trim_code6 vdd vss sg13g2_inv_1
xload_trim_code5 load_trim_code5 trim_code5 vdd vss sg13g2_inv_1
xload_trim_code4 load_trim_code4 trim_code4 vdd vss sg13g2_inv_1
xload_trim_code3 load_trim_code3 trim_code3 vdd vss sg13g2_inv_1
xload_trim_code2 load_trim_code2 trim_code2 vdd vss sg13g2_inv_1
xload_trim_code1 load_trim_code1 trim_code1 vdd vss sg13g2_inv_1
xload_trim_code0 load_trim_code0 trim_code0 vdd vss sg13g2_inv_1

.control
save vdd
save sample cm_short comp_en lsb_p lsb_n trimp6 trimp5 trimp4 trimp3 trimp2 trimp1 trimp0 trimn6
+ trimn5 trimn4 trimn3 trimn2 trimn1 trimn0 data9 data8 data7 data6 data5 data4 data3 data2 data1
+ data0 valid cal_done cal_error down_p8 down_p7 down_p6 down_p5 down_p4 down_p3 down_p2 down_p1
+ up_p8 up_p7 up_p6 up_p5 up_p4 up_p3 up_p2 up_p1 down_n8 down_n7 down_n6 down_n5 down_n4 down_n3
+ down_n2 down_n1 up_n8 up_n7 up_n6 up_n5 up_n4 up_n3 up_n2 up_n1 trim_code7 trim_code6
+ trim_code5 trim_code4 trim_code3 trim_code2 trim_code1 trim_code0
tran 50p 720n 0 500p
linearize

* Step k of the walk holds bit k high from the falling edge of cycle k to the next one.
* Each step is looked at 1.2 ns and 8.0 ns after its falling edge, with step -1 before
* the walk and step 72 after it, when every output must be low.
let period = 8.3333e-9
let grid = 50e-12
let errors = 0
let checked = 0
let missed = 0
let step = -1
let last = length(time) - 1
while step < 73
  foreach delay 1.2e-9 8.0e-9
    let index = floor((100e-9 + (step + 0.5) * period + $delay) / grid + 0.5)
    let supply = -1
    let supply = vdd[index]
    let position = 0
    foreach node sample cm_short comp_en lsb_p lsb_n trimp6 trimp5 trimp4 trimp3 trimp2 trimp1
+ trimp0 trimn6 trimn5 trimn4 trimn3 trimn2 trimn1 trimn0 data9 data8 data7 data6 data5 data4
+ data3 data2 data1 data0 valid cal_done cal_error down_p8 down_p7 down_p6 down_p5 down_p4
+ down_p3 down_p2 down_p1 up_p8 up_p7 up_p6 up_p5 up_p4 up_p3 up_p2 up_p1 down_n8 down_n7 down_n6
+ down_n5 down_n4 down_n3 down_n2 down_n1 up_n8 up_n7 up_n6 up_n5 up_n4 up_n3 up_n2 up_n1
+ trim_code7 trim_code6 trim_code5 trim_code4 trim_code3 trim_code2 trim_code1 trim_code0
      let level = -1
      let level = v($node)[index]
      if level < -0.5 | supply < 0.9 | index > last
        let missed = missed + 1
      else
        let checked = checked + 1
        if position = step
          if level < 0.9 * supply
            let errors = errors + 1
            echo step $&step: $node is $&level V, expected high
          end
        else
          if level > 0.1 * supply
            let errors = errors + 1
            echo step $&step: $node is $&level V, expected low
          end
        end
      end
      let position = position + 1
    end
  end
  let step = step + 1
end

* a check that could not be made fails the run
if missed > 0 | checked <> 10656
  echo error: $&missed walking-one checks could not be made
  quit 1
end
echo walk_errors = $&errors
.endc

.end
