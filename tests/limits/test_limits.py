"""Every gate has a case just past its limit (issue 6, section 4).

Cases: tests/cases/limits/NNN-<gate>-<side>/ (input files + expect.json naming the gate, the limit, the
value and the side; written by tests/limits/make_cases.py). Each runs the gate's own judging function on
its small synthetic input -- no simulation, no Magic / KLayout / netgen / sta run -- and must give the
verdict of expect.json: FAIL just past the limit on each side, PASS just inside. The grid gates' cases
live in tests/cases/grid (run by tests/checks/test_grid.py); test_every_gate_is_covered counts them too.
"""
from __future__ import annotations

import json
import sys
from pathlib import Path

import numpy as np
import pytest

from overrowlint import block, checkall, unmet
from overrowlint.gf16 import energycheck as GF16C
from overrowlint.char import bench as B
from overrowlint.char import cmd, compare_cmd, libfile, measure, report, sta
from overrowlint.libcheck import check as LC
from overrowlint.signoff import drc, extract, klayout_drc, lvs, magic_drc
from overrowlint.signoff.common import summarise

CASES_ROOT = Path(__file__).resolve().parents[1] / "cases"
CASES = sorted(d for d in (CASES_ROOT / "limits").iterdir() if d.is_dir())
GRID_CASES = sorted(d for d in (CASES_ROOT / "grid").iterdir() if d.is_dir())

# gate -> the sides that must FAIL (besides one case "inside" or "exact..." that must PASS)
GATES = {
    "libcompare_rel": {"above", "below"}, "libcompare_time_rel": {"above", "below"},
    "libcompare_time_abs": {"above", "below"},
    "charcompare_ps_abs": {"above", "below"}, "charcompare_ps_rel": {"above", "below"},
    "charcompare_ns_abs": {"above", "below"}, "charcompare_v_abs": {"above", "below"},
    "charcompare_frac_rel": {"above", "below"}, "charcompare_fj_noise": {"above", "below"},
    "charcompare_pct_noise": {"above", "below"}, "charcompare_status": {"changed", "owed"},
    "charcompare_metrics": {"missing", "extra"},
    "arc_rel": {"above", "below"}, "arc_abs": {"above", "below"},
    "swing_hi": {"below"}, "swing_lo": {"above"}, "nominal_margin": {"below", "above"},
    "energy_ned": {"above"}, "energy_nsd": {"above"},
    "drc_magic": {"above"}, "drc_klayout": {"above"},
    "lvs": {"port_errors", "property_errors", "pin_errors", "no_match"},
    "sta_setup": {"below", "no_checks"}, "sta_hold": {"below"},
    "unmet": {"above", "below"}, "pex_cap": {"above"},
    "gf16_energy_rel": {"above", "below"}, "gf16_figure_abs": {"above", "below"}, "gf16_swing": {"hi_below", "lo_above"},
    "block": {"drvs", "drc", "kdrc", "lvs", "tap", "placed"}, "checkall": {"one_fails"},
    "libcheck_time_rel": {"above", "below"}, "libcheck_time_abs": {"above", "below"},
    "libcheck_cap": {"above", "below"}, "libcheck_diff": {"above", "below"}, "libcheck_top_load": {"above", "below"},
    "libcheck_con_measured": {"above", "below"}, "libcheck_con_bound": {"above"},
    "grid_li1": {"narrow", "off_track", "short_y"}, "grid_met1": {"narrow", "off_track"},
    "grid_met2": {"narrow", "off_track"}, "grid_site_width": {"above", "below"},
    "grid_row_height": {"above", "below"},
    "grid_pin_outside": {"left", "right", "top", "bottom"}, "grid_dbl_height": {"above", "below"}, "grid_tech_square": {"narrow", "off_track"},
}
# grid cases written before issue 6 that hold the exact-limit PASS side (the square exactly, whole sites, one row)
GRID_EXACT = {"001-ok": ("grid_li1", "grid_met2", "grid_site_width", "grid_row_height"),
              "008-met1-pin-ok": ("grid_met1",)}


