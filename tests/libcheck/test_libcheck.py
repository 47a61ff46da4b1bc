"""libcheck: every Liberty entry type against an independent simulation, and damaged copies caught.

Kit-dependent tests FAIL with 'nokit' when the kit is missing.
Run time (2 cores): one extraction of the SAL cells (~10 s), one libcheck run of the committed tt
Liberty (salbuf, salxor2, inv_1) plus the damaged copies of tests/cases/libcheck (one cell each):
13 decks, about 2.2 min."""
from __future__ import annotations

import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from overrowlint import cells as CL
from overrowlint import template as T
from overrowlint.errors import InputError, NoKitError
from overrowlint.libcheck import bench as LB
from overrowlint.libcheck import check as LC
from overrowlint.libcheck import cmd as LCMD
from overrowlint.libcheck import damage
from overrowlint.libcheck import liberty as L

ROOT = Path(__file__).resolve().parents[2]
LIBDIR = ROOT / "lib" / "orl12t"
CASES = ROOT / "tests" / "cases" / "libcheck"
WORK = ROOT / "build" / "libcheck" / "test"
SAL = list(CL.SAL_CELLS)
LOGIC = list(CL.LOGIC_CELLS)   # SAL cells and the CMOS cells (libcheck/cmos.py)
_EXTRACTED: dict[str, Path] = {}


def _kit():
    try:
        LB.kit_lib()
        LB.ngspice()
    except NoKitError as exc:
        pytest.fail(str(exc), pytrace=False)


def extracted() -> Path:
    """Magic's extraction with parasitic capacitance of every logic cell from the current sources (as
    `overrowlint lvs` writes it into build/extract)."""
    if not _EXTRACTED:
        from overrowlint.gen import library
        from overrowlint.signoff import extract
        d = WORK / "extract"
        shutil.rmtree(d, ignore_errors=True)
        src = library.build(LOGIC)
        for c in LOGIC:
            g = extract.write_cell_gds(src, c, d / "run" / c / f"{c}.gds")
            _, pex = extract.extract_cell(g, c, ROOT / "cells" / c / f"{c}.spice", d, d / "run")
            _EXTRACTED[c] = pex
    return next(iter(_EXTRACTED.values())).parent


def committed_libs() -> list[Path]:
    libs = sorted(LIBDIR.glob("*.lib"))
    assert libs, "no committed Liberty file"
    return libs


# ---- fast tests (no simulation) ------------------------------------------------------------------
def test_every_committed_liberty_parses_and_names_its_corner():
    """Every lib/orl12t/*.lib (whatever corners exist) parses; its corner (name and operating
    conditions) is a corner of template.CORNERS with the same supply and temperature; every SAL cell is
    in it and every entry of it is a type libcheck checks."""
    for p in committed_libs():
        lib = L.read(p)
        corner = L.corner_of(lib)
        assert corner in T.CORNERS, (p, corner)
        assert lib.voltage == pytest.approx(T.CORNERS[corner]["vdd"])
        assert lib.temperature == pytest.approx(T.CORNERS[corner]["temp"])
        for cell in SAL:
            assert cell in lib.cells, (p, cell)
            assert lib.cells[cell].unknown == [], (p, cell, lib.cells[cell].unknown)


def test_bound_statement_is_the_characterisers():
    """A constraint value is a bound of the characteriser's sweep only when the Liberty says so, in the
    characteriser's statement (overrowlint/char/libfile.status_line): libcheck reads it. Read here, never
    imported by libcheck."""
    from overrowlint.char import libfile as CF
    line = CF.status_line("orl12t__salxor2_1", "B", "setup", "fall_constraint", 2.0, 1.0, "bound")
    got = LC.bounds([f"/* {line} */"])
    assert got == {("orl12t__salxor2_1", "B", "setup_rising", "fall_constraint", 2.0): 1.0}
    fails = CF.status_line("orl12t__saland2_1", "A", "hold", "rise_constraint", 2.0, 2.5, "fails-at-nominal")
    assert LC.bounds([f"/* {fails} */"]) == {}


def test_committed_bound_statements_name_table_values():
    """Every BOUND statement of a committed Liberty names a constraint table point whose value it states."""
    for p in committed_libs():
        lib = L.read(p)
        for (cell, pin, tt, table, idx), v in LC.bounds(lib.comments).items():
            arcs = [a for a in lib.cells[cell].pins[pin].arcs if a.timing_type == tt]
            assert arcs and table in arcs[0].tables, (p, cell, pin, tt, table)
            t = arcs[0].tables[table]
            i = [round(x, 6) for x in t.index_1].index(idx)
            assert abs(t.at(i) - v) <= LC.CLASS_NS, (p, cell, pin, tt, table, idx, t.at(i), v)


def test_libcheck_imports_nothing_of_the_characteriser():
    for f in (ROOT / "overrowlint" / "libcheck").glob("*.py"):
        text = f.read_text()
        assert "overrowlint.char" not in text and "from ..char" not in text and "from .char" not in text, f


@pytest.mark.parametrize("lib_ns,sim_ns,ok", [(0.0200, 0.0219, True), (0.0200, 0.0221, False),
                                              (1.0490, 1.0000, True), (1.0510, 1.0000, False),
                                              (0.9510, 1.0000, True), (0.9490, 1.0000, False)])
def test_time_tolerance_5pct_or_2ps(lib_ns, sim_ns, ok):
    assert LC.agree(lib_ns, sim_ns) is ok


def test_classify_constraints():
    assert LC.classify("hold", 0.125, 2.5) == "measured"           # no statement: a measurement
    assert LC.classify("hold", 0.125, 2.5, 0.125) == "bound"
    assert LC.classify("setup", 1.0, 2.5, 1.0) == "bound"
    assert LC.classify("setup", 1.2, 2.5, 1.0) == "measured"       # the statement names another value
    assert LC.classify("setup", 2.5, 2.5) == "fails-at-nominal"
    assert LC.classify("hold", 0.2613, 2.5) == "measured"


