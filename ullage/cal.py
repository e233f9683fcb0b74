import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import fixture, ngspice, timing, trim

SEARCH_STOP = "160n"
# sweep runs at once, each its own ngspice process on one thread and its own files
SWEEP_WORKERS = 3


def searched_code(folder):
    """Code left by the logic's search; the launch latch starts set, as it may at power-up."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    deck = [ngspice.signoff_includes(), fixture.calibration_loop(), f".ic v(xline.q)={vdd} v(xline.qb)=0"]
    nodes = ["done"] + [f"code{bit}" for bit in range(7)]
    waves = ngspice.transient("\n".join(deck), nodes, SEARCH_STOP, folder, "search")
    done = timing.first_crossing(waves["time"], waves["done"], vdd / 2, "rise")
    cycles = (done - fixture.LOGIC_START) / fixture.PERIOD
    code = sum(int(waves[f"code{bit}"][-1] > vdd / 2) << bit for bit in range(7))
    return code, cycles


def launch_span(code, folder):
    """Tap 0 to tap 32 on the first launched edge, the run ending once tap 32 is high."""
    deck = "\n".join([ngspice.signoff_includes(), fixture.line_and_dac(code, False, "first")])
    vdd = float(os.environ["SIGNOFF_VDD"])
    waves = ngspice.transient(deck, ["tap0", "tap32"], "10n", folder, f"sweep{code}", until=f"v(tap32) > {0.9 * vdd}")
    return timing.delay(waves["time"], waves["tap0"], waves["tap32"], vdd / 2, "rise", "rise", 0.0)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    with ThreadPoolExecutor(SWEEP_WORKERS) as pool:
        search = pool.submit(searched_code, folder)
        spans = dict(zip(range(128), pool.map(lambda value: launch_span(value, folder), range(128))))
        code, cycles = search.result()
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
