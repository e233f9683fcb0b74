import os
import re
import sys
from pathlib import Path

from . import ngspice, trim
from .fixture import ROOT

# settings are counted in half-LSB steps: value = 2 x code + fine
VALUES = 256


def starve_currents(folder):
    """Starve currents of a line stage at every code and fine bit, from operating points.

    One stage has its NMOS path on and one its PMOS path on, each output held at vdd/2, so each
    carries the starve current that the line's stages see.
    """
    level = float(os.environ["SIGNOFF_VDD"])
    lines = [ngspice.signoff_includes(), f'.include "{ROOT / "tb" / "stage_copy.spice"}"', f"vdd vdd 0 {level}", "iref vdd iref {20u*iref_scale}", "rsource vdd iref 10meg"]
    lines += [f"v{name} {name} 0 0" for name in [f"code{bit}" for bit in range(7)] + ["fine", "done"]]
    lines += ["xdac iref " + " ".join(f"code{bit}" for bit in range(7)) + " fine done vbn vbp vdd 0 starve_dac",
              f"vhalf half 0 {level / 2}", "vsense_n half out_n 0", "vsense_p half out_p 0",
              "xfall vdd out_n vbn vbp vdd 0 copy_stage", "xrise 0 out_p vbn vbp vdd 0 copy_stage",
              ".control", "option noopiter"]
    for value in range(VALUES):
        lines += [f"alter v{name} = {level * ((value >> shift) & 1)}" for name, shift in
                  [("fine", 0)] + [(f"code{bit}", bit + 1) for bit in range(7)]]
        lines += ["op", f"echo current {value} $&i(vsense_n) $&i(vsense_p)"]
    lines += [".endc", ".end"]
    log = ngspice.run("* starve currents\n" + "\n".join(lines) + "\n", folder, "currents")
    return parse_currents(log)


def parse_currents(log):
    """Sink and source currents by setting from the echo lines of the sweep; every setting must be read."""
    found = {}
    for value, sink, source in re.findall(r"^current (\d+) (\S+) (\S+)$", log, re.M):
        found[int(value)] = (float(sink), float(source))
    if sorted(found) != list(range(VALUES)):
        raise ngspice.SimulationError(f"{len(found)} of {VALUES} operating points read")
    # the nmos path sinks current from the held output, the pmos path sources it
    return [found[value][0] for value in range(VALUES)], [-found[value][1] for value in range(VALUES)]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    sink, source = starve_currents(folder)
    for value in range(VALUES):
        print(f"code {value >> 1:3d} fine {value & 1}: sink {sink[value] * 1e6:.3f} uA, source {source[value] * 1e6:.3f} uA")
    print(f"sink_code0_ua = {sink[0] * 1e6:.3f}")
    print(f"sink_code127_ua = {sink[VALUES - 2] * 1e6:.3f}")
    print(f"source_code0_ua = {source[0] * 1e6:.3f}")
    print(f"source_code127_ua = {source[VALUES - 2] * 1e6:.3f}")
    print(f"current_ratio = {sink[VALUES - 2] / sink[0]:.3f}")
    print(f"currents_monotonic = {int(trim.rising(sink) and trim.rising(source))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
