"""Block simulations that give the real-number model its parameters, at the corner and sample of the run."""

import math
import os
import re
from pathlib import Path

import numpy as np

from sarbench import deck, frames, ngspice, offset

PERIOD = frames.PERIOD
RAMP = 10e-9
UNIT_MISMATCH = 0.01
ELEMENTS = [f"{bit}{half}" for bit in range(8, 0, -1) for half in "ab"] + ["lsb", "term"]
TRACK_POINTS = 5
# the architecture's tracking budget, 14 time constants in the 16.7 ns of tracking
TRACK_BUDGET_NS = 1.2
# the block rows' figures, printed again by the model bench from the same runs
DAC_FIGURES = ["settle_lsb", "settle_tau_ns", "dac_gain", "cm_short_ohm"]
TRACK_FIGURES = ["track_tau_ns", "track_lsb", "pedestal_lsb", "droop_lsb", "bootstrap_uw", "instant_spread_ps",
                 "feedthrough"]
# the sample instant may move by this much with the level; beyond it the deck measured nonsense
INSTANT_LIMIT_PS = 1000.0
PEDESTAL_LIMIT_MV = 50.0
OFFSET_CODES = [0, 127, 254]
OFFSET_WINDOWS_MV = [160.0, 40.0, 160.0]
OFFSET_RESOLUTION_MV = 0.05
# as in the trim bench's search, which moved no offset by more than 0.03 mV at 1e-3, and on the
# trapezoidal rule, which costs less
OFFSET_OPTIONS = "reltol=1e-3 method=trap"
NOISE_SEED = 20261


# netlist

def subcircuits(text):
    """Subcircuits of a netlist as {name: (ports, instance lines)}, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    found = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)\s+(.*?)$(.*?)^\.ends\b", joined, re.M | re.S | re.I):
        ports = [port for port in match.group(2).split() if "=" not in port]
        lines = [line.strip() for line in match.group(3).splitlines()
                 if line.strip() and not line.lstrip().startswith("*")]
        found[match.group(1).lower()] = (ports, lines)
    return found


def parameters(fields):
    return {key.lower(): value for key, value in (field.split("=", 1) for field in fields if "=" in field)}


def mim_units(cells, name):
    """Every cap_cmim under subcircuit NAME, as (w, l) in metres."""
    units = []
    for line in cells[name][1]:
        fields = line.split()
        if not fields[0].lower().startswith("x"):
            continue
        nodes = [field for field in fields[1:] if "=" not in field]
        child = nodes[-1].lower()
        if child == "cap_cmim":
            values = parameters(fields)
            units.append((si(values["w"]), si(values["l"])))
        elif child in cells:
            units += mim_units(cells, child)
    return units


def si(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)\w*", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def dac_units(text):
    """The units of one cap_dac side, {element: [(w, l), ...]}, and its explicit top-plate capacitance
    to fixed nets.

    Elements are named as in the DAC: pair 8 half a is '8a' (bottom8a), the lsb unit 'lsb' and the
    termination unit, tied to vrefn, 'term'. Wiring from the top plate to a bottom plate moves
    with that element, so it adds to the element rather than to the parasitic.
    """
    cells = subcircuits(text)
    if "cap_dac" not in cells:
        raise ValueError("the netlist holds no cap_dac")
    ports, lines = cells["cap_dac"]
    elements = {}
    explicit = 0.0
    for line in lines:
        fields = line.split()
        nodes = [field for field in fields[1:] if "=" not in field]
        kind = fields[0][0].lower()
        if kind == "c" and "top" in nodes[:2]:
            other = nodes[1] if nodes[0] == "top" else nodes[0]
            if not other.lower().startswith("bottom"):
                explicit += si(nodes[2])
            continue
        if kind != "x" or nodes[0] != "top":
            continue
        child = nodes[-1].lower()
        units = mim_units(cells, child) if child in cells else []
        if child == "cap_cmim":
            units = [(si(parameters(fields)["w"]), si(parameters(fields)["l"]))]
        if not units:
            continue
        bottom = nodes[1].lower()
        match = re.fullmatch(r"bottom(\d)([ab])|bottom(lsb)|(vrefn)", bottom)
        if not match:
            raise ValueError(f"DAC units on an unknown bottom plate: {line}")
        name = match.group(3) or ("term" if match.group(4) else match.group(1) + match.group(2))
        elements.setdefault(name, []).extend(units)
    unknown = sorted(set(elements) - set(ELEMENTS))
    if unknown:
        raise ValueError(f"cap_dac has units on unknown elements {', '.join(unknown)}")
    missing = [name for name in ELEMENTS if name not in elements]
    if missing:
        raise ValueError(f"cap_dac has no units on {', '.join(missing)}")
    return elements, explicit


def mim_farads(w, l, area_scale):
    """cap_cmim from the kit's model: area part scaled by the corner, fringe of 40 aF/um."""
    width, length = w * 1e6, l * 1e6
    return (1.5e-15 * area_scale * width * length + 40e-18 * 2 * (width + length))


