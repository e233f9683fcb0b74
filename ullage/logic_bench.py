import os
import re
import subprocess
import sys
from pathlib import Path

from . import model
from .fixture import ROOT

IREF_SCALES = (0.9, 1.0, 1.1)
CODE_ERROR_LIMIT_LSB = 1.0
CYCLE_LIMIT = 100


def judge(record):
    """Failed checks of one search on the model: the searched setting within one LSB of the model's
    best setting, and op within the cycle limit."""
    try:
        error = float(record["code_error_lsb"])
        cycles = float(record["cycles"])
    except (KeyError, TypeError, ValueError):
        raise model.ModelError(f"unreadable search record {record}") from None
    failed = []
    if not error <= CODE_ERROR_LIMIT_LSB:
        failed.append(f"code error {error} LSB over {CODE_ERROR_LIMIT_LSB}")
    if not cycles <= CYCLE_LIMIT:
        failed.append(f"{cycles} cycles over {CYCLE_LIMIT}")
    return failed


def reset_test(folder):
    """The Icarus reset test, whose figures this bench prints as well; its failed checks count here."""
    done = subprocess.run(["make", "-s", "-C", str(ROOT / "rtl"), "reset-test"], capture_output=True, text=True)
    (folder / "reset_test.log").write_text(done.stdout + done.stderr)
    found = re.search(r"^reset_failures = (\d+)$", done.stdout, re.M)
    unknown = re.search(r"^unknown_outputs = \d+$", done.stdout, re.M)
    if found is None or unknown is None:
        raise model.ModelError(f"the reset test printed no figures:\n{done.stdout}{done.stderr}")
    # its figures alone: the test's own failure lines stay in reset_test.log, so that a failed check
    # reads as a count and not as a crash of this bench
    print(unknown[0])
    print(found[0])
    if done.returncode != 0 and int(found[1]) == 0:
        raise model.ModelError(f"the reset test failed with no failed check:\n{done.stdout}{done.stderr}")
    return int(found[1])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    folder.mkdir(parents=True, exist_ok=True)
    failures = reset_test(folder)
    benches = model.build_benches(folder / "rtl")
    for corner, parameters in model.read_fits().items():
        for iref_scale in IREF_SCALES:
            record = model.calibration_record(corner, benches, parameters, iref_scale)
            failed = judge(record)
            failures += len(failed)
            print(f"{corner:8s} iref {iref_scale:.2f}: searched {record['searched_code']:3d} fine {record['searched_fine']}, "
                  f"best {record['best_code']:3d} fine {record['best_fine']}, {record['cycles']} cycles"
                  + (f": {'; '.join(failed)}" if failed else ""))
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
