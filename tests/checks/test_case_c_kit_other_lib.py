"""Shared case c-kit-other-lib (issue 20): the kit on another SKY130 library given by its own files -- the
process kit's sky130_fd_sc_hdll as installed beside sky130A (merged LEF, GDS) -- is judged by that
library's own geometry, not by orl12t's template, outline layer, schematic folder or tap cell.

Runs the wells and lefgds parts as `overrowlint kit` runs them for such a library (no --kit, no
--netlists) and asserts every expectation of the case's expected.json they cover; the kit's tap
choice (the abut part) by its function on the library's LEF, and its one-line stop without a tap."""
from __future__ import annotations

import argparse
import json
from pathlib import Path

import pytest

from overrowlint import kit as K
from overrowlint import template as T
from overrowlint.checks import lefgds
from overrowlint.cli import main
from overrowlint.lefread import read_lef, to_nm
from conftest import shared_case

LIB = "sky130_fd_sc_hdll"
# the library as the process kit installs it: beside sky130A (this machine), or under its libs.ref
PLACES = (T.pdk_root() / LIB, T.kit_path("libs.ref", LIB))
TEMPLATE_BANDS = {"nwell": [[T.NWELL_Y, T.NWELL_TOP]], "nsdm": [list(T.NSDM_Y)], "psdm": [list(T.PSDM_Y)]}


@pytest.fixture(scope="module")
def case() -> dict:
    return json.loads((shared_case("c-kit-other-lib") / "expected.json").read_text())["expect"]


@pytest.fixture(scope="module")
def hdll() -> dict:
    for d in PLACES:
        lef, gds = d / "lef" / f"{LIB}_merged.lef", d / "gds" / f"{LIB}.gds"
        if lef.is_file() and gds.is_file():
            return {"lef": lef, "gds": gds}
    pytest.fail(f"nokit: {LIB}'s merged LEF and GDS are in none of {', '.join(map(str, PLACES))} "
                "(set PDK_ROOT)", pytrace=False)


def _cmd(argv) -> int:
    return main([str(a) for a in argv])


def _kit_part(hdll, tmp_path_factory, check: str, absent: tuple[str, ...]) -> Path:
    """Run one check as `overrowlint kit` runs it for a library given by its own files (the kit's command
    for it, holding none of `absent`); it must exit 1 (findings remain). Its report folder."""
    out = tmp_path_factory.mktemp(check)
    cmd = K.commands(K.inputs(_args(hdll, checks=check)), out, 1, [check])[check]
    assert not any(a in cmd for a in absent), cmd
    assert _cmd(cmd) == 1
    return out / check


@pytest.fixture(scope="module")
def wells_doc(hdll, tmp_path_factory) -> dict:
    """`overrowlint wells GDS --lef LEF` as the kit runs it (no --kit, no --profile)."""
    d = _kit_part(hdll, tmp_path_factory, "wells", ("--kit", "--profile"))
    return json.loads((d / "wells.json").read_text())


@pytest.fixture(scope="module")
def lefgds_out(hdll, tmp_path_factory) -> Path:
    """`overrowlint lefgds LEF --gds GDS` as the kit runs it (no --netlists: no --cells-dir; findings remain:
    labels, obs, judged in the issue's report)."""
    return _kit_part(hdll, tmp_path_factory, "lefgds", ("--cells-dir", "--kit"))


def _args(hdll: dict, checks: str = ",".join(K.CHECKS), tap=None, lef=None) -> argparse.Namespace:
    return argparse.Namespace(kit=None, lef=[str(lef or hdll["lef"])], tech=[str(T.kit_path(*T.HD_TLEF))],
                              gds=str(hdll["gds"]), liberty=None, netlists=None, site=T.HD_SITE, tracks=None,
                              def_file=None, tap=tap, checks=checks)


