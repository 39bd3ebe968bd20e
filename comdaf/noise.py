"""Hold-phase noise arithmetic."""
import math
import re
from pathlib import Path

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15

FIELDS = ("temp_c", "cs_f", "beta", "out_v2")
LINE = re.compile(r"^([a-z][a-z0-9_]*)\s*=\s*(\S+)$")

# Device groups of the sample-and-hold, matched against ngspice's device paths in order
GROUPS = (
    ("capacitor series resistance", r"^r\..*\.r1$"),
    ("first stage", r"^[a-z]\.xdut\.(xcore\.)?xota\.x(m1|mt1\.|rs|msx)"),
    ("nulling resistors", r"^[a-z]\.xdut\.(xcore\.)?xota\.xrz[a-z]*\."),
    ("second stage", r"^[a-z]\.xdut\.(xcore\.)?xota\.x(m2|mt2\.)"),
    ("DFC block", r"^[a-z]\.xdut\.(xcore\.)?xota\.xm4"),
    ("third stage and CMFB", r"^[a-z]\.xdut\.((xcore\.)?xota\.xm3|(xcore\.)?xcmfb\.)"),
    ("switches", r"^[a-z]\.xdut\.(xring\.(xflip|xinp\.|xinn\.|xtop|xrst\.)|(xcore\.)?xota\.xmr)"),
    ("bias", r"^[a-z]\.xdut\.(xring\.xbias\.|(xcore\.)?xota\.xmb)"),
    ("clock buffers", r"^[a-z]\.xdut\.xring\.xclk\."),
    ("other OTA devices", r"^[a-z]\.xdut\.(xcore\.)?xota\."),
    # extraction renumbers the drawn core's devices, so its stages can't be told apart by name
    ("drawn core, extracted", r"^[a-z]\.xdut\.xcore\.x\d+"),
)
OTHER = "bench and other"
TOTAL = "onoise_total"
RESISTOR_THERMAL = "body thermal noise"


class NoiseError(ValueError):
    pass


def finite(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise NoiseError(f"{name} {value!r} is not a number") from None
    if not math.isfinite(number):
        raise NoiseError(f"{name} {value!r} is not finite")
    return number


def sampled_v2(cs, cp, temp_k):
    """Differential output variance of the charge frozen on both top plates, 2kT(Cs+Cp)/Cs^2."""
    if cs <= 0 or cp < 0 or temp_k <= 0:
        raise NoiseError(f"no sampled noise for Cs {cs}, Cp {cp}, T {temp_k} K")
    return 2 * BOLTZMANN * temp_k * (cs + cp) / cs ** 2


def parasitic(cs, beta):
    """Top-plate parasitic Cp from beta = Cs/(Cs+Cp)."""
    if cs <= 0 or not 0 < beta <= 1:
        raise NoiseError(f"no parasitic for Cs {cs} and beta {beta}")
    return cs * (1 / beta - 1)


def rms_sum(*terms_v2):
    """Root of a sum of uncorrelated variances."""
    if not terms_v2:
        raise NoiseError("no noise terms to add")
    for term in terms_v2:
        if not math.isfinite(term) or term < 0:
            raise NoiseError(f"noise variance {term} is not a finite non-negative number")
    return math.sqrt(sum(terms_v2))


def parse_measurements(text):
    """Return {field: value} from the deck's 'name = number' lines, each field exactly once."""
    measured = {}
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        match = LINE.match(line)
        if not match:
            raise NoiseError(f"garbled line {line!r}")
        name, value = match.groups()
        if name not in FIELDS:
            raise NoiseError(f"unknown field {name!r}")
        if name in measured:
            raise NoiseError(f"{name} is given twice")
        measured[name] = finite(name, value)
    missing = [name for name in FIELDS if name not in measured]
    if missing:
        raise NoiseError(f"no value for {', '.join(missing)}")
    if measured["temp_c"] <= -ZERO_CELSIUS:
        raise NoiseError(f"temperature {measured['temp_c']} C is below absolute zero")
    if measured["cs_f"] <= 0:
        raise NoiseError(f"Cs {measured['cs_f']} F is not positive")
    if not 0 < measured["beta"] <= 1:
        raise NoiseError(f"beta {measured['beta']} is outside 0 to 1")
    if measured["out_v2"] <= 0:
        raise NoiseError(f"output noise {measured['out_v2']} V^2 is not positive")
    return measured


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path} is missing")
    return path.read_text()


def read_measurements(path):
    return parse_measurements(read_text(path))


