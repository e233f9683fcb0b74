"""Datasheet and README results from the figures of sign-off runs.

    python3 -m ullage.datasheet RUN [LATER_RUN ...]

RUN is the folder of a whole `signoff run` (build/signoff/ullage_gate by default). A later run, such
as a `signoff sim` of one bench, replaces every row it measured; the rows it did not measure stay as
RUN gave them. The sections, tables and curves other than the rows come from RUN alone.
"""
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import fixture, model  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build" / "signoff" / "ullage_gate"
DOC = ROOT / "doc"
CONFIGURATION = ROOT / "signoff" / "ullage_gate.toml"
LIMITS = ROOT / "signoff" / "ullage_gate.limits.toml"
BEGIN, END = "<!-- results: begin -->", "<!-- results: end -->"
STAGES = fixture.TAPS - 1
LAST_CODE = 127

PINS = {
    "ref_clk": ("in", "Reference clock"),
    "iref": ("in", "Reference current sunk by the starve DAC"),
    "code": ("in", "Starve DAC code from the calibration logic"),
    "fine": ("in", "Half-LSB branch of the DAC, the search's eighth trial bit"),
    "done": ("in", "Quarter-LSB branch of the DAC, asserted when the search ends"),
    "arm": ("in", "Launch latch arm, changes on the falling reference edge"),
    "disarm": ("in", "Launch latch reset, high in reset"),
    "op": ("in", "Operation, the line carries the reference"),
    "en": ("in", "Phase detector clock enable"),
    "clear": ("in", "Clears the phase detector's output latch, high in reset"),
    "osel": ("in", "OPEN tap number, static during operation"),
    "csel": ("in", "CLOSE tap number, static during operation"),
    "clr": ("in", "Clears the count latch"),
    "early": ("out", "Phase detector decision, high when the line is shorter than a period"),
    "count": ("out", "High when a photon was detected inside a gate since the last `clr`"),
    "spad": ("inout", "SPAD anode, from ground to `vddh`; photon rows measured with the bench SPAD at 20 V breakdown and 2.5 V excess bias"),
    "vdd": ("supply", "Core supply"),
    "vddh": ("supply", "Front-end supply"),
    "vss": ("supply", "Ground"),
}

PHOTON = re.compile(r"^(opening|closing) edge, photon (\S+) ps: count (\S+?)(?: \((inside|outside)\))?$", re.M)
FIT_LAUNCH = re.compile(r"^fit code +(\S+): lead \S+ ps, span (\S+) ps$", re.M)
HELD_TAP = re.compile(r"^code +(\S+) fine (\S+) done (\S+) tap +(\S+): model +\S+ ps, transistors +(\S+) ps, error \S+ %$",
                      re.M)


class DatasheetError(RuntimeError):
    pass


class MissingInput(DatasheetError):
    """A bench or a bench point that the run does not hold; the datasheet says so instead of failing."""


def shown(path):
    path = Path(path)
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text!r} is not a finite number")
    return value


# sign-off figures

def values(run):
    path = run / "spec" / "values.csv"
    if not path.is_file():
        raise DatasheetError(f"{path}: no figures; run 'make test' (signoff run) first")
    with path.open() as file:
        rows = list(csv.DictReader(file))
    for row in rows:
        try:
            float(row["value"])
        except (KeyError, TypeError, ValueError):
            raise DatasheetError(f"{path}: unreadable row {row}") from None
    return rows


def merged(runs):
    """Rows of the first run; a row that later runs measured takes their values, summed over them."""
    rows, later = {}, {}
    for index, run in enumerate(runs):
        for row in values(run):
            (rows if index == 0 else later).setdefault(row["row"], []).append(dict(row, run=run))
    rows.update(later)
    return rows


def at_corners(spec, measured):
    """Only the points at the row's own corners, where the specification names fewer."""
    named = spec.get("corners")
    return [row for row in measured if not named or row["where"].split()[0] in named]


def specification():
    """Every row of the configuration, with its limits, in the configuration's order."""
    rows = []
    for path in (LIMITS, CONFIGURATION):
        rows += tomllib.loads(path.read_text()).get("spec", [])
    return rows


def corners():
    return tomllib.loads(LIMITS.read_text())["corner"]


def benches():
    return [bench["name"] for bench in tomllib.loads(CONFIGURATION.read_text())["bench"]]


def library():
    return tomllib.loads(CONFIGURATION.read_text())["library"]["cells"]


def judge(spec, measured):
    """Worst value (farthest past or nearest to a limit), and whether every value meets the limits."""
    low, high = spec.get("min"), spec.get("max")

    def margin(row):
        value = float(row["value"])
        return min(value - low if low is not None else float("inf"), high - value if high is not None else float("inf"))

    worst = min(measured, key=margin)
    return worst, all(margin(row) >= 0 for row in measured)


def limit_text(spec):
    parts = ([f"at least {spec['min']:g}"] if "min" in spec else []) + ([f"at most {spec['max']:g}"] if "max" in spec else [])
    return ", ".join(parts)


# bench folders

def bench_folder(run, bench):
    folder = run / "spec" / bench
    if not folder.is_dir():
        raise MissingInput(f"The run has no `{bench}` bench")
    return folder


def point(run, bench, where):
    """Folder of one bench point, named as signoff names it from the point (`tt iref_scale=1.0`)."""
    folder = bench_folder(run, bench) / re.sub(r"[ =]", "_", where)
    if not folder.is_dir():
        raise MissingInput(f"The `{bench}` bench has no run at {where}")
    return folder


def figures(path, names):
    """Figures printed as `name = value` lines of a bench log."""
    if not path.is_file():
        raise DatasheetError(f"{shown(path)}: missing")
    found = dict(re.findall(r"^(\w+) *= *(\S+)", path.read_text(), re.M))
    missing = [name for name in names if name not in found]
    if missing:
        raise DatasheetError(f"{shown(path)}: no {', '.join(missing)}")
    return {name: number(found[name], f"{shown(path)}: {name}") for name in names}


