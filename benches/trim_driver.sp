* trim_driver: bit 6 plate settling after its trim bit changes, with the comparator core clocked

* code 127 (trimp and trimn both 1000000) but for trimp6, which the bench moves
xtrim trimp6 low low low low low low high low low low low low low
+ platep6 platep5 platep4 platep3 platep2 platep1 platep0
+ platen6 platen5 platen4 platen3 platen2 platen1 platen0 vdd 0 trim_driver
xtiehigh high vdd 0 sg13g2_tiehi
xtielow low vdd 0 sg13g2_tielo

* load: the comparator core, its inputs at vcm through DAC-sized sources
xcmp inp inn clk outp outn platep6 platep5 platep4 platep3 platep2 platep1 platep0
+ platen6 platen5 platen4 platen3 platen2 platen1 platen0 vdd 0 comparator_core
vinp inp_source 0 {vcm}
vinn inn_source 0 {vcm}
rinp inp_source inp 100
rinn inn_source inn 100
xdacp inp 0 cap_cmim w=47.6u l=47.6u
xdacn inn 0 cap_cmim w=47.6u l=47.6u

vsupply vdd 0 pwl(0 0 1n {vdd})

* 120 MHz clock through a kit buffer, first rising edge at 2 ns
vclock clock_source 0 pulse(0 {vdd} 1.95n 100p 100p 4.0667n 8.3333n)
rclock clock_source clock_in 100
xclock clk clock_in vdd 0 sg13g2_buf_4

* trimp6 changes on falling clock edges as the logic's outputs do, low at 14.5 ns (plate up) and
* high again at 31.17 ns (plate down). The comparator fires 4.17 ns after each change.
vbit bit_source 0 pwl(0 0 1n {vdd} 14.45n {vdd} 14.55n 0 31.117n 0 31.217n {vdd})
rbit bit_source bit_in 100
xbit trimp6 bit_in vdd 0 sg13g2_buf_1

.control
save v(trimp6) v(platep6) v(vdd)
tran 10p 48n 0 20p

* a measure that fails leaves its marker, and the run stops
foreach name supply bit_low bit_high plate_up plate_down gap_up_end gap_down_end ripple_up ripple_down
  let $name = 1e30
end

meas tran supply find v(vdd) at=10n
let half = supply / 2
let band = 0.01 * supply

* bit 6 edges at the driver's input
meas tran bit_low when v(trimp6)=$&half fall=1 td=14n
meas tran bit_high when v(trimp6)=$&half rise=1 td=30n

* Each window holds one plate edge. The gap to the rail is zero outside its window, so the
* last crossing of the band is where the plate stays within 1% of the rail.
let window_up = (time gt 14.4n) * (time lt 31n)
let window_down = (time gt 31.1n) * (time lt 47.9n)
let gap_up = window_up * (supply - v(platep6))
let gap_down = window_down * v(platep6)
meas tran plate_up when gap_up=$&band cross=last
meas tran plate_down when gap_down=$&band cross=last

* the plate held at the end of each window, and its ripple over the last two cycles
meas tran gap_up_end find gap_up at=30.9n
meas tran gap_down_end find gap_down at=47.8n
let ripple_up_wave = abs(gap_up)
let ripple_down_wave = abs(gap_down)
meas tran ripple_down max ripple_down_wave from=39n to=47.8n
meas tran ripple_up max ripple_up_wave from=22.8n to=30.9n

foreach name supply bit_low bit_high plate_up plate_down gap_up_end gap_down_end ripple_up ripple_down
  if $name > 1e29
    echo "error: measure $name failed"
    quit 1
  end
end

if abs(gap_up_end) > band
  echo "error: platep6 not within 1% of vdd at the end of its window"
  quit 1
end
if abs(gap_down_end) > band
  echo "error: platep6 not within 1% of vss at the end of its window"
  quit 1
end
if plate_up < bit_low
  echo "error: platep6 settled up before trimp6 fell"
  quit 1
end
if plate_down < bit_high
  echo "error: platep6 settled down before trimp6 rose"
  quit 1
end

let settle_up_ns = (plate_up - bit_low) * 1e9
let settle_down_ns = (plate_down - bit_high) * 1e9
let both = vector(2)
let both[0] = settle_up_ns
let both[1] = settle_down_ns
let settle_ns = vecmax(both)
let ripple_up_mv = ripple_up * 1e3
let ripple_down_mv = ripple_down * 1e3
echo "settle_up_ns = $&settle_up_ns"
echo "settle_down_ns = $&settle_down_ns"
echo "settle_ns = $&settle_ns"
echo "ripple_up_mv = $&ripple_up_mv"
echo "ripple_down_mv = $&ripple_down_mv"
.endc

.end
