"""Smallsignal deck parameters on a linear stand-in amplifier."""
import os
from pathlib import Path

import pytest

from comdaf import noise
from conftest import CASES, standin_without

MODELS = Path(os.environ.get("PDK_ROOT", "/nokit")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
HEADER = f".lib {MODELS / 'cornerMOSlv.lib'} mos_tt\n.include {CASES / 'smallsignal_standin.spice'}"

# print the reference transistors beside the deck's own figures
LAST_FIGURE = 'echo "op_vs1_mv = $&dev_vs1"'
REFERENCE = LAST_FIGURE + "".join(
    f"\nlet ref_{name} = @n.xreference.xm{kind}.nsg13_lv_{model}[{name[:-1]}]\necho \"ref_{name} = $&ref_{name}\""
    for kind, model in (("p", "pmos"), ("n", "nmos")) for name in (f"gm{kind}", f"sid{kind}", f"sfl{kind}"))


@pytest.fixture
def standin(run_deck, tmp_path):
    run = run_deck("smallsignal.sp", replace=[(LAST_FIGURE, REFERENCE)], header=HEADER, osdi=True)
    assert run.returncode == 0 and not run.errors, run.log[-3000:]
    return run, noise.read_smallsignal(tmp_path / "smallsignal.dat")


def test_node_conductance_and_capacitance(standin):
    _, p = standin
    assert p["go1"] == pytest.approx(50e-6, rel=1e-3, abs=0)
    assert p["go2"] == pytest.approx(180e-6, rel=1e-3, abs=0)
    assert p["go3"] == pytest.approx(90e-6, rel=1e-3, abs=0)
    assert p["go4"] == pytest.approx(60e-6, rel=1e-3, abs=0)
    assert p["c1"] == pytest.approx(0.5e-12, rel=1e-3, abs=0)
    assert p["c2"] == pytest.approx(0.6e-12, rel=1e-3, abs=0)
    assert p["c4"] == pytest.approx(80e-15, rel=1e-3, abs=0)
    # 5.5 pF, the 1 pF next stage, the 0.2 pF sense capacitor and Cs in series with Cp
    assert p["cl"] == pytest.approx(5.5e-12 + 1e-12 + 0.2e-12 + 1e-12 * 0.25e-12 / 1.25e-12, rel=1e-3, abs=0)
    assert p["cm1"] == pytest.approx(3e-12, rel=1e-9, abs=0)
    assert p["cm2"] == pytest.approx(1e-12, rel=1e-9, abs=0)
    assert p["beta"] == pytest.approx(0.8, rel=1e-3, abs=0)


def test_stage_devices(standin):
    # every PMOS alike and every NMOS alike: pair and loads of each stage, the mean of its halves
    run, p = standin
    gmp, gmn = run.figure("ref_gmp"), run.figure("ref_gmn")
    assert gmp != pytest.approx(gmn, rel=0.1, abs=0)
    assert p["gm1"] == pytest.approx(gmp, rel=1e-5, abs=0)
    assert p["gm2"] == pytest.approx(gmn, rel=1e-5, abs=0)
    assert p["gm3"] == pytest.approx(gmp, rel=1e-5, abs=0)
    assert p["gm4"] == pytest.approx(gmp, rel=1e-5, abs=0)
    for kind, reference in (("psd", "sid"), ("flicker", "sfl")):
        pmos, nmos = run.figure(f"ref_{reference}p"), run.figure(f"ref_{reference}n")
        assert p[kind + "1"] == pytest.approx(pmos + nmos, rel=1e-5, abs=0)
        assert p[kind + "2"] == pytest.approx(nmos + 2 * pmos, rel=1e-5, abs=0)
        assert p[kind + "3"] == pytest.approx(pmos + nmos, rel=1e-5, abs=0)
        assert p[kind + "4"] == pytest.approx(pmos + 2 * nmos, rel=1e-5, abs=0)


def test_held_operating_point_matches_a_settled_transient(standin):
    run, _ = standin
    assert run.figure("op_in_mv") < 0.2
    assert run.figure("op_out_mv") < 0.2
    assert run.figure("op_vs1_mv") < 0.2


def test_missing_push_pull_gate_gives_no_operating_point(run_deck, tmp_path):
    standin = standin_without(tmp_path, "smallsignal_standin.spice", "* push-pull gates", "* the probed tail node")
    header = f".lib {MODELS / 'cornerMOSlv.lib'} mos_tt\n.include {standin}"
    run = run_deck("smallsignal.sp", header=header, osdi=True)
    assert "no push-pull gate under any of its names" in run.log
    for name in ("op_in_mv", "op_out_mv", "op_vs1_mv"):
        assert name not in run.figures
