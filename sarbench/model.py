"""Run the real-number model of the converter (model/*.sv) in Icarus."""

import math
import numbers
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / name for name in
           ("sampler.sv", "cap_dac_model.sv", "comparator_model.sv", "sar_adc_model.sv")]
SOURCES.append(ROOT / "rtl" / "sar_logic.sv")
ELEMENTS = [f"{pair}{half}" for pair in range(8, 0, -1) for half in "ab"] + ["lsb", "term"]
SETTLED_PAIRS = ("8", "7", "6")
STEP_NS = 0.25
MINUTES = 10


class ModelError(RuntimeError):
    pass


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ModelError(f"{what} must be a finite number, not {value!r}")
    return repr(float(value))


def _whole(value, what):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise ModelError(f"{what} must be a whole number, not {value!r}")
    return str(int(value))


def _numbers(values, what):
    if hasattr(values, "tolist"):
        values = values.tolist()
    if not isinstance(values, (list, tuple)) or not values:
        raise ModelError(f"{what} must be a non-empty list")
    return [_number(value, what) for value in values]


def parameter_text(params):
    """The model's parameter file, one key a line, ending with 'end'.

    Floats are written with repr, so that a clock period of 100/12 ns keeps its full
    precision and the frame period stays exactly 100 ns.
    """
    try:
        lines = [f"{name} {_number(params[name], name)}" for name in ("vdd", "vrefp", "vrefn", "vcm")]
        lines.append(f"clock_period_ns {_number(params['clock_period_ns'], 'clock_period_ns')}")

        sampler = params["sampler"]
        lines.append(f"sampler_step_ns {_number(sampler.get('step_ns', STEP_NS), 'step_ns')}")
        levels = _numbers(sampler["levels_v"], "sampler levels_v")
        taus = _numbers(sampler["tau_ns"], "sampler tau_ns")
        if len(levels) != len(taus):
            raise ModelError(f"{len(levels)} sampler levels against {len(taus)} time constants")
        lines += [f"sampler_tau {level} {tau}" for level, tau in zip(levels, taus)]
        levels = _numbers(sampler["instant_levels_v"], "sampler instant_levels_v")
        delays = _numbers(sampler["instant_ps"], "sampler instant_ps")
        if len(levels) != len(delays):
            raise ModelError(f"{len(levels)} sampler levels against {len(delays)} instants")
        lines += [f"sampler_instant {level} {delay}" for level, delay in zip(levels, delays)]
        levels = _numbers(sampler["pedestal_levels_v"], "sampler pedestal_levels_v")
        steps = _numbers(sampler["pedestal_mv"], "sampler pedestal_mv")
        if len(levels) != len(steps):
            raise ModelError(f"{len(levels)} sampler levels against {len(steps)} pedestals")
        lines += [f"sampler_pedestal {level} {step}" for level, step in zip(levels, steps)]
        lines.append(f"sampler_feedthrough {_number(sampler['feedthrough'], 'feedthrough')}")

        for side in ("p", "n"):
            dac = params["dac"][side]
            units = dac["units_ff"]
            if set(units) != set(ELEMENTS):
                raise ModelError(f"DAC side {side} has elements {sorted(units)}, expected {ELEMENTS}")
            for element in ELEMENTS:
                values = _numbers(units[element], f"DAC {side} {element}")
                lines.append(f"dac {side} {element} {len(values)} {' '.join(values)}")
            lines.append(f"dac {side} parasitic_ff {_number(dac['parasitic_ff'], 'parasitic_ff')}")

        settling = params["settling"]
        if set(map(str, settling)) != set(SETTLED_PAIRS):
            raise ModelError(f"settling must give pairs {SETTLED_PAIRS}, not {sorted(settling)}")
        for pair, fraction in settling.items():
            lines.append(f"settling {pair} {_number(fraction, f'settling {pair}')}")

        comparator = params["comparator"]
        codes = [_whole(code, "comparator code") for code in comparator["codes"]]
        offsets = _numbers(comparator["offset_mv"], "comparator offset_mv")
        if len(codes) != len(offsets) or not codes:
            raise ModelError(f"{len(codes)} comparator codes against {len(offsets)} offsets")
        lines += [f"comparator_offset {code} {offset}" for code, offset in zip(codes, offsets)]
        lines.append(f"comparator_noise_mv_rms {_number(comparator['noise_mv_rms'], 'noise_mv_rms')}")
        lines.append(f"comparator_seed {_whole(comparator['seed'], 'seed')}")

        source = params["input"]
        if source["kind"] == "sine":
            lines.append("input sine " + " ".join([
                _number(source["amplitude_v"], "amplitude_v"),
                _number(source["frequency_hz"], "frequency_hz"),
                _whole(source["conversions"], "conversions"),
                _number(source.get("phase", 0.0), "phase")]))
        elif source["kind"] == "levels":
            levels = _numbers(source["levels_v"], "input levels_v")
            lines.append(f"input levels {len(levels)} {' '.join(levels)}")
        else:
            raise ModelError(f"unknown input kind {source['kind']!r}")
    except (KeyError, TypeError, AttributeError) as missing:
        raise ModelError(f"the parameters lack or garble {missing}") from None
    lines.append("end")
    return "\n".join(lines) + "\n"


