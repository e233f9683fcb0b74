import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import fixture, ngspice, timing
from .cal import SPAN_RELTOL
from .line_dnl import trimmed_code

# span error that supply or temperature drift may use up after calibration
MARGIN_PS = 20.0
SUPPLY_STEP_MV = 10.0
TEMP_STEP_K = 5.0
TEMPERATURE = re.compile(r"^Doing analysis at TEMP = (\S+)", re.M)


class DriftError(RuntimeError):
    pass


def sensitivity(minus, plus, change):
    """Span change per unit from the spans at nominal minus and plus change."""
    try:
        values = [float(minus), float(plus), float(change)]
    except (TypeError, ValueError):
        raise DriftError(f"spans {minus!r} and {plus!r} at a change of {change!r} do not make a slope") from None
    if not all(math.isfinite(value) for value in values):
        raise DriftError(f"spans {minus!r} and {plus!r} at a change of {change!r} are not all finite")
    if values[2] <= 0:
        raise DriftError(f"the change {change!r} must be positive")
    return (values[1] - values[0]) / (2 * values[2])


def interval(margin, slope):
    """The change, either way, that moves the span by the margin."""
    try:
        margin, slope = float(margin), float(slope)
    except (TypeError, ValueError):
        raise DriftError(f"no interval from a margin {margin!r} and a slope {slope!r}") from None
    if not (math.isfinite(margin) and margin > 0):
        raise DriftError(f"the margin {margin!r} must be a positive number")
    if not math.isfinite(slope) or slope == 0:
        raise DriftError(f"the span does not move measurably ({slope!r} a unit), so no change uses up the margin")
    return margin / abs(slope)


def analysis_temperature(log, wanted):
    """The one temperature at which a ngspice log ran its analyses, which must be the one wanted."""
    found = {float(value) for value in TEMPERATURE.findall(log)}
    if not found:
        raise DriftError("the log names no analysis temperature")
    if len(found) > 1 or abs(found.pop() - wanted) > 1e-3:
        raise DriftError(f"the analyses ran at {sorted(set(TEMPERATURE.findall(log)))} C, not {wanted:g} C")
    return wanted


def span_at(code, vdd, temp, folder, name):
    """Tap 0 to tap 32 on the first launched edge at one code, fine bit and centring branch off, at one
    supply and temperature."""
    # these follow the sign-off header because the last .param and .temp of a deck win. A later
    # .options temp leaves the header's .temp in force
    deck = "\n".join([ngspice.signoff_includes(), f".param vdd={vdd:.6g}", f".temp {temp:.6g}",
                      fixture.line_and_dac(code, False, "first")])
    waves = ngspice.transient(deck, ["vdd", "tap0", "tap32"], "10n", folder, name, until=f"v(tap32) > {0.9 * vdd}",
                              options=[SPAN_RELTOL])
    supply = waves["vdd"]
    if not np.all(np.abs(supply - vdd) < 1e-6):
        raise DriftError(f"{name}: the supply ran at {supply.min():.6f} to {supply.max():.6f} V, not {vdd:.6f} V")
    analysis_temperature((Path(folder) / f"{name}.log").read_text(), temp)
    return timing.delay(waves["time"], waves["tap0"], waves["tap32"], vdd / 2, "rise", "rise", 0.0)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    code, tried = trimmed_code(folder)

    supply = SUPPLY_STEP_MV * 1e-3
    points = {"nominal": (vdd, temp), "vdd_minus": (vdd - supply, temp), "vdd_plus": (vdd + supply, temp),
              "temp_minus": (vdd, temp - TEMP_STEP_K), "temp_plus": (vdd, temp + TEMP_STEP_K)}
    spans = {name: span_at(code, *point, folder, f"drift_{name}") * 1e12 for name, point in points.items()}
    per_mv = sensitivity(spans["vdd_minus"], spans["vdd_plus"], SUPPLY_STEP_MV)
    per_k = sensitivity(spans["temp_minus"], spans["temp_plus"], TEMP_STEP_K)

    for name, (point_vdd, point_temp) in points.items():
        print(f"{name:10s} vdd {point_vdd:.3f} V, {point_temp:g} C: span {spans[name]:.2f} ps, "
              f"{spans[name] - spans['nominal']:+.2f} ps from nominal")
    print(f"trim_code = {code}")
    print(f"trim_runs = {len(tried)}")
    print(f"trim_span_ns = {tried[code] * 1e9:.4f}")
    print(f"span_ns = {spans['nominal'] * 1e-3:.4f}")
    print(f"span_ps_per_mv = {per_mv:.4f}")
    print(f"span_ps_per_k = {per_k:.4f}")
    print(f"recal_supply_mv = {interval(MARGIN_PS, per_mv):.2f}")
    print(f"recal_temp_k = {interval(MARGIN_PS, per_k):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
