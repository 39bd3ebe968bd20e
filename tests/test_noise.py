"""Noise arithmetic tests."""
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from comdaf import noise

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent
POST = ROOT / "benches" / "noise_post.py"


def good_text():
    return (CASES / "noise_good.dat").read_text()


def raw_lines():
    return (CASES / "noise_devices_raw.txt").read_text().splitlines()


def run_post(folder, temp=None):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    environment.pop("SIGNOFF_TEMP", None)
    if temp is not None:
        environment["SIGNOFF_TEMP"] = temp
    return subprocess.run([sys.executable, str(POST)], capture_output=True, text=True,
                          cwd=ROOT, env=environment)


def printed_figures(output):
    return {line.split(" = ")[0]: float(line.split(" = ")[1])
            for line in output.splitlines() if " = " in line}


def test_sampled_noise_known_answer():
    # 2kT(Cs+Cp)/Cs^2 at Cs = 1 pF, Cp = 0.15 pF, 300 K
    value = 1e6 * math.sqrt(noise.sampled_v2(1e-12, 0.15e-12, 300.0))
    assert value == pytest.approx(97.60, abs=0.05)


def test_sampled_noise_catches_slips():
    right = noise.sampled_v2(1e-12, 0.15e-12, 300.0)
    # kT in place of 2kT is a factor of 2 in variance, 69 uV
    assert 1e6 * math.sqrt(right / 2) == pytest.approx(69.0, abs=0.1)
    assert 1e6 * math.sqrt(right) > 90
    # swapped Cs and Cp give 651 uV
    swapped = noise.sampled_v2(0.15e-12, 1e-12, 300.0)
    assert 1e6 * math.sqrt(swapped) == pytest.approx(650.8, abs=0.5)
    # 2kT/Cs alone, the plan's first formula, gives 91 uV
    assert 1e6 * math.sqrt(noise.sampled_v2(1e-12, 0.0, 300.0)) == pytest.approx(91.0, abs=0.1)


def test_sampled_noise_scales_with_temperature():
    assert noise.sampled_v2(1e-12, 0.15e-12, 600.0) == pytest.approx(
        2 * noise.sampled_v2(1e-12, 0.15e-12, 300.0), rel=1e-12, abs=0)


@pytest.mark.parametrize("cs, cp, temp_k", [(0, 1e-13, 300), (-1e-12, 1e-13, 300),
                                            (1e-12, -1e-13, 300), (1e-12, 1e-13, 0)])
def test_sampled_noise_rejects_bad_inputs(cs, cp, temp_k):
    with pytest.raises(noise.NoiseError):
        noise.sampled_v2(cs, cp, temp_k)


def test_parasitic_from_beta():
    assert noise.parasitic(1e-12, 1 / 1.15) == pytest.approx(0.15e-12, rel=1e-9, abs=0)
    assert noise.parasitic(1e-12, 0.5) == pytest.approx(1e-12, rel=1e-9, abs=0)
    assert noise.parasitic(1e-12, 1.0) == 0.0


@pytest.mark.parametrize("beta", [0.0, -0.8, 1.2])
def test_parasitic_rejects_beta_outside_range(beta):
    with pytest.raises(noise.NoiseError):
        noise.parasitic(1e-12, beta)


def test_rms_sum_of_two_known_terms():
    assert noise.rms_sum(9e-12, 16e-12) == pytest.approx(5e-6, rel=1e-12, abs=0)
    assert noise.rms_sum(16e-12, 9e-12) == pytest.approx(5e-6, rel=1e-12, abs=0)
    assert noise.rms_sum(4e-12) == pytest.approx(2e-6, rel=1e-12, abs=0)


@pytest.mark.parametrize("terms", [(), (-1e-12,), (1e-12, float("nan")), (float("inf"),)])
def test_rms_sum_rejects_bad_terms(terms):
    with pytest.raises(noise.NoiseError):
        noise.rms_sum(*terms)


def test_figures_from_deck_file():
    measured = noise.read_measurements(CASES / "noise_good.dat")
    assert measured == {"temp_c": 26.85, "cs_f": 1e-12, "beta": 0.869565, "out_v2": 2.56e-8}
    result = noise.figures(measured)
    assert result["ktc_uvrms"] == pytest.approx(97.60, abs=0.05)
    assert result["ota_uvrms"] == pytest.approx(160.0, abs=1e-6)
    assert result["in_uvrms"] == pytest.approx(187.42, abs=0.05)
    assert result["beta"] == 0.869565
    assert result["cp_ff"] == pytest.approx(150.0, abs=0.01)


def test_missing_file_raises(tmp_path):
    with pytest.raises(noise.NoiseError, match="missing"):
        noise.read_measurements(tmp_path / "noise.dat")


def test_garbled_line_raises():
    with pytest.raises(noise.NoiseError, match="garbled"):
        noise.read_measurements(CASES / "noise_garbled.dat")
    with pytest.raises(noise.NoiseError, match="garbled"):
        noise.parse_measurements(good_text() + "out_v2 2.56e-8\n")