def code_gain(params):
    """Codes per ideal code of the model's transfer, the mean over both sides of the DAC's total
    capacitance with its top-plate parasitic against the total alone."""
    try:
        ratios = []
        for side in ("p", "n"):
            dac = params["dac"][side]
            total = sum(sum(values) for values in dac["units_ff"].values())
            ratios.append((total + dac["parasitic_ff"]) / total)
    except (KeyError, TypeError, AttributeError, ZeroDivisionError) as missing:
        raise ModelError(f"the DAC parameters lack or garble {missing}") from None
    return sum(ratios) / len(ratios)


def conversions_asked(params):
    source = params["input"]
    return source["conversions"] if source["kind"] == "sine" else len(source["levels_v"])


def _call(command, folder, what):
    try:
        done = subprocess.run(command, capture_output=True, text=True, cwd=folder, timeout=MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise ModelError(f"{what} timed out after {MINUTES} minutes") from None
    text = done.stdout + done.stderr
    (folder / f"{what}.log").write_text(text)
    if done.returncode != 0 or "error" in text.lower() or "fatal" in text.lower():
        raise ModelError(f"{what} failed (exit {done.returncode}): {text.strip()[-600:]}")
    return text


def _read_codes(path, count):
    if not path.exists():
        raise ModelError(f"the model wrote no {path.name}")
    codes = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        try:
            code = int(line)
        except ValueError:
            raise ModelError(f"{path.name} line {number} is not a code: {line!r}") from None
        if not 0 <= code <= 1023:
            raise ModelError(f"{path.name} line {number}: code {code} out of range")
        codes.append(code)
    if len(codes) != count:
        raise ModelError(f"{path.name} holds {len(codes)} codes, expected {count}")
    return codes


def _read_calibration(path):
    if not path.exists():
        raise ModelError(f"the model wrote no {path.name}")
    found = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) != 2:
            raise ModelError(f"{path.name}: cannot read {line!r}")
        try:
            found[words[0]] = int(words[1])
        except ValueError:
            raise ModelError(f"{path.name}: cannot read {line!r}") from None
    wanted = ("held_code", "cal_done_cycle", "cal_error", "decisions")
    if set(found) != set(wanted):
        raise ModelError(f"{path.name} holds {sorted(found)}, expected {wanted}")
    return found


def compile_model(folder):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    _call(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", "model.vvp"]
          + [str(source) for source in SOURCES], folder, "compile")
    return folder / "model.vvp"


