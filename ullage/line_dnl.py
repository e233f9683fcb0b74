import os
import sys
from pathlib import Path

import numpy as np

from . import fixture, ngspice, timing, trim


def operate_edges(code, folder, name):
    """Tap events of the edge launched at the second rising reference edge, line in operation."""
    deck = "\n".join([ngspice.signoff_includes(), fixture.line_and_dac(code, True, "operate")])
    nodes = [f"tap{k}" for k in range(fixture.TAPS)]
    start = fixture.rise(1)
    waves = ngspice.transient(deck, nodes, f"{(start + 2 * fixture.PERIOD) * 1e9:.3f}n", folder, name)
    vdd = float(os.environ["SIGNOFF_VDD"])
    return timing.tap_edges(waves["time"], [waves[node] for node in nodes], vdd / 2, start)


def trimmed_line(folder):
    """Trim search on the line in operation: the code, the spans tried and the tap events of each."""
    edges = {}

    def span(code):
        edges[code] = operate_edges(code, folder, f"code{code}")
        return edges[code][-1] - edges[code][0]

    code, spans = trim.nearest_code(span, fixture.PERIOD)
    return code, spans, edges


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    code, spans, edges = trimmed_line(folder)
    error = timing.dnl(edges[code])
    for number, value in enumerate(error):
        print(f"step {number:2d} to {number + 1:2d}: {value:+.3f}")
    print(f"trim_code = {code}")
    print(f"trim_runs = {len(spans)}")
    print(f"span_ns = {spans[code] * 1e9:.4f}")
    print(f"dnl_abs_max_step = {np.max(np.abs(error)):.4f}")
    print(f"dnl_worst_step = {timing.worst(error):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
