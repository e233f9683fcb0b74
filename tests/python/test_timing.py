import numpy as np
import pytest

from ullage import timing
from ullage.timing import crossings, delay, dnl, first_crossing, tap_edges, worst
from ullage.waveform import WaveformError, read_wrdata


def ramp(time, start, width, rising=True, high=1.2):
    level = np.clip((time - start) / width, 0.0, 1.0) * high
    return level if rising else high - level


TIME = np.linspace(0.0, 10e-9, 10001)


def test_known_delay_rise_to_rise():
    start, stop = ramp(TIME, 1e-9, 100e-12), ramp(TIME, 1.75e-9, 100e-12)
    assert delay(TIME, start, stop, 0.6, "rise", "rise") == pytest.approx(750e-12, abs=0.5e-12)


def test_known_delay_both_edge_orders():
    rising, falling = ramp(TIME, 2e-9, 80e-12), ramp(TIME, 2.3e-9, 80e-12, rising=False)
    assert delay(TIME, rising, falling, 0.6, "rise", "fall") == pytest.approx(300e-12, abs=0.5e-12)
    rising_late, falling_early = ramp(TIME, 2.3e-9, 80e-12), ramp(TIME, 2e-9, 80e-12, rising=False)
    assert delay(TIME, falling_early, rising_late, 0.6, "fall", "rise") == pytest.approx(300e-12, abs=0.5e-12)


def test_swapped_edge_is_not_found():
    rising = ramp(TIME, 2e-9, 80e-12)
    with pytest.raises(WaveformError):
        first_crossing(TIME, rising, 0.6, "fall")


def test_crossing_interpolates_between_samples():
    time = np.array([0.0, 1.0, 2.0])
    assert crossings(time, np.array([0.0, 0.0, 1.2]), 0.6, "rise")[0] == pytest.approx(1.5)


def test_tap_edges_alternate_and_dnl():
    steps = [100e-12] * 8
    steps[3] = 130e-12
    waves, when = [], 1e-9
    for number in range(9):
        waves.append(ramp(TIME, when, 40e-12, rising=number % 2 == 0))
        when += steps[min(number, 7)]
    edges = tap_edges(TIME, waves, 0.6, 0.5e-9)
    assert np.diff(edges)[3] == pytest.approx(130e-12, abs=0.5e-12)
    error = dnl(edges)
    mean = sum(steps) / 8
    assert error[3] == pytest.approx(130e-12 / mean - 1, abs=0.01)
    assert worst(error) == pytest.approx(error[3])


def test_worst_keeps_sign_in_both_orders():
    assert worst([0.1, -0.4, 0.3]) == -0.4
    assert worst([0.3, -0.4, 0.1]) == -0.4
    assert worst([-0.2, 0.25]) == 0.25
    assert worst([0.25, -0.2]) == 0.25


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(WaveformError):
        read_wrdata(tmp_path / "absent.dat")


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "garbled.dat"
    path.write_text("time v(tap0)\n0 0\n1e-9 zz\n2e-9 1.2\n")
    with pytest.raises(WaveformError):
        read_wrdata(path)


def test_truncated_waveform_fails(tmp_path):
    path = tmp_path / "short.dat"
    path.write_text("time v(tap0)\n0 0\n")
    with pytest.raises(WaveformError):
        read_wrdata(path)


def test_waveform_columns_by_name(tmp_path):
    path = tmp_path / "good.dat"
    path.write_text(" time v(tap0) v(tap1)\n 0 0 1.2\n 1e-9 1.2 0\n")
    columns = read_wrdata(path)
    assert list(columns) == ["time", "v(tap0)", "v(tap1)"]
    assert columns["v(tap1)"][1] == 0


def test_odd_even_difference_sign_and_size():
    edges = np.cumsum([0.0] + [0.11, 0.09] * 16)
    assert timing.odd_even_difference(edges) == pytest.approx(0.2)
    assert timing.odd_even_difference(np.cumsum([0.0] + [0.09, 0.11] * 16)) == pytest.approx(-0.2)


def test_odd_even_difference_refuses_bad_edges():
    with pytest.raises(WaveformError):
        timing.odd_even_difference([0.0, 1.0])
    with pytest.raises(WaveformError):
        timing.odd_even_difference([3.0, 2.0, 1.0])


def test_buffer_delays_by_polarity():
    # even stage output falls and its tap rises 40 ps later; odd output rises and its tap falls 25 ps later
    outputs = [ramp(TIME, 2e-9, 100e-12, rising=False), ramp(TIME, 2.1e-9, 100e-12)]
    taps = [ramp(TIME, 2.06e-9, 60e-12), ramp(TIME, 2.145e-9, 60e-12, rising=False)]
    delays = timing.buffer_delays(TIME, outputs, taps, [16, 15], 0.6, 1e-9)
    assert delays[16] == pytest.approx(40e-12, abs=0.5e-12)
    assert delays[15] == pytest.approx(25e-12, abs=0.5e-12)


def test_buffer_delays_wrong_polarity_fails():
    # an even stage output that rises has no falling launched edge
    outputs = [ramp(TIME, 2e-9, 100e-12)]
    taps = [ramp(TIME, 2.04e-9, 60e-12)]
    with pytest.raises(WaveformError):
        timing.buffer_delays(TIME, outputs, taps, [16], 0.6, 1e-9)


def test_buffer_delays_missing_tap_edge_fails():
    outputs = [ramp(TIME, 2e-9, 100e-12, rising=False)]
    with pytest.raises(WaveformError):
        timing.buffer_delays(TIME, outputs, [np.zeros_like(TIME)], [16], 0.6, 1e-9)
