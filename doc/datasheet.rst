cumulative-trim-adc datasheet
=============================

cumulative-trim-adc is a 10-bit, 10 MS/s fully differential SAR ADC for the I/Q baseband of
a zero-IF receiver, on IHP SG13G2 sg13_lv devices. The input is sampled on the top plates of
a split binary-weighted cap_cmim DAC through bootstrapped switches, and a strong-arm
comparator resolves one bit a clock cycle. At every power-up the logic shorts the top plates
to the common mode and an up/down accumulator steps the comparator's trim code until the
decisions dither, then holds it. The converter's own DC offset then stays within 2 LSB with
no factory step, which matters in a zero-IF receiver because that offset lands in band.

Every figure below names the run that made it and says whether it comes from the model or from
the extracted layout. Every analog block is drawn, and the converter benches simulate the
extracted netlists of all five.

Pins
----

============  =========  ==========================================================
Pin           Direction  Function
============  =========  ==========================================================
vinp, vinn    in         differential input, common mode VCM
clk           in         120 MHz clock, 12 cycles a conversion
rst_n         in         reset, asserted asynchronously, released on a rising edge
vrefp, vrefn  in         DAC references, 1.0 V and 0.2 V
vcm           in         common mode, 0.6 V, for the top plates during calibration
data[9:0]     out        result, offset binary, code 512 just above zero
valid         out        high for one cycle when data is new
cal_done      out        trim code held, conversions follow
cal_error     out        the held trim code is at a rail (offset out of range)
recal         in         a rise while the code is held asks for a retrim
trim_load     in         test load: while high with the code held, trim_in replaces
                         the code at the next falling edge
trim_in[7:0]  in         code to load (255 loads 254)
trim_code     out        held trim code, 0 to 254 (8 bits), trimp + 127 - trimn
vdd, vss      supply     1.08 to 1.32 V
============  =========  ==========================================================

Operating conditions
--------------------

============================  ==========================================
Item                          Value
============================  ==========================================
Supply                        1.08 to 1.32 V
Temperature                   -40 to 85 C
Clock                         120 MHz, 10 MS/s
Full scale                    +-0.8 V differential, 1 LSB = 1.5625 mV
References                    VREFP 1.0 V, VREFN 0.2 V, VCM 0.6 V,
                              each from a buffer of about 10 ohm
Input source                  100 ohm a side, settled within 16.7 ns
============================  ==========================================

Calibration and timing
----------------------

After reset release the logic waits 16 cycles with the top plates on VCM, then fires the
comparator every cycle and steps the 8-bit trim code from 127, by 8 codes until the first
reversal and by one code after it. After eight single-step reversals, or at cycle 127 at the
latest, it holds the code and raises cal_done. cal_error rises with it when the held code is
0 or 254. Conversions start at the next frame of a grid fixed by reset release (sample rises
at the falling edges of cycles 8 + 12k), so two converters released together sample at the
same instants. A frame is two tracking cycles and ten decisions. data and valid change on the
falling edge of the last cycle, and valid is high for one cycle. recal, trim_load and trim_in
are sampled on the falling edge of clk and may change up to 2.5 ns after its rising edge.

Retrim and trim readout
-----------------------

A receiver that warms up after power-up sees the trimmed offset drift, because the trim step
follows the input pair's I/gm. A rise of recal while the code is held asks for a retrim
without a reset. The frame that is running finishes and delivers its data, and at its last
edge the logic lowers cal_done, shorts the top plates to VCM and waits 16 cycles. It then
fires the comparator every cycle and steps the held code by one code a decision, from the
code it holds, until eight reversals, and holds the new code by cycle 127 of the retrim at the
latest. cal_done rises, and conversions resume at the next frame of the grid that reset
release fixed. valid does not strobe and sample stays low while the retrim runs. A rise of
recal during calibration or a retrim is ignored, and rst_n restarts everything as at
power-up. recal may be a one-cycle pulse, and a level held high asks for one retrim only.

At 85 C, from codes held after a calibration at -40 C, the retrim took 25 to 28 cycles (8
samples at typical, trim_drift bench). With the wait for the grid, a retrim costs three or four
frames, and the system should ask for it in idle time (between bursts or during gain settling).
The same retrim removes the drift after warm-up: on those samples the offset at 85 C went from
-1.59 to +1.85 mV at the cold code to -0.52 to +0.48 mV after the retrim (row
offset_after_retrim, limit +-1.6 mV). In the converter, the frame after a retrim at typical
gave the same code as the frame before it at the same input, on both mismatch samples
(adc_retrim bench, codes 975 before and after, held codes 101 to 100 and 127 to 128).

