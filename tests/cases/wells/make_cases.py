"""Write the numbered cases of `overrowlint wells` (tests/cases/wells/NNN-what/) and their shared inputs.

Run from the repository root after `make gds` and a routed block:
    .venv/bin/python tests/cases/wells/make_cases.py [--gds build/gds/orl12t.gds]
        [--lef lib/orl12t/orl12t.lef] [--def build/block/salha4.def]
Inputs are written so that .gitignore hides none of them: GDS as KLayout's GDS2 text (input_gds.txt,
no time stamps, no trailing blanks), DEF as input_def.txt. Each case holds expected.json:
  args      the command's arguments; {case} is the case folder, {lib} tests/cases/wells/lib
  exit      0 clean, 1 findings, 2 bad input
  stderr    (exit 2) a part of the one-line message
  metrics   report metrics that must hold exactly
  cells     cell -> {key: value} of its report row, plus "kinds": the sorted finding kinds
  instances instance -> {key: value} of its report row
The expectations are written here from the geometry each case is built with, not by running the check.

Shared (lib/): orl12t_gds.txt and orl12t.lef (copies of the library), salha4_def.txt (the routed
block's DEF, a copy of build/block/salha4.def).
"""
from __future__ import annotations

import argparse
import json
import re
import shutil
from pathlib import Path

import klayout.db as db

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
import sys  # noqa: E402
sys.path.insert(0, str(ROOT))
from overrowlint import template as T  # noqa: E402

SALBUF = T.cell_name("salbuf")
TAP = T.cell_name("tap")
W_SALBUF = 3680          # nm
D_NWELL = 1270           # nwell.2a, the rule distance of the n-well band
D_IMPL = 380             # nsd.2 / psd.2


def nm(v: float) -> int:
    return int(round(v / T.DBU))


def write_gds_text(ly: db.Layout, path: Path, cells: list[str] | None = None) -> None:
    o = db.SaveLayoutOptions()
    o.format = "GDS2Text"
    o.gds2_write_timestamps = False
    if cells:
        o.clear_cells()
        for c in cells:
            o.add_cell(ly.cell(c).cell_index())
    tmp = path.with_suffix(".tmp")
    ly.write(str(tmp), o)
    text = "\n".join(line.rstrip() for line in tmp.read_text().splitlines()) + "\n"
    tmp.unlink()
    path.write_text(text)


def copy_cell(src: db.Layout, name: str) -> db.Layout:
    ly = db.Layout()
    ly.dbu = src.dbu
    c = ly.create_cell(name)
    c.copy_tree(src.cell(name))
    return ly


def edit(ly: db.Layout, cell: str, ld, minus=(), plus=(), replace=None) -> None:
    """Layer ld of `cell`: remove boxes `minus`, add boxes `plus`, or replace it by `replace` boxes."""
    c = ly.cell(cell)
    li = ly.layer(*ld)
    r = db.Region(c.shapes(li))
    if replace is not None:
        r = db.Region()
        for b in replace:
            r.insert(db.Box(*b))
    for b in minus:
        r -= db.Region(db.Box(*b))
    for b in plus:
        r += db.Region(db.Box(*b))
    c.shapes(li).clear()
    c.shapes(li).insert(r.merged())


def case(name: str, expected: dict, files: dict[str, str | bytes] | None = None) -> Path:
    d = HERE / name
    if d.exists():
        shutil.rmtree(d)
    d.mkdir()
    for fn, content in (files or {}).items():
        (d / fn).write_bytes(content) if isinstance(content, bytes) else (d / fn).write_text(content)
    (d / "expected.json").write_text(json.dumps(expected, indent=1, sort_keys=True) + "\n")
    return d


