"""Comparator input offset at forced trim codes, by bisection inside one ngspice session."""

import math
import re

from sarbench import deck, frames, ngspice, ramp

RESOLUTION_MV = 0.01
# outputs this share of the supply apart show which way a late decision goes
SPLIT = 0.01
# trials farther than this from the offset must find the latch set their way
LATCH_MARGIN_MV = 0.5
PERIOD_NS = frames.PERIOD_NS
FIRST_EDGE_NS = 1.5
BITS = 7

TRIAL = re.compile(r"^trial\b.*$", re.M)
DRAWN = re.compile(r"^(@\S+\[\w+\])\s*=\s*(\S+)\s*$", re.M)


def trim_bits(code):
    """Unit counts of the two arrays for an 8-bit code, as trimp and trimn bit lists (bit 0 first)."""
    if not 0 <= code <= 254:
        raise ValueError(f"trim code {code} is outside 0..254")
    units_p = (code + 1) >> 1
    units_n = 127 - (code >> 1)
    return ([(units_p >> k) & 1 for k in range(BITS)],
            [(units_n >> k) & 1 for k in range(BITS)])


def trial_lines(text):
    """(code, vin_mv, q, outp, outn, vdd) of every trial line, 'trial CODE VIN Q OUTP OUTN VDD' in volts."""
    found = []
    for line in TRIAL.findall(text):
        fields = line.split()
        if len(fields) != 7:
            raise ValueError(f"garbled trial line: {line!r}")
        try:
            code = int(fields[1])
            vin, q, outp, outn, vdd = (float(field) for field in fields[2:])
        except ValueError:
            raise ValueError(f"garbled trial line: {line!r}") from None
        if not all(math.isfinite(value) for value in (vin, q, outp, outn, vdd)) or vdd <= 0:
            raise ValueError(f"garbled trial line: {line!r}")
        found.append((code, vin * 1e3, q, outp, outn, vdd))
    return found


def decision(outp, outn, vdd):
    """1 or 0 from the comparator's outputs at the read, or None when they have not split.

    A trial within about 10 uV of the offset may still be regenerating at the read (from the
    reset state at ss, 1.08 V, -40 C); its outputs have then split the way that it goes.
    """
    if abs(outp - outn) < SPLIT * vdd:
        return None
    return int(outp > outn)


def read_trials(text):
    """Trials that the search printed, as {code: [(vin_mv, decision), ...]}.

    The decision is the comparator's own (see decision); a trial whose outputs have not split
    raises ValueError.
    """
    trials = {}
    for code, vin_mv, q, outp, outn, vdd in trial_lines(text):
        found = decision(outp, outn, vdd)
        if found is None:
            raise ValueError(f"comparator unresolved: trial {code} {vin_mv / 1e3:g} {q:g} {outp:g} {outn:g} {vdd:g}")
        trials.setdefault(code, []).append((vin_mv, found))
    return trials


def latch_misses(text, offsets, margin_mv=LATCH_MARGIN_MV):
    """Trials farther than margin_mv from their code's offset ({code: mV}) whose latch, read at
    the end of the reset phase, does not hold the comparator's decision."""
    misses = []
    for code, vin_mv, q, outp, outn, vdd in trial_lines(text):
        if code not in offsets or abs(vin_mv - offsets[code]) <= margin_mv:
            continue
        wanted = decision(outp, outn, vdd)
        if not (q > 0.8 * vdd if wanted else q < 0.2 * vdd):
            misses.append(f"trial {code} at {vin_mv:.4f} mV: latch {q:.3f} V for decision {wanted}")
    return misses


def offset_mv(trials, resolution_mv=RESOLUTION_MV):
    """Offset from one code's trials, (vin_mv, decision) pairs: the middle of the bracket between a 0 and a 1."""
    if not trials:
        raise ValueError("no trials for this code")
    inputs, decisions = zip(*trials)
    return ramp.offset(inputs, decisions, widest=resolution_mv)


def steps_for(window_mv, resolution_mv=RESOLUTION_MV):
    return math.ceil(math.log2(2 * window_mv / resolution_mv))


def drawn_lines(parameters):
    """Control lines that print device parameters, such as @n.xcmp.xinputp.nsg13_lv_nmos[delvto]."""
    return [f"print {parameter}" for parameter in parameters]


