"""Dual-rail balance of the SAL layouts (issue 8, section 2).

Geometry (no kit): salbuf's devices, contacts and li1 are the exact mirror image of themselves (OUT<->OUTB,
A<->AB); a two-input plan whose crossing lands on an output's own contact is refused (it would short
OUT to OUTB).

Extraction and energy (kit: Magic, ngspice; a missing one FAILS the test with 'nokit: ...'): each SAL
cell generated now from the working tree, extracted as `overrowlint lvs` extracts it for the
characterisation (overrowlint.signoff.extract, Magic with coupling capacitance), then
  - salbuf: OUT and OUTB couple alike to each group of nets, within what the group's energy weight
    allows (below);
  - every SAL cell: the 10 MHz tt sequence bench of the characteriser (overrowlint.char: the same
    deck, step and measurement as `make char`) judged by the characteriser's own gate
    (cmd.energy_checks, ideal-source bench): %NED <= 0.5 and %NSD <= 0.1 (printed sigma of the paper's
    (3)), total energy (PC + VPWR/VPB) and PC-only, in the idle-start and the evaluate-start window
    (issue 8's goal; issue 23: every window); a figure over the goal passes only as OWED, listed in
    UNMET.md with the value measured now (char__tt__<cell>__10MHz__<window>_{ned,nsd}_pct). The chain
    bench is judged by `make check` (build/char/charchecks.txt).
"""
from __future__ import annotations

import klayout.db as kdb
import pytest

from overrowlint import cells as CL
from overrowlint import template as T
from overrowlint.char import bench as B
from overrowlint.char import cmd
from overrowlint.char import run as R
from overrowlint.char import spice
from overrowlint.errors import NoKitError
from overrowlint.gen import library, sal
from overrowlint.signoff.common import kit_file, tool
from overrowlint.signoff.extract import extract_cell, farads, write_cell_gds

BUF = T.cell_name("salbuf", 1)
GOAL_FREQ = cmd.TARGET_FREQ   # %NED <= cmd.TARGET_NED_PCT, %NSD <= cmd.TARGET_NSD_PCT (issue 8)
# salbuf, OUT against OUTB per group of nets, aF. The energy each aF of difference costs (post-layout
# salbuf, 10 MHz tt, measured by adding 10-50 aF to one side of the extracted netlist): the rail's own
# input (A for OUT, AB for OUTB; it falls in the hold phase with the rail high, PC pays C*V^2) 3.7 aJ;
# VPWR/VPB (VPWR takes back in the next cycle what it gave: the total energy's window) up to 1.3 aJ;
# ground, the other input: 0.44 aJ; PC 0.13 aJ. Each limit keeps its group under ~2-4 aJ, < 0.07 % of
# the 5.6 fJ per cycle (the goal allows 0.4 % of spread for %NSD 0.1 with four transitions).
SALBUF_GROUPS_AF = {
    "own input": (("A",), ("AB",), 1.0),
    "other input": (("AB",), ("A",), 5.0),
    "ground": (("VGND", "VNB"), ("VGND", "VNB"), 5.0),
    "VPWR/VPB": (("VPWR", "VPB"), ("VPWR", "VPB"), 2.0),
    "PC": (("PC",), ("PC",), 15.0),
}
SALBUF_TOTAL_PCT = 0.2   # OUT against OUTB, all nets: the sum of the groups' limits over ~1.4 fF


def _front_end(layout: kdb.Layout, cell: kdb.Cell) -> dict[tuple, kdb.Region]:
    lds = (T.L_DIFF, T.L_POLY, T.L_LICON, T.L_LI, T.L_MCON, T.L_NPC, T.L_NWELL, T.L_NSDM, T.L_PSDM)
    return {ld: kdb.Region(cell.begin_shapes_rec(layout.layer(*ld))).merged() for ld in lds}


def test_salbuf_front_end_is_its_own_mirror_image():
    ly = library.build([BUF])
    cell = ly.cell(BUF)
    w = kdb.Region(cell.begin_shapes_rec(ly.layer(*T.L_PRBOUNDARY))).bbox().width()
    flip = kdb.Trans(kdb.Trans.M90, w, 0)      # x -> w - x
    for ld, reg in _front_end(ly, cell).items():
        assert not reg.is_empty(), ld
        assert (reg ^ reg.transformed(flip)).is_empty(), f"salbuf layer {ld} is not mirror symmetric"


