import numpy as np
import pytest

from ullage import fixture, opening
from ullage.opening import check_quiet, measured_openings, plan
from ullage.timing import opening_dnl, opening_errors, tap_event, worst
from ullage.waveform import WaveformError

STEP = 100e-12
LEAD = 0.5e-9
DELAY = 1.5e-9
VDD = 1.2


def edges(time, starts, width, high, rising=True):
    """Ramps of 20 ps starting at each start, each held for width."""
    level = np.zeros_like(time)
    for start in starts:
        level += np.clip((time - start) / 20e-12, 0, 1) - np.clip((time - start - width) / 20e-12, 0, 1)
    return high * level if rising else high * (1 - level)


def line_waves(time, gates, shifts, delay=DELAY):
    """Taps of a line carrying the reference, and a SPAD node opening delay after each gate's tap."""
    numbers = range(gates[0][0] - 1, gates[-1][0] + 2)
    waves = {"time": time}
    for tap in range(32):
        starts = [fixture.rise(number) + LEAD + tap * STEP + shifts.get(tap, 0.0) for number in numbers]
        waves[f"tap{tap}"] = edges(time, starts, fixture.PERIOD / 2, VDD, rising=tap % 2 == 0)
    openings = [fixture.rise(number) + LEAD + tap * STEP + shifts.get(tap, 0.0) + delay for number, tap, _ in gates]
    waves["spad"] = edges(time, openings, 0.6e-9, 3.3, rising=False)
    return waves


GATES = [(2, 0, 6), (2, 16, 22), (3, 1, 7), (3, 17, 23)]
TIME = np.arange(0.0, 22e-9, 2e-12)


def test_known_errors_and_dnl():
    openings = 2e-9 + STEP * np.arange(6) + np.array([0, 0, 30e-12, 0, -20e-12, 0])
    assert opening_errors(openings, STEP) == pytest.approx([0, 0, 0.3, 0, -0.2, 0], abs=1e-9)
    assert opening_dnl(openings, STEP) == pytest.approx([0, 0.3, -0.3, -0.2, 0.2], abs=1e-9)


def test_step_of_twice_the_size_is_seen():
    openings = 2e-9 + STEP * np.arange(8)
    assert np.max(np.abs(opening_errors(openings, STEP))) == pytest.approx(0, abs=1e-9)
    assert opening_errors(openings, 2 * STEP)[-1] == pytest.approx(-3.5)
    assert opening_dnl(openings, 2 * STEP) == pytest.approx([-0.5] * 7)


def test_reversed_openings_have_negative_error():
    openings = 2e-9 - STEP * np.arange(4)
    assert opening_errors(openings, STEP) == pytest.approx([0, -2, -4, -6])
    assert worst(opening_dnl(openings, STEP)) == pytest.approx(-2)


def test_worst_opening_error_in_both_orders():
    late, early = np.zeros(32), np.zeros(32)
    late[5], late[20] = 0.3, -0.45
    early[5], early[20] = -0.45, 0.3
    for shifts, expected in ((late, -0.45), (early, -0.45), (-late, 0.45)):
        openings = 2e-9 + STEP * (np.arange(32) + shifts)
        assert worst(opening_errors(openings, STEP)) == pytest.approx(expected)


@pytest.mark.parametrize("openings", [[], [2e-9], [2e-9, np.nan, 2.2e-9], [[2e-9, 2.1e-9]], [2e-9, np.inf]])
def test_garbled_openings_fail(openings):
    with pytest.raises(WaveformError):
        opening_errors(openings, STEP)
    with pytest.raises(WaveformError):
        opening_dnl(openings, STEP)


@pytest.mark.parametrize("step", [0.0, -STEP, np.nan])
def test_bad_step_fails(step):
    with pytest.raises(WaveformError):
        opening_errors([2e-9, 2.1e-9], step)


def test_tap_event_takes_the_launched_edge():
    waves = line_waves(TIME, GATES, {})
    launch = fixture.rise(2)
    for tap in (0, 1, 6, 7, 31):
        event = tap_event(TIME, waves["tap0"], waves[f"tap{tap}"], tap, VDD / 2, launch)
        assert event - launch == pytest.approx(LEAD + tap * STEP + 10e-12, abs=1e-12)


@pytest.mark.parametrize("delay", [DELAY, 2.2e-9])
def test_openings_from_waves(delay):
    shifts = {1: 30e-12, 17: -20e-12}
    openings = measured_openings(line_waves(TIME, GATES, shifts, delay), GATES, VDD / 2)
    assert openings - openings[0] == pytest.approx([0, 1.6e-9, 130e-12, 1.68e-9], abs=1e-12)
    assert opening_errors(openings[[0, 2]], STEP) == pytest.approx([0, 0.3], abs=1e-6)


def test_extra_opening_fails():
    waves = line_waves(TIME, GATES, {})
    waves["spad"] = np.minimum(waves["spad"], edges(TIME, [fixture.rise(2) + 2.85e-9], 0.3e-9, 3.3, rising=False))
    with pytest.raises(WaveformError):
        measured_openings(waves, GATES, VDD / 2)


def test_missing_opening_fails():
    waves = line_waves(TIME, GATES[:3], {})
    with pytest.raises(WaveformError):
        measured_openings(waves, GATES, VDD / 2)


