# cumulative-trim-adc

cumulative-trim-adc is a 10-bit, 10 MS/s fully differential SAR ADC for the I/Q baseband
of a zero-IF receiver, on IHP SG13G2 sg13_lv devices, for 1.08 to 1.32 V and -40 to 85 C.
At every power-up an up/down accumulator trims the offset of its strong-arm comparator with
binary trim capacitors, so the converter's own DC offset stays within 2 LSB with no factory
step. The input is sampled on the top plates of a split binary-weighted cap_cmim DAC through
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
 clk, rst_n --> sar_logic (SystemVerilog, d_cosim with Verilator) --> data[9:0], valid
```

## Results

All figures are from the clean-clone CI run of commit 17dfff4 (`make test`: `signoff run` on
signoff/comparator.toml, then on signoff/adc.toml, with an empty HOME). Both configurations
ended in SIGNOFF PASS: every row held and all four planted faults failed their rows. The
comparator core is drawn, and every converter bench simulates its extracted netlist
(capacitance only, parallel fingers merged); the other blocks are schematics with estimated
wire loads. signoff's own table labels those rows "schematic" because some of their blocks are,
and the Source column below says which part is extracted. The model rows come from the
real-number model with parameters from block simulations of the same corner and sample, and
the logic rows from the RTL and the stock OpenROAD flow. The worst corner is given where a
row runs at several.

| Row | Limit | Result | Worst at | Source |
|---|---|---|---|---|
| decision_time_extracted (comparator config) | at most 3.0 ns | 1.846 ns | ss_1v08_m40c | extracted |
| decision_time | at most 3.0 ns | 1.845 ns | ss_1v08_m40c | extracted core |
| trim_range_low | at most -30 mV | -38.6 mV | ss_1v08_m40c (5 corners, -83.0 to -38.6) | extracted core |
| trim_range_high | at least 30 mV | 38.8 mV | ss_1v08_m40c (5 corners, 38.8 to 83.5) | extracted core |
| offset_after_trim | within +-1.6 mV | -0.64 mV | ff_1v32_85c sample 2 (40 samples, -0.64 to 0.57) | extracted core and RTL |
| offset_before_trim | reported | -5.59 to 5.60 mV | 40 samples, 5 corners | extracted core |
| dc_linearity_typical | at most 1 LSB | 0.46 LSB | tt_1v20_27c | extracted core and RTL |
| dc_linearity | at most 1 LSB | 0.49 LSB | ss_1v08_m40c (5 corners, 0.40 to 0.49) | extracted core and RTL |
| converter_offset | within +-2 LSB | -0.25 LSB | tt_1v20_27c (5 corners, -0.25 to 0) | extracted core and RTL |
| converter_gain | reported | 1.029 to 1.035 | 5 corners | extracted core and RTL |
| power | at most 200 uW | 89.2 uW | tt_1v20_27c | extracted core |
| model_agreement | at most 1 LSB | 1 LSB | every corner (one level of eight differs by one code) | model against extracted core and RTL |
| sndr | at least 56 dB | 60.21 dB | ff_1v32_85c sample 2 (15 runs, 60.21 to 60.82) | model |
| sfdr | at least 65 dBc | 79.00 dBc | ss_1v08_85c sample 3 (15 runs, 79.00 to 86.92) | model |
| sndr_stretch, sfdr_stretch | at least 58 dB, 70 dBc | 60.21 dB, 79.00 dBc | as above | model |
| logic_bench | 0 failures | 0 of 11986 checks | | RTL around the model's blocks, Icarus |
| logic_reset | 0 unknowns | 0 | | RTL, Icarus |
| flow_violations | 0 | 0 | | routed logic |
| flow_setup_slack | at least 0 ns | 0.041 ns | slow Liberty, 5% derate | routed logic |
| flow_hold_slack | at least 0 ns | 0.178 ns | fast Liberty, 5% derate | routed logic |
| logic_power | reported | 1135 uW | typical Liberty, 120 MHz | routed logic |

The project's own rows, from the same run:

| Row | Limit | Result | Worst at |
|---|---|---|---|
| trim_step | 0.28 to 1.0 mV | 0.301 to 0.648 mV | ss_1v08_m40c and ff_1v32_85c |
| trim_loop_case (+10 mV held in calibration) | within +-1.0 mV | -0.14 mV | tt_1v20_27c |
| decision_time_trimmed (codes 82 and 172) | at most 3.0 ns | 1.844 ns | ss_1v08_m40c |
| converter_offset_mismatch | within +-2 LSB | 0.50 LSB | tt_1v20_27c sample 2 (2 samples, -0.375 and 0.50) |
| dc_linearity_mismatch | at most 1 LSB | 0.58 LSB | tt_1v20_27c sample 1 (2 samples, 0.58 and 0) |
| switch_stress_vds | at most 1.5 V | 1.401 V | ff_1v32_m40c |
| switch_stress_pairs | at most 1.6 V | 1.519 V | ff_1v32_85c |
| dac_settling | at most 0.25 LSB | 0.00058 LSB | ff_1v32_85c |
| tracking_tau | at most 1.2 ns | 0.91 ns | ss_1v08_85c |
| walking_one | 0 misplaced bits | 0 | tt_1v20_27c |
| flow_control_delay | at most 1.0 ns (the d_cosim output delay) | 0.905 ns | slow Liberty |
| offset_drift (calibrated at -40 C, read at 85 C) | reported | -1.67 to 1.77 mV | tt_1v20_27c, 8 samples |

The converter codes at typical for -0.7 to +0.7 V in 0.2 V steps were 49, 181, 313, 445, 577,
709, 842 and 974, with the trim code held at 127 (the corners run without mismatch), cal_done
on the 33rd falling edge after reset release and the first frame on the 45th. On the two
mismatch samples at typical the logic held codes 101 and 127. With the references fed through
10 ohm, each reference delivers about 27 uA on average at typical and up to 4.7 mA at the
moment pair 8 switches (6.7 mA at ff_1v32_m40c). The model's comparator noise estimate is 0.125
to 0.220 mV rms (ss_1v08_m40c to ff_1v32_85c). The drawn core is 852.9 um2. The four planted
faults (trim arrays swapped, pair 7 with pair 6's units, accumulator stepping the wrong way,
one input-quad device on the other gate) failed trim_range_low, sndr (15.87 to 15.97 dB over its 15 runs), logic_bench
and lvs. CI took 44 minutes of wall time and 221 CPU-minutes on 8 cores, and a second
clean-clone run of the same benches (commit 921be14, documents changed) 38 minutes and 192
CPU-minutes, with the same figures. Both are over the 170 CPU-minute budget, which the CPU time
note shows out of reach with the locked runs (pending row ci_time). The datasheet is doc/datasheet.rst.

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
- Python 3.11 with the packages in requirements.txt (numpy, scipy, pytest, and matplotlib for
  the datasheet plots).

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
