* dac_settling: DAC update settling, top-plate gain and cm_short resistance

* supply and references ramp together from zero
* References have 10 ohm of output impedance, a typical on-chip buffer with decoupling.
vdd_source vdd 0 pwl(0 0 20n {vdd})
vrefp_source vrefp_ideal 0 pwl(0 0 20n {vrefp})
vrefn_source vrefn_ideal 0 pwl(0 0 20n {vrefn})
vcm_source vcm_ideal 0 pwl(0 0 20n {vcm})
rrefp vrefp_ideal vrefp 10
rrefn vrefn_ideal vrefn 10
* vcm reaches each side through its own ammeter, to read the top-plate short's current
vsense_p vcm_ideal vcm_sense_p 0
vsense_n vcm_ideal vcm_sense_n 0
rcm_p vcm_sense_p vcm_p 10
rcm_n vcm_sense_n vcm_n 10

* controls: bench pulses with 100 ps edges through 100 ohm and a kit buffer
* Clock falling edges are at 30 ns + n * 8.333 ns and every control moves 1.0 ns later, the d_cosim output delay.
* Cycles 1 to 5 step pair 8 with cm_short high to read the short's resistance, cm_short
* falls in cycle 11, and pairs 8, 7 and 6 step in cycles 12, 13 and 14.
vcm_short_source cm_short_source 0 pwl(0 0 20n {vdd} 122.6667n {vdd} 122.7667n 0)
vstep8_source step8_source 0 pwl(0 0 39.3333n 0 39.4333n {vdd} 72.6667n {vdd} 72.7667n 0
+ 131.0n 0 131.1n {vdd})
vstep7_source step7_source 0 pwl(0 0 139.3333n 0 139.4333n {vdd})
vstep6_source step6_source 0 pwl(0 0 147.6667n 0 147.7667n {vdd})
vsample_source sample_source 0 0
rcm_short cm_short_source cm_short_in 100
rstep8 step8_source step8_in 100
rstep7 step7_source step7_in 100
rstep6 step6_source step6_in 100
rsample sample_source sample_in 100
xbuffer_cm_short cm_short cm_short_in vdd 0 sg13g2_buf_1
xbuffer_step8 step8 step8_in vdd 0 sg13g2_buf_1
xbuffer_step7 step7 step7_in vdd 0 sg13g2_buf_1
xbuffer_step6 step6 step6_in vdd 0 sg13g2_buf_1
xbuffer_sample sample sample_in vdd 0 sg13g2_buf_1

* DAC pair, P side steps down and N side steps up
xdac_p top_p step8 step7 step6 0 0 0 0 0 0 0 0 0 0 0 0 0 0 cm_short vrefp vrefn vcm_p vdd 0 cap_dac
xdac_n top_n 0 0 0 0 0 0 0 0 step8 step7 step6 0 0 0 0 0 0 cm_short vrefp vrefn vcm_n vdd 0 cap_dac

* top-plate loads: sampling switches in hold and the comparator's input
vin_source vin_ideal 0 pwl(0 0 20n {vcm})
rin_p vin_ideal vin_p 100
rin_n vin_ideal vin_n 100
xswitch_p vin_p top_p sample vdd 0 bootstrap_switch
xswitch_n vin_n top_n sample vdd 0 bootstrap_switch
* comparator input, in reset, trim arrays at code 127 (bit 6 set on each side)
xcmp top_p top_n 0 outp outn platep6 platep5 platep4 platep3 platep2 platep1 platep0
+ platen6 platen5 platen4 platen3 platen2 platen1 platen0 vdd 0 comparator_core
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

.control
save v(top_p) v(top_n) v(vcm_p) v(vcm_n) i(vsense_p) i(vsense_n) v(vrefp_ideal) v(vrefn_ideal)
* Without a limit of its own the step is held to tstep (10 ps). At 20 ps the run takes
* about half the time and settle_tau_ns moves by 1%, at 50 ps by 3%.
tran 10p 155.6n 0 20p

* a measure that fails leaves its marker, and the run stops
foreach name span rest_p rest_n dip_p peak_n cross_p current_p drop_at_p cross_n current_n drop_at_n held edge8 final8 edge7 final7 edge6 final6 tail_far tail_near last8 last7 last6
  let $name = 1e30
end

let span_wave = v(vrefp_ideal) - v(vrefn_ideal)
let difference = v(top_p) - v(top_n)
let drop_p = v(vcm_p) - v(top_p)
let drop_n = v(vcm_n) - v(top_n)

* reference span and LSB
meas tran span find span_wave at=155n
let lsb = span / 512

