# cumulative-trim-adc

cumulative-trim-adc is a 10-bit, 10 MS/s fully differential SAR ADC for the I/Q baseband
of a zero-IF receiver, on IHP SG13G2 sg13_lv devices, for 1.08 to 1.32 V and -40 to 85 C.
At every power-up an up/down accumulator trims the offset of its strong-arm comparator with
binary trim capacitors, so the converter's own DC offset stays within 2 LSB with no factory
step. The input is sampled on the top plates of a split binary-weighted cap_cmim DAC through
bootstrapped switches, and the DAC keeps the comparator input at the common mode through the
whole conversion, so the offset trimmed at power-up is the offset that every conversion sees.

| Item | Value |
|---|---|
| Resolution | 10 bit, offset binary (code 512 just above zero) |
| Sample rate | 10 MS/s from a 120 MHz clock, 12 cycles a conversion |
| Full scale | +-0.8 V differential (VREFP 1.0 V, VREFN 0.2 V, VCM 0.6 V), 1 LSB = 1.5625 mV |
| Supply | 1.08 to 1.32 V, sg13_lv devices, -40 to 85 C |

```
 vinp --[bootstrap_switch]--+-- top_p --[cap_dac P]-- vrefp vrefn vcm
                            |                ^ down_p up_p lsb_p cm_short
                            +--> comparator_core (strong-arm, trimp/trimn caps)
                            |        ^ clk_cmp = clk & comp_en (kit cells)
 vinn --[bootstrap_switch]--+-- top_n --[cap_dac N]       |
                                     outp/outn --> sr_latch --> decision
 clk, rst_n --> sar_logic (SystemVerilog, d_cosim with Verilator) --> data[9:0], valid
```

## Results

RESULTS_TABLE

Every figure above is from a transistor-level schematic simulation in ngspice (no block is
drawn or extracted yet) or, where it says so, from the RTL. The list of what is not met or not
built yet is signoff/pending, which CI prints.

## Tools

The project needs these on the machine:

- `signoff`, the project's sign-off command (`signoff help`). `signoff run signoff/adc.toml`
  judges every row of the specification. Only a last line of `SIGNOFF PASS` is signed off.
  `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending.
- ngspice 45 with d_cosim, Verilator 5 and Icarus Verilog 13.
- The IHP SG13G2 PDK under `$PDK_ROOT/ihp-sg13g2`.
- Python 3.11 with the packages in requirements.txt (numpy, scipy, pytest).

## Running

Each of these two commands does all of its own set-up on a fresh machine (Python packages,
the co-simulation library):

| Command | What it does |
|---|---|
| `make typical` | the whole converter at typical: supply ramp, calibration, eight DC levels; prints the codes, the held trim code, INL, offset, gain and power |
| `make test` | the unit tests, then `signoff run signoff/adc.toml` whole |

`signoff sim signoff/adc.toml BENCH --corner NAME` runs one bench at one corner.

## Layout of the repository

| Path | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, and the top level sar_adc.spice |
| rtl/ | sar_logic.sv and its co-simulation wrappers |
| tb/ | RTL testbench and reset test (Icarus) |
| benches/ | ngspice decks and the command benches |
| sarbench/ | measurement code: line fit, frame decoding, ramp offset, deck pieces |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | unit tests, test cases and planted faults |
| doc/ | design notes, the design review and the bench CPU times |
