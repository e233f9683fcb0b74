import math

import pytest

from ullage import drift
from ullage.drift import DriftError, analysis_temperature, interval, sensitivity


def test_known_slope_and_interval():
    assert sensitivity(3210.0, 3190.0, 10.0) == pytest.approx(-1.0)
    assert sensitivity(3195.0, 3205.0, 5.0) == pytest.approx(1.0)
    assert interval(20.0, -1.0) == pytest.approx(20.0)
    assert interval(20.0, 0.25) == pytest.approx(80.0)
    assert interval(drift.MARGIN_PS, sensitivity(3200.0, 3204.0, drift.TEMP_STEP_K)) == pytest.approx(50.0)


def test_swapped_points_swap_the_sign_alone():
    falling = sensitivity(3212.0, 3188.0, drift.SUPPLY_STEP_MV)
    rising = sensitivity(3188.0, 3212.0, drift.SUPPLY_STEP_MV)
    assert falling == pytest.approx(-1.2)
    assert rising == pytest.approx(1.2)
    assert interval(drift.MARGIN_PS, falling) == interval(drift.MARGIN_PS, rising) == pytest.approx(20 / 1.2)


@pytest.mark.parametrize("minus, plus, change", [(None, 3200.0, 10.0), (3200.0, math.nan, 10.0), (3200.0, "x", 10.0),
                                                 (3200.0, math.inf, 10.0), (3200.0, 3190.0, 0.0), (3200.0, 3190.0, -5.0)])
def test_missing_or_bad_points_fail(minus, plus, change):
    with pytest.raises(DriftError):
        sensitivity(minus, plus, change)


@pytest.mark.parametrize("margin, slope", [(20.0, 0.0), (20.0, math.nan), (20.0, None), (None, 1.0), (0.0, 1.0),
                                           (-20.0, 1.0), (math.inf, 1.0)])
def test_no_interval_from_bad_input(margin, slope):
    with pytest.raises(DriftError):
        interval(margin, slope)


def test_analysis_temperature_read_from_the_log():
    log = "Doing analysis at TEMP = 32.000000 and TNOM = 27.000000\n"
    assert analysis_temperature(log, 32.0) == 32.0
    assert analysis_temperature(log * 2, 32.0) == 32.0


@pytest.mark.parametrize("log", ["", "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n",
                                 "Doing analysis at TEMP = 32.000000 and TNOM = 27.000000\n"
                                 "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"])
def test_temperature_not_taken_fails(log):
    with pytest.raises(DriftError):
        analysis_temperature(log, 32.0)
