* tracking: sampling switch tracking error, sample instant, hold droop and power

* supply and references ramp together from zero, references through 10 ohm
vdd_source vdd_bench 0 pwl(0 0 20n {vdd})
vrefp_source vrefp_ideal 0 pwl(0 0 20n {vrefp})
vrefn_source vrefn_ideal 0 pwl(0 0 20n {vrefn})
vcm_source vcm_ideal 0 pwl(0 0 20n {vcm})
rrefp vrefp_ideal vrefp 10
rrefn vrefn_ideal vrefn 10
rcm vcm_ideal vcm 10
* the switches take their supply through an ammeter, for their power
vsense vdd_bench vdd_switch 0

* sample: 16.667 ns high every 100 ns from 30 ns, through 100 ohm and a kit buffer. The middle
* of each falling edge (46.717 ns, 146.717 ns, ...) is the nominal sample instant.
vsample_source sample_source 0 pwl(0 0
+ 30n 0 30.1n {vdd} 46.667n {vdd} 46.767n 0
+ 130n 0 130.1n {vdd} 146.667n {vdd} 146.767n 0
+ 230n 0 230.1n {vdd} 246.667n {vdd} 246.767n 0
+ 330n 0 330.1n {vdd} 346.667n {vdd} 346.767n 0
+ 430n 0 430.1n {vdd} 446.667n {vdd} 446.767n 0
+ 530n 0 530.1n {vdd} 546.667n {vdd} 546.767n 0
+ 630n 0 630.1n {vdd} 646.667n {vdd} 646.767n 0)
rsample sample_source sample_in 100
xbuffer_sample sample sample_in vdd_bench 0 sg13g2_buf_1

* input: both sides at vcm, then full scale (1.0 and 0.2 V) while held, then 0.4 and 0.8 V, then
* both at vcm, each change 5 ns into a hold so that the held value sees the input swing. The
* three tracking windows end at the five levels of the model's tracking table. The last three
* windows repeat those levels on ramps of 11 mV/ns (the steepest slope of a -1 dBFS sine at
* 4.9 MHz), rising on the P side and falling on the N side, which pass the level at the
* nominal instant and stop 2 ns later.
.param slope = 11e6
vinp_source inp_ideal 0 pwl(0 0 20n {vcm} 80n {vcm} 80.1n {vrefp}
+ 151.667n {vrefp} 151.767n {(vrefn+vcm)/2} 251.667n {(vrefn+vcm)/2} 251.767n {vcm}
+ 429.617n {vcm} 429.717n {vrefp-slope*17e-9} 448.717n {vrefp+slope*2e-9}
+ 529.617n {vrefp+slope*2e-9} 529.717n {(vrefn+vcm)/2-slope*17e-9} 548.717n {(vrefn+vcm)/2+slope*2e-9}
+ 629.617n {(vrefn+vcm)/2+slope*2e-9} 629.717n {vcm-slope*17e-9} 648.717n {vcm+slope*2e-9})
vinn_source inn_ideal 0 pwl(0 0 20n {vcm} 80n {vcm} 80.1n {vrefn}
+ 151.667n {vrefn} 151.767n {(vrefp+vcm)/2} 251.667n {(vrefp+vcm)/2} 251.767n {vcm}
+ 429.617n {vcm} 429.717n {vrefn+slope*17e-9} 448.717n {vrefn-slope*2e-9}
+ 529.617n {vrefn-slope*2e-9} 529.717n {(vrefp+vcm)/2+slope*17e-9} 548.717n {(vrefp+vcm)/2-slope*2e-9}
+ 629.617n {(vrefp+vcm)/2-slope*2e-9} 629.717n {vcm+slope*17e-9} 648.717n {vcm-slope*2e-9})
rinp inp_ideal inp 100
rinn inn_ideal inn 100

* switches
xswitch_p inp top_p sample vdd_switch 0 bootstrap_switch
xswitch_n inn top_n sample vdd_switch 0 bootstrap_switch