# ---- wells ------------------------------------------------------------------------------------------
def test_wells_profile_is_the_librarys_own(wells_doc, case):
    """expect.wells: the expected edge profile comes from the library itself, inside its 2.72 um rows."""
    assert "library itself" in case["wells"]
    assert wells_doc["inputs"]["profile"] == "common"
    heights = sorted({r["height"] for r in wells_doc["cells"].values()})
    row = heights[0]
    assert row == pytest.approx(2.72)
    for layer, p in wells_doc["profile"].items():
        assert "most common edge profile of the library's cells" in p["source"], layer
        assert p["intervals"] != TEMPLATE_BANDS[layer], layer
        for y1, y2 in p["intervals"]:          # every band crosses the library's own row
            assert y1 < row and y2 > 0, (layer, p["intervals"])


def test_wells_no_band_above_the_cell_top(wells_doc, case):
    """No finding places a band above its cell's own top (before: y 2.910..4.080 in 2.72 um cells, orl12t's
    12-track template 2.38..4.08): every finding starts below the cell's top and ends no higher than the
    cell's top by more than the library's own bands pass a row's top (its n-well and implants: 0.19)."""
    assert "2.38..4.08" in case["wells"]
    row = min(r["height"] for r in wells_doc["cells"].values())
    over = max(y2 for p in wells_doc["profile"].values() for _y1, y2 in p["intervals"]) - row
    assert 0 <= over < T.NWELL_TOP - row
    for n, r in wells_doc["cells"].items():
        for f in r["findings"]:
            y1, y2 = f["box"][1], f["box"][3]
            assert y1 < r["height"] and y2 <= r["height"] + over + 1e-9, (n, f["message"])


@pytest.mark.parametrize("cell", ["sky130_fd_sc_hdll__a211o_1", "sky130_fd_sc_hdll__a2bb2o_1"])
def test_wells_no_nwell_finding(wells_doc, case, cell):
    """The two cells the case abuts (tapvpwrvgnd_1 | a211o_1 | a2bb2o_1 | a211o_1 | tapvpwrvgnd_1: the kit's
    KLayout deck and Magic, 0 errors) carry no nwell finding."""
    assert cell in case["wells"]
    r = wells_doc["cells"][cell]
    assert r["wells__nwell__findings"] == 0, [f["message"] for f in r["findings"]]


# ---- lefgds -----------------------------------------------------------------------------------------
def _areaid_equals_size(hdll) -> list[str]:
    """Cells whose areaid.standardc (81/4) is one box equal to the LEF SIZE at -ORIGIN (klayout.db)."""
    import klayout.db as db
    lib = read_lef(hdll["lef"])
    ly = lefgds.load_gds(hdll["gds"])
    li = ly.find_layer(*T.L_AREAID_SC)
    same = []
    for n, m in lib.macros.items():
        c = ly.cell(n)
        if c is None or li is None or not m.width or not m.height:
            continue
        r = db.Region(c.begin_shapes_rec(li)).merged()
        ox, oy = to_nm(m.origin[0]), to_nm(m.origin[1])
        if r.count() == 1 and r.is_box() and r.bbox() == db.Box(-ox, -oy, -ox + to_nm(m.width), -oy + to_nm(m.height)):
            same.append(n)
    return same


def test_lefgds_size_by_the_librarys_outline(lefgds_out, hdll, case):
    """expect.lefgds_size: no SIZE finding on a cell whose areaid.standardc box equals its LEF SIZE at the
    origin (331 of 332); the outline layer is the library's own, never orl12t's 235/4 it does not draw."""
    assert "331 of the 332" in case["lefgds_size"]
    doc = json.loads((lefgds_out / "lefgds.json").read_text())
    same = _areaid_equals_size(hdll)
    assert len(same) == 331 and len(doc["cells"]) == 332
    for n in same:
        assert doc["cells"][n]["lefgds__size__findings"] == 0, doc["cells"][n]["findings"]
    assert doc["outline_layer"] != "235/4" and "the library's own" in doc["outline_source"]
    assert "no outline on 235/4" not in (lefgds_out / "lefgds.txt").read_text()


