"""Magic DRC (style drc(full), Euclidean, 10 um halo) of the DRC arrangements of a cell, or of
any top cell of a GDS (`run_top`, used for the merged proof block too).

Errors are the boxes of `drc listall why` (not `drc count`, which counts merged tiles).
`check_cell` is the pure step; `overrowlint drc --engine ...` is its command.
"""
from __future__ import annotations

import json
from pathlib import Path

from .. import template as T
from ..errors import InputError
from .arrays import Arrangement, to_cell_coords
from .common import flow_script, kit_file, magic_cmd, rule_id, run_tool, tool, summarise

HALO_UM = 10.0
METRIC = "drc__magic__errors"


def require_kit() -> None:
    kit_file(T.MAGICRC)
    tool("magic")


def parse_result(path: Path) -> list[dict]:
    """Markers of a drc.tcl result file; InputError if Magic did not finish it."""
    if not path.is_file():
        raise InputError(f"Magic wrote no DRC result ({path})")
    lines = path.read_text().splitlines()
    if not lines or not lines[-1].startswith("END "):
        raise InputError(f"Magic DRC result {path} is incomplete")
    markers = []
    for ln in lines[:-1]:
        coords, msg = ln.split("\t", 1)
        x1, y1, x2, y2 = (float(v) for v in coords.split())
        markers.append({"rule": rule_id(msg), "message": msg, "box": [x1, y1, x2, y2]})
    if len(markers) != int(lines[-1].split()[1]):
        raise InputError(f"Magic DRC result {path} is inconsistent")
    return markers


def run_top(gds: Path, top: str, wd: Path, halo: float = HALO_UM,
            timeout_rc: int | None = None) -> tuple[list[dict], int]:
    """Magic DRC of cell `top` of `gds` (its whole hierarchy, grown by `halo` um), run in `wd`
    (result wd/magic_drc.txt, log wd/magic_drc.log). Returns (markers, Magic's exit status);
    InputError when Magic wrote no complete result."""
    cmd = magic_cmd(flow_script("magic", "drc.tcl"))
    wd.mkdir(parents=True, exist_ok=True)
    out = wd / "magic_drc.txt"
    out.unlink(missing_ok=True)
    rc = run_tool(cmd, cwd=wd, log=wd / "magic_drc.log", timeout_rc=timeout_rc,
                  env={"ORL_GDS": str(Path(gds).resolve()), "ORL_TOP": top,
                       "ORL_HALO": str(halo), "ORL_OUT": str(out.resolve())})
    if rc != 0 and not out.is_file():
        raise InputError(f"magic failed (exit {rc}); see {wd / 'magic_drc.log'}")
    return parse_result(out), rc


def run_arrangement(arr: Arrangement, workdir: Path, halo: float = HALO_UM) -> list[dict]:
    markers, _ = run_top(arr.gds, arr.top, workdir / arr.top, halo)
    for m in markers:
        m["arrangement"] = arr.name
        x1, y1, x2, y2 = m["box"]
        loc = to_cell_coords(arr, (x1 + x2) / 2, (y1 + y2) / 2)
        if loc is not None:
            m["in_cell"] = loc
    return markers


def check_cell(cell: str, arrangements: list[Arrangement], workdir: Path,
               halo: float = HALO_UM) -> dict:
    """Per-cell result {cell, drc__magic__errors, by_rule, markers} over its arrangements."""
    markers: list[dict] = []
    for arr in arrangements:
        markers += run_arrangement(arr, workdir, halo)
    return summarise(cell, METRIC, markers)
