"""`overrowlint libcheck LIB...`: every Liberty entry type re-simulated by libcheck's own bench.

LIB: Liberty files or folders (every *.lib in them). The corner of a file is the one its library name
and operating conditions state (--corner keeps only that one). DUT of a cell: <extract-dir>/<cell>_pex.spice
(written by `overrowlint lvs`). One ngspice deck per (cell, corner), at most --jobs processes at once.
Criteria: overrowlint/libcheck/check.py. Exit 0 when nothing FAILs, 1 otherwise, 2 on bad input.
Report: <report-dir>/libcheck.json and libcheck.md, one row per entry and table point.
"""
from __future__ import annotations

import json
import sys
import time
from pathlib import Path

from .. import template as T
from ..errors import InputError
from . import bench as B
from . import check as C
from . import liberty as L


def add_arguments(p) -> None:
    p.add_argument("libs", nargs="+", type=Path, help="Liberty files or folders of them")
    p.add_argument("--corner", default=None, help="only the Liberty files of this corner")
    p.add_argument("--cell", nargs="*", default=None, help="only these cells")
    p.add_argument("--extract-dir", type=Path, default=Path("build/extract"))
    p.add_argument("--work", type=Path, default=Path("build/libcheck/run"))
    p.add_argument("--report-dir", type=Path, default=Path("build/reports/libcheck"))
    p.add_argument("--jobs", type=int, default=B.JOBS)


def lib_files(paths: list[Path]) -> list[Path]:
    out = []
    for p in paths:
        if p.is_dir():
            found = sorted(p.glob("*.lib"))
            if not found:
                raise InputError(f"{p}: no *.lib file")
            out += found
        elif p.is_file():
            out.append(p)
        else:
            raise InputError(f"{p}: not found")
    return out


def check(libs: list[Path], extract_dir: Path, work: Path, corner: str | None = None,
          cells: list[str] | None = None, jobs: int = B.JOBS) -> dict:
    """Plan, simulate and judge; returns the report dict (rows, pass, seconds)."""
    t0 = time.time()
    rows: list[C.Row] = []
    jobs_list = []
    corners = []
    for n_lib, path in enumerate(lib_files(libs)):
        lib = L.read(path)
        cn = L.corner_of(lib)
        if corner and cn != corner:
            continue
        corners.append(cn)
        cn, plans, extra = C.plan_library(lib, extract_dir, cells)
        for r in extra:
            r.source = str(path)
        rows += extra
        for plan in plans:
            dname = f"{cn}_{C.short(plan.cell.name)}"
            if hasattr(plan, "deck"):   # a bench with its own deck (CMOS cells: libcheck/cmos.py)
                deck = plan.deck(dname, T.CORNERS[cn]["lib"], lib.voltage, lib.temperature)
            else:
                deck = B.Deck(dname, T.CORNERS[cn]["lib"], lib.voltage, lib.temperature, {plan.cell.name: plan.dut})
                for it in plan.insts.values():
                    deck.add(it)
            jobs_list.append((plan, deck, deck.write(work / f"{n_lib:02d}_{path.stem}"), path))
    if corner and not corners:
        raise InputError(f"no Liberty file of corner {corner} among {', '.join(map(str, libs))}")
    # longest decks first (more instances)
    order = sorted(range(len(jobs_list)), key=lambda n: -len(jobs_list[n][1].insts))
    results = B.run_all([jobs_list[n][2] for n in order], jobs)
    res_of = {n: r for n, r in zip(order, results)}
    for n, (plan, deck, _, path) in enumerate(jobs_list):
        for r in plan.judge(res_of[n], deck.meas):
            r.source = str(path)
            rows.append(r)
    bad = [r for r in rows if r.status == "FAIL"]
    return {"title": "libcheck: every Liberty entry type against libcheck's own simulation",
            "criteria": C.__doc__.strip(), "libs": [str(p) for p in lib_files(libs)], "corners": corners,
            "decks": len(jobs_list), "seconds": round(time.time() - t0, 1),
            "rows": [r.as_dict() for r in rows], "failed": len(bad), "pass": not bad}


def _fmt(x):
    return "" if x is None else f"{x:.6g}"


def write_reports(rep: dict, folder: Path) -> tuple[Path, Path]:
    folder.mkdir(parents=True, exist_ok=True)
    js = folder / "libcheck.json"
    js.write_text(json.dumps(rep, indent=1))
    lines = [f"# {rep['title']}", "", f"Libraries: {', '.join(rep['libs'])}; {rep['decks']} decks, "
             f"{rep['seconds']} s. Verdict: {'PASS' if rep['pass'] else 'FAIL'} ({rep['failed']} failing rows).", "",
             "Criteria (overrowlint/libcheck/check.py):", "", "```", rep["criteria"], "```", "",
             "| corner | cell | entry | pin | point | Liberty | simulated | unit | status | note |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for r in rep["rows"]:
        lines.append(f"| {r['corner']} | {C.short(r['cell']) if r['cell'] else ''} | {r['entry']} | {r['pin']} | "
                     f"{r['point']} | {_fmt(r['lib'])} | {_fmt(r['sim'])} | {r['unit']} | {r['status']} | "
                     f"{r['note'].replace('|', '/')} |")
    md = folder / "libcheck.md"
    md.write_text("\n".join(lines) + "\n")
    return js, md


def summary(rep: dict) -> str:
    out = []
    for r in rep["rows"]:
        out.append(f"{r['status']:4s} {r['corner']:3s} {C.short(r['cell']) if r['cell'] else '-':8s} "
                   f"{r['entry']:32s} {r['pin']:5s} {r['point']:24s} lib {_fmt(r['lib']):>9s} sim {_fmt(r['sim']):>9s}"
                   + (f"  {r['note']}" if r['status'] != "PASS" else ""))
    out.append(f"libcheck: {len(rep['rows'])} rows, {rep['failed']} FAIL, {rep['decks']} decks, {rep['seconds']} s")
    return "\n".join(out)


def run(args) -> int:
    rep = check(args.libs, args.extract_dir, args.work, args.corner, args.cell, args.jobs)
    write_reports(rep, args.report_dir)
    print(summary(rep))
    if not rep["pass"]:
        print(f"libcheck: {rep['failed']} row(s) FAIL", file=sys.stderr)
    return 0 if rep["pass"] else 1
