import pytest

from ullage.dac import VALUES, parse_currents
from ullage.ngspice import SimulationError


def sweep_log(values):
    return "\n".join(f"current {value} {-(value + 1) * 1e-7:.6e} {(value + 2) * 1e-7:.6e}" for value in values)


def test_currents_by_setting_with_signs():
    sink, source = parse_currents(sweep_log(range(VALUES)))
    assert sink[0] == pytest.approx(-1e-7)
    assert source[0] == pytest.approx(-2e-7)
    assert sink[VALUES - 1] == pytest.approx(-VALUES * 1e-7)


def test_currents_in_any_order():
    forward = parse_currents(sweep_log(range(VALUES)))
    assert parse_currents(sweep_log(reversed(range(VALUES)))) == forward


def test_missing_setting_fails():
    with pytest.raises(SimulationError):
        parse_currents(sweep_log(value for value in range(VALUES) if value != 77))


def test_garbled_line_fails():
    log = sweep_log(range(VALUES)).replace("current 12 ", "current 12 nan_", 1)
    with pytest.raises((SimulationError, ValueError)):
        parse_currents(log)
