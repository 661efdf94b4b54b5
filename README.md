# cumulative-trim-adc

cumulative-trim-adc is a 10-bit, 10 MS/s fully differential SAR ADC for the I/Q baseband
of a zero-IF receiver, on IHP SG13G2 sg13_lv devices, for 1.08 to 1.32 V and -40 to 85 C.
At every power-up an up/down accumulator trims the offset of its strong-arm comparator with
binary trim capacitors, so the converter's own DC offset stays within 2 LSB with no factory
step. A retrim on request (recal) repeats the trim from the held code between frames, for the
drift after warm-up, and trim_code shows the held code. The input is sampled on the top plates of a split binary-weighted cap_cmim DAC through
bootstrapped switches, and the DAC keeps the comparator input at the common mode through the
whole conversion, so the offset trimmed at power-up is the offset that every conversion sees.
Every analog leaf is drawn from the kit's PCells: the comparator core with a common-centroid
input quad, the DAC with both halves of its large pairs about the array's centre inside a ring
of dummy units, the bootstrapped switch with its cascode in an isolated p-well, the SR latch
and the trim drivers. Each has its own sign-off configuration with DRC, LVS and a row on the
block alone, and every converter bench simulates the extracted netlists.

| Item | Value |
|---|---|
| Resolution | 10 bit, offset binary (code 512 just above zero) |
| Sample rate | 10 MS/s from a 120 MHz clock, 12 cycles a conversion |
| Full scale | +-0.8 V differential (VREFP 1.0 V, VREFN 0.2 V, VCM 0.6 V), 1 LSB = 1.5625 mV |
| Supply | 1.08 to 1.32 V, sg13_lv devices, -40 to 85 C |

```
 vinp --[bootstrap_switch]--+-- top_p --[cap_dac P]-- vrefp vrefn vcm
                            |                ^ down_p up_p lsb_p cm_short
                            +--> comparator_core (strong-arm, trim caps; drawn) <-- trim_driver
                            |        ^ clk_cmp = clk & comp_en (kit cells)
 vinn --[bootstrap_switch]--+-- top_n --[cap_dac N]       |
                                     outp/outn --> sr_latch --> decision
 clk, rst_n, recal, trim_load, trim_in[7:0]
     --> sar_logic (SystemVerilog, d_cosim with Verilator) --> data[9:0], valid, cal_done, trim_code[7:0]
```

## Results

All figures are from the clean-clone CI run of commit 3442e75 (`make test`: `signoff run` on
every configuration in signoff/, with an empty HOME). Every analog leaf is drawn, and every
converter bench simulates the extracted netlists (Magic, capacitance only, parallel MOS
fingers merged, one device a MIM unit). signoff/adc.toml and the configurations of the
comparator core, the DAC, the latch and the trim driver ended in SIGNOFF PASS, with all six
planted faults of the configurations failing their rows. The switch's configuration ended in SIGNOFF OPEN: DRC, the
extraction's match and its row pass, and its LVS stands open on a limit of signoff's (pending
row, below). signoff's own table labels two deck rows "schematic" because the kit's standard
cells in them come from the kit's netlists. The model rows come from the real-number model
with parameters from block simulations of the same corner and sample, and the logic rows from
the RTL and the stock OpenROAD flow. The worst corner is given where a row runs at several.

