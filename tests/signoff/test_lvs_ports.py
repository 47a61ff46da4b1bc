"""The LVS step fails a schematic whose .subckt line does not list the cell's interface in order
(issue 27), and a device W or L just past the kit netgen setup's tolerance; just inside passes.

Damaged schematics are deliberate test bugs written into the scratch folder (schematic_damage.py).
The layout of a cell is extracted once and compared with each schematic copy (lvs.extract_layout
takes the port order from overrowlint/cells.py, not from the schematic, so it serves them all);
the shared case runs the whole `overrowlint lvs` command.
"""
from __future__ import annotations

import json
import subprocess
import sys

import pytest
from conftest import shared_case

from overrowlint import cells as CL
from overrowlint.signoff import lvs
from overrowlint.signoff.common import load_gds

from . import damage
from . import schematic_damage as SD
from .conftest import ROOT, lvs_kit
from .test_signoff import case


def schematic(cell: str):
    return ROOT / "cells" / cell / f"{cell}.spice"


@pytest.fixture(scope="module")
def extracted(library_gds, scratch):
    """cell -> (LVS netlist, parasitic netlist) of the library layout, extracted on first use."""
    done, src = {}, []

    def get(cell):
        if cell not in done:
            if not src:
                src.append(load_gds(library_gds))
            done[cell] = lvs.extract_layout(src[0], cell, schematic(cell), scratch / "lvs_ports",
                                            scratch / "lvs_ports" / "extract")
        return done[cell]
    return get


def run_lvs(extracted, cell, schem, tag, scratch):
    return lvs.lvs_cell(cell, *extracted(cell), schem, scratch / "lvs_ports" / tag)


def named(row) -> str:
    return " ".join(row["port_order"])


# ------------------------------------------------------------------ the shared case, through the command
def test_shared_case_port_swap(library_gds, scratch):
    lvs_kit()
    d = shared_case("c-lvs-port-swap")
    exp = json.loads((d / "expected.json").read_text())["expect"]
    assert set(exp) == {"swap", "w_over", "w_in"}, exp
    cell = "orl12t__saland2_1"
    for name, want in exp.items():
        out = scratch / "c-lvs-port-swap" / name
        r = subprocess.run([sys.executable, "-m", "overrowlint.cli", "lvs", "--gds", str(library_gds),
                            "--schematic-dir", str(d / name), "--workdir", str(out),
                            "--extract-dir", str(out / "extract"), "--json", str(out / "lvs.json"), cell],
                           cwd=ROOT, capture_output=True, text=True)
        assert r.returncode == want["exit"], f"{name}: exit {r.returncode}\n{r.stdout}\n{r.stderr}"
        assert "Traceback" not in r.stderr
        row = json.loads((out / "lvs.json").read_text())["cells"][0]
        lines = [ln for ln in r.stdout.splitlines() if "port order:" in ln]
        for port in want.get("names", []):
            assert any(f" {port} at position" in ln for ln in lines), f"{name}: {port} not named in\n{r.stdout}"
        if name == "swap":          # netgen matches by name; the port order alone fails it
            assert row[lvs.METRIC] and row[lvs.METRIC_PEX] and row[lvs.METRIC_PORTS] is False, row
        elif name == "w_over":      # a property error; the ports are in order
            assert row[lvs.METRIC] is False and row[lvs.METRIC_PORTS] is True, row
        else:
            assert lvs.passed(row) and not lines, row


# ------------------------------------------------------------------ W and L at the tolerance
@pytest.mark.parametrize("name", ["010-saland2-w-at-tolerance", "011-saland2-l-at-tolerance"])
def test_device_size_at_tolerance(name, extracted, scratch):
    lvs_kit()
    dmg, exp = case(name)
    tol = SD.netgen_tolerance(dmg["model"], dmg["property"])
    assert 0 < tol < 1, tol
    assert set(dmg["steps"]) == set(exp["pass"])
    for cell in dmg["cells"]:
        line = next(ln for ln in schematic(cell).read_text().splitlines() if ln.split()[:1] == [dmg["device"]])
        assert dmg["model"] in line.split(), line
        for step, (side, fraction) in dmg["steps"].items():
            nominal = float(next(t for t in line.split() if t.startswith(dmg["property"] + "=")).split("=")[1])
            value = SD.at_tolerance(nominal, tol, side, fraction)
            assert (value > nominal) == (side > 0)
            tag = f"{name}-{cell}-{step}"
            schem, old = SD.device_property(schematic(cell), dmg["device"], dmg["property"], value,
                                            scratch / "damaged" / tag / cell / f"{cell}.spice")
            assert old == nominal
            row = run_lvs(extracted, cell, schem, tag, scratch)
            assert lvs.passed(row) == exp["pass"][step], \
                f"{cell} {dmg['device']} {dmg['property']}={value} ({step}, tolerance {tol}): {row['summary']}"
            if not exp["pass"][step]:
                assert row[exp["failing_metric"]] is False and "Property errors" in row["summary"], row
            assert row[lvs.METRIC_PORTS] is exp["port_order"], row["port_order"]


