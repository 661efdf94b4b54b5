# A drawn cell extracted by Magic, capacitance only, with parallel MOS fingers merged
#
#   python3 layout/extract.py CELL
# reads build/gds/CELL.gds and circuits/CELL.spice and writes build/extracted/CELL_merged.spice.

import math
import os
import re
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")

# Kit devices other than MOS, kept one for one: every MIM unit must keep its own mismatch draw.
PASSED = {"cap_cmim": 2, "isolbox": 3}

# The kit draws one length and one width error for each instance, whatever its fingers, so
# a merged device keeps at most 8 fingers, the size of the schematic's trim devices. Merging
# a whole 64-unit bit into one instance would give all its units one length error.
FINGERS = 8

# cells whose devices may merge further, because no mismatch of theirs matters
FINGERS_BY_CELL = {
    "cap_dac": 20,        # drivers and the top-plate short: one device each, as drawn
    "trim_driver": 64,    # plates held at the rails: one device a bit, as in the schematic
}

# The kit's wrapper divides the outer gate fringe (cfrw in sg13g2_moslv_parm.lib) by ng, so a
# device has one fringe of cfrw * (w/ng + dwq) a side however many fingers it has. Magic's
# netlist has one device a finger, so for every finger merged away we put that fringe back as
# gate-drain and gate-source capacitors, which keeps the simulation that of Magic's netlist.
FRINGE = {MOS[0]: (2e-16 / 1e-6, -10e-9), MOS[1]: (1e-16 / 1e-6, 15e-9)}

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
JUNCTIONS = ("as", "ad", "ps", "pd")

# Magic's own merge writes m, which shares one mismatch draw among all the copies, so Magic
# writes every finger and merge() below joins them.
MAGIC_SCRIPT = """crashbackups stop
if {{[catch {{
drc off
gds readonly true
gds read {gds}
load {cell}
select top cell
expand
flatten {cell}_flat
load {cell}_flat
select top cell
extract no resistance
extract do aliases
extract all
{probes}ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge none
ext2spice -o {cell}_fingers.spice
}} problem]}} {{ puts "Error: $problem" }} else {{ puts "EXTRACTION DONE" }}
quit -noprompt
"""


class NetlistError(ValueError):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.lower())
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def cards(text):
    lines = []
    for line in text.splitlines():
        line = re.split(r"\s\$", line)[0].rstrip()      # a $ inside a name (ptap1$1_0.sub) is no comment
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation with no card before it")
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    return lines


