#!/usr/bin/env python3
"""Trim code table writer.

Runs the trim bench at one corner of each process and supply and types out
spice/trim_codes.spice, which every other bench includes.
"""
import re
import subprocess
import sys
from pathlib import Path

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
    lines = TABLE.read_text().splitlines()
    for process, code in codes.items():
        lines = [re.sub(rf"^\.param code_{process}=\d+$", f".param code_{process}={code}", line)
                 for line in lines]
    TABLE.write_text("\n".join(lines) + "\n")
    print(f"trimcodes: wrote {TABLE}: {codes}")


if __name__ == "__main__":
    main()
