"""DRC test arrangements built from the library GDS (klayout.db).

A lone cell shows the well-tap and latch-up rules (nwell.4, LU.2, LU.3), so every cell is
checked placed as in a block, with tap cells at the ends of each run of cells:

* ``tapped``: ``tap | cell | tap`` (for the tap cell itself: ``tap | tap | tap``).
* ``pairs`` (logic cells): the cell C beside every partner P -- every logic cell, C itself
  included, and the fill cell -- in every ordered pair and orientation:

      tap | C P | tap | C MY(P) | tap | MY(C) P | tap | MY(C) MY(P) | tap | P C | tap | ...

  so each edge of C (right, or left when mirrored) meets each edge of P. One GDS per cell holds
  all its pairs in three rows R0 / MX / R0: rows 0 and 1 share the VPWR rail and n-well, rows 1
  and 2 the VGND rail. The flipped row holds each pair with its two cells exchanged (P C under
  C P: the same width), so C also sits across each rail from its partners while the taps stay
  in columns. Every pair stands between two taps, so each cell is next to a tap (LU.2 / LU.3
  need a tap within 15 um of every diffusion; a pair is far narrower).
  Taps are never placed corner to corner across a rail: their n+/p+ implants would touch at a
  corner (nsdm.1/psdm.1, KLayout); a block's taps stand D = 14 um apart from row to row.

Each arrangement is written as its own GDS (top cell ``<cell>__<name>``) with a JSON side file
listing the placements (cell, orientation, row, transformation, box, pair), so markers can be
mapped back into cell coordinates and to the pair they stand in (`to_cell_coords`).
"""
from __future__ import annotations

import json
from dataclasses import dataclass, field
from itertools import product
from pathlib import Path

import klayout.db as kdb

from .common import outline

# orientation name -> (rotation code, mirror about the x axis first)
ORIENT = {"R0": (0, False), "MX": (0, True), "MY": (2, True), "R180": (2, False)}
FLIP_X = {"R0": "MX", "MY": "R180", "MX": "R0", "R180": "MY"}
PAIR_ORIENTS = ("R0", "MY")     # each cell of a pair plain and mirrored about the y axis


@dataclass
class Arrangement:
    cell: str
    name: str
    top: str
    gds: Path
    placements: list[dict] = field(default_factory=list)   # {cell, orient, row, trans, box, pair}
    tap: str | None = None


def _copy_cell(dst: kdb.Layout, src: kdb.Layout, name: str) -> kdb.Cell:
    if dst.has_cell(name):
        return dst.cell(name)
    c = dst.create_cell(name)
    c.copy_tree(src.cell(name))
    return c


def _place(dst: kdb.Layout, top: kdb.Cell, src: kdb.Layout, name: str, orient: str,
           x: int, y: int) -> tuple[kdb.Trans, kdb.Box]:
    """Place `name` so that its transformed outline has its lower-left corner at (x, y)."""
    child = _copy_cell(dst, src, name)
    rot, mirror = ORIENT[orient]
    t0 = kdb.Trans(rot, mirror, 0, 0)
    ob = outline(src, src.cell(name)).transformed(t0)
    t = kdb.Trans(rot, mirror, x - ob.left, y - ob.bottom)
    top.insert(kdb.CellInstArray(child.cell_index(), t))
    return t, outline(src, src.cell(name)).transformed(t)


def _short(name: str) -> str:
    return name.split("__", 1)[-1]


def _build(src: kdb.Layout, cell: str, name: str, rows: list[list[list[tuple[str, str]]]],
           tap: str, out_dir: Path) -> Arrangement:
    """Rows of groups of (cell, orientation); a tap before the first group and after each one.
    Odd rows are flipped about the x axis (MX) and share their rails with the rows beside them."""
    dst = kdb.Layout()
    dst.dbu = src.dbu
    topname = f"{cell}__{name}"
    top = dst.create_cell(topname)
    height = outline(src, src.cell(cell)).height()
    arr = Arrangement(cell, name, topname, out_dir / f"{topname}.gds", tap=tap)
    for r, groups in enumerate(rows):
        x = 0
        seq = [([(tap, "R0")], None)]
        for g in groups:
            label = " | ".join(f"{_short(c)} {o}" for c, o in g) if len(g) > 1 else None
            seq += [(g, label), ([(tap, "R0")], None)]
        for g, label in seq:
            for cname, orient in g:
                o = FLIP_X[orient] if r % 2 else orient
                t, box = _place(dst, top, src, cname, o, x, r * height)
                arr.placements.append({
                    "cell": cname, "orient": o, "row": r,
                    "trans": [t.rot, t.is_mirror(), t.disp.x * src.dbu, t.disp.y * src.dbu],
                    "box": [round(v * src.dbu, 4) for v in (box.left, box.bottom, box.right, box.top)],
                    "pair": label,
                })
                x = box.right
    out_dir.mkdir(parents=True, exist_ok=True)
    dst.write(str(arr.gds))
    arr.gds.with_suffix(".json").write_text(json.dumps(
        {"cell": cell, "name": name, "top": topname, "tap": tap, "placements": arr.placements},
        indent=1))
    return arr


def pair_groups(cell: str, partners: list[str]) -> list[list[tuple[str, str]]]:
    """Every ordered pair of `cell` with each partner, each of the two plain and mirrored (MY):
    (C, P) and (P, C) in R0/MY x R0/MY; with itself the four (C, C) combinations once."""
    groups = []
    for p in partners:
        for oc, op in product(PAIR_ORIENTS, PAIR_ORIENTS):
            groups.append([(cell, oc), (p, op)])
            if p != cell:
                groups.append([(p, op), (cell, oc)])
    return groups


def build_arrangements(src: kdb.Layout, cell: str, tap: str, logic: bool, out_dir: Path,
                       partners: list[str] | None = None) -> list[Arrangement]:
    """The arrangements for one library cell (pure apart from writing the GDS files).
    `partners`: the cells a logic cell is paired with (default: the cell itself)."""
    arrs = [_build(src, cell, "tapped", [[[(cell, "R0")]]], tap, out_dir)]
    if logic:
        groups = pair_groups(cell, partners or [cell])
        swapped = [g[::-1] for g in groups]
        arrs.append(_build(src, cell, "pairs", [groups, swapped, groups], tap, out_dir))
    return arrs


def to_cell_coords(arr: Arrangement, x: float, y: float) -> dict | None:
    """Map a point of the arrangement (um) into the coordinates of the placed cell under it:
    {cell, orient, row, x, y, pair}. Where cells touch, the cell under test wins, then a
    partner, then a tap. None outside every placement."""
    def rank(p):
        return 0 if p["cell"] == arr.cell else (2 if p["cell"] == arr.tap else 1)
    hits = [p for p in arr.placements
            if p["box"][0] <= x <= p["box"][2] and p["box"][1] <= y <= p["box"][3]]
    if not hits:
        return None
    p = min(hits, key=rank)
    rot, mir, dx, dy = p["trans"]
    q = kdb.DTrans(rot, mir, dx, dy).inverted() * kdb.DPoint(x, y)
    return {"cell": p["cell"], "orient": p["orient"], "row": p["row"],
            "x": round(q.x, 3), "y": round(q.y, 3), "pair": p.get("pair")}