def header_text():
    try:
        return Path(os.environ["SIGNOFF_HEADER"]).read_text()
    except KeyError:
        raise ngspice.SimulationError("SIGNOFF_HEADER is not set; run the bench through signoff") from None


def cap_corner_scale(header):
    """Area factor of cap_cmim in the header's capacitor corner (typ 1, wcs 1.1, bcs 0.9)."""
    match = re.search(r"cornerCAP\.lib\s+cap_(typ|wcs|bcs)", header, re.I)
    if not match:
        raise ValueError("the header names no capacitor corner")
    return {"typ": 1.0, "wcs": 1.1, "bcs": 0.9}[match.group(1).lower()]


def has_mismatch(header):
    return "_mismatch" in header


def unit_values_ff(elements, area_scale, seed, side):
    """Each unit's capacitance in fF, with the kit's mismatch (1 % over the square root of the area in um2)
    drawn from the sample's seed when the run has mismatch (seed not None)."""
    generator = np.random.default_rng([seed, side]) if seed is not None else None
    values = {}
    for name in ELEMENTS:
        units = []
        for w, l in elements[name]:
            nominal = mim_farads(w, l, area_scale) * 1e15
            if generator is not None:
                nominal *= 1 + UNIT_MISMATCH / math.sqrt(w * l * 1e12) * generator.standard_normal()
            units.append(nominal)
        values[name] = units
    return values


# decks

def plates(code):
    """DC plate levels of the two trim arrays at a code: a set bit pulls its plate to vss."""
    bits_p, bits_n = offset.trim_bits(code)
    lines = []
    for side, bits in (("p", bits_p), ("n", bits_n)):
        for k, bit in enumerate(bits):
            lines.append(f"vplate{side}{k} plate{side}{k} 0 {'0' if bit else '{vdd}'}")
    return "\n".join(lines)


def ramped(name, node, value, resistance=None):
    target = node if resistance is None else f"{node}_source"
    line = f"v{name} {target} 0 pwl(0 0 {RAMP:g} {value})"
    if resistance is not None:
        line += f"\nr{name} {target} {node} {resistance:g}"
    return line


def printed(text, names):
    found = {}
    for name in names:
        values = ngspice.values(text, name)
        if not values:
            raise ValueError(f"{name} was not printed")
        found[name] = values[-1]
    return found


def bench_deck(name):
    """A plain bench deck of the project as the body of a run, with the kit cells that it uses.

    The model's block simulations run the very decks of the block rows, so the stimulus is
    written once."""
    text = (ngspice.root() / "benches" / f"{name}.sp").read_text()
    return deck.kit_cells(sorted(set(re.findall(r"\bsg13g2_\w+", text)))) + "\n" + text


