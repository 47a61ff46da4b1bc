"""DRC test arrangements built from the library GDS (klayout.db).

A lone cell shows the well-tap and latch-up rules (nwell.4, LU.2, LU.3), so every cell is
checked placed as in a block, with tap cells at the ends of each row:

* ``tapped``: ``tap | cell | tap`` (for the tap cell itself: ``tap | tap | tap``).
* ``abut`` (logic cells): three rows, R0 / MX / R0, so that row 0 and row 1 share the VPWR rail
  and rows 1 and 2 share the VGND rail; in each row

      tap | C  C | tap | C  MY(C) | tap | MY(C)  C | tap

  gives the cell beside itself plain (right edge to left edge), and as x-flip neighbours
  (right edge to right edge, left edge to left edge); the flipped row holds the same cells
  mirrored in X (MX, R180), and each cell stays next to a tap (LU.2 / LU.3).

Each arrangement is written as its own GDS (top cell ``<cell>__<name>``) with a JSON side file
listing the placements, so markers can be mapped back into cell coordinates.
"""
from __future__ import annotations

import json
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from .common import outline

# orientation name -> (rotation code, mirror about the x axis first)
ORIENT = {"R0": (0, False), "MX": (0, True), "MY": (2, True), "R180": (2, False)}
FLIP_X = {"R0": "MX", "MY": "R180", "MX": "R0", "R180": "MY"}


@dataclass
class Arrangement:
    cell: str
    name: str
    top: str
    gds: Path
    placements: list[dict] = field(default_factory=list)   # {cell, orient, x, y, box:[l,b,r,t]} um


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


def _build(src: kdb.Layout, cell: str, name: str, rows: list[list[tuple[str, str]]],
           out_dir: Path) -> Arrangement:
    dst = kdb.Layout()
    dst.dbu = src.dbu
    topname = f"{cell}__{name}"
    top = dst.create_cell(topname)
    height = outline(src, src.cell(cell)).height()
    arr = Arrangement(cell, name, topname, out_dir / f"{topname}.gds")
    for r, row in enumerate(rows):
        x = 0
        for cname, orient in row:
            o = FLIP_X[orient] if r % 2 else orient
            t, box = _place(dst, top, src, cname, o, x, r * height)
            arr.placements.append({
                "cell": cname, "orient": o, "row": r,
                "trans": [t.rot, t.is_mirror(), t.disp.x * src.dbu, t.disp.y * src.dbu],
                "box": [v * src.dbu for v in (box.left, box.bottom, box.right, box.top)],
            })
            x = box.right
    out_dir.mkdir(parents=True, exist_ok=True)
    dst.write(str(arr.gds))
    arr.gds.with_suffix(".json").write_text(json.dumps(
        {"cell": cell, "name": name, "top": topname, "placements": arr.placements}, indent=1))
    return arr


def build_arrangements(src: kdb.Layout, cell: str, tap: str, logic: bool,
                       out_dir: Path) -> list[Arrangement]:
    """The arrangements for one library cell (pure apart from writing the GDS files)."""
    c, m = (cell, "R0"), (cell, "MY")
    t = (tap, "R0")
    arrs = [_build(src, cell, "tapped", [[t, c, t]], out_dir)]
    if logic:
        row = [t, c, c, t, c, m, t, m, c, t]
        arrs.append(_build(src, cell, "abut", [row, row, row], out_dir))
    return arrs


def to_cell_coords(arr: Arrangement, x: float, y: float) -> dict | None:
    """Map a point of the arrangement (um) into the coordinates of the cell under test."""
    for p in arr.placements:
        if p["cell"] != arr.cell:
            continue
        l, b, r, t = p["box"]
        if l <= x <= r and b <= y <= t:
            rot, mir, dx, dy = p["trans"]
            tr = kdb.DTrans(rot, mir, dx, dy)
            q = tr.inverted() * kdb.DPoint(x, y)
            return {"orient": p["orient"], "row": p["row"], "x": round(q.x, 3), "y": round(q.y, 3)}
    return None
