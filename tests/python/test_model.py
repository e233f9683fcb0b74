import math
import shutil

import numpy as np
import pytest

from ullage import model
from ullage.model import (ModelError, committed_fit, current, fit, fit_drift, law_taps, line_parameters, parse_launches,
                          read_fit, simulate, tap_errors, worst_error)

KNOWN = {"a": 0.034, "b": 3.48, "c": 0.425, "d": 5.42}


def line(setting, parameters=KNOWN, taps=range(33)):
    """Tap delays in ns of a line that follows the model's laws exactly."""
    amps = current(*setting)
    lead = parameters["c"] + parameters["d"] / amps
    step = parameters["a"] + parameters["b"] / amps
    return {k: lead + k * step for k in taps}


def launch_line(code, fine=0, done=0, delays=None):
    delays = list(line((code, fine, done)).values()) if delays is None else delays
    return (f"launch code {code} fine {fine} done {done} current_ua {current(code, fine, done):.6f} lead_ns 0.4 "
            f"step_ns 0.1 taps_ns " + " ".join(f"{value:.6f}" for value in delays))


def test_dac_law_units():
    assert current(0) == pytest.approx(33 * 0.89)
    assert current(1) - current(0) == pytest.approx(2 * 0.89)
    assert current(0, fine=1) - current(0) == pytest.approx(0.89)
    assert current(0, done=1) - current(0) == pytest.approx(0.75 * 0.89)
    assert current(127, 1, 1, iref_scale=1.1) == pytest.approx(1.1 * 0.89 * (33 + 254 + 1.75))


def test_fit_returns_known_stage_law():
    currents = [current(code) for code in (4, 64)]
    spans = [32 * (KNOWN["a"] + KNOWN["b"] / amps) for amps in currents]
    a, b = fit(currents, np.array(spans) / 32)
    assert a == pytest.approx(KNOWN["a"], rel=1e-9)
    assert b == pytest.approx(KNOWN["b"], rel=1e-9)


def test_line_parameters_from_known_line():
    runs = {setting: line(setting, taps=model.RECORDED) for setting in model.FIT}
    parameters = line_parameters(runs)
    for name, value in KNOWN.items():
        assert parameters[name] == pytest.approx(value, rel=1e-9)


def test_line_parameters_scale_with_reference_current():
    runs = {}
    for setting in model.FIT:
        amps = current(*setting, iref_scale=0.9)
        lead = KNOWN["c"] + KNOWN["d"] / amps
        runs[setting] = {0: lead, 32: lead + 32 * (KNOWN["a"] + KNOWN["b"] / amps)}
    assert line_parameters(runs, iref_scale=0.9)["b"] == pytest.approx(KNOWN["b"], rel=1e-9)
    assert line_parameters(runs)["b"] == pytest.approx(KNOWN["b"] / 0.9, rel=1e-9)


def test_fit_sign_follows_the_delay():
    currents = [10.0, 40.0]
    assert fit(currents, [0.2, 0.1])[1] > 0
    assert fit(currents, [0.1, 0.2])[1] < 0


def test_factor_of_two_and_sign_are_caught():
    transistors = {0: 0.5, 32: 3.2}
    assert tap_errors({0: 1.0, 32: 6.4}, transistors) == pytest.approx({0: 100.0, 32: 100.0})
    assert tap_errors({0: 0.45, 32: 3.2}, transistors)[0] == pytest.approx(-10.0)
    assert tap_errors({0: 0.55, 32: 3.2}, transistors)[0] == pytest.approx(10.0)


def test_worst_error_in_both_orders():
    transistors = {(16, 0, 0): {0: 1.0, 32: 2.0}, (43, 1, 1): {0: 1.0, 32: 2.0}}
    small_then_large = {(16, 0, 0): {0: 1.01, 32: 2.0}, (43, 1, 1): {0: 1.0, 32: 1.9}}
    large_then_small = {(16, 0, 0): {0: 1.0, 32: 1.9}, (43, 1, 1): {0: 1.01, 32: 2.0}}
    assert worst_error(small_then_large, transistors) == pytest.approx(-5.0)
    assert worst_error(large_then_small, transistors) == pytest.approx(-5.0)
    assert worst_error({(16, 0, 0): {0: 1.03, 32: 1.98}, (43, 1, 1): {0: 1.0, 32: 2.0}}, transistors) == pytest.approx(3.0)
    assert worst_error({(16, 0, 0): {0: 1.0, 32: 2.0}, (43, 1, 1): {0: 1.02, 32: 1.94}}, transistors) == pytest.approx(-3.0)


def test_fit_refuses_bad_inputs():
    with pytest.raises(ModelError):
        fit([20.0], [0.1])
    with pytest.raises(ModelError):
        fit([20.0, 20.0], [0.1, 0.1])
    with pytest.raises(ModelError):
        fit([20.0, 40.0], [0.1, math.nan])


