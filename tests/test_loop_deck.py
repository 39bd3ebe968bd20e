"""Loop deck figures on ideal switches and a two-pole amplifier."""
import cmath
import math
import os
from pathlib import Path

import pytest

from conftest import CASES, standin_without

MODELS = Path(os.environ.get("PDK_ROOT", "/nokit")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
HEADER = f".lib {MODELS / 'cornerMOSlv.lib'} mos_tt\n.include {CASES / 'loop_standin.spice'}"
BETA = 1 / 1.25


def loop(run_deck, **params):
    run = run_deck("loop.sp", header=HEADER, params=params, osdi=True)
    assert run.returncode == 0 and not run.errors, run.log[-3000:]
    return run


def margins(gm1=1e-3, r1=10e6, c1=1e-12, gm2=1e-3, g2=1e-3, c2=1e-12, r3=1e3, c3=0.1592e-12):
    """Phase margin, unity-gain frequency and gain margin of beta A(s), from the stand-in's values."""

    def loop_gain(frequency):
        s = 2j * math.pi * frequency
        return BETA * gm1 / (1 / r1 + s * c1) * gm2 / (g2 + s * c2) / (1 + s * r3 * c3)

    def crossing(inside):
        low, high = 1e3, 2e9
        for _ in range(200):
            middle = math.sqrt(low * high)
            low, high = (middle, high) if inside(loop_gain(middle)) else (low, middle)
        return low

    unity = crossing(lambda gain: abs(gain) > 1)
    # the phase of beta A runs from 0 down to -270 degrees, so it is below -180 degrees when the
    # imaginary part turns positive above the first pole
    turn = crossing(lambda gain: gain.imag < 0)
    phase = math.degrees(cmath.phase(loop_gain(unity)))
    return 180 + phase, unity / 1e6, -20 * math.log10(abs(loop_gain(turn)))


def test_margin_after_the_zero_hold(run_deck):
    run = loop(run_deck)
    pm, ugf, gm = margins()
    print(f"expected {pm:.2f} deg at {ugf:.2f} MHz, {gm:.2f} dB")
    assert run.figure("pm_zero_deg") == pytest.approx(pm, abs=0.3)
    assert run.figure("ugf_zero_mhz") == pytest.approx(ugf, rel=0.01)
    assert run.figure("gm_zero_db") == pytest.approx(gm, abs=0.2)


def test_worst_margin_in_both_orders(run_deck):
    for k, worst in ((0.5, "minus"), (-0.5, "plus")):
        run = loop(run_deck, k=k)
        margins = {hold: run.figure(f"pm_{hold}_deg") for hold in ("zero", "plus", "minus")}
        print(f"k {k}: {margins}")
        assert min(margins, key=margins.get) == worst
        assert margins["zero"] - margins[worst] > 3
        assert run.figure("pm_deg") == pytest.approx(margins[worst], abs=1e-6)
        assert run.figure("ugf_mhz") == pytest.approx(
            min(run.figure(f"ugf_{hold}_mhz") for hold in margins), abs=1e-6)
        assert run.figure("cm_pm_deg") == pytest.approx(
            min(run.figure(f"cm_pm_{hold}_deg") for hold in margins), abs=1e-6)


def test_held_operating_point_matches_a_settled_transient(run_deck):
    run = loop(run_deck)
    assert run.figure("op_in_mv") < 0.2
    assert run.figure("op_out_mv") < 0.2
    assert run.figure("op_vs1_mv") < 0.2


def test_held_operating_point_moves_from_an_unsettled_transient(run_deck):
    # ten times the capacitances leave the full-scale holds a few percent short at their end
    run = run_deck("loop.sp", header=HEADER, params={"c1": "10p", "c2": "10p", "c3": "1.592p"}, osdi=True)
    assert run.figure("op_in_mv") > 5
    assert run.figure("op_out_mv") > 5


def test_kick_decays_on_a_fast_common_node(run_deck):
    run = loop(run_deck)
    assert run.figure("kick_peak_zero_mv") > 0.01
    assert run.figure("kick_decay_pct") < 5


def test_kick_on_a_slow_common_node_is_left(run_deck):
    # 1 MOhm on the common node of about 3 pF keeps most of the kick after 600 ns
    run = run_deck("loop.sp", header=HEADER, params={"rcm": "1meg"}, osdi=True)
    assert run.figure("kick_decay_pct") > 50


def test_missing_push_pull_gate_gives_no_operating_point(run_deck, tmp_path):
    standin = standin_without(tmp_path, "loop_standin.spice", "* push-pull gates", "* the probed tail node")
    header = f".lib {MODELS / 'cornerMOSlv.lib'} mos_tt\n.include {standin}"
    run = run_deck("loop.sp", header=header, osdi=True)
    assert "no push-pull gate under any of its names" in run.log
    for name in ("op_in_mv", "op_out_mv", "op_vs1_mv"):
        assert name not in run.figures


def tail_renamed(tmp_path, inner, outer):
    """Loop stand-in with the probed tail under the OTA's node name inner and, when outer is
    given, a core-level source on the extraction's name xota_vs1."""
    text = (CASES / "loop_standin.spice").read_text()
    text = text.replace("vd1 vs1 vss 0.9\nxmt1 vs1 ", f"vd1 {inner} vss 0.9\nxmt1 {inner} ")
    if outer:
        text = text.replace(".ends core", "vtail xota_vs1 vss 0.9\n.ends core")
    path = tmp_path / "loop_standin_tail.spice"
    path.write_text(text)
    return f".lib {MODELS / 'cornerMOSlv.lib'} mos_tt\n.include {path}"


def test_tail_under_the_extraction_name(run_deck, tmp_path):
    run = run_deck("loop.sp", header=tail_renamed(tmp_path, "vs1_inner", True), osdi=True)
    assert run.returncode == 0 and not run.errors, run.log[-3000:]
    assert run.figure("op_vs1_mv") < 0.2


def test_tail_under_neither_name_gives_no_tail_figure(run_deck, tmp_path):
    run = run_deck("loop.sp", header=tail_renamed(tmp_path, "vs1_inner", False), osdi=True)
    assert "not one node of the core, no op_vs1_mv" in run.log
    assert "op_vs1_mv" not in run.figures
    assert run.figure("op_in_mv") < 0.2


def test_transient_that_stops_early_gives_no_figures(run_deck):
    # a transient cut at 500 ns stands in for one that ngspice stopped before the holds ended
    run = run_deck("loop.sp", header=HEADER, osdi=True, replace=[("tran 0.1n 897.8n", "tran 0.1n 500n")])
    assert "before the end of the -FS hold, no figures" in run.log
    for name in ("pm_deg", "ugf_mhz", "gm_db", "cm_pm_deg", "op_in_mv", "op_out_mv", "op_vs1_mv", "kick_decay_pct"):
        assert name not in run.figures