def subcircuit_cards(text):
    """{name: (ports, defaults, cards)} of every .subckt in text, names in lower case."""
    found, current = {}, None
    for card in cards(text):
        words = card.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f".subckt inside .subckt {current}")
            if len(words) < 2:
                raise NetlistError("a .subckt with no name")
            current = words[1].lower()
            if current in found:
                raise NetlistError(f"two subcircuits named {current}")
            ports = [word for word in words[2:] if "=" not in word]
            defaults = dict(word.lower().split("=", 1) for word in words[2:] if "=" in word)
            found[current] = (ports, defaults, [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends with no .subckt")
            current = None
        elif current is None:
            raise NetlistError(f"card outside a subcircuit: {card}")
        else:
            found[current][2].append(card)
    if current is not None:
        raise NetlistError(f"subcircuit {current} has no .ends")
    if not found:
        raise NetlistError("no complete .subckt")
    return found


def read_subcircuit(text, name=None):
    """(ports, devices, capacitors, others) of subcircuit NAME in text, flattened.

    NAME may be left out where text holds one subcircuit. A device is a dict with its nets d, g,
    s, b, its model and its parameters as floats; others are the kit devices kept one for one
    (MIM units, isolated wells) as (model, nets, parameters). Inner nets of a flattened
    instance are named instance_net."""
    found = subcircuit_cards(text)
    if name is None:
        if len(found) != 1:
            raise NetlistError(f"{len(found)} subcircuits and no name given")
        name = next(iter(found))
    if name.lower() not in found:
        raise NetlistError(f"no subcircuit {name}")
    ports = found[name.lower()][0]
    devices, capacitors, others = [], [], []

    def value(text, scope):
        text = text.lower()
        if text.startswith("{") and text.endswith("}"):
            key = text[1:-1].strip()
            if key not in scope:
                raise NetlistError(f"parameter {key} is not set")
            return scope[key]
        return number(text)

    def flatten(subcircuit, rename, scope, depth):
        if depth > 20:
            raise NetlistError("subcircuits nested too deep")
        _, _, body = found[subcircuit]
        for card in body:
            words = card.split()
            keyword = words[0].lower()
            nets = [word for word in words[1:] if "=" not in word]
            values = [word.split("=", 1) for word in words[1:] if "=" in word]
            if keyword[0] == "c" and len(words) == 4:
                capacitors.append((rename(words[1]), rename(words[2]), number(words[3])))
                continue
            if keyword[0] != "x" or not nets:
                raise NetlistError(f"unexpected card: {card}")
            model = nets[-1].lower()
            if model in found:
                child_ports, defaults, _ = found[model]
                if len(nets) - 1 != len(child_ports):
                    raise NetlistError(f"{len(nets) - 1} nets for {model}'s {len(child_ports)} ports: {card}")
                child_scope = {key: value(text, scope) for key, text in defaults.items()}
                child_scope.update({key.lower(): value(text, scope) for key, text in values})
                outer = dict(zip((port.lower() for port in child_ports), (rename(net) for net in nets[:-1])))
                prefix = f"{rename(words[0])}_"

                def child(net, outer=outer, prefix=prefix):
                    return outer.get(net.lower(), prefix + net)
                flatten(model, child, child_scope, depth + 1)
                continue
            parameters = {key.lower(): value(text, scope) for key, text in values}
            if model in PASSED:
                if len(nets) - 1 != PASSED[model]:
                    raise NetlistError(f"{model} takes {PASSED[model]} nets: {card}")
                others.append((model, [rename(net) for net in nets[:-1]], parameters))
                continue
            if len(nets) != 5 or model not in FRINGE:
                raise NetlistError(f"not a four-terminal kit MOS: {card}")
            if "w" not in parameters or "l" not in parameters or parameters.get("m", 1) != 1:
                raise NetlistError(f"a device needs w and l, and no m: {card}")
            devices.append(dict(zip("dgsb", (rename(net) for net in nets[:4])), model=model, **parameters))

    flatten(name.lower(), lambda net: net, {}, 0)
    return ports, devices, capacitors, others


def oriented(device):
    """The device with drain and source in name order, its junctions swapped with them."""
    if device["d"] <= device["s"]:
        return dict(device)
    swapped = dict(device, d=device["s"], s=device["d"])
    for source, drain in (("as", "ad"), ("ps", "pd")):
        swapped[source], swapped[drain] = device.get(drain, 0.0), device.get(source, 0.0)
    return swapped


def group_key(device):
    fingers = device.get("ng", 1)
    return (device["model"], device["d"], device["g"], device["s"], device["b"],
            round(device["l"] * 1e9, 1), round(device["w"] / fingers * 1e9, 1))


def merge(devices, fingers=FINGERS):
    """Parallel fingers summed into devices of at most `fingers` fingers, in a fixed order.

    Junction areas and perimeters are totals, as the kit's wrapper takes them when as is given,
    and each device of a split group takes its share by fingers."""
    groups = defaultdict(lambda: dict.fromkeys(("w", "ng", *JUNCTIONS), 0.0))
    for device in map(oriented, devices):
        total = groups[group_key(device)]
        total["l"] = device["l"]
        total["w"] += device["w"]
        total["ng"] += device.get("ng", 1)
        for key in JUNCTIONS:
            total[key] += device.get(key, 0.0)
    merged = []
    for key in sorted(groups):
        model, drain, gate, source, bulk, _, _ = key
        total = groups[key]
        count = round(total["ng"])
        pieces = math.ceil(count / fingers)
        for piece in range(pieces):
            share = (count // pieces + (piece < count % pieces)) / count
            merged.append({"d": drain, "g": gate, "s": source, "b": bulk, "model": model, "l": total["l"],
                           "ng": round(share * count), **{name: total[name] * share for name in ("w", *JUNCTIONS)}})
    return merged


def schematic_names(devices, schematic, ports):
    """{extracted net: schematic net} for the ports and for every inner net that one device pins down.

    A schematic device names the nets of an extracted device when that is the only unnamed
    device of its model and size whose named nets agree with it."""
    def signature(device):
        return device["model"], round(device["l"] * 1e9, 1), round(device["w"] / device.get("ng", 1) * 1e9, 1)

    def ways(device):
        yield [device[terminal] for terminal in "dgsb"]
        yield [device[terminal] for terminal in "sgdb"]

    names = {port: port for port in ports}
    taken = set(ports)
    progress = True
    while progress:
        progress = False
        for wanted in schematic:
            target = [wanted[terminal] for terminal in "dgsb"]
            found = set()
            for device in devices:
                if signature(device) != signature(wanted):
                    continue
                for nets in ways(device):
                    pairs = set(zip(nets, target))
                    consistent = len({net for net, _ in pairs}) == len({name for _, name in pairs}) == len(pairs)
                    agree = all(names[net] == name if net in names else name not in taken for net, name in pairs)
                    if consistent and agree:
                        found.add(frozenset(pairs))
            if len(found) == 1:
                new = {net: name for net, name in next(iter(found)) if net not in names}
                if new:
                    names.update(new)
                    taken.update(new.values())
                    progress = True
    return names


def fringes(merged, rename=lambda net: net):
    """{(gate, drain or source): farads} for the fringes of the fingers that merge() took away."""
    found = defaultdict(float)
    for device in merged:
        per_width, offset = FRINGE[device["model"]]
        farads = (device["ng"] - 1) * per_width * (device["w"] / device["ng"] + offset)
        gate = rename(device["g"])
        for side in (rename(device["d"]), rename(device["s"])):
            if farads > 0 and side != gate:
                found[gate, side] += farads
    return found


def netlist(cell, ports, devices, capacitors, others, schematic, source):
    """The merged subcircuit as SPICE text, nets named as in the schematic wherever they can be."""
    fingers = FINGERS_BY_CELL.get(cell, FINGERS)
    merged = merge(devices, fingers)
    names = schematic_names(merged, merge(schematic, fingers), ports)

    def rename(net):
        return names.get(net, net)

    # a kit device with all its terminals on one net (a dummy MIM unit) carries no charge
    others = [(model, nets, parameters) for model, nets, parameters in others if len(set(map(rename, nets))) > 1]

    wiring = defaultdict(float)
    for a, b, farads in capacitors:
        a, b = sorted((rename(a), rename(b)))
        if a != b and farads > 0:
            wiring[a, b] += farads
    lines = [f"* generated by layout/extract.py from {source}: Magic, capacitance only, fingers merged",
             f".subckt {cell} {' '.join(ports)}"]
    for n, device in enumerate(merged):
        nets = " ".join(rename(device[terminal]) for terminal in "dgsb")
        sizes = " ".join(f"{key}={device[key]:.6g}" for key in ("w", "l", *JUNCTIONS))
        lines.append(f"X{n} {nets} {device['model']} {sizes} ng={device['ng']} pre_layout=0")
    for n, (model, nets, parameters) in enumerate(others):
        sizes = " ".join(f"{key}={parameters[key]:.6g}" for key in sorted(parameters))
        lines.append(f"Xk{n} {' '.join(map(rename, nets))} {model} {sizes}".rstrip())
    lines += [f"Cw{n} {a} {b} {farads:.6g}" for n, ((a, b), farads) in enumerate(sorted(wiring.items()))]
    lines += [f"Cfringe{n} {a} {b} {farads:.6g}" for n, ((a, b), farads) in enumerate(sorted(fringes(merged, rename).items()))]

    # ngspice needs a DC path from metal that only capacitors reach
    wired = {rename(device[terminal]) for device in merged for terminal in "dgsb"} | set(ports)
    wired |= {rename(net) for _, nets, _ in others for net in nets}
    loose = sorted({net for pair in wiring for net in pair} - wired)
    lines += [f"Rfloat{n} {net} vss 1e15" for n, net in enumerate(loose)]
    lines += [f".ends {cell}", ""]
    return "\n".join(lines)


def run_magic(cell, gds, work, probes=""):
    work.mkdir(parents=True, exist_ok=True)
    script = work / "extract.tcl"
    script.write_text(MAGIC_SCRIPT.format(gds=gds.resolve(), cell=cell, probes=probes))
    rc = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
    result = work / f"{cell}_fingers.spice"
    result.unlink(missing_ok=True)
    log = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), script.name],
                         cwd=work, capture_output=True, text=True, timeout=1200).stdout
    (work / "extract.log").write_text(log)
    if "EXTRACTION DONE" not in log or not result.exists():
        sys.exit(f"Magic did not finish; see {work / 'extract.log'}")
    return result.read_text()


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: python3 layout/extract.py CELL")
    cell = sys.argv[1]
    gds = Path(f"build/gds/{cell}.gds")
    out = Path(f"build/extracted/{cell}_merged.spice")
    if not gds.exists():
        sys.exit(f"{gds} is missing: draw the cell first")
    work = Path(f"build/extracted/{cell}_magic")
    rings = isolbox_rings(gds)
    _, devices, capacitors, others = read_subcircuit(run_magic(cell, gds, work, buried_probes(rings)))
    others += isolboxes(rings, work, cell)
    ports, schematic, _, _ = read_subcircuit(Path(f"circuits/{cell}.spice").read_text(), cell)
    out.parent.mkdir(parents=True, exist_ok=True)
    text = netlist(cell, ports, devices, capacitors, others, schematic, gds)
    out.write_text(text)
    kept = sum(1 for card in cards(text) if card.startswith("Xk"))
    print(f"{out}: {sum(1 for card in cards(text) if card.startswith('X') and not card.startswith('Xk'))} devices from {len(devices)} fingers, "
          f"{kept} other kit devices ({len(others) - kept} with every terminal on one net left out)")
    for port, farads in port_wiring(text, ports).items():
        print(f"  {port}: {farads * 1e15:.2f} fF of wiring")


