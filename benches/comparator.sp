* comparator: decision time at +0.8 mV and -0.8 mV, trim code 127

.param vdiff=0.8m

* comparator at code 127 (trimp and trimn both 1000000), its latch and the logic's buffer
xcmp inp inn clk outp outn platep6 platep5 platep4 platep3 platep2 platep1 platep0 platen6 platen5 platen4 platen3 platen2 platen1 platen0 vdd 0 comparator_core
xtrim high low low low low low low high low low low low low low platep6 platep5 platep4 platep3 platep2 platep1 platep0 platen6 platen5 platen4 platen3 platen2 platen1 platen0 vdd 0 trim_driver
xlatch outn outp q qb vdd 0 sr_latch
xread decision q vdd 0 sg13g2_buf_1
xtiehigh high vdd 0 sg13g2_tiehi
xtielow low vdd 0 sg13g2_tielo

* supply ramp
vsupply vdd 0 pwl(0 0 1n {vdd})

* 120 MHz clock through a kit buffer, first rising edge at 2 ns
vclock clock_source 0 pulse(0 {vdd} 1.95n 100p 100p 4.0667n 8.3333n)
rclock clock_source clock_in 100
xclock clk clock_in vdd 0 sg13g2_buf_4

* DAC-sized inputs: -0.8 mV in cycle 1 so that q starts low, +0.8 mV in cycle 2, -0.8 mV in cycle 3.
* Each change comes 0.3 ns after a falling clock edge and settles for 12 time constants.
vinp inp_source 0 pwl(0 {vcm-vdiff/2} 6.47n {vcm-vdiff/2} 6.57n {vcm+vdiff/2} 14.8n {vcm+vdiff/2} 14.9n {vcm-vdiff/2})
vinn inn_source 0 pwl(0 {vcm+vdiff/2} 6.47n {vcm+vdiff/2} 6.57n {vcm-vdiff/2} 14.8n {vcm-vdiff/2} 14.9n {vcm+vdiff/2})
rinp inp_source inp 100
rinn inn_source inn 100
xdacp inp 0 cap_cmim w=47.6u l=47.6u
xdacn inn 0 cap_cmim w=47.6u l=47.6u

.tran 10p 22.5n

* q must rise in cycle 2 and fall in cycle 3. With only three cycles, both measures succeed
* exactly when the three decisions are -, + and -.
.meas tran latched_plus when v(q)='vdd/2' rise=1 td=8n
.meas tran latched_minus when v(q)='vdd/2' fall=1 td=16n

* clock edge to the falling output, in cycles 2 and 3
.meas tran decision_plus trig v(clk) val='vdd/2' rise=1 td=8n targ v(outn) val='vdd/2' fall=1 td=8n
.meas tran decision_minus trig v(clk) val='vdd/2' rise=1 td=16n targ v(outp) val='vdd/2' fall=1 td=16n

* The latch checks enter the figure with zero weight so that it fails whenever one of them failed.
.meas tran decision_ns param='max(decision_plus, decision_minus)*1e9 + 0*latched_plus + 0*latched_minus'

.end
