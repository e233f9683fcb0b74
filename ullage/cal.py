import os
import sys
from pathlib import Path

from . import dac, fixture, ngspice, timing, trim
from .dac import VALUES

SEARCH_STOP = "144n"
# span and tap-edge runs take a relative tolerance of 1e-3: against 1e-4 it moved a launch span by
# 0.03 ps and no tap DNL figure in the fourth decimal (one extracted-line sample at tt), and it takes
# a quarter off a span run
SPAN_RELTOL = "reltol=1e-3"
# the window of settings around the searched one, in half-LSB steps
WINDOW = 2


def vdd():
    return float(os.environ["SIGNOFF_VDD"])


def searched_value(folder):
    """Code and fine bit left by the logic's search; the launch latch starts set, as it may at power-up."""
    deck = [ngspice.signoff_includes(), fixture.calibration_loop(), f".ic v(xline.q)={vdd()} v(xline.qb)=0",
            f".nodeset v(xline.replica_q)=0 v(xline.replica_qb)={vdd()}"]
    nodes = ["done", "fine"] + [f"code{bit}" for bit in range(7)]
    # the search runs with the whole-circuit bench's tolerances: it compares edges of one line and
    # its replica under the same numerical error, and a coarser run takes a third of the time
    waves = ngspice.transient("\n".join(deck), nodes, SEARCH_STOP, folder, "search", step="50p", options=["reltol=1e-3"])
    done = timing.first_crossing(waves["time"], waves["done"], vdd() / 2, "rise")
    cycles = (done - fixture.LOGIC_START) / fixture.PERIOD
    code = sum(int(waves[f"code{bit}"][-1] > vdd() / 2) << bit for bit in range(7))
    return 2 * code + int(waves["fine"][-1] > vdd() / 2), cycles


def launch_span(value, folder, done=False):
    """Tap 0 to tap 32 on the first launched edge, centring branch off unless done, the run ending once tap 32
    is high."""
    deck = "\n".join([ngspice.signoff_includes(), fixture.line_and_dac(value >> 1, done, "first", fine=bool(value & 1))])
    name = f"span{value}" + ("_done" if done else "")
    waves = ngspice.transient(deck, ["tap0", "tap32"], "10n", folder, name, until=f"v(tap32) > {0.9 * vdd()}",
                             options=[SPAN_RELTOL])
    return timing.delay(waves["time"], waves["tap0"], waves["tap32"], vdd() / 2, "rise", "rise", 0.0)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    searched, cycles = searched_value(folder)
    sink, source = dac.starve_currents(folder)
    monotonic = trim.rising(sink) and trim.rising(source)

    # the span falls as the starve current rises, so with currents rising over every setting the
    # best setting of the whole range lies in a window that holds its own best in its interior
    window = range(max(0, searched - WINDOW), min(VALUES - 1, searched + WINDOW) + 1)
    spans = {value: launch_span(value, folder) for value in window}
    best = trim.interior_best(spans, fixture.PERIOD, 0, VALUES - 1)
    for value in window:
        print(f"code {value >> 1:3d} fine {value & 1}: span {spans[value] * 1e9:.4f} ns")
    print(f"currents_monotonic = {int(monotonic)}")
    print(f"searched_code = {searched >> 1}")
    print(f"searched_fine = {searched & 1}")
    print(f"best_code = {best >> 1}")
    print(f"best_fine = {best & 1}")
    print(f"search_cycles = {cycles:.2f}")
    print(f"code_error_lsb = {abs(searched - best) / 2:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
