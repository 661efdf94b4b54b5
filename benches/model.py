#!/usr/bin/env python3
"""Real-number model of the converter at a 4.9 MHz sine, its parameters from block simulations of this run."""

import copy
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sarbench import blocks, ngspice  # noqa: E402

CONVERSIONS = 8192
CYCLES = 4013
SAMPLE_RATE = 10e6
FULL_SCALE = 0.8
AMPLITUDE_DBFS = -1.0


def sine(code_gain=1.0):
    """The test tone, its input amplitude divided by the converter's code gain so that the codes
    carry it at -1 dBFS."""
    amplitude = FULL_SCALE * 10 ** (AMPLITUDE_DBFS / 20) / code_gain
    return {"kind": "sine", "amplitude_v": amplitude, "frequency_hz": CYCLES / CONVERSIONS * SAMPLE_RATE,
            "conversions": CONVERSIONS, "phase": 0.3}


def main():
    from sarbench import model, spectrum

    folder = ngspice.folder()
    try:
        values, summary = blocks.model_parameters(sine())
        gain = model.code_gain(values)
        values["input"] = sine(gain)
        (folder / "model_parameters.json").write_text(json.dumps(values, indent=1))
        result = model.run(values, folder / "model")
        analysis = spectrum.analyse(result["codes"], signal_bin=CYCLES)

        # the same run with twice the comparator's noise estimate, for the margin
        noisy = copy.deepcopy(values)
        noisy["comparator"]["noise_mv_rms"] *= 2
        noisy_result = model.run(noisy, folder / "model_2x_noise", image=result["image"])
        noisy_analysis = spectrum.analyse(noisy_result["codes"], signal_bin=CYCLES)
    except (ngspice.SimulationError, ValueError, RuntimeError, OSError) as failure:
        print(f"model failed: {failure}", file=sys.stderr)
        return 1
    (folder / "model_codes.txt").write_text("\n".join(str(code) for code in result["codes"]) + "\n")

    for name, value in summary.items():
        print(f"{name} = {value:.6g}")
    print(f"code_gain = {gain:.5f}")
    print(f"amplitude_v = {values['input']['amplitude_v']:.6f}")
    print(f"held_code = {result['held_code']}")
    print(f"sndr_db = {analysis.sndr_db:.3f}")
    print(f"sfdr_dbc = {analysis.sfdr_dbc:.3f}")
    print(f"snr_db = {analysis.snr_db:.3f}")
    print(f"thd_db = {analysis.thd_db:.3f}")
    print(f"enob = {analysis.enob:.3f}")
    print(f"signal_dbfs = {analysis.signal_dbfs:.3f}")
    print(f"sndr_2x_noise_db = {noisy_analysis.sndr_db:.3f}")
    print(f"sfdr_2x_noise_dbc = {noisy_analysis.sfdr_dbc:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
