"""Terminal voltages of every MOS device of one cell, against the kit's limits."""

# sg13_lv: 1.5 V drain to source, 1.6 V across every other pair (VGS_MAX to VSB_MAX in the
# kit's MOS parameter library). The models run with SWSOA = 0, so ngspice never checks them.

import re

import numpy as np

MOS_MODEL = re.compile(r"^sg13_lv_(nmos|pmos)$", re.I)
# thick-oxide devices have other limits, which this module does not hold
OTHER_MOS = re.compile(r"^sg13_\w+_(nmos|pmos)$", re.I)
GROUNDS = {"0", "gnd", "gnd!", "vss!"}

# An NMOS on the boosted gate counts as inverted while its gate is this far above the lower of
# its source and drain: above threshold with 1 V of source-bulk bias at the ff corners (0.46 to
# 0.54 V). The oxide then sees at most the gate-source or gate-drain voltage, and the channel's
# depletion to the bulk at most the source-bulk or drain-bulk voltage, which all stay checked.
INVERSION_V = 0.55

PAIRS = ("gs", "gd", "gb", "db", "sb")


class StressError(ValueError):
    pass


def _logical_lines(text):
    """Netlist lines with continuations joined and comments dropped, in lower case."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s;|\s\$ ", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise StressError("the netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [line.lower() for line in lines]


def devices(netlist, cell):
    """Ports of CELL and (name, polarity, drain, gate, source, bulk) of each of its MOS devices.

    Polarity is +1 for an NMOS and -1 for a PMOS. A device inside a further subcircuit of the
    same netlist would be missed, so such an instance is refused.
    """
    lines = _logical_lines(netlist)
    defined = {line.split()[1] for line in lines if line.startswith(".subckt") and len(line.split()) > 1}
    cell = cell.lower()
    start = next((i for i, line in enumerate(lines) if line.split()[:2] == [".subckt", cell]), None)
    if start is None:
        raise StressError(f"no .subckt {cell} in the netlist")
    ports = [word for word in lines[start].split()[2:] if "=" not in word]
    found = []
    for line in lines[start + 1:]:
        if line.startswith(".ends"):
            break
        if line.startswith(".subckt"):
            raise StressError(f".subckt {cell} has no .ends before the next .subckt")
        words = line.split()
        if words[0][0] != "x":
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        model, nodes = nodes[-1], nodes[:-1]
        if MOS_MODEL.match(model):
            if len(nodes) != 4:
                raise StressError(f"{words[0]} has {len(nodes)} nodes, a MOS device has 4")
            polarity = 1 if model.endswith("nmos") else -1
            found.append((words[0], polarity, *nodes))
        elif OTHER_MOS.match(model):
            raise StressError(f"{words[0]} is a {model}, whose limits are not those of sg13_lv")
        elif model in defined:
            raise StressError(f"{words[0]} is a {model}, a subcircuit whose devices would be missed")
    else:
        raise StressError(f".subckt {cell} has no .ends")
    if not found:
        raise StressError(f"{cell} holds no MOS device")
    return ports, found


def probes(ports, connections, instance, found):
    """ngspice vector of each node that the devices use: a port's outer net, or instance.node."""
    if len(ports) != len(connections):
        raise StressError(f"{instance} connects {len(connections)} nets to {len(ports)} ports")
    outer = dict(zip(ports, (net.lower() for net in connections)))
    names = {}
    for _, _, *nodes in found:
        for node in nodes:
            net = outer.get(node, node if node in GROUNDS else f"{instance.lower()}.{node}")
            names[node] = "0" if net in GROUNDS else net
    return names


def worst(time, waves, found, names, boosted=None):
    """Worst terminal voltages over the run.

    waves maps an ngspice net (as probes() names it) to its voltage at each time; ground is 0.
    Returns a dict: vds, pair and gate_bulk_on, each (volts, device, pair, time). The one
    exception: the gate-bulk voltage of an NMOS whose gate is the cell's node BOOSTED, while
    its channel is inverted, goes to gate_bulk_on (0 if never) instead of pair.
    """
    time = np.asarray(time, float)
    if time.ndim != 1 or time.size < 2 or not np.all(np.isfinite(time)) or np.any(np.diff(time) < 0):
        raise StressError("the time vector is short, not finite or not increasing")

    def wave(node):
        net = names[node]
        if net == "0":
            return np.zeros_like(time)
        if net not in waves:
            raise StressError(f"no waveform for {net}")
        values = np.asarray(waves[net], float)
        if values.shape != time.shape or not np.all(np.isfinite(values)):
            raise StressError(f"the waveform of {net} does not match the time vector or is not finite")
        return values

    best = {"vds": (-1.0, "", "", 0.0), "pair": (-1.0, "", "", 0.0), "gate_bulk_on": (0.0, "", "gb", 0.0)}

    def keep(key, volts, device, pair, when=time):
        if volts.size:
            index = int(np.argmax(volts))
            if volts[index] > best[key][0]:
                best[key] = (float(volts[index]), device, pair, float(when[index]))

    for device, polarity, drain, gate, source, bulk in found:
        vd, vg, vs, vb = (wave(node) for node in (drain, gate, source, bulk))
        keep("vds", np.abs(vd - vs), device, "ds")
        exempt = polarity > 0 and boosted is not None and gate == boosted.lower()
        overdrive = vg - np.minimum(vs, vd)
        formed = exempt & (overdrive > INVERSION_V)
        for pair, volts in zip(PAIRS, (vg - vs, vg - vd, vg - vb, vd - vb, vs - vb)):
            if pair == "gb" and exempt:
                # where the channel forms or vanishes between two time points, the gate-bulk
                # voltage at the crossing (linear between the points) counts, not the far point
                edge = np.flatnonzero(formed[1:] != formed[:-1])
                share = (INVERSION_V - overdrive[edge]) / (overdrive[edge + 1] - overdrive[edge])
                crossing = np.abs(volts[edge] + share * (volts[edge + 1] - volts[edge]))
                keep("pair", crossing, device, pair, time[edge] + share * (time[edge + 1] - time[edge]))
                keep("gate_bulk_on", np.where(formed, np.abs(volts), 0.0), device, pair)
                volts = np.where(formed, 0.0, volts)
            keep("pair", np.abs(volts), device, pair)
    return best


def read_wrdata(path, names):
    """Time and one column a vector from ngspice's wrdata with wr_singlescale and wr_vecnames."""
    with open(path) as table:
        header = table.readline().split()
    wanted = ["time", *(f"v({name})" for name in names)]
    if [word.lower() for word in header] != wanted:
        raise StressError(f"{path} holds {header[:4]}..., not the saved nodes in order")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(wanted):
        raise StressError(f"{path} has {data.shape[1]} columns, expected {len(wanted)}")
    return data[:, 0], {name: data[:, i + 1] for i, name in enumerate(names)}