def test_incomplete_file_raises():
    with pytest.raises(noise.NoiseError, match="out_v2"):
        noise.read_measurements(CASES / "noise_incomplete.dat")
    with pytest.raises(noise.NoiseError):
        noise.parse_measurements("# noise bench measurements\n")


@pytest.mark.parametrize("line, message", [
    ("beta = 0.8\n", "twice"),
    ("gain = 3\n", "unknown"),
])
def test_extra_line_raises(line, message):
    with pytest.raises(noise.NoiseError, match=message):
        noise.parse_measurements(good_text() + line)


@pytest.mark.parametrize("field, value", [
    ("beta", "nan"), ("beta", "1.5"), ("beta", "0"), ("cs_f", "0"), ("cs_f", "-1E-12"),
    ("out_v2", "0"), ("out_v2", "-2.56E-08"), ("out_v2", "inf"), ("temp_c", "-300"),
    ("temp_c", "27C"),
])
def test_bad_value_raises(field, value):
    text = "\n".join(f"{field} = {value}" if line.startswith(field + " ") else line
                     for line in good_text().splitlines())
    with pytest.raises(noise.NoiseError):
        noise.parse_measurements(text)


def test_breakdown_adds_sources_only():
    variables = noise.read_raw(CASES / "noise_devices_raw.txt")
    total, groups = noise.breakdown(variables)
    assert total == 2.56e-8
    # the device entries (5.6 V^2 and so on) are ignored, the two flicker entries are added
    assert groups["first stage"] == pytest.approx(1.238e-8, rel=1e-9, abs=0)
    assert groups["nulling resistors"] == pytest.approx(2.2e-9, rel=1e-9, abs=0)
    assert groups["second stage"] == pytest.approx(5e-9, rel=1e-9, abs=0)
    assert groups["DFC block"] == pytest.approx(2.5e-9, rel=1e-9, abs=0)
    assert groups["third stage and CMFB"] == pytest.approx(2e-9, rel=1e-9, abs=0)
    assert groups["switches"] == pytest.approx(1.5e-9, rel=1e-9, abs=0)
    assert groups["capacitor series resistance"] == pytest.approx(1e-11, rel=1e-9, abs=0)
    assert groups["bias"] == pytest.approx(2e-12, rel=1e-9, abs=0)
    assert groups[noise.OTHER] == pytest.approx(8e-12, rel=1e-9, abs=0)
    assert noise.resistor_thermal_v2(variables) == pytest.approx(2e-9, rel=1e-9, abs=0)


def test_device_sources():
    _, table = noise.contributions(noise.read_raw(CASES / "noise_devices_raw.txt"))
    first = table["n.xdut.xota.xm1a.nsg13_lv_pmos"]
    assert first == pytest.approx({"flicker": 1e-9, "idid": 4.19e-9, "igig": 1e-9})
    assert table["rvcm"] == pytest.approx({"thermal": 8e-12, "1overf": 0.0})
    assert "n.xdut.xota.xrza.nr1" in table and "rtemp" in table


@pytest.mark.parametrize("device, group", [
    ("n.xdut.xota.xmt1.nsg13_lv_pmos", "first stage"),
    ("n.xdut.xota.xm1lb.nsg13_lv_nmos", "first stage"),
    ("n.xdut.xota.xm1sb.nsg13_lv_nmos", "first stage"),
    ("n.xdut.xota.xrsx.nr1", "first stage"),
    ("n.xdut.xota.xrzb.nr1", "nulling resistors"),
    ("n.xdut.xota.xmt2.nsg13_lv_nmos", "second stage"),
    ("n.xdut.xota.xm2xb.nsg13_lv_pmos", "second stage"),
    ("n.xdut.xota.xm4db.nsg13_lv_nmos", "DFC block"),
    ("n.xdut.xota.xm3sa.nsg13_lv_nmos", "third stage and CMFB"),
    ("n.xdut.xcmfb.xm5n.nsg13_lv_nmos", "third stage and CMFB"),
    ("n.xdut.xota.xmpa.nsg13_lv_nmos", "third stage and CMFB"),
    ("n.xdut.xcore.xota.xmlpb.nsg13_lv_nmos", "third stage and CMFB"),
    ("n.xdut.xota.xmrppa.nsg13_lv_pmos", "switches"),
    ("n.xdut.xring.xflipn3.xmp.nsg13_lv_pmos", "switches"),
    ("n.xdut.xring.xtopp.xmn.nsg13_lv_nmos", "switches"),
    ("n.xdut.xota.xmr2p.nsg13_lv_pmos", "switches"),
    ("n.xdut.xota.xmbn1.nsg13_lv_nmos", "bias"),
    ("n.xdut.xring.xbias.xru3h.nr1", "bias"),
    ("n.xdut.xring.xclk.xmdrivep2n.nsg13_lv_nmos", "clock buffers"),
    ("r.xdut.xota.xcm1a.r1", "capacitor series resistance"),
    ("r.xlp.r1", "capacitor series resistance"),
    ("n.xdut.xota.xmspare.nsg13_lv_nmos", "other OTA devices"),
    ("n.xdut.xcore.xota.xmsx.nsg13_lv_nmos", "first stage"),
    ("n.xdut.xcore.xota.xm3ra.nsg13_lv_pmos", "third stage and CMFB"),
    ("n.xdut.xcore.xcmfb.xmref.nsg13_lv_nmos", "third stage and CMFB"),
    ("n.xdut.xcore.x117.nsg13_lv_nmos", "drawn core, extracted"),
    ("n.xdut.xcore.x8.nr1", "drawn core, extracted"),
    ("rinp", noise.OTHER),
])
def test_device_groups(device, group):
    assert noise.group_of(device) == group


