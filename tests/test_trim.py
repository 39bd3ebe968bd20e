"""Trim selection tests."""
from pathlib import Path

import pytest

from comdaf import trim

CASES = Path(__file__).parent / "cases"


def sweep(**currents):
    """Readings of every code, far from nominal unless given as c3=4.9 and so on."""
    table = {code: 1.0 + 0.1 * code for code in range(trim.CODES)}
    for name, value in currents.items():
        table[int(name[1:])] = value
    return list(table.items())


def test_nominal_is_five_microamps():
    assert trim.NOMINAL_UA == 5.0


def test_error_figure_known_values():
    assert trim.error_pct(5.25) == pytest.approx(5.0, abs=1e-9)
    assert trim.error_pct(4.75) == pytest.approx(-5.0, abs=1e-9)
    assert trim.error_pct(10.0) == pytest.approx(100.0, abs=1e-9)
    assert trim.error_pct(5.0) == 0.0


def test_known_answer_from_bench_output():
    readings = trim.parse_readings((CASES / "trim_good.txt").read_text())
    assert len(readings) == 16
    code = trim.pick_code(readings)
    assert code == 8
    assert trim.error_pct(trim.check(readings)[code]) == pytest.approx(-1.2, abs=1e-9)


def test_nearer_code_wins_in_both_orders():
    assert trim.pick_code(sweep(c3=4.90, c4=5.15)) == 3
    assert trim.pick_code(sweep(c3=5.15, c4=4.90)) == 4
    assert trim.pick_code(list(reversed(sweep(c3=4.90, c4=5.15)))) == 3
    assert trim.pick_code(list(reversed(sweep(c3=5.15, c4=4.90)))) == 4


def test_current_above_nominal_wins_when_nearer():
    assert trim.pick_code(sweep(c6=4.80, c7=5.05)) == 7
    assert trim.pick_code(sweep(c6=5.05, c7=4.80)) == 6


def test_far_code_never_wins():
    # A sign slip in the error figure would pick the lowest current, a factor of 2 the code near 2.5 uA.
    assert trim.pick_code(sweep(c0=2.5, c9=4.6, c15=9.9)) == 9


def test_tie_goes_to_lower_code():
    assert trim.pick_code(sweep(c10=4.9, c11=5.1)) == 10
    assert trim.pick_code(list(reversed(sweep(c10=4.9, c11=5.1)))) == 10


def test_missing_reading_raises():
    readings = trim.parse_readings((CASES / "trim_missing.txt").read_text())
    with pytest.raises(trim.TrimError, match="codes \\[12\\]"):
        trim.pick_code(readings)
    with pytest.raises(trim.TrimError):
        trim.pick_code(sweep()[1:])
    with pytest.raises(trim.TrimError):
        trim.pick_code([])


def test_garbled_line_raises():
    with pytest.raises(trim.TrimError, match="garbled"):
        trim.parse_readings((CASES / "trim_garbled.txt").read_text())
    with pytest.raises(trim.TrimError):
        trim.parse_readings("i_code4_ua = 4.5 uA\n")


@pytest.mark.parametrize("value", ["nan", "inf", "-4.8", "0", "abc", "", None, "4.8e"])
def test_garbled_value_raises(value):
    readings = sweep()
    readings[5] = (5, value)
    with pytest.raises(trim.TrimError):
        trim.pick_code(readings)


def test_duplicate_reading_raises():
    readings = sweep() + [(8, 5.0)]
    with pytest.raises(trim.TrimError, match="twice"):
        trim.pick_code(readings)


@pytest.mark.parametrize("code", [-1, 16, "3", True])
def test_bad_code_raises(code):
    readings = sweep()[1:] + [(code, 5.0)]
    with pytest.raises(trim.TrimError):
        trim.pick_code(readings)


def table(**codes):
    return trim.table_text({"tt": 8, "ss": 12, "ff": 4} | codes)


def test_table_picks_code_by_skew():
    text = table()
    assert trim.table_code(text, "tt", "0") == 8
    assert trim.table_code(text, "ss", "-1") == 12
    assert trim.table_code(text, "ff", "1") == 4
    assert trim.table_code(table(ss=3, ff=14), "ss", -1) == 3
    assert trim.table_code(table(ss=14, ff=3), "ff", 1) == 3


def test_committed_table_selects_by_skew():
    text = (Path(__file__).resolve().parent.parent / "spice" / "trim_codes.spice").read_text()
    assert trim.RULE in text.splitlines()
    assert "vdd <" not in text and "vdd >" not in text


@pytest.mark.parametrize("process, skew", [("tt", "-1"), ("ss", "1"), ("ss", "0"), ("ff", "-1"),
                                           ("sf", "0"), ("tt", "slow"), ("tt", None)])
def test_table_rejects_a_skew_of_another_process(process, skew):
    with pytest.raises(trim.TrimError):
        trim.table_code(table(), process, skew)


def test_table_with_the_supply_rule_is_stale():
    text = table().replace(trim.RULE, ".param trim_code={vdd < 1.14 ? code_ss : (vdd > 1.26 ? code_ff : code_tt)}")
    with pytest.raises(trim.TrimError, match="skew"):
        trim.table_code(text, "ss", "-1")


def test_table_missing_or_doubled_code_raises():
    text = table()
    with pytest.raises(trim.TrimError, match="no code"):
        trim.table_code(text.replace(".param code_ff=4\n", ""), "ff", "1")
    with pytest.raises(trim.TrimError, match="twice"):
        trim.table_code(text + ".param code_tt=9\n", "tt", "0")
    with pytest.raises(trim.TrimError):
        trim.table_code("", "tt", "0")


@pytest.mark.parametrize("codes", [{"tt": 8, "ss": 12}, {"tt": 8, "ss": 12, "ff": 16},
                                   {"tt": 8, "ss": -1, "ff": 4}, {"tt": "8", "ss": 12, "ff": 4}])
def test_table_writer_rejects_bad_codes(codes):
    with pytest.raises(trim.TrimError):
        trim.table_text(codes)
