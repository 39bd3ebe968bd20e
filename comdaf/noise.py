"""Hold-phase noise arithmetic."""
import math
import re
from pathlib import Path

from comdaf import numbers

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
    ("third stage and CMFB", r"^[a-z]\.xdut\.((xcore\.)?xota\.x(m3|mp[ab]\.|mlp)|(xcore\.)?xcmfb\.)"),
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
    return numbers.finite(name, value, NoiseError)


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


def parse_fields(text, fields):
    """Return {field: value} from a deck's 'name = number' lines, each field exactly once."""
    measured = {}
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        match = LINE.match(line)
        if not match:
            raise NoiseError(f"garbled line {line!r}")
        name, value = match.groups()
        if name not in fields:
            raise NoiseError(f"unknown field {name!r}")
        if name in measured:
            raise NoiseError(f"{name} is given twice")
        measured[name] = finite(name, value)
    missing = [name for name in fields if name not in measured]
    if missing:
        raise NoiseError(f"no value for {', '.join(missing)}")
    return measured


def parse_measurements(text):
    """Return the noise deck's measurements, each field exactly once."""
    measured = parse_fields(text, FIELDS)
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


# DFCFC stage noise
# After "A Comprehensive Analysis of the Noise Power of Three-Stage OTAs in Switched-Capacitor
# Circuits" (Alizadeh Arand and Yavari): D(s) from Section II, the stages' noise transfer functions
# and their integration from Section III. Every transfer function is the differential half
# circuit's output voltage per unit noise current at the stage's output node.

# Small-signal parameters that the smallsignal bench writes, in SI units
SMALLSIGNAL_FIELDS = (
    "gm1", "go1", "c1", "psd1", "flicker1",
    "gm2", "go2", "c2", "psd2", "flicker2",
    "gm3", "go3", "cl", "psd3", "flicker3",
    "gm4", "go4", "c4", "psd4", "flicker4",
    "cm1", "cm2", "beta",
)

# the noise bench's .noise sweep
BAND_HZ = (1e3, 10e9)
POINTS_PER_DECADE = 200


def parse_smallsignal(text):
    """Return the smallsignal bench's parameters, each exactly once and of the right sign."""
    p = parse_fields(text, SMALLSIGNAL_FIELDS)
    for name, value in p.items():
        if name.startswith("flicker"):
            if value < 0:
                raise NoiseError(f"{name} {value} is negative")
        elif value <= 0:
            raise NoiseError(f"{name} {value} is not positive")
    if p["beta"] > 1:
        raise NoiseError(f"beta {p['beta']} is above 1")
    return p


def read_smallsignal(path):
    return parse_smallsignal(read_text(path))


def dfc_conductance(p):
    """The conductance that Section II calls gm4, on the second-stage output above go4/Cm2.

    The DFC block gives gm4 + go4 there, and the second stage's own output conductance go2, which
    the paper's high-gain assumption drops, lies beside it."""
    return p["gm4"] + p["go4"] + p["go2"]


def denominator_coefficients(p):
    """a1, a2 and a3 of D(s) = 1 + a1 s + a2 s^2 + a3 s^3 of the DFCFC amplifier (Section II)."""
    gm1, gm2, gm3, gm4 = p["gm1"], p["gm2"], p["gm3"], dfc_conductance(p)
    cm1, c2, cl, beta = p["cm1"], p["c2"], p["cl"], p["beta"]
    a1 = cm1 / (beta * gm1) - cm1 * gm4 / (gm2 * gm3)
    a2 = cl * cm1 * gm4 / (beta * gm1 * gm2 * gm3)
    a3 = cm1 * c2 * cl / (beta * gm1 * gm2 * gm3)
    return a1, a2, a3


def check_stable(p):
    """Refuse parameters whose D(s) has a root in the right half plane (Routh-Hurwitz)."""
    a1, a2, a3 = denominator_coefficients(p)
    if min(a1, a2, a3) <= 0 or a1 * a2 <= a3:
        raise NoiseError(f"D(s) with a1 {a1:.4g}, a2 {a2:.4g}, a3 {a3:.4g} has a root in the right half plane")


def denominator(p, s):
    a1, a2, a3 = denominator_coefficients(p)
    return 1 + a1 * s + a2 * s ** 2 + a3 * s ** 3


def first_stage(p, s):
    """Eq. 6."""
    gm1, gm2, gm3, gm4 = p["gm1"], p["gm2"], p["gm3"], dfc_conductance(p)
    cm1, c2, beta = p["cm1"], p["c2"], p["beta"]
    numerator = 1 - s * cm1 * gm4 / (gm2 * gm3) - s ** 2 * cm1 * c2 / (gm2 * gm3)
    return numerator / (beta * gm1 * denominator(p, s))


