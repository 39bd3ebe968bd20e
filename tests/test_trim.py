"""Trim selection tests."""
import subprocess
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


# Codes as measured, unequal in every cell, so that a swapped supply or process shows
MEASURED = {("tt", 1.08): 9, ("tt", 1.2): 8, ("tt", 1.32): 7,
            ("ss", 1.08): 12, ("ss", 1.2): 11, ("ss", 1.32): 10,
            ("ff", 1.08): 6, ("ff", 1.2): 5, ("ff", 1.32): 4}
REVERSED = dict(zip(MEASURED, reversed(MEASURED.values())))


def table(codes=MEASURED):
    return trim.table_text(codes)


def test_table_known_answer():
    text = table()
    assert trim.table_code(text, "tt", "0", "1.2") == 8
    assert trim.table_code(text, "ss", "-1", "1.08") == 12
    assert trim.table_code(text, "ss", "-1", "1.32") == 10
    assert trim.table_code(text, "ff", "1", "1.32") == 4
    assert trim.table_code(text, "ss", -1, 1.2) == 11


@pytest.mark.parametrize("codes", [MEASURED, REVERSED], ids=["measured", "reversed"])
def test_table_picks_code_by_process_and_supply(codes):
    text = table(codes)
    for (process, supply), code in codes.items():
        assert trim.table_code(text, process, str(trim.SKEW[process]), str(supply)) == code


@pytest.mark.parametrize("vdd, supply", [("1.1", 1.08), ("1.1399", 1.08), ("1.14", 1.2), ("1.25", 1.2),
                                         ("1.26", 1.32), ("1.3", 1.32)])
def test_supply_between_table_supplies_takes_the_nearer(vdd, supply):
    for codes in (MEASURED, REVERSED):
        for process in trim.SKEW:
            assert trim.table_code(table(codes), process, trim.SKEW[process], vdd) == codes[process, supply]


def test_deck_rule_agrees_with_table_code(tmp_path):
    codes = dict(zip(trim.KEYS, range(3, 12)))
    text = table(codes)
    (tmp_path / "table.spice").write_text(text)
    cases = [(process, vdd) for process in trim.SKEW for vdd in (1.08, 1.1, 1.14, 1.2, 1.25, 1.26, 1.32)]
    runs = "".join(f"alterparam skew={trim.SKEW[process]}\nalterparam vdd={vdd}\nreset\nop\n"
                   f"let code = @r1[resistance] - 1\necho \"{process} {vdd} = $&code\"\n"
                   for process, vdd in cases)
    deck = (f"* trim rule\n.param skew=0\n.param vdd=1.2\n.include table.spice\n"
            f"v1 a 0 1\nr1 a 0 {{trim_code+1}}\n.control\n{runs}.endc\n.end\n")
    (tmp_path / "rule.sp").write_text(deck)

    # evaluate the rule line in ngspice
    print("running the table's rule line in ngspice", flush=True)
    result = subprocess.run(["ngspice", "-b", "rule.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    found = {}
    for line in result.stdout.splitlines():
        words = line.split()
        if len(words) == 4 and words[0] in trim.SKEW and words[2] == "=":
            found[words[0], float(words[1])] = float(words[3])
    assert result.returncode == 0, result.stdout + result.stderr
    assert sorted(found) == sorted(cases), result.stdout
    for (process, vdd), code in found.items():
        assert code == trim.table_code(text, process, trim.SKEW[process], vdd), (process, vdd)


def test_committed_table_selects_by_skew_and_supply():
    text = (Path(__file__).resolve().parent.parent / "spice" / "trim_codes.spice").read_text()
    assert trim.RULE in text.splitlines()
    assert "tools/trimcodes.py" in text.splitlines()[1]
    for process, supply in trim.KEYS:
        assert 0 <= trim.table_code(text, process, trim.SKEW[process], supply) < trim.CODES


@pytest.mark.parametrize("process, skew", [("tt", "-1"), ("ss", "1"), ("ss", "0"), ("ff", "-1"),
                                           ("sf", "0"), ("tt", "slow"), ("tt", None)])
def test_table_rejects_a_skew_of_another_process(process, skew):
    with pytest.raises(trim.TrimError):
        trim.table_code(table(), process, skew, "1.2")


@pytest.mark.parametrize("vdd", [None, "", "abc", "1.2 V", "nan", "inf", "0", "-1.2"])
def test_table_rejects_a_supply_that_is_not_a_voltage(vdd):
    with pytest.raises(trim.TrimError, match="supply"):
        trim.table_code(table(), "tt", "0", vdd)


@pytest.mark.parametrize("rule", [
    ".param trim_code={vdd < 1.14 ? code_ss : (vdd > 1.26 ? code_ff : code_tt)}",
    ".param trim_code={skew < -0.5 ? code_ss : (skew > 0.5 ? code_ff : code_tt)}"])
def test_table_with_an_older_rule_is_stale(rule):
    text = table().replace(trim.RULE, rule)
    with pytest.raises(trim.TableError, match="skew"):
        trim.table_code(text, "ss", "-1", "1.08")


def test_table_missing_or_doubled_code_raises():
    text = table()
    with pytest.raises(trim.TableError, match="missing"):
        trim.table_code(text.replace(".param code_ff_1v32=4\n", ""), "ff", "1", "1.32")
    with pytest.raises(trim.TableError, match="missing"):
        trim.table_code(text.replace(".param code_ff_1v32=4\n", ""), "tt", "0", "1.2")
    with pytest.raises(trim.TableError, match="twice"):
        trim.table_code(text + ".param code_tt_1v20=9\n", "tt", "0", "1.2")
    with pytest.raises(trim.TrimError):
        trim.table_code("", "tt", "0", "1.2")


@pytest.mark.parametrize("line", [".param code_ss_1v32=1O", ".param code_ss_1v32 = 10", ".param code_ss_1v3=10",
                                  ".param code_ss_1v30=10", ".param code_ss=10", ".param code_sf_1v32=10",
                                  ".param code_ss_1v32=16", ".param code_ss_1v32="])
def test_table_garbled_code_raises(line):
    text = table().replace(".param code_ss_1v32=10", line)
    with pytest.raises(trim.TableError):
        trim.table_code(text, "ss", "-1", "1.32")
    with pytest.raises(trim.TableError):
        trim.table_code(text, "tt", "0", "1.2")


@pytest.mark.parametrize("change", [{("ff", 1.32): None}, {("ss", 1.2): 16}, {("ss", 1.2): -1},
                                    {("tt", 1.2): "8"}, {("tt", 1.2): True}, {("tt", 1.26): 8},
                                    {("tt", "1.2"): 8}, {"tt": 8}, {"typical": 8}])
def test_table_writer_rejects_bad_codes(change):
    codes = MEASURED | change
    codes = {key: code for key, code in codes.items() if code is not None}
    with pytest.raises(trim.TrimError):
        trim.table_text(codes)


def test_table_writer_rejects_a_doubled_code():
    pairs = list(MEASURED.items())
    assert trim.table_text(pairs) == table()
    with pytest.raises(trim.TableError, match="twice"):
        trim.table_text(pairs + [(("ss", 1.32), 10)])
    with pytest.raises(trim.TableError, match="twice"):
        trim.table_text(pairs + [(("ss", 1.32), 12)])


def test_table_writer_rejects_one_code_for_each_process():
    with pytest.raises(trim.TrimError):
        trim.table_text({"tt": 8, "ss": 12, "ff": 4})