# ------------------------------------------------------------------------------------------ (a) cells
def profile_cases(lib: db.Layout) -> None:
    def salbuf(name, note, exp_cell, exit_, **damage):
        ly = copy_cell(lib, SALBUF)
        for ld, kw in damage.get("edits", []):
            edit(ly, SALBUF, ld, **kw)
        d = case(name, {"note": note, "args": ["{case}/input_gds.txt"], "exit": exit_,
                        "metrics": {"wells__cells": 1, "wells__cells_failing": 1 if exit_ else 0},
                        "cells": {SALBUF: exp_cell}})
        write_gds_text(ly, d / "input_gds.txt")

    nw, ns, ps = T.L_NWELL, T.L_NSDM, T.L_PSDM
    y0, y1 = nm(T.NWELL_Y), nm(T.NWELL_TOP)
    ok = {"wells__findings": 0, "kinds": []}
    salbuf("001-salbuf-ok", "a copy of salbuf's GDS, cut down to the cell: clean", ok, 0)
    salbuf("002-nwell-notch-at-left-edge", "the user's fault: an n-well notch 0.5 x 0.3 um at the cell's left edge",
           {"wells__nwell__findings": 1, "wells__findings": 1, "kinds": ["nwell notch left"]}, 1,
           edits=[(nw, {"minus": [(0, y0, 500, y0 + 300)]})])
    salbuf("003-nwell-notch-smallest", "the smallest notch the grid allows, 0.005 x 0.005, in the band's corner at the edge",
           {"wells__nwell__findings": 1, "kinds": ["nwell notch left"]}, 1,
           edits=[(nw, {"minus": [(0, y0, 5, y0 + 5)]})])
    salbuf("004-nwell-notch-0p005-inside-rule-distance", "notch 0.1 x 0.1 whose near side is 1.265 um from the "
           "left edge (0.005 inside nwell.2a's 1.27)", {"wells__nwell__findings": 1, "kinds": ["nwell notch left"]}, 1,
           edits=[(nw, {"minus": [(D_NWELL - 5, y0, D_NWELL + 95, y0 + 100)]})])
    salbuf("005-nwell-notch-at-rule-distance", "the same notch exactly 1.27 um from the left edge: not the "
           "abutment's business", ok, 0, edits=[(nw, {"minus": [(D_NWELL, y0, D_NWELL + 100, y0 + 100)]})])
    salbuf("006-nwell-notch-0p005-inside-rule-distance-right", "notch 1.265 um from the right edge",
           {"wells__nwell__findings": 1, "kinds": ["nwell notch right"]}, 1,
           edits=[(nw, {"minus": [(W_SALBUF - D_NWELL - 95, y0, W_SALBUF - D_NWELL + 5, y0 + 100)]})])
    salbuf("007-nwell-notch-at-rule-distance-right", "notch exactly 1.27 um from the right edge", ok, 0,
           edits=[(nw, {"minus": [(W_SALBUF - D_NWELL - 100, y0, W_SALBUF - D_NWELL, y0 + 100)]})])
    salbuf("008-nwell-bottom-0p005-high", "n-well bottom at 2.385 instead of 2.38: a step at both edges",
           {"wells__nwell__findings": 2, "kinds": ["nwell step left", "nwell step right"]}, 1,
           edits=[(nw, {"replace": [(0, y0 + 5, W_SALBUF, y1)]})])
    salbuf("009-nwell-bottom-0p005-low", "n-well bottom at 2.375: a step at both edges",
           {"wells__nwell__findings": 2, "kinds": ["nwell step left", "nwell step right"]}, 1,
           edits=[(nw, {"replace": [(0, y0 - 5, W_SALBUF, y1)]})])
    salbuf("010-nwell-gap-0p005-at-left-edge", "n-well starts 0.005 um right of the left edge: a gap",
           {"wells__nwell__findings": 1, "kinds": ["nwell gap left"]}, 1,
           edits=[(nw, {"replace": [(5, y0, W_SALBUF, y1)]})])
    salbuf("011-nwell-step-beyond-left-edge", "n-well drawn 0.3 um beyond the left edge below the band (y 2.0..2.38)",
           {"wells__nwell__findings": 1, "kinds": ["nwell step left"]}, 1,
           edits=[(nw, {"plus": [(-300, 2000, 0, y0)]})])
    salbuf("012-nwell-beyond-left-edge-in-band", "n-well drawn 0.19 um beyond the left edge within the band "
           "(as tap_1 and fill_1 do): it merges with any neighbour's band", ok, 0,
           edits=[(nw, {"plus": [(-190, y0, 0, y1)]})])
    salbuf("013-nwell-top-0p005-low", "n-well top at 4.075 instead of 4.08: a step at both edges",
           {"wells__nwell__findings": 2, "kinds": ["nwell step left", "nwell step right"]}, 1,
           edits=[(nw, {"replace": [(0, y0, W_SALBUF, y1 - 5)]})])
    salbuf("028-nwell-top-0p005-high", "n-well top at 4.085: a step above the VPWR edge at both edges",
           {"wells__nwell__findings": 2, "kinds": ["nwell step left", "nwell step right"]}, 1,
           edits=[(nw, {"replace": [(0, y0, W_SALBUF, y1 + 5)]})])
    salbuf("029-implant-boundary-0p005-high", "nsdm / psdm boundary at 2.385 instead of 2.38: nsdm steps up, "
           "psdm is missing across the rule distance, at both edges",
           {"wells__nsdm__findings": 2, "wells__psdm__findings": 2,
            "kinds": ["nsdm step left", "nsdm step right", "psdm step left", "psdm step right"]}, 1,
           edits=[(ns, {"replace": [(0, 0, W_SALBUF, y0 + 5)]}), (ps, {"replace": [(0, y0 + 5, W_SALBUF, y1)]})])
    salbuf("014-nsdm-notch-0p005-inside-rule-distance", "nsdm notch 0.1 x 0.1 at the VGND edge, 0.375 um from "
           "the left edge (nsd.2 0.38)", {"wells__nsdm__findings": 1, "kinds": ["nsdm notch left"]}, 1,
           edits=[(ns, {"minus": [(D_IMPL - 5, 0, D_IMPL + 95, 100)]})])
    salbuf("015-nsdm-notch-at-rule-distance", "the same nsdm notch exactly 0.38 um from the left edge", ok, 0,
           edits=[(ns, {"minus": [(D_IMPL, 0, D_IMPL + 100, 100)]})])
    salbuf("016-psdm-notch-0p005-inside-rule-distance-right", "psdm notch 0.1 x 0.1 at the VPWR edge, 0.375 um "
           "from the right edge (psd.2 0.38)", {"wells__psdm__findings": 1, "kinds": ["psdm notch right"]}, 1,
           edits=[(ps, {"minus": [(W_SALBUF - D_IMPL - 95, y1 - 100, W_SALBUF - D_IMPL + 5, y1)]})])
    salbuf("017-psdm-notch-at-rule-distance-right", "the same psdm notch exactly 0.38 um from the right edge", ok, 0,
           edits=[(ps, {"minus": [(W_SALBUF - D_IMPL - 100, y1 - 100, W_SALBUF - D_IMPL, y1)]})])
    salbuf("018-psdm-step-0p005-at-left-edge", "psdm 0.005 um below its band over x 0..0.2 (a step at the edge)",
           {"wells__psdm__findings": 1, "kinds": ["psdm step left"]}, 1,
           edits=[(ps, {"plus": [(0, y0 - 5, 200, y0)]})])
    salbuf("019-psdm-step-at-rule-distance", "the same psdm step starting exactly 0.38 um from the left edge", ok, 0,
           edits=[(ps, {"plus": [(D_IMPL, y0 - 5, D_IMPL + 200, y0)]})])
    salbuf("020-nsdm-missing", "no nsdm at all: a gap at both edges",
           {"wells__nsdm__findings": 2, "kinds": ["nsdm gap left", "nsdm gap right"]}, 1,
           edits=[(ns, {"replace": []})])

    # the tap cell: its implants are its taps' (psdm 0..0.875, nsdm 3.175..4.08), held to its own profile,
    # and must abut the bands (nsdm 0..2.38, psdm 2.38..4.08) equal or >= 0.38 apart
    def tap(name, note, exp_cell, exit_, edits=()):
        ly = copy_cell(lib, TAP)
        for ld, kw in edits:
            edit(ly, TAP, ld, **kw)
        d = case(name, {"note": note, "args": ["{case}/input_gds.txt"], "exit": exit_,
                        "metrics": {"wells__cells": 1, "wells__cells_failing": 1 if exit_ else 0},
                        "cells": {TAP: dict(exp_cell, **{"class": "tap"})}})
        write_gds_text(ly, d / "input_gds.txt")

    tw = 460
    tap("021-tap-ok", "a copy of tap_1: n-well band (drawn 0.84 wide), tap implants 0.795 / 1.505 um from the bands", ok, 0)
    tap("022-tap-nsdm-0p375-from-band", "tap nsdm bottom at 2.755: 0.375 um above the band nsdm's top (nsd.2 0.38)",
        {"wells__nsdm__findings": 1, "kinds": ["nsdm abutment step left/right"]}, 1,
        edits=[(T.L_NSDM, {"replace": [(0, 2755, tw, 4080)]})])
    tap("023-tap-nsdm-0p38-from-band", "tap nsdm bottom at 2.76: exactly 0.38 um from the band", ok, 0,
        edits=[(T.L_NSDM, {"replace": [(0, 2760, tw, 4080)]})])
    tap("024-tap-psdm-0p375-from-band", "tap psdm top at 2.005: 0.375 um below the band psdm's bottom",
        {"wells__psdm__findings": 1, "kinds": ["psdm abutment step left/right"]}, 1,
        edits=[(T.L_PSDM, {"replace": [(0, 0, tw, 2005)]})])
    tap("025-tap-psdm-0p38-from-band", "tap psdm top at 2.0: exactly 0.38 um from the band", ok, 0,
        edits=[(T.L_PSDM, {"replace": [(0, 0, tw, 2000)]})])
    tap("026-tap-nsdm-overlaps-band", "tap nsdm 2.375..4.08: overlaps the band nsdm (0..2.38) by 0.005",
        {"wells__nsdm__findings": 1, "kinds": ["nsdm abutment step left/right"]}, 1,
        edits=[(T.L_NSDM, {"replace": [(0, 2375, tw, 4080)]})])
    tap("027-tap-nsdm-notch-at-edge", "tap nsdm notch 0.005 x 0.005 at its left edge",
        {"wells__nsdm__findings": 1, "kinds": ["nsdm notch left"]}, 1,
        edits=[(T.L_NSDM, {"minus": [(0, 3175, 5, 3180)]})])