def test_breakdown_that_misses_the_total_raises():
    lines = [line.replace("2.560000000000000e-08", "5.120000000000000e-08") for line in raw_lines()]
    with pytest.raises(noise.NoiseError, match="add up"):
        noise.breakdown(noise.parse_raw("\n".join(lines)))


def test_cut_rawfile_raises():
    with pytest.raises(noise.NoiseError, match="values"):
        noise.read_raw(CASES / "noise_devices_cut_raw.txt")


def test_missing_rawfile_raises(tmp_path):
    with pytest.raises(noise.NoiseError, match="missing"):
        noise.read_raw(tmp_path / "noise_devices.raw")


@pytest.mark.parametrize("old, new", [
    ("Plotname: Integrated Noise - V^2 or A^2", "Plotname: Integrated Noise"),
    ("Plotname: Integrated Noise - V^2 or A^2", "Plotname: Noise Spectral Density Curves - (V^2 or A^2)/Hz"),
    ("No. Points: 1", "No. Points: 141"),
    ("No. Variables: 38", "No. Variables: 39"),
    ("\t3\tonoise_total\tvoltage^2", "\t3\tonoise_total voltage^2"),
    ("\t2.560000000000000e-08", "\tnan"),
    ("\t2.000000000000000e-09", "\t-2.000000000000000e-09"),
])
def test_garbled_rawfile_raises(old, new):
    lines = raw_lines()
    assert old in lines
    lines[lines.index(old)] = new
    with pytest.raises(noise.NoiseError):
        noise.breakdown(noise.parse_raw("\n".join(lines)))


def test_rawfile_without_total_raises():
    lines = [line.replace("\tonoise_total\t", "\tonoise_sum\t") for line in raw_lines()]
    with pytest.raises(noise.NoiseError, match="onoise_total"):
        noise.breakdown(noise.parse_raw("\n".join(lines)))


def copy_cases(folder, measurements="noise_good.dat", devices="noise_devices_raw.txt"):
    if measurements:
        shutil.copy(CASES / measurements, folder / "noise.dat")
    if devices:
        shutil.copy(CASES / devices, folder / "noise_devices.raw")


def test_post_prints_figures(tmp_path):
    copy_cases(tmp_path)
    result = run_post(tmp_path, temp="26.85")
    assert result.returncode == 0, result.stdout + result.stderr
    figures = printed_figures(result.stdout)
    assert set(figures) == {"in_uvrms", "ota_uvrms", "ktc_uvrms", "beta", "cp_ff"}
    assert figures["in_uvrms"] == pytest.approx(187.42, abs=0.05)
    assert figures["ktc_uvrms"] == pytest.approx(97.60, abs=0.05)
    assert figures["cp_ff"] == pytest.approx(150.0, abs=0.01)
    assert "first stage" in result.stdout


@pytest.mark.parametrize("measurements, devices, temp", [
    (None, "noise_devices_raw.txt", "26.85"),
    ("noise_garbled.dat", "noise_devices_raw.txt", "26.85"),
    ("noise_incomplete.dat", "noise_devices_raw.txt", "26.85"),
    ("noise_good.dat", None, "26.85"),
    ("noise_good.dat", "noise_devices_cut_raw.txt", "26.85"),
    ("noise_good.dat", "noise_devices_raw.txt", "85"),
])
def test_post_fails_without_figures(tmp_path, measurements, devices, temp):
    copy_cases(tmp_path, measurements, devices)
    result = run_post(tmp_path, temp=temp)
    assert result.returncode != 0
    assert printed_figures(result.stdout) == {}


def test_post_fails_when_rawfile_disagrees(tmp_path):
    copy_cases(tmp_path)
    text = (tmp_path / "noise.dat").read_text().replace("2.56E-08", "2.6E-08")
    (tmp_path / "noise.dat").write_text(text)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert printed_figures(result.stdout) == {}


def test_post_fails_without_folder():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(POST)], capture_output=True, text=True,
                            cwd=ROOT, env=environment)
    assert result.returncode != 0
    assert printed_figures(result.stdout) == {}