def run(params, folder, image=None):
    """Run the model once in folder and return its codes and calibration.

    The result holds codes (a list), held_code, cal_done_cycle, cal_error, decisions (comparator
    decisions in the run) and image, the compiled model, which a further run can take. Any
    failure raises ModelError.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    params_file = folder / "model_params.txt"
    params_file.write_text(parameter_text(params))
    return run_file(params_file, folder, conversions_asked(params), image)


def run_file(params_file, folder, conversions, image=None):
    """Run the model on a parameter file that is already written, expecting that many codes."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    codes_file = folder / "model_codes.txt"
    calibration_file = folder / "model_calibration.txt"
    for stale in (codes_file, calibration_file):
        stale.unlink(missing_ok=True)

    image = Path(image) if image else compile_model(folder)
    _call(["vvp", "-n", str(image), f"+params={Path(params_file).resolve()}", f"+codes={codes_file.name}",
           f"+calibration={calibration_file.name}"], folder, "run")

    result = _read_calibration(calibration_file)
    result["codes"] = _read_codes(codes_file, conversions)
    result["image"] = image
    return result


def sampler_text(params):
    """Parameter file of the samplers' testbench (model/sampler_tb.sv)."""
    try:
        sampler = params["sampler"]
        lines = [f"vcm {_number(params['vcm'], 'vcm')}",
                 f"clock_period_ns {_number(params['clock_period_ns'], 'clock_period_ns')}",
                 f"frame_period_ns {_number(params['frame_period_ns'], 'frame_period_ns')}",
                 f"sampler_step_ns {_number(sampler.get('step_ns', STEP_NS), 'step_ns')}"]
        for key, levels_key, values_key in (("sampler_tau", "levels_v", "tau_ns"),
                                             ("sampler_instant", "instant_levels_v", "instant_ps"),
                                             ("sampler_pedestal", "pedestal_levels_v", "pedestal_mv")):
            levels = _numbers(sampler[levels_key], f"sampler {levels_key}")
            values = _numbers(sampler[values_key], f"sampler {values_key}")
            if len(levels) != len(values):
                raise ModelError(f"{len(levels)} sampler levels against {len(values)} values of {values_key}")
            lines += [f"{key} {level} {value}" for level, value in zip(levels, values)]
        lines.append(f"sampler_feedthrough {_number(sampler['feedthrough'], 'feedthrough')}")
        source = params["input"]
        lines.append("sine " + " ".join([_number(source["amplitude_v"], "amplitude_v"),
                                         _number(source["frequency_hz"], "frequency_hz"),
                                         _number(source.get("phase", 0.0), "phase")]))
        lines.append(f"frames {_whole(source['frames'], 'frames')}")
    except (KeyError, TypeError, AttributeError) as missing:
        raise ModelError(f"the sampler parameters lack or garble {missing}") from None
    lines.append("end")
    return "\n".join(lines) + "\n"


def run_sampler(params, folder, sources=None, sides=False):
    """Both samplers alone on a sine, one frame per params['frame_period_ns'].

    Returns a list of (first, last) differential held values in V, read at the first and last
    decision of each frame (0.5 and 9.5 clock periods after the falling edge of sample), or with
    sides a list of (first P, first N, last P, last N). sources replaces the sampler's source
    file, for tests on a changed copy.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    params_file = folder / "sampler_params.txt"
    params_file.write_text(sampler_text(params))
    held_file = folder / "sampler_held.txt"
    held_file.unlink(missing_ok=True)
    files = [str(Path(source)) for source in (sources or [ROOT / "model" / "sampler.sv"])]
    _call(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", "sampler.vvp",
           *files, str(ROOT / "model" / "sampler_tb.sv")], folder, "compile")
    _call(["vvp", "-n", "sampler.vvp", f"+params={params_file}", f"+held={held_file.name}"], folder, "run")
    if not held_file.exists():
        raise ModelError("the sampler testbench wrote no held values")
    held = []
    for number, line in enumerate(held_file.read_text().splitlines(), 1):
        try:
            first_p, first_n, last_p, last_n = (float(word) for word in line.split())
        except ValueError:
            raise ModelError(f"{held_file.name} line {number} is not four values: {line!r}") from None
        if not all(map(math.isfinite, (first_p, first_n, last_p, last_n))):
            raise ModelError(f"{held_file.name} line {number} holds a value that is not a number")
        held.append((first_p, first_n, last_p, last_n) if sides else (first_p - first_n, last_p - last_n))
    if len(held) != params["input"]["frames"]:
        raise ModelError(f"{held_file.name} holds {len(held)} frames, expected {params['input']['frames']}")
    return held