def dac_step(pair8_share):
    """Top-plate gain of the pair 8 step, the unsettled fraction of pairs 8, 7 and 6 at the next
    rising edge, and the deck's own figures, from benches/dac_settling.sp.

    pair8_share is pair 8's share of the DAC's own capacitance (both halves, 0.5 as drawn), so
    that the step without a top-plate parasitic is pair8_share times the reference span.
    """
    names = ["span_v", "held_v"] + [f"{kind}{bit}_v" for bit in (8, 7, 6) for kind in ("edge", "final")]
    text = ngspice.run("model_dac", bench_deck("dac_settling"))
    result = printed(text, names + DAC_FIGURES)
    before = {8: result["held_v"], 7: result["final8_v"], 6: result["final7_v"]}
    ideal = -result["span_v"] * pair8_share
    gain = (result["final8_v"] - before[8]) / ideal
    settling = {}
    for bit in (8, 7, 6):
        step = result[f"final{bit}_v"] - before[bit]
        if abs(step) < 1e-6:
            raise ValueError(f"pair {bit} did not step")
        settling[str(bit)] = (result[f"final{bit}_v"] - result[f"edge{bit}_v"]) / step
    if not 0.5 < gain < 1.0:
        raise ValueError(f"top-plate gain {gain:.4f} is not a gain")
    return gain, settling, {name: result[name] for name in DAC_FIGURES}


def tracking():
    """The sampler's tables from benches/tracking.sp (the switches into the DACs and the comparator):
    levels (V) with the tracking time constant (ns) and the sample instant after the nominal one (ps)
    at each, the feedthrough in hold, and the deck's own figures."""
    text = ngspice.run("model_tracking", bench_deck("tracking"))
    levels = [f"level{index}_v" for index in range(TRACK_POINTS)]
    taus = [f"tau_level{index}_ns" for index in range(TRACK_POINTS)]
    instants = [f"instant_level{index}_ps" for index in range(TRACK_POINTS)]
    pedestals = [f"pedestal_level{index}_mv" for index in range(TRACK_POINTS)]
    result = printed(text, levels + taus + instants + pedestals + TRACK_FIGURES)
    table = sampler_table([[result[name] for name in row] for row in zip(levels, taus, instants, pedestals)],
                          result["feedthrough"])
    figures = {name: result[name] for name in TRACK_FIGURES + instants + pedestals}
    return table, figures


def sampler_table(rows, feedthrough):
    """The sampler's parameters from rows of (level V, tau ns, instant ps, pedestal mV), in any
    order, after checking that every figure is plausible."""
    rows = sorted(rows)
    for (level, tau, instant, pedestal), (following, *_) in zip(rows, rows[1:] + [(math.inf,)]):
        if not 0 < tau < 10:
            raise ValueError(f"tracking time constant {tau:.3f} ns at {level:.3f} V")
        if not abs(instant) < INSTANT_LIMIT_PS:
            raise ValueError(f"sample instant {instant:.1f} ps at {level:.3f} V")
        if not abs(pedestal) < PEDESTAL_LIMIT_MV:
            raise ValueError(f"pedestal {pedestal:.2f} mV at {level:.3f} V")
        if following - level < 0.05:
            raise ValueError(f"tracking levels {level:.3f} and {following:.3f} V are not distinct")
    if not abs(feedthrough) < 0.01:
        raise ValueError(f"feedthrough {feedthrough:.4g} in hold is not a small share")
    levels = [row[0] for row in rows]
    return {"levels_v": levels, "tau_ns": [row[1] for row in rows], "instant_levels_v": levels,
            "instant_ps": [row[2] for row in rows], "pedestal_levels_v": levels,
            "pedestal_mv": pedestal_line(levels, [row[3] for row in rows]), "feedthrough": feedthrough}


def pedestal_line(levels, pedestals):
    """The least-squares line through the measured pedestals, at the same levels.

    The points of one window move together by up to 0.07 mV with the input swing of the hold
    before it, which is more than the curvature over the range. Their line gives the gain on the
    tone with no harmonic that the transistors do not show."""
    slope, offset = np.polyfit(levels, pedestals, 1)
    return [float(slope * level + offset) for level in levels]


