import csv
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import fixture, ngspice, timing, trim
from .cal import SPAN_RELTOL
from .fixture import ROOT

# dac unit current at the nominal 20 uA reference (uA)
UNIT_UA = 0.89
# taps recorded on the transistors: tap 0, inner taps of both polarities and tap 32
RECORDED = (0, 1, 8, 15, 16, 24, 31, 32)
# settings as (code, fine, done)
# The held-out settings use bit 4 alone, and bits 5, 3, 1 and 0 with the half-LSB and centring
# branches, none of which the fit settings use, so a wrong branch weight shows as a model error.
FIT = ((4, 0, 0), (64, 0, 0))
HELD_OUT = ((16, 0, 0), (43, 1, 1))
PARAMETERS = {"a": "a_ns", "b": "b_ns_ua", "c": "c_ns", "d": "d_ns_ua"}
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
IREF_SCALES = (0.9, 0.95, 1.0, 1.05, 1.1)
LAUNCH = re.compile(r"^launch code (\d+) fine (\d) done (\d) current_ua (\S+) lead_ns (\S+) step_ns (\S+) taps_ns (.*)$", re.M)


class ModelError(RuntimeError):
    pass


def current(code, fine=0, done=0, iref_scale=1.0):
    """DAC output current in uA by the model's law."""
    return UNIT_UA * iref_scale * (33 + 2 * code + fine + 0.75 * done)


def fit(currents, delays):
    """Fixed and starved parts (x, y) of delay = x + y / I, by least squares over two currents or more."""
    currents, delays = np.asarray(currents, float), np.asarray(delays, float)
    if currents.ndim != 1 or currents.shape != delays.shape or currents.size < 2:
        raise ModelError("a fit needs two delays or more, each with its current")
    if not (np.all(np.isfinite(currents)) and np.all(np.isfinite(delays))):
        raise ModelError("a fit needs finite currents and delays")
    if np.any(currents <= 0) or np.unique(currents).size < 2:
        raise ModelError("a fit needs two positive currents or more that differ")
    slope, intercept = np.polyfit(1.0 / currents, delays, 1)
    return float(intercept), float(slope)


def line_parameters(runs, iref_scale=1.0):
    """a, b (stage) and c, d (lead-in) from tap delays in ns; runs maps (code, fine, done) to {tap: delay}."""
    settings = sorted(runs)
    currents = [current(*setting, iref_scale=iref_scale) for setting in settings]
    leads = [runs[setting][0] for setting in settings]
    stages = [(runs[setting][32] - runs[setting][0]) / 32 for setting in settings]
    a, b = fit(currents, stages)
    c, d = fit(currents, leads)
    return {"a": a, "b": b, "c": c, "d": d}


def tap_errors(model, transistors):
    """Relative error of the model's tap delays against the transistors' in percent, by tap."""
    if not transistors:
        raise ModelError("no transistor tap delays to compare")
    errors = {}
    for tap, measured in transistors.items():
        if tap not in model:
            raise ModelError(f"the model gave no delay at tap {tap}")
        if not (math.isfinite(measured) and measured > 0 and math.isfinite(model[tap])):
            raise ModelError(f"tap {tap}: delays {model[tap]!r} (model) and {measured!r} (transistors) do not compare")
        errors[tap] = 100.0 * (model[tap] - measured) / measured
    return errors


def worst_error(model, transistors):
    """Signed worst tap delay error over every setting; both map a setting to {tap: delay}."""
    if not transistors:
        raise ModelError("no settings to compare")
    worst = []
    for setting in transistors:
        if setting not in model:
            raise ModelError(f"the model has no launch at setting {setting}")
        worst.append(timing.worst(list(tap_errors(model[setting], transistors[setting]).values())))
    return timing.worst(worst)


def law_taps(parameters, setting, iref_scale=1.0, taps=RECORDED):
    """Tap delays in ns by the model's laws at one setting."""
    amps = current(*setting, iref_scale=iref_scale)
    lead = parameters["c"] + parameters["d"] / amps
    step = parameters["a"] + parameters["b"] / amps
    return {k: lead + k * step for k in taps}


def checked_parameters(parameters, where):
    """The four parameters as finite numbers, or a ModelError that names where they came from."""
    try:
        values = {name: float(parameters[name]) for name in PARAMETERS}
    except (KeyError, TypeError, ValueError):
        raise ModelError(f"{where}: the parameters {', '.join(PARAMETERS)} are missing or unreadable: {parameters}") from None
    if not all(math.isfinite(value) for value in values.values()):
        raise ModelError(f"{where}: a parameter is not a finite number: {values}")
    return values


