"""Write the numbered `overrowlint lefgds` cases in this folder.

Each case is a copy of the committed LEF (lib/orl12t/orl12t.lef) and of the generated GDS
(overrowlint.gen.library), both cut down to one cell, with one fault (or none): NNN-what/input.lef,
NNN-what/input.gdsii (GDSII; not named *.gds, which .gitignore hides), NNN-what/expected.json, and for
the schematic cases NNN-what/cells/<cell>/<cell>.spice. A LEF edit is an exact text replacement that
must match once, so a change of the committed LEF that moves the edited line fails here loudly.

expected.json: exit (0 clean, 1 findings, 2 bad input), cells {cell: {metric: count}} (every sub-check
count of the cell), pins [pin names the findings must name], stderr (bad input: text of the one
error line), args (extra arguments), lef / gds (the path given instead of input.lef / input.gdsii);
"{case}" stands for the case folder.

Run from the repository root: .venv/bin/python tests/cases/lefgds/make_cases.py
"""
from __future__ import annotations

import json
import shutil
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
sys.path.insert(0, str(ROOT))

import klayout.db as db  # noqa: E402

from overrowlint import template as T  # noqa: E402
from overrowlint.gen import library  # noqa: E402

LEF = ROOT / "lib" / "orl12t" / "orl12t.lef"
CHECKS = ("size", "pins", "labels", "obs", "types")
BUF = T.cell_name("salbuf")


def lef_of(cell: str) -> str:
    """The committed LEF cut down to its header (SITE) and one MACRO."""
    text = LEF.read_text()
    head = text.split("\nMACRO ", 1)[0] + "\n"
    start = text.index(f"\nMACRO {cell}\n") + 1
    end = text.index(f"\nEND {cell}\n", start) + len(f"\nEND {cell}\n")
    return head + text[start:end] + "\nEND LIBRARY\n"


def gds_of(cell: str) -> db.Layout:
    return library.build([cell])


def write_gds(ly: db.Layout, path: Path) -> None:
    opts = db.SaveLayoutOptions()
    opts.format = "GDS2"
    opts.gds2_write_timestamps = False
    ly.write(str(path), opts)


def edit(text: str, *pairs: tuple[str, str]) -> str:
    for old, new in pairs:
        assert text.count(old) == 1, f"LEF edit: {old!r} found {text.count(old)} times"
        text = text.replace(old, new)
    return text


def counts(cell: str, **nonzero) -> dict:
    c = {f"lefgds__{k}__findings": nonzero.get(k, 0) for k in CHECKS}
    c["lefgds__findings"] = sum(nonzero.values())
    return {cell: c}


CASES: list[dict] = []


def case(name, note, *, cell=BUF, lef=None, gds=None, exit=1, found=None, pins=(), args=(), stderr=None,
         files=("lef", "gds"), spice=None, paths=None):
    """lef: text edit (str -> str) of the cell's LEF; gds: edit (Layout -> None) of its GDS;
    found: {sub-check: count} of the cell (exit 1) -- exit 0 means every count 0."""
    CASES.append(dict(name=name, note=note, cell=cell, lef=lef, gds=gds, exit=exit, found=found or {},
                      pins=list(pins), args=list(args), stderr=stderr, files=files, spice=spice,
                      paths=paths or {}))


def _texts(ly, cell, layer):
    return ly.cell(cell).shapes(ly.layer(*layer))


def drop_label(name, layer):
    def f(ly):
        sh = _texts(ly, BUF, layer)
        hit = [s for s in sh.each() if s.is_text() and s.text.string == name]
        assert len(hit) == 1, name
        sh.erase(hit[0])
    return f


def add_label(name, layer, x, y):
    def f(ly):
        _texts(ly, BUF, layer).insert(db.Text(name, db.Trans(x, y)))
    return f


def drop_outline(ly):
    sh = ly.cell(BUF).shapes(ly.layer(*T.L_PRBOUNDARY))
    assert sh.size() == 1
    sh.clear()


A_RECT = "RECT 1.445 0.425 2.235 0.595 ;"
AB_RECT = "RECT 0.985 1.105 2.235 1.275 ;"
SIZE = "SIZE 3.680 BY 4.080 ;"

