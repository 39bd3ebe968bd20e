"""Loop-break copies of sh in the benches."""
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BREAK_NETS = {"gate_inp": "topn", "gate_inn": "topp", "gate_fb": "vcmfb"}
BREAK_ELEMENTS = ("vbrk", "ibrk", "rhold", "vhold")


def body(text, name):
    match = re.search(rf"^\.subckt {name} (.*?)$(.*?)^\.ends", text, re.M | re.S)
    if not match:
        raise AssertionError(f"no subcircuit {name}")
    lines = [line.split() for line in match.group(2).splitlines()]
    return match.group(1).split(), [line for line in lines if line and not line[0].startswith("*")]


def unbroken(lines):
    kept = [line for line in lines if not line[0].lower().startswith(BREAK_ELEMENTS)]
    return [[BREAK_NETS.get(token, token) for token in line] for line in kept]


def copies():
    return [path for path in sorted((ROOT / "benches").glob("*.sp"))
            if ".subckt sh_break" in path.read_text()]


def test_there_is_a_copy():
    print(f"copies of sh: {[path.name for path in copies()]}")
    assert copies(), "no bench holds a loop-break copy of sh"


@pytest.mark.parametrize("path", copies(), ids=lambda path: path.name)
def test_copy_follows_sh(path):
    ports, lines = body((ROOT / "spice" / "sh.spice").read_text(), "sh")
    copy_ports, copy_lines = body(path.read_text(), "sh_break")
    assert copy_ports == ports
    assert unbroken(copy_lines) == lines


def test_a_changed_line_is_caught():
    _, lines = body((ROOT / "spice" / "sh.spice").read_text(), "sh")
    changed = [list(line) for line in lines]
    changed[0][-1] = "tgate"
    assert unbroken(changed) != lines
