"""Sign-off on the orl12t library: DRC clean, LVS match; damaged copies must be caught."""
from __future__ import annotations

import json
import subprocess
import sys
from pathlib import Path

import pytest

from overrowlint import template as T
from overrowlint.errors import NoKitError
from overrowlint.signoff import drc, extract, lvs
from overrowlint.signoff.common import TAP_CELL, load_gds, outline

from . import damage
from .conftest import CASES, ROOT, drc_kit, lvs_kit


def case(name: str) -> tuple[dict, dict]:
    d = CASES / name
    return json.loads((d / "damage.json").read_text()), json.loads((d / "expect.json").read_text())


# ------------------------------------------------------------------ the library is clean
def test_drc_library_clean(library_gds, library_cells, logic_cells, scratch):
    drc_kit()
    rep = drc.check_library(library_gds, library_cells, scratch / "drc", logic=logic_cells)
    bad = [f"{f['engine']} {f['rule']} {f['cell']} {f.get('in_cell') or f['box']}" for f in rep["findings"]]
    assert drc.total_errors(rep) == 0, "DRC errors:\n" + "\n".join(bad)
    for row in rep["cells"]:
        assert row["drc__magic__errors"] == 0 and row["drc__klayout__errors"] == 0
        assert ("pairs" in row["arrangements"]) == (row["cell"] in logic_cells)
        assert row["png"] == []
    assert not list((scratch / "drc").glob("png/*.png"))    # no picture of a clean cell


def test_lvs_library_match(library_gds, library_cells, scratch):
    lvs_kit()
    rep = lvs.check_library(library_gds, library_cells, scratch / "lvs", scratch / "extract")
    bad = [f"{r['cell']}: {r['summary']} / pex: {r['pex_summary']} / {r['port_order']}" for r in rep["cells"]
           if not lvs.passed(r)]
    assert not bad, "LVS failures:\n" + "\n".join(bad)
    _pex_capacitance_is_physical(scratch / "extract", rep, load_gds(library_gds))


def _pex_capacitance_is_physical(extract_dir, rep, layout):
    """The parasitic netlist carries capacitance, and of a size the cell's area allows: no net over
    extract.PEX_FF_PER_UM2 (0.2 fF) per um^2 of the cell outline (the bound and its reason are there;
    tests/limits holds the cases just past it). An extraction without capacitance writes none.
    """
    for row in rep["cells"]:
        pex = extract_dir / f"{row['cell']}_pex.spice"
        lines = pex.read_text().splitlines()
        if not any(ln.startswith("X") for ln in lines):   # device-free cells (tap, fill)
            continue
        assert any(ln.startswith("C") for ln in lines), f"{pex} holds no capacitance"
        area = outline(layout, layout.cell(row["cell"])).to_dtype(layout.dbu).area()
        big = extract.pex_nets_over_bound(lines, area)
        assert not big, f"{pex}: implausible net capacitance (fF, bound " \
                        f"{extract.PEX_FF_PER_UM2 * area:.2f} fF for {area:.2f} um^2): {big}"


# ------------------------------------------------------------------ damaged copies are caught
def test_drc_catches_li1_spacing(library_gds, logic_cells, scratch):
    drc_kit()
    dmg, exp = case("001-li1-spacing")
    layout = load_gds(library_gds)
    rule = {"li1": T.LI_SPACE, "met1": T.M1_SPACE}[dmg["layer"]]
    ld = {"li1": T.L_LI, "met1": T.L_MET1}[dmg["layer"]]
    for cell in logic_cells:
        damage.move_toward_neighbour(layout, cell, ld, rule, dmg["gap_below_rule_um"])
    gds = damage.write(layout, scratch / "damaged" / "li1_spacing.gds")
    rep = drc.check_library(gds, logic_cells, scratch / "drc_li1", logic=logic_cells)
    assert (drc.total_errors(rep) == 0) == exp["pass"]
    for row in rep["cells"]:
        assert exp["rules"]["magic"] in row["magic_by_rule"], row["magic_by_rule"]
        assert exp["rules"]["klayout"] in row["klayout_by_rule"], row["klayout_by_rule"]
        # a picture of each arrangement with markers, beside the report
        assert row["png"] and {Path(p).name for p in row["png"]} <= \
            {f"{row['cell']}__{a}.png" for a in row["arrangements"]}
        for p in row["png"]:
            assert Path(p).parent == scratch / "drc_li1" / "png"
            assert Path(p).read_bytes()[:8] == b"\x89PNG\r\n\x1a\n" and Path(p).stat().st_size > 10000
    assert "png " + rep["cells"][0]["png"][0] in drc.format_table(rep)


