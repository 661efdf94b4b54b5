"""Report readers of flow/run.py on short known cases."""

import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))
import run  # noqa: E402

DRC_REPORT = """violation type: Short
  srcs: net12 net40
  bbox = ( 10.1, 20.2 ) - ( 10.3, 20.4 ) on Layer Metal2
violation type: Cut Spacing
  srcs: net7
  bbox = ( 1.0, 2.0 ) - ( 1.2, 2.2 ) on Layer Via1
"""

TIMING = """worst slack max -0.7686
worst slack min 0.2584
"""

POWER = """Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
Sequential           7.0e-04 1.0e-05 5.0e-08 7.1e-04  57.5%
------------------------------------------------------------------------
Total                1.0e-03 2.5e-04 1.7e-07 1.25e-03 100.0%
"""


def check(endpoint, arrival_ns, launch_ns=4.1665, edge="fall", pin="clk"):
    return {
        "endpoint": endpoint,
        "source_clock_edge": edge,
        "source_clock_path": [{"pin": pin, "arrival": launch_ns * 1e-9}],
        "data_arrival_time": arrival_ns * 1e-9,
    }


def write_checks(tmp_path, checks):
    path = tmp_path / "control.json"
    path.write_text(json.dumps({"checks": checks}))
    return path


def test_drc_report_counted(tmp_path):
    path = tmp_path / "drc.rpt"
    path.write_text(DRC_REPORT)
    assert run.drc_violations(path) == 2
    path.write_text("")
    assert run.drc_violations(path) == 0


def test_drc_report_missing_or_garbled(tmp_path):
    with pytest.raises(run.FlowError):
        run.drc_violations(tmp_path / "none.rpt")
    path = tmp_path / "drc.rpt"
    path.write_text("Short on Metal2 near net12\n")
    with pytest.raises(run.FlowError):
        run.drc_violations(path)


def test_antenna_count(tmp_path):
    path = tmp_path / "5_2_route.json"
    path.write_text(json.dumps({"detailedroute__antenna__violating__nets": 3}))
    assert run.antenna_violations(path) == 3
    path.write_text(json.dumps({"detailedroute__route__drc_errors": 0}))
    with pytest.raises(run.FlowError):
        run.antenna_violations(path)
    path.write_text("{")
    with pytest.raises(run.FlowError):
        run.antenna_violations(path)


def test_worst_slack():
    assert run.worst_slack(TIMING, "max") == pytest.approx(-0.7686)
    assert run.worst_slack(TIMING, "min") == pytest.approx(0.2584)
    with pytest.raises(run.FlowError):
        run.worst_slack("worst slack max INF\n", "max")


def test_power_total():
    assert run.total_power(POWER) == pytest.approx(1.25e-3)
    with pytest.raises(run.FlowError):
        run.total_power(POWER.replace("Total ", "Sum "))


GROUPS = """Sequential           3.6e-04 1.7e-05 4.4e-08 3.8e-04  41.3%
Combinational        5.4e-05 4.2e-05 8.6e-08 9.7e-05  10.6%
Clock                3.1e-04 1.2e-04 4.0e-08 4.4e-04  48.1%
"""

GATES = """clock gates 2
     Internal    Switching      Leakage        Total
        Power        Power        Power        Power (Watts)
----------------------------------------------------
 2.5e-06 1.7e-07 3.8e-10 2.7e-06 data_gate.kit_gate
 2.1e-06 2.8e-07 3.8e-10 2.4e-06 calibration_gate.kit_gate
"""


def test_power_groups():
    groups = run.group_power(GROUPS)
    assert groups == pytest.approx({"sequential": 3.8e-4, "combinational": 9.7e-5, "clock": 4.4e-4})
    with pytest.raises(run.FlowError):
        run.group_power(GROUPS.replace("Clock ", "Clocks "))


def test_clock_gates_summed_and_counted():
    assert run.gate_power(GATES) == pytest.approx(5.1e-6)
    assert run.gate_power("clock gates 0\n") == 0.0
    with pytest.raises(run.FlowError):
        run.gate_power(GATES.replace("clock gates 2", "clock gates 3"))
    with pytest.raises(run.FlowError):
        run.gate_power(GATES.replace("clock gates 2\n", ""))


def test_control_delay_worst_in_both_orders(tmp_path):
    ports = ["sample", "comp_en"]
    early, late = check("sample", 4.9665), check("comp_en", 5.3665)
    assert run.control_delay(write_checks(tmp_path, [early, late]), ports) == pytest.approx(1.2)
    assert run.control_delay(write_checks(tmp_path, [late, early]), ports) == pytest.approx(1.2)


def test_control_delay_counts_from_the_launch_edge(tmp_path):
    checks = [check("sample", 1.3, launch_ns=0.0, edge="fall")]
    assert run.control_delay(write_checks(tmp_path, checks), ["sample"]) == pytest.approx(1.3)


def test_control_delay_rejects_rising_launch_and_missing_ports(tmp_path):
    with pytest.raises(run.FlowError):
        run.control_delay(write_checks(tmp_path, [check("sample", 0.8, 0.0, edge="rise")]), ["sample"])
    with pytest.raises(run.FlowError):
        run.control_delay(write_checks(tmp_path, [check("sample", 4.9)]), ["sample", "comp_en"])
    with pytest.raises(run.FlowError):
        run.control_delay(tmp_path / "none.json", ["sample"])


LIBERTY = """library (tiny) {
  cell (flop) {
    pin (CLK) {
      direction : "input";
      internal_power () {
        when : "(D * !Q)";
        rise_power (scalar) { values ("1"); }
      }
      internal_power () {
        when : "(!D * !Q) + (RESET_B * Q)";
        rise_power (scalar) { values ("2"); }
      }
      internal_power () {
        rise_power (scalar) { values ("3"); }
      }
    }
    pin (S) {
      direction : "input";
      internal_power () {
        when : "A";
        rise_power (scalar) { values ("4"); }
      }
      internal_power () {
        rise_power (scalar) { values ("5"); }
      }
    }
  }
}
"""


def test_default_power_group_dropped_only_under_complete_conditions():
    text, changed = run.without_counted_defaults(LIBERTY)
    assert changed == ["flop/CLK"]
    assert '"3"' not in text
    assert '"5"' in text and '"1"' in text and '"2"' in text
