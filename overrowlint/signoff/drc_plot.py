"""PNG of a DRC arrangement with findings: the arrangement's layout (cell outlines, wells,
diffusion, poly, contacts, li1, met1, met2) and every DRC marker as a bold red box labelled
with its rule and engine. When the markers spread over more than a readable picture holds,
the view is the window around the densest group of markers (the title says how many show).
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from .. import template as T
from ..plot import Canvas, Style
from .arrays import Arrangement

# GDS layer -> (name, style), bottom first
LAYERS = [
    (T.L_NWELL, "nwell", Style("#b09000", "#f0e0a0", 1, 1)),
    (T.L_DIFF, "diff", Style("#008000", "#60c060", 3)),
    (T.L_TAP, "tap", Style("#006040", "#40a080", 4)),
    (T.L_POLY, "poly", Style("#c06000", "#f0a040", 2)),
    (T.L_LICON, "licon", Style("#000000", "#404040", 0)),
    (T.L_LI, "li1", Style("#8000c0", "#c080f0", 5)),
    (T.L_MCON, "mcon", Style("#400060", "#400060", 0)),
    (T.L_MET1, "met1", Style("#0040ff", "#80a0ff", 7)),
    (T.L_VIA, "via", Style("#002080", "#002080", 0)),
    (T.L_MET2, "met2", Style("#008080", "#60d0d0", 6)),
]
OVERLAY = [
    ("outline", Style("#000000", "#000000", 1, 2)),
    ("cell label", Style("#505050", "#505050", 1)),
    ("marker halo", Style("#ff0000", "#ff0000", 1, 2)),
    ("marker", Style("#ff0000", "#ff0000", 9, 4)),
    ("marker label", Style("#e00000", "#e00000", 1)),
    ("title", Style("#000000", "#000000", 1)),
]
TARGET_PX = 1600     # the longer side of the picture, within the scale limits below
MAX_PX_PER_UM = 400
MIN_PX_PER_UM = 100  # below this (> 20 um) the view shrinks to the densest window of markers
MAX_PX = 2000
MARGIN_UM = 2.0
HALO_UM = 0.25       # markers smaller than this get a hollow box of this size around them
LINE_PX, CHAR_PX = 26, 15    # height of a text line and width of a character (scale 2)


def _instance_trans(layout: kdb.Layout, top: kdb.Cell, name: str) -> list[kdb.DCplxTrans]:
    """Transformations (um) of every instance of cell `name` inside `top`, into top."""
    if name == top.name:
        return [kdb.DCplxTrans()]
    if not layout.has_cell(name):
        return []
    it = kdb.RecursiveInstanceIterator(layout, top)
    it.targets = [layout.cell(name).cell_index()]
    out = []
    while not it.at_end():
        if it.inst_cell().name == name:
            out.append(it.dtrans() * it.inst_dtrans())
        it.next()
    return out


def marker_boxes(layout: kdb.Layout, top: kdb.Cell, markers: list[dict]) -> list[tuple[dict, kdb.DBox]]:
    """Each marker (with a box) as boxes in the arrangement's top cell (um); a marker KLayout
    reports in a placed cell stands at every instance of that cell."""
    out = []
    for m in markers:
        if not m.get("box"):
            continue
        b = kdb.DBox(*m["box"])
        for t in _instance_trans(layout, top, m.get("layout_cell") or top.name):
            out.append((m, b.transformed(t)))
    return out


def _view(boxes: list[kdb.DBox], frame: kdb.DBox) -> kdb.DBox:
    """View box (um): the markers with a margin (within the arrangement), or, when that is too
    large to read, the window around the marker with the most markers near it."""
    span = MAX_PX / MIN_PX_PER_UM
    half = span / 2 - MARGIN_UM

    def near(b):
        c = b.center()
        return [o for o in boxes if abs(o.center().x - c.x) <= half and abs(o.center().y - c.y) <= half]
    whole = kdb.DBox()
    for b in boxes:
        whole += b
    if whole.width() + 2 * MARGIN_UM > span or whole.height() + 2 * MARGIN_UM > span:
        whole = kdb.DBox()
        for b in near(max(boxes, key=lambda b: len(near(b)))):
            whole += b
    view = whole.enlarged(MARGIN_UM, MARGIN_UM)
    lim = frame.enlarged(0.5, 0.5)
    return view & lim if view.overlaps(lim) else view


def _free_spot(x: float, y: float, n_chars: int, ppu: float, taken: list[kdb.DBox]) -> kdb.DBox:
    """The box of a label of n_chars anchored at (x, y), moved up until it overlaps no other."""
    w, h = n_chars * CHAR_PX / ppu, LINE_PX / ppu
    r = kdb.DBox(x, y, x + w, y + h)
    while any(r.overlaps(t) for t in taken):
        r = r.moved(0, h)
    taken.append(r)
    return r


def draw(arr: Arrangement, markers: list[dict], path: Path, layers: list | None = None) -> Path | None:
    """Write the PNG of arrangement `arr` with its `markers` ({engine, rule, box, layout_cell?});
    None (nothing written) when no marker has a place in the arrangement. `layers`: the drawn
    layers [(GDS layer, name, Style)], bottom first (default LAYERS)."""
    layers = LAYERS if layers is None else layers
    src = kdb.Layout()
    src.read(str(arr.gds))
    top = src.cell(arr.top)
    placed = marker_boxes(src, top, markers)
    if not placed:
        return None
    cv = Canvas(arr.top, [(n, s) for _ld, n, s in layers] + OVERLAY, src.dbu)
    for ld, name, _s in layers:
        li = src.find_layer(*ld)
        if li is not None:
            cv.add(name, kdb.Region(top.begin_shapes_rec(li)).merged())
    frame, cells = kdb.DBox(), []
    for p in arr.placements:
        b = kdb.DBox(*p["box"])
        frame += b
        cv.add("outline", b)
        cells.append((b, f"{p['cell'].split('__', 1)[-1]} {p['orient']}"))
    for m, b in placed:
        cv.add("marker", b)
        if max(b.width(), b.height()) < HALO_UM:
            c = b.center()
            cv.add("marker halo", kdb.DBox(c.x - HALO_UM / 2, c.y - HALO_UM / 2,
                                           c.x + HALO_UM / 2, c.y + HALO_UM / 2))
    view = _view([b for _m, b in placed], frame)
    shown = sum(1 for _m, b in placed if b.overlaps(view))
    by_eng: dict[str, int] = {}
    for m, _b in placed:
        by_eng[m.get("engine", "?")] = by_eng.get(m.get("engine", "?"), 0) + 1
    note = "" if shown == len(placed) else f"; {shown} of {len(placed)} in view"
    title = f"{arr.top}: DRC markers " + ", ".join(f"{e} {n}" for e, n in sorted(by_eng.items())) + note
    ppu = min(MAX_PX_PER_UM, max(MIN_PX_PER_UM, TARGET_PX / max(view.width(), view.height())))
    extra = (len(title) + 2) * CHAR_PX / ppu - view.width()
    if extra > 0:
        view = view.enlarged(extra / 2, 0)
    # one label per group of touching markers of one rule, above the group, on no marker or other label
    groups: dict[tuple[str, str], kdb.Region] = {}
    for m, b in placed:
        key = (m.get("engine", "?"), m["rule"])
        groups.setdefault(key, kdb.Region()).insert(kdb.Box.from_dbox(b.enlarged(0.1, 0.1) * (1 / src.dbu)))
    anchors = []
    for (eng, rule), reg in groups.items():
        for poly in reg.merged().each():
            g = poly.bbox().to_dtype(src.dbu)
            if g.overlaps(view):
                anchors.append((g.top, g.left, f"{rule} ({eng})"))
    taken = [b for _m, b in placed]    # labels cover no marker
    for y, x, label in sorted(anchors):
        r = _free_spot(x, y, len(label), ppu, taken)
        cv.text("marker label", label, r.left, r.bottom)
        view += r
    for b, label in cells:   # the placements' names where they fit
        if len(label) * CHAR_PX / ppu < b.width():
            cv.text("cell label", label, b.left + 4 / ppu, b.bottom + 4 / ppu)
    cv.text("title", title, view.left + 4 / ppu, view.top + LINE_PX / ppu / 2)
    view = kdb.DBox(view.left, view.bottom, view.right, view.top + 2 * LINE_PX / ppu)
    ppu = min(ppu, 1.5 * MAX_PX / max(view.width(), view.height()))   # one huge marker
    cv.save(path, view, round(view.width() * ppu), round(view.height() * ppu), text_color=None, scale=2.0)
    return path