def test_drc_pairs_catch_right_edge(library_gds, logic_cells, scratch):
    """A shape a rule-distance from the right edge is clean between taps; only a neighbour
    (here its own mirror image) shows it: the pairs array must, the tapped arrangement must not."""
    drc_kit()
    dmg, exp = case("007-right-edge-li1")
    layout = load_gds(library_gds)
    rule = {"li1": T.LI_SPACE, "met1": T.M1_SPACE}[dmg["layer"]]
    ld = {"li1": T.L_LI, "met1": T.L_MET1}[dmg["layer"]]
    done = {c: damage.stretch_to_right_edge(layout, c, ld, rule, dmg["gap_below_rule_um"])
            for c in logic_cells}
    gds = damage.write(layout, scratch / "damaged" / "right_edge.gds")
    rep = drc.check_library(gds, logic_cells, scratch / "drc_edge", logic=logic_cells)
    assert (drc.total_errors(rep) == 0) == exp["pass"]
    for row in rep["cells"]:
        cell = row["cell"]
        for a in exp["clean_arrangements"]:
            assert row["by_arrangement"][a] == {"magic": 0, "klayout": 0}, (cell, row["by_arrangement"])
        for a in exp["failing_arrangements"]:
            for eng, rule_id in exp["rules"].items():
                right = layout.cell(cell).dbbox_per_layer(layout.find_layer(*T.L_PRBOUNDARY)).right
                hits = [f for f in rep["findings"] if f["cell"] == cell and f["engine"] == eng
                        and f["arrangement"] == a and f["rule"] == rule_id and f.get("in_cell")
                        and f["in_cell"].get("cell") == cell
                        and abs(f["in_cell"]["x"] - right) <= rule]
                assert hits, f"{cell}: {eng} shows no {rule_id} at the right edge in {a} " \
                             f"({done[cell]}; {row[eng + '_by_rule']})"


def _lvs_damaged(name, fn, library_gds, logic_cells, scratch):
    dmg, exp = case(name)
    layout = load_gds(library_gds)
    for cell in logic_cells:
        fn(layout, cell, dmg)
    gds = damage.write(layout, scratch / "damaged" / f"{name}.gds")
    rep = lvs.check_library(gds, logic_cells, scratch / f"lvs_{name}", scratch / f"extract_{name}")
    for r in rep["cells"]:
        assert r[lvs.METRIC] == exp["pass"], f"{r['cell']}: {r['summary']}"
    return rep


def test_lvs_catches_removed_contact(library_gds, logic_cells, scratch):
    lvs_kit()
    _lvs_damaged("002-poly-contact-removed",
                 lambda lay, c, d: damage.remove_only_poly_contact(lay, c), library_gds, logic_cells, scratch)


def test_lvs_catches_swapped_inputs(library_gds, logic_cells, scratch):
    lvs_kit()
    dmg, _ = case("003-a-ab-swapped")
    layout = load_gds(library_gds)

    def labels(c):
        return {s.text_string for li in layout.layer_indexes()
                for s in layout.cell(c).shapes(li).each() if s.is_text()}
    cells = [c for c in logic_cells if set(dmg["labels"]) <= labels(c)]
    assert cells, f"no logic cell with both {dmg['labels']} pins"
    _lvs_damaged("003-a-ab-swapped", lambda lay, c, d: damage.swap_labels(lay, c, *d["labels"]),
                 library_gds, cells, scratch)


def _named_cells(dmg: dict, library_cells: list[str]) -> list[str]:
    missing = [c for c in dmg["cells"] if c not in library_cells]
    assert not missing, f"{', '.join(missing)} not among the top cells of the library GDS"
    return dmg["cells"]


