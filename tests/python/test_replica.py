"""Copies of the line's stage and buffer (the detector's replica, the benches' copy) stay device for device its own."""
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


def devices(path, name):
    text = (ROOT / path).read_text()
    body = re.search(rf"^\.subckt {name}\b.*?^\.ends", text, re.S | re.M)
    assert body, f"{name} not found in {path}"
    return [line.split() for line in body.group(0).splitlines() if line.startswith("x")]


def test_replica_stage_is_the_line_stage():
    assert devices("circuit/phase_detector.spice", "phase_detector_stage") == devices("circuit/delay_line.spice", "delay_line_stage")


def test_replica_buffer_is_the_tap_buffer():
    assert devices("circuit/phase_detector.spice", "phase_detector_buffer") == devices("circuit/delay_line.spice", "delay_line_buffer")


def test_a_changed_size_is_seen(tmp_path):
    line = devices("circuit/delay_line.spice", "delay_line_stage")
    changed = [[field.replace("w=3.7u", "w=4u") for field in device] for device in line]
    assert changed != line


def test_bench_copies_are_the_line_stage():
    assert devices("tb/stage_copy.spice", "copy_stage") == devices("circuit/delay_line.spice", "delay_line_stage")
    assert devices("tb/stage_copy.spice", "copy_buffer") == devices("circuit/delay_line.spice", "delay_line_buffer")
