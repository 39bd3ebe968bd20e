#!/usr/bin/env python3
# Coupling among the core's sensitive nets

import argparse
import itertools
import re
import sys
from pathlib import Path

NETS = ["inp", "inn", "outp", "outn", "xota_n1a", "xota_n1b", "ib_ota1", "ib_ota2"]

# Each net's twin in the other half. The bias lines serve both halves.
MIRROR = {
    "inp": "inn", "inn": "inp",
    "outp": "outn", "outn": "outp",
    "xota_n1a": "xota_n1b", "xota_n1b": "xota_n1a",
    "ib_ota1": "ib_ota1", "ib_ota2": "ib_ota2",
}

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?f?$", re.I)
ELEMENTS = "cdilmqrvx"


class ReadError(Exception):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(text)
    scale = SCALE[match[2].lower()] if match[2] else 1.0
    return float(match[1]) * scale


def logical_lines(path):
    """Lines with their continuations joined, each with the number of its first line."""
    lines = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line.startswith("+"):
            if not lines:
                raise ReadError(f"{path}:{number}: continuation with nothing to continue")
            lines[-1][1] += " " + line[1:]
        else:
            lines.append([number, line])
    return lines


def read(path, cell="core"):
    """Capacitance in F between each pair of nets of CELL, and the set of its nets."""
    path = Path(path)
    if not path.is_file():
        raise ReadError(f"no such file {path}")

    pairs = {}
    nets = set()
    inside = False
    found = False
    for number, line in logical_lines(path):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        where = f"{path}:{number}"

        # Subcircuit bounds
        if head == ".subckt":
            if len(words) < 2:
                raise ReadError(f"{where}: subcircuit without a name")
            inside = words[1] == cell
            if inside:
                if found:
                    raise ReadError(f"{where}: {cell} is defined twice")
                found = True
                nets.update(words[2:])
            continue
        if head == ".ends":
            inside = False
            continue
        if head.startswith("."):
            continue
        if head[0] not in ELEMENTS:
            raise ReadError(f"{where}: no element: {line.strip()}")
        if not inside:
            continue

        # Elements: the nodes of any, the value of a capacitor
        nodes = [word for word in words[1:] if "=" not in word]
        if head[0] != "c":
            nets.update(nodes[:-1])
            continue
        if len(words) < 4 or any("=" in word for word in words[1:4]) or any("=" not in word for word in words[4:]):
            raise ReadError(f"{where}: not a capacitor of two nodes and a value: {line.strip()}")
        first, second, text = words[1:4]
        try:
            farads = value(text)
        except ValueError:
            raise ReadError(f"{where}: unreadable capacitance {text!r}") from None
        if farads < 0:
            raise ReadError(f"{where}: negative capacitance {text!r}")
        nets.update((first, second))
        if first != second:
            key = frozenset((first, second))
            pairs[key] = pairs.get(key, 0.0) + farads

    if not found:
        raise ReadError(f"{path}: no subcircuit {cell}")
    return pairs, nets


def table(pairs, nets=NETS):
    """Coupling in fF of each pair among NETS, in a fixed order."""
    return {(a, b): pairs.get(frozenset((a, b)), 0.0) * 1e15 for a, b in itertools.combinations(nets, 2)}


def worst_asymmetry(coupling):
    """The pair whose coupling differs most from its mirror pair's, as (pair, mirror, fF)."""
    worst = None
    for (a, b), femto in coupling.items():
        twin = (MIRROR[a], MIRROR[b])
        if {a, b} == set(twin):
            continue
        other = coupling.get(twin, coupling.get(twin[::-1]))
        difference = abs(femto - other)
        if worst is None or difference > worst[2]:
            worst = ((a, b), twin, difference)
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description="coupling among the core's sensitive nets")
    parser.add_argument("netlist", nargs="?", default="build/extracted/core.spice")
    parser.add_argument("--cell", default="core")
    args = parser.parse_args(argv)

    # Read the extracted netlist
    print(f"coupling: reading {args.netlist}", flush=True)
    try:
        pairs, nets = read(args.netlist, args.cell)
    except ReadError as error:
        print(f"coupling: {error}")
        return 1
    missing = [net for net in NETS if net not in nets]
    if missing:
        print(f"coupling: {args.cell} has no net {', '.join(missing)}")
        return 1

    # Print every pair and the worst mirror difference
    coupling = table(pairs)
    for (a, b), femto in coupling.items():
        print(f"{a:>9} {b:<9} {femto:8.3f} fF")
    (a, b), (c, d), difference = worst_asymmetry(coupling)
    print(f"coupling: largest asymmetry {difference:.3f} fF, {a} to {b} against {c} to {d}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