# switch windows

# The sample is high for two clock periods ahead of each nominal instant (the middle of its
# falling edge), on the tracking deck's grid of 100 ns from 46.717 ns. The first frame only warms
# the switches up.
WINDOW_FIRST_NS = 46.717
# supplies, references and inputs rise together from zero, because the operating point with the
# inputs at vcm and no supply failed at ss_1v08_m40c on the switch's isolation-well diode
SUPPLY_RAMP_NS = 20.0
WINDOW_PERIOD_NS = 100.0
TRACK_NS = 2 * frames.PERIOD_NS
# the steepest slope of a -1 dBFS tone at 4.9 MHz
WINDOW_SLOPE = 11e6
RAMP_LEAD_NS = 17.0
INPUT_CHANGE_NS = 5.0
STILL_NS = 2.0
LAG_NS = 1.0
# Twice the default truncation error and steps of up to 5 ns. Against the default and 1 ns steps
# the held values of the sampling bench's tone moved by at most 0.023 LSB at tt_1v20_27c, and
# its sample_error_lsb from 0.005 to 0.033 LSB, in 59% of the time. A looser trtol moved each
# side's pedestal and held ramp by up to 0.08 mV, which short steps around the instants, along
# the tracking or through the holds did not cure.
SWITCH_OPTIONS = "trtol=15"


def window_levels():
    """Input levels (P, N) of the three windows, full scale both ways, half scale and vcm."""
    vrefp, vrefn, vcm = (float(os.environ[f"SIGNOFF_{name}"]) for name in ("VREFP", "VREFN", "VCM"))
    return [(vrefp, vrefn), ((vrefn + vcm) / 2, (vrefp + vcm) / 2), (vcm, vcm)]


def window_plan(ramps=True):
    """Nominal instants (ns), and each side's input as PWL points (ns, V), of the warm-up frame,
    three steady windows and, with ramps, the same levels again on ramps rising on the P side and
    falling on the N side, which pass their level at the nominal instant and stop 2 ns later.

    A steady level is set 5 ns into the hold before its window, so that the hold of the first
    window sees the input swing."""
    vcm = float(os.environ["SIGNOFF_VCM"])
    levels = window_levels()
    kinds = [("steady", pair) for pair in levels] + ([("ramp", pair) for pair in levels] if ramps else [])
    instants = [WINDOW_FIRST_NS + index * WINDOW_PERIOD_NS for index in range(len(kinds) + 1)]
    points = {"p": [(0.0, 0.0), (SUPPLY_RAMP_NS, vcm)], "n": [(0.0, 0.0), (SUPPLY_RAMP_NS, vcm)]}
    for (kind, pair), before, at in zip(kinds, instants, instants[1:]):
        for side, level, sign in (("p", pair[0], 1), ("n", pair[1], -1)):
            held = points[side][-1][1]
            if kind == "steady":
                change = before + INPUT_CHANGE_NS
                points[side] += [(change, held), (change + 0.1, level)]
            else:
                slope = sign * WINDOW_SLOPE * 1e-9
                start = at - RAMP_LEAD_NS
                points[side] += [(start - 0.1, held), (start, level - slope * RAMP_LEAD_NS),
                                 (at + STILL_NS, level + slope * STILL_NS)]
    return instants, kinds, points


