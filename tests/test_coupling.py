"""Coupling reader tests."""
import importlib.util
from pathlib import Path

import pytest

TOOL = Path(__file__).parent.parent / "layout" / "coupling.py"
SPEC = importlib.util.spec_from_file_location("coupling", TOOL)
coupling = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(coupling)

CASES = Path(__file__).parent / "cases"


def run(capsys, *args):
    status = coupling.main([str(arg) for arg in args])
    out = capsys.readouterr().out
    print(out)
    return status, out


def test_values_with_suffixes():
    assert coupling.value("1.5f") == pytest.approx(1.5e-15)
    assert coupling.value("2p") == pytest.approx(2e-12)
    assert coupling.value("3e-15") == pytest.approx(3e-15)
    assert coupling.value("1meg") == pytest.approx(1e6)
    assert coupling.value("4fF") == pytest.approx(4e-15)
    with pytest.raises(ValueError):
        coupling.value("1.2x-15")


def test_known_answer():
    pairs, nets = coupling.read(CASES / "coupling_good.spice")
    femto = coupling.table(pairs)
    assert femto[("inp", "inn")] == pytest.approx(3.0)
    assert femto[("inn", "outp")] == pytest.approx(1.2)
    assert femto[("inp", "outn")] == pytest.approx(0.4)
    assert femto[("inp", "xota_n1a")] == pytest.approx(3.0)
    assert femto[("inn", "xota_n1b")] == pytest.approx(2.9)
    assert femto[("inn", "ib_ota1")] == pytest.approx(0.7)
    assert femto[("outp", "outn")] == pytest.approx(10.0)
    assert femto[("inp", "ib_ota2")] == 0.0
    assert {"xota_n1a", "xota_n1b", "ib_ota2"} <= nets


def test_known_answer_printed(capsys):
    status, out = run(capsys, CASES / "coupling_good.spice")
    assert status == 0
    assert "inn outp         1.200 fF" in out
    assert "largest asymmetry 0.800 fF, inp to outn against inn to outp" in out


def with_values(values):
    table = {pair: 0.0 for pair in coupling.table({})}
    table.update(values)
    return table


def test_worst_asymmetry_in_both_orders():
    pair, twin, difference = coupling.worst_asymmetry(
        with_values({("inp", "outn"): 0.4, ("inn", "outp"): 1.2, ("inp", "xota_n1a"): 2.5}))
    assert difference == pytest.approx(2.5)
    assert {pair, twin} == {("inp", "xota_n1a"), ("inn", "xota_n1b")}

    pair, twin, difference = coupling.worst_asymmetry(
        with_values({("inp", "outn"): 3.2, ("inn", "outp"): 0.2, ("inn", "xota_n1b"): 2.5}))
    assert difference == pytest.approx(3.0)
    assert {pair, twin} == {("inp", "outn"), ("inn", "outp")}

    pair, twin, difference = coupling.worst_asymmetry(
        with_values({("inp", "outn"): 0.2, ("inn", "outp"): 3.2, ("inp", "ib_ota1"): 1.0}))
    assert difference == pytest.approx(3.0)
    assert {pair, twin} == {("inp", "outn"), ("inn", "outp")}


def test_garbled_line_fails(capsys):
    status, out = run(capsys, CASES / "coupling_garbled.spice")
    assert status == 1
    assert "coupling_garbled.spice:6: unreadable capacitance '1.2x-15'" in out


def test_missing_file_fails(capsys, tmp_path):
    status, out = run(capsys, tmp_path / "core.spice")
    assert status == 1
    assert "no such file" in out


def test_missing_net_fails(capsys):
    status, out = run(capsys, CASES / "coupling_no_n1b.spice")
    assert status == 1
    assert "has no net xota_n1b" in out


def test_missing_cell_fails(capsys):
    status, out = run(capsys, CASES / "coupling_good.spice", "--cell", "ota")
    assert status == 1
    assert "no subcircuit ota" in out
