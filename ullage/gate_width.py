import os
import sys
from pathlib import Path

import numpy as np

from . import fixture, ngspice, timing, trim
from .cal import SPAN_RELTOL, launch_span
from .line_dnl import trimmed_code

OPEN, CLOSE = 10, 16
EXCESS_HALF = 1.25
# taps whose buffer delay is read in the gate chain, one of each polarity, and the pair that carries an
# added load in the load run, with their neighbours as the unloaded reference
PROBED = (15, 16)
LOADED = (20, 21)
NEIGHBOURS = (18, 19, 22, 23)
ADDED_LOAD_FF = 2.0


def load_sensitivity(code, folder, vdd, start):
    """Tap buffer delay per femtofarad of added tap load, for rising (even) and falling (odd) taps, in the
    line in operation with every tap on the bench tap load."""
    deck = "\n".join([ngspice.signoff_includes(), fixture.line_and_dac(code, True, "operate"),
                      *[f"xadded{k} tap{k} 0 cparasitic c={ADDED_LOAD_FF}f" for k in LOADED]])
    numbers = sorted(LOADED + NEIGHBOURS)
    nodes = [f"xline.out{k}" for k in numbers] + [f"tap{k}" for k in numbers]
    waves = ngspice.transient(deck, nodes, f"{(start + 1.5 * fixture.PERIOD) * 1e9:.3f}n", folder, "load",
                              options=[SPAN_RELTOL])
    delays = timing.buffer_delays(waves["time"], [waves[f"xline.out{k}"] for k in numbers],
                                  [waves[f"tap{k}"] for k in numbers], numbers, vdd / 2, start)
    per_ff = {}
    for loaded in LOADED:
        reference = np.mean([delays[k] for k in NEIGHBOURS if k % 2 == loaded % 2])
        per_ff[loaded % 2] = (delays[loaded] - reference) / ADDED_LOAD_FF
    return per_ff[0], per_ff[1]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    code, spans = trimmed_code(folder)
    deck = "\n".join([ngspice.signoff_includes(), fixture.line_and_dac(code, True, "operate", loaded=[32]),
                      fixture.gate_chain(OPEN, CLOSE)])
    start = fixture.rise(1)
    taps = [f"tap{k}" for k in range(fixture.TAPS)]
    outputs = [f"xline.out{k}" for k in PROBED]
    waves = ngspice.transient(deck, [*taps, *outputs, "gate", "spad"], f"{(start + 2 * fixture.PERIOD) * 1e9:.3f}n",
                              folder, "chain", options=[SPAN_RELTOL])
    vdd = float(os.environ["SIGNOFF_VDD"])
    time = waves["time"]
    # the line in operation as the gate former loads it
    edges = timing.tap_edges(time, [waves[tap] for tap in taps], vdd / 2, start)
    # the tap edge that opens the gate, then the opening it causes: the insertion delay may
    # exceed the OPEN steps, so the opening is found after its own tap edge
    tap0 = timing.first_crossing(time, waves["tap0"], vdd / 2, "rise", start)
    tap_open = timing.first_crossing(time, waves[f"tap{OPEN}"], vdd / 2, "rise" if OPEN % 2 == 0 else "fall", tap0)
    opening = timing.first_crossing(time, waves["spad"], EXCESS_HALF, "fall", tap_open)
    closing = timing.first_crossing(time, waves["spad"], EXCESS_HALF, "rise", opening)
    buffers = timing.buffer_delays(time, [waves[name] for name in outputs], [waves[f"tap{k}"] for k in PROBED], PROBED,
                                   vdd / 2, start)
    rising_per_ff, falling_per_ff = load_sensitivity(code, folder, vdd, start)

    # the launched span with the centring branch on, against the span in operation at the same setting
    launched = launch_span(2 * code, folder, done=True)
    span = edges[-1] - edges[0]
    print(f"trim_code = {code}")
    print(f"span_ns = {span * 1e9:.4f}")
    print(f"launch_span_ns = {spans[code] * 1e9:.4f}")
    print(f"launch_span_done_ns = {launched * 1e9:.4f}")
    print(f"operation_shift_ps = {(span - launched) * 1e12:+.2f}")
    print(f"step_at_code_ps = {trim.step_at(code, spans, fixture.PERIOD) * 1e12:.1f}")
    print(f"odd_even_step = {timing.odd_even_difference(edges):+.4f}")
    rising, falling = (next(k for k in PROBED if k % 2 == parity) for parity in (0, 1))
    print(f"buffer_rise_ps = {buffers[rising] * 1e12:.1f}")
    print(f"buffer_fall_ps = {buffers[falling] * 1e12:.1f}")
    print(f"buffer_rise_ps_per_ff = {rising_per_ff * 1e12:.2f}")
    print(f"buffer_fall_ps_per_ff = {falling_per_ff * 1e12:.2f}")
    print(f"tap_to_opening_ns = {(opening - tap_open) * 1e9:.4f}")
    print(f"width_ns = {(closing - opening) * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