def window_reads(instants, kinds):
    """Measures (name, vector, time in ns) of the windows."""
    reads = []
    for index, ((kind, _), at) in enumerate(zip(kinds, instants[1:])):
        for side in "pn":
            top, source = f"v(top_{side})", f"v(in{side}_ideal)"
            if kind == "steady":
                reads += [(f"level_{side}{index}", source, at - LAG_NS), (f"still_{side}{index}", top, at + STILL_NS)]
            else:
                reads += [(f"through_{side}{index}", source, at), (f"past_{side}{index}", source, at + STILL_NS),
                          (f"held_{side}{index}", top, at + STILL_NS), (f"lead_{side}{index}", source, at - LAG_NS),
                          (f"lag_{side}{index}", top, at - LAG_NS)]
    # the first window's hold, from just after the instant to the next tracking
    for side in "pn":
        reads += [(f"hold_start_{side}", f"v(top_{side})", instants[1] + STILL_NS - 0.05),
                  (f"hold_end_{side}", f"v(top_{side})", instants[2] - TRACK_NS - 0.2)]
    return reads


def pulse_source(instants):
    """The sample's source: high for two clock periods up to each nominal instant, 100 ps edges."""
    points = ["0 0"]
    for at in instants:
        rise = at - 0.05 - TRACK_NS
        points.append(f"{rise:.4f}n 0 {rise + 0.1:.4f}n {{vdd}} {at - 0.05:.4f}n {{vdd}} {at + 0.05:.4f}n 0")
    return "vsample_source sample_source 0 pwl(" + "\n+ ".join(points) + ")"


def pwl(name, node, points):
    return f"v{name} {node} 0 pwl(" + " ".join(f"{at:.4f}n {value:.6f}" for at, value in points) + ")"


def switch_deck(instants, inputs, reads, stop_ns):
    """Both switches into their DACs in the start state and the comparator core in reset, the
    sample through 100 ohm and a kit buffer, inputs through 100 ohm.

    inputs holds the netlist lines that drive in<side>_ideal, and reads the measures, which print
    as NAME_v."""
    lines = [
        deck.kit_cells(["sg13g2_buf_1"]),
        *[f"v{name}_source {node} 0 pwl(0 0 {SUPPLY_RAMP_NS:g}n {{{name}}})"
          for name, node in (("vdd", "vdd_bench"), ("vrefp", "vrefp_ideal"), ("vrefn", "vrefn_ideal"),
                             ("vcm", "vcm_ideal"))],
        "rrefp vrefp_ideal vrefp 10",
        "rrefn vrefn_ideal vrefn 10",
        "rcm vcm_ideal vcm 10",
        pulse_source(instants),
        "rsample sample_source sample_in 100",
        "xbuffer_sample sample sample_in vdd_bench 0 sg13g2_buf_1",
        *inputs,
        "rinp inp_ideal inp 100",
        "rinn inn_ideal inn 100",
        "xswitch_p inp top_p sample vdd_bench 0 bootstrap_switch",
        "xswitch_n inn top_n sample vdd_bench 0 bootstrap_switch",
        "xdac_p top_p 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vrefp vrefn vcm vdd_bench 0 cap_dac",
        "xdac_n top_n 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vrefp vrefn vcm vdd_bench 0 cap_dac",
        "xcmp top_p top_n 0 outp outn " + " ".join(deck.PLATES) + " vdd_bench 0 comparator_core",
        plates(127),
        f".options {SWITCH_OPTIONS}",
        ".control",
        "save v(top_p) v(top_n) v(inp_ideal) v(inn_ideal)",
        f"tran 5n {stop_ns:.4f}n",
        *[f"let {name} = 1e30" for name, _, _ in reads],
        *[f"meas tran {name} find {vector} at={at:.4f}n" for name, vector, at in reads],
        *[f"echo \"{name}_v = $&{name}\"" for name, _, _ in reads],
        ".endc",
    ]
    return "\n".join(lines)


def window_values(text, reads):
    found = printed(text, [f"{name}_v" for name, _, _ in reads])
    if any(abs(value) > 1e29 for value in found.values()):
        raise ngspice.SimulationError("a measure of the switch windows failed")
    return {name: found[f"{name}_v"] for name, _, _ in reads}


