"""Write the numbered `overrowlint balance` cases in this folder (small text only: no GDS).

Each case is one SAL cell of the library as generated now (overrowlint.gen.library.build, the current
sources) with edits: stubs (rectangles of one net's own layer, drawn from an edge of that net's shape into
free space: met1 stubs on OUT / OUTB, li1 stubs on an internal node), at least the layer's spacing (m1.2 /
li.3) from every other shape of the layer and inside the cell outline, so that they add capacitance to
that net only and short nothing; or a removed label. A stub's length is computed: the script measures the
cell with the check's own code (overrowlint.checks.balance: Magic) and bisects the length in 5 nm steps
until the measured signed imbalance lies in the case's window; the window, not the check's verdict,
decides the expected exit.

  balanced base (salbuf, salxor2): stubs on the lighter side of each pair until |signed| < BALANCED
              (salbuf as generated is already balanced: no stub)
  gate cases: just over LIMIT (LIMIT, LIMIT + GATE_W] fails, just under [LIMIT - GATE_W, LIMIT) passes,
              on OUT and on OUTB (salbuf), on an internal pair each way (salxor2 n1/n2, g1/g2)
  margin cases (--baseline = the balanced base's report): the signed imbalance moved by
              (MARGIN, MARGIN + MARGIN_W] fails (`change`), [MARGIN - MARGIN_W, MARGIN) passes, toward
              OUT and toward OUTB
  fault: a fixed 1 um met1 stub on OUT of the balanced salbuf (the issue's fault), against the baseline
  bad input: missing / truncated / directory GDS, unknown cell, a cell that is not dual-rail, malformed
              or foreign baseline, a baseline without the cell, malformed Liberty, no schematic folder
  Liberty mode: a Liberty naming salbuf dual-rail (measured), and one with only a Q/Q_N flip-flop
              (not dual-rail: nothing measured, exit 0)

Files per case: NNN-what/case.json (how the test builds the input GDS in its tmp_path: "gds" = "cell"
(one cell cut out of the generated library, edited), "library" (the whole generated library), "missing",
"directory" or "truncated" (the cell's GDS cut to half its bytes); "cell"; "edits" (add_box: layer name,
box in um, the stub's net and length in nm; remove_label: label layer name and text); "fingerprint": the
sha256 of the cell's geometry the script measured -- the test fails, asking for this script to be re-run,
when the generated cell differs), NNN-what/expected.json, NNN-what/baseline.json (a balance report cut
down to what --baseline reads), NNN-what/input.lib.
expected.json: exit, cells {cell: {"pairs": {"X/Y": "ok" | "FAIL"}, "window": {"X/Y": [lo, hi]},
counts {metric: n}}}, stderr (bad input: text of the one error line), args, note.

Run from the repository root: .venv/bin/python tests/cases/balance/make_cases.py
"""
from __future__ import annotations

import argparse
import hashlib
import json
import shutil
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
sys.path.insert(0, str(ROOT))

import klayout.db as db  # noqa: E402

from overrowlint import template as T  # noqa: E402
from overrowlint.checks import balance as B  # noqa: E402
from overrowlint.checks import lefgds  # noqa: E402

BUF, XOR = T.cell_name("salbuf"), T.cell_name("salxor2")
LIMIT, MARGIN = B.LIMIT_PCT, B.MARGIN_PCT
GATE_W = 0.05       # gate windows: within 0.05 point of the 1 % limit
MARGIN_W = 0.02     # margin windows: within 0.02 point of the 0.1 point margin
BALANCED = 0.1      # a balanced base: every |signed| below this (points)
STEP = 5            # nm: the stub length step (the manufacturing grid)
FAULT_NM = 1000     # the fault: a 1 um met1 stub on OUT
LAYERS = {"met1": (T.L_MET1, int(round(T.M1_W / T.DBU)), int(round(T.M1_SPACE / T.DBU))),
          "li1": (T.L_LI, int(round(T.LI_W / T.DBU)), int(round(T.LI_SPACE / T.DBU)))}
