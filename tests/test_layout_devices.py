"""Device tables of the core layout script against the leaf schematics."""
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "core.tcl"

# cap_cmim per um^2 and per um of edge (the kit's cmim_core model, CJ and CJSW)
AREA_FF = 1.5
EDGE_FF = 0.04


def tcl_table(name):
    """Rows of a Tcl `set NAME { ... }` table as {key: fields}."""
    match = re.search(rf"^set {name} \{{$(.*?)^\}}$", SCRIPT.read_text(), re.M | re.S)
    assert match, f"layout/core.tcl has no table {name}"
    rows = {}
    for line in match.group(1).splitlines():
        entry = re.match(r"\s*(\w+)\s+\{(.*)\}\s*$", line)
        if entry:
            rows[entry.group(1)] = entry.group(2).split()
    assert rows, f"table {name} is empty"
    return rows


def tcl_value(name):
    match = re.search(rf"^set {name} (.+)$", SCRIPT.read_text(), re.M)
    assert match, f"layout/core.tcl does not set {name}"
    return match.group(1).strip("{} ").split()


def schematic(cell):
    """Devices of cells/CELL.cir as {name: (nets, kind, params)}."""
    devices = {}
    for line in (ROOT / "cells" / f"{cell}.cir").read_text().splitlines():
        body = line.partition(";")[0].split()
        if not body or body[0].startswith((".", "*")):
            continue
        params = dict(field.split("=", 1) for field in body if "=" in field)
        plain = [field for field in body[1:] if "=" not in field]
        devices[body[0]] = (plain[:-1], plain[-1], params)
    return devices


def microns(value):
    return float(value.rstrip("u"))


def cmim_ff(side):
    return AREA_FF * side * side + EDGE_FF * 4 * side


def test_every_ota_transistor_is_drawn_as_listed():
    drawn = tcl_table("ota_devices")
    devices = {name: record for name, record in schematic("ota").items()
               if record[1] in ("nmos", "pmos")}
    assert sorted(drawn) == sorted(devices)
    for name, (nets, kind, params) in devices.items():
        fields = drawn[name]
        assert fields[0] == kind, name
        assert float(fields[1]) == pytest.approx(microns(params["w"])), name
        assert float(fields[2]) == pytest.approx(microns(params["l"])), name
        assert int(fields[3]) == int(params["ng"]), name
        assert int(fields[3]) % int(fields[4]) == 0, f"{name}: units of unequal fingers"
        assert fields[5:] == nets, name


def test_every_ota_resistor_is_drawn_as_listed():
    drawn = tcl_table("ota_resistors")
    devices = {name: record for name, record in schematic("ota").items() if record[1] == "rppd"}
    assert sorted(drawn) == sorted(devices)
    for name, (nets, _, params) in devices.items():
        w, l, upper, lower = drawn[name]
        assert float(w) == pytest.approx(microns(params["w"])), name
        assert float(l) == pytest.approx(microns(params["l"])), name
        assert sorted([upper, lower]) == sorted(nets[:2]), name


def test_every_ota_capacitor_is_within_one_percent():
    drawn = tcl_table("ota_capacitors")
    devices = {name: record for name, record in schematic("ota").items() if record[1] == "cmim"}
    assert sorted(drawn) == sorted(devices)
    for name, (nets, _, params) in devices.items():
        side, units, top, bottom = drawn[name]
        assert float(side) <= 30.0, f"{name}: a unit over 30 um"
        listed = AREA_FF * microns(params["w"]) * microns(params["l"]) + \
            EDGE_FF * 2 * (microns(params["w"]) + microns(params["l"]))
        total = int(units) ** 2 * cmim_ff(float(side))
        assert total == pytest.approx(listed, rel=0.01), name
        assert [top, bottom] == nets, f"{name}: plates"


def test_the_cmfb_is_drawn_as_listed():
    devices = schematic("cmfb")
    switch = dict(zip(*[iter(tcl_value("cmfb_nswitch"))] * 2))
    pswitch = dict(zip(*[iter(tcl_value("cmfb_pswitch"))] * 2))
    reference = dict(zip(*[iter(tcl_value("cmfb_reference"))] * 2))
    for name, (nets, kind, params) in devices.items():
        if kind == "cmim":
            side = float(tcl_value("cmfb_sense" if name.startswith("Cc") else "cmfb_refresh")[0])
            assert side == pytest.approx(microns(params["w"])), name
            continue
        if kind not in ("nmos", "pmos"):
            continue
        sizes = reference if name == "Mref" else switch if kind == "nmos" else pswitch
        assert float(sizes["w"]) == pytest.approx(microns(params["w"])), name
        assert float(sizes["l"]) == pytest.approx(microns(params["l"])), name


def test_a_changed_size_is_caught():
    listed = AREA_FF * 44.7 * 44.7 + EDGE_FF * 4 * 44.7
    assert 4 * cmim_ff(22.32) == pytest.approx(listed, rel=0.01)
    assert 4 * cmim_ff(24.07) != pytest.approx(listed, rel=0.01)
    assert 4 * cmim_ff(11.16) != pytest.approx(listed, rel=0.01)