def second_stage(p, s):
    """Eq. 10, which eq. 12 approximates where the first-stage gain Av1 = gm1 ro1 is large."""
    ro1 = 1 / p["go1"]
    av1 = p["gm1"] * ro1
    return (1 + ro1 * p["cm1"] * s) / (p["beta"] * av1 * p["gm2"] * denominator(p, s))


def third_stage(p, s):
    """Eq. 16 as printed."""
    return p["cm2"] / (p["beta"] * p["gm2"] * p["gm3"]) * s / denominator(p, s)


def third_stage_section2(p, s):
    """The third stage's transfer function that the DFCFC model of Section II gives.

    A noise current at the output returns through beta, gm1 into Cm1, gm2 into gm4 and C2, and gm3,
    so the model gives Cm1 (gm4 + s C2) s / (beta gm1 gm2 gm3 D(s)) where eq. 16 has
    Cm2 s / (beta gm2 gm3 D(s))."""
    gm1, gm2, gm3, gm4 = p["gm1"], p["gm2"], p["gm3"], dfc_conductance(p)
    return p["cm1"] * (gm4 + s * p["c2"]) * s / (p["beta"] * gm1 * gm2 * gm3 * denominator(p, s))


def dfc_block(p, s):
    """The DFC block's own noise, for which the paper has no term.

    The noise current at the block's output reaches the second-stage output through Cm2, shared
    with the block's output node (go4 and c4), and from there takes the second stage's path."""
    cm2 = p["cm2"]
    return second_stage(p, s) * s * cm2 / (p["go4"] + s * (cm2 + p["c4"]))


def output_v2(ntf, p, white, flicker, band=BAND_HZ):
    """Eq. 7: differential output variance 2 In^2 |H(f)|^2 integrated over the band.

    In^2 is the drain noise of the stage's devices, the white part of eqs. 4, 8 and 14 with each
    device's own gamma, plus their flicker noise, flicker/f since the kit's PSP models have EF = 1."""
    low, high = band
    if not 0 < low < high:
        raise NoiseError(f"no band from {low} Hz to {high} Hz")
    steps = math.ceil(POINTS_PER_DECADE * math.log10(high / low))
    step = math.log(high / low) / steps

    # trapezoids in ln f, where df = f d(ln f)
    total = 0.0
    previous = None
    for index in range(steps + 1):
        frequency = low * math.exp(index * step)
        gain = abs(ntf(p, 2j * math.pi * frequency)) ** 2
        value = (white + flicker / frequency) * gain * frequency
        if previous is not None:
            total += (value + previous) / 2 * step
        previous = value
    return 2 * total


# stage, transfer function, index of its noise and parameters, .noise group
STAGES = (
    ("first stage", first_stage, "1", "first stage"),
    ("second stage", second_stage, "2", "second stage"),
    ("DFC block", dfc_block, "4", "DFC block"),
    ("third stage, eq. 16", third_stage, "3", "third stage and CMFB"),
    ("third stage, Section II model", third_stage_section2, "3", "third stage and CMFB"),
)


def stage_noise(p, band=BAND_HZ):
    """{stage: input-referred V^2} in the closed hold loop.

    The flip-around hold feeds Cs itself back around the OTA, so its signal gain is one and the
    output noise is also the input-referred noise."""
    check_stable(p)
    return {name: output_v2(ntf, p, p["psd" + index], p["flicker" + index], band)
            for name, ntf, index, _ in STAGES}


def comparison(p, groups, band=BAND_HZ):
    """[(stage, model V^2, .noise group, group V^2, ratio of rms)], each stage beside its group."""
    model = stage_noise(p, band)
    rows = []
    for name, _, _, group in STAGES:
        measured = groups.get(group)
        if measured is None:
            raise NoiseError(f".noise has no group {group!r}")
        if not measured > 0:
            raise NoiseError(f".noise group {group!r} holds {measured} V^2")
        rows.append((name, model[name], group, measured, math.sqrt(model[name] / measured)))
    return rows


def dc_gain_db(p):
    """Open-loop DC gain gm1 gm2 gm3 / (go1 go2 go3), the DFC block being open at DC."""
    gain = p["gm1"] * p["gm2"] * p["gm3"] / (p["go1"] * p["go2"] * p["go3"])
    return 20 * math.log10(gain)