def cell_sources(folder):
    """Project cells of a bench point split into extracted and schematic, from its cells.spice."""
    path = folder / "cells.spice"
    if not path.is_file():
        raise DatasheetError(f"{shown(path)}: missing")
    extracted, schematic, cells = [], [], library()
    for name, drawn in re.findall(r"^\* (\w+)(, extracted by \w+)?$", path.read_text(), re.M):
        if name in cells:
            (extracted if drawn else schematic).append(name)
    return extracted, schematic


def source(extracted, schematic, bench):
    if bench == "model":
        return "model"
    if not extracted and not schematic:
        return "logic"
    if extracted and schematic:
        return "extracted and schematic"
    return "extracted" if extracted else "schematic"


def bench_source(run, bench):
    folder = bench_folder(run, bench)
    points = sorted(path for path in folder.iterdir() if path.is_dir())
    if not points:
        raise DatasheetError(f"{shown(folder)}: no bench points")
    return (*cell_sources(points[0]), len(points))


def row_source(spec, measured):
    bench = spec["figure"].split(".")[0]
    names = set()
    for run in {row["run"] for row in measured}:
        try:
            extracted, schematic, _ = bench_source(run, bench)
            names.add(source(extracted, schematic, bench))
        except MissingInput:
            names.update(row["netlist"] for row in measured if row["run"] == run)
    return ", ".join(sorted(names))


# bench readers

def model_fit(folder):
    """Fitted laws (a, b, c, d) and the transistor spans in ns by setting, each marked fit or held out."""
    log = folder / "command.log"
    found = figures(log, list(model.PARAMETERS.values()))
    parameters = {name: found[figure] for name, figure in model.PARAMETERS.items()}
    text = log.read_text()
    fitted = {int(number(code, f"{shown(log)}: fit code")): number(span, f"{shown(log)}: span") / 1e3
              for code, span in FIT_LAUNCH.findall(text)}
    spans = {}
    for setting in model.FIT:
        if setting[0] not in fitted:
            raise DatasheetError(f"{shown(log)}: no launch at fit code {setting[0]}")
        spans[setting] = ("fit", fitted[setting[0]])
    taps = {}
    for code, fine, done, tap, delay in HELD_TAP.findall(text):
        setting = tuple(int(number(field, f"{shown(log)}: setting")) for field in (code, fine, done))
        taps.setdefault(setting, {})[int(number(tap, f"{shown(log)}: tap"))] = number(delay, f"{shown(log)}: tap delay")
    for setting in model.HELD_OUT:
        delays = taps.get(setting, {})
        if 0 not in delays or STAGES not in delays:
            raise DatasheetError(f"{shown(log)}: no tap 0 and tap {STAGES} at held-out setting {setting}")
        spans[setting] = ("held out", (delays[STAGES] - delays[0]) / 1e3)
    return parameters, spans


def model_span(parameters, code):
    """Launch span in ns at a code that counts the fine bit as a half and done as three eighths."""
    return STAGES * (parameters["a"] + parameters["b"] / model.current(code))


def dac_range_ends(folder):
    found = figures(folder / "run.log", ["delay_min_code_ns", "delay_max_code_ns"])
    return {(0, 0, 0): found["delay_min_code_ns"], (LAST_CODE, 0, 0): found["delay_max_code_ns"]}


def photon_sweep(folder):
    """Photon offsets in ps from the SPAD-node opening, each with its count and judgement, and the gate."""
    log = folder / "run.log"
    if not log.is_file():
        raise DatasheetError(f"{shown(log)}: missing")
    text = log.read_text()
    gate_ps = figures(log, ["spad_gate_ns"])["spad_gate_ns"] * 1e3
    lines = re.findall(r"^(?:opening|closing) edge, photon.*$", text, re.M)
    found = PHOTON.findall(text)
    if len(found) != len(lines):
        raise DatasheetError(f"{shown(log)}: {len(lines) - len(found)} unreadable photon lines")
    photons = []
    for edge, offset, count, judged in found:
        if count not in ("0", "1"):
            raise DatasheetError(f"{shown(log)}: count {count!r}")
        offset = number(offset, f"{shown(log)}: photon offset")
        photons.append({"edge": edge, "time_ps": offset if edge == "opening" else gate_ps + offset,
                        "counted": count == "1", "judged": judged})
    if {photon["edge"] for photon in photons} != {"opening", "closing"}:
        raise DatasheetError(f"{shown(log)}: no photon sweep across both edges")
    return photons, gate_ps


def dac_currents(folder):
    text = (folder / "command.log").read_text() if (folder / "command.log").is_file() else ""
    points = [(int(code) + int(fine) / 2, float(sink)) for code, fine, sink in
              re.findall(r"code +(\d+) fine (\d): sink ([\d.]+) uA", text)]
    if len(points) != 2 * (LAST_CODE + 1):
        raise DatasheetError(f"{shown(folder)}: {len(points)} settings, not {2 * (LAST_CODE + 1)}")
    return points


def dnl_steps(folder):
    path = folder / "command.log"
    text = path.read_text() if path.is_file() else ""
    steps = [float(value) for value in re.findall(r"step +\d+ to +\d+: ([-+\d.]+)", text)]
    if len(steps) != STAGES:
        raise DatasheetError(f"{shown(folder)}: {len(steps)} steps, not {STAGES}")
    return steps


def reference_conditions(run):
    """Nominal reference current in uA and reference period in ns, as the whole-circuit bench applied them."""
    corner = corners()[0]["name"]
    deck = point(run, "top", corner) / "run.sp"
    text = deck.read_text() if deck.is_file() else ""
    current = re.search(r"^iref\s+\S+\s+\S+\s+\{(\S+?)u\*iref_scale\}", text, re.M)
    period = re.search(r"^\.param\b.*\bperiod=(\S+?)n\b", text, re.M)
    if not current or not period:
        raise DatasheetError(f"{shown(deck)}: no reference current or period")
    return number(current[1], f"{shown(deck)}: iref"), number(period[1], f"{shown(deck)}: period")


# tables

