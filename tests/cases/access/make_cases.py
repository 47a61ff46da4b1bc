"""Write the numbered cases of `overrowlint access` (tests/cases/access/NNN-what/).

Run from the repository root after `make lef` and a routed block:
    .venv/bin/python tests/cases/access/make_cases.py [--lef lib/orl12t/orl12t.lef] [--def build/block/salha4.def]
Each case holds input.lef (a copy of the library, changed where the case says, or a small synthetic
orl12t-style library), input_def.txt where a DEF is read (never *.def: .gitignore hides those) and
expected.json:
  args       the command's arguments after the LEF; {case} is the case folder
  exit       0 clean, 1 findings, 2 bad input
  stderr     (exit 2) a part of the one-line message
  metrics    report metrics that must hold exactly
  cores      every core, as a sorted list of "cell/pin" (a list of such lists, sorted)
  core_insts the cores as sorted lists of "inst/pin" (explicit rows: instances r<row>_<k>)
  pins       "inst/pin" -> {key: value} of its per-pin record
  kinds      "inst/pin" -> the chosen access (via name / planar)
  solvers    least counts over the sets' solver runs {cpsat_models, cpsat_infeasible, z3_checks, z3_cores}
             (report stats and the SET line of access.txt): a case with a core states that the solvers
             decided it. In every case each core is a finding decided by CP-SAT (INFEASIBLE) and z3 (its
             unsat core names each of the finding's pins as "<inst> <cell> pin <pin>"), never before them.
The expectations are written from the geometry each case is built with (the numbers in the notes),
not by running the check. The kit's tech LEF is read first (orl12t's LEF is read after it): L1M1_PR
pads 0.29 x 0.23, L1M1_PR_R 0.23 x 0.29, mcon 0.17 (the vias' li1 metal 0.17 x 0.17 too), met1
spacing 0.14, li1 tracks x = 0.23 + k*0.46, met1 tracks y = 0.17 + k*0.34.
Candidate coordinates per axis of a strip [lo, hi] (access_points.RULE): on-track, half-track, the
centre down to 0.005, and the pin-edge ones (the via's li1 metal flush with an edge: lo + 0.085 up to
0.005, hi - 0.085 down to 0.005); `axis()` below writes them from these numbers.
The OBS fault cases (003-006) take their OBS edges from the check's own candidate list of salbuf_1 A
(access_points.cell_access on the library as it is): the outermost point on the side the OBS leaves
keeps its pad exactly 0.140 from the OBS, 0.005 further none is left. The list is first compared with
the coordinates `axis()` writes from the geometry, and the built LEF copies are checked to leave one /
no legal point before the case is written (a make_cases error otherwise, never a changed expectation).
Cases 015 / 016 are the geometry of tests/cases/access_openroad/002-obs's t_one / t_none (imported from
its make_cases.py), where OpenROAD keeps exactly one access point (of its kind EncOpt: the via flush with
the pin's right edge) / none.
"""
from __future__ import annotations

import argparse
import importlib.util
import json
import re
import shutil
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
sys.path.insert(0, str(ROOT))

from overrowlint import template as T  # noqa: E402
from overrowlint.checks import access_points as AP  # noqa: E402
from overrowlint.lefread import read_lef  # noqa: E402

GRID_NM = 5                 # manufacturing grid (tech LEF MANUFACTURINGGRID 0.005)
VIA_LI1_HALF = 85           # the L1M1 vias' li1 metal: 0.17 x 0.17 about the point
PAD_HALF_X = 145            # L1M1_PR's met1 pad: 0.29 wide
MET1_SPACING = 140

SALBUF = "orl12t__salbuf_1"
# salbuf_1 pin A: li1 1.445 0.425 2.235 0.595 -> candidate points at y 0.51 (on-track; the centre and both
# pin-edge y coordinates are 0.51 too) and x 1.53 (pin edge), 1.61 (on-track), 1.84 (half-track and
# centre), 2.07 (on-track), 2.15 (pin edge); pads at y 0.395..0.625 (PR) / 0.365..0.655 (PR_R): a PR_R pad
# lies 0.125 from the VGND rail (met1 up to 0.240), so only L1M1_PR lands there;
#   PR pads: x +- 0.145 about the point, e.g. (1.53) 1.385..1.675, (2.15) 2.005..2.295
# The fault cases stand in one row inv_1 | salbuf_1 | salbuf_1 mirrored (instances r0_0, r0_1, r0_2).
ROW = ["--row", f"orl12t__inv_1,{SALBUF},{SALBUF}:MY"]