def test_nan_or_missing_tap_fails():
    with pytest.raises(ModelError):
        tap_errors({0: math.nan}, {0: 0.5})
    with pytest.raises(ModelError):
        tap_errors({0: 0.5}, {0: math.nan})
    with pytest.raises(ModelError):
        tap_errors({0: 0.5}, {0: 0.5, 32: 3.2})
    with pytest.raises(ModelError):
        worst_error({}, {(16, 0, 0): {0: 0.5}})


def test_launches_parsed():
    text = "\n".join([launch_line(16), launch_line(43, 1, 1), "launches = 2"])
    launches = parse_launches(text)
    assert sorted(launches) == [(16, 0, 0), (43, 1, 1)]
    assert launches[16, 0, 0]["taps"][32] == pytest.approx(line((16, 0, 0))[32], abs=1e-6)


def test_missing_or_garbled_launch_fails():
    with pytest.raises(ModelError):
        parse_launches("")
    with pytest.raises(ModelError):
        parse_launches(launch_line(16))
    with pytest.raises(ModelError):
        parse_launches(launch_line(16, delays=[0.5] * 32) + "\nlaunches = 1")
    with pytest.raises(ModelError):
        parse_launches(launch_line(16).replace(" 0.", " nan", 1) + "\nlaunches = 1")
    with pytest.raises(ModelError):
        parse_launches(launch_line(16).replace("taps_ns 0.", "taps_ns x.", 1) + "\nlaunches = 1")


def test_missing_icarus_output_fails(tmp_path):
    with pytest.raises(ModelError):
        simulate(tmp_path / "absent.vvp", [])


def test_missing_or_garbled_fit_fails(tmp_path):
    with pytest.raises(ModelError):
        read_fit(tmp_path / "absent.log")
    log = tmp_path / "command.log"
    log.write_text("a_ns = 0.034\nb_ns_ua = 1.74\nc_ns = 0.425\n")
    with pytest.raises(ModelError):
        read_fit(log)
    log.write_text("a_ns = 0.034\nb_ns_ua = nan\nc_ns = 0.425\nd_ns_ua = 2.71\n")
    with pytest.raises(ModelError):
        read_fit(log)
    log.write_text("a_ns = 0.034\nb_ns_ua = 3.48\nc_ns = 0.425\nd_ns_ua = 5.42\n")
    assert read_fit(log) == pytest.approx(KNOWN)


SETTINGS = model.FIT + model.HELD_OUT
FITS_HEADER = "# generated by make model\ncorner,a,b,c,d\n"


def scaled(**factors):
    return {name: value * factors.get(name, 1.0) for name, value in KNOWN.items()}


def test_law_taps_follow_the_line():
    for setting in SETTINGS:
        assert law_taps(KNOWN, setting) == pytest.approx(line(setting, taps=model.RECORDED))


def test_identical_fits_do_not_drift():
    assert fit_drift(KNOWN, dict(KNOWN), SETTINGS) == 0.0
    assert fit_drift(KNOWN, KNOWN, SETTINGS, iref_scale=0.9) == 0.0


def test_doubled_lead_in_shows_at_tap_0_of_the_largest_current():
    lead = KNOWN["c"] + KNOWN["d"] / current(64)
    assert fit_drift(scaled(c=2), KNOWN, SETTINGS) == pytest.approx(100 * KNOWN["c"] / lead)
    assert fit_drift(KNOWN, scaled(c=2), SETTINGS) == pytest.approx(-100 * KNOWN["c"] / (lead + KNOWN["c"]))
    assert fit_drift(scaled(c=0.5), KNOWN, SETTINGS) == pytest.approx(-50 * KNOWN["c"] / lead)


@pytest.mark.parametrize("name", sorted(KNOWN))
def test_any_parameter_doubled_or_halved_is_caught(name):
    for factor in (2, 0.5):
        assert abs(fit_drift(scaled(**{name: factor}), KNOWN, SETTINGS)) > 10
        assert abs(fit_drift(KNOWN, scaled(**{name: factor}), SETTINGS)) > 10