def results_table(rows):
    lines = ["| Row | Limit | Worst | Unit | Where | Values | Status | Source | Run |",
             "|---|---|---|---|---|---|---|---|---|"]
    for spec in specification():
        name, unit = spec["name"], spec.get("unit", "")
        stretch = " (stretch)" if spec.get("stretch") else ""
        if name not in rows:
            lines.append(f"| {name} | {limit_text(spec)} | | {unit} | | | not measured{stretch}; see `signoff/pending` | | |")
            continue
        measured = at_corners(spec, rows[name])
        if not measured:
            raise DatasheetError(f"row {name}: no value at its corners {spec.get('corners')}")
        worst, met = judge(spec, measured)
        runs = sorted({f"`{shown(row['run'])}`" for row in measured})
        status = ("met" if met else "missed") + stretch
        lines.append(f"| {name} | {limit_text(spec)} | {float(worst['value']):.4g} | {unit} | {worst['where']} | "
                     f"{len(measured)} | {status} | {row_source(spec, measured)} | {', '.join(runs)} |")
    return "\n".join(lines)


def readme_table(table, runs, target):
    """Put the table into the README between the results markers."""
    text = target.read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        raise DatasheetError(f"{target}: needs one {BEGIN} and one {END}")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    named = ", ".join(f"`{shown(run)}`" for run in runs)
    body = "\n".join([BEGIN, f"Generated by `make datasheet` (`ullage/datasheet.py`) from {named}.", "", table, END])
    target.write_text(head + body + tail)


def every_value(rows):
    lines = ["| Row | Corner or point | Value | Unit | Source | Run |", "|---|---|---|---|---|---|"]
    specs = {spec["name"]: spec for spec in specification()}
    for name, measured in rows.items():
        origin = row_source(specs[name], measured) if name in specs else ""
        lines += [f"| {name} | {row['where']} | {float(row['value']):.4g} | {row['unit']} | {origin} | "
                  f"`{shown(row['run'])}` |" for row in measured]
    return "\n".join(lines)


def netlist_table(run):
    lines = ["| Bench | Points | Extracted | Schematic |", "|---|---|---|---|"]
    absent = []
    for bench in benches():
        try:
            extracted, schematic, count = bench_source(run, bench)
        except MissingInput:
            absent.append(f"`{bench}`")
            continue
        listed = [", ".join(f"`{name}`" for name in names) or "none" for names in (extracted, schematic)]
        lines.append(f"| `{bench}` | {count} | {listed[0]} | {listed[1]} |")
    if not absent:
        return "\n".join(lines), ""
    named = " or ".join([", ".join(absent[:-1]), absent[-1]] if len(absent) > 1 else absent)
    return "\n".join(lines), f"The run has no {named} bench, so the table does not list {'them' if len(absent) > 1 else 'it'}."


def pin_table():
    """Pins of the analog top in its port order, with buses folded."""
    text = (ROOT / "circuit" / "ullage_gate.spice").read_text()
    found = re.search(r"^\.subckt\s+ullage_gate\s+(.*?)\n(?!\+)", text, re.M | re.S)
    if not found:
        raise DatasheetError("circuit/ullage_gate.spice: no ullage_gate subcircuit")
    ports = found[1].replace("\n+", " ").split()
    buses = {}
    for port in ports:
        name, index = re.fullmatch(r"([a-z_]+?)(\d*)", port).groups()
        buses.setdefault(name, []).append(int(index) if index else None)
    lines = ["| Pin | Direction | Description |", "|---|---|---|"]
    for name, indices in buses.items():
        if name not in PINS:
            raise DatasheetError(f"pin {name} of ullage_gate has no description")
        label = name if indices == [None] else f"{name}[{max(indices)}:{min(indices)}]"
        lines.append(f"| `{label}` | {PINS[name][0]} | {PINS[name][1]} |")
    return "\n".join(lines)


def conditions_table(run):
    listed = corners()
    typical = listed[0]
    ranges = [("Core supply `vdd`", [corner["vdd"] for corner in listed], typical["vdd"], "V"),
              ("Front-end supply `vddh`", [corner["params"]["vddh"] for corner in listed], typical["params"]["vddh"], "V"),
              ("Temperature", [corner["temp"] for corner in listed], typical["temp"], "C")]
    lines = ["| Quantity | Minimum | Typical | Maximum | Unit |", "|---|---|---|---|---|"]
    for label, spread, nominal, unit in ranges:
        lines.append(f"| {label} | {min(spread):g} | {nominal:g} | {max(spread):g} | {unit} |")
    scales = sorted({scale for spec in specification() for scale in spec.get("at", {}).get("iref_scale", [])})
    try:
        current, period = reference_conditions(run)
    except MissingInput as missing:
        return "\n".join(lines), f"{missing}, so the reference current and clock are not listed."
    if scales:
        lines.append(f"| Reference current `iref` | {current * scales[0]:g} | {current:g} | {current * scales[-1]:g} | uA |")
    lines.append(f"| Reference clock `ref_clk` | | {1e3 / period:g} | | MHz |")
    return "\n".join(lines), ""


def corner_table():
    lines = ["| Corner | Process | `vdd` (V) | `vddh` (V) | Temperature (C) | Resistors, capacitors |",
             "|---|---|---|---|---|---|"]
    for corner in corners():
        passives = "typical" if "res" not in corner else f"{corner['res']}, {corner['cap']}"
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} | {corner['params']['vddh']:g} | "
                     f"{corner['temp']:g} | {passives} |")
    return "\n".join(lines)


def per_corner(run, bench, log, names, columns):
    """One line a corner of figures from one bench, and a note on what the run lacks."""
    try:
        bench_folder(run, bench)
    except MissingInput as missing:
        return "", f"{missing}, so its figures are not listed."
    lines = ["| Corner | " + " | ".join(heading for heading, _ in columns) + " |", "|---" * (len(columns) + 1) + "|"]
    notes = []
    for corner in corners():
        try:
            found = figures(point(run, bench, corner["name"]) / log, names)
        except MissingInput as missing:
            notes.append(f"{missing}.")
            continue
        lines.append(f"| {corner['name']} | " + " | ".join(form(found) for _, form in columns) + " |")
    return ("\n".join(lines) if len(lines) > 2 else ""), " ".join(notes)


def model_table(run):
    columns = [("a (ps)", lambda f: f"{f['a_ns'] * 1e3:.1f}"), ("b (ns x uA)", lambda f: f"{f['b_ns_ua']:.3f}"),
               ("c (ps)", lambda f: f"{f['c_ns'] * 1e3:.1f}"), ("d (ns x uA)", lambda f: f"{f['d_ns_ua']:.3f}"),
               ("Worst tap delay error (%)", lambda f: f"{f['tap_delay_error_signed_pct']:+.2f}")]
    return per_corner(run, "model", "command.log", [*model.PARAMETERS.values(), "tap_delay_error_signed_pct"], columns)