* loads: DACs in their start state and the comparator
xdac_p top_p 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vrefp vrefn vcm vdd_bench 0 cap_dac
xdac_n top_n 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vrefp vrefn vcm vdd_bench 0 cap_dac
* comparator input, in reset, trim arrays at code 127 (bit 6 set on each side)
xcmp top_p top_n 0 outp outn platep6 platep5 platep4 platep3 platep2 platep1 platep0
+ platen6 platen5 platen4 platen3 platen2 platen1 platen0 vdd_bench 0 comparator_core
vplatep6 platep6 0 0
vplatep5 platep5 0 {vdd}
vplatep4 platep4 0 {vdd}
vplatep3 platep3 0 {vdd}
vplatep2 platep2 0 {vdd}
vplatep1 platep1 0 {vdd}
vplatep0 platep0 0 {vdd}
vplaten6 platen6 0 0
vplaten5 platen5 0 {vdd}
vplaten4 platen4 0 {vdd}
vplaten3 platen3 0 {vdd}
vplaten2 platen2 0 {vdd}
vplaten1 platen1 0 {vdd}
vplaten0 platen0 0 {vdd}

* Short steps where the time constants are taken, from the opening of each step window until
* the step has settled: a 1 GHz sine on a spare RC, switched on there, holds the step to about
* 30 ps through its truncation error. The rest runs on steps of up to 2 ns. Against 0.5 ns steps
* and short steps around every instant too, the time constants moved by under 0.03 %, the
* instants by under 1 ps and the switches' power by 0.8 %, in 72 % of the time.
vdense_window dense_window 0 pwl(0 0
+ 129.5n 0 129.6n 1 136n 1 136.1n 0
+ 229.5n 0 229.6n 1 236n 1 236.1n 0
+ 329.5n 0 329.6n 1 336n 1 336.1n 0)
bdense dense 0 v = v(dense_window) * sin(6.2832e9 * time)
rdense dense dense_load 1
cdense dense_load 0 1p

.control
save v(top_p) v(top_n) v(inp_ideal) v(inn_ideal) v(vrefp_ideal) v(vrefn_ideal) i(vsense) v(vdd_bench)
tran 2n 650n

let span_wave = v(vrefp_ideal) - v(vrefn_ideal)
let error = (v(top_p) - v(top_n)) - (v(inp_ideal) - v(inn_ideal))
let held = v(top_p) - v(top_n)
let supply = i(vsense) * v(vdd_bench)

* a measure that fails leaves its marker, and the run stops
set measured = ( span start_p start_n level_p1 level_n1 level_p2 level_n2 level_p3 level_n3 error1 error2 error3 open start_hold end_hold energy )
set measured = ( $measured still_p1 still_n1 still_p2 still_n2 still_p3 still_n3 )
set measured = ( $measured ramp_p1 ramp_n1 ramp_p2 ramp_n2 ramp_p3 ramp_n3 )
set measured = ( $measured through_p1 through_n1 through_p2 through_n2 through_p3 through_n3 past_p past_n )
foreach name $measured
  let $name = 1e30
end

meas tran span find span_wave at=345n
let lsb = span / 512

* input before each window and at its end
meas tran start_p find v(inp_ideal) at=70n
meas tran start_n find v(inn_ideal) at=70n
meas tran level_p1 find v(inp_ideal) at=145n
meas tran level_n1 find v(inn_ideal) at=145n
meas tran level_p2 find v(inp_ideal) at=245n
meas tran level_n2 find v(inn_ideal) at=245n
meas tran level_p3 find v(inp_ideal) at=345n
meas tran level_n3 find v(inn_ideal) at=345n

* error at the end of each tracking window
meas tran error1 find error at=146.667n
meas tran error2 find error at=246.667n
meas tran error3 find error at=346.667n

* pedestal of the switch opening, then droop over the hold with the input swinging
meas tran open find held at=146.667n
meas tran start_hold find held at=148.667n
meas tran end_hold find held at=229.9n

* switch supply energy over one frame
meas tran energy integ supply from=130n to=230n