def fit_drift(committed, fresh, settings, iref_scale=1.0):
    """Signed worst relative difference in percent of the model's tap delays with the committed
    parameters against those with the fresh fit, over the recorded taps at every setting."""
    committed = checked_parameters(committed, "committed fit")
    fresh = checked_parameters(fresh, "fresh fit")
    if not settings:
        raise ModelError("no settings to compare the fits at")
    return worst_error({setting: law_taps(committed, setting, iref_scale) for setting in settings},
                       {setting: law_taps(fresh, setting, iref_scale) for setting in settings})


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
    """The model under its testbenches in Icarus, built in a folder of the caller's own."""
    folder = Path(folder).resolve()
    done = subprocess.run(["make", "-s", "-C", str(ROOT / "rtl"), "model", f"BUILD={folder}"], capture_output=True, text=True)
    if done.returncode != 0:
        raise ModelError(f"the model did not compile:\n{done.stdout}{done.stderr}")
    return folder


def plusargs(parameters, iref_scale):
    return [f"+{name}={parameters[name]:.9g}" for name in PARAMETERS] + [f"+iref_scale={iref_scale:.9g}"]


def simulate(bench, arguments):
    bench = Path(bench)
    if not bench.is_file():
        raise ModelError(f"{bench}: no compiled testbench")
    done = subprocess.run(["vvp", "-n", str(bench), *arguments], capture_output=True, text=True)
    if done.returncode != 0 or re.search(r"FATAL|ERROR", done.stdout + done.stderr):
        raise ModelError(f"{bench.name} {' '.join(arguments)} failed:\n{done.stdout}{done.stderr}")
    return done.stdout


def parse_launches(text):
    """Every launch that the launch testbench printed, by (code, fine, done); delays in ns."""
    launches = {}
    for code, fine, done, amps, lead, step, taps in LAUNCH.findall(text):
        try:
            delays = [float(word) for word in taps.split()]
            numbers = [float(amps), float(lead), float(step)] + delays
        except ValueError:
            raise ModelError(f"garbled launch of code {code}") from None
        if len(delays) != fixture.TAPS or not all(math.isfinite(number) for number in numbers):
            raise ModelError(f"garbled launch of code {code}: {taps!r}")
        launches[int(code), int(fine), int(done)] = {"current": float(amps), "lead": float(lead), "step": float(step),
                                                     "taps": np.array(delays)}
    found = re.search(r"^launches = (\d+)$", text, re.M)
    if not launches or found is None or int(found[1]) != len(launches):
        raise ModelError("the launch testbench did not print every launch")
    return launches


def model_launches(benches, parameters, first, last, done=0, iref_scale=1.0):
    """Launches of the model in Icarus over settings first to last, each 2 x code + fine."""
    output = simulate(Path(benches) / "model_launch_tb.vvp",
                      [f"+first={first}", f"+last={last}", f"+done={done}", *plusargs(parameters, iref_scale)])
    launches = parse_launches(output)
    if len(launches) != last - first + 1:
        raise ModelError(f"{len(launches)} launches printed for settings {first} to {last}")
    return launches