def calibration_table(run):
    columns = [("Code, fine bit", lambda f: f"{f['code_value']:.0f}, {f['fine_value']:.0f}"),
               ("Cycles from `start` to `done`", lambda f: f"{f['cal_cycles']:.2f}"),
               ("Cycles from `start` to the gate in use", lambda f: f"{f['operation_cycles']:.2f}"),
               ("Span error before (ps)", lambda f: f"{f['span_error_before_ps']:+.1f}"),
               ("Span error after (ps)", lambda f: f"{f['span_error_ps']:+.1f}"),
               ("Worst span error in use (ps)", lambda f: f"{f['span_error_operation_ps']:+.1f}"),
               ("Replica error (ps)", lambda f: f"{f['replica_error_ps']:+.1f}"),
               ("Insertion delay (ns)", lambda f: f"{f['insertion_delay_ns']:.2f}"),
               ("Macro and reference power (uW)", lambda f: f"{f['analog_power_uw']:.0f}")]
    names = ["code_value", "fine_value", "cal_cycles", "operation_cycles", "span_error_before_ps", "span_error_ps",
             "span_error_operation_ps", "replica_error_ps",
             "insertion_delay_ns", "analog_power_uw"]
    return per_corner(run, "top", "run.log", names, columns)


def gate_table(run):
    columns = [("Trimmed code", lambda f: f"{f['trim_code']:.0f}"),
               ("Step at that code (ps)", lambda f: f"{f['step_at_code_ps']:.1f}"),
               ("Odd and even step difference (step)", lambda f: f"{f['odd_even_step']:+.3f}"),
               ("Tap buffer, rising and falling tap (ps)", lambda f: f"{f['buffer_rise_ps']:.1f}, {f['buffer_fall_ps']:.1f}"),
               ("Tap buffer load sensitivity, rising and falling (ps/fF)",
                lambda f: f"{f['buffer_rise_ps_per_ff']:.2f}, {f['buffer_fall_ps_per_ff']:.2f}"),
               ("Gate width at the SPAD node (ns)", lambda f: f"{f['width_ns']:.3f}")]
    names = ["trim_code", "step_at_code_ps", "odd_even_step", "buffer_rise_ps", "buffer_fall_ps", "buffer_rise_ps_per_ff",
             "buffer_fall_ps_per_ff", "width_ns"]
    return per_corner(run, "gate", "command.log", names, columns)


POWER_BLOCKS = (("DAC", "power_dac_uw"), ("Delay line and replica", "power_line_uw"),
                ("Phase detector", "power_detector_uw"), ("Gate former", "power_gate_uw"),
                ("Front end, core side", "power_front_uw"), ("Reference and logic buffers", "power_buffers_uw"))


def power_table(run):
    columns = [(heading, lambda f, name=name: f"{f[name]:.0f}") for heading, name in POWER_BLOCKS]
    columns += [("Reference current and rest", lambda f: f"{f['analog_power_uw'] - sum(f[n] for _, n in POWER_BLOCKS):.0f}"),
                ("Macro and reference", lambda f: f"{f['analog_power_uw']:.0f}")]
    return per_corner(run, "top", "run.log", ["analog_power_uw", *(name for _, name in POWER_BLOCKS)], columns)


def logic_power_table(run):
    """The logic's power and the core power, from the post step of top at the typical corner."""
    try:
        found = figures(point(run, "top", "tt") / "post.log", ["power_logic_uw", "core_power_uw"])
    except MissingInput as missing:
        return "", f"{missing}."
    lines = ["| Corner | Macro and reference (uW) | Calibration logic (uW) | Core power (uW) |", "|---|---|---|---|",
             f"| tt | {found['core_power_uw'] - found['power_logic_uw']:.0f} | {found['power_logic_uw']:.1f} | "
             f"{found['core_power_uw']:.0f} |"]
    return "\n".join(lines), ""


def span_budget(found):
    """Span error parts at one corner in ps: replica, detector offset, operation shift, and the rest that the
    quantisation and the bias settling leave, with the half step that the searched result may lie within."""
    known = found["replica_error_ps"] + found["offset_ps"] + found["operation_shift_ps"]
    return {"replica": found["replica_error_ps"], "offset": found["offset_ps"], "shift": found["operation_shift_ps"],
            "rest": found["span_error_ps"] - known, "half": found["step_at_code_ps"] / 2, "span": found["span_error_ps"]}


def budget_table(run):
    lines = ["| Corner | Replica (ps) | Detector offset (ps) | Operation shift (ps) | Quantisation and settling (ps) "
             "| Half step (ps) | Span error (ps) |", "|---|---|---|---|---|---|---|"]
    notes = []
    for corner in corners():
        try:
            found = figures(point(run, "top", corner["name"]) / "run.log", ["replica_error_ps", "span_error_ps"])
            found.update(figures(point(run, "detector", corner["name"]) / "run.log", ["offset_ps"]))
            found.update(figures(point(run, "gate", corner["name"]) / "command.log",
                                 ["operation_shift_ps", "step_at_code_ps"]))
        except MissingInput as missing:
            notes.append(f"{missing}.")
            continue
        part = span_budget(found)
        lines.append(f"| {corner['name']} | {part['replica']:+.1f} | {part['offset']:+.1f} | {part['shift']:+.1f} | "
                     f"{part['rest']:+.1f} | {part['half']:.1f} | {part['span']:+.1f} |")
    return ("\n".join(lines) if len(lines) > 2 else ""), " ".join(notes)


DRIFT = ("span_ps_per_mv", "span_ps_per_k")
SPAN_LIMIT_PS = 50.0