# ------------------------------------------------------------------------------------------ (b) LU
LU_W = 33 * nm(T.SITE_W)     # 15.18 um: the synthetic diffusion / filler cells
TAP_CX = 230                 # tap_1's contacts: x 0.23, ptap y 0.5, ntap y 3.55 (overrowlint/gen/wells.py)


def lu_library(lib: db.Layout, ndiff, pdiff) -> tuple[db.Layout, str]:
    """tap_1 (a copy), lu_fill (rails-less band frame) and lu_diff (band frame with an n-diff in
    y 1.47..1.89 over x ndiff and a p-diff in y 3.24..3.66 over x pdiff, nm, cell coordinates)."""
    ly = copy_cell(lib, TAP)
    for name, diffs in (("lu_fill", ()), ("lu_diff", ((ndiff, T.NDIFF_Y), (pdiff, T.PDIFF_Y)))):
        c = ly.create_cell(name)
        L = lambda ld: ly.layer(*ld)  # noqa: E731
        c.shapes(L(T.L_PRBOUNDARY)).insert(db.Box(0, 0, LU_W, nm(T.ROW_H)))
        c.shapes(L(T.L_NWELL)).insert(db.Box(0, nm(T.NWELL_Y), LU_W, nm(T.NWELL_TOP)))
        c.shapes(L(T.L_NSDM)).insert(db.Box(0, nm(T.NSDM_Y[0]), LU_W, nm(T.NSDM_Y[1])))
        c.shapes(L(T.L_PSDM)).insert(db.Box(0, nm(T.PSDM_Y[0]), LU_W, nm(T.PSDM_Y[1])))
        for (x1, x2), (ya, yb) in diffs:
            c.shapes(L(T.L_DIFF)).insert(db.Box(x1, nm(ya), x2, nm(yb)))
    lef = (f"VERSION 5.8 ;\nSITE {T.SITE}\n  CLASS CORE ;\n  SIZE {T.SITE_W:.3f} BY {T.ROW_H:.3f} ;\nEND {T.SITE}\n")
    for name, w in ((TAP, nm(T.SITE_W)), ("lu_fill", LU_W), ("lu_diff", LU_W)):
        lef += (f"MACRO {name}\n  CLASS CORE ;\n  ORIGIN 0 0 ;\n  SIZE {w / 1000:.3f} BY {T.ROW_H:.3f} ;\n"
                f"  SITE {T.SITE} ;\nEND {name}\n")
    return ly, lef + "END LIBRARY\n"


