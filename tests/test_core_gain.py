"""Figure block of the core gain bench, run in ngspice on stand-in values."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "core_gain.sp"

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def figure_block():
    text = DECK.read_text()
    match = re.search(r"^\* figures.*?$(.*?)^\.endc", text, re.M | re.S)
    assert match, "the deck has no figure block"
    return match.group(1)


def run(values, tmp_path):
    """Run the figure block with the given variables set and return its figures."""
    lines = ["* figure block check", "r1 1 0 1", ".op", ".control"]
    lines += [f"set {name} = {value}" for name, value in values.items()]
    lines += [figure_block(), ".endc", ".end", ""]
    deck = tmp_path / "figures.sp"
    deck.write_text("\n".join(lines))
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                            cwd=tmp_path, timeout=60)
    output = result.stdout + result.stderr
    print(output)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", output, re.M))
    return figures, output


def stand_in(**changes):
    values = {"gain_plus": 81.0, "gain_minus": 76.5, "vid_plus": 0.05, "vid_minus": -0.06,
              "vod_err_plus": 0.02, "vod_err_minus": 0.03, "vocm_err_plus": 0.4,
              "vocm_err_minus": 0.1}
    values.update(changes)
    return values


def test_gain_is_the_worse_sign(tmp_path):
    figures, _ = run(stand_in(), tmp_path)
    assert float(figures["gain_db"]) == pytest.approx(76.5)
    figures, _ = run(stand_in(gain_plus=76.5, gain_minus=81.0), tmp_path)
    assert float(figures["gain_db"]) == pytest.approx(76.5)


def test_servo_error_is_the_largest(tmp_path):
    figures, _ = run(stand_in(), tmp_path)
    assert float(figures["servo_err_mv"]) == pytest.approx(0.4)
    figures, _ = run(stand_in(vod_err_minus=2.5, vocm_err_plus=0.1), tmp_path)
    assert float(figures["servo_err_mv"]) == pytest.approx(2.5)


def test_a_missing_sign_prints_no_gain(tmp_path):
    values = stand_in()
    del values["gain_minus"]
    figures, output = run(values, tmp_path)
    assert "gain_db" not in figures and "gain_plus_db" not in figures
    assert "a sign has no value" in output
    assert float(figures["servo_err_mv"]) == pytest.approx(0.4)


def test_a_missing_operating_point_prints_no_servo_error(tmp_path):
    values = stand_in()
    del values["vocm_err_plus"]
    figures, output = run(values, tmp_path)
    assert "servo_err_mv" not in figures
    assert float(figures["gain_db"]) == pytest.approx(76.5)
