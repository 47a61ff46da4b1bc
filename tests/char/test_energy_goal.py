"""The energy figures to reach (overrowlint/char/cmd.py energy_checks; docs/template.md "Dual-rail
balance of the SAL layouts": post-layout %NED <= 0.5 and %NSD <= 0.1 at 10 MHz tt) judged in every bench
and window the characterisation reports (issue 23): the ideal-source bench in its idle-start and
evaluate-start windows, total and PC-only energy, and the chain bench, total and PC-only.

Planted figures only (no simulation; a second or so): just over / just under each limit in one window or
bench alone, one cell failing in one window, a missing or garbled figure (fails, never a pass), the
windows in both orders; then the committed report (reports/char.json) judged against UNMET.md.
Figure names with the corner "limits" cannot be listed in UNMET.md: their verdict is the comparison
alone; a planted UNMET.md (tmp_path) gives the OWED side.
"""
from __future__ import annotations

import json
from pathlib import Path

import pytest

from overrowlint import cells as CL
from overrowlint.char import bench as B
from overrowlint.char import cmd, measure, report

ROOT = Path(__file__).resolve().parents[2]
REPORT = ROOT / "reports" / "char.json"
CELLS = list(CL.SAL_CELLS)
TAG = B.ftag(cmd.TARGET_FREQ)
FIGS = dict(cmd.TARGET_FIGS)                      # figure -> target
JUST = {"ned_pct": (0.501, 0.499), "nsd_pct": (0.1001, 0.0999)}   # (just over, just under)
# every (bench, variant) the gate must judge: the ideal-source bench in both windows, the chain bench
WINDOWS = [(bench, var) for bench, _ in cmd.TARGET_BENCHES for var in measure.bench_variants(bench)]
KEY = dict(cmd.TARGET_BENCHES)


def planted(ned: float = 0.2, nsd: float = 0.05, corner: str = "limits") -> dict:
    """Results of every SAL cell with every %NED at `ned`, every %NSD at `nsd` (inside the goal)."""
    return {"corner": corner, "cells": {
        cell: {key: {TAG: {var: {"ned_pct": ned, "nsd_pct": nsd, "eav_fj": 10.0}
                           for var in measure.bench_variants(bench)}}
               for bench, key in cmd.TARGET_BENCHES} for cell in CELLS}}


def put(res: dict, cell: str, bench: str, var: str, fig: str, value) -> dict:
    res["cells"][cell][KEY[bench]][TAG][var][fig] = value
    return res


def name(cell: str, bench: str, var: str, fig: str, corner: str = "limits") -> str:
    return report.metric(corner, cell, TAG, var, fig, bench)


def verdicts(res: dict, **kw) -> dict[str, dict]:
    return {c["name"]: c for c in cmd.energy_checks(res, CELLS, **kw)}


def unmet_file(tmp_path: Path, rows: dict[str, str]) -> Path:
    p = tmp_path / "UNMET.md"
    p.write_text("| figure | target | measured now | checked in |\n|---|---|---|---|\n"
                 + "".join(f"| `{n}`: planted | <= x | {v} | test |\n" for n, v in rows.items()))
    return p


def test_every_bench_and_window_is_judged():
    """Both windows of the ideal-source bench and the chain bench, total and PC-only, %NED and %NSD."""
    assert sorted(WINDOWS) == sorted([("seq", "total"), ("seq", "eval"), ("seq", "pc"), ("seq", "pc_eval"),
                                      ("chain", "total"), ("chain", "pc")])
    assert {var for b, var in WINDOWS if b == "seq"} == set(measure.VARIANTS)
    v = verdicts(planted())
    want = {name(c, b, var, f) for c in CELLS for b, var in WINDOWS for f in FIGS}
    assert set(v) == want and len(want) == len(CELLS) * len(WINDOWS) * len(FIGS)
    assert all(c["status"] == "PASS" and c["ok"] for c in v.values())
    assert "char__limits__saland2__10MHz__eval_ned_pct" in v and "char__limits__salxor2__10MHz__chain_nsd_pct" in v


