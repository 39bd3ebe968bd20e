"""Bias trim selection."""
import math
import re

NOMINAL_UA = 5.0
CODES = 16

READING = re.compile(r"^i_code(\d+)_ua\s*=\s*(\S+)\s*$")


class TrimError(ValueError):
    pass


def parse_readings(text):
    """Return (code, current_ua) pairs from lines such as 'i_code3_ua = 4.52'."""
    readings = []
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("i_code"):
            continue
        match = READING.match(line)
        if not match:
            raise TrimError(f"garbled reading line {line!r}")
        readings.append((int(match.group(1)), match.group(2)))
    return readings


def current(value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise TrimError(f"reading {value!r} is not a number") from None
    if not math.isfinite(number) or number <= 0:
        raise TrimError(f"reading {value!r} is not a finite positive current")
    return number


def check(readings):
    """Return {code: current_ua} once every code has exactly one good reading."""
    table = {}
    for code, value in readings:
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < CODES:
            raise TrimError(f"code {code!r} is outside 0 to {CODES - 1}")
        if code in table:
            raise TrimError(f"code {code} is read twice")
        table[code] = current(value)
    missing = sorted(set(range(CODES)) - set(table))
    if missing:
        raise TrimError(f"no reading for codes {missing}")
    return table


def error_pct(current_ua):
    return 100.0 * (current_ua - NOMINAL_UA) / NOMINAL_UA


def pick_code(readings):
    """Return the code whose current is nearest NOMINAL_UA, the lower code on a tie."""
    table = check(readings)
    return min(table, key=lambda code: (abs(table[code] - NOMINAL_UA), code))
