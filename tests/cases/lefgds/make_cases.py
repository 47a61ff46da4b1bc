"""Write the numbered `overrowlint lefgds` cases in this folder (no GDS is committed).

A case folder holds two small JSON files:
  case.json      the input, rebuilt by tests/checks/test_lefgds.py in pytest's tmp_path at test time:
                 cell (the one cell kept), lef: edits of the committed LEF (lib/orl12t/orl12t.lef, cut
                 down to its header and that MACRO) -- each {"old", "new"} an exact text replacement that
                 must match once, or {"cut_before": text}; "absent" for no LEF; gds: edits of the cell's
                 GDS generated NOW (overrowlint.gen.library.build, klayout.db): drop_label / add_label /
                 drop_outline (layers named by their overrowlint/template.py constant), or a rule
                 ("absent", "truncate_half", "empty"); spice: edits of cells/<cell>/<cell>.spice (copied
                 into tmp_path/cells); args (extra arguments; "{tmp}" is the case's tmp_path, "{cells}"
                 its schematic folder); paths {lef|gds: path given instead}; fingerprint: sha256 of the
                 cell's LEF MACRO text and of its fresh GDS geometry when the edits were derived.
  expected.json  exit (0 clean, 1 findings, 2 bad input), cells {cell: {metric: count}} (every sub-check
                 count of the cell), pins [pin names the findings must name], stderr (bad input: text
                 of the one error line).

Every coordinate in the edits is derived here from the committed LEF and the GDS generated now (pin
rectangles whose edge lies on the net's boundary, OBS rectangles whose strip nothing else covers, a
point on an internal li1 shape); a case whose edit depends on the layout carries a fingerprint, and
the test fails (naming this script) when the layout or the LEF changed since: re-run

    .venv/bin/python tests/cases/lefgds/make_cases.py

from the repository root. It rewrites every case folder, then runs the cases
(tests/checks/test_lefgds.py::test_case) and fails unless each still gives its expected result.
"""
from __future__ import annotations

import hashlib
import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import klayout.db as db  # noqa: E402

from overrowlint import template as T  # noqa: E402
from overrowlint.gen import library  # noqa: E402

LEF = ROOT / "lib" / "orl12t" / "orl12t.lef"
CELLS = ROOT / "cells"
CHECKS = ("size", "pins", "labels", "obs", "types")
BUF, INV, TAP = T.cell_name("salbuf"), T.cell_name("inv"), T.cell_name("tap")
STEP = 5          # nm: the just-past step (0.005 um, the manufacturing grid)
RERUN = "re-run .venv/bin/python tests/cases/lefgds/make_cases.py"


# ============================================================ inputs (used by the test at test time too)
def lef_of(cell: str) -> str:
    """The committed LEF cut down to its header (SITE) and one MACRO."""
    text = LEF.read_text()
    head = text.split("\nMACRO ", 1)[0] + "\n"
    start = text.index(f"\nMACRO {cell}\n") + 1
    end = text.index(f"\nEND {cell}\n", start) + len(f"\nEND {cell}\n")
    return head + text[start:end] + "\nEND LIBRARY\n"


def gds_of(cell: str) -> db.Layout:
    """The cell's GDS generated now from the current sources."""
    return library.build([cell])


def write_gds(ly: db.Layout, path: Path) -> None:
    opts = db.SaveLayoutOptions()
    opts.format = "GDS2"
    opts.gds2_write_timestamps = False
    ly.write(str(path), opts)


def _sha(text: str) -> str:
    return hashlib.sha256(text.encode()).hexdigest()


def fingerprint(cell: str, ly: db.Layout | None = None, lef_text: str | None = None) -> dict:
    """sha256 of the cell's committed LEF MACRO text and of its fresh GDS (every shape and text, flat);
    ly / lef_text: another layout / LEF text of the cell instead."""
    ly = ly or gds_of(cell)
    c = ly.cell(cell)
    rows = []
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        it = c.begin_shapes_rec(li)
        while not it.at_end():
            s, tr = it.shape(), it.trans()
            if s.is_text():
                rows.append(f"{info.layer}/{info.datatype} T {s.text.transformed(tr)}")
            elif s.is_box() or s.is_polygon() or s.is_path():
                rows.append(f"{info.layer}/{info.datatype} P {s.polygon.transformed(tr)}")
            it.next()
    return {"lef_macro_sha256": _sha(lef_of(cell) if lef_text is None else lef_text), "gds_cell_sha256": _sha("\n".join(sorted(rows)))}


