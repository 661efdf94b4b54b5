import pytest

from sarbench import blocks

ELEMENTS = {f"{bit}{half}": 2 ** (bit - 1) for bit in range(8, 0, -1) for half in "ab"}


def flat_dac(units=ELEMENTS, extra=""):
    lines = [".subckt cap_dac top down8 vss"]
    n = 0
    for element, count in units.items():
        for _ in range(count):
            lines.append(f"Xk{n} top bottom{element} cap_cmim l=2e-06 w=2e-06")
            n += 1
    lines += ["Xk9998 top bottomlsb cap_cmim l=2e-06 w=2e-06", "Xk9999 top vrefn cap_cmim l=2e-06 w=2e-06",
              "Cw0 top vss 30f", "Cw1 bottom8a top 100f", "Cw2 top vcm 12f", extra, ".ends cap_dac"]
    return "\n".join(lines)


def test_flat_extraction_counts_units():
    elements, explicit = blocks.dac_units(flat_dac())
    assert {name: len(units) for name, units in elements.items()} == {**ELEMENTS, "lsb": 1, "term": 1}
    assert elements["8a"][0] == (pytest.approx(2e-6), pytest.approx(2e-6))
    # the bottom-plate coupling moves with pair 8 and is no parasitic
    assert explicit == pytest.approx(42e-15)


def test_hierarchical_schematic_counts_units():
    text = """.subckt cap_dac_units1 top bottom
xc top bottom cap_cmim w=2u l=2u
.ends cap_dac_units1
.subckt cap_dac_units2 top bottom
x1 top bottom cap_dac_units1
x2 top bottom cap_dac_units1
.ends cap_dac_units2
.subckt cap_dac top vss
""" + "\n".join(f"xc{element} top bottom{element} cap_dac_units{min(count, 2)}" for element, count in ELEMENTS.items()) + """
xclsb top bottomlsb cap_dac_units1
xcterm top vrefn cap_dac_units1
cw_top top vss 40f
.ends cap_dac
"""
    elements, explicit = blocks.dac_units(text)
    assert len(elements["8a"]) == 2 and len(elements["1b"]) == 1
    assert explicit == pytest.approx(40e-15)


def test_missing_element_fails():
    units = dict(ELEMENTS)
    del units["7b"]
    with pytest.raises(ValueError, match="7b"):
        blocks.dac_units(flat_dac(units))


def test_unknown_bottom_plate_fails():
    with pytest.raises(ValueError):
        blocks.dac_units(flat_dac(extra="Xk10000 top bottom9a cap_cmim l=2e-06 w=2e-06"))


def printout(values):
    return "\n".join(f"{name} = {value}" for name, value in values.items())


TRACKING = {**{f"level{n}_v": level for n, level in enumerate([0.2, 0.4, 0.6, 0.8, 1.0])},
            **{f"tau_level{n}_ns": tau for n, tau in enumerate([0.79, 0.83, 0.84, 0.85, 0.91])},
            **{f"instant_level{n}_ps": delay for n, delay in enumerate([310.0, 290.0, 275.0, 262.0, 251.0])},
            **{f"pedestal_level{n}_mv": step for n, step in enumerate([-3.62, -3.93, -4.22, -4.49, -4.74])},
            "track_tau_ns": 0.91, "track_lsb": 1e-4, "pedestal_lsb": 0.67, "droop_lsb": 0.004, "bootstrap_uw": 3.8,
            "instant_spread_ps": 59.0, "feedthrough": 4.6e-4}


def test_tracking_table(monkeypatch):
    shuffled = dict(TRACKING, level0_v=0.6, level2_v=0.2, tau_level0_ns=0.84, tau_level2_ns=0.79,
                    instant_level0_ps=275.0, instant_level2_ps=310.0, pedestal_level0_mv=-4.22,
                    pedestal_level2_mv=-3.62)
    monkeypatch.setattr(blocks, "bench_deck", lambda name: name)
    monkeypatch.setattr(blocks.ngspice, "run", lambda name, body: printout(shuffled))
    sampler, figures = blocks.tracking()
    assert sampler["levels_v"] == sampler["instant_levels_v"] == [0.2, 0.4, 0.6, 0.8, 1.0]
    assert sampler["tau_ns"] == [0.79, 0.83, 0.84, 0.85, 0.91]
    assert sampler["instant_ps"] == [310.0, 290.0, 275.0, 262.0, 251.0]
    assert sampler["pedestal_levels_v"] == sampler["levels_v"]
    # the points are -4.2 - 1.4 mV/V (v - 0.6) plus a bow that no line can follow, so their line
    # is exactly that
    assert sampler["pedestal_mv"] == pytest.approx([-3.64, -3.92, -4.2, -4.48, -4.76], abs=1e-9)
    assert figures["pedestal_level0_mv"] == -4.22
    assert sampler["feedthrough"] == 4.6e-4
    assert figures["track_tau_ns"] == 0.91
    assert figures["instant_level4_ps"] == 251.0


