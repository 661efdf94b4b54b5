* tracking: sampling switch tracking error, hold droop and power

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

* sample: 16.667 ns high from 30, 130 and 230 ns, through 100 ohm and a kit buffer
vsample_source sample_source 0 pwl(0 0
+ 30n 0 30.1n {vdd} 46.667n {vdd} 46.767n 0
+ 130n 0 130.1n {vdd} 146.667n {vdd} 146.767n 0
+ 230n 0 230.1n {vdd} 246.667n {vdd} 246.767n 0)
rsample sample_source sample_in 100
xbuffer_sample sample sample_in vdd_bench 0 sg13g2_buf_1

* input: both sides at vcm, then full scale (1.0 V and 0.2 V) while held, then the
* opposite full scale 5 ns into the next hold, so that the held value sees the input swing
vinp_source inp_ideal 0 pwl(0 0 20n {vcm} 80n {vcm} 80.1n {vrefp}
+ 151.667n {vrefp} 151.767n {vrefn})
vinn_source inn_ideal 0 pwl(0 0 20n {vcm} 80n {vcm} 80.1n {vrefn}
+ 151.667n {vrefn} 151.767n {vrefp})
rinp inp_ideal inp 100
rinn inn_ideal inn 100

* switches
xswitch_p inp top_p sample vdd_switch 0 bootstrap_switch
xswitch_n inn top_n sample vdd_switch 0 bootstrap_switch

* loads: DACs in their start state and the comparator's input (estimated)
xdac_p top_p 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vrefp vrefn vcm vdd_bench 0 cap_dac
xdac_n top_n 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vrefp vrefn vcm vdd_bench 0 cap_dac
ccomparator_p top_p 0 15f
ccomparator_n top_n 0 15f

.control
save v(top_p) v(top_n) v(inp_ideal) v(inn_ideal) v(vrefp_ideal) v(vrefn_ideal) i(vsense) v(vdd_bench)
* Without a limit of its own the step is held to tstep (10 ps). At 50 ps the run takes a
* quarter of the time and track_tau_ns moves by 0.3%.
tran 10p 250n 0 50p

let span_wave = v(vrefp_ideal) - v(vrefn_ideal)
let error = (v(top_p) - v(top_n)) - (v(inp_ideal) - v(inn_ideal))
let held = v(top_p) - v(top_n)
let supply = i(vsense) * v(vdd_bench)

* a measure that fails leaves its marker, and the run stops
foreach name span mid high low tp1_far tp1_near tn1_far tn1_near tp2_far tp2_near tn2_far tn2_near error_up error_reverse open start_hold end_hold energy
  let $name = 1e30
end

meas tran span find span_wave at=245n
let lsb = span / 512

* time constant from 10% to 1% of each step, frame 1 (from vcm) and frame 2 (reversal)
meas tran mid find v(inp_ideal) at=70n
meas tran high find v(inp_ideal) at=145n
meas tran low find v(inn_ideal) at=145n
let up_far = high - 0.1 * (high - mid)
let up_near = high - 0.01 * (high - mid)
let down_far = low + 0.1 * (mid - low)
let down_near = low + 0.01 * (mid - low)
let reverse_up_far = high - 0.1 * (high - low)
let reverse_up_near = high - 0.01 * (high - low)
let reverse_down_far = low + 0.1 * (high - low)
let reverse_down_near = low + 0.01 * (high - low)
meas tran tp1_far when v(top_p)=$&up_far rise=1 td=130n
meas tran tp1_near when v(top_p)=$&up_near rise=1 td=130n
meas tran tn1_far when v(top_n)=$&down_far fall=1 td=130n
meas tran tn1_near when v(top_n)=$&down_near fall=1 td=130n
meas tran tp2_far when v(top_p)=$&reverse_down_far fall=1 td=230n
meas tran tp2_near when v(top_p)=$&reverse_down_near fall=1 td=230n
meas tran tn2_far when v(top_n)=$&reverse_up_far rise=1 td=230n
meas tran tn2_near when v(top_n)=$&reverse_up_near rise=1 td=230n

* error at the end of tracking, from vcm to full scale and from full scale to its opposite
meas tran error_up find error at=146.667n
meas tran error_reverse find error at=246.667n

* pedestal of the switch opening, then droop over the hold with the input swinging
meas tran open find held at=146.667n
meas tran start_hold find held at=148.667n
meas tran end_hold find held at=229.9n

* switch supply energy over one frame
meas tran energy integ supply from=130n to=230n

foreach name span mid high low tp1_far tp1_near tn1_far tn1_near tp2_far tp2_near tn2_far tn2_near error_up error_reverse open start_hold end_hold energy
  if $name > 1e29
    echo "error: measure $name failed"
    quit 1
  end
end

let track = vector(2)
let track[0] = abs(error_up) / lsb
let track[1] = abs(error_reverse) / lsb
let track_lsb = vecmax(track)
let tau = vector(4)
let tau[0] = (tp1_near - tp1_far) / ln(10) * 1e9
let tau[1] = (tn1_near - tn1_far) / ln(10) * 1e9
let tau[2] = (tp2_near - tp2_far) / ln(10) * 1e9
let tau[3] = (tn2_near - tn2_far) / ln(10) * 1e9
let track_tau_ns = vecmax(tau)
let pedestal_lsb = abs(start_hold - open) / lsb
let droop_lsb = abs(end_hold - start_hold) / lsb
let bootstrap_uw = energy / 100n * 1e6
echo "track_lsb = $&track_lsb"
echo "track_tau_ns = $&track_tau_ns"
echo "pedestal_lsb = $&pedestal_lsb"
echo "droop_lsb = $&droop_lsb"
echo "bootstrap_uw = $&bootstrap_uw"
.endc
