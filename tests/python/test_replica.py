"""The benches' copy of the line's stage and buffer stays device for device the line's own, and the line's
replica head is built of the line's own cells."""
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


def devices(path, name):
    text = (ROOT / path).read_text()
    body = re.search(rf"^\.subckt {name}\b.*?^\.ends", text, re.S | re.M)
    assert body, f"{name} not found in {path}"
    return [line.split() for line in body.group(0).splitlines() if line.startswith("x")]


def test_bench_copies_are_the_line_stage():
    assert devices("tb/stage_copy.spice", "copy_stage") == devices("circuit/delay_line.spice", "delay_line_stage")
    assert devices("tb/stage_copy.spice", "copy_buffer") == devices("circuit/delay_line.spice", "delay_line_buffer")


def test_a_changed_size_is_seen():
    line = devices("circuit/delay_line.spice", "delay_line_stage")
    changed = [list(device) for device in line]
    changed[0] = [field + "0" if field.startswith("w=") else field for field in changed[0]]
    assert changed != line


def test_replica_head_uses_the_line_cells():
    line = devices("circuit/delay_line.spice", "delay_line")
    masters = {words[0]: words[-1] for words in line}
    replica = {name: master for name, master in masters.items() if name.startswith("xreplica_")}
    assert replica, "the line holds no replica head"
    for name, master in replica.items():
        twin = "x" + name[len("xreplica_"):]
        assert masters.get(twin) == master, f"{name} is not drawn from the cell of {twin}"