def _layer(name: str) -> int:
    return getattr(T, name)


def apply_text(text: str, ops: list[dict], what: str) -> str:
    for op in ops:
        if "cut_before" in op:
            n = text.count(op["cut_before"])
            assert n == 1, f"{what} edit: {op['cut_before']!r} found {n} times ({RERUN})"
            text = text.split(op["cut_before"], 1)[0]
        else:
            n = text.count(op["old"])
            assert n == 1, f"{what} edit: {op['old']!r} found {n} times ({RERUN})"
            text = text.replace(op["old"], op["new"])
    return text


def apply_gds(ly: db.Layout, cell: str, ops: list[dict]) -> None:
    c = ly.cell(cell)
    for op in ops:
        if op["op"] == "drop_label":
            sh = c.shapes(ly.layer(*_layer(op["layer"])))
            hit = [s for s in sh.each() if s.is_text() and s.text.string == op["text"]]
            assert len(hit) == 1, f"GDS edit: label {op['text']} on {op['layer']} found {len(hit)} times ({RERUN})"
            sh.erase(hit[0])
        elif op["op"] == "add_label":
            c.shapes(ly.layer(*_layer(op["layer"]))).insert(db.Text(op["text"], db.Trans(*op["at"])))
        elif op["op"] == "drop_outline":
            sh = c.shapes(ly.layer(*_layer(op["layer"])))
            assert sh.size() == 1, f"GDS edit: {sh.size()} outline shapes on {op['layer']} ({RERUN})"
            sh.clear()
        else:
            raise AssertionError(f"unknown GDS edit {op}")