def held_result(runs, corner):
    """Setting (2 x code + fine) and worst period in use of the `held` bench at a corner, from the first run
    that holds it there."""
    for run in runs:
        try:
            folder = bench_folder(run, "held")
        except MissingInput:
            continue
        found = [(path, re.fullmatch(rf"{corner}_held_code_(\d+)(?:\.0)?_held_fine_([01])(?:\.0)?", path.name))
                 for path in sorted(folder.iterdir())]
        found = [(path, match) for path, match in found if match]
        if len(found) > 1:
            raise DatasheetError(f"{shown(folder)}: {len(found)} held settings at {corner}, not one")
        if found:
            path, match = found[0]
            worst = figures(path / "run.log", ["span_error_held_ps"])["span_error_held_ps"]
            return 2 * int(match[1]) + int(match[2]), worst
    raise MissingInput(f"No run holds the `held` bench at {corner}")


def search_margin(runs, corner):
    """Span error that the search can leave at a corner, in ps, and what remains of the span limit: the worse of
    the worst periods in use at the searched result (top) and at the other result of the search's nearest
    decision (held, at the setting that top names)."""
    found = figures(point(runs[0], "top", corner) / "run.log",
                    ["code_value", "fine_value", "span_error_operation_ps", "other_value"])
    other, other_worst = held_result(runs, corner)
    if other != found["other_value"]:
        raise MissingInput(f"The `held` bench at {corner} holds setting {other >> 1}, {other & 1}, but `top` names "
                           f"{int(found['other_value']) >> 1}, {int(found['other_value']) & 1} as the other result")
    left = max(abs(found["span_error_operation_ps"]), abs(other_worst))
    return {"searched": (int(found["code_value"]), int(found["fine_value"]), found["span_error_operation_ps"]),
            "other": (other >> 1, other & 1, other_worst), "left": left, "margin": SPAN_LIMIT_PS - left}


def drift_intervals(runs, drift_run):
    """Per corner: drift rates, the span error the search can leave, and the supply and temperature changes that
    use up the rest of the limit."""
    rows, notes = [], []
    for corner in corners():
        name = corner["name"]
        try:
            rates = figures(point(drift_run, "drift", name) / "command.log", list(DRIFT))
            search = search_margin(runs, name)
        except MissingInput as missing:
            notes.append(f"{missing}.")
            continue
        margin = search["margin"]
        supply = max(margin, 0.0) / abs(rates["span_ps_per_mv"]) if rates["span_ps_per_mv"] else math.inf
        temp = max(margin, 0.0) / abs(rates["span_ps_per_k"]) if rates["span_ps_per_k"] else math.inf
        rows.append({"corner": name, **rates, **search, "supply": supply, "temp": temp})
    return rows, notes


def drift_table(runs):
    """The frozen-code drift from the first run that holds the drift bench, against the margin of the main run."""
    for drift_run in runs:
        try:
            bench_folder(drift_run, "drift")
        except MissingInput:
            continue
        rows, notes = drift_intervals(runs, drift_run)
        lines = ["| Corner | Span per mV of core supply (ps) | Span per kelvin (ps) | Searched result, worst period in use (ps) "
                 "| Other result, worst period in use (ps) | Supply change to the limit (mV) "
                 "| Temperature change to the limit (K) |", "|---|---|---|---|---|---|---|"]
        lines += [f"| {row['corner']} | {row['span_ps_per_mv']:+.2f} | {row['span_ps_per_k']:+.2f} | "
                  f"{row['searched'][0]}, {row['searched'][1]}: {row['searched'][2]:+.1f} | "
                  f"{row['other'][0]}, {row['other'][1]}: {row['other'][2]:+.1f} | "
                  f"{row['supply']:.1f} | {row['temp']:.1f} |" for row in rows]
        return ("\n".join(lines) if rows else ""), " ".join(notes), drift_run, rows
    return "", "No run holds the drift bench (`make drift`), so the drift at the frozen code is not listed.", None, []


def proof_table(run):
    lines = ["| Point | Searched code, fine bit | Best code, fine bit | Code error (LSB) | Currents rising | Cycles |",
             "|---|---|---|---|---|---|"]
    try:
        folder = bench_folder(run, "cal")
    except MissingInput as missing:
        return "", f"{missing}, so the calibration proof is not listed."
    names = ["searched_code", "searched_fine", "best_code", "best_fine", "code_error_lsb", "currents_monotonic",
             "search_cycles"]
    for path in sorted(path for path in folder.iterdir() if path.is_dir()):
        found = figures(path / "command.log", names)
        label = re.sub(r"_iref_scale_(\S+)$", r", iref_scale \1", path.name)
        lines.append(f"| {label} | {found['searched_code']:.0f}, {found['searched_fine']:.0f} | {found['best_code']:.0f}, "
                     f"{found['best_fine']:.0f} | {found['code_error_lsb']:.1f} | "
                     f"{'yes' if found['currents_monotonic'] else 'no'} | "
                     f"{found['search_cycles']:.2f} |")
    return ("\n".join(lines) if len(lines) > 2 else ""), ""


# curves

def new_plot():
    return plt.subplots(figsize=(5, 3.2), dpi=100)


def save(figure, target):
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def drawn(target, draw, run):
    """Draw a curve into target; when the run holds none of its data, remove a stale target and say why."""
    try:
        notes = draw(run, target)
    except MissingInput as missing:
        target.unlink(missing_ok=True)
        return False, f"{missing}, so this curve is not drawn."
    return True, " ".join(notes)


