# cumulative-trim-adc

cumulative-trim-adc is a 10-bit, 10 MS/s fully differential SAR ADC for the I/Q baseband
of a zero-IF receiver, on IHP SG13G2 sg13_lv devices, for 1.08 to 1.32 V and -40 to 85 C.
At every power-up an up/down accumulator trims the offset of its strong-arm comparator with
binary trim capacitors, so the converter's own DC offset stays within 2 LSB with no factory
step. The input is sampled on the top plates of a split binary-weighted cap_cmim DAC through
bootstrapped switches, and the DAC keeps the comparator input at the common mode through the
whole conversion, so the offset trimmed at power-up is the offset that every conversion sees.
The comparator core is drawn from the kit's PCells with a common-centroid input quad, passes
DRC and LVS, and its extracted netlist replaces the schematic in every converter bench.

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

All figures are from the clean-clone CI run of commit 1f1084f (`make test`: `signoff run` on
signoff/comparator.toml, then on signoff/adc.toml). The comparator core is drawn, and every
converter bench simulates its extracted netlist (capacitance only, parallel fingers merged);
the other blocks are schematics with estimated wire loads. signoff's own table labels those
rows "schematic" because some of their blocks are, and the Source column below says which
part is extracted. The logic rows come from the RTL. The worst corner is given where a row runs
at several.

| Row | Limit | Result | Worst at | Source |
|---|---|---|---|---|
| decision_time_extracted (comparator config) | at most 3.0 ns | 1.846 ns | ss_1v08_m40c | extracted |
| decision_time | at most 3.0 ns | 1.845 ns | ss_1v08_m40c | extracted core |
| trim_range_low | at most -30 mV | -38.5 mV | ss_1v08_m40c (5 corners, -82.9 to -38.5) | extracted core |
| trim_range_high | at least 30 mV | 38.8 mV | ss_1v08_m40c (5 corners, 38.8 to 83.4) | extracted core |
| offset_after_trim | within +-1.6 mV | -0.63 mV | ff_1v32_85c sample 2 (40 samples, -0.63 to 0.59) | extracted core and RTL |
| offset_before_trim | reported | -5.57 to 5.62 mV | 40 samples, 5 corners | extracted core |
| dc_linearity_typical | at most 1 LSB | 0.46 LSB | tt_1v20_27c | extracted core and RTL |
| dc_linearity | at most 1 LSB | 0.49 LSB | ss_1v08_m40c (5 corners, 0.40 to 0.49) | extracted core and RTL |
| converter_offset | within +-2 LSB | -0.25 LSB | tt_1v20_27c (5 corners, -0.25 to 0) | extracted core and RTL |
| converter_gain | reported | 1.029 to 1.035 | 5 corners | extracted core and RTL |
| power | at most 200 uW | 88.4 uW | tt_1v20_27c | extracted core |
| model_agreement | at most 1 LSB | not measured | | model not built |
| sndr, sfdr | at least 56 dB, 65 dBc | not measured | | model not built |
| logic_bench | 0 failures | 0 of 13786 checks | | RTL, Icarus |
| logic_reset | 0 unknowns | 0 | | RTL, Icarus |
| flow rows | | not measured | | flow not set up |

The project's own rows, from the same run:

| Row | Limit | Result | Worst at |
|---|---|---|---|
| trim_step | 0.28 to 1.0 mV | 0.301 to 0.648 mV | ss_1v08_m40c and ff_1v32_85c |
| trim_loop_case (+10 mV held in calibration) | within +-1.0 mV | -0.14 mV | tt_1v20_27c |
| decision_time_trimmed (codes 82 and 172) | at most 3.0 ns | 1.839 ns | ss_1v08_m40c |
| converter_offset_mismatch | within +-2 LSB | 0.50 LSB | tt_1v20_27c sample 2 (2 samples, -0.375 and 0.50) |
| dc_linearity_mismatch | at most 1 LSB | 0.58 LSB | tt_1v20_27c sample 1 (2 samples, 0.58 and 0) |
| switch_stress_vds | at most 1.5 V | 1.401 V | ff_1v32_m40c |
| switch_stress_pairs | at most 1.6 V | 1.519 V | ff_1v32_85c |
| dac_settling | at most 0.25 LSB | 0.00058 LSB | ff_1v32_85c |
| tracking_tau | at most 1.2 ns | 0.91 ns | ss_1v08_85c |
| walking_one | 0 misplaced bits | 0 | tt_1v20_27c |

