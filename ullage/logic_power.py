import os
import re
import sys
from pathlib import Path

from . import ngspice, timing
from .fixture import PERIOD, ROOT
from .logic_netlist import CELL_NETLIST

NETLIST = ROOT / "circuit" / "ullage_logic.spice"
OUTPUTS = [f"code{bit}" for bit in range(7)] + ["fine", "done", "arm", "disarm", "op", "en", "clear"]
# periods from the rise of op to the power window, and the window's length
WINDOW_DELAY = 4
WINDOW_PERIODS = 4
STOP = 215e-9


class PowerError(ValueError):
    pass


def corner_header(run_deck):
    """The corner's model, option and parameter lines that signoff wrote ahead of the cells in a run deck."""
    lines = Path(run_deck).read_text().splitlines() if Path(run_deck).is_file() else []
    ends = [number for number, line in enumerate(lines) if line.strip().lower() == ".include cells.spice"]
    if not ends:
        raise PowerError(f"{run_deck}: no corner header ahead of '.include cells.spice'")
    header = lines[:ends[0]]
    if not any(line.lower().startswith(".lib ") for line in header):
        raise PowerError(f"{run_deck}: the corner header has no model library")
    if not any(re.match(r"(?i)\.param\s+vdd\s*=", line) for line in header):
        raise PowerError(f"{run_deck}: the corner header sets no vdd")
    return "\n".join(header)


def read_figure(log, name):
    """The one value that a run log prints as 'name = number'."""
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", log)
    if len(found) != 1:
        raise PowerError(f"{name} is printed {len(found)} times in the run log, not once")
    try:
        return float(found[0])
    except ValueError:
        raise PowerError(f"{name} = {found[0]} is not a number") from None


def average_power_uw(time, current, volts, start, stop):
    """Mean power in uW drawn through a supply monitor over [start, stop], by the trapezoid rule."""
    if not stop > start:
        raise PowerError(f"empty power window {start} to {stop}")
    if time[0] > start or time[-1] < stop:
        raise PowerError(f"power window {start} to {stop} lies outside the run ({time[0]} to {time[-1]})")
    inside = [(t, i) for t, i in zip(time, current) if start <= t <= stop]
    if len(inside) < 2:
        raise PowerError("fewer than two samples in the power window")
    charge = sum((t1 - t0) * (i0 + i1) / 2 for (t0, i0), (t1, i1) in zip(inside, inside[1:]))
    return charge / (inside[-1][0] - inside[0][0]) * volts * 1e6


def deck(header):
    """The logic on transistors from reset through its search to operation, with early held low."""
    loads = [f"xload_{name} {name}_load {name} vdd 0 sg13g2_buf_2" for name in OUTPUTS]
    return "\n".join([
        header,
        # with KLU the operating point of the kit cells' logic failed on a singular matrix at a PSP
        # noise node, and the transient then crawled; Sparse 1.3 solves it at once
        ".option sparse",
        f'.include "{CELL_NETLIST}"',
        f'.include "{NETLIST}"',
        "vdd vdd 0 {vdd}",
        "vsupply_logic vdd vdd_logic 0",
        "vref ref_source 0 pulse(0 {vdd} 0.2n 100p 100p 1.5n 3.2n)",
        "rref ref_source ref_in 50",
        "xclock ref_clk ref_in vdd 0 sg13g2_buf_4",
        "vrst rst_n 0 pwl(0 0 1n 0 1.1n {vdd})",
        "vstart start 0 pwl(0 0 4n 0 4.1n {vdd})",
        "vearly early 0 0",
        f"xlogic ref_clk rst_n start early {' '.join(OUTPUTS)} vdd_logic 0 ullage_logic",
        *loads,
    ])


def main():
    # the core power row binds at the typical corner alone, and the logic's run takes about five CPU
    # minutes
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if corner != "tt":
        print(f"logic power: not run at corner {corner or '(none)'}; the core power row binds at tt")
        return 0
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    log = (folder / "run.log").read_text() if (folder / "run.log").is_file() else ""
    analog = read_figure(log, "analog_power_uw")
    volts = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not volts > 0:
        raise PowerError("SIGNOFF_VDD is not set")

    waves = ngspice.transient(deck(corner_header(folder / "run.sp")), ["op", "ref_clk"], f"{STOP * 1e9:.0f}n",
                              folder, "logic_power", step="100p", options=["reltol=1e-3"],
                              currents=["vsupply_logic"])
    time, op, current = waves["time"], waves["op"], waves["i(vsupply_logic)"]
    op_rise = timing.first_crossing(time, op, volts / 2, "rise")
    start = op_rise + WINDOW_DELAY * PERIOD
    logic = average_power_uw(time, current, volts, start, start + WINDOW_PERIODS * PERIOD)
    print(f"power_logic_uw = {logic:.2f}")
    print(f"op_rise_ns = {op_rise * 1e9:.2f}")
    print(f"core_power_uw = {analog + logic:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