def span_plot(run, target):
    """Launch span against code at each corner, the model's law as lines and the transistor launches as points."""
    figure, axis = new_plot()
    notes, kinds, plotted = [], set(), 0
    markers = {"fit": ("o", "model bench, fit"), "held out": ("s", "model bench, held out"), "range": ("^", "dac_range")}
    codes = [code / 4 for code in range(4 * LAST_CODE + 4)]
    for colour, corner in zip(plt.rcParams["axes.prop_cycle"].by_key()["color"], corners()):
        name = corner["name"]
        spans = {}
        try:
            parameters, spans = model_fit(point(run, "model", name))
            axis.plot(codes, [model_span(parameters, code) for code in codes], color=colour, linewidth=1)
            plotted += 1
        except MissingInput as missing:
            notes.append(f"{missing}, so no model law or model-bench launch is drawn.")
        try:
            where = f"{name} iref_scale={corner['params']['iref_scale']}"
            ends = dac_range_ends(point(run, "dac_range", where))
            spans.update({setting: ("range", delay) for setting, delay in ends.items()})
        except MissingInput as missing:
            notes.append(f"{missing}, so no range end is drawn.")
        for (code, fine, done), (kind, delay) in spans.items():
            axis.plot(code + fine / 2 + done * 3 / 8, delay, markers[kind][0], color=colour, markersize=4, fillstyle="none")
            kinds.add(kind)
            plotted += 1
        axis.plot([], [], color=colour, linewidth=1, label=name)
    if not plotted:
        plt.close(figure)
        raise MissingInput("The run has neither a `model` nor a `dac_range` bench")
    for kind, (marker, label) in markers.items():
        if kind in kinds:
            axis.plot([], [], marker, color="black", fillstyle="none", markersize=4, linestyle="none", label=label)
    axis.axhline(fixture.PERIOD * 1e9, color="grey", linewidth=0.8)
    axis.set_xlabel("code (fine bit a half, done three eighths)")
    axis.set_ylabel("span, tap 0 to tap 32 (ns)")
    axis.set_title("Launch span against code", fontsize=10)
    axis.legend(fontsize=6, ncol=2)
    axis.grid(alpha=0.3)
    save(figure, target)
    return list(dict.fromkeys(notes))


def current_plot(run, target):
    """Starve current against the code and fine bit at every corner, from the DAC sweep."""
    folders = sorted(path for path in bench_folder(run, "dac_sweep").iterdir() if path.is_dir())
    if not folders:
        raise MissingInput("The `dac_sweep` bench has no runs")
    figure, axis = new_plot()
    for folder in folders:
        axis.plot(*zip(*dac_currents(folder)), label=folder.name, linewidth=1)
    axis.set_xlabel("code (fine bit a half)")
    axis.set_ylabel("starve current (uA)")
    axis.set_title("Starve current against code, stage output at vdd/2", fontsize=10)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    save(figure, target)
    return []


def dnl_plot(run, target):
    folders = sorted(path for path in bench_folder(run, "line_dnl").iterdir() if path.is_dir())
    if not folders:
        raise MissingInput("The `line_dnl` bench has no runs")
    limit = next(spec["max"] for spec in specification() if spec["name"] == "tap_dnl")
    figure, axis = new_plot()
    for folder in folders:
        axis.plot(range(1, STAGES + 1), dnl_steps(folder), color="tab:orange", alpha=0.4, linewidth=0.8)
    for level in (limit, -limit):
        axis.axhline(level, color="grey", linewidth=0.8)
    axis.set_xlabel("stage")
    axis.set_ylabel("DNL (step)")
    where = ", ".join(sorted({folder.name.split("_sample")[0] for folder in folders}))
    axis.set_title(f"Calibrated tap DNL at {where}, {len(folders)} mismatch samples", fontsize=10)
    axis.grid(alpha=0.3)
    save(figure, target)
    return []


def gate_plot(run, target):
    spec = next(spec for spec in specification() if spec["figure"] == "gate.width_ns")
    figure, axis = new_plot()
    notes, names, widths = [], [], []
    for corner in corners():
        try:
            widths.append(figures(point(run, "gate", corner["name"]) / "command.log", ["width_ns"])["width_ns"])
            names.append(corner["name"])
        except MissingInput as missing:
            notes.append(f"{missing}.")
    if not widths:
        plt.close(figure)
        raise MissingInput("The `gate` bench has no run at any corner")
    axis.axhspan(spec["min"], spec["max"], color="tab:green", alpha=0.12, label="limits")
    axis.plot(names, widths, "o", color="tab:blue", label="gate bench")
    axis.set_ylim(0, spec["max"] * 1.25)
    axis.margins(x=0.15)
    axis.set_ylabel("gate width at the SPAD node (ns)")
    axis.set_title("Gate width over corners, taps six apart", fontsize=10)
    axis.legend(fontsize=7, loc="lower right")
    axis.grid(alpha=0.3)
    save(figure, target)
    return list(dict.fromkeys(notes))


def photon_plot(run, target):
    figure, axis = new_plot()
    notes, names = [], []
    colours = {"outside": "tab:red", "inside": "tab:green", "": "tab:grey"}
    for corner in corners():
        try:
            photons, gate_ps = photon_sweep(point(run, "photon", corner["name"]))
        except MissingInput as missing:
            notes.append(f"{missing}.")
            continue
        row = len(names)
        names.append(corner["name"])
        axis.plot([0, gate_ps], [row, row], color="tab:blue", linewidth=6, alpha=0.25, solid_capstyle="butt")
        for photon in photons:
            axis.plot(photon["time_ps"], row, "o", color=colours[photon["judged"]], markersize=4,
                      fillstyle="full" if photon["counted"] else "none")
    if not names:
        plt.close(figure)
        raise MissingInput("The `photon` bench has no run at any corner")
    for judged, label in (("outside", "must not count"), ("inside", "must count"), ("", "not judged")):
        axis.plot([], [], "o", color=colours[judged], markersize=4, linestyle="none", label=label)
    axis.set_yticks(range(len(names)), names)
    axis.set_ylim(-0.6, len(names) - 0.4 + 0.9)
    axis.set_xlabel("photon from the SPAD-node opening (ps)")
    axis.set_title("Photon sweep across both gate edges (filled: counted)", fontsize=10)
    axis.legend(fontsize=6, ncol=3, loc="upper center")
    axis.grid(alpha=0.3, axis="x")
    save(figure, target)
    return list(dict.fromkeys(notes))


# document

def picture(result, file, caption, description=()):
    made, note = result
    lines = [f"![{caption}]({file})", "", *description, *([""] if description else [])] if made else []
    return lines + ([note, ""] if note else [])


def table_block(result):
    table, note = result
    return ([table, ""] if table else []) + ([note, ""] if note else [])


