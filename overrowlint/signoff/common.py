"""Shared helpers of the sign-off steps: kit and tool look-up, library GDS loading, tool runs.

Bad input (missing or damaged GDS, unknown cell) raises InputError; a missing kit file or
kit tool raises NoKitError (message starts with 'nokit').
"""
from __future__ import annotations

import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb

from .. import template as T
from ..errors import InputError, NoKitError
from ..gdsio import read_gds

FLOWS = Path(__file__).resolve().parents[2] / "flows"
TAP_CELL = T.cell_name("tap")
FILL_CELL = T.cell_name("fill")


def kit_file(parts: tuple[str, ...]) -> Path:
    """A file of the process kit; NoKitError when it is not there."""
    p = T.kit_path(*parts)
    if not p.is_file():
        raise NoKitError(f"{p} not found (PDK_ROOT={T.pdk_root()})")
    return p


def tool(name: str) -> str:
    """Path of a kit tool on PATH; NoKitError when it is missing."""
    p = shutil.which(name)
    if p is None:
        raise NoKitError(f"'{name}' not found on PATH")
    return p


def flow_script(*parts: str) -> Path:
    p = FLOWS.joinpath(*parts)
    if not p.is_file():
        raise InputError(f"flow script {p} missing")
    return p


def load_gds(path: str | Path) -> kdb.Layout:
    """Read a library GDS; InputError when it is missing, unreadable, truncated or empty."""
    return read_gds(path)


def resolve_cells(layout: kdb.Layout, requested: list[str] | None) -> list[str]:
    """Requested cell names checked against the layout; default: every top cell."""
    if not requested:
        return sorted(c.name for c in layout.top_cells())
    missing = [c for c in requested if not layout.has_cell(c)]
    if missing:
        raise InputError(f"unknown cell(s) {', '.join(missing)} (not in the GDS)")
    return list(requested)


def layer_box(layout: kdb.Layout, cell: kdb.Cell, ld: tuple[int, int]) -> kdb.Box | None:
    li = layout.find_layer(*ld)
    if li is None:
        return None
    b = cell.bbox_per_layer(li)
    return None if b.empty() else b


def outline(layout: kdb.Layout, cell: kdb.Cell) -> kdb.Box:
    """Cell outline (DBU): prBoundary, else areaid.standardc (kit cells), else the bounding box."""
    for ld in (T.L_PRBOUNDARY, T.L_AREAID_SC):
        b = layer_box(layout, cell, ld)
        if b is not None:
            return b
    b = cell.bbox()
    if b.empty():
        raise InputError(f"cell {cell.name} is empty")
    return b


def run_tool(cmd: list[str], cwd: Path, log: Path, timeout: float = 600,
             env: dict[str, str] | None = None, timeout_rc: int | None = None) -> int:
    """Run a tool with stdin closed, stdout+stderr to `log`; returns the exit status.

    `env` is added to the current environment. On a timeout: InputError, or, when `timeout_rc`
    is given, a note at the end of the log and `timeout_rc` as the exit status.
    """
    cwd.mkdir(parents=True, exist_ok=True)
    e = dict(os.environ)
    e.update(env or {})
    with open(log, "w") as fh:
        try:
            r = subprocess.run(cmd, cwd=cwd, stdin=subprocess.DEVNULL, stdout=fh,
                               stderr=subprocess.STDOUT, env=e, timeout=timeout)
        except subprocess.TimeoutExpired:
            if timeout_rc is None:
                raise InputError(f"{Path(cmd[0]).name} timed out after {timeout:.0f} s (log {log})") from None
            fh.write(f"\n[overrowlint] timeout after {timeout:.0f} s\n")
            return timeout_rc
    return r.returncode


def magic_cmd(script: Path) -> list[str]:
    """Batch Magic (no display, no console) with the kit's rc file, running `script`."""
    rc_file = kit_file(T.MAGICRC)
    return [tool("magic"), "-dnull", "-noconsole", "-rcfile", str(rc_file), str(script)]


def progress(i: int, n: int, cell: str, what: str) -> None:
    print(f"{what}: cell {i} of {n}: {cell}", file=sys.stderr, flush=True)


def rule_id(message: str) -> str:
    """The rule name in a Magic DRC message: 'Metal1 spacing < 0.14um (met1.2)' -> 'met1.2'."""
    m = message.rstrip()
    if m.endswith(")") and "(" in m:
        return m[m.rindex("(") + 1:-1].strip()
    return m


def summarise(cell: str, metric: str, markers: list[dict]) -> dict:
    """Per-cell DRC result of one engine: {cell, <metric>: count, by_rule, markers}."""
    by_rule: dict[str, int] = {}
    for m in markers:
        by_rule[m["rule"]] = by_rule.get(m["rule"], 0) + 1
    return {"cell": cell, metric: len(markers), "by_rule": dict(sorted(by_rule.items())), "markers": markers}
