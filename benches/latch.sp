* latch: sr_latch delay from a falling comparator output to q, set and reset

* latch as in the converter, q read by the logic's sg13g2_buf_4
xlatch s_n r_n q qb vdd 0 sr_latch
xread decision q vdd 0 sg13g2_buf_4

vsupply vdd 0 pwl(0 0 1n {vdd})

* Comparator outputs as the comparator bench gives them at ss_1v08_m40c, its slowest corner, in
* fractions of vdd and used at every corner. Both sag together, then one regenerates to 0 while
* the other turns at 0.62 vdd and returns to vdd. r_n clears the latch in cycle 1, s_n sets it
* in cycle 2 and r_n resets it in cycle 3.
vs_n s_n_shape 0 pwl(0n 0 1n 1 2n 1 2.250n 0.951 2.350n 0.907 2.450n 0.851 2.550n 0.783
+ 2.650n 0.713 2.750n 0.655 2.850n 0.622 2.900n 0.621 2.950n 0.635 3n 0.673 3.050n 0.753
+ 3.075n 0.821 3.100n 0.897 3.125n 0.955 3.150n 0.984 3.200n 0.997 3.300n 1 10.500n 1
+ 10.750n 0.95 10.850n 0.903 10.950n 0.84 11.050n 0.758 11.150n 0.662 11.250n 0.565
+ 11.350n 0.477 11.450n 0.395 11.500n 0.339 11.550n 0.241 11.575n 0.163 11.600n 0.089
+ 11.625n 0.056 11.650n 0.043 11.700n 0.028 11.800n 0.012 11.950n 0 14.500n 0 14.800n 1 19n 1
+ 19.250n 0.951 19.350n 0.907 19.450n 0.851 19.550n 0.783 19.650n 0.713 19.750n 0.655
+ 19.850n 0.622 19.900n 0.621 19.950n 0.635 20n 0.673 20.050n 0.753 20.075n 0.821 20.100n 0.897
+ 20.125n 0.955 20.150n 0.984 20.200n 0.997 20.300n 1)
vr_n r_n_shape 0 pwl(0n 0 1n 1 2n 1 2.250n 0.95 2.350n 0.903 2.450n 0.84 2.550n 0.758
+ 2.650n 0.662 2.750n 0.565 2.850n 0.477 2.950n 0.395 3n 0.339 3.050n 0.241 3.075n 0.163
+ 3.100n 0.089 3.125n 0.056 3.150n 0.043 3.200n 0.028 3.300n 0.012 3.450n 0 6n 0 6.300n 1
+ 10.500n 1 10.750n 0.951 10.850n 0.907 10.950n 0.851 11.050n 0.783 11.150n 0.713 11.250n 0.655
+ 11.350n 0.622 11.400n 0.621 11.450n 0.635 11.500n 0.673 11.550n 0.753 11.575n 0.821
+ 11.600n 0.897 11.625n 0.955 11.650n 0.984 11.700n 0.997 11.800n 1 19n 1 19.250n 0.95
+ 19.350n 0.903 19.450n 0.84 19.550n 0.758 19.650n 0.662 19.750n 0.565 19.850n 0.477
+ 19.950n 0.395 20n 0.339 20.050n 0.241 20.075n 0.163 20.100n 0.089 20.125n 0.056 20.150n 0.043
+ 20.200n 0.028 20.300n 0.012 20.450n 0 23n 0 23.300n 1)
bs_n s_n_source 0 v={vdd} * v(s_n_shape)
br_n r_n_source 0 v={vdd} * v(r_n_shape)
rs_n s_n_source s_n 100
rr_n r_n_source r_n 100

.control
save v(s_n) v(r_n) v(q) v(qb) v(s_n_source) v(r_n_source) v(vdd)
tran 5p 24n 0 20p

* a measure that fails leaves its marker, and the run stops
foreach name supply set_delay reset_delay q_cleared q_set q_reset qb_set s_charge r_charge
  let $name = 1e30
end

meas tran supply find v(vdd) at=8n
let half = supply / 2
let s_current = (v(s_n_source) - v(s_n)) / 100
let r_current = (v(r_n_source) - v(r_n)) / 100

meas tran set_delay trig v(s_n) val=$&half fall=1 td=10n targ v(q) val=$&half rise=1 td=10n
meas tran reset_delay trig v(r_n) val=$&half fall=1 td=18.5n targ v(q) val=$&half fall=1 td=18.5n

* state at the end of each evaluation phase
meas tran q_cleared find v(q) at=5.9n
meas tran q_set find v(q) at=14.4n
meas tran qb_set find v(qb) at=14.4n
meas tran q_reset find v(q) at=22.9n

* charge drawn from each input while it falls, latch held the other way
meas tran s_charge integ s_current from=10.5n to=12.5n
meas tran r_charge integ r_current from=19n to=21n

foreach name supply set_delay reset_delay q_cleared q_set q_reset qb_set s_charge r_charge
  if $name > 1e29
    echo "error: measure $name failed"
    quit 1
  end
end

* q must follow the input that fell
if q_cleared > 0.1 * supply
  echo "error: r_n did not clear the latch"
  quit 1
end
if q_set < 0.9 * supply
  echo "error: s_n did not set the latch"
  quit 1
end
if qb_set > 0.1 * supply
  echo "error: s_n did not clear qb"
  quit 1
end
if q_reset > 0.1 * supply
  echo "error: r_n did not reset the latch"
  quit 1
end

let set_ns = set_delay * 1e9
let reset_ns = reset_delay * 1e9
let both = vector(2)
let both[0] = set_ns
let both[1] = reset_ns
let delay_ns = vecmax(both)
let cin_s_ff = -s_charge / supply * 1e15
let cin_r_ff = -r_charge / supply * 1e15
let cin_difference_ff = cin_s_ff - cin_r_ff
echo "set_ns = $&set_ns"
echo "reset_ns = $&reset_ns"
echo "delay_ns = $&delay_ns"
echo "cin_s_ff = $&cin_s_ff"
echo "cin_r_ff = $&cin_r_ff"
echo "cin_difference_ff = $&cin_difference_ff"
.endc

.end