CELLS_DIR = ROOT / "cells"
# the layers a case's edits name (case.json names a layer, the template gives its GDS layer/datatype)
EDIT_LAYERS = {"met1": T.L_MET1, "li1": T.L_LI, "met1.label": T.L_MET1_LABEL, "li1.label": T.L_LI_LABEL}
RERUN = "re-run tests/cases/balance/make_cases.py (its stubs were computed on the layout it measured)"


# ------------------------------------------------------------------------------------ the case's GDS
def fingerprint(ly: db.Layout, cell: str) -> str:
    """sha256 of one cell's geometry (every shape and label of it and its children, per layer, in dbu):
    equal exactly when the generated cell is the one the script measured."""
    c = ly.cell(cell)
    rows = []
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        it = c.begin_shapes_rec(li)
        while not it.at_end():
            sh, tr = it.shape(), it.trans()
            if sh.is_text():
                t = sh.text.transformed(tr)
                rows.append(f"{info.layer}/{info.datatype} T {t.string} {t.trans}")
            elif sh.is_box() or sh.is_polygon() or sh.is_path():
                rows.append(f"{info.layer}/{info.datatype} P {sh.polygon.transformed(tr)}")
            it.next()
    rows.sort()
    return hashlib.sha256("\n".join(rows).encode()).hexdigest()


def apply_edits(base: db.Layout, case: dict) -> db.Layout:
    """A copy of the generated library with the case's edits on its cell (checked: the cell must be the
    one the script measured, a label to remove must be there)."""
    cell = case["cell"]
    assert base.has_cell(cell), f"{cell}: not in the generated library; {RERUN}"
    if "fingerprint" in case:
        got = fingerprint(base, cell)
        assert got == case["fingerprint"], (
            f"{cell}: the generated layout differs from the one make_cases.py measured "
            f"(fingerprint {got[:12]} != {case['fingerprint'][:12]}); {RERUN}")
    ly = base.dup()
    c = ly.cell(cell)
    for e in case.get("edits", []):
        layer = ly.layer(*EDIT_LAYERS[e["layer"]])
        if e["op"] == "add_box":
            c.shapes(layer).insert(db.DBox(*e["box"]).to_itype(ly.dbu))
        elif e["op"] == "remove_label":
            gone = [s for s in c.shapes(layer).each() if s.is_text() and s.text_string == e["text"]]
            assert gone, f"{cell}: no {e['layer']} label {e['text']} to remove; {RERUN}"
            for s in gone:
                c.shapes(layer).erase(s)
        else:
            raise AssertionError(f"unknown edit {e['op']!r}")
    return ly