# ---- runners: the gate's verdict on the case's input (True = the gate passes) ------------------------------
def _libcompare(d: Path, exp: dict) -> bool:
    bad = libfile.compare(d / "ref.lib", d / "new.lib")
    assert len(bad) <= 1, bad     # the one figure the case moves, nothing else
    return not bad


def _charcompare(d: Path, exp: dict) -> bool:
    bad = report.compare(d / "ref.json", d / "new.json")
    assert len(bad) <= 1, bad
    return not bad


def _arc(d: Path, exp: dict) -> bool:
    x = json.loads((d / "input.json").read_text())
    ok, tol = compare_cmd.arc_within(x["table_ns"], x["sim_ns"])
    assert tol == pytest.approx(max(0.05 * x["table_ns"], 0.002))
    return ok


def _part(x: dict) -> tuple[measure.Part, B.Inst]:
    """One salbuf sequence instance carrying 1 in cycle 1: OUT follows PC (evaluate ramp, hold, recover)
    and dips to hi_min_v mid-hold; OUTB stays at 0 but for a peak of lo_max_v mid-hold or mid-evaluate."""
    v, q = x["vpc"], 2.5 * B.NS
    it = B.Inst("lim", "seq", "orl12t__salbuf_1", q, ((1,), (1,), (1,)), 10 * B.FF)
    te = it.te(1)
    out = [(0.0, 0.0), (te, 0.0), (te + q, v), (te + 1.1 * q, v), (te + 1.25 * q, x["hi_min_v"]),
           (te + 1.4 * q, v), (te + 2 * q, v), (te + 3 * q, 0.0), (it.tstop, 0.0)]
    tp = te + (1.25 if x["lo_at"] == "hold" else 0.5) * q
    outb = [(0.0, 0.0), (tp - 0.15 * q, 0.0), (tp, x["lo_max_v"]), (tp + 0.15 * q, 0.0), (it.tstop, 0.0)]
    t = np.unique(np.concatenate([np.linspace(0.0, it.tstop, 4001), [p[0] for p in out + outb]]))
    raw = {"time": t, "v(out_lim)": np.interp(t, *zip(*out)), "v(outb_lim)": np.interp(t, *zip(*outb))}
    return measure.Part("tt", v, raw, [it]), it


def _swing(d: Path, exp: dict) -> bool:
    x = json.loads((d / "input.json").read_text())
    part, it = _part(x)
    c = part.cycle(it, 1)
    assert c["hi_rail_min"] == pytest.approx(x["hi_min_v"]) and c["lo_rail_max"] == pytest.approx(x["lo_max_v"])
    v = x["vpc"]
    figs = {f: met for f, met, _val, _what in cmd.swing_figures(
        {"hi_min_frac": c["hi_rail_min"] / v, "lo_max_frac": max(c["lo_rail_max"], 0.0) / v})}
    return figs["swing_hi_frac" if exp["gate"] == "swing_hi" else "swing_lo_frac"]


def _margin(d: Path, exp: dict) -> bool:
    x = json.loads((d / "input.json").read_text())
    part, it = _part(x)
    m = part.margin(it, 1)
    v = x["vpc"]
    assert m == pytest.approx(min(x["hi_min_v"] - 0.9 * v, 0.1 * v - x["lo_max_v"]))
    return cmd.margin_met(m)


