"""`overrowlint gds`: generate the orl12t library GDS, one top cell per library cell."""
from __future__ import annotations

import os
from pathlib import Path
from typing import Callable

import klayout.db as kdb

from .. import template as T
from . import cmos, sal, wells

# cell name -> generator; the order is the library order
GENERATORS: dict[str, Callable[[kdb.Layout], kdb.Cell]] = {
    T.cell_name("tap", 1): wells.tap,
    T.cell_name("fill", 1): wells.fill,
    T.cell_name("salbuf", 1): sal.salbuf,
    T.cell_name("saland2", 1): sal.saland2,
    T.cell_name("salxor2", 1): sal.salxor2,
    T.cell_name("inv", 1): cmos.inv,
}


def build(cells: list[str] | None = None) -> kdb.Layout:
    layout = kdb.Layout()
    layout.dbu = T.DBU
    for name in cells or list(GENERATORS):
        GENERATORS[name](layout, name)
    return layout


def write(path: str | Path, cells: list[str] | None = None) -> Path:
    """Write atomically: a failed run never leaves a half-written GDS in place."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(path.suffix + ".tmp")
    opts = kdb.SaveLayoutOptions()
    opts.format = "GDS2"
    opts.gds2_write_timestamps = False   # same source, same bytes
    build(cells).write(str(tmp), opts)
    os.replace(tmp, path)
    return path


def add_arguments(p):
    p.add_argument("-o", "--output", default="build/gds/orl12t.gds", help="output GDS")


def run(args) -> int:
    out = write(args.output)
    print(f"wrote {out} ({len(GENERATORS)} cells)")
    return 0
