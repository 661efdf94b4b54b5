#!/usr/bin/env python3
"""sar_logic through the stock OpenROAD flow on ihp-sg13g2, then the flow's figures."""

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from power_groups import without_counted_defaults

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
CORES = 2

CONTROL_PORTS = (
    ["sample", "cm_short", "comp_en", "lsb_p", "lsb_n"]
    + [f"{name}[{bit}]" for name in ("down_p", "up_p", "down_n", "up_n") for bit in range(1, 9)]
    + [f"{name}[{bit}]" for name in ("trimp", "trimn") for bit in range(7)]
)


class FlowError(Exception):
    pass


def run(command, log, **kwargs):
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, **kwargs)
    if result.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-30:]
        raise FlowError(f"{command[0]} failed ({result.returncode}), see {log}:\n" + "\n".join(tail))


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text(errors="replace")


def drc_violations(report):
    """Violations listed by the detailed router's final DRC report (empty when clean)."""
    text = read(report)
    count = len(re.findall(r"^\s*violation type:", text, re.M))
    if count == 0 and text.strip():
        raise FlowError(f"cannot read {report}")
    return count


def antenna_violations(metrics):
    """Nets that break the antenna rule after detailed routing, from the route stage's metrics."""
    try:
        value = json.loads(read(metrics))["detailedroute__antenna__violating__nets"]
    except (ValueError, KeyError) as error:
        raise FlowError(f"no antenna count in {metrics}: {error}")
    if not isinstance(value, int) or value < 0:
        raise FlowError(f"antenna count {value!r} in {metrics}")
    return value


def worst_slack(text, kind):
    found = re.findall(rf"^worst slack {kind} (-?\d+(?:\.\d+)?)\s*$", text, re.M)
    if len(found) != 1:
        raise FlowError(f"no worst {kind} slack in the timing report")
    return float(found[0])