def port_wiring(text, ports):
    """{port: farads} of the extracted wiring capacitors (Cw) on each port, to every other net."""
    found = dict.fromkeys(ports, 0.0)
    for card in cards(text):
        words = card.split()
        if words[0].lower().startswith("cw") and len(words) == 4:
            for net in words[1:3]:
                if net in found:
                    found[net] += number(words[3])
    return found


# Magic has no isolbox device. Each ring of the kit's isolbox PCell (its diode recognition layer)
# becomes one: its size is the ring's outline, its p-well the node that Magic finds in the hole,
# its buried n-layer the node under the hole, and its third terminal the substrate.
ISOLBOX_RING = (99, 31)


def isolbox_rings(gds):
    """(l, w, hole) of each isolbox ring in the layout, in um, hole as (x1, y1, x2, y2)."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    region = db.Region(top.begin_shapes_rec(layout.layer(*ISOLBOX_RING))).merged()
    rings = []
    for polygon in region.each():
        if polygon.holes() != 1:
            raise NetlistError(f"an isolbox ring at {polygon.bbox()} has {polygon.holes()} holes, not one")
        outer = polygon.bbox()
        hole = db.Polygon(list(polygon.each_point_hole(0))).bbox()
        rings.append((outer.width() * layout.dbu, outer.height() * layout.dbu,
                      tuple(value * layout.dbu for value in (hole.left, hole.bottom, hole.right, hole.top))))
    return rings


def buried_probes(rings):
    """Magic commands that print the node of the buried layer under each ring's hole."""
    lines = []
    for n, (_, _, (x1, y1, x2, y2)) in enumerate(rings):
        lines += [f"box {x1:.3f}um {y1:.3f}um {x2:.3f}um {y2:.3f}um", "select area dnwell",
                  f'puts "ISOLBOX {n} [getnode]"', "select clear"]
    return "".join(line + "\n" for line in lines)