def build_inputs(spec: dict, tmp: Path) -> dict:
    """The case's inputs written into tmp: {"lef", "gds", "args"} (paths as given to the command)."""
    cell = spec["cell"]
    sub = {"{tmp}": str(tmp), "{cells}": str(tmp / "cells")}

    def s(v: str) -> str:
        for k, x in sub.items():
            v = v.replace(k, x)
        return v

    lef, gds = tmp / "input.lef", tmp / "input.gds"
    if spec.get("lef") != "absent":
        lef.write_text(apply_text(lef_of(cell), spec.get("lef", []), "LEF"))
    rule = spec.get("gds", [])
    if rule != "absent":
        if rule == "empty":
            gds.write_bytes(b"")
        else:
            ly = gds_of(cell)
            if isinstance(rule, list):
                apply_gds(ly, cell, rule)
            write_gds(ly, gds)
            if rule == "truncate_half":
                raw = gds.read_bytes()
                gds.write_bytes(raw[: len(raw) // 2])
            else:
                assert isinstance(rule, list), f"unknown GDS rule {rule!r}"
    if "spice" in spec:
        d = tmp / "cells" / cell
        d.mkdir(parents=True)
        src = (CELLS / cell / f"{cell}.spice").read_text()
        (d / f"{cell}.spice").write_text(apply_text(src, spec["spice"], "SPICE"))
    args = [s(a) for a in spec.get("args", [])]
    if "--cells-dir" not in args:
        args += ["--cells-dir", str(CELLS)]
    paths = spec.get("paths", {})
    return {"lef": s(paths.get("lef", str(lef))), "gds": s(paths.get("gds", str(gds))), "args": args}


# ============================================================ geometry of the current library
def _um(v: int) -> str:
    return f"{v / 1000:.3f}"


def bare(txt: str) -> str:
    """'RECT 1 2 3 4 ;' -> '(1 2 3 4)' for the notes."""
    return "(" + txt.removeprefix("RECT ").removesuffix(" ;") + ")"


def rect_line(b: tuple[int, int, int, int]) -> str:
    return "RECT " + " ".join(_um(v) for v in b) + " ;"


_RECT = re.compile(r"^\s*RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;\s*$")


class Geo:
    """One cell: its committed LEF text (pins / OBS rectangles as text lines) and its fresh GDS."""

    def __init__(self, cell: str):
        from overrowlint.checks import lefgds
        self.cell = cell
        self.text = lef_of(cell)
        self.ly = gds_of(cell)
        self.g = lefgds.GdsCell(self.ly, self.ly.cell(cell), lefgds.PROFILES[T.LIBRARY])

    def block(self, pin: str | None) -> str:
        """The text of PIN pin ... END pin, or of the OBS block (pin None)."""
        if pin is None:
            start = self.text.index("\n  OBS\n") + 1
            return self.text[start:self.text.index("\n  END\n", start) + len("\n  END\n")]
        start = self.text.index(f"\n  PIN {pin}\n") + 1
        return self.text[start:self.text.index(f"\n  END {pin}\n", start) + len(f"\n  END {pin}\n")]

    def rects(self, pin: str | None, layer: str) -> list[tuple[str, tuple[int, int, int, int]]]:
        """(line text without indentation, box nm) of every RECT of pin (None: OBS) on layer."""
        out, cur = [], None
        for line in self.block(pin).splitlines():
            w = line.split()
            if w and w[0] == "LAYER":
                cur = w[1]
            elif (m := _RECT.match(line)) and cur == layer:
                out.append((line.strip(), tuple(round(float(v) * 1000) for v in m.groups())))
        return out

    def line_of(self, pin: str | None, rect_text: str) -> str:
        """The whole indented line (with its newline) of a RECT, unique in the LEF."""
        lines = [l + "\n" for l in self.block(pin).splitlines() if l.strip() == rect_text]
        assert len(lines) == 1 and self.text.count(lines[0]) == 1, (pin, rect_text)
        return lines[0]

    @staticmethod
    def region(boxes) -> db.Region:
        r = db.Region()
        for b in boxes:
            r.insert(db.Box(*b))
        return r.merged()

    def net(self, pin: str, layer: str) -> db.Region:
        return self.g.net(pin).get(layer, db.Region())

    def cover(self, layer: str, drop=None, add=()) -> db.Region:
        """Every LEF pin and OBS rectangle on layer, without box `drop`, with boxes `add`."""
        boxes = [b for p in self.pins() for _t, b in self.rects(p, layer)] + [b for _t, b in self.rects(None, layer)]
        if drop is not None:
            boxes.remove(drop)
        return self.region(boxes + list(add))

    def pins(self) -> list[str]:
        return re.findall(r"^  PIN (\S+)$", self.text, flags=re.M)


def moved(b, side: str, d: int):
    l, bo, r, t = b
    return {"left": (l - d, bo, r, t), "right": (l, bo, r + d, t),
            "bottom": (l, bo - d, r, t), "top": (l, bo, r, t + d)}[side]


def strip(b, side: str, d: int):
    """The d-wide strip of box b along its side (inside b)."""
    l, bo, r, t = b
    return {"left": (l, bo, l + d, t), "right": (r - d, bo, r, t),
            "bottom": (l, bo, r, bo + d), "top": (l, t - d, r, t)}[side]


def pin_edge(geo: Geo, pin: str, layer: str, side: str, inside_too: bool = False):
    """The first RECT of pin on layer whose side, moved STEP outward, leaves the GDS net (a pins
    finding); with inside_too also: moved STEP inward, the strip left is under no other pin / OBS
    rectangle but on GDS shapes of the layer (an obs finding, pins clean)."""
    net = geo.net(pin, layer)
    others = lambda b: [x for _t, x in geo.rects(pin, layer) if x != b]
    for txt, b in geo.rects(pin, layer):
        if (geo.region(others(b) + [moved(b, side, STEP)]) - net).is_empty():
            continue
        if inside_too:
            s = geo.region([strip(b, side, STEP)])
            left = (s & geo.g.shapes[layer]) - geo.cover(layer, drop=b)
            if left.is_empty():
                continue
        return txt, b
    raise AssertionError(f"no RECT of pin {pin} on {layer} whose {side} edge lies on its net's boundary ({geo.cell})")


def obs_needed(geo: Geo, layer: str, side: str | None):
    """The first OBS RECT on layer whose removal (side None) or STEP-strip along side leaves GDS shapes
    of the layer under no pin / OBS rectangle."""
    for txt, b in geo.rects(None, layer):
        area = geo.region([b if side is None else strip(b, side, STEP)])
        if not ((area & geo.g.shapes[layer]) - geo.cover(layer, drop=b)).is_empty():
            return txt, b
    raise AssertionError(f"no OBS RECT on {layer} that alone covers GDS shapes ({geo.cell})")


def obs_point(geo: Geo, layer: str) -> tuple[list[int], str]:
    """The centre of the first OBS RECT on layer that lies on a GDS shape of the layer, and the pin whose
    net that shape is ("" for none). (Every li1 shape of salbuf is on some pin's net since ac1b7c6.)"""
    for _t, b in geo.rects(None, layer):
        c = db.Box(*b).center()
        probe = db.Region(db.Box(c.x - 1, c.y - 1, c.x + 1, c.y + 1))
        if (probe & geo.g.shapes[layer]).is_empty():
            continue
        on = [p for p in geo.pins() if not (probe & geo.net(p, layer)).is_empty()]
        return [c.x, c.y], "".join(on[:1])
    raise AssertionError(f"no {layer} shape under an OBS RECT ({geo.cell})")


# ============================================================ the cases
CASES: list[dict] = []


def counts(cell: str, **nonzero) -> dict:
    c = {f"lefgds__{k}__findings": nonzero.get(k, 0) for k in CHECKS}
    c["lefgds__findings"] = sum(nonzero.values())
    return {cell: c}


def case(name, note, *, cell=BUF, lef=(), gds=(), spice=None, exit=1, found=None, pins=(), args=(),
         stderr=None, paths=None, geometry=False):
    """lef / spice: text edits; gds: GDS edits or a rule; found: {sub-check: count} of the cell (exit 1;
    exit 0 means every count 0); geometry: the edit's values were derived from the layout (fingerprint)."""
    spec = {"cell": cell, "note": note}
    if lef:
        spec["lef"] = lef if isinstance(lef, str) else list(lef)
    if gds:
        spec["gds"] = gds if isinstance(gds, str) else list(gds)
    if spice is not None:
        spec["spice"] = list(spice)
    if args:
        spec["args"] = list(args)
    if paths:
        spec["paths"] = paths
    if geometry:
        spec["fingerprint"] = fingerprint(cell)
    exp = {"exit": exit}
    if exit == 2:
        exp["stderr"] = stderr
    else:
        exp["cells"] = counts(cell, **(found or {}))
        exp["pins"] = list(pins)
    CASES.append({"name": name, "case": spec, "expected": exp})


def rep(old: str, new: str) -> dict:
    return {"old": old, "new": new}


def redraw(geo: Geo, pin: str | None, txt: str, box) -> dict:
    """The edit turning the RECT line txt of pin (None: OBS) into box (its whole indented line)."""
    line = geo.line_of(pin, txt)
    return rep(line, line.replace(txt, rect_line(box)))


def define_cases() -> None:
    CASES.clear()
    geo = Geo(BUF)
    t = geo.text
    size = re.search(r"\n  SIZE (\S+) BY (\S+) ;\n", t[t.index("\nMACRO "):])      # the MACRO's, not the SITE's
    w, h = round(float(size.group(1)) * 1000), round(float(size.group(2)) * 1000)
    SIZE = f"SIZE {_um(w)} BY {_um(h)} ;"
    S = lambda ww, hh: rep(SIZE, f"SIZE {_um(ww)} BY {_um(hh)} ;")

    # ------------------------------------------------------------ clean copies
    case("001-ok-salbuf", "the committed LEF and the GDS of salbuf generated now, unchanged", exit=0)
    case("002-ok-inv", "inv_1 (CMOS: input A, output Y), unchanged", cell=INV, exit=0)
    case("003-ok-tap", "tap_1 (VPB / VNB reached through the taps), unchanged", cell=TAP, exit=0)
    # ------------------------------------------------------------ size (exact: 0.005 either way fails)
    case("004-size-width-0p005-over", f"SIZE width {_um(w + STEP)}: 0.005 past the prBoundary",
         lef=[S(w + STEP, h)], found={"size": 1}, geometry=True)
    case("005-size-width-0p005-under", f"SIZE width {_um(w - STEP)}: 0.005 short of the prBoundary",
         lef=[S(w - STEP, h)], found={"size": 1}, geometry=True)
    case("006-size-height-0p005-over", f"SIZE height {_um(h + STEP)}",
         lef=[S(w, h + STEP)], found={"size": 1}, geometry=True)
    case("007-size-height-0p005-under", f"SIZE height {_um(h - STEP)}",
         lef=[S(w, h - STEP)], found={"size": 1}, geometry=True)
    site = round(T.SITE_W * 1000)
    case("008-size-changed-one-site", f"the user's fault: SIZE changed by one site ({_um(w + site)})",
         lef=[S(w + site, h)], found={"size": 1}, geometry=True)
    case("009-origin-0p005", "ORIGIN 0.005 0: the LEF box shifted 0.005 off the prBoundary",
         lef=[rep("ORIGIN 0.000 0.000 ;", "ORIGIN 0.005 0.000 ;")], found={"size": 1}, geometry=True)
    case("010-gds-outline-missing", "GDS without its prBoundary (template.L_PRBOUNDARY)",
         gds=[{"op": "drop_outline", "layer": "L_PRBOUNDARY"}], found={"size": 1})
    # ------------------------------------------------------------ pins on their nets
    a_rects = geo.rects("A", "li1")
    mv = [redraw(geo, "A", txt, (b[0] + 200, b[1], b[2] + 200, b[3])) for txt, b in a_rects]
    case("011-pin-moved-off-shape", "the user's fault: every li1 RECT of pin A moved 0.2 um right, off its "
         "shape (and A's li1 left uncovered: obs)", lef=mv, found={"pins": 1, "obs": 1}, pins=["A"], geometry=True)
    txt, b = pin_edge(geo, "A", "li1", "right", inside_too=True)
    case("012-pin-0p005-out-right", f"pin A's li1 {bare(txt)}: right edge 0.005 past its GDS shape",
         lef=[redraw(geo, "A", txt, moved(b, "right", STEP))], found={"pins": 1}, pins=["A"], geometry=True)
    inside = redraw(geo, "A", txt, moved(b, "right", -STEP))
    case("014-pin-0p005-inside", f"pin A's li1 {bare(txt)}: right edge 0.005 inside its GDS shape: on its net "
         "(pins pass); the 0.005 strip left is under no pin or OBS (obs)",
         lef=[inside], found={"obs": 1}, geometry=True)
    case("015-pin-0p005-inside-strip-obs", "pin A 0.005 inside its shape (as 014) and the strip in OBS: clean",
         exit=0, geometry=True,
         lef=[inside, rep("  OBS\n    LAYER li1 ;\n",
                                    f"  OBS\n    LAYER li1 ;\n      {rect_line(strip(b, 'right', STEP))}\n")])
    txt, b = pin_edge(geo, "A", "li1", "bottom")
    case("013-pin-0p005-out-bottom", f"pin A's li1 {bare(txt)}: bottom edge 0.005 below its GDS shape",
         lef=[redraw(geo, "A", txt, moved(b, "bottom", STEP))], found={"pins": 1}, pins=["A"], geometry=True)
    ab_txt, _b = geo.rects("AB", "li1")[0]
    a_line = geo.line_of("A", a_rects[-1][0])
    case("016-pin-on-other-net", f"pin A also claims AB's li1 {bare(ab_txt)} (GDS shape of another net)",
         lef=[rep(a_line, a_line + a_line.replace(a_rects[-1][0], ab_txt))],
         found={"pins": 1}, pins=["A"], geometry=True)
    txt, b = pin_edge(geo, "PC", "met2", "top")
    case("017-met2-pin-0p005-out", f"pin PC's met2 {bare(txt)}: top edge 0.005 past its GDS shape",
         lef=[redraw(geo, "PC", txt, moved(b, "top", STEP))], found={"pins": 1}, pins=["PC"], geometry=True)
    txt, b = pin_edge(geo, "OUT", "met1", "left")
    case("018-met1-pin-0p005-out", f"pin OUT's met1 {bare(txt)}: left edge 0.005 past its GDS shape",
         lef=[redraw(geo, "OUT", txt, moved(b, "left", STEP))],
         found={"pins": 1}, pins=["OUT"], geometry=True)
    txt, b = pin_edge(geo, "VPB", "nwell", "top")
    case("019-nwell-pin-0p005-out", f"pin VPB's nwell {bare(txt)}: top 0.005 past the GDS nwell",
         lef=[redraw(geo, "VPB", txt, moved(b, "top", STEP))],
         found={"pins": 1}, pins=["VPB"], geometry=True)
    txt, b = pin_edge(geo, "VNB", "pwell", "top")
    case("020-pwell-pin-0p005-into-nwell", f"pin VNB's pwell {bare(txt)}: top 0.005 into the nwell (pwell: outside nwell)",
         lef=[redraw(geo, "VNB", txt, moved(b, "top", STEP))],
         found={"pins": 1}, pins=["VNB"], geometry=True)
    outb = geo.block("OUTB")
    port = outb[outb.index("    PORT\n") + len("    PORT\n"):outb.index("    END\n")]
    case("045-pin-without-shape", "pin OUTB's PORT emptied: no shape (and OUTB's met1 under no pin: obs)",
         lef=[rep(outb, outb.replace(port, ""))], found={"pins": 1, "obs": 1}, pins=["OUTB"], geometry=True)
    case("021-gds-label-missing", "GDS without pin A's li1 label: the LEF pin A names no GDS net",
         gds=[{"op": "drop_label", "text": "A", "layer": "L_LI_LABEL"}], found={"pins": 1}, pins=["A"])
    # ------------------------------------------------------------ GDS labels in the LEF
    at, net = obs_point(geo, "li1")
    case("022-gds-label-not-in-lef", f"a GDS label X (li1) at ({_um(at[0])}, {_um(at[1])}) on an li1 shape "
         f"under OBS (net {net or 'of no pin'}): no LEF pin X",
         gds=[{"op": "add_label", "text": "X", "layer": "L_LI_LABEL", "at": at}],
         found={"labels": 1}, pins=["X"], geometry=True)
    case("023-lef-pin-removed", "LEF without PIN AB: its GDS label (labels), schematic port (types) and li1 "
         "(obs) are left without it", lef=[rep(geo.block("AB"), "")],
         found={"labels": 1, "types": 1, "obs": 1}, pins=["AB"], geometry=True)
    # ------------------------------------------------------------ OBS
    txt, b = obs_needed(geo, "li1", "top")
    line = geo.line_of(None, txt)
    case("024-obs-removed", f"the user's fault: the li1 OBS {bare(txt)} removed", lef=[rep(line, "")],
         found={"obs": 1}, geometry=True)
    case("025-obs-0p005-short", f"the li1 OBS {bare(txt)} 0.005 short of its GDS shape (top)",
         lef=[redraw(geo, None, txt, moved(b, "top", -STEP))], found={"obs": 1}, geometry=True)
    case("026-obs-0p005-over", f"the li1 OBS {bare(txt)} 0.005 larger than its GDS shape (top): clean", exit=0,
         lef=[redraw(geo, None, txt, moved(b, "top", STEP))], geometry=True)
    txt, _b = obs_needed(geo, "met1", None)
    case("027-obs-met1-removed", f"the met1 OBS {bare(txt)} removed", lef=[rep(geo.line_of(None, txt), "")],
         found={"obs": 1}, geometry=True)
    # ------------------------------------------------------------ DIRECTION / USE against the schematic
    case("028-direction-input-as-output", "pin A DIRECTION OUTPUT (schematic: input rail)",
         lef=[rep("  PIN A\n    DIRECTION INPUT ;", "  PIN A\n    DIRECTION OUTPUT ;")],
         found={"types": 1}, pins=["A"])
    case("029-direction-output-as-input", "pin OUT DIRECTION INPUT (schematic: output)",
         lef=[rep("  PIN OUT\n    DIRECTION OUTPUT ;", "  PIN OUT\n    DIRECTION INPUT ;")],
         found={"types": 1}, pins=["OUT"])
    case("030-use-clock-as-signal", "pin PC USE SIGNAL (schematic: the power-clock, CLOCK)",
         lef=[rep("    USE CLOCK ;", "    USE SIGNAL ;")], found={"types": 1}, pins=["PC"])
    case("031-use-power-as-ground", "pin VPB USE GROUND (schematic: VPB POWER)",
         lef=[rep("  PIN VPB\n    DIRECTION INOUT ;\n    USE POWER ;", "  PIN VPB\n    DIRECTION INOUT ;\n    USE GROUND ;")],
         found={"types": 1}, pins=["VPB"])
    sub = f".subckt {BUF} A AB PC OUT OUTB VGND VNB VPB VPWR"
    case("032-schematic-extra-port", "a schematic with a port EN the LEF and cells.py lack (and that reaches "
         "no device)", spice=[rep(sub + "\n", sub + " EN\n")], args=["--cells-dir", "{cells}"],
         found={"types": 3}, pins=["EN"])
    case("033-schematic-input-on-drain", "a schematic where input A reaches a drain (XN1's drain and gate swapped)",
         spice=[rep("XN1 OUT A PC VNB", "XN1 A OUT PC VNB")], args=["--cells-dir", "{cells}"], found={"types": 1})
    # ------------------------------------------------------------ bad input: one line, exit 2
    case("034-missing-gds", "no GDS file at the given path", gds="absent", exit=2, stderr="no such GDS file")
    case("035-missing-lef", "no LEF file at the given path", lef="absent", exit=2, stderr="no such LEF file")
    case("036-truncated-gds", "the generated GDS cut in half", gds="truncate_half", exit=2, stderr="unreadable GDS")
    case("037-malformed-lef", "the LEF cut inside PIN A", exit=2, stderr="malformed LEF",
         lef=[{"cut_before": "  END A\n"}])
    case("038-unknown-cell", "--cell of a cell the LEF lacks", args=["--cell", "orl12t__nope_1"], exit=2,
         stderr="unknown cell orl12t__nope_1")
    case("039-gds-is-directory", "--gds names a folder", paths={"gds": "{tmp}"}, exit=2, stderr="is a directory")
    case("040-lef-is-directory", "the LEF argument names a folder", paths={"lef": "{tmp}"}, exit=2,
         stderr="is a directory")
    case("041-unknown-lef-layer", "pin A on a layer met9 that no GDS layer stands for",
         lef=[rep("  PIN A\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n    PORT\n      LAYER li1 ;",
                  "  PIN A\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n    PORT\n      LAYER met9 ;")],
         exit=2, stderr="pin layer met9 has no GDS layer")
    case("042-malformed-schematic", "a schematic whose .subckt has no .ends", exit=2, stderr="malformed SPICE",
         spice=[rep(f".ends {BUF}", "")], args=["--cells-dir", "{cells}"])
    case("043-missing-schematic-folder", "--cells-dir names no folder", args=["--cells-dir", "{tmp}/nocells"],
         exit=2, stderr="no such schematic folder")
    case("044-lef-cut-after-macro-end", "the LEF cut right after the MACRO's END (END LIBRARY lost)", exit=2,
         stderr="truncated LEF", lef=[rep("\nEND LIBRARY\n", "\n")])
    case("046-empty-gds", "the GDS file empty (0 bytes)", gds="empty", exit=2, stderr="the GDS file is empty")
    CASES.sort(key=lambda c: c["name"])


def dump(obj) -> str:
    return json.dumps(obj, indent=1, sort_keys=True) + "\n"


def case_files() -> dict[str, dict[str, str]]:
    """name -> {file name: text} of every case, as this script writes them now."""
    define_cases()
    names = [c["name"] for c in CASES]
    assert len(set(names)) == len(names)
    return {c["name"]: {"case.json": dump(c["case"]), "expected.json": dump(c["expected"])} for c in CASES}


def main() -> int:
    files = case_files()
    for old in HERE.iterdir():
        if old.is_dir() and old.name[:3].isdigit():
            shutil.rmtree(old)
    for name, texts in files.items():
        (HERE / name).mkdir()
        for fn, text in texts.items():
            (HERE / name / fn).write_text(text)
    print(f"wrote {len(files)} cases in {HERE}; running them")
    r = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
                        "tests/checks/test_lefgds.py::test_case"], cwd=ROOT)
    if r.returncode:
        print("make_cases.py: a case no longer gives its expected result (see above)", file=sys.stderr)
    return r.returncode


if __name__ == "__main__":
    sys.exit(main())