# ---------------------------------------------------------------- clean copies
case("001-ok-salbuf", "the committed LEF and the generated GDS of salbuf, unchanged", exit=0)
case("002-ok-inv", "inv_1 (CMOS: input A, output Y), unchanged", cell=T.cell_name("inv"), exit=0)
case("003-ok-tap", "tap_1 (VPB / VNB reached through the taps), unchanged", cell=T.cell_name("tap"), exit=0)
# ---------------------------------------------------------------- size (exact: 0.005 either way fails)
case("004-size-width-0p005-over", "SIZE width 3.685: 0.005 past the prBoundary",
     lef=lambda t: edit(t, (SIZE, "SIZE 3.685 BY 4.080 ;")), found={"size": 1})
case("005-size-width-0p005-under", "SIZE width 3.675: 0.005 short of the prBoundary",
     lef=lambda t: edit(t, (SIZE, "SIZE 3.675 BY 4.080 ;")), found={"size": 1})
case("006-size-height-0p005-over", "SIZE height 4.085",
     lef=lambda t: edit(t, (SIZE, "SIZE 3.680 BY 4.085 ;")), found={"size": 1})
case("007-size-height-0p005-under", "SIZE height 4.075",
     lef=lambda t: edit(t, (SIZE, "SIZE 3.680 BY 4.075 ;")), found={"size": 1})
case("008-size-changed-one-site", "the user's fault: SIZE changed by one site (4.140)",
     lef=lambda t: edit(t, (SIZE, "SIZE 4.140 BY 4.080 ;")), found={"size": 1})
case("009-origin-0p005", "ORIGIN 0.005 0: the LEF box shifted 0.005 off the prBoundary",
     lef=lambda t: edit(t, ("ORIGIN 0.000 0.000 ;", "ORIGIN 0.005 0.000 ;")), found={"size": 1})
case("010-gds-outline-missing", "GDS without its prBoundary 235/4",
     gds=drop_outline, found={"size": 1})
# ---------------------------------------------------------------- pins on their nets
case("011-pin-moved-off-shape", "the user's fault: pin A's li1 moved 0.2 um right, off its shape (and A's "
     "li1 left uncovered: obs)", lef=lambda t: edit(t, (A_RECT, "RECT 1.645 0.425 2.435 0.595 ;")),
     found={"pins": 1, "obs": 1}, pins=["A"])
case("012-pin-0p005-out-right", "pin A's li1 right edge 0.005 past its GDS shape",
     lef=lambda t: edit(t, (A_RECT, "RECT 1.445 0.425 2.240 0.595 ;")), found={"pins": 1}, pins=["A"])
case("013-pin-0p005-out-bottom", "pin A's li1 bottom edge 0.005 below its GDS shape",
     lef=lambda t: edit(t, (A_RECT, "RECT 1.445 0.420 2.235 0.595 ;")), found={"pins": 1}, pins=["A"])
case("014-pin-0p005-inside", "pin A's li1 0.005 inside its GDS shape: on its net (pins pass); the 0.005 "
     "strip left is under no pin or OBS (obs)",
     lef=lambda t: edit(t, (A_RECT, "RECT 1.445 0.425 2.230 0.595 ;")), found={"obs": 1})
case("015-pin-0p005-inside-strip-obs", "pin A 0.005 inside its shape and the strip in OBS: clean", exit=0,
     lef=lambda t: edit(t, (A_RECT, "RECT 1.445 0.425 2.230 0.595 ;"),
                        ("    LAYER li1 ;\n      RECT 0.375", "    LAYER li1 ;\n      RECT 2.230 0.425 2.235 0.595 ;\n      RECT 0.375")))
case("016-pin-on-other-net", "pin A also claims AB's li1 shape (GDS shape of another net)",
     lef=lambda t: edit(t, (f"        {A_RECT}\n", f"        {A_RECT}\n        {AB_RECT}\n")),
     found={"pins": 1}, pins=["A"])
case("017-met2-pin-0p005-out", "pin PC's met2 top edge 0.005 past its GDS shape",
     lef=lambda t: edit(t, ("RECT 1.940 1.975 2.200 3.370 ;", "RECT 1.940 1.975 2.200 3.375 ;")),
     found={"pins": 1}, pins=["PC"])
case("018-met1-pin-0p005-out", "pin OUT's met1 left edge 0.005 past its GDS shape",
     lef=lambda t: edit(t, ("RECT 0.315 2.435 2.975 2.665 ;", "RECT 0.310 2.435 2.975 2.665 ;")),
     found={"pins": 1}, pins=["OUT"])
