"""Characterisation of orl12t__salbuf_1: function vs Icarus, swing, Liberty regeneration, one arc
re-simulated, damaged inputs caught. Kit-dependent tests FAIL with 'nokit' when the kit is missing.
Run time: one full char run (both corners side by side, ~1 min), one arc, one damaged function run."""
from __future__ import annotations

import json
import re
import shutil
import subprocess
import sys
from argparse import Namespace
from pathlib import Path

import pytest

from overrowlint import template as T
from overrowlint.errors import InputError, NoKitError
from overrowlint.char import bench as B
from overrowlint.char import cmd, compare_cmd, libfile, measure, verilog

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "char"
LIBDIR = ROOT / "lib" / "orl12t"
SCHEM = ROOT / "cells" / "orl12t__salbuf_1" / "orl12t__salbuf_1.spice"
WORK = ROOT / "build" / "char" / "test"
LIBS = {c: libfile.lib_path(LIBDIR, c) for c in T.CORNERS}


def _kit():
    try:
        from overrowlint.char import spice
        spice.kit_lib()
        spice.ngspice_exe()
        for exe in ("iverilog", "vvp", "sta"):
            if not shutil.which(exe):
                raise NoKitError(f"{exe} not found on PATH")
    except NoKitError as exc:
        pytest.fail(str(exc), pytrace=False)


def extracted() -> Path:
    """The device under test: Magic's extraction with parasitic capacitance of the cell generated
    from the current sources (the post-layout netlist, as `make check` characterises it)."""
    pex = WORK / "extract" / "orl12t__salbuf_1_pex.spice"
    if not pex.is_file():
        from overrowlint.gen import library
        from overrowlint.signoff import extract
        gds = library.write(WORK / "extract" / "orl12t.gds")
        extract.extract_cell(gds, "orl12t__salbuf_1", SCHEM, WORK / "extract", WORK / "extract" / "run")
    return pex


def _args(**kw):
    a = dict(corners=list(T.CORNERS), dut=None, libdir=WORK / "regen", report_dir=WORK / "regen",
             work=None, gds=None, function_only=False, model=None)
    a.update(kw)
    if a["dut"] is None:
        a["dut"] = extracted()
    return Namespace(**a)


@pytest.fixture(scope="module")
def regen():
    """One full characterisation of the extracted cell into build/char/test/regen (never into lib/)."""
    _kit()
    shutil.rmtree(WORK / "extract", ignore_errors=True)   # extract from the current sources
    out = cmd.characterise(_args())
    cmd.write_report(out, WORK / "regen")
    return out


def _check(out, name):
    for c in out["checks"]:
        if c["name"] == name:
            return c
    raise AssertionError(f"no check {name}")


@pytest.mark.parametrize("corner", list(T.CORNERS))
def test_function_matches_icarus_model(regen, corner):
    c = _check(regen, f"char__{corner}__function")
    assert c["ok"], c["detail"]
    res = regen["corners"][corner]
    # every input transition was simulated and sampled
    trans = {f"{a}->{b}" for a, b in zip(B.E_BITS, B.E_BITS[1:])}
    assert trans == {"0->0", "0->1", "1->0", "1->1"}
    assert len(res["functional"]) == len(B.E_BITS) * len(B.E_FREQS)
    assert all(s["out"] in "01" and s["outb"] in "01" for s in res["functional"])


@pytest.mark.parametrize("corner", list(T.CORNERS))
def test_swing(regen, corner):
    s = regen["corners"][corner]["swing"]
    assert s["hi_min_frac"] >= measure.HI_FRAC == 0.9
    assert s["lo_max_frac"] <= measure.LO_FRAC == 0.1


@pytest.mark.parametrize("corner", list(T.CORNERS))
def test_regenerated_liberty_equals_committed(regen, corner):
    assert LIBS[corner].is_file(), f"committed {LIBS[corner]} missing"
    new = libfile.lib_path(WORK / "regen", corner)
    bad = libfile.compare(LIBS[corner], new)
    assert not bad, bad[:10]


def test_energy_figures_reported(regen):
    for corner, res in regen["corners"].items():
        for name, e in res["energy"].items():
            assert set(e["per_transition_fj"]) == {"0->0", "0->1", "1->0", "1->1"}
            assert 0 < e["eav_fj"] < 1000
            assert 0 <= e["ned_pct"] < 100 and 0 <= e["nsd_pct"] < 100
    js = json.loads((WORK / "regen" / "char_report.json").read_text())
    assert "char__tt__eav_fj__100mhz" in js["metrics"]
    png = (WORK / "regen" / "char_energy.png").read_bytes()
    assert png.startswith(b"\x89PNG\r\n\x1a\n")


@pytest.mark.parametrize("corner", list(T.CORNERS))
def test_sta_chain(regen, corner):
    """Setup and hold slack of the four-phase chain >= 0, or owed in UNMET.md with today's value."""
    r = regen["corners"][corner]["sta"]
    assert r["checks_reported"] >= 8   # setup + hold per stage input, 4 stages
    for kind in ("setup", "hold"):
        c = _check(regen, f"char__{corner}__sta_chain4_{kind}")
        assert c["status"] in ("PASS", "OWED"), c["detail"]


def test_verilog_model_from_liberty(regen):
    txt = (WORK / "regen" / "orl12t.v").read_text()
    _, _, vals = libfile.table(libfile.lib_path(WORK / "regen", "tt"), "OUT", "cell_rise")
    i, j = B.RAMPS_NS.index(B.NOM_RAMP_NS), B.LOADS_FF.index(B.NOM_LOAD_FF)
    m = re.search(r"t_out_rise = ([0-9.]+)", txt)
    assert m and abs(float(m.group(1)) - vals[i][j]) < 1e-5