def test_lefgds_types_not_run_without_netlists(lefgds_out, case):
    """expect.lefgds_types: no 'no schematic cells/<cell>/<cell>.spice' finding without netlists; the
    pin-type check is not run and the report says so (its count None, never a zero)."""
    assert "skipped and the report says so" in case["lefgds_types"]
    doc = json.loads((lefgds_out / "lefgds.json").read_text())
    txt = (lefgds_out / "lefgds.txt").read_text()
    assert "FINDING" in txt and not any("no schematic" in ln for ln in txt.splitlines() if ln.startswith("FINDING"))
    assert not any(f["check"] == "types" for r in doc["cells"].values() for f in r["findings"])
    assert doc["types_run"] is False and doc["metrics"]["lefgds__types__findings"] is None
    assert doc["types_source"].startswith("NOT RUN: no schematics given")
    assert "# types: NOT RUN: no schematics given" in txt
    assert all(r["lefgds__types__findings"] is None for r in doc["cells"].values())


# ---- abut: the kit's tap -----------------------------------------------------------------------------
def test_kit_finds_the_librarys_tap(hdll, case, tmp_path):
    """expect.abut: without --tap the kit takes the library's tap from its LEF (4 CLASS CORE WELLTAP
    macros: the smallest, first by name) and hands it to abut; kit.md's inputs say which and why."""
    assert "4 CLASS CORE WELLTAP" in case["abut"]
    lib = read_lef(hdll["lef"])
    tap, how = K.find_tap(lib, [hdll["lef"]])
    assert tap == f"{LIB}__tap_1" and "4 CLASS CORE WELLTAP" in how and "--tap" in how
    inp = K.inputs(_args(hdll))
    assert inp["tap"] == tap and inp["tap_from"] == how
    cmd = K.commands(inp, tmp_path, 2, ["abut"])["abut"]
    assert cmd[cmd.index("--tap") + 1] == tap
    assert K.inputs(_args(hdll, tap=f"{LIB}__tapvpwrvgnd_1"))["tap"] == f"{LIB}__tapvpwrvgnd_1"   # --tap wins


def test_find_tap_order_is_by_size_then_name(hdll):
    """Of several WELLTAP macros the smallest wins whatever the name order, then the first by name."""
    lib = read_lef(hdll["lef"])
    taps = {n: m for n, m in lib.macros.items() if m.cls == "CORE WELLTAP"}
    assert len(taps) == 4
    big = f"{LIB}__tap_1"
    taps[big].width *= 2                                # now the first by name is the largest
    lib.macros = taps
    assert K.find_tap(lib, ["x.lef"])[0] == f"{LIB}__tapvgnd2_1"


def test_kit_without_a_tap_stops_naming_tap(hdll, tmp_path, capsys):
    """A LEF without a WELLTAP macro and no --tap: exit 2, one line naming --tap, before any check runs."""
    lef = tmp_path / "notap.lef"
    lef.write_text(hdll["lef"].read_text().replace("CLASS CORE WELLTAP", "CLASS CORE"))
    out = tmp_path / "out"
    rc = _cmd(["kit", "--tech", T.kit_path(*T.HD_TLEF), "--lef", lef, "--gds", hdll["gds"], "--site", T.HD_SITE,
               "-o", out])
    err = capsys.readouterr().err
    lines = [ln for ln in err.splitlines() if ln.strip()]
    assert rc == 2 and len(lines) == 1 and "--tap" in lines[0] and "WELLTAP" in lines[0], err
    assert "Traceback" not in err and not (out / "kit.md").exists()
    # without abut no tap is needed
    inp = K.inputs(_args(hdll, checks="wells,lefgds", lef=lef))
    assert inp["tap"] is None


def test_wells_two_row_cells_owed(wells_doc):
    """The gap README states: cells two rows tall are judged against the library's one-row profile. Their
    findings are the UNMET.md figure `wells__two_row_cells_findings` with the count measured now (owed
    while listed with that count; met and still listed, or another count, fails)."""
    from overrowlint import unmet
    row = min(r["height"] for r in wells_doc["cells"].values())
    tall = {n: r for n, r in wells_doc["cells"].items() if r["height"] > row + 1e-6}
    assert tall, "no cell two rows tall in the library: the UNMET row would describe nothing"
    n = sum(len(r["findings"]) for r in tall.values())
    status, msg = unmet.judge("wells__two_row_cells_findings", n == 0, n)
    assert status in ("PASS", "OWED"), msg