case("019-nwell-pin-0p005-out", "pin VPB's nwell top 0.005 past the GDS nwell",
     lef=lambda t: edit(t, ("RECT 0.000 2.380 3.680 4.080 ;", "RECT 0.000 2.380 3.680 4.085 ;")),
     found={"pins": 1}, pins=["VPB"])
case("020-pwell-pin-0p005-into-nwell", "pin VNB's pwell top 0.005 into the nwell (pwell: outside nwell)",
     lef=lambda t: edit(t, ("RECT 0.000 0.000 3.680 2.380 ;", "RECT 0.000 0.000 3.680 2.385 ;")),
     found={"pins": 1}, pins=["VNB"])
case("045-pin-without-shape", "pin OUTB's PORT emptied: no shape (and OUTB's met1 under no pin: obs)",
     lef=lambda t: edit(t, ("      LAYER met1 ;\n        RECT 0.705 2.805 3.365 3.035 ;\n", "")),
     found={"pins": 1, "obs": 1}, pins=["OUTB"])
case("021-gds-label-missing", "GDS without pin A's label: the LEF pin A names no GDS net",
     gds=drop_label("A", T.L_LI_LABEL), found={"pins": 1}, pins=["A"])
# ---------------------------------------------------------------- GDS labels in the LEF
case("022-gds-label-not-in-lef", "a GDS label X (li1) on an internal li1 shape: no LEF pin X",
     gds=add_label("X", T.L_LI_LABEL, 460, 2000), found={"labels": 1}, pins=["X"])
case("023-lef-pin-removed", "LEF without PIN AB: its GDS label (labels), schematic port (types) and li1 "
     "(obs) are left without it",
     lef=lambda t: edit(t, ("  PIN AB\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n    PORT\n      LAYER li1 ;\n"
                            f"        {AB_RECT}\n    END\n  END AB\n", "")),
     found={"labels": 1, "types": 1, "obs": 1}, pins=["AB"])
# ---------------------------------------------------------------- OBS
case("024-obs-removed", "the user's fault: one li1 OBS rectangle removed",
     lef=lambda t: edit(t, ("      RECT 1.295 1.515 1.465 2.665 ;\n", "")), found={"obs": 1})
case("025-obs-0p005-short", "one li1 OBS rectangle 0.005 short of its GDS shape",
     lef=lambda t: edit(t, ("RECT 1.295 1.515 1.465 2.665 ;", "RECT 1.295 1.515 1.465 2.660 ;")),
     found={"obs": 1})
case("026-obs-0p005-over", "one li1 OBS rectangle 0.005 larger than its GDS shape: clean", exit=0,
     lef=lambda t: edit(t, ("RECT 1.295 1.515 1.465 2.665 ;", "RECT 1.295 1.515 1.465 2.670 ;")))
case("027-obs-met1-removed", "one met1 OBS rectangle removed",
     lef=lambda t: edit(t, ("      RECT 1.725 1.975 2.200 2.295 ;\n", "")), found={"obs": 1})
# ---------------------------------------------------------------- DIRECTION / USE against the schematic
case("028-direction-input-as-output", "pin A DIRECTION OUTPUT (schematic: input rail)",
     lef=lambda t: edit(t, ("  PIN A\n    DIRECTION INPUT ;", "  PIN A\n    DIRECTION OUTPUT ;")),
     found={"types": 1}, pins=["A"])
case("029-direction-output-as-input", "pin OUT DIRECTION INPUT (schematic: output)",
     lef=lambda t: edit(t, ("  PIN OUT\n    DIRECTION OUTPUT ;", "  PIN OUT\n    DIRECTION INPUT ;")),
     found={"types": 1}, pins=["OUT"])
case("030-use-clock-as-signal", "pin PC USE SIGNAL (schematic: the power-clock, CLOCK)",
     lef=lambda t: edit(t, ("    USE CLOCK ;", "    USE SIGNAL ;")), found={"types": 1}, pins=["PC"])
case("031-use-power-as-ground", "pin VPB USE GROUND (schematic: VPB POWER)",
     lef=lambda t: edit(t, ("  PIN VPB\n    DIRECTION INOUT ;\n    USE POWER ;",
                            "  PIN VPB\n    DIRECTION INOUT ;\n    USE GROUND ;")),
     found={"types": 1}, pins=["VPB"])
