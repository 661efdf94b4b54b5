#!/usr/bin/env python3
"""Comparator decision time 0.8 mV beyond its offset at trim codes away from the middle."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sarbench import deck, frames, ngspice  # noqa: E402
from sarbench.offset import offsets_mv, trim_bits  # noqa: E402

# A 4-sigma offset before trim (about 17 mV) moves the held code about 45 codes at ss, -40 C.
CODES = [82, 172]
WINDOW_MV = 40.0
OVERDRIVE = 0.8e-3
PERIOD = frames.PERIOD


def decision_deck(codes, offsets_volts):
    """Each code on its own comparator, inputs at offset - 0.8 mV, + 0.8 mV, - 0.8 mV in cycles 2 to 4.

    Cycle 1 follows the supply ramp too closely: at code 172 and ss, -40 C its decision came
    out high 0.8 mV below the offset that the search then read in its second cycle.
    """
    lines = [deck.kit_cells(["sg13g2_buf_1", "sg13g2_buf_4", "sg13g2_tiehi", "sg13g2_tielo"]),
             "xtiehigh high vdd 0 sg13g2_tiehi",
             "xtielow low vdd 0 sg13g2_tielo",
             "vsupply vdd 0 pwl(0 0 1n {vdd})",
             f"vclock clock_source 0 pulse(0 {{vdd}} 1.95n 100p 100p {PERIOD / 2 - 100e-12:.6g} {PERIOD:.6g})",
             "rclock clock_source clock_in 100",
             "xclock clk clock_in vdd 0 sg13g2_buf_4"]
    measures = []
    for code, offset in zip(codes, offsets_volts):
        bits_p, bits_n = trim_bits(code)
        ties = [("high" if bit else "low") for bits in (bits_p, bits_n) for bit in reversed(bits)]
        plates = " ".join(f"c{code}_{name}" for name in deck.PLATES)
        low, high = offset - OVERDRIVE, offset + OVERDRIVE
        for node, sign in (("inp", 1), ("inn", -1)):
            first, second = sign * low / 2, sign * high / 2
            lines += [f"v{node}{code} {node}{code}_source 0 pwl(0 {{vcm{first:+.7f}}} 14.8n {{vcm{first:+.7f}}}"
                      f" 14.9n {{vcm{second:+.7f}}} 23.13n {{vcm{second:+.7f}}} 23.23n {{vcm{first:+.7f}}})",
                      f"r{node}{code} {node}{code}_source {node}{code} 100",
                      f"xdac{node}{code} {node}{code} 0 cap_cmim w=47.6u l=47.6u"]
        lines += [f"xcmp{code} inp{code} inn{code} clk outp{code} outn{code} {plates} vdd 0 comparator_core",
                  f"xtrim{code} {' '.join(ties)} {plates} vdd 0 trim_driver",
                  f"xlatch{code} outn{code} outp{code} q{code} qb{code} vdd 0 sr_latch",
                  f"xread{code} decision{code} q{code} vdd 0 sg13g2_buf_1"]
        # both latch checks enter the figure with zero weight, so a wrong decision fails it
        measures += [
            f".meas tran latched_plus{code} when v(q{code})='vdd/2' rise=1 td=16.3n",
            f".meas tran latched_minus{code} when v(q{code})='vdd/2' fall=1 td=24.6n",
            f".meas tran plus{code} trig v(clk) val='vdd/2' rise=1 td=16.3n targ v(outn{code}) val='vdd/2' fall=1 td=16.3n",
            f".meas tran minus{code} trig v(clk) val='vdd/2' rise=1 td=24.6n targ v(outp{code}) val='vdd/2' fall=1 td=24.6n",
            f".meas tran decision{code}_ns param='max(plus{code}, minus{code})*1e9"
            f" + 0*latched_plus{code} + 0*latched_minus{code}'",
        ]
    return "\n".join(lines + [".tran 10p 30.8n"] + measures)


def main():
    try:
        offsets = offsets_mv(CODES, WINDOW_MV, name="decision_offsets")
        text = ngspice.run("decision_trim", decision_deck(CODES, [mv / 1e3 for mv in offsets]))
        times = []
        for code in CODES:
            found = ngspice.values(text, f"decision{code}_ns")
            if len(found) != 1:
                raise ngspice.SimulationError(f"decision{code}_ns gave {found}")
            times.append(found[0])
    except (ngspice.SimulationError, ValueError) as failure:
        print(f"decision_trim failed: {failure}", file=sys.stderr)
        return 1
    for code, offset, time in zip(CODES, offsets, times):
        print(f"offset_code{code}_mv = {offset:.4f}")
        print(f"decision_code{code}_ns = {time:.4f}")
    print(f"decision_ns = {max(times):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