def _energy(d: Path, exp: dict) -> bool:
    x = json.loads((d / "input.json").read_text())
    cell, tag = "orl12t__salbuf_1", B.ftag(cmd.TARGET_FREQ)
    other = "nsd_pct" if x["figure"] == "ned_pct" else "ned_pct"
    # the figure in every bench and window the gate judges (both windows of the ideal-source bench, the chain)
    r = {key: {tag: {var: {x["figure"]: x["value_pct"], other: 0.0} for var in measure.bench_variants(bench)}}
         for bench, key in cmd.TARGET_BENCHES}
    checks = cmd.energy_checks({"corner": "limits", "cells": {cell: r}}, [cell])
    mine = [c for c in checks if c["name"].endswith(x["figure"])]
    assert len(mine) == sum(len(measure.bench_variants(b)) for b, _ in cmd.TARGET_BENCHES) == 6
    assert all(c["ok"] for c in checks if c not in mine)
    return all(c["ok"] for c in mine)


def _drc(d: Path, exp: dict) -> bool:
    if exp["gate"] == "drc_magic":
        mod, markers = magic_drc, magic_drc.parse_result(d / "magic_drc.txt")
    else:
        mod, markers = klayout_drc, klayout_drc.read_report(d / "klayout_drc.lyrdb")
    row = summarise("orl12t__salbuf_1", mod.METRIC, markers)
    eng = exp["gate"].split("_")[1]
    return drc.total_errors({"engines": [eng], "cells": [row]}) == 0


def _lvs(d: Path, exp: dict) -> bool:
    return lvs.parse_report((d / "lvs.txt").read_text())["match"]


def _sta(d: Path, exp: dict) -> bool:
    return sta.slack_met(sta.parse_output((d / "sta_output.txt").read_text()), exp["kind"])


def _unmet(d: Path, exp: dict) -> bool:
    status, _msg = unmet.judge(exp["figure"], exp["met"], exp["measured"], path=d / "UNMET.md")
    return status != "FAIL"


def _pex(d: Path, exp: dict) -> bool:
    return not extract.pex_nets_over_bound((d / "pex.spice").read_text().splitlines(), exp["area_um2"])


def _block(d: Path, exp: dict) -> bool:
    x = json.loads((d / "input.json").read_text())
    return block.verdict(x["drvs"], x["drc"], x["kdrc"], x["lvs_match"], x["rows_without_tap"], x["placed"],
                         x["masters"])


def _libcheck(d: Path, exp: dict) -> bool:
    x = json.loads((d / "input.json").read_text())
    g = exp["gate"]
    if g in ("libcheck_time_rel", "libcheck_time_abs"):
        assert LC.tol_ns(x["sim_ns"]) == pytest.approx(max(0.05 * x["sim_ns"], 0.002))
        return LC.agree(x["lib_ns"], x["sim_ns"])
    if g == "libcheck_cap":
        return LC.cap_agree(x["lib_pf"], x["sim_pf"])
    if g == "libcheck_diff":
        assert LC.DIFF_ABS_NS == pytest.approx(0.0002)
        return LC.diff_agree(x["lib_diff_ns"], x["sim_diff_ns"])
    if g == "libcheck_top_load":
        return LC.same_load(x["top_pf"], x["max_cap_pf"])
    # constraints: libcheck's test points for v, the synthetic cell's margin at each, libcheck's verdict
    cls = LC.classify(x["kind"], x["v_ns"], x["q_ns"], x["bound_ns"])
    assert cls == ("bound" if g == "libcheck_con_bound" else "measured")
    pts = LC.CellPlan.test_points(x["kind"], x["v_ns"], x["q_ns"], x["bound_ns"])
    return LC.constraint_ok(cls, [s - x["constraint_ns"] for s in pts])


FAKE_MAKE = ("import pathlib, sys\n"
             "t = sys.argv[1]\n"
             "if pathlib.Path(t).stem in {failing!r}: sys.exit(2)\n"
             "pathlib.Path(t).parent.mkdir(parents=True, exist_ok=True)\n"
             "pathlib.Path(t).write_text('ok')\n")