def def_text(design: str, rows: list[tuple[str, int, str]], comps: list[tuple[str, str, int, int, str]],
             die: tuple[int, int, int, int]) -> str:
    out = ["VERSION 5.8 ;", 'DIVIDERCHAR "/" ;', 'BUSBITCHARS "[]" ;', f"DESIGN {design} ;",
           "UNITS DISTANCE MICRONS 1000 ;", f"DIEAREA ( {die[0]} {die[1]} ) ( {die[2]} {die[3]} ) ;"]
    for name, y, o in rows:
        out.append(f"ROW {name} {T.SITE} 0 {y} {o} DO 66 BY 1 STEP 460 0 ;")
    out.append(f"COMPONENTS {len(comps)} ;")
    for inst, master, x, y, o in comps:
        out.append(f"    - {inst} {master} + PLACED ( {x} {y} ) {o} ;")
    out += ["END COMPONENTS", "END DESIGN", ""]
    return "\n".join(out)


def lu_cases(lib: db.Layout) -> None:
    H = nm(T.ROW_H)
    sw = nm(T.SITE_W)
    die = (-2000, -2000, 2 * LU_W + 2000, 2 * H + 2000)

    def write(name, note, ly, lef, exit_, instances, defn=None, rows=None, metrics=None):
        args = ["{case}/input_gds.txt", "--lef", "{case}/input.lef"]
        files = {"input.lef": lef}
        if defn is not None:
            args += ["--def", "{case}/input_def.txt"]
            files["input_def.txt"] = defn
        for r in rows or []:
            args += ["--row", r]
        m = {"wells__cells_failing": 0}
        m.update(metrics or {})
        d = case(name, {"note": note, "args": args, "exit": exit_, "metrics": m, "instances": instances, "lu": True},
                 files)
        write_gds_text(ly, d / "input_gds.txt")

    # one row: tap_1 at x 0, lu_diff abutting at 0.46; the diffusion's far (right) edge at x = 0.23 + dist
    def right(name, note, dn, dp, exit_):
        ndiff = (12000, TAP_CX + dn - sw)
        pdiff = (12000, TAP_CX + dp - sw)
        ly, lef = lu_library(lib, ndiff, pdiff)
        defn = def_text("lu_row", [("ROW_0", 0, "N")], [("t0", TAP, 0, 0, "N"), ("d1", "lu_diff", sw, 0, "N")], die)
        inst = {"d1": {"lu2_distance_um": dn / 1000, "lu3_distance_um": dp / 1000,
                       "wells__lu2__findings": int(dn > 15000), "wells__lu3__findings": int(dp > 15000)}}
        write(name, note, ly, lef, exit_, inst, defn=defn,
              metrics={"wells__lu2__findings": int(dn > 15000), "wells__lu3__findings": int(dp > 15000),
                       "wells__instances_with_diff": 1})

    right("030-lu-both-at-15p000", "n-diff and p-diff end exactly 15.000 um (L-inf) from the tap contact centres: "
          "at the LU.2 / LU.3 limit, clean", 15000, 15000, 0)
    right("031-lu2-ndiff-15p005", "n-diff ends 15.005 um from the ptap contact: LU.2 (p-diff at 15.000 passes)",
          15005, 15000, 1)
    right("032-lu3-pdiff-15p005", "p-diff ends 15.005 um from the ntap contact: LU.3 (n-diff at 15.000 passes)",
          15000, 15005, 1)
    right("033-lu-both-14p995", "both 14.995 um from the tap contacts: inside", 14995, 14995, 0)

    # the other side: a generated row (--row) lu_diff then tap_1; the diffusion's far (left) edge at
    # x = 15.18 + 0.23 - dist
    def left(name, note, dn, dp, exit_):
        cx = LU_W + TAP_CX
        ly, lef = lu_library(lib, (cx - dn, 3000), (cx - dp, 3000))
        inst = {"r0_0_lu_diff": {"lu2_distance_um": dn / 1000, "lu3_distance_um": dp / 1000,
                                 "wells__lu2__findings": int(dn > 15000), "wells__lu3__findings": int(dp > 15000)}}
        write(name, note, ly, lef, exit_, inst, rows=[f"lu_diff,{TAP}"],
              metrics={"wells__lu2__findings": int(dn > 15000), "wells__lu3__findings": int(dp > 15000)})

    left("034-lu2-ndiff-15p005-left", "generated row: n-diff's left edge 15.005 um left of the ptap contact: LU.2",
         15005, 15000, 1)
    left("035-lu3-pdiff-15p005-left", "generated row: p-diff's left edge 15.005 um left of the ntap contact: LU.3",
         15000, 15005, 1)
    left("036-lu-both-at-15p000-left", "generated row: both exactly 15.000 um left of the tap contacts: clean",
         15000, 15000, 0)

    # which taps count: two rows, the tap only in row 0
    ly, lef = lu_library(lib, (5000, 8000), (5000, 8000))
    defn = def_text("lu_vgnd", [("ROW_0", 0, "FS"), ("ROW_1", H, "N")],
                    [("t0", TAP, 0, 0, "FS"), ("f0", "lu_fill", sw, 0, "FS"), ("d1", "lu_diff", 0, H, "N")], die)
    # n-diff x 5..8, y 5.55..5.97; ptap contact (0.23, 4.08 - 0.5): L-inf max(7.77, 2.39) = 7.77 through one
    # p-well (the rows share VGND at y 4.08); p-diff in row 1's n-well, which does not touch row 0's
    write("040-ptap-of-row-sharing-vgnd-counts", "rows FS / N sharing VGND, the tap only in row 0: row 1's n-diff "
          "is biased by row 0's ptap (one p-well, 7.77 um), its p-diff has no ntap in its n-well (LU.3)",
          ly, lef, 1, {"d1": {"lu2_distance_um": 7.77, "wells__lu2__findings": 0, "lu3_distance_um": None,
                              "wells__lu3__findings": 1}},
          defn=defn, metrics={"wells__lu2__findings": 0, "wells__lu3__findings": 1})
    ly, lef = lu_library(lib, (9500, 10500), (9500, 10500))
    defn = def_text("lu_vpwr", [("ROW_0", 0, "N"), ("ROW_1", H, "FS")],
                    [("t0", TAP, 0, 0, "N"), ("f0", "lu_fill", sw, 0, "N"), ("d1", "lu_diff", 0, H, "FS")], die)
    # p-diff x 9.5..10.5, y 4.50..4.92; ntap contact (0.23, 3.55): 10.27 um in the merged n-well. The n-diff
    # (y 6.27..6.69) lies 10.27 um (straight) from row 0's ptap, but across the n-well band: the p-well
    # path goes round the n-well's left end (> 15 um to the diff's far part): LU.2
    write("041-ntap-of-row-sharing-vpwr-counts", "rows N / FS sharing VPWR, the tap only in row 0: row 1's p-diff "
          "is biased by row 0's ntap (one n-well, 10.27 um); row 0's ptap, 10.27 um away straight but across "
          "the n-well, does not count (LU.2)",
          ly, lef, 1, {"d1": {"lu3_distance_um": 10.27, "wells__lu3__findings": 0, "wells__lu2__findings": 1}},
          defn=defn, metrics={"wells__lu2__findings": 1, "wells__lu3__findings": 0})