# ------------------------------------------------------------------ the .subckt line
def test_swapped_ports_planted(extracted, scratch):
    """A copy of every logic cell's schematic, one cell's line with two ports exchanged: that cell
    alone fails, on the port order alone, naming the two ports."""
    lvs_kit()
    dmg, exp = case("012-subckt-ports-swapped")
    bad, ports = dmg["planted"]["cell"], dmg["planted"]["ports"]
    rows = {}
    for cell in CL.LOGIC_CELLS:
        out = scratch / "damaged" / "012-planted" / cell / f"{cell}.spice"
        if cell == bad:
            schem = SD.swap_ports(schematic(cell), cell, *ports, out)
        else:
            out.parent.mkdir(parents=True, exist_ok=True)
            out.write_text(schematic(cell).read_text())
            schem = out
        rows[cell] = run_lvs(extracted, cell, schem, f"012-planted-{cell}", scratch)
    failed = [c for c, r in rows.items() if not lvs.passed(r)]
    assert failed == [bad], {c: r["port_order"] or r["summary"] for c, r in rows.items()}
    r = rows[bad]
    assert r[lvs.METRIC] is exp["netgen_match"] and r[lvs.METRIC_PEX] is exp["netgen_match"], r["summary"]
    assert r[exp["failing_metric"]] is False
    for p in ports:
        assert f" {p} at position" in named(r), r["port_order"]
    assert f"{bad}: port order: schematic" in lvs.format_table({"cells": list(rows.values())})


@pytest.mark.parametrize("name", ["012-subckt-ports-swapped", "013-subckt-port-missing", "014-subckt-port-extra"])
def test_subckt_line_damaged(name, extracted, scratch):
    lvs_kit()
    dmg, exp = case(name)
    if dmg["kind"] == "swap_ports":
        todo = [(c, ps, lambda src, c, out, ps=ps: SD.swap_ports(src, c, *ps, out))
                for c, ps in dmg["swaps"].items() if c != dmg["planted"]["cell"]]
    else:
        fn = {"drop_port": SD.drop_port, "add_port": SD.add_port}[dmg["kind"]]
        todo = [(c, [dmg["port"]], lambda src, c, out: fn(src, c, dmg["port"], out)) for c in dmg["cells"]]
    assert todo
    for cell, ports, make in todo:
        tag = f"{name}-{cell}"
        schem = make(schematic(cell), cell, scratch / "damaged" / tag / cell / f"{cell}.spice")
        row = run_lvs(extracted, cell, schem, tag, scratch)
        assert lvs.passed(row) is exp["pass"], row
        assert row[exp["failing_metric"]] is False, row
        if "netgen_match" in exp:
            assert row[lvs.METRIC] is exp["netgen_match"], row["summary"]
        for p in ports:
            assert p in named(row).replace(",", " ").split(), row["port_order"]
        assert all(s.startswith("port order: schematic") for s in row["port_order"]), row["port_order"]


def test_layout_pin_label_removed(library_gds, scratch):
    """The layout side: a pin label gone from the GDS, so the extracted netlist lacks that port
    (extraction takes the interface's order and cannot supply it)."""
    lvs_kit()
    name = "015-layout-pin-label-removed"
    dmg, exp = case(name)
    layout = load_gds(library_gds)
    for cell in dmg["cells"]:
        damage.remove_labels(layout, cell, dmg["label"])
    gds = damage.write(layout, scratch / "damaged" / f"{name}.gds")
    rep = lvs.check_library(gds, dmg["cells"], scratch / f"lvs_{name}", scratch / f"extract_{name}")
    for r in rep["cells"]:
        assert lvs.passed(r) is exp["pass"], r
        side = [s for s in r["port_order"] if s.startswith(f"port order: {exp['port_order_side']}")]
        assert side and dmg["label"] in side[0].replace(",", " ").split(), r["port_order"]


# ------------------------------------------------------------------ the comparison itself
IFACE = CL.CELLS["orl12t__saland2_1"].ports


def test_port_order_in_order():
    assert lvs.port_order(list(IFACE), IFACE) == []


@pytest.mark.parametrize("a,b", [("A", "AB"), ("OUT", "OUTB"), ("PC", "VGND"), ("A", "VPWR"), ("VNB", "VPB")])
def test_port_order_names_each_swap(a, b):
    ports = [b if p == a else a if p == b else p for p in IFACE]
    probs = lvs.port_order(ports, IFACE)
    assert len(probs) == 1 and probs[0].startswith("port order: schematic .subckt lists"), probs
    i, j = IFACE.index(a) + 1, IFACE.index(b) + 1
    assert f"{b} at position {i}" in probs[0] and f"{a} at position {j}" in probs[0], probs
    others = [p for p in IFACE if p not in (a, b)]
    assert not any(f" {p} at" in probs[0] for p in others), probs


def test_port_order_rotation_names_all_three():
    ports = list(IFACE)
    ports[4:7] = [ports[5], ports[6], ports[4]]       # PC OUT OUTB -> OUT OUTB PC
    probs = lvs.port_order(ports, IFACE)
    assert len(probs) == 1 and all(f" {p} at position" in probs[0] for p in ("PC", "OUT", "OUTB")), probs


def test_port_order_missing_extra_twice_unknown():
    assert "lacks VPWR" in " ".join(lvs.port_order(list(IFACE[:-1]), IFACE))
    assert "lists VDD, not in" in " ".join(lvs.port_order(list(IFACE) + ["VDD"], IFACE))
    assert "lists A more than once" in " ".join(lvs.port_order(["A"] + list(IFACE), IFACE))
    # a missing port shifts the rest: only the missing one is named, not every later port
    probs = lvs.port_order([p for p in IFACE if p != "B"], IFACE)
    assert len(probs) == 1 and "lacks B" in probs[0], probs
    assert lvs.port_order([], IFACE) and "lacks " + ", ".join(IFACE) in lvs.port_order([], IFACE)[0]
    assert lvs.port_order(list(IFACE), None)[0].startswith("port order: no interface"), "unknown cell passes"
