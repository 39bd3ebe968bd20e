"""Bias trim bench."""
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from comdaf import trim  # noqa: E402

TABLE = Path(__file__).resolve().parent.parent / "spice" / "trim_codes.spice"
TRIM_TEMP = 27
DRIFT_TEMPS = (-40, 85)
SETTLE_PCT = 0.1

CIRCUIT = """\
.param code=8
.param b0={vdd*(floor(code/1)-2*floor(code/2))}
.param b1={vdd*(floor(code/2)-2*floor(code/4))}
.param b2={vdd*(floor(code/4)-2*floor(code/8))}
.param b3={vdd*floor(code/8)}
vdd vdd 0 pwl(0 0 1u {vdd})
xdut vdd 0 t0 t1 t2 t3 it o1 o2 bias
v0 s0 0 pwl(0 0 1u {b0})
v1 s1 0 pwl(0 0 1u {b1})
v2 s2 0 pwl(0 0 1u {b2})
v3 s3 0 pwl(0 0 1u {b3})
r0 s0 t0 50
r1 s1 t1 50
r2 s2 t2 50
r3 s3 t3 50
vit is 0 0.6
rit it is 50
xl1 o1 o1 vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
xl2 o2 o2 vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
"""

# Each code ramps the supply and reads itest at 6 us, and at 5 us to show it has settled.
# Readings get names of their own, so a failed measure can never leave another code's value.
RUN = """\
alterparam code={code}
reset
save i(vit)
tran 10n 6u
meas tran early{code} find i(vit) at=5u
meas tran final{code} find i(vit) at=6u
let final{code}_ua = final{code} * 1e6
let early{code}_ua = early{code} * 1e6
echo "i_code{code}_ua = $&final{code}_ua"
echo "settle_code{code}_ua = $&early{code}_ua"
"""


def say(text):
    print(f"trim: {text}", flush=True)


def deck(name, temp, codes):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    runs = "".join(RUN.format(code=code) for code in codes)
    text = (f"* bias trim {name}\n.include {header}\n.temp {temp}\n.include {netlist}\n"
            f"{CIRCUIT}.control\n{runs}.endc\n.end\n")
    path = Path(os.environ["SIGNOFF_DIR"]) / f"trim_{name}.sp"
    path.write_text(text)
    return path


def simulate(path):
    """Run one deck and return its checked readings as {code: current_ua}."""
    say(f"running {path.name}")
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                            cwd=path.parent)
    log = result.stdout + result.stderr
    path.with_suffix(".log").write_text(log)
    if result.returncode != 0:
        raise trim.TrimError(f"{path.name}: ngspice exited with {result.returncode}")
    errors = [line for line in log.splitlines() if line.lower().startswith("error")]
    if errors:
        raise trim.TrimError(f"{path.name}: {errors[0]}")

    readings = trim.parse_readings(log)
    final = {code: trim.current(value) for code, value in readings}
    early = trim.parse_readings("\n".join(
        line.replace("settle_code", "i_code", 1)
        for line in log.splitlines() if line.startswith("settle_code")))
    early = {code: trim.current(value) for code, value in early}
    for code, value in final.items():
        if code not in early or abs(early[code] - value) > SETTLE_PCT / 100 * value:
            raise trim.TrimError(f"{path.name}: code {code} has not settled by 5 us")
    return readings, final


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    say(f"corner {corner}, vdd {os.environ.get('SIGNOFF_VDD')} V, "
        f"sweep at {TRIM_TEMP} C (corner temperature {os.environ.get('SIGNOFF_TEMP')} C)")

    # sweep every code at the trim temperature
    readings, sweep = simulate(deck("codes", TRIM_TEMP, range(trim.CODES)))
    code = trim.pick_code(readings)
    table = trim.check(readings)
    say(f"picked code {code} at {table[code]:.4f} uA")

    # rerun the picked code at both ends of the range
    drift = {}
    for temp in DRIFT_TEMPS:
        _, reading = simulate(deck(f"code{code}_{temp}C".replace("-", "m"), temp, [code]))
        if set(reading) != {code}:
            raise trim.TrimError(f"the {temp} C run gave no reading of code {code}")
        drift[temp] = reading[code]
        say(f"code {code} at {temp} C: {drift[temp]:.4f} uA")

    # the other benches must use the code picked here
    try:
        committed = trim.table_code(TABLE.read_text(), os.environ["SIGNOFF_PROCESS"],
                                    os.environ["SIGNOFF_SKEW"], os.environ["SIGNOFF_VDD"])
    except trim.TableError as error:
        raise trim.TrimError(f"{TABLE.name}: {error}: run tools/trimcodes.py") from None
    if committed != code:
        raise trim.TrimError(f"{TABLE.name} holds code {committed} for this process at "
                             f"{os.environ['SIGNOFF_VDD']} V, the trim picks {code}: run tools/trimcodes.py")

    # print the figures
    print(f"err_pct = {trim.error_pct(table[code]):.4f}")
    print(f"code = {code}")
    print(f"untrimmed_pct = {trim.error_pct(table[8]):.4f}")
    print(f"drift_pct = {100 * (drift[85] - drift[-40]) / table[code]:.4f}")
    print(f"cold_ua = {drift[-40]:.4f}")
    print(f"hot_ua = {drift[85]:.4f}")
    for number in range(trim.CODES):
        print(f"i_code{number}_ua = {table[number]:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (trim.TrimError, KeyError, OSError) as error:
        print(f"trim: failed: {error}", file=sys.stderr)
        sys.exit(1)
