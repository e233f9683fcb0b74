import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import fixture, ngspice, timing
from .cal import SPAN_RELTOL
from .fixture import ROOT

# dac unit current at the nominal 20 uA reference (uA)
UNIT_UA = 0.44
# taps recorded on the transistors: tap 0, inner taps of both polarities and tap 32
RECORDED = (0, 1, 8, 15, 16, 24, 31, 32)
# settings as (code, fine, done); the held-out ones cover every binary branch between them, and the
# half-LSB and quarter-LSB branches
FIT = ((4, 0, 0), (64, 0, 0))
HELD_OUT = ((16, 0, 0), (43, 1, 1))
LAUNCH_PATTERN = re.compile(r"^launch code (\d+) fine (\d) done (\d) current_ua (\S+) lead_ns (\S+) step_ns (\S+) "
                            r"taps_ns (.*)$", re.M)


class ModelError(RuntimeError):
    pass


def current(code, fine=0, done=0, iref_scale=1.0):
    """DAC output current in uA by the model's law."""
    return UNIT_UA * iref_scale * (33 + 2 * code + fine + 0.5 * done)


def fit(currents, delays):
    """Fixed and starved parts (x, y) of delay = x + y / I, by least squares over two currents or more."""
    currents, delays = np.asarray(currents, float), np.asarray(delays, float)
    if currents.shape != delays.shape or currents.size < 2:
        raise ModelError("a fit needs two delays or more, each with its current")
    if not (np.all(np.isfinite(currents)) and np.all(np.isfinite(delays))):
        raise ModelError("a fit needs finite currents and delays")
    if np.any(currents <= 0) or np.unique(currents).size < 2:
        raise ModelError("a fit needs two positive currents or more that differ")
    slope, intercept = np.polyfit(1.0 / currents, delays, 1)
    return float(intercept), float(slope)


def line_parameters(runs, iref_scale=1.0):
    """a, b (stage) and c, d (lead-in) from tap delays in ns; runs maps setting to {tap: delay}."""
    currents = [current(*setting, iref_scale=iref_scale) for setting in runs]
    leads = [runs[setting][0] for setting in runs]
    stages = [(runs[setting][32] - runs[setting][0]) / 32 for setting in runs]
    a, b = fit(currents, stages)
    c, d = fit(currents, leads)
    return {"a": a, "b": b, "c": c, "d": d}


def tap_errors(model, transistors):
    """Relative error of the model's tap delays against the transistors' (percent), by tap."""
    if not transistors:
        raise ModelError("no transistor tap delays to compare")
    errors = {}
    for tap, measured in transistors.items():
        if tap not in model:
            raise ModelError(f"the model gave no delay at tap {tap}")
        if not (math.isfinite(measured) and measured > 0 and math.isfinite(model[tap])):
            raise ModelError(f"tap {tap}: delays {model[tap]!r} (model) and {measured!r} (transistors) are not comparable")
        errors[tap] = 100.0 * (model[tap] - measured) / measured
    return errors


def launched_taps(setting, folder):
    """Delays of the recorded taps from the launching reference edge in ns, line and DAC on transistors."""
    code, fine, done = setting
    vdd = float(os.environ["SIGNOFF_VDD"])
    deck = "\n".join([ngspice.signoff_includes(), fixture.line_and_dac(code, bool(done), "first", fine=bool(fine))])
    nodes = ["ref"] + [f"tap{k}" for k in RECORDED]
    waves = ngspice.transient(deck, nodes, "12n", folder, f"line_{code}_{fine}_{done}", until=f"v(tap32) > {0.9 * vdd}",
                              options=[SPAN_RELTOL])
    time, level = waves["time"], vdd / 2
    launch = timing.first_crossing(time, waves["ref"], level, "rise")
    return {k: (timing.tap_event(time, waves["tap0"], waves[f"tap{k}"], k, level, launch) - launch) * 1e9 for k in RECORDED}