def axis(lo: int, hi: int, off: int, pitch: int) -> set[int]:
    """The candidate coordinates (nm) of a strip [lo, hi] on one axis, from the geometry (the module
    docstring): on-track off + k*pitch, half-track, the centre and the two pin-edge coordinates."""
    out = set()
    for base in (off, off + pitch // 2):
        v = base - ((base - lo) // pitch) * pitch
        out |= {(w // GRID_NM) * GRID_NM for w in range(v, hi + 1, pitch)}
    out.add((lo + hi) // 2 // GRID_NM * GRID_NM)
    out.add(-(-(lo + VIA_LI1_HALF) // GRID_NM) * GRID_NM)
    out.add((hi - VIA_LI1_HALF) // GRID_NM * GRID_NM)
    return {v for v in out if lo <= v <= hi}


def points_of(lef_text: str, cell: str, pin: str) -> list:
    """The check's candidate points of one pin of `cell` alone (placed N at (0, 0)), on the kit's tech
    LEF: ([(x, y, [the met1 rect of each legal access])], the pin's shapes {layer: [rect]})."""
    tlef = T.kit_path(*T.HD_TLEF)
    if not tlef.is_file():
        raise SystemExit(f"nokit: {tlef} is missing (set PDK_ROOT)")
    with tempfile.TemporaryDirectory() as d:
        tmp = Path(d) / "probe.lef"
        tmp.write_text(lef_text)
        lib = read_lef(tlef, tmp)
    rules = AP.make_rules(lib)
    ca = AP.cell_access(rules, AP.cell_shapes(lib.macros[cell], "N"), AP.local_tracks(rules, 0, 0))
    pts = [(p.x, p.y, [r for v in p.vars for ln, r in v.shapes if ln == "met1"]) for p in ca.pins[pin].points]
    return pts, ca.shapes.pins[pin]


def openroad_cases():
    """tests/cases/access_openroad/make_cases.py, imported (its macro / notch / def_text)."""
    spec = importlib.util.spec_from_file_location("access_openroad_cases",
                                                  HERE.parent / "access_openroad" / "make_cases.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def write(case: str, expected: dict, lef: str | None = None, files: dict | None = None) -> None:
    d = HERE / case
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    if lef is not None:
        (d / "input.lef").write_text(lef)
    for name, text in (files or {}).items():
        (d / name).write_text(text)
    (d / "expected.json").write_text(json.dumps(expected, indent=1, sort_keys=True) + "\n")


def add_obs(lef: str, cell: str, layer: str, rect: tuple) -> str:
    """The LEF with one more OBS rectangle in `cell` (its OBS block, first line after OBS)."""
    m = re.search(rf"MACRO {cell}\n.*?\n  OBS\n", lef, re.S)
    assert m, cell
    line = f"    LAYER {layer} ;\n      RECT {rect[0]:.3f} {rect[1]:.3f} {rect[2]:.3f} {rect[3]:.3f} ;\n"
    return lef[:m.end()] + line + lef[m.end():]


# ---------------------------------------------------------------------------------------- synthetic
HEAD = """# access test case: synthetic orl12t-style library (tests/cases/access/make_cases.py)
VERSION 5.7 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;

SITE unit12t
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.460 BY 4.080 ;
END unit12t
"""


def macro(name: str, sites: int, pins: dict, obs: list | None = None) -> str:
    """A cell `sites` wide, 4.08 high, met1 rails VGND / VPWR, signal pins {name: [(layer, rect)]}."""
    w = sites * 0.46
    out = [f"MACRO {name}", "  CLASS CORE ;", f"  FOREIGN {name} ;", "  ORIGIN 0.000 0.000 ;",
           f"  SIZE {w:.3f} BY 4.080 ;", "  SYMMETRY X Y ;", "  SITE unit12t ;"]
    for pn, shapes in pins.items():
        out += [f"  PIN {pn}", "    DIRECTION INPUT ;", "    USE SIGNAL ;", "    PORT"]
        for ln, r in shapes:
            out += [f"      LAYER {ln} ;", f"        RECT {r[0]:.3f} {r[1]:.3f} {r[2]:.3f} {r[3]:.3f} ;"]
        out += ["    END", f"  END {pn}"]
    for pn, use, y1, y2 in (("VGND", "GROUND", -0.24, 0.24), ("VPWR", "POWER", 3.84, 4.32)):
        out += [f"  PIN {pn}", "    DIRECTION INOUT ;", f"    USE {use} ;", "    SHAPE ABUTMENT ;", "    PORT",
                "      LAYER met1 ;", f"        RECT 0.000 {y1:.3f} {w:.3f} {y2:.3f} ;", "    END", f"  END {pn}"]
    if obs:
        out.append("  OBS")
        for ln, r in obs:
            out += [f"    LAYER {ln} ;", f"      RECT {r[0]:.3f} {r[1]:.3f} {r[2]:.3f} {r[3]:.3f} ;"]
        out.append("  END")
    out.append(f"END {name}")
    return "\n".join(out) + "\n\n"


def synth(*macros: str) -> str:
    return HEAD + "\n" + "".join(macros) + "END LIBRARY\n"


def placement_only(def_text: str) -> str:
    """A DEF without its routing: the VIAS, SPECIALNETS and NETS sections removed (rows, tracks,
    components and pins kept)."""
    return re.sub(r"^(VIAS|SPECIALNETS|NETS) \d+ ;\n.*?^END \1\n", "", def_text, flags=re.S | re.M)


def main() -> None:
    ap = argparse.ArgumentParser()
    ap.add_argument("--lef", default=str(ROOT / "lib" / "orl12t" / "orl12t.lef"))
    ap.add_argument("--def", dest="def_", default=str(ROOT / "build" / "block" / "salha4.def"))
    a = ap.parse_args()
    for d in HERE.iterdir():
        if d.is_dir() and re.match(r"\d{3}-", d.name):
            shutil.rmtree(d)
    lib = Path(a.lef).read_text()
    write("001-orl12t-generated-rows-ok", {
        "args": [], "exit": 0,
        "note": "the library as it is: every ordered pair of (cell, R0 / MY) side by side; no conflict",
        "metrics": {"access__findings": 0, "access__inaccessible_pins": 0, "access__pins": 518,
                    "access__instances": 148}}, lib)

    # -- the fault: an OBS over the last access point of salbuf_1 A (a LEF copy), and its just-past cases
    every = (1.300, 0.300, 2.400, 0.700)
    # two components with no choice (r0_1 A, r0_2 A: pins in no conflict), each at least one CP-SAT model
    # (INFEASIBLE) and one z3 check (its core)
    solvers = {"cpsat_models": 2, "cpsat_infeasible": 2, "z3_checks": 2, "z3_cores": 2}
    fail = {"solvers": solvers,
            "metrics": {"access__findings": 2, "access__no_access__findings": 2, "access__conflict__findings": 0,
                        "access__inaccessible_pins": 2},
            "cores": [[f"{SALBUF}/A"], [f"{SALBUF}/A"]], "core_insts": [["r0_1/A"], ["r0_2/A"]],
            "pins": {"r0_1/A": {"legal": 0, "accessible": False}, "r0_2/A": {"legal": 0, "accessible": False},
                     "r0_0/A": {"accessible": True}}}
    write("002-salbuf-A-obs-over-every-point", {
        "args": ROW, "exit": 1, **fail,
        "note": "met1 OBS 1.30..2.40 x 0.30..0.70 over every landing pad of salbuf_1 A: no legal point; each of "
                "its two instances is a core naming exactly salbuf_1 A"}, add_obs(lib, SALBUF, "met1", every))
    # the check's candidate list of salbuf_1 A (the library as it is), checked against the geometry
    pts, shapes = points_of(lib, SALBUF, "A")
    assert list(shapes) == ["li1"] and len(shapes["li1"]) == 1, shapes          # one li1 rectangle
    x1, y1, x2, y2 = shapes["li1"][0]
    want = {(x, y) for x in axis(x1, x2, 230, 460) for y in axis(y1, y2, 170, 340)}
    assert {(x, y) for x, y, _m in pts} == want, (sorted(pts), sorted(want))
    ncand = len(want)
    legal = sorted((x, m) for x, _y, m in pts if m)
    # from the left the OBS leaves the rightmost point (its pads' left edges), from the right the leftmost
    last_l = max(r[0] for r in legal[-1][1]) - MET1_SPACING        # OBS right edge: that pad exactly at spacing
    last_r = min(r[2] for r in legal[0][1]) + MET1_SPACING         # OBS left edge
    assert legal[-1][0] - PAD_HALF_X - MET1_SPACING == last_l and legal[0][0] + PAD_HALF_X + MET1_SPACING == last_r
    side = {"left": (legal[-1][0], lambda e: (1.100, 0.300, e, 0.700), last_l, +GRID_NM,
                     "from the left over every point but x {x:.3f}"),
            "right": (legal[0][0], lambda e: (e, 0.300, 2.500, 0.700), last_r, -GRID_NM,
                      "from the right over every point but x {x:.3f}")}
    for n0, sd in ((3, "left"), (5, "right")):
        x, rect, edge, step, what = side[sd]
        for n, e, ok in ((n0, edge, True), (n0 + 1, edge + step, False)):
            text = add_obs(lib, SALBUF, "met1", rect(e / 1000))
            got = sum(1 for _x, _y, m in points_of(text, SALBUF, "A")[0] if m)
            assert got == (1 if ok else 0), (n, e, got)
            r = rect(e / 1000)
            note = (f"the PR pad of ({x / 1000:.3f}, 0.510) exactly 0.140 from the OBS: one legal point" if ok else
                    f"0.005 further: the PR pad of ({x / 1000:.3f}, 0.510) 0.135 from the OBS, no legal point left")
            exp = {"args": ROW, "exit": 0 if ok else 1,
                   "note": f"met1 OBS {r[0]:.3f}..{r[2]:.3f} x 0.30..0.70 {what.format(x=x / 1000)} of the "
                           f"{ncand} candidates of salbuf_1 A: {note}"}
            if ok:
                exp["metrics"] = {"access__findings": 0, "access__inaccessible_pins": 0}
                pin = {"legal": 1, "candidates": ncand, "accessible": True, "access": "L1M1_PR"}
                exp["pins"] = {"r0_1/A": pin, "r0_2/A": dict(pin)}
            else:
                exp.update(fail)
                exp["pins"] = {k: dict(v, **({"candidates": ncand} if k != "r0_0/A" else {}))
                               for k, v in fail["pins"].items()}
            write(f"{n:03d}-salbuf-A-obs-{sd}-{'leaves-one' if ok else '0p005-past'}", exp, text)

    # -- the cut inside the pin: one candidate (0.23, 2.55), the pin exactly the mcon (0.145..0.315 x 2.465..2.635)
    base = (0.145, 2.465, 0.315, 2.635)
    for n, r, ok, what in ((7, base, True, "the pin is exactly the cut: legal"),
                           (8, (0.150, 2.465, 0.315, 2.635), False, "left edge 0.005 in"),
                           (9, (0.145, 2.465, 0.310, 2.635), False, "right edge 0.005 in"),
                           (10, (0.145, 2.470, 0.315, 2.635), False, "bottom edge 0.005 in"),
                           (11, (0.145, 2.465, 0.315, 2.630), False, "top edge 0.005 in")):
        # the centre (down to 0.005) and the pin-edge coordinates (the via's li1 metal flush with an edge)
        # add candidates where they differ from the track: each off the cut's fit like the on-track one
        rn = [int(round(v * 1000)) for v in r]
        xs, ys = axis(rn[0], rn[2], 230, 460), axis(rn[1], rn[3], 170, 340)
        ncand = len(xs) * len(ys)
        exp = {"args": ["--row", "orl12t__pa_1"], "exit": 0 if ok else 1,
               "note": f"orl12t__pa_1 pin A li1 {r}: candidate x {sorted(v / 1000 for v in xs)} by y "
                       f"{sorted(v / 1000 for v in ys)} (on-track (0.23, 2.55), centre, pin edges); {what}",
               "pins": {"r0_0/A": {"candidates": ncand, "legal": 1 if ok else 0, "accessible": ok}}}
        if ok:
            exp["metrics"] = {"access__findings": 0, "access__pins": 1}
            exp["pins"]["r0_0/A"]["chosen"] = [0.23, 2.55, "li1"]
        else:
            exp["metrics"] = {"access__findings": 1, "access__no_access__findings": 1}
            exp["core_insts"] = [["r0_0/A"]]
        write(f"{n:03d}-cut-{'fits-the-pin' if ok else what.replace(' ', '-').replace('0.005', '0p005')}",
              exp, synth(macro("orl12t__pa_1", 2, {"A": [("li1", r)]})))

    # -- a conflict across a cell boundary: orl12t__pb_1 with pin A near its left edge, one legal point at
    # the pin's centre x_c (the on-track x 0.23 does not hold the cut); placed MY | R0 the two points face
    # each other 2 * x_c apart: L1M1_PR_R pads (0.23 wide) are 2 * (x_c - 0.115) apart, PR pads (0.29)
    # 2 * (x_c - 0.145); met1 spacing 0.14 -> x_c = 0.185 holds with PR_R on both sides, 0.180 does not.
    for n, xc, ok in ((12, 0.185, True), (13, 0.180, False)):
        r = (round(xc - 0.085, 3), 2.465, round(xc + 0.085, 3), 2.635)
        exp = {"args": ["--row", "orl12t__pb_1:MY,orl12t__pb_1"], "exit": 0 if ok else 1,
               "note": f"pin A li1 {r}, centre x {xc:.3f}: PR_R pads {2 * (xc - 0.115):.3f} apart across the "
                       f"boundary (met1 spacing 0.140)",
               "pins": {"r0_0/A": {"candidates": 2, "legal": 1}, "r0_1/A": {"candidates": 2, "legal": 1}}}
        if ok:
            exp["metrics"] = {"access__findings": 0, "access__inaccessible_pins": 0}
            exp["kinds"] = {"r0_0/A": "L1M1_PR_R", "r0_1/A": "L1M1_PR_R"}
        else:
            exp["metrics"] = {"access__findings": 1, "access__conflict__findings": 1, "access__inaccessible_pins": 2}
            exp["solvers"] = {"cpsat_models": 1, "cpsat_infeasible": 1, "z3_checks": 1, "z3_cores": 1}
            exp["core_insts"] = [["r0_0/A", "r0_1/A"]]
            exp["cores"] = [["orl12t__pb_1/A", "orl12t__pb_1/A"]]
        write(f"{n:03d}-neighbours-pads-{'at-spacing' if ok else '0p005-closer'}", exp,
              synth(macro("orl12t__pb_1", 2, {"A": [("li1", r)]})))

    # -- the geometry of tests/cases/access_openroad/002-obs: pin A li1 0.32..0.65 x 1.075..1.315 in a met1
    # OBS notch; candidates x {0.405, 0.565 pin edge, 0.46 half-track, 0.485 centre} by y {1.16, 1.23 pin
    # edge, 1.19 on-track, 1.195 centre}. t_one: notch x from 0.235, y 0.935..1.445: an L1M1_PR pad
    # (0.29 x 0.23) is 0.140 clear of the OBS only at y 1.19 and x >= 0.235 + 0.14 + 0.145 = 0.52: the one
    # legal point is (0.565, 1.19), pin edge in x (the via's li1 metal flush with the pin's right edge
    # 0.65), on-track in y -- OpenROAD's only point there, EncOpt / OnGrid. t_none: the notch 0.005
    # narrower each side (y 0.94..1.44): no pad 0.23 high fits in 0.50 - 2 * 0.14 = 0.22: none.
    orc = openroad_cases()
    cells = 'VERSION 5.7 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n' + "".join(
        orc.macro(name, orc.notch(orc.NOTCH_INSET + k * orc.GRID)) for name, k in (("t_one", 0), ("t_none", 1))
    ) + "END LIBRARY\n"
    ncand = len(axis(320, 650, 230, 460)) * len(axis(1075, 1315, 170, 340))      # u1 at x 0.92: same phases
    for n, cell, ok in ((15, "t_one", True), (16, "t_none", False)):
        exp = {"args": ["--kit", "sky130_fd_sc_hd", "--def", "{case}/input_def.txt"], "exit": 0 if ok else 1,
               "note": f"tests/cases/access_openroad/002-obs's {cell} (u1 at x 0.92, the kit's tracks): "
                       + ("one legal point, at the pin's edge (OpenROAD: one, EncOpt/OnGrid)" if ok else
                          "the notch 0.005 narrower each side: no legal point (OpenROAD: none, DRT-0073)"),
               "pins": {"u1/A": {"candidates": ncand, "legal": 1 if ok else 0, "accessible": ok},
                        "u1/Y": {"accessible": True}}}
        if ok:
            exp["metrics"] = {"access__findings": 0, "access__inaccessible_pins": 0, "access__pins": 2}
            exp["pins"]["u1/A"].update({"chosen": [1.485, 1.19, "li1"], "kind": "pin-edge/on-track",
                                        "access": "L1M1_PR"})
        else:
            exp["metrics"] = {"access__findings": 1, "access__no_access__findings": 1,
                              "access__inaccessible_pins": 1, "access__pins": 2}
            exp["solvers"] = {"cpsat_models": 1, "cpsat_infeasible": 1, "z3_checks": 1, "z3_cores": 1}
            exp["cores"] = [[f"{cell}/A"]]
            exp["core_insts"] = [["u1/A"]]
        write(f"{n:03d}-notch-{'one-pin-edge-point' if ok else '0p005-narrower-none'}", exp, cells,
              {"input_def.txt": orc.def_text("obs", 8, [("u1", cell, 920, "N")])})

    # -- the rows of the routed block: its placement only (a routed result is never committed: the DEF's
    #    VIAS, SPECIALNETS and NETS sections, the routing, are left out)
    dtext = placement_only(Path(a.def_).read_text())
    ncomp = int(re.search(r"COMPONENTS (\d+) ;", dtext).group(1))
    write("014-salha4-def-rows", {
        "args": ["--def", "{case}/input_def.txt"], "exit": 0,
        "note": "the routed block's rows (the placement of build/block/salha4.def, without its routing) with the library",
        "metrics": {"access__findings": 0, "access__inaccessible_pins": 0, "access__instances": ncomp}},
        lib, {"input_def.txt": dtext})

    # -- bad input
    bad = [("020-missing-lef", ["{case}/nothere.lef"], "no such LEF file", None, {}),
           ("021-lef-is-a-directory", ["{case}"], "is a directory", None, {}),
           ("022-lef-truncated-after-a-macro", [], "truncated LEF",
            lib[:lib.index("END orl12t__inv_1") + len("END orl12t__inv_1\n")], {}),
           ("023-unknown-cell", ["--cell", "orl12t__nope_1"], "unknown cell orl12t__nope_1", lib, {}),
           ("024-row-unknown-cell", ["--row", "orl12t__inv_1,orl12t__nope_1"], "unknown cell orl12t__nope_1", lib, {}),
           ("025-missing-def", ["--def", "{case}/nothere_def.txt"], "no such DEF file", lib, {}),
           ("026-def-truncated", ["--def", "{case}/input_def.txt"], "malformed DEF", lib,
            {"input_def.txt": dtext[:dtext.index("END COMPONENTS")]}),
           ("027-def-unknown-master", ["--def", "{case}/input_def.txt"], "not in the LEF", lib,
            {"input_def.txt": re.sub(r"(\n\s*- \S+ )orl12t__inv_1 ", r"\1orl12t__nope_1 ", dtext, count=1)}),
           ("028-report-folder-is-a-file", ["-o", "{case}/expected.json"], "cannot create the report folder", lib, {}),
           ("029-layers-malformed", ["--layers", "met1"], "give LO-HI", lib, {}),
           ("030-layers-unknown", ["--layers", "met1-met9"], "met9 is not a routing layer", lib, {}),
           ("031-def-is-a-directory", ["--def", "{case}"], "is a directory", lib, {}),
           ("032-no-tech-lef-for-another-library", [], "give the library's tech LEF",
            synth(macro("otherlib__x_1", 2, {"A": [("li1", base)]})).replace("orl12t", "otherlib"), {})]
    for name, args, msg, text, files in bad:
        write(name, {"args": args, "exit": 2, "stderr": msg, "note": "bad input: one line, exit 2"}, text, files)


if __name__ == "__main__":
    main()