def model_calibration(benches, parameters, iref_scale):
    """Searched code and fine bit, cycles from start to done and span after done, logic and model in Icarus."""
    output = simulate(Path(benches) / "model_calibration_tb.vvp", plusargs(parameters, iref_scale))
    found = dict(re.findall(r"^(\w+) = (\S+)$", output, re.M))
    names = ("cycles", "searched_code", "searched_fine", "current_ua", "lead_ns", "span_ns")
    try:
        result = {name: float(found[name]) for name in names}
    except (KeyError, ValueError):
        raise ModelError(f"the calibration testbench printed no {', '.join(names)}:\n{output}") from None
    if not all(math.isfinite(value) for value in result.values()):
        raise ModelError(f"the calibration testbench printed a value that is not a number:\n{output}")
    return result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    iref_scale = float(os.environ.get("SIGNOFF_IREF_SCALE", "1.0"))
    # the committed row is read first, so that a stale or broken file fails before any simulation
    committed = committed_fit(os.environ.get("SIGNOFF_CORNER", ""))

    fitted = {setting: launched_taps(setting, folder) for setting in FIT}
    held = {setting: launched_taps(setting, folder) for setting in HELD_OUT}
    parameters = line_parameters(fitted, iref_scale)

    benches = build_benches(folder / "rtl")
    model, steps = {}, {}
    for code, fine, done in HELD_OUT:
        launch = model_launches(benches, parameters, 2 * code + fine, 2 * code + fine, done, iref_scale)[code, fine, done]
        model[code, fine, done] = {k: launch["taps"][k] for k in RECORDED}
        steps[code, fine, done] = launch["step"]
    worst = worst_error(model, held)
    drift = fit_drift(committed, parameters, FIT + HELD_OUT, iref_scale)

    for setting, taps in fitted.items():
        print(f"fit code {setting[0]:3d}: lead {taps[0] * 1e3:.2f} ps, span {(taps[32] - taps[0]) * 1e3:.2f} ps")
    for setting, taps in held.items():
        errors = tap_errors(model[setting], taps)
        for k in RECORDED:
            print(f"code {setting[0]:3d} fine {setting[1]} done {setting[2]} tap {k:2d}: model {model[setting][k] * 1e3:8.2f} ps, "
                  f"transistors {taps[k] * 1e3:8.2f} ps, error {errors[k]:+.3f} %")
    for name, figure in PARAMETERS.items():
        print(f"{figure} = {parameters[name]:.6f}")
    for name, figure in PARAMETERS.items():
        print(f"{figure} committed {committed[name]:.6f}, fitted {parameters[name]:.6f}")
    for (code, fine, done), step in steps.items():
        print(f"step_ps_code{code}_fine{fine}_done{done} = {step * 1e3:.3f}")
    print(f"tap_delay_error_signed_pct = {worst:.3f}")
    print(f"tap_delay_error_pct = {abs(worst):.3f}")
    print(f"fit_drift_signed_pct = {drift:.3f}")
    print(f"fit_drift_pct = {abs(drift):.3f}")
    return 0


def read_fit(log):
    """The fitted parameters among a model bench's printed figures."""
    path = Path(log)
    if not path.is_file():
        raise ModelError(f"{path}: no model bench output")
    found = dict(re.findall(r"^(\w+) = (\S+)$", path.read_text(), re.M))
    try:
        parameters = {name: float(found[figure]) for name, figure in PARAMETERS.items()}
    except (KeyError, ValueError):
        raise ModelError(f"{path}: the fit ({', '.join(PARAMETERS.values())}) is missing or unreadable") from None
    if not all(math.isfinite(value) for value in parameters.values()):
        raise ModelError(f"{path}: a fitted parameter is not a number")
    return parameters