def recalibration(rows):
    """The smallest supply and temperature changes over the corners that use up the span limit."""
    if not rows:
        return []
    spent = [row["corner"] for row in rows if row["margin"] <= 0]
    kept = [row for row in rows if row["margin"] > 0]
    lines = []
    if spent:
        lines += [f"By this bound the span limit leaves no drift margin at {', '.join(spent)}, so no recalibration",
                  "interval is given there."]
    if kept:
        supply, temp = min(row["supply"] for row in kept), min(row["temp"] for row in kept)
        lines += [f"{'At the other corners the' if spent else 'The'} line must be calibrated again when the core supply has moved",
                  f"by {supply:.1f} mV or the temperature by {temp:.1f} K since the last calibration, the smallest of these",
                  f"changes over {'those' if spent else 'the'} corners."]
    return lines + [
            "The bench's reference current is ideal, so the drift of `iref` itself comes on top. A second",
            "calibration is not supported yet: after a reset from operation, `done` falls and the stopped DAC",
            "branches rejoin the shared bias lines, which take on the order of 100 reference cycles to recover,",
            "and the logic does not wait for them. Only the first calibration after power-up is specified.", ""]


def drift_block(runs):
    table, note, run, rows = drift_table(runs)
    if run is None:
        return [note, ""]
    return [f"From `{shown(run)}`, with the span error of `{shown(runs[0])}`:", "", *table_block((table, note)),
            *recalibration(rows)]


def block_diagram():
    found = re.search(r"^```\n(.*?)^```$", (ROOT / "README.md").read_text(), re.M | re.S)
    if not found:
        raise DatasheetError("README.md: no block diagram")
    return ["```", found[1].rstrip("\n"), "```"]


def verdict(run):
    path = run / "report.json"
    if not path.is_file():
        return "which recorded no verdict"
    try:
        report = json.loads(path.read_text())
        return f"which ended with verdict {report['verdict']} in signoff {report['version']}"
    except (ValueError, KeyError, TypeError):
        raise DatasheetError(f"{shown(path)}: no verdict or version") from None


