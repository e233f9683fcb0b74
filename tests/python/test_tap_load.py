"""The benches' tap load carries the devices that a tap of the gate former carries."""
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


def tap_devices(path, *names):
    """Devices with their gate on the tap, as terminals, model and sizes without the instance name."""
    text = (ROOT / path).read_text()
    found = []
    for name in names:
        body = re.search(rf"^\.subckt {name}\b.*?^\.ends", text, re.S | re.M)
        assert body, f"{name} not found in {path}"
        found += [line.split()[1:] for line in body.group(0).splitlines()
                  if line.startswith("x") and line.split()[2] == "tap"]
    return sorted(found)


def test_tap_load_is_the_gate_former_tap():
    gate_former = tap_devices("circuit/gate_former.spice", "gate_former_receiver", "gate_former_detector_input")
    assert len(gate_former) == 4
    assert tap_devices("tb/tap_load.spice", "tap_load") == gate_former


def test_detector_tap_load_is_the_gate_former_receiver():
    receiver = tap_devices("circuit/gate_former.spice", "gate_former_receiver")
    assert len(receiver) == 2
    assert tap_devices("tb/tap_load.spice", "detector_tap_load") == receiver