@pytest.mark.parametrize("fig", list(FIGS))
@pytest.mark.parametrize("bench,var", WINDOWS)
def test_just_over_in_one_window_only_fails(bench, var, fig):
    """Just over the limit in this window/bench alone (the others, idle-start among them, well inside):
    that figure fails (not listed in UNMET.md), every other passes."""
    over = JUST[fig][0]
    assert over > FIGS[fig]
    cell = CL.SAL_CELLS[1]
    v = verdicts(put(planted(), cell, bench, var, fig, over))
    bad = {n for n, c in v.items() if not c["ok"]}
    assert bad == {name(cell, bench, var, fig)}
    assert v[name(cell, bench, var, fig)]["status"] == "FAIL"


@pytest.mark.parametrize("fig", list(FIGS))
@pytest.mark.parametrize("bench,var", WINDOWS)
def test_just_over_in_one_window_listed_is_owed(tmp_path, bench, var, fig):
    """The same figure listed in UNMET.md with the value measured now: OWED (the check holds); listed
    with another value: FAIL (the list must say the truth)."""
    over = JUST[fig][0]
    cell = CL.SAL_CELLS[2]
    n = name(cell, bench, var, fig)
    res = put(planted(), cell, bench, var, fig, over)
    v = verdicts(res, unmet_path=unmet_file(tmp_path, {n: f"{over}"}))
    assert v[n]["status"] == "OWED" and v[n]["ok"]
    assert all(c["status"] == "PASS" for k, c in v.items() if k != n)
    v = verdicts(res, unmet_path=unmet_file(tmp_path, {n: f"{over + 0.01:.4f}"}))
    assert v[n]["status"] == "FAIL" and not v[n]["ok"]


@pytest.mark.parametrize("fig", list(FIGS))
@pytest.mark.parametrize("bench,var", WINDOWS)
def test_just_under_in_one_window_passes(bench, var, fig):
    under = JUST[fig][1]
    assert under < FIGS[fig]
    v = verdicts(put(planted(), CL.SAL_CELLS[0], bench, var, fig, under))
    assert all(c["status"] == "PASS" for c in v.values())


@pytest.mark.parametrize("fig", list(FIGS))
def test_exact_limit_passes(fig):
    """The goal is '<=': the limit itself passes in every window."""
    res = planted()
    for b, var in WINDOWS:
        put(res, CL.SAL_CELLS[1], b, var, fig, FIGS[fig])
    assert all(c["status"] == "PASS" for c in verdicts(res).values())


def test_one_cell_fails_in_one_window_the_rest_pass():
    """saland2 over the %NED goal in the evaluate-start window (as the committed report has it), every
    other cell, window and bench inside: one failing figure, that one."""
    res = planted(ned=0.3)
    for c in CELLS:
        put(res, c, "seq", "total", "ned_pct", 0.33)      # idle-start, total: inside
    put(res, "orl12t__saland2_1", "seq", "eval", "ned_pct", 1.046)
    v = verdicts(res)
    assert {n for n, c in v.items() if not c["ok"]} == {"char__limits__saland2__10MHz__eval_ned_pct"}
    assert "1.046" in v["char__limits__saland2__10MHz__eval_ned_pct"]["detail"][0]


@pytest.mark.parametrize("lo,hi", [(0.4, 0.6), (0.6, 0.4)])
@pytest.mark.parametrize("first,second", [(("seq", "total"), ("seq", "eval")), (("seq", "pc"), ("seq", "pc_eval")),
                                          (("seq", "total"), ("chain", "total"))])
def test_the_worst_window_decides(first, second, lo, hi):
    """Unequal figures in two windows (or benches), in both orders: the cell fails whichever window holds
    the larger one, and the failing figure is that window's (a gate that took the smaller, or the
    first window only, passes one of the two orders)."""
    cell = CL.SAL_CELLS[1]
    res = put(put(planted(), cell, *first, "ned_pct", lo), cell, *second, "ned_pct", hi)
    v = verdicts(res)
    worst = second if hi > lo else first
    assert {n for n, c in v.items() if not c["ok"]} == {name(cell, *worst, "ned_pct")}
    assert f"{max(lo, hi):g}" in v[name(cell, *worst, "ned_pct")]["detail"][0]