def total_power(text):
    found = re.findall(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", text, re.M)
    if len(found) != 1:
        raise FlowError("no total in the power report")
    try:
        return float(found[0][3])
    except ValueError:
        raise FlowError(f"power total {found[0][3]!r}")


def group_power(text):
    """Total power of the sequential, combinational and clock groups, in W."""
    groups = {}
    for name in ("Sequential", "Combinational", "Clock"):
        found = re.findall(rf"^{name}\s+\S+\s+\S+\s+\S+\s+(\S+)", text, re.M)
        if len(found) != 1:
            raise FlowError(f"no {name} group in the power report")
        try:
            groups[name.lower()] = float(found[0])
        except ValueError:
            raise FlowError(f"{name} power {found[0]!r}")
    return groups


def gate_power(text):
    """Summed total power of the clock gates, listed after a 'clock gates N' line, in W."""
    found = re.findall(r"^clock gates (\d+)\s*$", text, re.M)
    if len(found) != 1:
        raise FlowError("no clock gate count in the power report")
    count = int(found[0])
    rows = text.split(f"clock gates {count}\n", 1)[1].splitlines()
    totals = [line.split() for line in rows if re.match(r"^\s*(-?\d\S*\s+){4}\S+\s*$", line)]
    if len(totals) != count:
        raise FlowError(f"{len(totals)} of {count} clock gates in the power report")
    return sum(float(row[3]) for row in totals)


def unannotated_pins(text):
    found = re.findall(r"^unannotated\s+(\d+)\s*$", text, re.M)
    if len(found) != 1:
        raise FlowError("no activity annotation summary")
    return int(found[0])


def control_delay(report, ports=CONTROL_PORTS):
    """Worst delay from the falling edge at the clk port to an analog control output, in ns."""
    try:
        checks = json.loads(read(report))["checks"]
    except (ValueError, KeyError) as error:
        raise FlowError(f"cannot read {report}: {error}")
    delays = {}
    for check in checks:
        edge = check["source_clock_path"][0]
        if check["source_clock_edge"] != "fall" or edge["pin"] != "clk":
            raise FlowError(f"{check['endpoint']} is not launched by the falling edge at clk")
        delay = (check["data_arrival_time"] - edge["arrival"]) * 1e9
        delays[check["endpoint"]] = max(delay, delays.get(check["endpoint"], delay))
    missing = sorted(set(ports) - set(delays))
    if missing:
        raise FlowError("no timed path to " + " ".join(missing))
    return max(delays[port] for port in ports)


def corner(name, liberty, results, work, **extra):
    environment = dict(
        os.environ,
        FIGURES_LIBERTY=str(liberty),
        FIGURES_ODB=str(results / "6_final.odb"),
        FIGURES_SDC=str(FLOW / "constraint.sdc"),
        FIGURES_SPEF=str(results / "6_final.spef"),
        **{key: str(value) for key, value in extra.items()},
    )
    log = work / f"figures_{name}.log"
    run(["openroad", "-no_init", "-threads", "1", "-exit", str(FLOW / "figures.tcl")], log, env=environment)
    return read(log)


def simulate(name, sources, work, vcd):
    binary = work / f"activity_{name}.vvp"
    log = work / f"activity_{name}.log"
    run(["iverilog", "-g2012", "-Wno-timescale", "-o", str(binary), str(FLOW / "activity_tb.sv"),
         *map(str, sources)], work / f"activity_{name}_build.log")
    run(["vvp", "-n", str(binary), f"+vcd={vcd}"], log)
    summary = re.findall(r"^activity run: .*$", read(log), re.M)
    if len(summary) != 1:
        raise FlowError(f"the {name} activity run did not finish, see {log}")
    return summary[0]


def activity(results, work):
    """VCD of the routed netlist through calibration and conversions, checked against the RTL.

    The netlist runs with the kit's zero-delay cell models, so a race in the clock tree
    would show as results that differ from the RTL's.
    """
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    vcd = work / "activity.vcd"
    reference = simulate("rtl", [ROOT / "rtl/sar_logic.sv"], work, os.devnull)
    routed = simulate("routed", [results / "6_final.v", models / "sg13g2_stdcell.v", models / "sg13g2_udp.v"],
                      work, vcd)
    if routed != reference:
        raise FlowError(f"routed netlist and RTL differ: '{routed}' against '{reference}'")
    return vcd


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/flow").resolve() / "sar_logic"
    flow_home = Path(os.environ["FLOW_HOME"])
    libraries = flow_home / "platforms/ihp-sg13g2/lib"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    # stock flow
    run(["make", "-C", str(flow_home), f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"FLOW_HOME={flow_home}",
         f"WORK_HOME={work / 'orfs'}", f"NUM_CORES={CORES}"], work / "make.log")
    results = work / "orfs/results/ihp-sg13g2/sar_logic/base"
    reports = work / "orfs/reports/ihp-sg13g2/sar_logic/base"
    logs = work / "orfs/logs/ihp-sg13g2/sar_logic/base"

    drc = drc_violations(reports / "5_route_drc.rpt")
    antennas = antenna_violations(logs / "5_2_route.json")

    # timing, one corner a session
    slow = corner("slow", libraries / "sg13g2_stdcell_slow_1p08V_125C.lib", results, work,
                  FIGURES_CONTROL_JSON=work / "control_slow.json")
    fast = corner("fast", libraries / "sg13g2_stdcell_fast_1p32V_m40C.lib", results, work)
    setup = {name: worst_slack(text, "max") for name, text in (("slow", slow), ("fast", fast))}
    hold = {name: worst_slack(text, "min") for name, text in (("slow", slow), ("fast", fast))}
    delay = control_delay(work / "control_slow.json")

    # power at typical with the routed netlist's own activity
    kit_typical = libraries / "sg13g2_stdcell_typ_1p20V_25C.lib"
    vcd = activity(results, work)
    typical = corner("typ", kit_typical, results, work, FIGURES_VCD=vcd)
    if unannotated_pins(typical):
        raise FlowError("pins without activity from the VCD")
    power = total_power(typical)
    groups = group_power(typical)
    gates = gate_power(typical)

    # the same without the flip-flops' default power groups counted on top
    corrected_liberty = work / "typ_corrected.lib"
    text, changed = without_counted_defaults(read(kit_typical))
    if "sg13g2_dfrbpq_1/CLK" not in changed:
        raise FlowError(f"no counted default group on sg13g2_dfrbpq_1/CLK in {kit_typical}")
    corrected_liberty.write_text(text)
    corrected = corner("typ_corrected", corrected_liberty, results, work, FIGURES_VCD=vcd)
    if unannotated_pins(corrected):
        raise FlowError("pins without activity from the VCD")
    power_corrected = total_power(corrected)

    print(f"# routing DRC {drc}, antenna nets {antennas}")
    print(f"# setup slack slow {setup['slow']:.3f} fast {setup['fast']:.3f} ns,"
          f" hold slack slow {hold['slow']:.3f} fast {hold['fast']:.3f} ns")
    print(f"violations = {drc + antennas}")
    print(f"setup_slack_ns = {min(setup.values()):.4f}")
    print(f"hold_slack_ns = {min(hold.values()):.4f}")
    print(f"# power by group: sequential {groups['sequential'] * 1e6:.1f}, clock {groups['clock'] * 1e6:.1f},"
          f" combinational {groups['combinational'] * 1e6:.1f} uW, of which clock gates {gates * 1e6:.1f} uW")
    print(f"power_uw = {power * 1e6:.2f}")
    print(f"power_corrected_uw = {power_corrected * 1e6:.2f}")
    print(f"control_delay_ns = {delay:.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
