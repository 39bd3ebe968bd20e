"""Runs a bench deck on stand-in circuits."""
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
ERROR = re.compile(r"^\s*(error|fatal)\b|no such vector|timestep too small", re.I)
CORNER = {"vdd": 1.2, "vcm": 0.6, "vcm_top": 0.3, "skew": 0}


class Run:
    def __init__(self, result):
        self.log = result.stdout + result.stderr
        self.returncode = result.returncode
        self.errors = [line for line in self.log.splitlines() if ERROR.search(line)]
        self.figures = {}
        for line in result.stdout.splitlines():
            match = FIGURE.match(line.strip())
            if match:
                self.figures.setdefault(match[1], []).append(float(match[2]))

    def figure(self, name):
        values = self.figures.get(name)
        assert values, f"no figure {name} in:\n{self.log[-3000:]}"
        assert len(values) == 1, f"{name} printed {len(values)} times"
        return values[0]


@pytest.fixture
def run_deck(tmp_path):
    """Run benches/NAME with some of its lines replaced, at typical corner parameters."""

    def run(name, replace=(), header="", params=None, osdi=False):
        text = (ROOT / "benches" / name).read_text()
        for old, new in replace:
            assert old in text, f"{name} has no line {old!r}"
            text = text.replace(old, new)
        text = text.replace("$ROOT", str(ROOT))
        title, _, body = text.partition("\n")
        body = re.sub(r"(?m)^\.end\s*\Z", "", body.rstrip() + "\n")
        # the last .param wins, as in signoff's runs
        values = CORNER | (params or {})
        lines = [title, header, ".temp 27", body, *(f".param {key}={value}" for key, value in values.items()), ".end"]
        deck = tmp_path / name
        deck.write_text("\n".join(lines))

        # ngspice reads its start-up file from here
        init = ["set num_threads=1", "set ng_nomodcheck"]
        if osdi:
            folder = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
            init += [f"osdi {path}" for path in sorted(folder.glob("*.osdi"))]
        (tmp_path / ".spiceinit").write_text("\n".join(init) + "\n")
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path), ROOT=str(ROOT))
        print(f"running {name} on a stand-in circuit", flush=True)
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, env=environment,
                                capture_output=True, text=True, timeout=600)
        return Run(result)

    return run


def standin_without(tmp_path, case, first, after):
    """Copy of a stand-in netlist from tests/cases without the lines from first up to after."""
    text = (CASES / case).read_text()
    start = text.index(first)
    end = text.index(after, start)
    path = tmp_path / f"without_{case}"
    path.write_text(text[:start] + text[end:])
    return path