def window_tables(values, kinds):
    """The sampler's tables from the windows' measures.

    The pedestal is the top plate 2 ns after the instant less the steady input. On a ramp of slope
    s the top plate lags the input by s tau while it tracks, and holds s (D - tau) from the level
    that the input passes at the nominal instant, plus the pedestal at that level. At vcm, which
    both sides see, the two are averaged. Without ramps the tau and instant columns are None."""
    steady = [index for index, (kind, _) in enumerate(kinds) if kind == "steady"]
    ramps = [index for index, (kind, _) in enumerate(kinds) if kind == "ramp"]
    rows = {}
    for position, index in enumerate(steady):
        for side in "pn":
            level = values[f"level_{side}{index}"]
            pedestal = values[f"still_{side}{index}"] - level
            tau = instant = None
            if ramps:
                ramp = ramps[position]
                through = values[f"through_{side}{ramp}"]
                slope = (values[f"past_{side}{ramp}"] - through) / (STILL_NS * 1e-9)
                if abs(slope) < WINDOW_SLOPE / 2:
                    raise ValueError(f"the {side} ramp of window {ramp} is not a ramp")
                tau = (values[f"lead_{side}{ramp}"] - values[f"lag_{side}{ramp}"]) / slope
                instant = (values[f"held_{side}{ramp}"] - through - pedestal) / slope + tau
            rows.setdefault(round(level, 6), []).append((tau, instant, pedestal))
    table = []
    for level, found in sorted(rows.items()):
        columns = list(zip(*found))
        mean = [None if column[0] is None else sum(column) / len(column) for column in columns]
        table.append((level, None if mean[0] is None else mean[0] * 1e9,
                      None if mean[1] is None else mean[1] * 1e12, mean[2] * 1e3))
    span = (values["level_p1"] - values["level_n1"]) - (values["level_p0"] - values["level_n0"])
    feedthrough = ((values["hold_end_p"] - values["hold_end_n"])
                   - (values["hold_start_p"] - values["hold_start_n"])) / span
    return table, feedthrough


def pedestal_table():
    """The pedestal (mV) against the level (V) from the three steady windows alone."""
    instants, kinds, points = window_plan(ramps=False)
    reads = window_reads(instants, kinds)
    inputs = [pwl(f"in{side}", f"in{side}_ideal", points[side]) for side in "pn"]
    text = ngspice.run("model_pedestal", switch_deck(instants, inputs, reads, instants[-1] + STILL_NS + 0.5))
    table, _ = window_tables(window_values(text, reads), kinds)
    for level, _, _, pedestal in table:
        if not abs(pedestal) < PEDESTAL_LIMIT_MV:
            raise ValueError(f"pedestal {pedestal:.2f} mV at {level:.3f} V")
    return [row[0] for row in table], [row[3] for row in table]


def comparator_offsets():
    """Offset in mV at the trim codes of the model's table, one session, so one mismatch draw."""
    found, _ = offset.search(OFFSET_CODES, OFFSET_WINDOWS_MV, name="model_offset", options=OFFSET_OPTIONS,
                             resolution_mv=OFFSET_RESOLUTION_MV)
    return found


# comparator noise

def held_core(text):
    """The netlist's comparator_core as comparator_core_held, with its integration nodes as ports."""
    match = re.search(r"^\.subckt\s+comparator_core\s+(.*?)$(.*?)^\.ends\b.*?$", re.sub(r"\n\+", " ", text),
                      re.M | re.S | re.I)
    if not match:
        raise ValueError("the netlist holds no comparator_core")
    body = match.group(2)
    for node in ("intp", "intn"):
        if not re.search(rf"\s{node}\s", body):
            raise ValueError(f"comparator_core has no net {node}")
    return f".subckt comparator_core_held {match.group(1).strip()} intp intn{body}.ends comparator_core_held"