def test_one_arc_resimulated():
    _kit()
    r = compare_cmd.resim_arc(LIBS["tt"], "tt", B.NOM_RAMP_NS, B.NOM_LOAD_FF, extracted(), WORK / "arc")
    for row in r["rows"]:
        assert row["ok"], row
        assert row["tol_ns"] == max(0.05 * abs(row["table_ns"]), 0.002)


def _damage_lib(case: Path, dest: Path) -> Path:
    d = json.loads((case / "damage.json").read_text())
    src = ROOT / d["source"]
    lines = src.read_text().splitlines()
    out, pin, in_table = [], None, False
    for ln in lines:
        m = re.match(r"\s*pin \((\w+)\)", ln)
        if m:
            pin = m.group(1)
        if pin == d["pin"] and re.match(rf"\s*{d['table']} \(", ln):
            in_table = True
        if in_table and "values (" in ln:
            rows = re.findall(r'"([^"]*)"', ln)
            vals = [[float(x) for x in r.split(",")] for r in rows]
            vals[d["row"]][d["col"]] *= d["factor"]
            ln = ln[:ln.index("values (")] + "values (" + ", ".join(
                '"' + ", ".join(f"{v:.5f}" for v in r) + '"' for r in vals) + ");"
            in_table = False
        out.append(ln)
    dest.parent.mkdir(parents=True, exist_ok=True)
    dest.write_text("\n".join(out) + "\n")
    return dest


def test_damaged_liberty_caught():
    case = CASES / "002-delay-halved"
    exp = json.loads((case / "expect.json").read_text())
    bad_lib = _damage_lib(case, WORK / "damaged" / "orl12t__tt_025C_1v80_delay_halved.lib")
    diffs = libfile.compare(LIBS["tt"], bad_lib)
    assert len(diffs) == exp["differences"], diffs
    assert exp["key_contains"] in diffs[0]
    r = subprocess.run([sys.executable, "-m", "overrowlint.cli", "libcompare", str(LIBS["tt"]), str(bad_lib)],
                       capture_output=True, text=True, cwd=ROOT)
    assert r.returncode == exp["exit"]
    # and the committed file against itself: no difference
    assert libfile.compare(LIBS["tt"], LIBS["tt"]) == []


def test_malformed_liberty_is_input_error():
    case = CASES / "003-malformed-liberty"
    exp = json.loads((case / "expect.json").read_text())
    with pytest.raises(InputError, match="malformed Liberty"):
        libfile.compare(LIBS["tt"], case / "input.lib")
    r = subprocess.run([sys.executable, "-m", "overrowlint.cli", "libcompare", str(LIBS["tt"]),
                        str(case / "input.lib")], capture_output=True, text=True, cwd=ROOT)
    assert r.returncode == exp["exit"] and exp["stderr_contains"] in r.stderr
    assert len(r.stderr.strip().splitlines()) == 1
    with pytest.raises(InputError, match="not found"):
        libfile.parse(WORK / "no-such.lib")


def test_swapped_schematic_fails_function():
    _kit()
    case = CASES / "001-a-ab-swapped"
    d = json.loads((case / "damage.json").read_text())
    exp = json.loads((case / "expect.json").read_text())
    text = (ROOT / d["source"]).read_text()
    a, b = d["swap_ports"]
    damaged = re.sub(rf"^(\.subckt\s+\S+\s+){a}\s+{b}\s", rf"\g<1>{b} {a} ", text, flags=re.M)
    assert damaged != text
    dut = WORK / "swapped" / "orl12t__salbuf_1_swapped.spice"
    dut.parent.mkdir(parents=True, exist_ok=True)
    dut.write_text(damaged)
    out = cmd.characterise(_args(corners=["tt"], dut=dut, function_only=True, report_dir=WORK / "swapped",
                                 libdir=LIBDIR, model=LIBDIR / "orl12t.v"))
    for name in exp["failed_checks"]:
        assert not _check(out, name)["ok"]
    for name in exp["passed_checks"]:
        assert _check(out, name)["ok"]


def test_model_dual_rail_x(tmp_path):
    """Both rails low (no data) and both rails high (invalid) give X X; 10 and 01 give the bit."""
    if not (shutil.which("iverilog") and shutil.which("vvp")):
        pytest.fail("nokit: iverilog/vvp not found on PATH", pytrace=False)
    tb = tmp_path / "tb.v"
    tb.write_text("""`timescale 1ns/1ps
module tb; reg a = 0, ab = 0, pc = 0; wire o, ob;
  orl12t__salbuf_1 u (.A(a), .AB(ab), .PC(pc), .OUT(o), .OUTB(ob));
  task cyc(input x, input y); begin a = x; ab = y; #5 pc = 1; #5 $display("R %b%b %b%b", x, y, o, ob); pc = 0; #5; end endtask
  initial begin cyc(1,0); cyc(0,1); cyc(0,0); cyc(1,1); $finish; end
endmodule
""")
    vvp = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-gspecify", "-o", str(vvp), str(tb), str(LIBDIR / "orl12t.v")], check=True)
    r = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, check=True)
    got = dict(ln.split()[1:] for ln in r.stdout.splitlines() if ln.startswith("R "))
    assert got == {"10": "10", "01": "01", "00": "xx", "11": "xx"}


def test_missing_netlist_is_input_error():
    with pytest.raises(InputError, match="not found"):
        cmd.characterise(_args(corners=["tt"], dut=WORK / "no-such.spice", function_only=True))


def test_missing_kit_is_nokit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    from overrowlint.char import spice
    with pytest.raises(NoKitError, match="^nokit: "):
        spice.kit_lib()