def figures(measured):
    """Figures in uV rms, fF and plain numbers from the deck's measurements."""
    cs = measured["cs_f"]
    beta = measured["beta"]
    cp = parasitic(cs, beta)
    ktc_v2 = sampled_v2(cs, cp, measured["temp_c"] + ZERO_CELSIUS)
    ota_v2 = measured["out_v2"]
    return {
        "in_uvrms": 1e6 * rms_sum(ota_v2, ktc_v2),
        "ota_uvrms": 1e6 * rms_sum(ota_v2),
        "ktc_uvrms": 1e6 * rms_sum(ktc_v2),
        "beta": beta,
        "cp_ff": 1e15 * cp,
    }


def parse_raw(text):
    """Return [(name, value)] of a one-point ASCII rawfile of squared integrated noise."""
    lines = text.splitlines()
    header = {}
    index = 0
    while index < len(lines) and lines[index] != "Variables:":
        key, colon, value = lines[index].partition(":")
        if colon:
            header[key.strip()] = value.strip()
        index += 1
    if index == len(lines):
        raise NoiseError("rawfile has no variable list")
    plot = header.get("Plotname", "")
    if not plot.startswith("Integrated Noise") or "V^2" not in plot:
        raise NoiseError(f"rawfile plot {plot!r} is not integrated noise in V^2 (set sqrnoise)")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise NoiseError("rawfile header has no variable or point count") from None
    if points != 1:
        raise NoiseError(f"rawfile holds {points} points, not one")

    names = []
    for line in lines[index + 1:index + 1 + count]:
        fields = line.strip("\n").split("\t")
        if len(fields) != 4 or fields[1] != str(len(names)):
            raise NoiseError(f"garbled rawfile variable {line!r}")
        names.append(fields[2])
    end = index + 1 + count
    if len(names) != count or end >= len(lines) or lines[end] != "Values:":
        raise NoiseError("rawfile variable list is cut short")

    tokens = " ".join(lines[end + 1:]).split()
    if len(tokens) != count + 1 or tokens[0] != "0":
        raise NoiseError(f"rawfile holds {max(len(tokens) - 1, 0)} values for {count} variables")
    return [(name, finite(name, value)) for name, value in zip(names, tokens[1:])]


def read_raw(path):
    return parse_raw(read_text(path))


def contributions(variables):
    """Return (total, {device: {source: V^2}}) from the integrated noise variables.

    ngspice names each source DEVICE_SOURCE beside a device entry DEVICE. The device entries of
    OSDI models hold wrong sums, so only the sources are added."""
    prefix = TOTAL + "_"
    total = None
    keys = []
    for name, value in variables:
        if name == TOTAL:
            if total is not None:
                raise NoiseError(f"{TOTAL} is given twice")
            total = value
        elif name.startswith(prefix):
            keys.append((name[len(prefix):], value))
    if total is None:
        raise NoiseError(f"rawfile has no {TOTAL}")
    if total <= 0:
        raise NoiseError(f"{TOTAL} {total} is not positive")

    names = {key for key, _ in keys}
    owners = {key: owner(key, names) for key in names}
    devices = {device for device in owners.values() if device}
    table = {}
    for key, value in keys:
        if key in devices:
            continue
        if value < 0:
            raise NoiseError(f"noise source {key} is negative ({value})")
        device = owners[key] or key
        source = key[len(device) + 1:]
        sources = table.setdefault(device, {})
        sources[source] = sources.get(source, 0.0) + value
    return total, table


def owner(key, names):
    """The longest name that, with an underscore, begins key."""
    for index in range(len(key) - 1, 0, -1):
        if key[index] == "_" and key[:index] in names:
            return key[:index]
    return None


def group_of(device):
    for name, pattern in GROUPS:
        if re.search(pattern, device):
            return name
    return OTHER


def breakdown(variables, tolerance=1e-3):
    """Return (total, {group: V^2}) and check that the groups add up to the total."""
    total, table = contributions(variables)
    groups = {}
    for device, sources in table.items():
        group = group_of(device)
        groups[group] = groups.get(group, 0.0) + sum(sources.values())
    added = sum(groups.values())
    if abs(added - total) > tolerance * total:
        raise NoiseError(f"noise sources add up to {added} V^2, not the total {total} V^2")
    return total, groups


def resistor_thermal_v2(variables):
    """Output variance of the poly resistors' body thermal noise."""
    _, table = contributions(variables)
    return sum(sources.get(RESISTOR_THERMAL, 0.0) for sources in table.values())