def isolboxes(rings, work, cell):
    """The isolbox devices of the rings, as read_subcircuit() gives the other kit devices."""
    if not rings:
        return []
    log = (work / "extract.log").read_text()
    ext = (work / f"{cell}_flat.ext").read_text()
    scale = re.search(r"^scale \S+ \S+ (\S+)", ext, re.M)
    substrate = re.search(r'^substrate "([^"]+)"', ext, re.M)
    if not scale or not substrate:
        raise NetlistError(f"no scale or substrate in {work / f'{cell}_flat.ext'}")
    um = float(scale[1]) * 0.01
    # Magic's first resist class is the p-well: a node other than the substrate with area there
    # is an isolated p-well
    wells = [(name, float(area) * um * um, float(perimeter) * um) for name, area, perimeter
             in re.findall(r'^node "([^"]+)" \S+ \S+ \S+ \S+ \S+ (\d+) (\d+)', ext, re.M) if int(area) > 0]
    found = []
    for n, (length, width, (x1, y1, x2, y2)) in enumerate(rings):
        buried = re.findall(rf"^ISOLBOX {n} (.*)$", log, re.M)
        names = set(buried[0].replace("{", " ").replace("}", " ").split()) if buried else set()
        area, perimeter = (x2 - x1) * (y2 - y1), 2 * (x2 - x1 + y2 - y1)
        well = [name for name, a, p in wells if abs(a - area) < 0.01 * area and abs(p - perimeter) < 0.01 * perimeter]
        if len(names) != 1 or len(well) != 1:
            raise NetlistError(f"isolbox {n}: buried layer on {sorted(names) or 'no node'}, p-well on {well or 'no node'}")
        nets = [name.rstrip("!") for name in (well[0], names.pop(), substrate[1])]
        found.append(("isolbox", nets, {"l": length * 1e-6, "w": width * 1e-6}))
    return found


if __name__ == "__main__":
    main()