def document(runs, rows, curves):
    run = runs[0]
    named = ", ".join(f"`{shown(path)}`" for path in runs)
    conditions, conditions_note = conditions_table(run)
    netlists, netlists_note = netlist_table(run)
    law = f"I = {model.UNIT_UA:g} uA x (33 + 2 code + fine + 3 done/4)"
    layout = DOC / "layout_core.png"
    text = [
        "# ullage-gate datasheet", "",
        "ullage-gate is a time-gating macro for a time-domain near-infrared oximetry pixel on IHP SG13G2. It opens a",
        "sub-nanosecond gate on one SPAD and places it in steps of one thirty-second of the reference period, so",
        "photon timing follows from the gate position alone and the pixel needs no TDC. A 32-stage current-starved",
        "delay line is calibrated once at start-up by a successive-approximation search of a 7-bit starve DAC",
        "against a bang-bang phase detector, so that its 32 stages span one reference period. Two 32:1",
        "transmission-gate muxes pick the OPEN and CLOSE taps, a pulse former makes the gate, and an HV front end",
        "arms the SPAD for the gate and latches a photon.", "",
        *block_diagram(), "",
        "## Pins", "",
        "The pins are those of the analog top `ullage_gate`. The calibration logic `ullage_logic` drives the DAC",
        "and control inputs through kit buffers and reads `early`.", "",
        pin_table(), "",
        "## Operating conditions", "",
        conditions, "",
        *([conditions_note, ""] if conditions_note else []),
        "Every row is judged at the corners below, and the rows with an `iref_scale` point also at the ends of the",
        "reference current range.", "",
        corner_table(), "",
        "## Delay line and starve DAC", "",
        f"The starve DAC sets the stage current `{law}` at the nominal",
        "reference current and scales with it. A stage delays by `a + b/I`, and the lead-in from the reference",
        "edge to tap 0 by `c + d/I`. The `model` bench fits the four parameters at each corner from launches of",
        "the line and DAC on transistors at two codes, then compares the model with two launches at settings that",
        "the fit did not use. The behavioural model `rtl/ullage_model.sv` uses these laws.", "",
        *table_block(model_table(run)),
        *picture(curves["span"], "span_vs_code.png",
                 "Launch span against code at each corner, model law and transistor launches", [
            "The lines are the model's law at each corner. The points are transistor launches: the two fit codes and",
            "the two held-out settings of the `model` bench, and the ends of the `dac_range` bench (codes 0 and 127),",
            "which the fit did not use. The grey line is the reference period."]),
        *picture(curves["current"], "current_vs_code.png", "Starve current against code at every corner, from the DAC sweep"),
        *picture(curves["dnl"], "tap_dnl.png", "Calibrated tap DNL under mismatch at the typical corner", [
            "The tap DNL comes from the `line_dnl` bench, which trims the line at the typical corner for each",
            "mismatch sample. The grey lines are the limit of row `tap_dnl`."]),
        "## Calibration", "",
        "After reset the logic holds code 64 with `fine` and `done` low, the launch latch reset and the detector's",
        "output latch cleared. Eight reference cycles after `start` the search makes eight decisions, most",
        "significant bit first, with the half-LSB branch (`fine`) as the eighth trial bit. Each decision takes four",
        "reference periods. A pulse one period wide is launched at a rising edge, the detector samples tap 32 at the",
        "next rising edge through its replica of the path ahead of tap 0, and the logic reads `early` 1.5 periods",
        "after the sample. A high `early` means that the line is shorter than a period and clears the trial bit.",
        "After the eighth decision `done` is asserted, which freezes the code, turns on the centring branch of",
        "three eighths of an LSB and stops the branches that are off. The switches that stop them move the DAC's",
        "shared gate and cascode lines by a few millivolts, which the input loop takes about 35 ns to restore, so",
        "the line stays cleared for 12 more periods. Then `op` rises, the detector's clock is gated off and the",
        "line carries the reference. Its stages, which start to switch all at once, couple charge through the",
        "starve devices' gates into `vbp` and `vbn`, which the DAC's output diodes restore in about three periods.",
        "The gate is in use from the period launched at the fifth rising edge of `ref_clk` after `op`, the 17th",
        "after `done`. A count taken before then must be cleared with `clr`.", "",
        "| Phase | Reference periods | Action |", "|---|---|---|",
        "| Reset | while `rst_n` is low | code 64, `disarm` and `clear` high |",
        "| Settle | 8 | DAC moves to code 64 from a bias already settled since power-up |",
        "| Decisions 1 to 7 | 4 each | code bits 6 to 0 |",
        "| Decision 8 | 4 | `fine` |",
        "| Recover | 12 | `done` high, line cleared while the DAC bias recovers |",
        "| Start | 4.5 | `op` high, detector clock gated, line carries the reference while the stage bias recovers |",
        "| Operation | | gate in use from the fifth rising edge after `op` |", "",
        "The bias must have settled from power-up before `start` rises, because the DAC's shared gate line",
        "charges from the reference current alone. `start` may rise no earlier than 350 ns after the core supply",
        "and `iref` are within their ranges. From a 5 ns ramp of both, the stage currents of the DAC with the",
        "line and replica on its outputs came within 0.1 % of their final values 224, 262, 331 and 344 ns after",
        "the ramp at ff_cold, tt, ss_cold and ss_hot (`signoff sim tests/cases/powerup.toml powerup`, schematic",
        "DAC, extracted line).", "",
        "The whole-circuit bench (`top`) calibrates at each corner with the logic in Icarus and then runs the gate.",
        "The span error before calibration is that of the first launch, at code 64. The span error after it is",
        "read in the fifth period of operation, and the worst span error over every period in which the gate is in",
        "use, from its first launch to the end of the run (six periods). The replica error is the",
        "replica clock's delay from its reference edge less that of tap 0, on the last launch of the search. The",
        "insertion delay runs from the reference edge to the window origin, the SPAD-node opening that OPEN = 0",
        "would give in the same period.", "",
        *table_block(calibration_table(run)),
        "The span error is kept by part. The search sets tap 32 against the replica clock plus the detector's",
        "offset, so the replica error and the offset pass into the span. The operation shift is the span in",
        "operation less the launched span at the same setting with `done` high (`gate` bench). What remains is",
        "the quantisation of the search, whose result lies within half a step at the calibrated code before the",
        "centring branch takes three eighths of a step off, and the bias settling before the last launch.", "",
        *table_block(budget_table(run)),
        "The span at the frozen code moves with the core supply and the temperature, and the line must be",
        "calibrated again before either has used up the margin of the span error. The `drift` bench launches the",
        "line at the trimmed code at 10 mV and 5 K either side of each corner. The margin is what the span limit",
        "leaves of the span error that the search can leave. A decision that lies near the period can end the",
        "search on one other setting, the launched one where the line came out short, else the one below it.",
        "`top` names that other result from the search's nearest decision, and the `held` bench holds the whole",
        "circuit there from `done` on (`make held`). The span error that the search can leave is the worse of",
        "the two results' worst periods in use. Where that leaves no margin, the interval is zero.", "",
        *drift_block(runs),
        "## Power", "",
        "The power of the macro and the reference current is read in `top` over one period of operation with",
        "no photons, by block from the macro's supply monitors.", "",
        *table_block(power_table(run)),
        "The calibration logic runs on the core supply too. Its clock gate stops every flop but the five that",
        "gate reference edges once `op` is set. The post step of `top` runs the logic, mapped by Yosys onto the",
        "kit's cells, on their transistor netlists at the typical corner, from reset through its search with",
        "`early` held low to operation, and reads its power over four periods of operation at 312.5 MHz.",
        "The core power is the sum, and only the typical corner is bound by the limit of 1000 uW.", "",
        *table_block(logic_power_table(run)),
        "The calibration proof (`cal`) runs the same search on the line, DAC and detector at the typical corner",
        "and compares its result with the best setting from the launch spans around it.", "",
        *table_block(proof_table(run)),
        "## Gate and photon detection", "",
        "The photon figures hold for the bench SPAD at 20 V breakdown and 2.5 V excess bias, the bias of the",
        "`photon` and `top` benches. Other excess biases were not run.", "",
        "The gate former selects tap OPEN with one mux and tap CLOSE with the other, and the pulse former makes the",
        "gate once per period. The front end passes both edges through matched level shifters, arms the SPAD at",
        "the opening and disarms it at the closing, and its count latch listens only while the SPAD is armed.",
        "The `gate` bench trims the line, then runs the gate chain with taps six apart.", "",
        *table_block(gate_table(run)),
        *picture(curves["gate"], "gate_width.png", "Gate width at the SPAD node over corners, gate bench"),
        *picture(curves["photon"], "photon_sweep.png", "Photon sweep across both gate edges at each corner", [
            "The `photon` bench drives the front end and the bench SPAD with a gate from a bench source and sends",
            "one photon a period, moving in steps across each edge, with `clr` between photons. Time is counted from",
            "the opening at the SPAD node, and the shaded bar is the gate there. A filled point was counted."]),
        "## Layout", "",
        "`layout/ullage_layout.py` draws the delay line and the phase detector with klayout.db. The stages are one",
        "two-row cell placed in one row with dummies at both ends.", "",
        *(["![Start of the drawn delay line: launch latch, end dummy, stages 0 and 1](layout_core.png)", ""]
          if layout.is_file() else ["The picture of the drawn core (`doc/layout_core.png`) is missing.", ""]),
        "## Results", "",
        f"Generated by `make datasheet` (`ullage/datasheet.py`) from {named},",
        f"{verdict(run)}. A later run replaces the rows that it measured.",
        "Every figure comes from ngspice, Icarus or the OpenROAD flow. The source column gives the netlists of",
        "the bench behind each row, and `model` marks the model's agreement with the transistors. Rows that are",
        "missed or not measured are listed with their reasons in `signoff/pending`.", "",
        results_table(rows), "",
        "The netlists of each bench in the run, of the project's own cells (kit standard cells are not listed):", "",
        netlists, "",
        *([netlists_note, ""] if netlists_note else []),
        "## Every value", "",
        every_value(rows), ""]
    return "\n".join(text)


CURVES = {"span": ("span_vs_code.png", span_plot), "current": ("current_vs_code.png", current_plot),
          "dnl": ("tap_dnl.png", dnl_plot), "gate": ("gate_width.png", gate_plot), "photon": ("photon_sweep.png", photon_plot)}


def main():
    runs = [Path(arg).resolve() for arg in sys.argv[1:]] or [RUN]
    rows = merged(runs)
    readme_table(results_table(rows), runs, ROOT / "README.md")
    curves = {name: drawn(DOC / file, draw, runs[0]) for name, (file, draw) in CURVES.items()}
    (DOC / "datasheet.md").write_text(document(runs, rows, curves))
    return 0


if __name__ == "__main__":
    sys.exit(main())