def build_benches(folder):
    """The model and its testbenches in Icarus, in a folder of the run's own."""
    folder = Path(folder)
    done = subprocess.run(["make", "-s", "-C", str(ROOT / "rtl"), "model", f"BUILD={folder}"], capture_output=True, text=True)
    if done.returncode != 0:
        raise ModelError(f"the model did not compile:\n{done.stdout}{done.stderr}")
    return folder


def plusargs(parameters, iref_scale):
    return [f"+{name}={parameters[name]:.9g}" for name in ("a", "b", "c", "d")] + [f"+iref_scale={iref_scale:.9g}"]


def simulate(bench, arguments):
    done = subprocess.run(["vvp", "-n", str(bench), *arguments], capture_output=True, text=True)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
        raise ModelError(f"{bench.name} {' '.join(arguments)} failed:\n{done.stdout}{done.stderr}")
    return done.stdout


def parse_launches(text):
    """Tap delays of every launch that the model's launch testbench printed, by (code, fine, done)."""
    launches = {}
    for code, fine, done, amps, lead, step, taps in LAUNCH_PATTERN.findall(text):
        values = [float(word) for word in taps.split()]
        numbers = [float(amps), float(lead), float(step)] + values
        if len(values) != fixture.TAPS or not all(math.isfinite(value) for value in numbers):
            raise ModelError(f"garbled launch of code {code}: {taps!r}")
        launches[int(code), int(fine), int(done)] = {"current": float(amps), "lead": float(lead), "step": float(step),
                                                     "taps": np.array(values)}
    found = re.search(r"^launches = (\d+)$", text, re.M)
    if not launches or found is None or int(found[1]) != len(launches):
        raise ModelError("the launch testbench did not print every launch")
    return launches


def model_launches(folder, parameters, first, last, done=0, iref_scale=1.0):
    """Launches of the model over settings first to last (2 x code + fine) in Icarus."""
    output = simulate(Path(folder) / "model_launch_tb.vvp",
                      [f"+first={first}", f"+last={last}", f"+done={done}", *plusargs(parameters, iref_scale)])
    launches = parse_launches(output)
    if len(launches) != last - first + 1:
        raise ModelError(f"{len(launches)} launches printed for settings {first} to {last}")
    return launches


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    iref_scale = float(os.environ.get("SIGNOFF_IREF_SCALE", "1.0"))

    fitted = {setting: launched_taps(setting, folder) for setting in FIT}
    held = {setting: launched_taps(setting, folder) for setting in HELD_OUT}
    parameters = line_parameters(fitted, iref_scale)
    benches = build_benches(folder / "rtl")

    worst = []
    steps = {}
    for setting in HELD_OUT:
        code, fine, done = setting
        launch = model_launches(benches, parameters, 2 * code + fine, 2 * code + fine, done, iref_scale)[setting]
        model = {k: launch["taps"][k] for k in RECORDED}
        errors = tap_errors(model, held[setting])
        steps[setting] = launch["step"]
        for k in RECORDED:
            print(f"code {code:3d} fine {fine} done {done} tap {k:2d}: model {model[k] * 1e3:8.2f} ps, "
                  f"transistors {held[setting][k] * 1e3:8.2f} ps, error {errors[k]:+.3f} %")
        worst.append(timing.worst(list(errors.values())))

    for setting in FIT:
        code, fine, done = setting
        print(f"fit code {code:3d}: lead {fitted[setting][0] * 1e3:.2f} ps, span {(fitted[setting][32] - fitted[setting][0]) * 1e3:.2f} ps")
    print(f"a_ns = {parameters['a']:.6f}")
    print(f"b_ns_ua = {parameters['b']:.6f}")
    print(f"c_ns = {parameters['c']:.6f}")
    print(f"d_ns_ua = {parameters['d']:.6f}")
    for (code, fine, done), step in steps.items():
        print(f"step_ps_code{code}_fine{fine}_done{done} = {step * 1e3:.3f}")
    signed = timing.worst(worst)
    print(f"tap_delay_error_signed_pct = {signed:.3f}")
    print(f"tap_delay_error_pct = {abs(signed):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