| Row | Limit | Result | Worst at | Source |
|---|---|---|---|---|
| decision_time_extracted (comparator config) | at most 3.0 ns | 1.833 ns | ss_1v08_m40c | extracted |
| decision_time | at most 3.0 ns | 1.832 ns | ss_1v08_m40c | extracted |
| trim_range_low | at most -30 mV | -38.7 mV | ss_1v08_m40c (5 corners, -83.2 to -38.7) | extracted |
| trim_range_high | at least 30 mV | 39.0 mV | ss_1v08_m40c (5 corners, 39.0 to 83.7) | extracted |
| offset_after_trim | within +-1.6 mV | -0.71 mV | ff_1v32_85c sample 2 (40 samples, -0.71 to 0.63) | extracted and RTL |
| offset_before_trim | reported | -5.66 to 5.67 mV | 40 samples, 5 corners | extracted |
| dc_linearity_typical | at most 1 LSB | 0.0005 LSB | tt_1v20_27c, levels at the model's code centres | extracted and RTL |
| dc_linearity | at most 1 LSB | 0.019 LSB | ff_1v32_85c (5 corners, 0.0005 to 0.019) | extracted and RTL |
| converter_offset | within +-2 LSB | -0.14 LSB | ff_1v32_85c (5 corners, -0.14 to -0.09) | extracted and RTL |
| converter_gain | reported | 1.031 to 1.036 | 5 corners | extracted and RTL |
| power | at most 200 uW | 99.8 uW | tt_1v20_27c | extracted |
| model_agreement | at most 1 LSB | 0 LSB | every corner | model against extracted and RTL |
| sndr | at least 56 dB | 59.77 dB | ff_1v32_85c sample 2 (15 runs, 59.77 to 60.40) | model |
| sfdr | at least 65 dBc | 81.99 dBc | ss_1v08_m40c sample 2 (15 runs, 81.99 to 86.12) | model |
| sndr_stretch, sfdr_stretch | at least 58 dB, 70 dBc | 59.77 dB, 81.99 dBc | as above | model |
| logic_bench | 0 failures | 0 | | RTL around the model's blocks, Icarus |
| logic_reset | 0 unknowns | 0 | | RTL, Icarus |
| flow_violations | 0 | 0 | | routed logic |
| flow_setup_slack | at least 0 ns | 0.008 ns | slow Liberty, 5% derate | routed logic |
| flow_hold_slack | at least 0 ns | 0.111 ns | fast Liberty, 5% derate | routed logic |
| logic_power | reported | 481 uW (354 uW without the double-counted groups) | typical Liberty, 120 MHz | routed logic |

The rows on the drawn cells alone, one a configuration, from the same run:

| Configuration | Row | Limit | Result | Worst at | Source |
|---|---|---|---|---|---|
| dac | dac_settling | at most 0.25 LSB | 0.0024 LSB | ss_1v08_m40c (3 corners) | extracted DAC and core, schematic switch |
| switch | switch_stress_vds | at most 1.5 V | 1.367 V | ff_1v32_m40c (1.361 at ff_1v32_85c) | extracted |
| latch | latch_delay | at most 0.4 ns | 0.396 ns | ss_1v08_m40c (3 corners, 0.119 to 0.396) | extracted |
| trim_driver | plate_settling | at most 4.0 ns | 0.22 ns | ss_1v08_m40c (3 corners, 0.09 to 0.22) | extracted driver and core |

The project's own rows in signoff/adc.toml, from the same run:

