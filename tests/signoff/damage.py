"""Damaged copies of the library GDS for the sign-off tests (each must be caught)."""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from overrowlint import template as T


def _layer(layout: kdb.Layout, ld: tuple[int, int]) -> int:
    li = layout.find_layer(*ld)
    assert li is not None, f"layer {ld} absent"
    return li


def move_toward_neighbour(layout: kdb.Layout, cell: str, ld: tuple[int, int], rule: float,
                          below: float) -> dict:
    """Move one shape of layer `ld` toward its nearest horizontal neighbour so the gap becomes
    rule - below. Returns what was done; asserts the new gap really is below the rule."""
    c = layout.cell(cell)
    li = _layer(layout, ld)
    dbu = layout.dbu
    polys = list(kdb.Region(c.shapes(li)).merged().each())
    best = None
    for i, p in enumerate(polys):
        for j, q in enumerate(polys):
            if i == j:
                continue
            a, b = p.bbox(), q.bbox()
            if min(a.top, b.top) - max(a.bottom, b.bottom) <= 0 or b.left <= a.right:
                continue
            gap = (b.left - a.right) * dbu
            if gap >= rule and (best is None or gap < best[0]):
                best = (gap, i, j)
    assert best is not None, f"no horizontal pair of {ld} shapes in {cell}"
    gap, i, j = best
    shift = round((gap - (rule - below)) / dbu)
    moved = polys[i].moved(shift, 0)
    new = [moved if k == i else p for k, p in enumerate(polys)]
    c.shapes(li).clear()
    for p in new:
        c.shapes(li).insert(p)
    # the damage is real: the two shapes now stand closer than the rule
    d = kdb.Region(moved).separation_check(kdb.Region(polys[j]), round(rule / dbu))
    assert d.count() > 0
    return {"cell": cell, "from": str(polys[i].bbox()), "shift_um": shift * dbu,
            "neighbour": str(polys[j].bbox()), "gap_um": round(gap - shift * dbu, 3)}


def remove_only_poly_contact(layout: kdb.Layout, cell: str) -> dict:
    """Delete the only licon of a poly node (a gate input): its gates lose their connection."""
    c = layout.cell(cell)
    licon, poly, diff = (_layer(layout, l) for l in (T.L_LICON, T.L_POLY, T.L_DIFF))
    diff_r = kdb.Region(c.shapes(diff))
    for node in kdb.Region(c.shapes(poly)).merged().each():
        node_r = kdb.Region(node)
        cons = [s for s in c.shapes(licon).each()
                if not kdb.Region(s.polygon).interacting(node_r).is_empty()
                and kdb.Region(s.polygon).interacting(diff_r).is_empty()]
        if len(cons) == 1 and not node_r.interacting(diff_r).is_empty():   # a gate node
            box = str(cons[0].bbox())
            c.shapes(licon).erase(cons[0])
            return {"cell": cell, "removed_licon": box}
    raise AssertionError(f"no gate-poly node with a single contact in {cell}")


def swap_labels(layout: kdb.Layout, cell: str, a: str, b: str) -> dict:
    c = layout.cell(cell)
    found = {a: [], b: []}
    for li in layout.layer_indexes():
        for s in c.shapes(li).each():
            if s.is_text() and s.text_string in found:
                found[s.text_string].append(s)
    assert found[a] and found[b], f"labels {a}/{b} not both in {cell}"
    for s in found[a]:
        s.text_string = b
    for s in found[b]:
        s.text_string = a
    return {"cell": cell, "swapped": [a, b]}


def write(layout: kdb.Layout, path: Path) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path
