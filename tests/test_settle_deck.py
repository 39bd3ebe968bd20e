"""Settle deck figures on a stand-in for sh with known waveforms."""
import pytest

from conftest import CASES, ROOT

STANDIN = (".include $ROOT/spice/sh.spice", f".include {CASES / 'settle_standin.spice'}")


def settle(run_deck, **params):
    run = run_deck("settle.sp", replace=[STANDIN], params=params)
    assert run.returncode == 0 and not run.errors, run.log[-3000:]
    return run


def test_known_figures(run_deck):
    run = settle(run_deck)
    expected = {
        "err_pct": 0.03, "err_minus_pct": -0.03, "err_plus_pct": 0.01, "offset_mv": 0.02,
        "memory_pct": 0.004, "preroll_diff_pct": 0.001, "preroll_cm_mv": 0.5, "vocm_err_mv": 8.0,
        "idd_ma": 1.0, "bias_dev_pct": 2.0, "n1_diff_mv": 10.0, "n2_diff_mv": -20.0,
    }
    for name, value in expected.items():
        assert run.figure(name) == pytest.approx(value, rel=1e-3, abs=1e-7), name


def test_extremes_only_in_the_measured_holds(run_deck):
    run = settle(run_deck)
    expected = {"n1_min_v": 0.2, "n1_max_v": 0.9, "n2_min_v": 0.4, "n2_max_v": 1.15,
                "nd_min_v": -0.1, "nd_max_v": 0.7, "top_min_v": 0.05,
                "slope_p_v_us": 20.0, "slope_n_v_us": 5.0}
    for name, value in expected.items():
        assert run.figure(name) == pytest.approx(value, rel=1e-3), name


def test_worst_error_in_both_orders(run_deck):
    run = settle(run_deck, d_minus="{-0.5+20u-100u}", d_plus="{0.5+20u+300u}")
    assert run.figure("err_pct") == pytest.approx(0.03, rel=1e-3)
    assert run.figure("err_plus_pct") == pytest.approx(0.03, rel=1e-3)
    assert run.figure("err_minus_pct") == pytest.approx(-0.01, rel=1e-3)


def test_worst_common_mode_in_another_hold(run_deck):
    run = settle(run_deck, cm_minus=0.588, cm_after=0.6)
    assert run.figure("vocm_err_mv") == pytest.approx(12.0, rel=1e-3)
    run = settle(run_deck, cm_zero1=0.58, cm_zero2=0.5805, cm_after=0.6)
    assert run.figure("vocm_err_mv") == pytest.approx(20.0, rel=1e-3)


def test_memory_and_preroll_keep_their_size_when_negative(run_deck):
    run = settle(run_deck, d_after="-20u", d_zero1="30u", cm_zero1=0.6025)
    assert run.figure("memory_pct") == pytest.approx(0.004, rel=1e-3)
    assert run.figure("preroll_diff_pct") == pytest.approx(0.001, rel=1e-3)
    assert run.figure("preroll_cm_mv") == pytest.approx(1.0, rel=1e-3)


def test_missing_probe_fails(run_deck, tmp_path):
    probes = (ROOT / "benches" / "core_probes.inc").read_text()
    gone = tmp_path / "probes_gone.inc"
    gone.write_text(probes.replace("xota.nda", "xota.nd_gone").replace("xota_nda", "xota_nd_gone"))
    run = run_deck("settle.sp", replace=[STANDIN, (".include $ROOT/benches/core_probes.inc", f".include {gone}")])
    assert any("a DFC output is under neither of its names" in line for line in run.log.splitlines())
    assert "nd_min_v" not in run.figures and "nd_max_v" not in run.figures
    assert run.figure("n1_min_v") == pytest.approx(0.2, rel=1e-3)
    assert run.figure("err_pct") == pytest.approx(0.03, rel=1e-3)

def test_probes_under_the_schematic_names(run_deck, tmp_path):
    standin = (CASES / "settle_standin.spice").read_text().replace("xota_n", "xota.n")
    dotted = tmp_path / "settle_standin_schematic.spice"
    dotted.write_text(standin)
    run = run_deck("settle.sp", replace=[(STANDIN[0], f".include {dotted}")])
    assert run.returncode == 0 and not run.errors, run.log[-3000:]
    for name, value in {"n1_min_v": 0.2, "n2_max_v": 1.15, "nd_min_v": -0.1, "n1_diff_mv": 10.0}.items():
        assert run.figure(name) == pytest.approx(value, rel=1e-3), name