def test_sal2_plan_crossing_on_a_contact_is_refused(monkeypatch):
    # contact 11 of the AND plan is OUTB's: a crossing there would join OUT and OUTB
    monkeypatch.setitem(sal.SAL2_TWIST, "and", ("OUT", [(7.5, True), (11, True), (14, False)]))
    with pytest.raises(AssertionError, match="crossing over OUTB's contact"):
        library.build([T.cell_name("saland2", 1)])


# ----------------------------------------------------------------------------- kit: extraction
@pytest.fixture(scope="module")
def extracted(tmp_path_factory) -> dict[str, object]:
    try:
        kit_file(T.MAGICRC)
        tool("magic")
    except NoKitError as exc:
        pytest.fail(str(exc), pytrace=False)
    d = tmp_path_factory.mktemp("sal_balance")
    ly = library.build(list(CL.SAL_CELLS))
    out = {}
    for cell in CL.SAL_CELLS:
        g = write_cell_gds(ly, cell, d / "x" / cell / f"{cell}.gds")
        _, pex = extract_cell(g, cell, R.schematic(cell), d / "extract", d / "x")
        out[cell] = pex
    out["work"] = d
    return out


def _couplings(pex) -> dict[str, dict[str, float]]:
    """net -> {other net: aF} from the C elements of a parasitic netlist."""
    per: dict[str, dict[str, float]] = {}
    for ln in pex.read_text().splitlines():
        if ln.startswith("C"):
            _, a, b, v = ln.split()[:4]
            for x, y in ((a, b), (b, a)):
                per.setdefault(x, {})
                per[x][y] = per[x].get(y, 0.0) + farads(v) * 1e18
    return per


def test_salbuf_outputs_couple_alike(extracted):
    c = _couplings(extracted[BUF])
    out, outb = c["OUT"], c["OUTB"]
    bad = []
    for group, (nets_out, nets_outb, limit) in SALBUF_GROUPS_AF.items():
        a = sum(out.get(n, 0.0) for n in nets_out)
        b = sum(outb.get(n, 0.0) for n in nets_outb)
        if abs(a - b) > limit:
            bad.append(f"{group}: OUT {a:.1f} aF, OUTB {b:.1f} aF (limit {limit} aF)")
    ta, tb = sum(out.values()), sum(outb.values())
    if abs(ta - tb) / ((ta + tb) / 2) * 100 > SALBUF_TOTAL_PCT:
        bad.append(f"total: OUT {ta:.1f} aF, OUTB {tb:.1f} aF (limit {SALBUF_TOTAL_PCT} %)")
    assert not bad, "salbuf OUT/OUTB unbalanced:\n" + "\n".join(bad)


def test_sal_energy_balanced_at_10mhz(extracted):
    try:
        spice.kit_lib()
        spice.ngspice_exe()
    except NoKitError as exc:
        pytest.fail(str(exc), pytrace=False)
    cells = list(CL.SAL_CELLS)
    groups = [g for g in B.groups(cells, [B.E_CORNER], lib=False, chain=False)
              if all(it.meta.get("freq") == GOAL_FREQ for it in g.insts)]
    assert sorted(it.cell for g in groups for it in g.insts) == sorted(cells)
    parts = R.simulate(groups, {c: extracted[c] for c in cells}, extracted["work"] / "sim")
    res = {"corner": B.E_CORNER, "cells": {}}
    for p in parts[B.E_CORNER]:
        for it in p.byk["seq"]:
            res["cells"].setdefault(it.cell, {"energy": {}})["energy"][B.ftag(GOAL_FREQ)] = p.energy(it)
    checks = cmd.energy_checks(res, cells, benches=(("seq", "energy"),))
    assert len(checks) == len(cells) * 8     # 2 windows x (total, PC-only) x (%NED, %NSD) per cell
    bad = [f"{c['status']} {c['name']}: {c['detail'][0]}" for c in checks if not c["ok"]]
    assert not bad, (f"10 MHz tt energy not balanced (goal %NED <= {cmd.TARGET_NED_PCT}, %NSD <= "
                     f"{cmd.TARGET_NSD_PCT}) and not owed in UNMET.md:\n" + "\n".join(bad))