def test_missing_tap_fails():
    waves = line_waves(TIME, GATES, {})
    del waves["tap17"]
    with pytest.raises(KeyError):
        measured_openings(waves, GATES, VDD / 2)


def test_plan_steps_clear_of_tap_edges():
    gates, open_steps, close_steps, stop = plan(LEAD, STEP)
    assert [gate[1] for gate in gates] == list(range(32))
    assert [gate[0] for gate in gates] == list(range(2, 34))
    assert [gate[2] for gate in gates][25:28] == [31, 0, 1]
    assert open_steps[1] == (pytest.approx(fixture.rise(2) + LEAD + 11 * STEP), 1)
    assert close_steps[1] == (pytest.approx(fixture.rise(3) + LEAD - 5 * STEP), 7)
    assert stop == pytest.approx(fixture.rise(33) + LEAD + 31 * STEP + fixture.PERIOD)
    time = np.arange(0.0, stop, 2e-12)
    waves = line_waves(time, gates, {})
    check_quiet(waves, open_steps, VDD / 2)
    check_quiet(waves, close_steps, VDD / 2)


def test_step_on_a_tap_edge_fails():
    waves = line_waves(TIME, GATES, {})
    steps = [(0.0, 6), (fixture.rise(2) + LEAD + 6 * STEP, 22)]
    with pytest.raises(WaveformError):
        check_quiet(waves, steps, VDD / 2)
    check_quiet(waves, [(0.0, 6), (fixture.rise(2) + LEAD + 11 * STEP, 22)], VDD / 2)


def test_stepped_selects_follow_the_taps():
    lines = fixture.stepped_selects("osel", [(0.0, 5), (1e-9, 6)])
    assert lines[0].startswith("vosel0 osel0_s 0 pwl(0 {vdd*1} 1.0000n {vdd*1} 1.0800n {vdd*0})")
    assert lines[1].startswith("vosel1 osel1_s 0 pwl(0 {vdd*0} 1.0000n {vdd*0} 1.0800n {vdd*1})")
    assert lines[2].startswith("vosel2 osel2_s 0 pwl(0 {vdd*1})")


@pytest.mark.parametrize("steps", [[], [(1e-9, 3)], [(0.0, 3), (2e-9, 4), (1e-9, 5)], [(0.0, 3), (50e-12, 4)]])
def test_bad_select_steps_fail(steps):
    with pytest.raises(ValueError):
        fixture.stepped_selects("osel", steps)


def test_stepped_chain_replaces_fixed_selects():
    chain = fixture.stepped_gate_chain([(0.0, 0), (5e-9, 1)], [(0.0, 6), (6e-9, 7)])
    assert "vosel0 osel0_s 0 pwl(" in chain and "vcsel0 csel0_s 0 pwl(" in chain
    assert "vosel0 osel0_s 0 {vdd*" not in chain and chain.count("rosel0 osel0_s osel0 1k") == 1
    fixed = fixture.gate_chain(0, 6).splitlines()
    assert [line for line in chain.splitlines() if "sel" not in line] == [line for line in fixed if "sel" not in line]


def test_bench_on_a_synthetic_line(monkeypatch, capsys):
    edges_at = np.array([fixture.rise(1) + LEAD + tap * STEP for tap in range(33)])

    def transient(deck, nodes, stop, folder, name):
        time = np.arange(0.0, float(stop.removesuffix("n")) * 1e-9, 2e-12)
        if name == "delay":
            tap0 = line_waves(time, [(1, 0, 6)], {})["tap0"]
            return {"time": time, "tap0": tap0, "gate": edges(time, [fixture.rise(1) + LEAD + 1.2e-9], 0.6e-9, VDD)}
        assert sum(line.startswith(("vosel", "vcsel")) and "pwl(" in line for line in deck.splitlines()) == 10
        assert "vosel0 osel0_s 0 pwl(0 {vdd*0} 8.2500n" in deck
        return line_waves(time, plan(LEAD, STEP)[0], {5: 20e-12})

    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setattr(opening, "trimmed_line", lambda folder: (17, {17: 32 * STEP}, {17: edges_at}))
    monkeypatch.setattr(opening.ngspice, "signoff_includes", lambda: "")
    monkeypatch.setattr(opening.ngspice, "transient", transient)
    assert opening.main() == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(figures["opening_error_step"]) == pytest.approx(0.2, abs=0.002)
    assert float(figures["opening_error_worst_step"]) == pytest.approx(0.2, abs=0.002)
    assert float(figures["opening_dnl_step"]) == pytest.approx(0.2, abs=0.002)
    assert float(figures["opening_dnl_worst_step"]) == pytest.approx(-0.2, abs=0.002)
    assert float(figures["tap_to_gate_ns"]) == pytest.approx(1.2, abs=0.002)


def test_opening_sooner_than_the_tap_path_fails():
    waves = line_waves(TIME, GATES, {})
    assert measured_openings(waves, GATES, VDD / 2, 1.4e-9)[0] == pytest.approx(LEAD + DELAY + 20e-12 * 2.05 / 3.3, abs=0.1e-12)
    with pytest.raises(WaveformError):
        measured_openings(waves, GATES, VDD / 2, 1.6e-9)
