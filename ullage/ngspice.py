import os
import re
import subprocess
from pathlib import Path

from .waveform import read_wrdata

ERRORS = re.compile(r"(?m)^\s*(error|fatal)\b(?!\s*=)|timestep too small|simulation\(s\) aborted|"
                    r"no such vector|unable to open|too (few|many) parameters|undefined parameter", re.I)


class SimulationError(RuntimeError):
    pass


def signoff_includes():
    """The corner's models and the circuit under test, as handed over by the sign-off command."""
    lines = []
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = os.environ.get(name)
        if not path or not Path(path).is_file():
            raise SimulationError(f"${name} is not set to a file: run this bench through signoff")
        lines.append(f'.include "{path}"')
    return "\n".join(lines)


def run(deck, folder, name):
    """Run one deck in batch mode; return its log, or raise on any simulator error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or ERRORS.search(log):
        found = ERRORS.search(log)
        raise SimulationError(f"{path}: ngspice failed ({found[0] if found else f'exit {done.returncode}'})")
    return log


def transient(deck_body, nodes, stop, folder, name, step="10p", until="", options=(), currents=()):
    """Run a transient and return the saved node voltages by name, and the currents of the named
    voltage sources as i(source).

    until is a condition such as 'v(tap32) > 1' that ends the run early; options are further
    option lines for this run alone.
    """
    data = f"{name}.dat"
    vectors = [f"v({node})" for node in nodes] + [f"i({source})" for source in currents]
    control = "\n".join([
        # noopiter: the operating point goes straight to gmin stepping, since the direct Newton
        # start left the whole gate chain without a solution at ss_cold
        ".control", "option noopiter", *[f"option {line}" for line in options], "set wr_singlescale", "set wr_vecnames", f"save {' '.join(vectors)}",
        *([f"stop when {until}"] if until else []), f"tran {step} {stop}", f"wrdata {data} {' '.join(vectors)}", ".endc"])
    run(f"* {name}\n{deck_body}\n{control}\n.end\n", folder, name)
    columns = read_wrdata(Path(folder) / data)
    waves = {(key[2:-1] if key.startswith("v(") else key): value for key, value in columns.items()}
    for source in currents:
        key = source.lower()
        for written in (f"i({key})", f"{key}#branch"):
            if written in waves:
                waves[f"i({key})"] = waves.pop(written)
        if f"i({key})" not in waves:
            raise SimulationError(f"{name}: no current of {source} in {data}")
    return waves