def test_lvs_catches_swapped_inputs_and2(library_gds, library_cells, scratch):
    lvs_kit()
    dmg, _ = case("008-saland2-a-ab-swapped")
    cells = _named_cells(dmg, library_cells)
    rep = _lvs_damaged("008-saland2-a-ab-swapped",
                       lambda lay, c, d: damage.swap_labels(lay, c, *d["labels"]),
                       library_gds, cells, scratch)
    for r in rep["cells"]:      # the report names the swapped pins (or the nets they drive)
        mm = r["mismatched"]
        named = set(mm["pins"]["layout"] + mm["pins"]["schematic"] + mm["nets"]["layout"]
                    + mm["nets"]["schematic"])
        assert set(dmg["labels"]) & named, f"{r['cell']}: the report names {sorted(named)}"


def test_lvs_catches_cut_inner_node(library_gds, library_cells, scratch):
    """Each inner node of the AND/NAND tree opened, one copy per node and method: no match,
    and netgen's mismatch fragments name the node (schematic side)."""
    lvs_kit()
    name = "009-saland2-inner-node-cut"
    dmg, exp = case(name)
    for cell in _named_cells(dmg, library_cells):
        schem = ROOT / "cells" / cell / f"{cell}.spice"
        used = {}
        for node in dmg["nodes"]:
            for method in dmg["methods"]:
                layout = load_gds(library_gds)
                done = damage.cut_inner_node(layout, cell, node, schem, method)
                if done is None:
                    continue
                used.setdefault(node, []).append(method)
                tag = f"{name}-{cell}-{node}-{method}"
                gds = damage.write(layout, scratch / "damaged" / f"{tag}.gds")
                rep = lvs.check_library(gds, [cell], scratch / f"lvs_{tag}", scratch / f"extract_{tag}")
                r = rep["cells"][0]
                assert r[lvs.METRIC] == exp["pass"], f"{cell} {node} cut ({done}): {r['summary']}"
                if exp["report_names_node"]:
                    named = r["mismatched"]["nets"]["schematic"]
                    assert node in named, f"{cell} {node} cut ({done}): netgen names {named}, not {node}"
                    assert f"mismatched nets: schematic" in lvs.format_table(rep)
        assert set(used) == set(dmg["nodes"]), f"{cell}: no cut found for {set(dmg['nodes']) - set(used)}"
        assert {m for ms in used.values() for m in ms} == set(dmg["methods"]), f"{cell}: methods used {used}"


# ------------------------------------------------------------------ bad input, missing kit
@pytest.mark.parametrize("name", ["004-truncated-gds", "005-unknown-cell", "006-missing-gds"])
def test_cli_bad_input(name, library_gds, scratch):
    drc_kit()   # the commands look for the kit before they read their input
    lvs_kit()
    dmg, exp = case(name)
    gds, cells = str(library_gds), []
    if dmg["kind"] == "truncate":
        data = library_gds.read_bytes()
        p = scratch / "damaged" / "truncated.gds"
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_bytes(data[: int(len(data) * dmg["keep_fraction"])])
        gds = str(p)
    elif dmg["kind"] == "cell_argument":
        cells = [dmg["cell"]]
    elif dmg["kind"] == "missing_gds":
        gds = str(scratch / "no_such.gds")
    for cmd in exp["commands"]:
        r = subprocess.run([sys.executable, "-m", "overrowlint.cli", cmd, "--gds", gds,
                            "--json", str(scratch / f"{name}.json"), "--workdir", str(scratch / name), *cells],
                           cwd=ROOT, capture_output=True, text=True)
        assert r.returncode == exp["exit"], r.stderr
        err = [ln for ln in r.stderr.splitlines() if not ln.startswith(f"{cmd}: cell ")]
        assert len(err) == 1 and exp["stderr_contains"] in err[0], r.stderr
        assert "Traceback" not in r.stderr


def test_missing_kit_is_nokit(library_gds, scratch, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(scratch / "nokit"))
    for fn in (lambda: drc.check_library(library_gds, None, scratch / "nokit"),
               lambda: lvs.check_library(library_gds, None, scratch / "nokit", scratch / "nokit")):
        with pytest.raises(NoKitError) as ei:
            fn()
        assert str(ei.value).startswith("nokit")