* top plates 2 ns after the nominal instant, on the steady levels and on the ramps
meas tran still_p1 find v(top_p) at=148.717n
meas tran still_n1 find v(top_n) at=148.717n
meas tran still_p2 find v(top_p) at=248.717n
meas tran still_n2 find v(top_n) at=248.717n
meas tran still_p3 find v(top_p) at=348.717n
meas tran still_n3 find v(top_n) at=348.717n
meas tran ramp_p1 find v(top_p) at=448.717n
meas tran ramp_n1 find v(top_n) at=448.717n
meas tran ramp_p2 find v(top_p) at=548.717n
meas tran ramp_n2 find v(top_n) at=548.717n
meas tran ramp_p3 find v(top_p) at=648.717n
meas tran ramp_n3 find v(top_n) at=648.717n
meas tran through_p1 find v(inp_ideal) at=446.717n
meas tran through_n1 find v(inn_ideal) at=446.717n
meas tran through_p2 find v(inp_ideal) at=546.717n
meas tran through_n2 find v(inn_ideal) at=546.717n
meas tran through_p3 find v(inp_ideal) at=646.717n
meas tran through_n3 find v(inn_ideal) at=646.717n
meas tran past_p find v(inp_ideal) at=448.717n
meas tran past_n find v(inn_ideal) at=448.717n

foreach name $measured
  if $name > 1e29
    echo "error: measure $name failed"
    quit 1
  end
end

* time constant of each side in each window, from 10% to 1% of its step
let before_p = vector(3)
let before_n = vector(3)
let after_p = vector(3)
let after_n = vector(3)
let before_p[0] = start_p
let before_n[0] = start_n
let before_p[1] = level_p1
let before_n[1] = level_n1
let before_p[2] = level_p2
let before_n[2] = level_n2
let after_p[0] = level_p1
let after_n[0] = level_n1
let after_p[1] = level_p2
let after_n[1] = level_n2
let after_p[2] = level_p3
let after_n[2] = level_n3
let tau_p = vector(3)
let tau_n = vector(3)
let window = 0
while window < 3
  let opens = 130n + window * 100n
  let far = after_p[window] + 0.1 * (before_p[window] - after_p[window])
  let near = after_p[window] + 0.01 * (before_p[window] - after_p[window])
  let t_far = 1e30
  let t_near = 1e30
  if after_p[window] > before_p[window]
    meas tran t_far when v(top_p)=$&far rise=1 td=$&opens
    meas tran t_near when v(top_p)=$&near rise=1 td=$&opens
  else
    meas tran t_far when v(top_p)=$&far fall=1 td=$&opens
    meas tran t_near when v(top_p)=$&near fall=1 td=$&opens
  end
  if t_far > 1e29 | t_near > 1e29
    echo "error: the P side did not settle in window $&window"
    quit 1
  end
  let tau_p[window] = (t_near - t_far) / ln(10) * 1e9
  let far = after_n[window] + 0.1 * (before_n[window] - after_n[window])
  let near = after_n[window] + 0.01 * (before_n[window] - after_n[window])
  let t_far = 1e30
  let t_near = 1e30
  if after_n[window] > before_n[window]
    meas tran t_far when v(top_n)=$&far rise=1 td=$&opens
    meas tran t_near when v(top_n)=$&near rise=1 td=$&opens
  else
    meas tran t_far when v(top_n)=$&far fall=1 td=$&opens
    meas tran t_near when v(top_n)=$&near fall=1 td=$&opens
  end
  if t_far > 1e29 | t_near > 1e29
    echo "error: the N side did not settle in window $&window"
    quit 1
  end
  let tau_n[window] = (t_near - t_far) / ln(10) * 1e9
  let window = window + 1
end

* the model's table: the time constant at each level, both sides at vcm in the last window
let tau_level = vector(5)
let tau_level[0] = tau_n[0]
let tau_level[1] = tau_p[1]
let tau_level[2] = (tau_p[2] + tau_n[2]) / 2
let tau_level[3] = tau_n[1]
let tau_level[4] = tau_p[0]
echo "level0_v = $&level_n1"
echo "level1_v = $&level_p2"
echo "level2_v = $&level_p3"
echo "level3_v = $&level_n2"
echo "level4_v = $&level_p1"
let value = tau_level[0]
echo "tau_level0_ns = $&value"
let value = tau_level[1]
echo "tau_level1_ns = $&value"
let value = tau_level[2]
echo "tau_level2_ns = $&value"
let value = tau_level[3]
echo "tau_level3_ns = $&value"
let value = tau_level[4]
echo "tau_level4_ns = $&value"