def block_cases(routed_def: str) -> None:
    lib = ["{lib}/orl12t_gds.txt", "--lef", "{lib}/orl12t.lef"]
    case("050-salha4-routed", {
        "note": "the routed salha4 (copy of its DEF): every diffusion biased; row 1's u_c3 lies 21.975 um from "
                "its own row's only tap and is biased by the taps of rows 0 (n-well) and 2 (p-well), 8.175 um",
        "args": lib + ["--def", "{lib}/salha4_def.txt"], "exit": 0, "lu": True,
        "metrics": {"wells__findings": 0, "wells__instances": 144, "wells__instances_with_diff": 9,
                    "wells__lu2__max_distance_um": 8.175, "wells__lu3__max_distance_um": 8.175,
                    "wells__lu2__max_own_row_distance_um": 21.975, "wells__lu3__max_own_row_distance_um": 21.975},
        "instances": {"u_c3": {"row": "ROW_1", "lu2_distance_um": 8.175, "lu2_own_row_distance_um": 21.975,
                               "lu3_distance_um": 8.175, "lu3_own_row_distance_um": 21.975}}})
    text = Path(routed_def).read_text()
    line = next(ln for ln in text.splitlines() if ln.strip().startswith("- TAP_TAPCELL_ROW_0_0 "))
    assert "( 18400 4080 ) N" in line, line
    cut = text.replace(line + "\n", "")
    n = int(re.search(r"^COMPONENTS (\d+) ;", text, re.M).group(1))
    cut = cut.replace(f"COMPONENTS {n} ;", f"COMPONENTS {n - 1} ;")
    # without row 0's tap at x 18.4: row 0's u_a0 and u_c2 are 21.055 / 17.375 um from the next ptap and
    # ntap (row 0's at 32.2); row 1's u_c3 and u_s1 lose their ntap (row 0's, one n-well) but keep
    # row 2's ptap (one p-well)
    case("051-salha4-tap-removed", {
        "note": "the user's fault: tap TAP_TAPCELL_ROW_0_0 (row 0, x 18.4) removed from the routed salha4's "
                "placement (a copy of its DEF)",
        "args": lib + ["--def", "{case}/input_def.txt"], "exit": 1, "lu": True,
        "metrics": {"wells__instances": 143, "wells__instances_failing": 4, "wells__lu2__findings": 2,
                    "wells__lu3__findings": 4},
        "instances": {"u_a0": {"wells__lu2__findings": 1, "wells__lu3__findings": 1, "lu2_distance_um": 21.055},
                      "u_c2": {"wells__lu2__findings": 1, "wells__lu3__findings": 1, "lu2_distance_um": 17.375},
                      "u_c3": {"wells__lu2__findings": 0, "wells__lu3__findings": 1, "lu3_distance_um": 21.975},
                      "u_s1": {"wells__lu2__findings": 0, "wells__lu3__findings": 1},
                      "u_c1": {"wells__findings": 0}}},
        {"input_def.txt": cut})
    bad = cut.replace(f"COMPONENTS {n - 1} ;", f"COMPONENTS {n} ;")
    case("069-def-count-mismatch", {"note": "the tap removed but the COMPONENTS count left at 144",
                                    "args": lib + ["--def", "{case}/input_def.txt"], "exit": 2,
                                    "stderr": "COMPONENTS 144 declared, 143 found"}, {"input_def.txt": bad})
    trunc = text[: text.index("    - u_c1 ")]
    case("064-def-truncated", {"note": "the routed DEF cut inside COMPONENTS", "args": lib + ["--def", "{case}/input_def.txt"],
                               "exit": 2, "stderr": "malformed DEF"}, {"input_def.txt": trunc})
    unk = text.replace(" orl12t__inv_1 + PLACED", " orl12t__nosuch_1 + PLACED")
    case("065-def-unknown-master", {"note": "an instance of a master the LEF does not hold",
                                    "args": lib + ["--def", "{case}/input_def.txt"], "exit": 2,
                                    "stderr": "unknown cell orl12t__nosuch_1"}, {"input_def.txt": unk})


