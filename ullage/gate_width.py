import os
import sys
from pathlib import Path

from . import fixture, ngspice, timing, trim
from .cal import SPAN_RELTOL
from .line_dnl import trimmed_code

OPEN, CLOSE = 10, 16
EXCESS_HALF = 1.25


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    code, spans = trimmed_code(folder)
    deck = "\n".join([ngspice.signoff_includes(), fixture.line_and_dac(code, True, "operate", loaded=[32]),
                      fixture.gate_chain(OPEN, CLOSE)])
    start = fixture.rise(1)
    taps = [f"tap{k}" for k in range(fixture.TAPS)]
    waves = ngspice.transient(deck, [*taps, "gate", "spad"], f"{(start + 2 * fixture.PERIOD) * 1e9:.3f}n",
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
    print(f"trim_code = {code}")
    print(f"span_ns = {(edges[-1] - edges[0]) * 1e9:.4f}")
    print(f"launch_span_ns = {spans[code] * 1e9:.4f}")
    print(f"step_at_code_ps = {trim.step_at(code, spans, fixture.PERIOD) * 1e12:.1f}")
    print(f"odd_even_step = {timing.odd_even_difference(edges):+.4f}")
    print(f"tap_to_opening_ns = {(opening - tap_open) * 1e9:.4f}")
    print(f"width_ns = {(closing - opening) * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