def integration_deck(code):
    """Two comparator cycles with 1 mV in: the time from the clock edge until the latch takes over,
    and the integration nodes half-way through."""
    first = 10e-9
    lines = [
        deck.kit_cells(["sg13g2_buf_1", "sg13g2_buf_4"]),
        ramped("dd", "vdd", "{vdd}"),
        "vbench vdd_bench 0 pwl(0 0 10n {vdd})",
        deck.clock("clk", first, 0, PERIOD),
        "vinp inp 0 pwl(0 0 10n {vcm+0.0005})",
        "vinn inn 0 pwl(0 0 10n {vcm-0.0005})",
        "xcmp inp inn clk outp outn " + " ".join(deck.PLATES) + " vdd 0 comparator_core",
        "xlatch outn outp q qb vdd 0 sr_latch",
        plates(code),
        ".control",
        "save v(clk) v(outp) v(outn) v(xcmp.intp) v(xcmp.intn) v(vdd)",
        f"tran 10p {first + 1.5 * PERIOD:.6g} 0 20p",
        "let out_mean = (v(outp) + v(outn)) / 2",
        "let int_mean = (v(xcmp.intp) + v(xcmp.intn)) / 2",
        "let supply = 1e30",
        f"meas tran supply find v(vdd) at={first + PERIOD:.6g}",
        "let half_supply = supply / 2",
        "let latch_level = 0.95 * supply",
        "let clock_edge = 1e30",
        "let latch_start = 1e30",
        f"meas tran clock_edge when v(clk)=half_supply rise=1 td={first + PERIOD / 2:.6g}",
        f"meas tran latch_start when out_mean=latch_level fall=1 td={first + PERIOD / 2:.6g}",
        "if clock_edge > 1e29 | latch_start > 1e29",
        "  echo error: the comparator did not integrate and latch",
        "  quit 1",
        "end",
        "let middle = (clock_edge + latch_start) / 2",
        "let int_middle = 1e30",
        "meas tran int_middle find int_mean at=middle",
        "let integration = latch_start - clock_edge",
        "echo integration_s = $&integration",
        "echo int_middle_v = $&int_middle",
        "echo supply_v = $&supply",
        ".endc",
    ]
    return "\n".join(lines)


def noise_deck(code, held_text, int_volts):
    """.noise at the integration bias held by sources: clock high, latch NMOS off (outputs at 0), the
    integration nodes at the middle of their swing."""
    lines = [
        held_text,
        "vdd vdd 0 {vdd}",
        "vclk clk 0 {vdd}",
        "vinp inp 0 dc {vcm} ac 1",
        "vinn inn 0 {vcm}",
        "voutp outp 0 0",
        "voutn outn 0 0",
        f"vholdp intp 0 {int_volts:.6g}",
        f"vholdn intn 0 {int_volts:.6g}",
        "hcurrent current 0 poly(2) vholdp vholdn 0 1 -1",
        "xcmp inp inn clk outp outn " + " ".join(deck.PLATES) + " vdd 0 intp intn comparator_core_held",
        plates(code),
        ".control",
        "noise v(current) vinp dec 20 1e5 1e13",
        "setplot noise1",
        "wrdata noise_input.txt inoise_spectrum",
        ".endc",
    ]
    return "\n".join(lines)


TRANSIENT_OP = re.compile(r"transient op|gmin stepping failed|source stepping failed", re.I)


def comparator_noise(code=127):
    """Input-referred comparator noise in V rms, a .noise estimate over the integration time."""
    from sarbench import noise

    text = ngspice.run("model_integration", integration_deck(code))
    found = printed(text, ["integration_s", "int_middle_v", "supply_v"])
    integration = found["integration_s"]
    if not 50e-12 < integration < 4e-9:
        raise ValueError(f"integration time {integration * 1e9:.3f} ns is not plausible")
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    log = ngspice.run("model_noise", noise_deck(code, held_core(netlist), found["int_middle_v"]))
    if bad := TRANSIENT_OP.search(log):
        raise ngspice.SimulationError(f"model_noise: the operating point fell back ('{bad.group(0)}')")
    frequency, densities = noise.read_wrdata(ngspice.folder() / "noise_input.txt")
    if len(densities) != 1:
        raise ValueError(f"expected one noise vector, read {len(densities)}")
    rms = noise.integrated_noise(frequency, densities[0], integration)
    return rms, integration, found["int_middle_v"]