def bad_cases(lib: db.Layout) -> None:
    libargs = ["{lib}/orl12t_gds.txt", "--lef", "{lib}/orl12t.lef"]
    case("060-missing-gds", {"args": ["{case}/nosuch_gds.txt"], "exit": 2, "stderr": "no such GDS file"})
    case("061-gds-is-directory", {"args": ["{case}"], "exit": 2, "stderr": "is a directory, not a GDS file"})
    tmp = HERE / "_tmp.gds"
    o = db.SaveLayoutOptions()
    o.gds2_write_timestamps = False
    lib.write(str(tmp), o)
    data = tmp.read_bytes()
    tmp.unlink()
    case("062-truncated-gds", {"note": "the library GDS (binary) cut in half", "args": ["{case}/input_gds.bin"],
                               "exit": 2, "stderr": "unreadable GDS"}, {"input_gds.bin": data[: len(data) // 2]})
    text = (HERE / "001-salbuf-ok" / "input_gds.txt").read_text()
    case("063-truncated-gds-text", {"note": "salbuf's GDS2 text (case 001) cut in half", "args": ["{case}/input_gds.txt"],
                                    "exit": 2, "stderr": "unreadable GDS"}, {"input_gds.txt": text[: len(text) // 2]})
    case("066-unknown-cell", {"args": libargs + ["--cell", "orl12t__nosuch_1"], "exit": 2,
                              "stderr": "unknown cell orl12t__nosuch_1"})
    case("067-def-is-directory", {"args": libargs + ["--def", "{case}"], "exit": 2,
                                  "stderr": "is a directory, not a DEF file"})
    case("068-def-without-lef", {"args": ["{lib}/orl12t_gds.txt", "--def", "{lib}/salha4_def.txt"], "exit": 2,
                                 "stderr": "needs the library LEF"})
    case("070-missing-lef", {"args": ["{lib}/orl12t_gds.txt", "--lef", "{case}/nosuch.lef"], "exit": 2,
                             "stderr": "no such LEF file"})
    case("071-missing-def", {"args": libargs + ["--def", "{case}/nosuch_def.txt"], "exit": 2,
                             "stderr": "no such DEF file"})
    case("072-row-unknown-cell", {"args": libargs + ["--row", "orl12t__tap_1,orl12t__nosuch_1"], "exit": 2,
                                  "stderr": "unknown cell orl12t__nosuch_1"})


def main() -> None:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--gds", default=str(ROOT / "build" / "gds" / "orl12t.gds"))
    ap.add_argument("--lef", default=str(ROOT / "lib" / "orl12t" / "orl12t.lef"))
    ap.add_argument("--def", dest="def_file", default=str(ROOT / "build" / "block" / "salha4.def"))
    a = ap.parse_args()
    lib = db.Layout()
    lib.read(a.gds)
    (HERE / "lib").mkdir(exist_ok=True)
    write_gds_text(lib, HERE / "lib" / "orl12t_gds.txt")
    shutil.copyfile(a.lef, HERE / "lib" / "orl12t.lef")
    shutil.copyfile(a.def_file, HERE / "lib" / "salha4_def.txt")
    profile_cases(lib)
    lu_cases(lib)
    block_cases(a.def_file)
    bad_cases(lib)


if __name__ == "__main__":
    main()