@pytest.mark.parametrize("what", ["eval window", "pc_eval window", "chain bench", "chain pc", "cell",
                                  "figure", "none", "nan", "text", "not a mapping"])
def test_missing_or_garbled_figure_fails(tmp_path, what):
    """A figure absent from the results (a window, the chain bench, a cell) or not a finite number fails
    -- never a pass, and never OWED even when UNMET.md lists it."""
    cell = "orl12t__salxor2_1"
    res = planted()
    e = res["cells"][cell]
    if what == "eval window":
        del e["energy"][TAG]["eval"]
        gone = [name(cell, "seq", "eval", f) for f in FIGS]
    elif what == "pc_eval window":
        del e["energy"][TAG]["pc_eval"]
        gone = [name(cell, "seq", "pc_eval", f) for f in FIGS]
    elif what == "chain bench":
        del e["chain"]
        gone = [name(cell, "chain", v, f) for v in ("total", "pc") for f in FIGS]
    elif what == "chain pc":
        del e["chain"][TAG]["pc"]
        gone = [name(cell, "chain", "pc", f) for f in FIGS]
    elif what == "cell":
        del res["cells"][cell]
        gone = [name(cell, b, v, f) for b, v in WINDOWS for f in FIGS]
    elif what == "not a mapping":
        e["energy"][TAG] = "garbled"
        gone = [name(cell, "seq", v, f) for v in measure.VARIANTS for f in FIGS]
    else:
        e["energy"][TAG]["eval"]["ned_pct"] = {"figure": None, "none": None, "nan": float("nan"),
                                              "text": "0.2 %"}[what]
        if what == "figure":
            del e["energy"][TAG]["eval"]["ned_pct"]
        gone = [name(cell, "seq", "eval", "ned_pct")]
    listed = unmet_file(tmp_path, {n: "0.2" for n in gone})
    for kw in ({}, {"unmet_path": listed}):
        v = verdicts(res, **kw)
        assert set(v) == {name(c, b, var, f) for c in CELLS for b, var in WINDOWS for f in FIGS}
        assert {n for n, c in v.items() if not c["ok"]} == set(gone)
        for n in gone:
            assert v[n]["status"] == "FAIL" and "not in the results" in v[n]["detail"][0]


def _committed() -> tuple[dict, dict]:
    """The committed report's figures as results of the tt corner, and its check statuses."""
    assert REPORT.is_file(), f"{REPORT} missing"
    js = json.loads(REPORT.read_text())
    m = js["metrics"]
    res = {"corner": B.E_CORNER, "cells": {}}
    for cell in CELLS:
        for bench, key in cmd.TARGET_BENCHES:
            for var in measure.bench_variants(bench):
                for fig in FIGS:
                    n = report.metric(B.E_CORNER, cell, TAG, var, fig, bench)
                    assert n in m, f"{REPORT.name}: no figure {n}"
                    res["cells"].setdefault(cell, {}).setdefault(key, {}).setdefault(TAG, {}) \
                        .setdefault(var, {})[fig] = m[n]
    return res, {c["name"]: c["status"] for c in js["checks"]}


def test_committed_report_judged_in_every_window():
    """The committed figures judged now against UNMET.md: every one PASS or OWED (UNMET.md lists each
    figure over the goal with its value: the evaluate-start window of saland2 and salxor2, their chain
    bench); the committed report carries the same verdict for every window and bench."""
    res, statuses = _committed()
    v = verdicts(res)
    bad = [c["detail"][0] for c in v.values() if not c["ok"]]
    assert not bad, bad
    owed = {n for n, c in v.items() if c["status"] == "OWED"}
    assert {"char__tt__saland2__10MHz__eval_ned_pct", "char__tt__salxor2__10MHz__eval_ned_pct",
            "char__tt__saland2__10MHz__chain_ned_pct", "char__tt__salxor2__10MHz__chain_ned_pct"} <= owed
    assert not any("salbuf" in n for n in owed)     # salbuf meets the goal in both windows and the chain
    assert {n: statuses.get(n, "absent") for n in v} == {n: c["status"] for n, c in v.items()}