def _checkall(d: Path, exp: dict, tmp_path: Path) -> bool:
    x = json.loads((d / "input.json").read_text())
    make = [sys.executable, "-c", FAKE_MAKE.format(failing=set(x["failing"]))]
    ok, results = checkall.check_all([tuple(s) for s in x["steps"]], make, tmp_path / "log", tmp_path,
                                     echo=lambda line: None)
    assert [r["name"] for r in results] == [s[0] for s in x["steps"]]   # a failing check hides no other
    assert {r["name"] for r in results if r["status"] != "PASS"} == set(x["failing"])
    verdict = checkall.summary_lines(results)[-1]
    assert verdict.startswith(f"make check: {'PASS' if ok else 'FAIL'} ")
    return ok


def _gf16(d: Path, exp: dict) -> bool:
    x = json.loads((d / "input.json").read_text())
    if exp["gate"] == "gf16_figure_abs":
        rows = [{"e_total_fj": e, "e_pc_fj": e} for e in x["energies"]]
        fig = {w: GF16C.figures(x["energies"]) for w in ("total", "pc")}
        fig["total"]["ned_pct"] += x["ned_delta"]
        return GF16C.compare_figures(rows, {"random": fig}, len(rows)) == []
    return GF16C.compare(x["check"], x["report"]) == []


RUNNERS = {"libcompare": _libcompare, "charcompare": _charcompare, "arc": _arc, "swing": _swing,
           "nominal": _margin, "energy": _energy, "drc": _drc, "lvs": _lvs, "sta": _sta, "unmet": _unmet, "pex": _pex,
           "block": _block, "libcheck": _libcheck, "gf16": _gf16}


@pytest.mark.parametrize("case", CASES, ids=[c.name for c in CASES])
def test_case(case, tmp_path):
    exp = json.loads((case / "expect.json").read_text())
    assert case.name[4:].startswith(exp["gate"].replace("_", "-")), "folder NNN-<gate>-<side>"
    for f in exp["inputs"]:
        assert (case / f).is_file(), f
    family = exp["gate"].split("_")[0]
    passed = _checkall(case, exp, tmp_path) if family == "checkall" else RUNNERS[family](case, exp)
    assert passed == (exp["expect"] == "pass"), \
        f"{exp['gate']} ({exp['limit']}): {exp['value']} ({exp['side']}) must {exp['expect'].upper()}"


def _all_cases() -> list[dict]:
    out = []
    for d in CASES:
        out.append(json.loads((d / "expect.json").read_text()))
    for d in GRID_CASES:
        exp = json.loads((d / "expected.json").read_text())
        if "gate" in exp:
            assert exp["expect"] == ("pass" if exp["exit"] == 0 else "fail"), d.name
            out.append(exp)
        for gate in GRID_EXACT.get(d.name, ()):
            assert exp["exit"] == 0, d.name
            out.append({"gate": gate, "side": "exact", "expect": "pass"})
    return out


def test_every_gate_is_covered():
    """Each gate: a FAIL case on every side it can be left by, and a PASS case just inside."""
    seen: dict[str, dict[str, set]] = {}
    for exp in _all_cases():
        for k in ("gate", "side", "expect"):
            assert k in exp, exp
        assert exp["gate"] in GATES, f"case of an unlisted gate {exp['gate']}: add it to GATES"
        seen.setdefault(exp["gate"], {"pass": set(), "fail": set()})[exp["expect"]].add(exp["side"])
    for gate, sides in GATES.items():
        got = seen.get(gate, {"pass": set(), "fail": set()})
        assert sides <= got["fail"], f"{gate}: no FAIL case on side(s) {sorted(sides - got['fail'])}"
        assert got["pass"], f"{gate}: no PASS case just inside the limit"


def test_cases_name_limit_and_value():
    for d in CASES:
        exp = json.loads((d / "expect.json").read_text())
        for k in ("gate", "limit", "value", "side", "expect", "inputs"):
            assert exp.get(k) not in (None, "", []), (d.name, k)
        assert exp["expect"] in ("pass", "fail")