case("032-schematic-extra-port", "a schematic with a port EN the LEF and cells.py lack (and that reaches no device)",
     spice=lambda s: edit(s, (f".subckt {BUF} A AB PC OUT OUTB VGND VNB VPB VPWR",
                              f".subckt {BUF} A AB PC OUT OUTB VGND VNB VPB VPWR EN")),
     args=["--cells-dir", "{case}/cells"], found={"types": 3}, pins=["EN"])
case("033-schematic-input-on-drain", "a schematic where input A reaches a drain (XN1's drain and gate swapped)",
     spice=lambda s: edit(s, ("XN1 OUT A PC VNB", "XN1 A OUT PC VNB")),
     args=["--cells-dir", "{case}/cells"], found={"types": 1})
# ---------------------------------------------------------------- bad input: one line, exit 2
case("034-missing-gds", "input.gdsii absent", files=("lef",), exit=2, stderr="no such GDS file")
case("035-missing-lef", "input.lef absent", files=("gds",), exit=2, stderr="no such LEF file")
case("036-truncated-gds", "the GDS cut in half", gds="truncate", exit=2, stderr="unreadable GDS")
case("037-malformed-lef", "the LEF cut inside PIN A", exit=2, stderr="malformed LEF",
     lef=lambda t: t.split("  END A\n", 1)[0])
case("038-unknown-cell", "--cell of a cell the LEF lacks", args=["--cell", "orl12t__nope_1"], exit=2,
     stderr="unknown cell orl12t__nope_1")
case("039-gds-is-directory", "--gds names a folder", paths={"gds": "{case}"}, exit=2, stderr="is a directory")
case("040-lef-is-directory", "the LEF argument names a folder", paths={"lef": "{case}"}, exit=2,
     stderr="is a directory")
case("041-unknown-lef-layer", "pin A on a layer met9 that no GDS layer stands for",
     lef=lambda t: edit(t, ("  PIN A\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n    PORT\n      LAYER li1 ;",
                            "  PIN A\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n    PORT\n      LAYER met9 ;")),
     exit=2, stderr="pin layer met9 has no GDS layer")
case("042-malformed-schematic", "a schematic whose .subckt has no .ends", exit=2, stderr="malformed SPICE",
     spice=lambda s: s.replace(f".ends {BUF}", ""), args=["--cells-dir", "{case}/cells"])
case("043-missing-schematic-folder", "--cells-dir names no folder", args=["--cells-dir", "{case}/nocells"],
     exit=2, stderr="no such schematic folder")
case("044-lef-cut-after-macro-end", "the LEF cut right after the MACRO's END (END LIBRARY lost)", exit=2,
     stderr="truncated LEF", lef=lambda t: t.replace("\nEND LIBRARY\n", "\n"))


def write_case(c: dict) -> None:
    d = HERE / c["name"]
    if d.exists():
        shutil.rmtree(d)
    d.mkdir()
    cell = c["cell"]
    if "lef" in c["files"]:
        text = lef_of(cell)
        if c["lef"]:
            text = c["lef"](text)
        (d / "input.lef").write_text(text)
    if "gds" in c["files"]:
        ly = gds_of(cell)
        if callable(c["gds"]):
            c["gds"](ly)
        write_gds(ly, d / "input.gdsii")
        if c["gds"] == "truncate":
            raw = (d / "input.gdsii").read_bytes()
            (d / "input.gdsii").write_bytes(raw[: len(raw) // 2])
    if c["spice"]:
        src = ROOT / "cells" / cell / f"{cell}.spice"
        (d / "cells" / cell).mkdir(parents=True)
        (d / "cells" / cell / f"{cell}.spice").write_text(c["spice"](src.read_text()))
    exp = {"exit": c["exit"], "note": c["note"]}
    if c["args"]:
        exp["args"] = c["args"]
    exp.update(c["paths"])
    if c["exit"] == 2:
        exp["stderr"] = c["stderr"]
    else:
        exp["cells"] = counts(cell, **c["found"])
        exp["pins"] = c["pins"]
    (d / "expected.json").write_text(json.dumps(exp, indent=1, sort_keys=True) + "\n")


def main() -> int:
    names = [c["name"] for c in CASES]
    assert len(set(names)) == len(names)
    for old in HERE.iterdir():
        if old.is_dir() and old.name[:3].isdigit() and old.name not in names:
            shutil.rmtree(old)
    for c in CASES:
        write_case(c)
    print(f"wrote {len(CASES)} cases in {HERE}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
