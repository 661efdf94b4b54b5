import pytest

from sarbench import ngspice

LOG = """
power_vdd           =  -5.123400e-05 from=  1.000000e-06 to=  2.000000e-06
end_trimp6          =  1.200000e+00
offset = 3.5
offset = -1.25e-3
"""


def test_values_read_meas_and_print_lines():
    assert ngspice.values(LOG, "power_vdd") == [pytest.approx(-5.1234e-5)]
    assert ngspice.values(LOG, "end_trimp6") == [pytest.approx(1.2)]
    assert ngspice.values(LOG, "offset") == [3.5, -1.25e-3]


def test_values_ignore_other_names_and_missing():
    assert ngspice.values(LOG, "power") == []
    assert ngspice.values(LOG, "end_trimp") == []


def test_run_refuses_without_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(ngspice.SimulationError):
        ngspice.header()
