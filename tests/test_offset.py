import random

import pytest

from sarbench import offset
from sarbench.offset import (latch_misses, offset_mv, read_drawn, read_trials, same_draw, search_deck, steps_for,
                             trim_bits)


def bisect(offset, window=64.0, resolution=0.01):
    """Trials of an ideal comparator searched as the ngspice loop does."""
    low, high = -window, window
    trials = []
    for _ in range(steps_for(window, resolution)):
        vin = (low + high) / 2
        decision = int(vin > offset)
        trials.append((vin, decision))
        if decision:
            high = vin
        else:
            low = vin
    return trials


def line(code, vin_mv, decision, vdd=1.08):
    q, outp, outn = (vdd, vdd, 0.001) if decision else (0.0, 0.002, vdd)
    return f"trial {code} {vin_mv / 1e3:.6e} {q:.6e} {outp:.6e} {outn:.6e} {vdd:.6e}"


@pytest.mark.parametrize("offset", [3.217, -3.217, 41.5, -58.03, 0.0])
def test_known_answer(offset):
    assert offset_mv(bisect(offset)) == pytest.approx(offset, abs=0.01)


def test_order_does_not_matter():
    trials = bisect(-12.345)
    shuffled = trials[:]
    random.Random(1).shuffle(shuffled)
    assert offset_mv(shuffled) == offset_mv(trials) == offset_mv(trials[::-1])


def test_window_too_narrow_raises():
    with pytest.raises(ValueError, match="never changed"):
        offset_mv(bisect(70.0))
    with pytest.raises(ValueError, match="never changed"):
        offset_mv(bisect(-70.0))


def test_bracket_wider_than_resolution_raises():
    with pytest.raises(ValueError, match="wider"):
        offset_mv(bisect(5.0)[:6])


def test_non_monotonic_raises():
    with pytest.raises(ValueError, match="monotonic"):
        offset_mv([(1.0, 0), (0.995, 1), (2.0, 1), (-2.0, 0)])


def test_empty_raises():
    with pytest.raises(ValueError):
        offset_mv([])


def test_log_round_trip():
    text = "\n".join(["Circuit: offset"] + [line(0, vin, d) for vin, d in bisect(-37.2)]
                     + [line(254, vin, d) for vin, d in bisect(36.9)])
    trials = read_trials(text)
    assert offset_mv(trials[0]) == pytest.approx(-37.2, abs=0.01)
    assert offset_mv(trials[254]) == pytest.approx(36.9, abs=0.01)


@pytest.mark.parametrize("bad", [
    "trial 127 1.0e-3 1.08 1.08",
    "trial 127 nan 1.08 1.08 0.0 1.08",
    "trial 127 1.0e-3 1.08 1.08 0.0 failed",
    "trial x 1.0e-3 1.08 1.08 0.0 1.08",
])
def test_garbled_line_raises(bad):
    with pytest.raises(ValueError, match="garbled"):
        read_trials(bad)


def test_outputs_that_have_not_split_raise():
    with pytest.raises(ValueError, match="unresolved"):
        read_trials("trial 127 1.0e-3 1.08 0.545 0.540 1.08")
    with pytest.raises(ValueError, match="unresolved"):
        read_trials("trial 127 1.0e-3 0.0 1.08 1.08 1.08")


def test_late_decision_counts_by_its_outputs():
    # still regenerating at the read, 0.1 V apart: it goes the way of outp - outn
    assert read_trials("trial 127 1.0e-3 1.08 0.6 0.5 1.08") == {127: [(1.0, 1)]}
    assert read_trials("trial 127 1.0e-3 0.0 0.448 0.608 1.08") == {127: [(1.0, 0)]}


def test_latch_against_the_decision_is_a_miss_away_from_the_offset():
    text = "trial 127 1.0e-3 0.0 1.08 0.0 1.08"
    assert read_trials(text) == {127: [(1.0, 1)]}
    assert len(latch_misses(text, {127: -1.0})) == 1
    assert latch_misses(text, {127: 0.8}) == []
    assert latch_misses("trial 127 1.0e-3 1.08 1.08 0.0 1.08", {127: -1.0}) == []
    assert latch_misses("trial 127 -2.0e-3 0.0 0.0 1.08 1.08", {127: -1.0}) == []
    assert len(latch_misses("trial 127 -2.0e-3 0.6 0.0 1.08 1.08", {127: -1.0})) == 1