| Row | Limit | Result | Worst at | Source |
|---|---|---|---|---|
| trim_step | 0.28 to 1.0 mV | 0.305 to 0.648 mV | ss_1v08_m40c and ff_1v32_85c | extracted |
| trim_loop_case (+10 mV held in calibration) | within +-1.0 mV | -0.12 mV | tt_1v20_27c | extracted and RTL |
| decision_time_trimmed (codes 82 and 172) | at most 3.0 ns | 1.833 ns | ss_1v08_m40c | extracted |
| converter_offset_mismatch | within +-2 LSB | 0.375 LSB | tt_1v20_27c sample 2 (2 samples, 0.125 and 0.375) | extracted and RTL |
| dc_linearity_mismatch (fixed levels) | at most 1 LSB | 0.49 LSB | tt_1v20_27c sample 1 (2 samples, 0.49 and 0.39) | extracted and RTL |
| retrim_code_shift (the same two runs) | within +-1 code | 0 | tt_1v20_27c, 2 samples | extracted and RTL |
| converter_retrim_sequence | 0 failed checks | 0 | tt_1v20_27c, 2 samples | extracted and RTL |
| switch_stress_pairs | at most 1.6 V | 1.524 V | ff_1v32_85c | extracted |
| dac_settling (the model's runs of the deck) | at most 0.25 LSB | 0.0026 LSB | ss_1v08_85c sample 2 (15 runs) | extracted |
| tracking_tau (the model's runs of the deck) | at most 1.2 ns | 0.99 ns | ss_1v08_85c sample 2 (15 runs) | extracted |
| sndr_typical_samples (the pair-7 fault's row) | at least 56 dB | 60.04 dB | tt_1v20_27c, 2 samples | model |
| sample_agreement | at most 0.25 LSB | 0.038 LSB | ss_1v08_85c (5 corners, 0.015 to 0.038) | model against extracted switches and DACs |
| sndr_2x_noise | reported, 56 dB shown | 57.72 dB | ff_1v32_85c sample 1 (15 runs, 57.72 to 59.53) | model |
| trim_range_low_slow (the trim-array fault's row) | at most -30 mV | -38.7 mV | ss_1v08_m40c | extracted |
| walking_one | 0 misplaced bits | 0 | tt_1v20_27c | bridges with a walking-one library |
| flow_control_delay | at most 1.0 ns (the d_cosim output delay) | 0.930 ns | slow Liberty | routed logic |
| flow_power_target | at most 650 uW as the flow reports it | 481 uW | typical Liberty, 120 MHz | routed logic |
| offset_drift (calibrated at -40 C, read at 85 C) | reported | -1.59 to 1.85 mV | tt_1v20_27c, 8 samples | extracted and RTL |
| offset_after_retrim (the same draws, retrimmed at 85 C) | within +-1.6 mV | -0.52 mV | tt_1v20_27c sample 2 (8 samples, -0.52 to 0.48) | extracted and RTL |
| retrim_sequence | 0 failed checks | 0 | tt_1v20_27c, 8 samples | extracted and RTL |

The converter codes at typical were 48, 181, 313, 445, 578, 710, 842 and 974, at levels placed
at the centres of the model's codes near -0.7 to +0.7 V in 0.2 V steps, with the trim code held
at 127 (the corners run without mismatch), cal_done on the 33rd falling edge after reset release
and the first frame on the 45th. The model gave the same eight codes at every corner. On the
two mismatch samples at typical, at the fixed levels, the logic held codes 101 and 127, and the
retrim after the last level moved them to 100 and 128 in 25 cycles each, with code 975 before
and after. With the references fed through 10 ohm, each reference delivers about 35 uA on
average at typical and up to 5.0 mA at the moment pair 8 switches (7.2 mA at ff_1v32_m40c).
The extracted top-plate parasitic of each DAC, from the top-plate gain, is 110 to 116 fF (3.4
to 3.6% of 3.2 pF, budget 8%). The model's comparator noise estimate is 0.126 to 0.223 mV rms
(ss_1v08_m40c to ff_1v32_85c). The logic's power came down from 1135 uW (as the flow reports
it) to 481 uW with four kit clock gates and a smaller clock tree, and the flow also prints
354 uW, without the flip-flops' default power groups that OpenSTA adds on top (Logic flow
note). The planted faults failed their rows: the accumulator stepping the wrong way
(logic_bench, 13889 failures), valid forced to X in 11 of 12 cycles (logic_bench, 4336
failures), the trim arrays swapped in the drawn trim driver (trim_range_low_slow, +39.0 mV),
pair 7 with pair 6's units in the drawn DAC (sndr_typical_samples, 16.6 dB), one input-quad
device on the other gate (comparator lvs) and one pair-8 DAC unit on pair 7's net (dac lvs).
A sampler that reads the N side's mirrored level fails the sampler's known-answer test
(tests/test_sampler.py, which applies the patch to a copy). CI took 39 minutes of wall time
and 208 CPU-minutes on 8 cores, within the 230 CPU-minute ceiling (CPU time note). A second
clean-clone CI, of commit 899ac9a (two refactors of bench and model code), gave the same figures
in 40 minutes and 210 CPU-minutes. The datasheet is doc/datasheet.rst.

The drawn cells, each pictured by layout/plot.py from its GDS:

| Cell | Size | Picture |
|---|---|---|
| comparator_core | 53 x 16 um | ![comparator core layout](doc/comparator_core_layout.png) |
| cap_dac (one side) | 127 x 98 um | ![capacitive DAC layout](doc/cap_dac_layout.png) |
| bootstrap_switch | 35 x 29 um | ![bootstrapped switch layout](doc/bootstrap_switch_layout.png) |
| sr_latch | 10 x 6 um | ![SR latch layout](doc/sr_latch_layout.png) |
| trim_driver | 48 x 13 um | ![trim driver layout](doc/trim_driver_layout.png) |

The list of what is not met or not built yet is signoff/pending, which CI prints.

## Tools

The project needs these on the machine:

- `signoff`, the project's sign-off command (`signoff help`). `signoff run signoff/adc.toml`
  judges every row of the specification. Only a last line of `SIGNOFF PASS` is signed off.
  `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending.
- ngspice 45 with d_cosim, Verilator 5 and Icarus Verilog 13.
- KLayout (with its Python) for the layout scripts and Magic for the extraction that the
  benches simulate.
- The IHP SG13G2 PDK under `$PDK_ROOT/ihp-sg13g2`.
- OpenROAD-flow-scripts with the ihp-sg13g2 platform in `$FLOW_HOME`, for the logic's flow.
- Python 3.11 with the packages in requirements.txt (numpy, scipy, pytest, matplotlib for the
  datasheet plots, and klayout's module, which the extraction uses to find the isolation wells).

## Running

Each of these two commands does all of its own set-up on a fresh machine (Python packages,
the co-simulation library):

| Command | What it does |
|---|---|
| `make typical` | the whole converter at typical: supply ramp, calibration, eight DC levels; prints the codes, the held trim code, INL, offset, gain, power, the reference currents and the model's codes at the same levels. On one core (one ngspice thread) the same bench took 13 and 16 minutes at ff_1v32_85c and ss_1v08_m40c, the model comparison included (CPU time note, attempt 8) |
| `make test` | the unit tests, then `signoff run` whole on every configuration in signoff/: the five drawn cells' (comparator, dac, switch, latch, trim_driver), then the converter's (adc). signoff/crossed.toml is the crossed-corner run of `make crossed`, outside CI |

`signoff sim signoff/adc.toml BENCH --corner NAME` runs one bench at one corner,
`make build/gds/CELL.gds build/extracted/CELL_merged.spice` draws and extracts one cell,
`make layout-pictures` redraws the layout pictures, and
`python3 flow/run.py` runs the logic's flow alone. `make crossed` runs each block's shortest
bench at the crossed corners of signoff/crossed.toml (outside CI, Crossed corners note).
`python3 doc/datasheet_plots.py build/signoff/adc` redraws the datasheet's plots from a whole
run.

## Layout of the repository

| Path | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, and the top level sar_adc.spice |
| layout/ | cells.py (placement and wiring helpers), one script a drawn cell, extract.py (Magic extraction with fingers merged, for every cell) and plot.py (the pictures) |
| rtl/ | sar_logic.sv and its co-simulation wrappers |
| model/ | the real-number SystemVerilog model of the converter around rtl/sar_logic.sv |
| flow/ | the logic's stock OpenROAD flow: settings, constraints and the script that runs it |
| tb/ | RTL testbench around the model's blocks and reset test (Icarus) |
| benches/ | ngspice decks and the command benches |
| sarbench/ | measurement code: line fit, frame decoding, offset search, block simulations for the model, spectrum and noise referral, deck pieces |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | unit tests, test cases and planted faults |
| doc/ | design notes, the design review and the bench CPU times |
