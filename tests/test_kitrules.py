"""Kit rule script tests."""
import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

TOOL = Path(__file__).parent.parent / "tools" / "kitrules.py"
SPEC = importlib.util.spec_from_file_location("kitrules", TOOL)
kitrules = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(kitrules)

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)


def write(path, shapes, top="top"):
    """Write boxes given in um as {layer: [(left, bottom, right, top), ...]}."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for (layer, datatype), boxes in shapes.items():
        index = layout.layer(layer, datatype)
        for box in boxes:
            cell.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def check(path, capsys, *options):
    status = kitrules.main([str(path), *options])
    out = capsys.readouterr().out
    print(out)
    return status, out


def total(out):
    found = re.findall(r"^kitrules: (\d+) violations$", out, re.M)
    assert len(found) == 1
    return int(found[0])


def tie(left, bottom, right, top):
    """A contacted substrate tie."""
    cx, cy = (left + right) / 2, (bottom + top) / 2
    return {
        ACTIV: [(left, bottom, right, top)],
        PSD: [(left - 0.1, bottom - 0.1, right + 0.1, top + 0.1)],
        CONT: [(cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)],
    }


def merge(*parts):
    shapes = {}
    for part in parts:
        for layer, boxes in part.items():
            shapes.setdefault(layer, []).extend(boxes)
    return shapes


# LU.b

@pytest.mark.parametrize("far_end, fails", [(22.1, True), (21.9, False)])
def test_latchup_strip_end(tmp_path, capsys, far_end, fails):
    # The strip starts beside the tie, so only its far end decides
    shapes = merge(tie(0, 0, 2, 2), {ACTIV: [(3, 0, far_end, 2)]})
    status, out = check(write(tmp_path / "lu.gds", shapes), capsys)
    assert (status == 1) == fails
    assert ("LU.b: N+ area" in out) == fails
    assert total(out) == (1 if fails else 0)
    if fails:
        assert "to (22.100, 2.000) um" in out


@pytest.mark.parametrize("corner, fails", [(15.3, True), (15.0, False)])
def test_latchup_diagonal_is_euclidean(tmp_path, capsys, corner, fails):
    # At 15.3 um the far corner is 20.2 um from the tie's corner, though only 14.3 um away along
    # each axis, which a square grow of the tie would pass
    shapes = merge(tie(0, 0, 1, 1), {ACTIV: [(corner - 0.5, corner - 0.5, corner, corner)]})
    status, out = check(write(tmp_path / "lu.gds", shapes), capsys)
    assert (status == 1) == fails
    assert ("LU.b: N+ area" in out) == fails


def test_latchup_inside_nwell_is_exempt(tmp_path, capsys):
    shapes = merge(tie(0, 0, 2, 2), {ACTIV: [(50, 0, 52, 2)], NWELL: [(49, -1, 53, 3)]})
    status, out = check(write(tmp_path / "lu.gds", shapes), capsys)
    assert status == 0
    assert total(out) == 0


def test_latchup_tie_needs_contact(tmp_path, capsys):
    shapes = {ACTIV: [(0, 0, 2, 2), (3, 0, 5, 2)], PSD: [(-0.1, -0.1, 2.1, 2.1)]}
    status, out = check(write(tmp_path / "lu.gds", shapes), capsys)
    assert status == 1
    assert "0 contacted substrate ties" in out
    assert "LU.b: N+ area (3.000, 0.000) to (5.000, 2.000) um" in out


# Wide-metal spacing

def beside(wide, narrow, gap, side):
    """A wide line from (0, 0) and a narrow line at the given gap on one side, both from the origin."""
    wide_width, wide_length = wide
    narrow_width, narrow_length = narrow
    if side == "right":
        return [(0, 0, wide_width, wide_length),
                (wide_width + gap, 0, wide_width + gap + narrow_width, narrow_length)]
    if side == "left":
        return [(-gap - narrow_width, 0, -gap, narrow_length), (0, 0, wide_width, wide_length)]
    if side == "above":
        return [(0, 0, wide_length, wide_width),
                (0, wide_width + gap, narrow_length, wide_width + gap + narrow_width)]
    return [(0, -gap - narrow_width, narrow_length, -gap), (0, 0, wide_length, wide_width)]


@pytest.mark.parametrize("side", ["right", "left", "above", "below"])
@pytest.mark.parametrize("gap, fails", [(0.21, True), (0.23, False)])
def test_metal1_narrow_beside_wide(tmp_path, capsys, side, gap, fails):
    shapes = {METAL1: beside((0.5, 5), (0.2, 3), gap, side)}
    status, out = check(write(tmp_path / "m1.gds", shapes), capsys)
    assert (status == 1) == fails
    assert total(out) == (1 if fails else 0)
    if fails:
        assert "M1.e: Metal1 space 0.210 um over a run of 3.000 um" in out


def test_metal1_place(tmp_path, capsys):
    shapes = {METAL1: beside((0.5, 5), (0.2, 3), 0.21, "right")}
    status, out = check(write(tmp_path / "m1.gds", shapes), capsys)
    assert "at (0.605, 1.500) um" in out


@pytest.mark.parametrize("width, fails", [(0.31, True), (0.30, False)])
def test_metal1_width_threshold(tmp_path, capsys, width, fails):
    shapes = {METAL1: beside((width, 5), (0.2, 3), 0.2, "right")}
    status, out = check(write(tmp_path / "m1.gds", shapes), capsys)
    assert (status == 1) == fails


@pytest.mark.parametrize("length, fails", [(1.1, True), (0.9, False)])
def test_metal1_run_threshold(tmp_path, capsys, length, fails):
    shapes = {METAL1: beside((0.5, 5), (0.2, length), 0.2, "right")}
    status, out = check(write(tmp_path / "m1.gds", shapes), capsys)
    assert (status == 1) == fails


@pytest.mark.parametrize("layer, line, gap, rule", [
    (METAL1, (0.5, 5), 0.21, "M1.e"),
    (METAL3, (0.5, 5), 0.23, "M3.e"),
    (METAL2, (12, 20), 0.5, "M2.f"),
    (TOPMETAL2, (6, 80), 4.0, "TM2.bR"),
])
def test_two_wide_lines(tmp_path, capsys, layer, line, gap, rule):
    # Two wide lines side by side, where each one's own edge must not shield the other
    shapes = {layer: beside(line, line, gap, "right")}
    status, out = check(write(tmp_path / "wide.gds", shapes), capsys)
    assert status == 1
    assert f"{rule}: " in out
    assert total(out) == 1


def test_metal1_notch_in_one_line(tmp_path, capsys):
    shapes = {METAL1: [(0, 0, 0.5, 5), (0, 0, 1.21, 0.5), (0.71, 0, 1.21, 5)]}
    status, out = check(write(tmp_path / "m1.gds", shapes), capsys)
    assert status == 1
    assert "M1.e: Metal1 space 0.210 um over a run of 4.500 um" in out


def test_metal1_narrow_lines_pass(tmp_path, capsys):
    shapes = {METAL1: beside((0.25, 5), (0.25, 5), 0.19, "right")}
    status, out = check(write(tmp_path / "m1.gds", shapes), capsys)
    assert status == 0


@pytest.mark.parametrize("side", ["right", "left"])
@pytest.mark.parametrize("gap, fails", [(0.23, True), (0.25, False)])
def test_metal3_narrow_beside_wide(tmp_path, capsys, side, gap, fails):
    shapes = {METAL3: beside((0.45, 5), (0.2, 3), gap, side)}
    status, out = check(write(tmp_path / "m3.gds", shapes), capsys)
    assert (status == 1) == fails
    assert ("M3.e: Metal3 space 0.230 um" in out) == fails


def test_metal3_uses_its_own_width(tmp_path, capsys):
    # 0.38 um is wide on Metal1 but not on Metal3
    shapes = {METAL3: beside((0.38, 5), (0.2, 3), 0.23, "right")}
    status, out = check(write(tmp_path / "m3.gds", shapes), capsys)
    assert status == 0


@pytest.mark.parametrize("layer, rule", [(METAL1, "M1.f"), (METAL2, "M2.f")])
@pytest.mark.parametrize("gap, length, fails", [(0.55, 15, True), (0.65, 15, False), (0.55, 9, False)])
def test_wide_tier(tmp_path, capsys, layer, rule, gap, length, fails):
    shapes = {layer: beside((12, 30), (0.2, length), gap, "right")}
    status, out = check(write(tmp_path / "wide.gds", shapes), capsys)
    assert (status == 1) == fails
    assert (f"{rule}: " in out and "space 0.550 um" in out) == fails
    assert total(out) == (1 if fails else 0)


@pytest.mark.parametrize("side", ["right", "left"])
@pytest.mark.parametrize("gap, length, fails", [(4.9, 60, True), (5.1, 60, False), (4.9, 49, False)])
def test_topmetal2(tmp_path, capsys, side, gap, length, fails):
    shapes = {TOPMETAL2: beside((6, 80), (2, length), gap, side)}
    status, out = check(write(tmp_path / "tm2.gds", shapes), capsys)
    assert (status == 1) == fails
    assert ("TM2.bR: TopMetal2 space 4.900 um over a run of 60.000 um" in out) == fails


def test_topmetal2_inside_inductor_is_exempt(tmp_path, capsys):
    shapes = {TOPMETAL2: beside((6, 80), (2, 60), 4.9, "right"), IND: [(-1, -1, 20, 81)]}
    status, out = check(write(tmp_path / "tm2.gds", shapes), capsys)
    assert status == 0


# Inputs that must fail

def test_missing_file(tmp_path, capsys):
    status, out = check(tmp_path / "absent.gds", capsys)
    assert status == 2
    assert "no such file" in out


def test_garbled_file(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    status, out = check(path, capsys)
    assert status == 2
    assert "cannot read" in out


def test_missing_top_cell(tmp_path, capsys):
    path = write(tmp_path / "m1.gds", {METAL1: [(0, 0, 1, 1)]})
    status, out = check(path, capsys, "--top", "core")
    assert status == 2
    assert "has no cell core" in out


def test_empty_layout(tmp_path, capsys):
    status, out = check(write(tmp_path / "empty.gds", {}), capsys)
    assert status == 2
    assert "is empty" in out


def test_no_checked_layers(tmp_path, capsys):
    status, out = check(write(tmp_path / "other.gds", {(235, 4): [(0, 0, 10, 10)]}), capsys)
    assert status == 2


def test_command_exit_status(tmp_path):
    bad = write(tmp_path / "bad.gds", {METAL1: beside((0.5, 5), (0.2, 3), 0.21, "right")}, top="core")
    good = write(tmp_path / "good.gds", {METAL1: beside((0.5, 5), (0.2, 3), 0.23, "right")}, top="core")
    runs = [subprocess.run([sys.executable, str(TOOL), str(path), "--top", "core"],
                           capture_output=True, text=True) for path in (bad, good)]
    assert [run.returncode for run in runs] == [1, 0]
    assert runs[0].stdout.splitlines()[-1] == "kitrules: 1 violations"
    assert runs[1].stdout.splitlines()[-1] == "kitrules: 0 violations"