def test_missing_trials_give_nothing():
    assert read_trials("no trials here") == {}


def test_trim_bits():
    assert trim_bits(127) == ([0, 0, 0, 0, 0, 0, 1], [0, 0, 0, 0, 0, 0, 1])
    assert trim_bits(0) == ([0] * 7, [1] * 7)
    assert trim_bits(254) == ([1] * 7, [0] * 7)
    assert trim_bits(126) == ([1, 1, 1, 1, 1, 1, 0], [0, 0, 0, 0, 0, 0, 1])
    with pytest.raises(ValueError):
        trim_bits(255)


def test_centred_search_finds_offset_off_zero():
    trials = bisect(10.3 - 10.0, window=5.0)
    shifted = [(vin + 10.0, decision) for vin, decision in trials]
    assert offset_mv(shifted) == pytest.approx(10.3, abs=0.01)


@pytest.fixture
def no_kit(monkeypatch):
    monkeypatch.setattr(offset.deck, "kit_cells", lambda names: "")


def test_centre_moves_the_deck_window(no_kit):
    text = search_deck([127, 140], [40.0, 5.0], [0.0, 10.0])
    assert "let low = -0.04" in text and "let high = 0.04" in text
    assert "let low = 0.005" in text and "let high = 0.015" in text


PARAMETERS = ["@n.xcmp.xinputp.nsg13_lv_nmos[delvto]", "@n.xcmp.xinputn.nsg13_lv_nmos[delvto]"]


def printed(first, second):
    return (f"Circuit: trim\n@n.xcmp.xinputp.nsg13_lv_nmos[delvto] = {first:.9e}\n"
            f"@n.xcmp.xinputn.nsg13_lv_nmos[delvto] = {second:.9e}\n")


def test_drawn_parameters_read_back(no_kit):
    drawn = read_drawn(printed(-2.260036679e-3, 1.5e-3), PARAMETERS)
    assert drawn == {PARAMETERS[0]: pytest.approx(-2.260036679e-3, rel=1e-12),
                     PARAMETERS[1]: pytest.approx(1.5e-3, rel=1e-12)}
    assert all(f"print {name}" in search_deck([127], [8.0], parameters=PARAMETERS) for name in PARAMETERS)


def test_same_draw_passes_and_fails():
    one = read_drawn(printed(-2.26e-3, 1.5e-3), PARAMETERS)
    same_draw(one, read_drawn(printed(-2.26e-3, 1.5e-3), PARAMETERS))
    with pytest.raises(ValueError, match="differ"):
        same_draw(one, read_drawn(printed(-2.26e-3, 1.6e-3), PARAMETERS))
    with pytest.raises(ValueError, match="differ"):
        same_draw(read_drawn(printed(1.5e-3, -2.26e-3), PARAMETERS), one)


def test_missing_or_garbled_parameter_raises():
    with pytest.raises(ValueError, match="not printed"):
        read_drawn(printed(1e-3, 2e-3).splitlines()[1], PARAMETERS)
    with pytest.raises(ValueError, match="garbled"):
        read_drawn("@n.xcmp.xinputp.nsg13_lv_nmos[delvto] = nan\n", PARAMETERS)
    with pytest.raises(ValueError, match="changed"):
        read_drawn(printed(1e-3, 2e-3) + printed(1.1e-3, 2e-3), PARAMETERS)


def test_a_late_latch_follows_the_resolved_comparator():
    assert read_trials("trial 0 -3.8486e-2 0.621 1.08 0.023 1.08") == {0: [(-38.486, 1)]}
    assert read_trials("trial 0 -3.8486e-2 0.45 0.02 1.08 1.08") == {0: [(-38.486, 0)]}
