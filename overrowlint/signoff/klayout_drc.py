"""KLayout DRC with the kit deck sky130A_mr.drc (feol, beol, offgrid, thr) on the DRC arrangements.

Errors are the items of the report database (klayout.rdb), per category.
Without `-rd feol=1 -rd beol=1` the deck runs no rule, so both are always passed.
`check_cell` is the pure step; `overrowlint drc --engine ...` is its command.
"""
from __future__ import annotations

from pathlib import Path

import klayout.rdb as krdb

from .. import template as T
from ..errors import InputError
from .arrays import Arrangement, to_cell_coords
from .common import kit_file, run_tool, tool, summarise

METRIC = "drc__klayout__errors"
DECK_OPTIONS = {"feol": "1", "beol": "1", "offgrid": "1", "thr": "1"}


def require_kit() -> None:
    kit_file(T.KLAYOUT_DRC)
    tool("klayout")


def read_report(path: Path) -> list[dict]:
    """Markers of a .lyrdb: {rule, message, box, layout_cell}: each item's bounding box (um) in
    the coordinates of the cell the deck (deep mode) reports it in."""
    if not path.is_file():
        raise InputError(f"KLayout wrote no DRC report ({path})")
    db = krdb.ReportDatabase("")
    try:
        db.load(str(path))
    except RuntimeError as exc:
        raise InputError(f"KLayout DRC report {path} unreadable: {str(exc).splitlines()[0]}") from None
    cats = {}
    for top in db.each_category():
        stack = [top]
        while stack:
            c = stack.pop()
            cats[c.rdb_id()] = c
            stack.extend(c.each_sub_category())
    markers = []
    for item in db.each_item():
        cat = cats.get(item.category_id())
        name = cat.name() if cat else "?"
        desc = cat.description if cat else ""
        bbox = None
        for v in item.each_value():
            b = None
            if v.is_box():
                b = v.box()
            elif v.is_polygon():
                b = v.polygon().bbox()
            elif v.is_edge_pair():
                b = v.edge_pair().bbox()
            elif v.is_edge():
                b = v.edge().bbox()
            if b is not None:
                bbox = b if bbox is None else bbox + b
        box = [round(bbox.left, 3), round(bbox.bottom, 3), round(bbox.right, 3), round(bbox.top, 3)] \
            if bbox is not None else None
        cell = db.cell_by_id(item.cell_id())
        markers.append({"rule": name, "message": desc, "box": box,
                        "layout_cell": cell.name() if cell is not None else None})
    if len(markers) != db.num_items():
        raise InputError(f"KLayout DRC report {path}: item count mismatch")
    return markers


def run_arrangement(arr: Arrangement, workdir: Path) -> list[dict]:
    markers = run_top(arr.gds, arr.top, workdir / arr.top)
    placed = {p["cell"] for p in arr.placements}
    for m in markers:
        m["arrangement"] = arr.name
        if m["layout_cell"] in placed and m["box"] is not None:
            # reported in a placed cell's own coordinates (it stands at every instance)
            m["in_cell"] = {"cell": m["layout_cell"],
                            "x": round((m["box"][0] + m["box"][2]) / 2, 3),
                            "y": round((m["box"][1] + m["box"][3]) / 2, 3)}
        elif m["layout_cell"] == arr.top and m["box"] is not None:
            x1, y1, x2, y2 = m["box"]
            loc = to_cell_coords(arr, (x1 + x2) / 2, (y1 + y2) / 2)
            if loc is not None:
                m["in_cell"] = loc
    return markers


def check_cell(cell: str, arrangements: list[Arrangement], workdir: Path) -> dict:
    """Per-cell result {cell, drc__klayout__errors, by_rule, markers} over its arrangements."""
    markers: list[dict] = []
    for arr in arrangements:
        markers += run_arrangement(arr, workdir)
    return summarise(cell, METRIC, markers)


def run_top(gds: Path, top: str, wd: Path, timeout: float = 600) -> list[dict]:
    """KLayout DRC (the kit deck with DECK_OPTIONS) of cell `top` of any GDS, run in `wd` (report
    wd/klayout_drc.lyrdb, log wd/klayout_drc.log). Returns the markers as read_report gives them
    (box in the coordinates of `layout_cell`, the cell the deck reports each one in); InputError when
    KLayout fails or writes no report."""
    deck = kit_file(T.KLAYOUT_DRC)
    klayout = tool("klayout")
    wd.mkdir(parents=True, exist_ok=True)
    report = (wd / "klayout_drc.lyrdb").resolve()
    report.unlink(missing_ok=True)
    cmd = [klayout, "-b", "-r", str(deck), "-rd", f"input={Path(gds).resolve()}",
           "-rd", f"top_cell={top}", "-rd", f"report={report}"]
    for k, v in DECK_OPTIONS.items():
        cmd += ["-rd", f"{k}={v}"]
    rc = run_tool(cmd, cwd=wd, log=wd / "klayout_drc.log", timeout=timeout, env={"OMP_NUM_THREADS": "1"})
    if rc != 0:
        raise InputError(f"klayout DRC failed (exit {rc}); see {wd / 'klayout_drc.log'}")
    return read_report(report)
