"""`overrowlint xor`: is any orl12t cell a copy of a kit (sky130_fd_sc_hd) cell?

Each top cell of the library GDS is compared with every cell of the kit GDS on diff, poly, li1
and met1 (flattened, merged). Both cells are normalised so that their outline's lower-left corner
is at the origin (outline: prBoundary 235/4, else the kit's 236/0, else areaid.standardc 81/4,
else the bounding box of the compared layers), and the library cell is tried in the four placements
a row allows (R0, MX, MY, R180 within its outline). A library cell is EQUAL to a kit cell when the
XOR is empty on all four layers and the four layers are not all empty. Kit cells of any size are
compared (a bounding-box filter skips the impossible pairs); for kit cells of the library cell's size
the closest match (smallest XOR area relative to the union area) is reported as well.

Output (-o DIR): DIR/xor.txt and DIR/xor.json (metrics xor__cells, xor__equal_cells, per cell
xor__equal__findings). Exit 1 when a cell is equal to a kit cell, 2 on bad input, missing kit: nokit.
"""
from __future__ import annotations

import json
import sys
from pathlib import Path

from .. import template as T
from ..errors import InputError, NoKitError
from ..gdsio import read_gds

LAYERS = {"diff": T.L_DIFF, "poly": T.L_POLY, "li1": T.L_LI, "met1": T.L_MET1}
OUTLINES = (T.L_PRBOUNDARY, (236, 0), T.L_AREAID_SC)
ORIENTS = ("R0", "MX", "MY", "R180")


def _load(path: Path, what: str):
    if what == "kit" and not path.exists():
        raise NoKitError(f"{path} is missing (set PDK_ROOT)")
    return read_gds(path)


def _shapes(ly, cell) -> tuple[dict, object]:
    """Merged regions per compared layer, shifted so the outline starts at the origin; and the outline box."""
    import klayout.db as db
    regs = {}
    for name, (l, d) in LAYERS.items():
        li = ly.find_layer(l, d)
        regs[name] = db.Region(cell.begin_shapes_rec(li)).merged() if li is not None else db.Region()
    box = None
    for l, d in OUTLINES:
        li = ly.find_layer(l, d)
        if li is not None:
            r = db.Region(cell.begin_shapes_rec(li))
            if not r.is_empty():
                box = r.bbox()
                break
    if box is None:
        box = db.Box()
        for r in regs.values():
            box += r.bbox()
        if box.empty():
            box = db.Box(0, 0, 0, 0)
    shift = db.Trans(-box.left, -box.bottom)
    regs = {k: r.transformed(shift) for k, r in regs.items()}
    return regs, db.Box(0, 0, box.width(), box.height())


def _oriented(regs: dict, box, orient: str) -> dict:
    import klayout.db as db
    w, h = box.width(), box.height()
    t = {"R0": db.Trans(),
         "MX": db.Trans(db.Trans.M0, db.Vector(0, h)),     # y -> h - y
         "MY": db.Trans(db.Trans.M90, db.Vector(w, 0)),    # x -> w - x
         "R180": db.Trans(db.Trans.R180, db.Vector(w, h))}[orient]
    return {k: r.transformed(t) for k, r in regs.items()}


def _sig(regs: dict) -> tuple:
    return tuple((k, r.bbox().to_s(), r.area()) for k, r in sorted(regs.items()))


def compare(lib_gds: str | Path, kit_gds: str | Path, cells: list[str] | None = None, progress=None) -> dict:
    """Pure comparison: per library cell, the kit cells it equals and its closest same-size kit cell."""
    lib_ly = _load(Path(lib_gds), "library")
    kit_ly = _load(Path(kit_gds), "kit")
    tops = sorted(c.name for c in lib_ly.top_cells())
    if cells:
        for c in cells:
            if lib_ly.cell(c) is None:
                raise InputError(f"{lib_gds}: unknown cell {c}")
        tops = sorted(set(cells))
    if not tops:
        raise InputError(f"{lib_gds}: no top cell")
    kit = {}
    for c in kit_ly.each_cell():
        regs, box = _shapes(kit_ly, c)
        if all(r.is_empty() for r in regs.values()):
            continue
        kit[c.name] = (regs, box, _sig(regs))
    results = {}
    for i, name in enumerate(tops, 1):
        if progress:
            progress(i, len(tops), name)
        regs, box = _shapes(lib_ly, lib_ly.cell(name))
        empty = all(r.is_empty() for r in regs.values())
        equal = []
        variants = [(o, _oriented(regs, box, o)) for o in ORIENTS]
        sigs = [(o, v, _sig(v)) for o, v in variants]
        best = None
        for kname in sorted(kit):
            kregs, kbox, ksig = kit[kname]
            same_size = (kbox.width(), kbox.height()) == (box.width(), box.height())
            for o, v, s in sigs:
                if s == ksig and not empty:
                    if all((v[k] ^ kregs[k]).is_empty() for k in LAYERS):
                        equal.append({"kit_cell": kname, "orientation": o})
                        break
            if same_size:
                for o, v, s in sigs:
                    x = sum((v[k] ^ kregs[k]).area() for k in LAYERS)
                    u = sum((v[k] + kregs[k]).merged().area() for k in LAYERS) or 1
                    key = (x / u, kname, o)
                    if best is None or key < best:
                        best = key
        results[name] = {
            "cell": name,
            "size": [box.width() * T.DBU, box.height() * T.DBU],
            "equal_to": equal,
            "closest_same_size": None if best is None else
            {"kit_cell": best[1], "orientation": best[2], "xor_fraction": round(best[0], 6)},
            "xor__equal__findings": len(equal),
        }
    return results


def add_arguments(p):
    p.add_argument("gds", help="library GDS (build/gds/orl12t.gds)")
    p.add_argument("--kit-gds", default=None, help="kit GDS (default $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/...)")
    p.add_argument("--cell", action="append", default=None, help="only this library cell (repeatable)")
    p.add_argument("-o", "--outdir", default="build/lefgrid/xor", help="report folder (xor.txt, xor.json)")


def run(args) -> int:
    kit = Path(args.kit_gds) if args.kit_gds else T.kit_path(*T.HD_GDS)

    def progress(i, n, name):
        print(f"overrowlint xor: cell {i} of {n} ({name})", file=sys.stderr)

    res = compare(args.gds, kit, args.cell, progress)
    out = Path(args.outdir)
    out.mkdir(parents=True, exist_ok=True)
    metrics = {"xor__cells": len(res), "xor__equal_cells": sum(1 for r in res.values() if r["equal_to"]),
               "xor__equal__findings": sum(r["xor__equal__findings"] for r in res.values())}
    doc = {"check": "xor", "gds": str(args.gds), "kit_gds": str(kit), "layers": sorted(LAYERS),
           "metrics": metrics, "cells": res}
    (out / "xor.json").write_text(json.dumps(doc, indent=1, sort_keys=True) + "\n")
    lines = []
    for n, r in res.items():
        cl = r["closest_same_size"]
        close = f"closest same-size kit cell {cl['kit_cell']} {cl['orientation']} xor {cl['xor_fraction']:.4f}" if cl else "no kit cell of this size"
        if r["equal_to"]:
            for e in r["equal_to"]:
                lines.append(f"FINDING {n}: equal to kit cell {e['kit_cell']} ({e['orientation']}) on {'/'.join(LAYERS)}")
        else:
            lines.append(f"ok {n}: equal to no kit cell; {close}")
    lines += [f"{k} {v}" for k, v in metrics.items()]
    (out / "xor.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 1 if metrics["xor__equal_cells"] else 0