trim_code always shows the held code, so that the system can follow its drift, and a test load
writes it: while trim_load is high with the code held, trim_in replaces it at the next falling
edge and conversions go on. A load and a request at the same edge both act, so the retrim starts
from the loaded code. cal_done and cal_error keep their state through a load.

Electrical characteristics
--------------------------

All figures below are from the clean-clone CI run of commit 3442e75 (``make test``, whole
``signoff run`` of every configuration), over the five corners (tt at 1.2 V and 27 C, ss at
1.08 V and ff at 1.32 V, each at -40 and 85 C) and the fixed-seed mismatch samples of each
row. Typical is tt_1v20_27c (sample 1 where the row has samples). "Extracted" means the
converter benches with every analog block's extraction (Magic, capacitance only).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Source, conditions
   * - SNDR, 4.8987 MHz at -1 dBFS of the codes
     - 59.77
     - 60.06
     - 60.40
     - dB
     - model, 5 corners x 3 samples, limit 56
   * - SNDR, same input, twice the comparator noise
     - 57.72
     - 58.65
     - 59.53
     - dB
     - model, 5 corners x 3 samples, stretch row
   * - SFDR, same input
     - 81.99
     - 86.12
     - 86.12
     - dBc
     - model, 5 corners x 3 samples, limit 65
   * - ENOB, same input
     - 9.64
     - 9.68
     - 9.74
     - bit
     - model
   * - INL at the eight DC levels (-0.7 to 0.7 V)
     -
     - 0.0005
     - 0.019
     - LSB
     - extracted, 5 corners, levels at the centres of the model's codes, limit 1
   * - INL, same levels without centring, mismatch
     - 0.39
     -
     - 0.49
     - LSB
     - extracted, 2 samples at typical, quantization included
   * - Converter offset after trim
     - -0.14
     - -0.11
     - -0.09
     - LSB
     - extracted, 5 corners without mismatch, limit +-2
   * - Converter offset after trim, mismatch
     - 0.125
     -
     - 0.375
     - LSB
     - extracted, 2 samples at typical (held codes 101 and 127)
   * - Gain (codes per ideal code)
     - 1.031
     - 1.033
     - 1.036
     -
     - extracted, 5 corners; 1 over the top-plate gain
   * - Top-plate gain of the DAC
     - 0.963
     - 0.966
     - 0.969
     -
     - extracted DAC, pair 8 step of the dac_settling deck, model bench
   * - Top-plate parasitic of each DAC
     - 110
     - 113
     - 116
     - fF
     - extracted, from the top-plate gain, budget 256 (8% of 3.2 pF)
   * - Model against transistors, eight levels
     -
     - 0
     - 0
     - LSB
     - model and extracted, 5 corners, limit 1
   * - Model against transistors, held value at 16 instants of the tone
     - 0.015
     - 0.029
     - 0.038
     - LSB
     - model and extracted switches and DACs, 5 corners, limit 0.25
   * - Sampling instant after the clock edge, 0.2 to 1.0 V a side
     - 180
     - 268 to 288
     - 465
     - ps
     - extracted switch (tracking deck of the model bench), spread over level 11 to 62 ps
   * - Comparator offset before trim
     - -5.66
     -
     - 5.67
     - mV
     - extracted, 5 corners x 8 samples
   * - Comparator offset after trim
     - -0.71
     -
     - 0.63
     - mV
     - extracted and RTL, 5 corners x 8 samples, limit +-1.6
   * - Offset at 85 C after a calibration at -40 C
     - -1.59
     -
     - 1.85
     - mV
     - extracted and RTL, tt 1.2 V, 8 samples
   * - Trim range (code 0 and 254)
     - -38.7, +39.0
     - -62.2, +62.6
     - -83.2, +83.7
     - mV
     - extracted, 5 corners, limit +-30
   * - Trim step at code 127
     - 0.305
     - 0.484
     - 0.648
     - mV
     - extracted, 5 corners
   * - Decision time at 0.8 mV, ss, 1.08 V, -40 C
     -
     -
     - 1.832
     - ns
     - extracted, limit 3.0
   * - Latch delay, comparator output to q
     - 0.119
     - 0.225
     - 0.396
     - ns
     - extracted latch, 3 corners (signoff/latch.toml), limit 0.4
   * - Comparator input noise
     - 0.126
     - 0.173
     - 0.223
     - mV rms
     - .noise estimate over the integration time (0.53 to 1.27 ns), model bench
   * - Tracking time constant, 0.2 to 1.0 V a side
     - 0.52
     - 0.64 to 0.72
     - 0.99
     - ns
     - extracted, 100 ohm source into the DAC pair (the tracking deck in the model bench), limit 1.2
   * - DAC settling at the next comparator edge
     -
     -
     - 0.0026
     - LSB
     - extracted, 10 ohm references, 5 corners x 3 samples
   * - Switch drain-source voltage, worst device
     -
     -
     - 1.367
     - V
     - extracted, ff corners (signoff/switch.toml), kit limit 1.5
   * - Supply and reference power, 10 MS/s
     - 87.5
     - 99.8
     - 115.7
     - uW
     - extracted, limit 200 at typical
   * - Reference current, mean and peak
     -
     - 35 and 5.0
     - 37 and 7.2
     - uA, mA
     - extracted, each of VREFP and VREFN through 10 ohm
   * - Logic power, 120 MHz
     -
     - 354
     -
     - uW
     - OpenROAD flow, typical Liberty, gate-level activity, without the double-counted
       flip-flop groups (481 uW as the flow reports it, limit 650)
   * - Retrim at 85 C from the code held at -40 C
     - 25
     -
     - 28
     - cycles
     - extracted and RTL, tt 1.2 V, 8 samples
   * - Offset at 85 C after a retrim at 85 C
     - -0.52
     -
     - 0.48
     - mV
     - extracted and RTL, tt 1.2 V, 8 samples, limit +-1.6
   * - Calibration, reset release to cal_done
     -
     - 33
     - 128
     - cycles
     - extracted, every corner without mismatch; first frame at edge 45

