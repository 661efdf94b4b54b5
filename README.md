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

All figures are from one whole `signoff run signoff/adc.toml` of this revision on the
schematic netlists with estimated wire loads (no block is drawn or extracted yet), except the
logic rows, which come from the RTL. The worst corner is given where a row runs at several.

| Row | Limit | Result | Worst at | Source |
|---|---|---|---|---|
| decision_time | at most 3.0 ns | 1.61 ns | ss_1v08_m40c | schematic |
| trim_range_low | at most -30 mV | -47.2 mV | ss_1v08_m40c (5 corners, -99.5 to -47.2) | schematic |
| trim_range_high | at least 30 mV | 47.2 mV | ss_1v08_m40c (5 corners, 47.2 to 99.5) | schematic |
| offset_after_trim | within +-1.6 mV | 0.61 mV | ff_1v32_85c sample 8 (40 samples, -0.55 to 0.61) | schematic and RTL |
| offset_before_trim | reported | -3.75 to 10.0 mV | 40 samples, 5 corners | schematic |
| dc_linearity_typical | at most 1 LSB | 0.40 LSB | tt_1v20_27c | schematic and RTL |
| dc_linearity | at most 1 LSB | 0.40 LSB | tt_1v20_27c (5 corners, 0.31 to 0.40) | schematic and RTL |
| converter_offset | within +-2 LSB | 0.00 LSB | every corner | schematic and RTL |
| converter_gain | reported | 1.028 to 1.033 | 5 corners | schematic and RTL |
| power | at most 200 uW | 82.6 uW | tt_1v20_27c | schematic |
| model_agreement | at most 1 LSB | not measured | | model not built |
| sndr, sfdr | at least 56 dB, 65 dBc | not measured | | model not built |
| logic_bench | 0 failures | 0 of 13786 checks | | RTL, Icarus |
| logic_reset | 0 unknowns | 0 | | RTL, Icarus |
| flow rows | | not measured | | flow not set up |

The project's own rows, from the same run:

| Row | Limit | Result | Worst at |
|---|---|---|---|
| trim_step | 0.28 to 1.0 mV | 0.363 to 0.770 mV | ss_1v08_m40c and ff_1v32_85c |
| trim_loop_case (+10 mV held in calibration) | within +-1.0 mV | -0.05 mV | tt_1v20_27c |
| dac_settling | at most 0.25 LSB | 0.00045 LSB | ff_1v32_85c |
| tracking_tau | at most 1.2 ns | 0.91 ns | ss_1v08_85c |
| walking_one | 0 misplaced bits | 0 | tt_1v20_27c |

The converter codes at typical for -0.7 to +0.7 V in 0.2 V steps were 50, 182, 314, 446, 577,
709, 841 and 973, with the trim code held at 127 (the adc bench runs without mismatch). The
planted faults (trim arrays swapped, accumulator stepping the wrong way) both failed their rows.
signoff ended in SIGNOFF OPEN: every row that failed is in signoff/pending.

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
- Python 3.11 with the packages in requirements.txt (numpy, scipy, pytest).

## Running

Each of these two commands does all of its own set-up on a fresh machine (Python packages,
the co-simulation library):

| Command | What it does |
|---|---|
| `make typical` | the whole converter at typical: supply ramp, calibration, eight DC levels; prints the codes, the held trim code, INL, offset, gain and power |
| `make test` | the unit tests, then `signoff run` whole on signoff/comparator.toml and signoff/adc.toml |

`signoff sim signoff/adc.toml BENCH --corner NAME` runs one bench at one corner.

## Layout of the repository

| Path | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, and the top level sar_adc.spice |
| layout/ | the comparator core's layout script, its merged extraction and its picture |
| rtl/ | sar_logic.sv and its co-simulation wrappers |
| tb/ | RTL testbench and reset test (Icarus) |
| benches/ | ngspice decks and the command benches |
| sarbench/ | measurement code: line fit, frame decoding, ramp offset, deck pieces |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | unit tests, test cases and planted faults |
| doc/ | design notes, the design review and the bench CPU times |