# the model's parameters

def sample_seed(header):
    """The sample's seed, or None for a run without mismatch."""
    if not has_mismatch(header):
        return None
    try:
        return int(os.environ["SIGNOFF_SEED"])
    except (KeyError, ValueError):
        raise ngspice.SimulationError("a mismatch run without SIGNOFF_SEED") from None


def model_parameters(stimulus, noise=True, tracking_table=True):
    """Every model parameter from this run's netlist and block simulations, and a summary to print.

    Without noise the comparator is noiseless and its .noise estimate is not run. Without the
    tracking table the sampler takes the tracking budget's time constant at every level, no
    instant shift and no feedthrough, which serves inputs that hold still for a whole frame (the
    converter's DC levels). The tracking deck is then not run, and the pedestal comes from the
    three steady windows alone.
    """
    header = header_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    elements, explicit = dac_units(netlist)
    scale = cap_corner_scale(header)
    seed = sample_seed(header)
    units = {side: unit_values_ff(elements, scale, seed, index) for index, side in enumerate("pn")}
    total_ff = sum(sum(values) for values in units["p"].values())

    # top-plate gain and settling, then tracking into the DACs
    nominal = unit_values_ff(elements, scale, None, 0)
    pair8_share = (sum(nominal["8a"]) + sum(nominal["8b"])) / sum(sum(values) for values in nominal.values())
    gain, settling, dac_figures = dac_step(pair8_share)
    parasitic_ff = total_ff * (1 / gain - 1)
    if tracking_table:
        sampler, track_figures = tracking()
    else:
        vcm = float(os.environ["SIGNOFF_VCM"])
        levels, pedestals = pedestal_table()
        sampler = {"levels_v": [vcm], "tau_ns": [TRACK_BUDGET_NS], "instant_levels_v": [vcm], "instant_ps": [0.0],
                   "pedestal_levels_v": levels, "pedestal_mv": pedestal_line(levels, pedestals), "feedthrough": 0.0}
        track_figures = {f"pedestal_level{index}_mv": value for index, value in enumerate(pedestals)}
    taus = sampler["tau_ns"]
    offsets = comparator_offsets()
    summary = {
        "dac_units": sum(len(values) for values in units["p"].values()),
        "dac_total_ff": total_ff,
        "dac_explicit_top_ff": explicit * 1e15,
        "top_gain": gain,
        "parasitic_ff": parasitic_ff,
        "settle8_fraction": settling["8"],
        "settle7_fraction": settling["7"],
        "settle6_fraction": settling["6"],
        "tau_min_ns": min(taus),
        "tau_max_ns": max(taus),
        **dac_figures,
        **track_figures,
        "offset_low_mv": offsets[0],
        "offset_mid_mv": offsets[1],
        "offset_high_mv": offsets[2],
    }
    noise_mv = 0.0
    if noise:
        rms, integration, middle = comparator_noise()
        noise_mv = rms * 1e3
        summary.update(noise_estimate_mv=noise_mv, integration_ns=integration * 1e9, integration_node_v=middle)

    values = {
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "vrefp": float(os.environ["SIGNOFF_VREFP"]),
        "vrefn": float(os.environ["SIGNOFF_VREFN"]),
        "vcm": float(os.environ["SIGNOFF_VCM"]),
        "clock_period_ns": frames.PERIOD_NS,
        "sampler": sampler,
        "dac": {side: {"units_ff": units[side], "parasitic_ff": parasitic_ff} for side in "pn"},
        "settling": settling,
        "comparator": {"codes": OFFSET_CODES, "offset_mv": offsets, "noise_mv_rms": noise_mv,
                       "seed": NOISE_SEED + (seed or 0)},
        "input": stimulus,
    }
    return values, summary