def read_drawn(text, parameters):
    """Values of the printed device parameters, as {parameter: value}.

    A parameter that was not printed, or printed twice with different values, raises ValueError.
    """
    found = {}
    for name, value in DRAWN.findall(text):
        try:
            number = float(value)
        except ValueError:
            raise ValueError(f"garbled parameter line: {name} = {value}") from None
        if not math.isfinite(number):
            raise ValueError(f"garbled parameter line: {name} = {value}")
        if found.setdefault(name.lower(), number) != number:
            raise ValueError(f"{name} changed inside one session")
    missing = [parameter for parameter in parameters if parameter.lower() not in found]
    if missing:
        raise ValueError(f"not printed: {', '.join(missing)}")
    return {parameter: found[parameter.lower()] for parameter in parameters}


def same_draw(first, second):
    """Raise ValueError unless two sessions printed exactly the same device parameters."""
    if set(first) != set(second):
        raise ValueError("the two sessions printed different device parameters")
    differ = [name for name in first if first[name] != second[name]]
    if differ:
        name = differ[0]
        raise ValueError(f"mismatch draws differ between sessions: {name} is {first[name]:.10g} "
                         f"and {second[name]:.10g}")


def search_deck(codes, windows_mv, centres_mv=None, parameters=(), options="", resolution_mv=RESOLUTION_MV,
                temperature=None):
    """Netlist and control block that bisect the offset at each code in turn.

    The input moves by alter on the differential sources, so only a new code needs reset. Each
    trial starts from the operating point at full supply with the clock low, which is the
    comparator's reset state. It reads the comparator's outputs 0.1 ns before the first falling
    edge, and the latch 0.3 ns before the next rising edge. The time step is held to 50 ps: at
    100 ps the offsets at codes 126 and 128 moved by up to 0.09 mV at ff, 1.32 V, 85 C.
    """
    centres_mv = centres_mv or [0.0] * len(codes)
    period = PERIOD_NS
    first = FIRST_EDGE_NS
    read = first + period / 2 - 0.1
    read_latch = first + period - 0.3
    lines = [
        deck.kit_cells(["sg13g2_buf_1", "sg13g2_buf_4"]),
        "",
        # comparator first, so that its mismatch draws do not depend on the rest of the deck
        "xcmp inp inn clk outp outn " + " ".join(deck.PLATES) + " vdd 0 comparator_core",
        "xtrim " + " ".join(deck.TRIM) + " " + " ".join(deck.PLATES) + " vdd 0 trim_driver",
        "xlatch outn outp q qb vdd 0 sr_latch",
        "xread decision q vdd 0 sg13g2_buf_1",
        "",
        "* trim bits, set for each code by alterparam",
        ".param " + " ".join(f"bit{side}{k}=0" for side in "pn" for k in range(BITS)),
    ]
    for side in "pn":
        for k in range(BITS):
            lines.append(f"vtrim{side}{k} trim{side}{k}_source 0 {{vdd*bit{side}{k}}}")
            lines.append(f"rtrim{side}{k} trim{side}{k}_source trim{side}{k} 100")
    lines += [
        "",
        "* full supply from the operating point on, then the clock through a kit buffer",
        "vsupply vdd 0 {vdd}",
        f"vclock clock_source 0 pulse(0 {{vdd}} {first - 0.05:.3f}n 100p 100p"
        f" {period / 2 - 0.1:.4f}n {period:.4f}n)",
        "rclock clock_source clock_in 100",
        "xclock clk clock_in vdd 0 sg13g2_buf_4",
        "",
        "* inputs through a DAC-sized source",
        "vcommonp inp_common 0 {vcm}",
        "vcommonn inn_common 0 {vcm}",
        "vdiffp inp_source inp_common 0",
        "vdiffn inn_source inn_common 0",
        "rinp inp_source inp 100",
        "rinn inn_source inn 100",
        "xdacp inp 0 cap_cmim w=47.6u l=47.6u",
        "xdacn inn 0 cap_cmim w=47.6u l=47.6u",
        "",
        *([f".options {options}"] if options else []),
        ".control",
        "set num_threads=1",
        "save v(q) v(outp) v(outn) v(vdd)",
    ]
    for code, window, centre in zip(codes, windows_mv, centres_mv):
        steps = steps_for(window, resolution_mv)
        bits_p, bits_n = trim_bits(code)
        lines += [f"alterparam bitp{k}={bit}" for k, bit in enumerate(bits_p)]
        lines += [f"alterparam bitn{k}={bit}" for k, bit in enumerate(bits_n)]
        lines.append("reset")
        if temperature is not None:
            # reset reloads the header's .temp, so the other temperature is set again after it
            lines.append(f"option temp={temperature:g}")
        lines += [
            f"let low = {(centre - window) / 1e3:.6g}",
            f"let high = {(centre + window) / 1e3:.6g}",
            f"repeat {steps}",
            "  let trial_vin = (low + high) / 2",
            "  let half_p = trial_vin / 2",
            "  let half_n = -trial_vin / 2",
            "  alter vdiffp dc = $&half_p",
            "  alter vdiffn dc = $&half_n",
            f"  tran 10p {read_latch + 0.02:.4f}n 0 50p",
            "  let level_q = 99",
            "  let level_outp = 99",
            "  let level_outn = 99",
            "  let level_vdd = 99",
            f"  meas tran level_q find v(q) at={read_latch:.4f}n",
            f"  meas tran level_outp find v(outp) at={read:.4f}n",
            f"  meas tran level_outn find v(outn) at={read:.4f}n",
            f"  meas tran level_vdd find v(vdd) at={read:.4f}n",
            "  if level_q > 10 | level_outp > 10 | level_outn > 10 | level_vdd > 10",
            f"    echo error: a measure failed at code {code}",
            "    quit",
            "  end",
            f"  echo trial {code} $&trial_vin $&level_q $&level_outp $&level_outn $&level_vdd",
            "  if level_outp > level_outn",
            "    let high = trial_vin",
            "  else",
            "    let low = trial_vin",
            "  end",
            "  destroy all",
            "end",
        ]
    lines += drawn_lines(parameters)
    lines.append(".endc")
    return "\n".join(lines)