* short's resistance while it pulls the top plates back after pair 8 steps, read at 60%,
* 35% and 10% of the first excursion; at ss, -40 C the 35% point is near 70 mV below vcm,
* where the devices are weakest
meas tran rest_p find v(top_p) at=38.9n
meas tran rest_n find v(top_n) at=38.9n
meas tran dip_p min v(top_p) from=39.3333n to=70n
meas tran peak_n max v(top_n) from=39.3333n to=70n
let level_p = vector(3)
let level_n = vector(3)
let level_p[0] = rest_p - 0.6 * (rest_p - dip_p)
let level_p[1] = rest_p - 0.35 * (rest_p - dip_p)
let level_p[2] = rest_p - 0.1 * (rest_p - dip_p)
let level_n[0] = rest_n + 0.6 * (peak_n - rest_n)
let level_n[1] = rest_n + 0.35 * (peak_n - rest_n)
let level_n[2] = rest_n + 0.1 * (peak_n - rest_n)
let resistance = vector(6)
let index = 0
while index < 3
  let level = level_p[index]
  meas tran cross_p when v(top_p)=$&level rise=1 td=39.3333n
  meas tran current_p find i(vsense_p) at=$&cross_p
  meas tran drop_at_p find drop_p at=$&cross_p
  let level = level_n[index]
  meas tran cross_n when v(top_n)=$&level fall=1 td=39.3333n
  meas tran current_n find i(vsense_n) at=$&cross_n
  meas tran drop_at_n find drop_n at=$&cross_n
  foreach name cross_p current_p drop_at_p cross_n current_n drop_at_n
    if $name > 1e29
      echo "error: measure $name failed at level $&index"
      quit 1
    end
  end
  let resistance[index] = drop_at_p / current_p
  let resistance[index + 3] = drop_at_n / current_n
  foreach name cross_p current_p drop_at_p cross_n current_n drop_at_n
    let $name = 1e30
  end
  let index = index + 1
end

* differential top plate before each step, at the next rising edge and before the next step
meas tran held find difference at=130.5n
meas tran edge8 find difference at=134.1667n
meas tran final8 find difference at=139.2333n
meas tran edge7 find difference at=142.5n
meas tran final7 find difference at=147.5667n
meas tran edge6 find difference at=150.8333n
meas tran final6 find difference at=155.5n

* last time each step is more than 1/4 LSB from its final value
let error8 = abs(difference - final8) / lsb
let error7 = abs(difference - final7) / lsb
let error6 = abs(difference - final6) / lsb
meas tran last8 when error8=0.25 cross=last from=131.0n to=139.2n
meas tran last7 when error7=0.25 cross=last from=139.3333n to=147.5n
meas tran last6 when error6=0.25 cross=last from=147.6667n to=155.4n

* pair 8 time constant, from 1% to 0.1% of its step
let tail_far_level = final8 + 0.01 * (held - final8)
let tail_near_level = final8 + 0.001 * (held - final8)
meas tran tail_far when difference=$&tail_far_level fall=1 td=131.0n
meas tran tail_near when difference=$&tail_near_level fall=1 td=131.0n

foreach name span rest_p rest_n dip_p peak_n held edge8 final8 edge7 final7 edge6 final6 tail_far tail_near last8 last7 last6
  if $name > 1e29
    echo "error: measure $name failed"
    quit 1
  end
end

let settle8_lsb = abs(edge8 - final8) / lsb
let settle7_lsb = abs(edge7 - final7) / lsb
let settle6_lsb = abs(edge6 - final6) / lsb
let time = vector(3)
let time[0] = (last8 - 131.0n) * 1e9
let time[1] = (last7 - 139.3333n) * 1e9
let time[2] = (last6 - 147.6667n) * 1e9
let settle_ns = vecmax(time)
let settle = vector(3)
let settle[0] = settle8_lsb
let settle[1] = settle7_lsb
let settle[2] = settle6_lsb
let settle_lsb = vecmax(settle)
let settle_tau_ns = (tail_near - tail_far) / ln(10) * 1e9
let dac_gain = (held - final8) / (span / 2)
let cm_short_ohm = vecmax(resistance)
* the differential top plate around each step, for the model's own gain and settling
echo "span_v = $&span"
echo "held_v = $&held"
echo "edge8_v = $&edge8"
echo "final8_v = $&final8"
echo "edge7_v = $&edge7"
echo "final7_v = $&final7"
echo "edge6_v = $&edge6"
echo "final6_v = $&final6"
echo "settle8_lsb = $&settle8_lsb"
echo "settle7_lsb = $&settle7_lsb"
echo "settle6_lsb = $&settle6_lsb"
echo "settle_lsb = $&settle_lsb"
echo "settle_ns = $&settle_ns"
echo "settle_tau_ns = $&settle_tau_ns"
echo "dac_gain = $&dac_gain"
echo "cm_short_ohm = $&cm_short_ohm"
.endc