def build_input(case: dict, base: db.Layout, tmp: Path) -> Path:
    """The case's input GDS in `tmp` (never in the case folder), from the library generated now."""
    kind = case["gds"]
    if kind == "missing":
        return tmp / "nothing.gds"
    if kind == "directory":
        (tmp / "adir.gds").mkdir()
        return tmp / "adir.gds"
    p = tmp / "input.gds"
    if kind == "library":
        opts = db.SaveLayoutOptions()
        opts.format = "GDS2"
        opts.gds2_write_timestamps = False
        base.write(str(p), opts)
        return p
    assert kind in ("cell", "truncated"), kind
    write_gds(apply_edits(base, case), case["cell"], p)
    if kind == "truncated":
        data = p.read_bytes()
        p.write_bytes(data[: len(data) // 2])
    return p


# ------------------------------------------------------------------------------------ geometry
def net_shapes(ly: db.Layout, cell: str, net: str, layer: str, workdir: Path) -> db.Region:
    """The shapes of `net` on `layer`: a pin net by its label; an internal node (schematic name) by the
    extraction's node seed (its .ext node line: a point of its diffusion), then licon to li1."""
    prof = lefgds.PROFILES[T.LIBRARY]
    g = lefgds.GdsCell(ly, ly.cell(cell), prof)
    if net in B.OUTPUT_PAIR:
        return g.net(net).get(layer, db.Region())
    res = measure(ly, cell, workdir)
    lnet = res["nodes"][net]["layout_net"]
    ext = (workdir / "magic" / cell / f"{cell}.ext").read_text().splitlines()
    lscale = int([ln for ln in ext if ln.startswith("scale ")][0].split()[3])
    unit = lscale // 100000                       # nm per Magic unit (500000 -> 5 nm)
    node = [ln.split() for ln in ext if ln.startswith(f'node "{lnet}" ')][0]
    x, y = int(node[4]) * unit, int(node[5]) * unit
    seed = db.Region(db.Box(x, y, x + 2, y + 2))
    diff = g.device["diff"].interacting(seed)
    li = ly.find_layer(*T.L_LICON)
    licon = db.Region(ly.cell(cell).begin_shapes_rec(li)) & diff
    li1 = g.shapes["li1"].interacting(licon)
    assert not li1.is_empty(), f"{cell} {net}: no li1 on its diffusion"
    if layer == "li1":
        return li1
    # label the li1 piece and follow the net up
    dup = ly.dup()
    pt = next(iter(li1.each())).bbox().center()
    dup.cell(cell).shapes(dup.layer(*T.L_LI_LABEL)).insert(db.Text("__seed__", db.Trans(pt.x, pt.y)))
    return lefgds.GdsCell(dup, dup.cell(cell), prof).net("__seed__").get(layer, db.Region())


def anchors(ly: db.Layout, cell: str, net_reg: db.Region, layer: str) -> list[tuple]:
    """Free directions from the net's shape: (room nm, edge, direction, position), most room first."""
    ld, w, space = LAYERS[layer]
    prof = lefgds.PROFILES[T.LIBRARY]
    g = lefgds.GdsCell(ly, ly.cell(cell), prof)
    others = (g.shapes[layer] - net_reg).merged()
    keep = others.sized(space)
    frame = g.outline.bbox() if not g.outline.is_empty() else ly.cell(cell).bbox()
    frame = frame.enlarged(-space // 2, -space // 2)
    out = []
    for poly in net_reg.each():
        for e in poly.each_edge():
            horiz = e.p1.y == e.p2.y
            if not horiz and e.p1.x != e.p2.x:
                continue
            lo, hi = sorted((e.p1.x, e.p2.x) if horiz else (e.p1.y, e.p2.y))
            for pos in range(lo, hi - w + 1, 20):
                for sgn in (-1, 1):
                    if horiz:
                        y0 = e.p1.y
                        probe = db.Box(pos, y0, pos + w, frame.top if sgn > 0 else frame.bottom)
                    else:
                        x0 = e.p1.x
                        probe = db.Box(x0, pos, frame.right if sgn > 0 else frame.left, pos + w)
                    if probe.width() == 0 or probe.height() == 0:
                        continue
                    pr = db.Region(probe)
                    if not (pr & net_reg.sized(-1)).is_empty():     # points into its own shape
                        continue
                    hits = keep & pr
                    if horiz:
                        edge = y0
                        lim = frame.top if sgn > 0 else frame.bottom
                        if not hits.is_empty():
                            lim = hits.bbox().bottom if sgn > 0 else hits.bbox().top
                        room = (lim - edge) * sgn
                    else:
                        edge = x0
                        lim = frame.right if sgn > 0 else frame.left
                        if not hits.is_empty():
                            lim = hits.bbox().left if sgn > 0 else hits.bbox().right
                        room = (lim - edge) * sgn
                    if room > 0:
                        out.append((room, horiz, edge, sgn, pos))
    out.sort(key=lambda a: (-a[0], a[1:]))
    return out


def stub_box(anchor: tuple, length: int, w: int) -> db.Box:
    room, horiz, edge, sgn, pos = anchor
    assert length <= room, f"stub {length} nm longer than the room {room} nm"
    inside = 10                                 # overlap into the net's own shape (a sure connection)
    a, b = sorted((edge - sgn * inside, edge + sgn * length))
    return db.Box(pos, a, pos + w, b) if horiz else db.Box(a, pos, b, pos + w)


# ------------------------------------------------------------------------------------ measuring
def spec_of(cell: str) -> dict:
    return {cell: {"outputs": [B.OUTPUT_PAIR], "pairs": B.NODE_PAIRS.get(cell, ()),
                   "schematic": CELLS_DIR / cell / f"{cell}.spice"}}


def measure(ly: db.Layout, cell: str, workdir: Path) -> dict:
    return B.check(ly, spec_of(cell), workdir / "magic")[cell]


def signed(res: dict, pair: str) -> float:
    return next(p["signed_pct"] for p in res["pairs"] if f"{p['a']}/{p['b']}" == pair)


class Variant:
    """A one-cell layout with stubs: {name: (anchor, layer, length)}."""

    def __init__(self, base: db.Layout, cell: str, stubs: dict | None = None):
        self.base, self.cell, self.stubs = base, cell, dict(stubs or {})

    def layout(self) -> db.Layout:
        ly = self.base.dup()
        c = ly.cell(self.cell)
        for anchor, layer, length in self.stubs.values():
            if length > 0:
                ld, w, _s = LAYERS[layer]
                c.shapes(ly.layer(*ld)).insert(stub_box(anchor, length, w))
        return ly

    def edits(self) -> list[dict]:
        """The stubs as case.json edits (boxes in um, as the layout draws them)."""
        out = []
        for name, (anchor, layer, length) in sorted(self.stubs.items()):
            if length > 0:
                b = stub_box(anchor, length, LAYERS[layer][1]).to_dtype(self.base.dbu)
                out.append({"op": "add_box", "layer": layer, "stub": name, "length_nm": length,
                            "box": [round(b.left, 4), round(b.bottom, 4), round(b.right, 4), round(b.top, 4)]})
        return out

    def with_stub(self, name, anchor, layer, length) -> "Variant":
        v = Variant(self.base, self.cell, self.stubs)
        v.stubs[name] = (anchor, layer, length)
        return v


def find_anchor(v: Variant, net: str, layer: str, workdir: Path) -> tuple:
    ly = v.layout()
    reg = net_shapes(ly, v.cell, net, layer, workdir)
    a = anchors(ly, v.cell, reg, layer)
    assert a, f"{v.cell}: no room for a {layer} stub on {net}"
    return a[0]


def solve(v: Variant, name: str, net: str, layer: str, pair: str, lo: float, hi: float, workdir: Path,
          start: int = 0) -> tuple[Variant, dict]:
    """Lengthen stub `name` on `net` (from `start` nm) until signed(pair) lies in [lo, hi]; bisection in
    STEP nm over a monotone response (a longer stub on the first net of the pair raises it)."""
    anchor = v.stubs[name][0] if name in v.stubs else find_anchor(v, net, layer, workdir)
    sign = 1 if pair.split("/")[0] == net else -1
    cache = {}

    def f(n):                     # n steps
        if n not in cache:
            vv = v.with_stub(name, anchor, layer, n * STEP)
            cache[n] = (vv, measure(vv.layout(), v.cell, workdir))
        return signed(cache[n][1], pair)

    target = (lo + hi) / 2
    a = start // STEP
    fa = f(a)
    assert (fa - target) * sign < 0, f"{pair}: already past the window at {a * STEP} nm ({fa:+.4f})"
    top = anchor[0] // STEP
    b = min(max(a + 1, 4), top)
    while (f(b) - target) * sign < 0:
        assert b < top, f"{pair}: no stub length on {net} (room {anchor[0]} nm) reaches {target:+.3f}"
        a, b = b, min(b * 2, top)
    while b - a > 1:
        m = (a + b) // 2
        if (f(m) - target) * sign < 0:
            a = m
        else:
            b = m
    for n in (a, b):
        if lo <= f(n) <= hi:
            return cache[n]
    raise AssertionError(f"{pair}: no {STEP} nm step lands in [{lo}, {hi}] ({f(a):+.4f} at {a * STEP}, "
                         f"{f(b):+.4f} at {b * STEP} nm)")


def straddle(v: Variant, name: str, net: str, layer: str, pair: str, threshold: float, workdir: Path,
             start: int = 0) -> tuple[tuple[Variant, dict], tuple[Variant, dict], float]:
    """Two stub lengths one STEP apart on either side of `threshold` (signed imbalance of `pair`):
    ((variant, result) just before it, (variant, result) just past it, the step's effect in points)."""
    anchor = v.stubs[name][0] if name in v.stubs else find_anchor(v, net, layer, workdir)
    sign = 1 if pair.split("/")[0] == net else -1
    cache = {}

    def f(n):
        if n not in cache:
            vv = v.with_stub(name, anchor, layer, n * STEP)
            cache[n] = (vv, measure(vv.layout(), v.cell, workdir))
        return signed(cache[n][1], pair)

    a = start // STEP
    assert (f(a) - threshold) * sign < 0, f"{pair}: already past {threshold:+.3f} at {a * STEP} nm ({f(a):+.4f})"
    top = anchor[0] // STEP
    b = min(max(a + 1, 4), top)
    while (f(b) - threshold) * sign <= 0:
        assert b < top, f"{pair}: no stub length on {net} (room {anchor[0]} nm) reaches {threshold:+.3f}"
        a, b = b, min(b * 2, top)
    while b - a > 1:
        m = (a + b) // 2
        if (f(m) - threshold) * sign <= 0:
            a = m
        else:
            b = m
    return cache[a], cache[b], abs(f(b) - f(a))


def balance_all(v: Variant, workdir: Path) -> tuple[Variant, dict]:
    """Stubs on the lighter side of every pair until each |signed| < BALANCED (a few rounds)."""
    res = measure(v.layout(), v.cell, workdir)
    for _round in range(4):
        bad = [p for p in res["pairs"] if abs(p["signed_pct"]) >= BALANCED]
        if not bad:
            return v, res
        for p in bad:
            pair = f"{p['a']}/{p['b']}"
            s = signed(res, pair)
            if abs(s) < BALANCED:
                continue
            light = p["b"] if s > 0 else p["a"]
            layer = "met1" if light in B.OUTPUT_PAIR else "li1"
            name = f"bal_{light}"
            start = v.stubs[name][2] if name in v.stubs else 0
            lo, hi = (-0.9 * BALANCED, 0.9 * BALANCED)
            v, res = solve(v, name, light, layer, pair, lo, hi, workdir, start)
    raise AssertionError(f"{v.cell}: not balanced after 4 rounds: "
                         + ", ".join(f"{p['a']}/{p['b']} {p['signed_pct']:+.3f}" for p in res["pairs"]))


# ------------------------------------------------------------------------------------ writing
CASES: list[dict] = []
# the case folders build_cases writes, in order (the test compares them with the committed folders)
NAMES = (
    "001-salbuf-balanced", "002-out-just-over", "003-out-just-under", "004-outb-just-over",
    "005-outb-just-under", "006-margin-out-just-over", "007-margin-out-just-under",
    "008-margin-outb-just-over", "009-margin-outb-just-under", "010-fault-met1-stub-out",
    "011-salxor2-balanced", "012-pair-n2-just-over", "013-pair-n2-just-under", "014-pair-g1-just-over",
    "015-pair-g1-just-under", "016-out-label-missing", "017-liberty-dual-rail", "018-liberty-ff-not-dual-rail",
    "020-missing-gds", "021-truncated-gds", "022-directory-as-gds", "023-unknown-cell", "024-not-dual-rail",
    "025-baseline-malformed", "026-baseline-foreign", "027-baseline-without-cell", "028-liberty-malformed",
    "029-no-schematic-folder",
)


def case(name, note, **kw):
    CASES.append(dict(name=name, note=note, **kw))


def write_gds(ly: db.Layout, cell: str, path: Path) -> None:
    opts = db.SaveLayoutOptions()
    opts.format = "GDS2"
    opts.gds2_write_timestamps = False
    opts.select_cell(ly.cell(cell).cell_index())
    ly.write(str(path), opts)


def baseline_doc(res: dict) -> dict:
    """What --baseline reads of a report: check, cells, pairs (a, b, signed_pct)."""
    return {"check": "balance", "note": "cut down from a balance.json (make_cases.py)",
            "cells": {res["cell"]: {"pairs": [{"a": p["a"], "b": p["b"], "signed_pct": p["signed_pct"]}
                                              for p in res["pairs"]]}}}


def verdicts(res: dict) -> dict:
    return {f"{p['a']}/{p['b']}": ("FAIL" if p["imbalance_pct"] > LIMIT else "ok") for p in res["pairs"]}


LIB_BUF = """library (dualrail_test) {
  cell (%s) {
    pin (A) { direction : input; }
    pin (AB) { direction : input; }
    pin (PC) { direction : input; clock : true; }
    pin (OUT) { direction : output; function : "A"; }
    pin (OUTB) { direction : output; function : "!A"; }
  }
}
""" % BUF
LIB_FF = """library (ff_test) {
  cell (%s) {
    ff (IQ, IQ_N) { clocked_on : "CLK"; next_state : "D"; }
    pin (CLK) { direction : input; clock : true; }
    pin (D) { direction : input; }
    pin (OUT) { direction : output; function : "IQ"; }
    pin (OUTB) { direction : output; function : "IQ_N"; }
  }
}
""" % BUF


def build_cases(base: db.Layout, workdir: Path) -> None:
    # -- salbuf: balanced base, gate cases on OUT and OUTB, margin cases, the fault
    buf, res0 = balance_all(Variant(base, BUF), workdir)
    what = (", ".join(f"a met1 stub on {k[4:]}" for k in sorted(buf.stubs)) or "as generated, no stub")
    case("001-salbuf-balanced", f"salbuf {what}: |signed| {abs(signed(res0, 'OUT/OUTB')):.4f} < {BALANCED:g} point",
         v=buf, res=res0, exit=0)
    start = buf.stubs.get("bal_OUT", (None, None, 0))[2]
    s0 = signed(res0, "OUT/OUTB")
    base_doc = baseline_doc(res0)
    n = 2
    for net, name, st, thr, tag in (("OUT", "bal_OUT", start, LIMIT, "out"), ("OUTB", "over_OUTB", 0, -LIMIT, "outb")):
        (vu, ru), (vo, ro), d = straddle(buf, name, net, "met1", "OUT/OUTB", thr, workdir, st)
        w_over = sorted((thr, thr + d * (1 if thr > 0 else -1)))
        w_under = sorted((thr, thr - d * (1 if thr > 0 else -1)))
        case(f"{n:03d}-{tag}-just-over", f"a met1 stub on {net}, {d:.4f} point per {STEP} nm: {net} heavier, imbalance "
             f"just over {LIMIT:g} % (one {STEP} nm step past it)", v=vo, res=ro, exit=1,
             window={"OUT/OUTB": w_over}, counts={"balance__outputs__findings": 1})
        case(f"{n + 1:03d}-{tag}-just-under", f"the same stub {STEP} nm shorter: imbalance just under {LIMIT:g} %",
             v=vu, res=ru, exit=0, window={"OUT/OUTB": w_under})
        n += 2
    for net, sgn in (("OUT", 1), ("OUTB", -1)):
        name = "bal_OUT" if net == "OUT" and "bal_OUT" in buf.stubs else f"m_{net}"
        st = buf.stubs[name][2] if name in buf.stubs else 0
        thr = s0 + sgn * MARGIN
        (vu, ru), (vo, ro), d = straddle(buf, name, net, "met1", "OUT/OUTB", thr, workdir, st)
        for over, vv, rr in ((True, vo, ro), (False, vu, ru)):
            w = sorted((thr, thr + sgn * d * (1 if over else -1)))
            case(f"{n:03d}-margin-{net.lower()}-just-{'over' if over else 'under'}",
                 f"against the balanced base (baseline.json): a {net} stub moves the signed imbalance just "
                 f"{'over' if over else 'under'} the {MARGIN:g} point margin toward {net} ({d:.4f} point per {STEP} nm)",
                 v=vv, res=rr, exit=1 if over else 0, baseline=base_doc, window={"OUT/OUTB": w},
                 counts={"balance__change__findings": 1} if over else {})
            n += 1
    a = find_anchor(buf, "OUT", "met1", workdir) if "fault" not in buf.stubs else None
    v = buf.with_stub("fault", a, "met1", FAULT_NM)
    r = measure(v.layout(), BUF, workdir)
    moved = signed(r, "OUT/OUTB") - s0
    assert moved > MARGIN, moved
    case("010-fault-met1-stub-out", f"the fault: a {FAULT_NM / 1000:g} um met1 stub on OUT of the balanced salbuf "
         f"(signed imbalance {s0:+.3f} -> {signed(r, 'OUT/OUTB'):+.3f} %, moved {moved:+.3f} > {MARGIN:g})",
         v=v, res=r, exit=1, baseline=base_doc, min_change={"OUT/OUTB": MARGIN},
         counts={"balance__change__findings": 1, "balance__outputs__findings": 1 if abs(signed(r, "OUT/OUTB")) > LIMIT else 0})
    # -- salxor2: balanced base (outputs and both internal pairs), gate cases on each internal pair
    xor, rx = balance_all(Variant(base, XOR), workdir)
    case("011-salxor2-balanced", "salxor2 with stubs on the lighter net of each pair that was not within "
         f"{BALANCED:g} point (met1 on OUT/OUTB, li1 on internal nodes: "
         + ", ".join(f"{k[4:]} {s[2]} nm" for k, s in sorted(xor.stubs.items())) + f"): every pair within {BALANCED:g} point",
         v=xor, res=rx, exit=0)
    n = 12
    for net, pair, sgn in (("n2", "n1/n2", -1), ("g1", "g1/g2", 1)):
        name = f"bal_{net}"
        st = xor.stubs[name][2] if name in xor.stubs else 0
        thr = sgn * LIMIT
        (vu, ru), (vo, ro), d = straddle(xor, name, net, "li1", pair, thr, workdir, st)
        for over, vv, rr in ((True, vo, ro), (False, vu, ru)):
            w = sorted((thr, thr + sgn * d * (1 if over else -1)))
            case(f"{n:03d}-pair-{net}-just-{'over' if over else 'under'}",
                 f"salxor2 balanced, a li1 stub on internal node {net} ({d:.4f} point per {STEP} nm): {pair} just "
                 f"{'over' if over else 'under'} {LIMIT:g} %", v=vv, res=rr, exit=1 if over else 0,
                 window={pair: w}, counts={"balance__pairs__findings": 1} if over else {})
            n += 1
    # -- a lost output label is a finding, not bad input
    rm = [{"op": "remove_label", "layer": "met1.label", "text": "OUT"}]
    apply_edits(base, {"cell": BUF, "edits": rm})         # the label is there to remove
    case("016-out-label-missing", "salbuf without its OUT label: OUT is no net of the extraction (a finding)",
         v=Variant(base, BUF), res=None, exit=1, counts={"balance__outputs__findings": 1}, edits=rm)
    # -- Liberty mode
    case("017-liberty-dual-rail", "--liberty naming salbuf dual-rail (OUT = A, OUTB = !A, inputs A/AB, PC a clock): "
         "the balanced salbuf measured through the Liberty route", v=buf, res=res0, exit=0,
         liberty=LIB_BUF, args=["--liberty", "{case}/input.lib"])
    case("018-liberty-ff-not-dual-rail", "--liberty with a Q/Q_N flip-flop (single-rail D): complementary outputs, "
         "not dual-rail: nothing measured, exit 0", v=buf, res=None, exit=0, liberty=LIB_FF,
         args=["--liberty", "{case}/input.lib"], cells={})
    # -- bad input
    bad = [
        ("020-missing-gds", "a GDS that does not exist", {"kind": "missing"}, "no such GDS file"),
        ("021-truncated-gds", "salbuf's GDS as generated now, cut to half its bytes (at test time)",
         {"kind": "truncated"}, "unreadable GDS"),
        ("022-directory-as-gds", "a folder given as the GDS", {"kind": "directory"}, "is a directory"),
        ("023-unknown-cell", "--cell of a cell that is not in the GDS", {"args": ["--cell", "orl12t__nosuch_1"]},
         "unknown cell orl12t__nosuch_1"),
        ("024-not-dual-rail", "--cell of the CMOS inverter", {"args": ["--cell", T.cell_name("inv")], "kind": "library"},
         "is not a dual-rail cell"),
        ("025-baseline-malformed", "--baseline of a file that is not JSON",
         {"args": ["--baseline", "{case}/baseline.json"], "raw_baseline": "{\"check\": \"balance\", \"cells\": {\n"},
         "malformed baseline report"),
        ("026-baseline-foreign", "--baseline of another check's report",
         {"args": ["--baseline", "{case}/baseline.json"], "raw_baseline": "{\"check\": \"lefgds\", \"cells\": {}}\n"},
         "not a balance report"),
        ("027-baseline-without-cell", "--baseline without the measured cell",
         {"args": ["--baseline", "{case}/baseline.json"], "raw_baseline": "{\"check\": \"balance\", \"cells\": {}}\n"},
         "baseline report has no cell"),
        ("028-liberty-malformed", "--liberty of a file that is not Liberty",
         {"args": ["--liberty", "{case}/input.lib"], "liberty": "library (x) { cell (y) { pin (A) { direction : ; } \n"},
         "malformed Liberty"),
        ("029-no-schematic-folder", "--cells-dir of a folder that does not exist",
         {"args": ["--cells-dir", "{case}/nocells"]}, "no such schematic folder"),
    ]
    for name, note, kw, err in bad:
        case(name, note, v=Variant(base, BUF), res=None, exit=2, stderr=err, **kw)


def write_case(c: dict) -> None:
    d = HERE / c["name"]
    if d.exists():
        shutil.rmtree(d)
    d.mkdir()
    exp = {"exit": c["exit"], "note": c["note"]}
    v = c["v"]
    spec = {"gds": c.get("kind", "cell"), "cell": v.cell}
    if spec["gds"] not in ("missing", "directory", "library"):
        edits = v.edits() + c.get("edits", [])
        if edits:
            spec["edits"] = edits
        if c["exit"] != 2:            # the expectation depends on the layout: pin the cell measured
            spec["fingerprint"] = fingerprint(v.base, v.cell)
    if spec["gds"] in ("missing", "directory", "library"):
        del spec["cell"]
    spec["note"] = "the input GDS, built by tests/checks/test_balance.py in its tmp_path from the library generated now"
    args = list(c.get("args", []))
    if "baseline" in c:
        (d / "baseline.json").write_text(json.dumps(c["baseline"], indent=1, sort_keys=True) + "\n")
        args += ["--baseline", "{case}/baseline.json"]
    if "raw_baseline" in c:
        (d / "baseline.json").write_text(c["raw_baseline"])
    if "liberty" in c:
        (d / "input.lib").write_text(c["liberty"])
    exp["args"] = args
    if c["exit"] == 2:
        exp["stderr"] = c["stderr"]
    else:
        cell = v.cell
        if "cells" in c:
            exp["cells"] = c["cells"]
        else:
            counts = {f"balance__{k}__findings": 0 for k in B.CHECKS}
            counts.update(c.get("counts", {}))
            counts["balance__findings"] = sum(counts.values())
            row = {"counts": counts}
            if c["res"] is not None:
                row["pairs"] = verdicts(c["res"])
                row["signed_pct"] = {f"{p['a']}/{p['b']}": p["signed_pct"] for p in c["res"]["pairs"]}
            if "window" in c:
                row["window"] = c["window"]
            if "min_change" in c:
                row["min_change"] = c["min_change"]
            row["stubs_nm"] = {k: s[2] for k, s in sorted(v.stubs.items())}
            exp["cells"] = {cell: row}
    (d / "case.json").write_text(json.dumps(spec, indent=1, sort_keys=True) + "\n")
    (d / "expected.json").write_text(json.dumps(exp, indent=1, sort_keys=True) + "\n")


def main() -> None:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.parse_args()
    from overrowlint.gen import library
    base = library.build()
    with tempfile.TemporaryDirectory(prefix="balance_cases_") as tmp:
        build_cases(base, Path(tmp))
        assert tuple(c["name"] for c in CASES) == NAMES, [c["name"] for c in CASES]
        for old in HERE.iterdir():
            if old.is_dir() and old.name[:3].isdigit():
                shutil.rmtree(old)
        for c in CASES:
            write_case(c)
            print(f"{c['name']}: exit {c['exit']}", file=sys.stderr)


if __name__ == "__main__":
    main()