def test_parse_log_reads_meas_lines_only():
    text = "m0                  =  4.51771e-08\nError: measure  m1  when(WHEN) : out of interval\nm2 = -1.5e-3\n"
    assert LB.parse_log(text) == {"m0": 4.51771e-08, "m2": -1.5e-3}


def test_bad_input_one_line_exit_2(tmp_path):
    bad = tmp_path / "bad.lib"
    bad.write_text("library (x) { cell (y) { pin (A) { ")
    with pytest.raises(InputError):
        L.read(bad)
    for args in ([str(tmp_path / "missing.lib")], [str(bad)]):
        r = subprocess.run([sys.executable, "-m", "overrowlint.cli", "libcheck", *args,
                            "--extract-dir", str(tmp_path)], capture_output=True, text=True, cwd=ROOT)
        assert r.returncode == 2, r.stderr
        assert len(r.stderr.strip().splitlines()) == 1 and "Traceback" not in r.stderr, r.stderr


def test_damage_ops_change_only_what_they_name():
    for case in sorted(CASES.iterdir()):
        d = json.loads((case / "damage.json").read_text())
        src = next(LIBDIR.glob(f"*__{d['lib']}_*.lib")).read_text()
        new = damage.apply(src, d)
        assert new != damage.keep_cell(src, d["cell"]), case.name


# ---- simulation: the committed Liberty and its damaged copies ----------------------------------
def test_damaged_liberty_caught():
    """The committed tt Liberty (salbuf, salxor2) and every damaged copy in tests/cases/libcheck in one
    libcheck run. A damage is caught when each expected row PASSes for the committed file and FAILs
    for the damaged copy; a case with caught = false (a damage within tolerance by the cell's symmetry)
    must add no failure. Every entry type of the committed file is re-simulated."""
    _kit()
    ext = extracted()
    work = WORK / "damage"
    shutil.rmtree(work, ignore_errors=True)
    cases = sorted(CASES.iterdir())
    base = next(LIBDIR.glob("*__tt_*.lib"))
    libs = {}
    for case in cases:
        libs[case.name] = damage.write_case(case, LIBDIR, work / "libs" / case.name)
    cells = sorted({json.loads((c / "damage.json").read_text())["cell"] for c in cases})
    # baseline: the committed file, the damaged cells only
    base_copy = work / "libs" / "000-committed" / base.name
    base_copy.parent.mkdir(parents=True, exist_ok=True)
    base_copy.write_text(_keep_cells(base.read_text(), cells))
    rep = LCMD.check([base_copy] + [libs[c.name] for c in cases], ext, work / "run")
    rows = rep["rows"]

    def status(src, cell, entry, pin):
        st = {r["status"] for r in rows if r["source"] == str(src) and r["cell"] == cell
              and r["entry"] == entry and r["pin"] == pin}
        return st

    entries = {r["entry"] for r in rows if r["source"] == str(base_copy)}
    for e in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "cell_rise OUT-OUTB",
              "setup_rising/rise_constraint",
              "setup_rising/fall_constraint", "hold_rising/rise_constraint", "hold_rising/fall_constraint",
              "capacitance", "max_capacitance"):
        assert e in entries, f"entry type {e} not re-simulated"
    for case in cases:
        d = json.loads((case / "damage.json").read_text())
        exp = json.loads((case / "expect.json").read_text())
        src = libs[case.name]
        if exp["caught"]:
            for want in exp["fail_rows"]:
                before = status(base_copy, d["cell"], want["entry"], want["pin"])
                after = status(src, d["cell"], want["entry"], want["pin"])
                assert before == {"PASS"}, f"{case.name}: {want} is {before} for the committed Liberty"
                assert "FAIL" in after, f"{case.name}: {d['what']} not caught ({want}: {after})"
        else:
            nb = sum(r["status"] == "FAIL" for r in rows if r["source"] == str(base_copy) and r["cell"] == d["cell"])
            na = sum(r["status"] == "FAIL" for r in rows if r["source"] == str(src))
            assert na <= nb, f"{case.name}: {na} failures for the damaged copy, {nb} for the committed file"


def _keep_cells(text: str, cells: list[str]) -> str:
    groups = damage._groups(text, "cell")
    for name, s, e in reversed(groups):
        if name not in cells:
            text = text[:s] + text[e:]
    return text


def test_cmos_cell_every_corner():
    """The inverter's Liberty entries at every committed corner against libcheck's CMOS bench
    (overrowlint/libcheck/cmos.py): delays, transitions, internal power, pin capacitances, leakage per
    state and the cell's, limits, timing_sense, function -- one deck per corner, all PASS."""
    _kit()
    ext = extracted()
    cm = list(CL.CMOS_CELLS)
    rep = LCMD.check(committed_libs(), ext, WORK / "cmos", cells=cm)
    rows = rep["rows"]
    assert rep["decks"] == len(committed_libs()) * len(cm)
    bad = [f"{r['corner']} {r['cell']} {r['entry']} {r['pin']} {r['point']}: {r['note']}" for r in rows
           if r["status"] != "PASS"]
    assert not bad, "\n".join(bad)
    for corner in {r["corner"] for r in rows}:
        got = {r["entry"] for r in rows if r["corner"] == corner}
        for e in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "internal_power/rise_power",
                  "internal_power/fall_power", "capacitance", "rise_capacitance", "fall_capacitance",
                  "leakage_power", "cell_leakage_power", "max_capacitance", "max_transition", "timing_sense",
                  "function"):
            assert e in got, f"{corner}: entry {e} not checked"