* pedestal at each level, the top plate 2 ns after the instant less the input
let pedestal_level = vector(5)
let pedestal_level[0] = (still_n1 - level_n1) * 1e3
let pedestal_level[1] = (still_p2 - level_p2) * 1e3
let pedestal_level[2] = (still_p3 - level_p3 + still_n3 - level_n3) / 2 * 1e3
let pedestal_level[3] = (still_n2 - level_n2) * 1e3
let pedestal_level[4] = (still_p1 - level_p1) * 1e3
let value = pedestal_level[0]
echo "pedestal_level0_mv = $&value"
let value = pedestal_level[1]
echo "pedestal_level1_mv = $&value"
let value = pedestal_level[2]
echo "pedestal_level2_mv = $&value"
let value = pedestal_level[3]
echo "pedestal_level3_mv = $&value"
let value = pedestal_level[4]
echo "pedestal_level4_mv = $&value"

* Sample instant after the nominal one at each level. On a ramp of slope s the held value lies
* s (delay - tau) from the level at the nominal instant, and the steady window at the same level
* gives the pedestal, which drops out of the difference.
let slope_p = (past_p - through_p1) / 2n
let slope_n = (past_n - through_n1) / 2n
let delay_p = vector(3)
let delay_n = vector(3)
let delay_p[0] = ((ramp_p1 - through_p1) - (still_p1 - level_p1)) / slope_p + tau_p[0] * 1n
let delay_n[0] = ((ramp_n1 - through_n1) - (still_n1 - level_n1)) / slope_n + tau_n[0] * 1n
let delay_p[1] = ((ramp_p2 - through_p2) - (still_p2 - level_p2)) / slope_p + tau_p[1] * 1n
let delay_n[1] = ((ramp_n2 - through_n2) - (still_n2 - level_n2)) / slope_n + tau_n[1] * 1n
let delay_p[2] = ((ramp_p3 - through_p3) - (still_p3 - level_p3)) / slope_p + tau_p[2] * 1n
let delay_n[2] = ((ramp_n3 - through_n3) - (still_n3 - level_n3)) / slope_n + tau_n[2] * 1n
let instant_level = vector(5)
let instant_level[0] = delay_n[0] * 1e12
let instant_level[1] = delay_p[1] * 1e12
let instant_level[2] = (delay_p[2] + delay_n[2]) / 2 * 1e12
let instant_level[3] = delay_n[1] * 1e12
let instant_level[4] = delay_p[0] * 1e12
let value = instant_level[0]
echo "instant_level0_ps = $&value"
let value = instant_level[1]
echo "instant_level1_ps = $&value"
let value = instant_level[2]
echo "instant_level2_ps = $&value"
let value = instant_level[3]
echo "instant_level3_ps = $&value"
let value = instant_level[4]
echo "instant_level4_ps = $&value"
let instant_spread_ps = vecmax(instant_level) - vecmin(instant_level)
echo "instant_spread_ps = $&instant_spread_ps"

* share of the differential input move in the first hold that reaches the held value
let feedthrough = (end_hold - start_hold) / ((level_p2 - level_n2) - (level_p1 - level_n1))
echo "feedthrough = $&feedthrough"

let track = vector(3)
let track[0] = abs(error1) / lsb
let track[1] = abs(error2) / lsb
let track[2] = abs(error3) / lsb
let track_lsb = vecmax(track)
let track_tau_ns = max(vecmax(tau_p), vecmax(tau_n))
let pedestal_lsb = abs(start_hold - open) / lsb
let droop_lsb = abs(end_hold - start_hold) / lsb
let bootstrap_uw = energy / 100n * 1e6
echo "track_lsb = $&track_lsb"
echo "track_tau_ns = $&track_tau_ns"
echo "pedestal_lsb = $&pedestal_lsb"
echo "droop_lsb = $&droop_lsb"
echo "bootstrap_uw = $&bootstrap_uw"
.endc
