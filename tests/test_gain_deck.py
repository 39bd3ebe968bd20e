"""Gain deck figures on an ideal amplifier with real devices at its probes."""
import os
import re
from pathlib import Path

import pytest

from conftest import CASES

MODELS = Path(os.environ.get("PDK_ROOT", "/nokit")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
HEADER = f".lib {MODELS / 'cornerMOSlv.lib'} mos_tt\n.include {CASES / 'gain_standin.spice'}"
# read the model's own Vds and Vdsat of the tails after the deck's last operating point
REPORT = """.control
echo "model_tail1 = $&@n.xota.xmt1.nsg13_lv_pmos[vds] $&@n.xota.xmt1.nsg13_lv_pmos[vdss]"
echo "model_tail2 = $&@n.xota.xmt2.nsg13_lv_nmos[vds] $&@n.xota.xmt2.nsg13_lv_nmos[vdss]"
.endc
.end"""


def gain(run_deck, **params):
    run = run_deck("gain.sp", replace=[(".endc\n.end", ".endc\n" + REPORT)], header=HEADER,
                   params=params, osdi=True)
    assert run.returncode == 0 and not run.errors, run.log[-3000:]
    return run


def model(run, name):
    match = re.search(rf"^{name} = (\S+) (\S+)$", run.log, re.M)
    assert match, f"no {name} line"
    return float(match[1]), float(match[2])


def test_gain_of_each_sign_and_the_worst(run_deck):
    run = gain(run_deck)
    assert run.figure("gain_plus_db") == pytest.approx(80.0, abs=0.01)
    assert run.figure("gain_minus_db") == pytest.approx(70.0, abs=0.01)
    assert run.figure("gain_db") == pytest.approx(70.0, abs=0.01)


def test_worst_gain_in_the_other_order(run_deck):
    run = gain(run_deck, a_plus=3162.2777, a_minus=1e4)
    assert run.figure("gain_plus_db") == pytest.approx(70.0, abs=0.01)
    assert run.figure("gain_minus_db") == pytest.approx(80.0, abs=0.01)
    assert run.figure("gain_db") == pytest.approx(70.0, abs=0.01)


def test_outputs_held_at_the_swing(run_deck):
    run = gain(run_deck)
    # the vcmfb holder leaves (vcmfb - v(ib_cmfb)) / 1000 at this amplifier's unity common-mode gain
    assert run.figure("swing_err_mv") == pytest.approx(0.05 / 1.001, abs=1e-3)
    assert run.figure("output_cm_plus_mv") == pytest.approx(0.05 / 1.001, abs=1e-4)
    assert run.figure("input_diff_plus_uv") == pytest.approx(50.0, rel=1e-3)
    assert run.figure("input_diff_minus_uv") == pytest.approx(-500 / 3.1622777, rel=1e-3)


def test_headroom_known_answer(run_deck):
    run = gain(run_deck)
    for name, vds in (("model_tail1", 0.3), ("model_tail2", 0.25)):
        reported, vdsat = model(run, name)
        assert reported == pytest.approx(vds, abs=1e-6)
        key = name.replace("model_", "headroom_")
        for side in ("plus", "minus"):
            assert run.figure(f"{key}_{side}_mv") == pytest.approx(1000 * (vds - vdsat), abs=0.01)


def test_headroom_follows_the_high_and_low_output(run_deck):
    run = gain(run_deck)
    for side in ("plus", "minus"):
        # the high output leaves its PMOS 0.35 V and the low output its sink 0.35 V
        assert run.figure(f"headroom_pmos_high_{side}_mv") < run.figure(f"headroom_pmos_low_{side}_mv") - 400
        assert run.figure(f"headroom_sink_low_{side}_mv") < run.figure(f"headroom_sink_high_{side}_mv") - 400
    for device in ("pmos_high", "pmos_low", "sink_high", "sink_low"):
        assert run.figure(f"headroom_{device}_plus_mv") == pytest.approx(
            run.figure(f"headroom_{device}_minus_mv"), abs=0.01)


def test_inverting_amplifier_gets_no_gain(run_deck):
    run = gain(run_deck, a_plus=-1e4, a_minus=-1e4)
    assert "gain_db" not in run.figures
    assert "gain_plus_db" not in run.figures and "gain_minus_db" not in run.figures
