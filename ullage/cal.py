import os
import sys
from pathlib import Path

from . import fixture, ngspice, timing, trim

SEARCH_STOP = "135n"


def searched_code(folder, latch_set):
    deck = [ngspice.signoff_includes(), fixture.calibration_loop()]
    if latch_set:
        deck.append(latch_set)
    nodes = ["done"] + [f"code{bit}" for bit in range(7)]
    waves = ngspice.transient("\n".join(deck), nodes, SEARCH_STOP, folder, "search")
    vdd = float(os.environ["SIGNOFF_VDD"])
    done = timing.first_crossing(waves["time"], waves["done"], vdd / 2, "rise")
    cycles = (done - fixture.rise(0)) / fixture.PERIOD
    code = sum(int(waves[f"code{bit}"][-1] > vdd / 2) << bit for bit in range(7))
    return code, cycles


def launch_span(code, folder):
    deck = "\n".join([ngspice.signoff_includes(), fixture.line_and_dac(code, False, "launch")])
    start = fixture.rise(1)
    waves = ngspice.transient(deck, ["tap0", "tap32"], f"{(start + 9e-9) * 1e9:.3f}n", folder, f"sweep{code}")
    vdd = float(os.environ["SIGNOFF_VDD"])
    return timing.delay(waves["time"], waves["tap0"], waves["tap32"], vdd / 2, "rise", "rise", start)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    latch = os.environ.get("ULLAGE_LATCH_IC", "")
    code, cycles = searched_code(folder, latch)
    spans = {value: launch_span(value, folder) for value in range(128)}
    best = trim.best_code(spans, fixture.PERIOD)
    for value in range(128):
        print(f"code {value:3d}: span {spans[value] * 1e9:.4f} ns")
    print(f"searched_code = {code}")
    print(f"best_code = {best}")
    print(f"search_cycles = {cycles:.2f}")
    print(f"code_error_lsb = {abs(code - best)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
