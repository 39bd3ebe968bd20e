#!/usr/bin/env python3
"""Trim code table writer."""
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from comdaf import trim  # noqa: E402

CORNERS = {"tt": "tt", "ss": "ss_hot", "ff": "ff_cold"}
CONFIG = "signoff/comdaf.toml"
TABLE = Path("spice/trim_codes.spice")
OUT = Path("build/trimcodes")
RUNS_AT_ONCE = 4
PRINTING = threading.Lock()

SUPPLY = re.compile(r"^trim: corner \S+, vdd (\d+(?:\.\d+)?) V,", re.M)
PICKED = re.compile(r"^trim: picked code (\d+) at (\S+) uA$", re.M)
FAILED = re.compile(r"^trim: failed: (.*)$", re.M)
STALE = re.compile(r"^trim_codes\.spice\b.*: run tools/trimcodes\.py$")


def say(text):
    with PRINTING:
        print(f"trimcodes: {text}", flush=True)


def picked(process, supply):
    """Run the trim bench for one process at one supply and return (code, current_ua)."""
    name = f"{process}_{trim.supply_name(supply)}"
    out = OUT / name
    command = ["signoff", "sim", CONFIG, "trim", "--corner", CORNERS[process], "--at", f"vdd={supply}",
               "--samples", "0", "-j", "1", "--out", str(out)]
    say(f"{name}: trim bench at {CORNERS[process]}, vdd {supply} V, in {out}")
    result = subprocess.run(command, capture_output=True, text=True)
    if out.is_dir():
        (out / "trimcodes.log").write_text(result.stdout + result.stderr)

    # A run that fails only on the table check has still picked its code, and the table is what
    # this tool rewrites. Any other failure voids the run.
    logs = sorted(out.glob("spec/trim/*/command.log"))
    if not logs:
        raise trim.TrimError(f"{name}: the trim bench left no log in {out}:\n{result.stdout}{result.stderr}")
    found = set()
    stale = False
    for log in logs:
        text = log.read_text()
        supplies = [float(value) for value in SUPPLY.findall(text)]
        picks = PICKED.findall(text)
        failures = FAILED.findall(text)
        if supplies != [supply]:
            raise trim.TrimError(f"{log}: the bench ran at vdd {supplies}, not {supply} V")
        if len(picks) != 1:
            raise trim.TrimError(f"{log}: {len(picks)} picked codes, not one")
        for failure in failures:
            if not STALE.search(failure):
                raise trim.TrimError(f"{log}: {failure}")
            stale = True
        found.add((int(picks[0][0]), trim.current(picks[0][1])))
    if result.returncode != 0 and not stale:
        raise trim.TrimError(f"{name}: signoff exited with {result.returncode}:\n{result.stdout}{result.stderr}")
    if len(found) != 1:
        raise trim.TrimError(f"{name}: the runs disagree: {sorted(found)}")

    code, current = found.pop()
    say(f"{name}: code {code} at {current:.4f} uA ({trim.error_pct(current):+.2f}%)")
    return code, current


def main():
    # run every process at every supply, four at a time
    results = {}
    failures = []
    with ThreadPoolExecutor(max_workers=RUNS_AT_ONCE) as pool:
        runs = {pool.submit(picked, *key): key for key in trim.KEYS}
        for run in as_completed(runs):
            try:
                results[runs[run]] = run.result()
            except trim.TrimError as error:
                failures.append(str(error))
            say(f"{len(results) + len(failures)} of {len(runs)} done, {len(failures)} failed")
    if failures:
        sys.exit("trimcodes: no table written:\n" + "\n".join(failures))

    # write the table
    TABLE.write_text(trim.table_text({key: code for key, (code, _) in results.items()}))
    say(f"wrote {TABLE}")
    for process, supply in trim.KEYS:
        code, current = results[process, supply]
        say(f"{process} at {supply} V: code {code}, {current:.4f} uA ({trim.error_pct(current):+.2f}%)")


if __name__ == "__main__":
    main()
