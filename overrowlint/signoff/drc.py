"""`overrowlint drc`: Magic and KLayout DRC of every library cell, placed between tap cells
and (logic cells) beside every logic cell and the fill cell in all orientations, in rows flipped
about the shared rails (arrays.py: arrangements ``tapped`` and ``pairs``). Prints a per-cell
table, writes a JSON report, exits 1 on any DRC error. Each arrangement with DRC markers is
drawn to <workdir>/png/<cell>__<arrangement>.png (layout and the red, rule-labelled markers;
listed per cell as "png" and printed).
"""
from __future__ import annotations

import json
import sys
from pathlib import Path

from ..errors import InputError
from . import drc_plot, klayout_drc, magic_drc
from .arrays import build_arrangements
from .common import FILL_CELL, TAP_CELL, load_gds, progress, resolve_cells

ENGINES = {"magic": magic_drc, "klayout": klayout_drc}


def check_library(gds: str | Path, cells: list[str] | None, workdir: Path,
                  engines=("magic", "klayout"), tap: str = TAP_CELL,
                  logic: list[str] | None = None) -> dict:
    """DRC of the cells of a library GDS. Returns {gds, tap, cells: [row...], findings: [...]};
    a row holds each engine's count and by_rule, and by_arrangement {arrangement: {engine: n}}.
    `logic`: the cells that get the ``pairs`` arrangement and are each other's partners (with
    the fill cell); default every requested cell but the tap and fill cells."""
    for eng in engines:
        ENGINES[eng].require_kit()
    src = load_gds(gds)
    names = resolve_cells(src, cells)
    if not src.has_cell(tap):
        raise InputError(f"tap cell {tap} not in {gds}")
    if logic is None:
        logic = [c for c in names if c not in (tap, FILL_CELL)]
    logic = resolve_cells(src, logic) if logic else []
    partners = logic + ([FILL_CELL] if src.has_cell(FILL_CELL) and FILL_CELL not in logic else [])
    rows, findings = [], []
    for i, cell in enumerate(names, 1):
        progress(i, len(names), cell, "drc")
        arrs = build_arrangements(src, cell, tap, cell in logic, workdir / "arrays", partners)
        row: dict = {"cell": cell, "arrangements": [a.name for a in arrs],
                     "by_arrangement": {a.name: {} for a in arrs}}
        marks: list[dict] = []
        for eng in engines:
            mod = ENGINES[eng]
            r = mod.check_cell(cell, arrs, workdir / eng)
            row[mod.METRIC] = r[mod.METRIC]
            row[f"{eng}_by_rule"] = r["by_rule"]
            for a in arrs:
                row["by_arrangement"][a.name][eng] = sum(m["arrangement"] == a.name for m in r["markers"])
            marks += [{"engine": eng, **m} for m in r["markers"]]
            seen = set()
            for m in r["markers"]:
                loc = m.get("in_cell")
                key = (m["rule"], m.get("layout_cell"),
                       loc and (loc.get("cell"), loc.get("pair"), loc["x"], loc["y"]),
                       None if loc else (m["arrangement"], tuple(m["box"] or ())))
                if key in seen:
                    continue
                seen.add(key)
                findings.append({"engine": eng, "cell": cell, **m})
        row["png"] = draw_pngs(arrs, marks, workdir / "png")
        rows.append(row)
    return {"gds": str(gds), "tap": tap, "engines": list(engines), "cells": rows,
            "findings": findings}


def draw_pngs(arrs, markers: list[dict], out_dir: Path) -> list[str]:
    """A PNG <out_dir>/<cell>__<arrangement>.png per arrangement with markers (an old one of a
    now clean arrangement is removed). Returns their paths."""
    paths = []
    for a in arrs:
        png = out_dir / f"{a.top}.png"
        png.unlink(missing_ok=True)
        mine = [m for m in markers if m["arrangement"] == a.name]
        if mine and drc_plot.draw(a, mine, png):
            paths.append(str(png))
    return paths


def total_errors(report: dict) -> int:
    return sum(row.get(ENGINES[e].METRIC, 0) for row in report["cells"] for e in report["engines"])


def format_table(report: dict) -> str:
    metrics = [ENGINES[e].METRIC for e in report["engines"]]
    w = max([len("cell")] + [len(r["cell"]) for r in report["cells"]])
    lines = ["  ".join(["cell".ljust(w)] + metrics)]
    for r in report["cells"]:
        lines.append("  ".join([r["cell"].ljust(w)] + [str(r[m]).rjust(len(m)) for m in metrics]))
    for f in report["findings"]:
        loc = f.get("in_cell")
        where = (f"{loc.get('cell', f['cell'])} ({loc.get('orient', 'R0')}) x={loc['x']} y={loc['y']}"
                 + (f" in pair {loc['pair']}" if loc.get("pair") else "") if loc else
                 f"{f.get('layout_cell') or f['arrangement']} box={f['box']}")
        lines.append(f"  {f['engine']:7s} {f['rule']:12s} {where}  [{f['arrangement']}] {f['message']}")
    for r in report["cells"]:
        lines += [f"  png {p}" for p in r.get("png", [])]
    return "\n".join(lines)


def cli_run(gds, cells, engines=("magic", "klayout"), tap: str = TAP_CELL, logic=None,
            json_out: str | Path | None = None, workdir: str | Path = "build/signoff/drc") -> int:
    report = check_library(gds, cells, Path(workdir), engines, tap, logic)
    n = total_errors(report)
    report["errors"] = n
    report["pass"] = n == 0
    print(format_table(report))
    if json_out:
        p = Path(json_out)
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(json.dumps(report, indent=1))
    print(f"drc: {n} error(s) in {len(report['cells'])} cell(s)", file=sys.stderr)
    return 1 if n else 0


def add_arguments(p):
    p.add_argument("cells", nargs="*", help="cells to check (default: every top cell of the GDS)")
    p.add_argument("--gds", default="build/gds/orl12t.gds")
    p.add_argument("--engine", choices=["both", "magic", "klayout"], default="both")
    p.add_argument("--tap", default=TAP_CELL, help=f"tap cell for the arrangements (default {TAP_CELL})")
    p.add_argument("--logic", nargs="*", default=None,
                   help="cells paired with each other and the fill cell in the 'pairs' array "
                        "(default: all requested cells but the tap and fill cells)")
    p.add_argument("--json", default="build/signoff/drc/drc.json",
                   help="JSON report path (make writes build/reports/drc.json only when clean)")
    p.add_argument("--workdir", default="build/signoff/drc", help="scratch run folder")


def run(args) -> int:
    engines = ("magic", "klayout") if args.engine == "both" else (args.engine,)
    return cli_run(args.gds, args.cells, engines, args.tap, args.logic, args.json, args.workdir)