@pytest.mark.parametrize("change", [{"level1_v": 0.21}, {"tau_level3_ns": -0.1}, {"tau_level3_ns": 850.0},
                                    {"instant_level2_ps": 2500.0}, {"pedestal_level1_mv": 80.0},
                                    {"feedthrough": 0.05}])
def test_tracking_table_refuses_bad_points(monkeypatch, change):
    monkeypatch.setattr(blocks, "bench_deck", lambda name: name)
    monkeypatch.setattr(blocks.ngspice, "run", lambda name, body: printout(dict(TRACKING, **change)))
    with pytest.raises(ValueError):
        blocks.tracking()


def test_tracking_table_needs_every_point(monkeypatch):
    missing = dict(TRACKING)
    del missing["instant_level4_ps"]
    monkeypatch.setattr(blocks, "bench_deck", lambda name: name)
    monkeypatch.setattr(blocks.ngspice, "run", lambda name, body: printout(missing))
    with pytest.raises(ValueError):
        blocks.tracking()


def test_dac_step_gain_and_settling(monkeypatch):
    # span 0.8 V, pair 8 steps by 0.4 V times a top-plate gain of 0.96, then pairs 7 and 6
    values = {"span_v": 0.8, "held_v": 0.0, "edge8_v": -0.3839, "final8_v": -0.384,
              "edge7_v": -0.5759, "final7_v": -0.576, "edge6_v": -0.6719, "final6_v": -0.672,
              "settle_lsb": 0.1, "settle_tau_ns": 0.11, "dac_gain": 0.96, "cm_short_ohm": 150.0}
    monkeypatch.setattr(blocks, "bench_deck", lambda name: name)
    monkeypatch.setattr(blocks.ngspice, "run", lambda name, body: printout(values))
    gain, settling, figures = blocks.dac_step(0.5)
    assert gain == pytest.approx(0.96)
    assert settling["8"] == pytest.approx(-0.0001 / -0.384)
    assert settling["7"] == pytest.approx(-0.0001 / -0.192)
    assert settling["6"] == pytest.approx(-0.0001 / -0.096)
    assert figures["cm_short_ohm"] == 150.0
    # with pair 7 at pair 6's count, pair 8 is 4/7 of the array, and the same step is a lower gain
    assert blocks.dac_step(4 / 7)[0] == pytest.approx(0.96 * 0.5 / (4 / 7))


def test_window_tables_recover_a_known_switch(monkeypatch):
    # tau 0.6 ns, D 200 ps and a pedestal of -4 mV - 1.4 mV/V (v - vcm) at every level
    for name, value in (("VREFP", "1.0"), ("VREFN", "0.2"), ("VCM", "0.6")):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    instants, kinds, points = blocks.window_plan(ramps=True)
    tau, delay, share = 0.6e-9, 200e-12, 5e-4

    def pedestal(level):
        return -4e-3 - 1.4e-3 * (level - 0.6)

    values = {}
    for index, (kind, pair) in enumerate(kinds):
        for side, level, sign in (("p", pair[0], 1), ("n", pair[1], -1)):
            if kind == "steady":
                values[f"level_{side}{index}"] = level
                values[f"still_{side}{index}"] = level + pedestal(level)
            else:
                slope = sign * blocks.WINDOW_SLOPE
                values[f"through_{side}{index}"] = level
                values[f"past_{side}{index}"] = level + slope * 2e-9
                values[f"lead_{side}{index}"] = level - slope * 1e-9
                values[f"lag_{side}{index}"] = level - slope * (1e-9 + tau)
                values[f"held_{side}{index}"] = level + slope * (delay - tau) + pedestal(level)
    values.update(hold_start_p=0.995, hold_start_n=0.196, hold_end_p=0.995 - 0.6 * share,
                  hold_end_n=0.196 + 0.6 * share)
    assert {name for name, _, _ in blocks.window_reads(instants, kinds)} == set(values)

    rows, feedthrough = blocks.window_tables(values, kinds)
    assert [row[0] for row in rows] == [0.2, 0.4, 0.6, 0.8, 1.0]
    for level, tau_ns, instant_ps, pedestal_mv in rows:
        assert tau_ns == pytest.approx(0.6, abs=1e-6)
        assert instant_ps == pytest.approx(200.0, abs=1e-3)
        assert pedestal_mv == pytest.approx(pedestal(level) * 1e3, abs=1e-9)
    assert feedthrough == pytest.approx(share)
    # each side's input rises with the supplies and meets its window levels in time order
    for side in "pn":
        times = [at for at, _ in points[side]]
        assert times[1] == blocks.SUPPLY_RAMP_NS and times == sorted(set(times))