def search(codes, window_mv=64.0, name="offset", centre_mv=0.0, parameters=(), options="",
           resolution_mv=RESOLUTION_MV, temperature=None):
    """Offsets in mV at each trim code and the printed device parameters, from one session.

    window_mv is the half-width of the search and centre_mv its middle, one value or one for each
    code. parameters are device parameters to print after the search (see read_drawn),
    options a .options line that overrides the configuration's for this session, and
    temperature one in C that replaces the corner's. A code
    whose decision does not change inside its window raises ValueError; ngspice errors raise
    ngspice.SimulationError.
    """
    codes = list(codes)
    if not codes:
        raise ValueError("no trim codes given")
    for code in codes:
        trim_bits(code)
    if len(set(codes)) != len(codes):
        raise ValueError("each code may be searched once a session")
    windows = per_code(window_mv, codes)
    centres = per_code(centre_mv, codes)
    if min(windows) <= 0:
        raise ValueError("give one positive window, or one for each code")
    text = ngspice.run(name, search_deck(codes, windows, centres, parameters, options, resolution_mv,
                                         temperature))
    if temperature is not None and f"TEMP = {temperature:f}" not in text:
        raise ngspice.SimulationError(f"{name}: ngspice never simulated at {temperature:g} C")
    trials = read_trials(text)
    results = []
    for code, window in zip(codes, windows):
        found = trials.get(code)
        steps = steps_for(window, resolution_mv)
        if not found or len(found) != steps:
            raise ValueError(f"code {code}: expected {steps} trials, found {len(found or [])}")
        results.append(offset_mv(found, resolution_mv))
    misses = latch_misses(text, dict(zip(codes, results)))
    if misses:
        raise ValueError(f"the latch did not follow the comparator: {'; '.join(misses[:3])}")
    return results, read_drawn(text, parameters)


def per_code(value, codes):
    values = [value] * len(codes) if isinstance(value, (int, float)) else list(value)
    if len(values) != len(codes):
        raise ValueError("give one value, or one for each code")
    return [float(item) for item in values]


def offsets_mv(codes, window_mv=64.0, name="offset"):
    """Input offset in mV at each trim code, all in one ngspice session (one mismatch draw).

    window_mv is the half-width of the search, one value or one for each code. A code whose
    decision does not change inside its window raises ValueError; ngspice errors raise
    ngspice.SimulationError.
    """
    return search(codes, window_mv, name)[0]