The top plate of each DAC carries 203.6 fF of extracted wiring. Of that, 155.7 fF couples to
the DAC's own bottom plates in proportion to each element's units, so it scales the DAC rather
than attenuating it, and 48.0 fF goes to fixed nets. With the switches, the comparator's input
and the top-plate short, the parasitic that attenuates the steps is 110 to 116 fF, which gives
the top-plate gain of 0.963 to 0.969 and the converter gain of 1.030 to 1.037 (Capacitive DAC
note, Extracted parasitics). The converter clips near 0.8 V times the top-plate gain (0.77 V),
above -1 dBFS (0.713 V).

.. list-table:: Drawn cells (DRC, LVS and extraction in each cell's own configuration)
   :header-rows: 1

   * - Cell
     - Area, um2
     - Extracted wiring, fF
   * - comparator_core
     - 853
     - 94.4
   * - cap_dac (one side)
     - 12413
     - 1123
   * - bootstrap_switch (LVS open on a tool limit, pending)
     - 993
     - 53.3
   * - sr_latch
     - 60.7
     - 6.4
   * - trim_driver
     - 606
     - 115.7

The figure of merit, P / (2^ENOB x fs), is 12.1 fJ per conversion step at typical for the
supply and reference power (99.8 uW, ENOB 9.68). With the logic's power added it is 55.1 fJ
per step (354 uW) or 70.7 fJ per step with the figure that the flow reports (481 uW). The
datasheet takes the first, because OpenSTA adds the flip-flops' default internal-power group on
top of the conditional groups that already cover every state (Logic flow note, Power). Before
the clock gates and the smaller clock tree the logic took 1135 uW as reported (150 fJ per
step). At 120 MHz the logic's registers and clock tree, not the
analog blocks, set the converter's power.

Offset drift after power-up
---------------------------

The trim step follows I/gm of the comparator's input pair, which grows with temperature. A
code that nulls the offset at one temperature leaves a residue at another. The trim_drift
bench calibrates at -40 C and reads the offset at 85 C at the held code, on the same mismatch
draw, for the eight seeds of the trim bench at typical process and supply.

On the eight samples the offset at 85 C ranged from -1.59 to +1.85 mV after a calibration at
-40 C (held codes 118 to 139), about 1.2 LSB at most, against a residue of at most one trim
step at the calibration temperature. The residue grows with the offset that was trimmed out,
so a receiver that runs far from its power-up temperature should ask for a retrim once it is
warm (Retrim and trim readout): on the same draws the retrim at 85 C left -0.52 to +0.48 mV.
The drift itself is a stretch row (offset_drift), and the offset after the retrim is row
offset_after_retrim.

Plots
-----

The plots are generated by doc/datasheet_plots.py from the run folder of a whole sign-off run.

.. image:: datasheet_spectrum.png
.. image:: datasheet_inl.png

The adc bench places each level at the centre of the model's code at that corner (Real-number
model note), so the plot shows the converter's own nonlinearity without the quantization
error of up to half an LSB that fixed levels would add.

.. image:: datasheet_offset_trim.png
.. image:: datasheet_trim_code.png
.. image:: comparator_core_layout.png
.. image:: cap_dac_layout.png
.. image:: bootstrap_switch_layout.png
.. image:: sr_latch_layout.png
.. image:: trim_driver_layout.png

The last five pictures are the drawn cells, generated by layout/plot.py from their GDS.
