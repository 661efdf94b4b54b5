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