def write_records(path, note, rows):
    with Path(path).open("w", newline="") as file:
        file.write(f"# {note}\n")
        writer = csv.DictWriter(file, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def tap_records(corner, launches):
    """Tap delays, span and tap DNL at every setting, and the span step to the next code."""
    rows = []
    for (code, fine, done), launch in sorted(launches.items()):
        taps = launch["taps"]
        following = launches.get((code + 1, fine, done))
        rows.append({
            "source": "model", "corner": corner, "code": code, "fine": fine, "done": done,
            "current_ua": f"{launch['current']:.4f}", "lead_ps": f"{launch['lead'] * 1e3:.3f}",
            "step_ps": f"{launch['step'] * 1e3:.3f}", "span_ps": f"{(taps[-1] - taps[0]) * 1e3:.3f}",
            "span_step_per_lsb_ps": "" if following is None else
            f"{((taps[-1] - taps[0]) - (following['taps'][-1] - following['taps'][0])) * 1e3:.3f}",
            "tap_dnl_max_step": f"{np.max(np.abs(timing.dnl(taps))):.6f}",
            **{f"tap{k}_ps": f"{taps[k] * 1e3:.3f}" for k in range(fixture.TAPS)}})
    return rows


def calibration_record(corner, benches, parameters, iref_scale):
    """The logic's search on the model against the best setting of the model's own launch spans."""
    result = model_calibration(benches, parameters, iref_scale)
    launches = model_launches(benches, parameters, 0, 255, 0, iref_scale)
    spans = {2 * code + fine: launch["taps"][-1] - launch["taps"][0] for (code, fine, _), launch in launches.items()}
    best = trim.best_code(spans, fixture.PERIOD * 1e9)
    searched = 2 * int(result["searched_code"]) + int(result["searched_fine"])
    return {
        "source": "model", "corner": corner, "iref_scale": f"{iref_scale:.2f}",
        "searched_code": searched >> 1, "searched_fine": searched & 1, "best_code": best >> 1, "best_fine": best & 1,
        "code_error_lsb": f"{abs(searched - best) / 2:.1f}", "cycles": f"{result['cycles']:.2f}",
        "current_ua": f"{result['current_ua']:.4f}", "span_ns": f"{result['span_ns']:.4f}",
        "span_error_ps": f"{(result['span_ns'] - fixture.PERIOD * 1e9) * 1e3:+.1f}"}


def records(out, corners):
    """Tap delay and DNL at every setting, and the calibration over the reference current, at each corner."""
    out = Path(out)
    benches = build_benches(out / "rtl")
    calibration = []
    for corner in corners:
        run = out / f"fit_{corner}"
        parameters = read_fit(run / "spec" / "model" / corner / "command.log")
        note = (f"behavioural model rtl/ullage_model.sv at {corner}, parameters fitted by the model bench in {run}; "
                f"a {parameters['a']:.6f} ns, b {parameters['b']:.6f} ns x uA, c {parameters['c']:.6f} ns, "
                f"d {parameters['d']:.6f} ns x uA")
        launches = model_launches(benches, parameters, 0, 255)
        write_records(out / f"taps_{corner}.csv", note + "; the model has one stage law, so its tap DNL is zero",
                      tap_records(corner, launches))
        for iref_scale in IREF_SCALES:
            calibration.append(calibration_record(corner, benches, parameters, iref_scale))
        print(f"{corner}: {run}, {len(launches)} settings written to {out / f'taps_{corner}.csv'}")
    write_records(out / "calibration.csv", "behavioural model rtl/ullage_model.sv with the logic's search, parameters "
                  "fitted by the model bench at each corner in " + str(out) + "/fit_CORNER; detector offset 0 and an "
                  "exact replica", calibration)
    for row in calibration:
        print(f"{row['corner']:8s} iref {row['iref_scale']}: code {row['searched_code']:3d} fine {row['searched_fine']}, "
              f"best {row['best_code']:3d} fine {row['best_fine']}, span error {row['span_error_ps']} ps (model)")
    return 0


FITS = ROOT / "tests" / "cases" / "model_fits.csv"


def write_fits(out, corners, target=FITS):
    """The fitted parameters of every corner, for the logic bench, which runs no transistors."""
    out = Path(out)
    rows = []
    for corner in corners:
        run = out / f"fit_{corner}"
        parameters = read_fit(run / "spec" / "model" / corner / "command.log")
        rows.append({"corner": corner, **{name: f"{value:.6f}" for name, value in parameters.items()}})
    write_records(target, "generated by make model (python3 -m ullage.model fits) from the model bench runs in "
                  f"{out}/fit_CORNER; a and c in ns, b and d in ns x uA", rows)
    return 0


def read_fits(path=None):
    """Fitted parameters by corner from the file that write_fits makes."""
    path = Path(FITS if path is None else path)
    if not path.is_file():
        raise ModelError(f"{path}: no fitted parameters; run make model")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    fits = {}
    for row in csv.DictReader(lines):
        corner = row.get("corner")
        if not corner or None in row:
            raise ModelError(f"{path}: unreadable row {row}")
        if corner in fits:
            raise ModelError(f"{path}: corner {corner} has two rows")
        try:
            parameters = {name: float(row[name]) for name in PARAMETERS}
        except (KeyError, TypeError, ValueError):
            raise ModelError(f"{path}: unreadable row {row}") from None
        if not all(math.isfinite(value) for value in parameters.values()):
            raise ModelError(f"{path}: a fitted parameter is not a number in {row}")
        fits[corner] = parameters
    if not fits:
        raise ModelError(f"{path}: no corner")
    return fits


def committed_fit(corner, path=None):
    """The committed parameters of one corner."""
    fits = read_fits(path)
    if corner not in fits:
        raise ModelError(f"{FITS if path is None else path}: no row for corner {corner!r}; run make model")
    return fits[corner]


if __name__ == "__main__":
    if len(sys.argv) > 2 and sys.argv[1] == "records":
        sys.exit(records(sys.argv[2], sys.argv[3:] or CORNERS))
    if len(sys.argv) > 2 and sys.argv[1] == "fits":
        sys.exit(write_fits(sys.argv[2], sys.argv[3:] or CORNERS))
    sys.exit(main())
