#!/usr/bin/env python3
"""Trim code table writer.

Runs the trim bench at one corner of each process and writes spice/trim_codes.spice, which
every other bench includes and which selects its code by the corner's skew.
"""
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from comdaf import trim  # noqa: E402

CORNERS = {"tt": "tt", "ss": "ss_hot", "ff": "ff_cold"}
CONFIG = "signoff/comdaf.toml"
TABLE = Path("spice/trim_codes.spice")


def picked(corner):
    print(f"trimcodes: trim bench at {corner}", flush=True)
    result = subprocess.run(["signoff", "sim", CONFIG, "trim", "--corner", corner],
                            capture_output=True, text=True)
    match = re.search(rf"trim {corner}:.*?\bcode=(\d+)", result.stdout)
    if result.returncode != 0 or not match:
        sys.exit(f"trimcodes: no code from the trim bench at {corner}:\n{result.stdout}{result.stderr}")
    return int(match.group(1))


def main():
    codes = {process: picked(corner) for process, corner in CORNERS.items()}
    TABLE.write_text(trim.table_text(codes))
    print(f"trimcodes: wrote {TABLE}: {codes}")


if __name__ == "__main__":
    main()