The converter codes at typical for -0.7 to +0.7 V in 0.2 V steps were 49, 181, 313, 445, 577,
709, 842 and 974, with the trim code held at 127 (the corners run without mismatch). On the two
mismatch samples at typical the logic held codes 101 and 127. With the references fed through
10 ohm, each reference delivers about 27 uA on average at typical and up to 4.7 mA at the
moment pair 8 switches (6.7 mA at ff_1v32_m40c). The drawn core is 852.9 um2 and carries
94.4 fF of extracted wiring and restored gate fringe. The three planted faults (trim arrays
swapped, accumulator stepping the wrong way, one input-quad device on the other gate) failed
their rows. signoff/comparator.toml ended in SIGNOFF PASS and signoff/adc.toml in SIGNOFF OPEN:
every row that failed is in signoff/pending. CI took 39 minutes of wall time and 249
CPU-minutes on 8 cores, far over the 120 CPU-minute budget (CPU time note).

![comparator core layout, generated by layout/plot_comparator_core.py](doc/comparator_core_layout.png)

The list of what is not met or not built yet is signoff/pending, which CI prints.

## Tools

The project needs these on the machine:

- `signoff`, the project's sign-off command (`signoff help`). `signoff run signoff/adc.toml`
  judges every row of the specification. Only a last line of `SIGNOFF PASS` is signed off.
  `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending.
- ngspice 45 with d_cosim, Verilator 5 and Icarus Verilog 13.
- KLayout (with its Python) for the layout script and Magic for the extraction that the benches
  simulate.
- The IHP SG13G2 PDK under `$PDK_ROOT/ihp-sg13g2`.
- OpenROAD-flow-scripts with the ihp-sg13g2 platform in `$FLOW_HOME`, for the logic's flow.
- Python 3.11 with the packages in requirements.txt (numpy, scipy, pytest, and matplotlib for
  the datasheet plots).

## Running

Each of these two commands does all of its own set-up on a fresh machine (Python packages,
the co-simulation library):

| Command | What it does |
|---|---|
| `make typical` | the whole converter at typical: supply ramp, calibration, eight DC levels; prints the codes, the held trim code, INL, offset, gain, power and the reference currents. It takes about 28 minutes on one core (one ngspice thread) |
| `make test` | the unit tests, then `signoff run` whole on signoff/comparator.toml and signoff/adc.toml |

`signoff sim signoff/adc.toml BENCH --corner NAME` runs one bench at one corner, and
`python3 flow/run.py` runs the logic's flow alone. `make crossed` runs each block's shortest
bench at the crossed corners of signoff/crossed.toml (outside CI, Crossed corners note).
`python3 doc/datasheet_plots.py build/signoff/adc` redraws the datasheet's plots from a whole
run.

## Layout of the repository

| Path | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, and the top level sar_adc.spice |
| layout/ | the comparator core's layout script, its merged extraction and its picture |
| rtl/ | sar_logic.sv and its co-simulation wrappers |
| model/ | the real-number SystemVerilog model of the converter around rtl/sar_logic.sv |
| flow/ | the logic's stock OpenROAD flow: settings, constraints and the script that runs it |
| tb/ | RTL testbench around the model's blocks and reset test (Icarus) |
| benches/ | ngspice decks and the command benches |
| sarbench/ | measurement code: line fit, frame decoding, offset search, block simulations for the model, spectrum and noise referral, deck pieces |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | unit tests, test cases and planted faults |
| doc/ | design notes, the design review and the bench CPU times |