def test_worst_drift_keeps_its_sign_in_both_orders():
    # c raised 2 % moves tap 0 most at code 64, b lowered 5 % moves tap 32 most at code 4
    amps = current(4)
    tap32 = KNOWN["c"] + KNOWN["d"] / amps + 32 * (KNOWN["a"] + KNOWN["b"] / amps)
    change = 0.02 * KNOWN["c"] - 0.05 * 32 * KNOWN["b"] / amps
    for settings in (SETTINGS, SETTINGS[::-1]):
        assert fit_drift(scaled(c=1.02, b=0.95), KNOWN, settings) == pytest.approx(100 * change / tap32)
        assert fit_drift(scaled(c=0.98, b=1.05), KNOWN, settings) == pytest.approx(-100 * change / tap32)
    lead = KNOWN["c"] + KNOWN["d"] / current(64)
    for settings in (SETTINGS, SETTINGS[::-1]):
        assert fit_drift(scaled(c=1.2, b=0.99), KNOWN, settings) == pytest.approx(20 * KNOWN["c"] / lead)
        assert fit_drift(scaled(c=0.8, b=1.01), KNOWN, settings) == pytest.approx(-20 * KNOWN["c"] / lead)


@pytest.mark.parametrize("bad", [{"a": 0.034, "b": 1.74, "c": 0.425}, {**KNOWN, "d": math.nan},
                                 {**KNOWN, "a": math.inf}, {**KNOWN, "b": "x"}, {**KNOWN, "c": None}])
def test_drift_of_a_bad_fit_fails(bad):
    with pytest.raises(ModelError):
        fit_drift(bad, KNOWN, SETTINGS)
    with pytest.raises(ModelError):
        fit_drift(KNOWN, bad, SETTINGS)


def test_drift_without_settings_fails():
    with pytest.raises(ModelError):
        fit_drift(KNOWN, KNOWN, ())


def test_committed_fit_of_one_corner(tmp_path):
    path = tmp_path / "fits.csv"
    path.write_text(FITS_HEADER + "tt,0.034,3.48,0.425,5.42\nss_hot,0.052,1.93,0.677,2.97\n")
    assert committed_fit("tt", path) == pytest.approx(KNOWN)
    assert committed_fit("ss_hot", path)["c"] == pytest.approx(0.677)


def test_committed_fits_are_complete():
    fits = model.read_fits()
    assert set(fits) == set(model.CORNERS)


@pytest.mark.parametrize("text", [
    FITS_HEADER + "ss_hot,0.052,1.93,0.677,2.97\n",
    FITS_HEADER,
    "",
    FITS_HEADER + "tt,0.034,1.74,x,2.71\n",
    FITS_HEADER + "tt,0.034,1.74,0.425\n",
    FITS_HEADER + "tt,0.034,1.74,0.425,2.71,9\n",
    FITS_HEADER + "tt,0.034,1.74,nan,2.71\n",
    FITS_HEADER + "tt,0.034,inf,0.425,2.71\n",
    FITS_HEADER + "tt,0.034,1.74,0.425,2.71\ntt,0.035,1.74,0.425,2.71\n",
    "a,b,c,d\n0.034,1.74,0.425,2.71\n",
    "corner;a;b;c;d\ntt;0.034;1.74;0.425;2.71\n",
])
def test_missing_or_garbled_committed_fit_fails(tmp_path, text):
    path = tmp_path / "fits.csv"
    path.write_text(text)
    with pytest.raises(ModelError):
        committed_fit("tt", path)


def test_missing_fits_file_fails(tmp_path):
    with pytest.raises(ModelError):
        committed_fit("tt", tmp_path / "absent.csv")


def test_bench_fails_on_a_missing_corner_before_simulating(tmp_path, monkeypatch):
    path = tmp_path / "fits.csv"
    path.write_text(FITS_HEADER + "tt,0.034,1.74,0.425,2.71\n")

    def launched(*_):
        raise AssertionError("the bench simulated before it read the committed fit")

    monkeypatch.setattr(model, "FITS", path)
    monkeypatch.setattr(model, "launched_taps", launched)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_hot")
    with pytest.raises(ModelError):
        model.main()


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")
def test_model_in_icarus_follows_its_laws(tmp_path):
    benches = model.build_benches(tmp_path)
    launches = model.model_launches(benches, KNOWN, 2 * 16, 2 * 16 + 1)
    for fine in (0, 1):
        expected = line((16, fine, 0))
        assert launches[16, fine, 0]["taps"] == pytest.approx([expected[k] for k in range(33)], abs=2e-6)
    done = model.model_launches(benches, KNOWN, 2 * 43 + 1, 2 * 43 + 1, done=1)[43, 1, 1]
    assert done["current"] == pytest.approx(current(43, 1, 1))
    assert done["taps"][32] == pytest.approx(line((43, 1, 1))[32], abs=2e-6)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")
def test_calibration_in_icarus_ends_on_the_best_setting(tmp_path):
    benches = model.build_benches(tmp_path)
    record = model.calibration_record("tt", benches, KNOWN, 1.0)
    assert record["source"] == "model"
    assert float(record["code_error_lsb"]) <= 0.5
    assert abs(float(record["span_error_ps"])) < 50
    assert float(record["cycles"]) < 100
