import os
import sys
from pathlib import Path

import numpy as np

from . import fixture, ngspice, timing
from .gate_width import EXCESS_HALF
from .line_dnl import trimmed_line
from .waveform import WaveformError

MUX_TAPS = 32
WIDTH = 6
FIRST_EDGE = 2
# one gate a period, OPEN 0 to 31 in turn. OPEN moves while the old CLOSE tap holds the gate low,
# CLOSE moves while the new OPEN tap holds it low, each clear of the edges of both taps that it
# steers between. two gates a period halve the run but move the openings by up to 0.34 step at tt
OPEN_CHANGE_AFTER = 11
CLOSE_CHANGE_BEFORE = 6
GUARD = 100e-12


def gate_delay(code, lead, folder, vdd):
    """Tap 0 event to the gate rise at OPEN 0, on the edge launched at the second reference edge."""
    deck = "\n".join([ngspice.signoff_includes(), fixture.line_and_dac(code, True, "operate", loaded=[32]),
                      fixture.gate_chain(0, WIDTH)])
    start = fixture.rise(1)
    waves = ngspice.transient(deck, ["tap0", "gate"], f"{(start + lead + fixture.PERIOD) * 1e9:.3f}n", folder, "delay")
    tap = timing.first_crossing(waves["time"], waves["tap0"], vdd / 2, "rise", start)
    return timing.first_crossing(waves["time"], waves["gate"], vdd / 2, "rise", tap) - tap


def plan(lead, step):
    """The gates in time order as (reference edge, OPEN, CLOSE), the select steps and the stop time."""
    gates = [(FIRST_EDGE + number, number, (number + WIDTH) % MUX_TAPS) for number in range(MUX_TAPS)]

    def event(edge, tap):
        return fixture.rise(edge) + lead + tap * step

    open_steps, close_steps = [(0.0, gates[0][1])], [(0.0, gates[0][2])]
    for (edge, open_tap, _), (next_edge, next_open, next_close) in zip(gates, gates[1:]):
        open_steps.append((event(edge, open_tap) + OPEN_CHANGE_AFTER * step, next_open))
        close_steps.append((event(next_edge, next_open) - CLOSE_CHANGE_BEFORE * step, next_close))
    stop = event(gates[-1][0], gates[-1][1]) + fixture.PERIOD
    return gates, open_steps, close_steps, stop


def check_quiet(waves, steps, level):
    """Every select step must fall where neither tap it steers between has an edge."""
    for (_, old), (when, new) in zip(steps, steps[1:]):
        for tap in {old, new}:
            if not timing.quiet(waves["time"], waves[f"tap{tap}"], level, when - GUARD,
                                when + fixture.SELECT_EDGE + GUARD):
                raise WaveformError(f"tap {tap} has an edge within {GUARD * 1e12:.0f} ps of the select step "
                                    f"at {when * 1e9:.3f} ns")


def measured_openings(waves, gates, level, earliest=0.0):
    """SPAD-node opening of each gate from its reference edge.

    The openings are taken in order after the first gate's tap event, one a gate, each at least
    earliest after its own tap event and within a period of it. An opening sooner than the tap's
    own path allows was made by a select step, not by the tap.
    """
    time = waves["time"]
    events = [timing.tap_event(time, waves["tap0"], waves[f"tap{open_tap}"], open_tap, level, fixture.rise(edge))
              for edge, open_tap, _ in gates]
    falls = timing.crossings(time, waves["spad"], EXCESS_HALF, "fall")
    falls = falls[falls > events[0]]
    if falls.size != len(gates):
        raise WaveformError(f"{falls.size} SPAD-node openings for {len(gates)} gates")
    for (edge, open_tap, _), event, fall in zip(gates, events, falls):
        if not event + earliest < fall < event + fixture.PERIOD:
            raise WaveformError(f"the opening for OPEN {open_tap} comes {(fall - event) * 1e9:.3f} ns after its tap "
                                f"event, against at least {earliest * 1e9:.3f} ns")
    return falls - np.array([fixture.rise(edge) for edge, _, _ in gates])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    code, spans, edges = trimmed_line(folder)
    step = (edges[code][-1] - edges[code][0]) / (fixture.TAPS - 1)
    lead = edges[code][0] - fixture.rise(1)
    if not 0 < lead < fixture.PERIOD:
        raise WaveformError(f"tap 0 lags its reference edge by {lead * 1e9:.3f} ns")

    # an opening sooner than the tap's own gate delay was made by a select step, not by the tap,
    # and is refused
    delay = gate_delay(code, lead, folder, vdd)
    gates, open_steps, close_steps, stop = plan(lead, step)
    deck = "\n".join([ngspice.signoff_includes(), fixture.line_and_dac(code, True, "operate", loaded=[32]),
                      fixture.stepped_gate_chain(open_steps, close_steps)])
    nodes = [f"tap{k}" for k in range(MUX_TAPS)] + ["spad"]
    waves = ngspice.transient(deck, nodes, f"{stop * 1e9:.3f}n", folder, "sweep")
    check_quiet(waves, open_steps, vdd / 2)
    check_quiet(waves, close_steps, vdd / 2)
    order = np.argsort([gate[1] for gate in gates])
    openings = measured_openings(waves, gates, vdd / 2, delay)[order]
    gates = [gates[index] for index in order]
    events = [timing.tap_event(waves["time"], waves["tap0"], waves[f"tap{open_tap}"], open_tap, vdd / 2,
                               fixture.rise(edge)) - fixture.rise(edge) for edge, open_tap, _ in gates]

    errors = timing.opening_errors(openings, step)
    dnl = timing.opening_dnl(openings, step)
    # the tap's own place, to tell the line's share of the error from the gate path's
    tap_errors = timing.opening_errors(events, step)
    for number, ((_, open_tap, close_tap), opening, error) in enumerate(zip(gates, openings, errors)):
        change = f", DNL from OPEN {open_tap - 1} {dnl[number - 1]:+.3f} step" if number else ""
        print(f"open {open_tap:2d} close {close_tap:2d}: {opening * 1e9:.4f} ns from its reference edge, "
              f"error {error:+.3f} step (tap {tap_errors[number]:+.3f}){change}")
    print(f"trim_code = {code}")
    print(f"span_ns = {step * (fixture.TAPS - 1) * 1e9:.4f}")
    print(f"origin_ns = {openings[0] * 1e9:.4f}")
    print(f"tap_to_gate_ns = {delay * 1e9:.4f}")
    print(f"opening_error_step = {np.max(np.abs(errors)):.4f}")
    print(f"opening_error_worst_step = {timing.worst(errors):.4f}")
    print(f"opening_dnl_step = {np.max(np.abs(dnl)):.4f}")
    print(f"opening_dnl_worst_step = {timing.worst(dnl):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
