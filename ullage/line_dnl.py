import os
import sys
from pathlib import Path

import numpy as np

from . import fixture, ngspice, timing, trim
from .cal import SPAN_RELTOL, launch_span


def operate_edges(code, folder, name):
    """Tap events of the edge launched at the second rising reference edge, line in operation."""
    deck = "\n".join([ngspice.signoff_includes(), fixture.line_and_dac(code, True, "operate")])
    nodes = [f"tap{k}" for k in range(fixture.TAPS)]
    start = fixture.rise(1)
    # the edge reaches tap 32 one lead-in and one span after its reference edge, well inside 1.5
    # periods; a missing tap edge fails the run
    waves = ngspice.transient(deck, nodes, f"{(start + 1.5 * fixture.PERIOD) * 1e9:.3f}n", folder, name,
                              options=[SPAN_RELTOL])
    vdd = float(os.environ["SIGNOFF_VDD"])
    return timing.tap_edges(waves["time"], [waves[node] for node in nodes], vdd / 2, start)


# first guesses of the trim search by corner, near the codes that the search has found there;
# they set only how many runs the search takes
GUESSES = {"tt": (16, 17), "ss_hot": (31, 32), "ss_cold": (33, 34), "ff_cold": (14, 15)}
# span step per code near those codes (gate bench, nominal devices); a mismatch sample starts from
# the first guess and the code that this step predicts
STEPS = {"tt": -68e-12, "ss_hot": -31e-12, "ss_cold": -25e-12, "ff_cold": -77e-12}


def trimmed_code(folder):
    """Trim search on the launched edge, as the calibration sees the line: the code and the launch
    spans tried."""
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if corner in STEPS:
        return trim.nearest_code(lambda code: launch_span(2 * code, folder), fixture.PERIOD, GUESSES[corner][:1],
                                 slope=STEPS[corner])
    return trim.nearest_code(lambda code: launch_span(2 * code, folder), fixture.PERIOD, GUESSES.get(corner, (16, 20)))


def trimmed_line(folder):
    """The trimmed code, the launch spans tried and the tap events in operation at that code."""
    code, spans = trimmed_code(folder)
    return code, spans, {code: operate_edges(code, folder, f"code{code}")}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    code, spans, edges = trimmed_line(folder)
    error = timing.dnl(edges[code])
    for number, value in enumerate(error):
        print(f"step {number:2d} to {number + 1:2d}: {value:+.3f}")
    print(f"trim_code = {code}")
    print(f"trim_runs = {len(spans)}")
    print(f"span_ns = {(edges[code][-1] - edges[code][0]) * 1e9:.4f}")
    print(f"dnl_abs_max_step = {np.max(np.abs(error)):.4f}")
    print(f"dnl_worst_step = {timing.worst(error):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
