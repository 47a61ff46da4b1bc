"""overrowlint lefgds: numbered cases in tests/cases/lefgds (one cell's LEF and GDS, one fault each, built
in tmp_path from the committed LEF and the GDS generated now, as each case.json says), the whole library
against its fresh GDS, the kit library, the schematic / Verilog / Liberty readers."""
from __future__ import annotations

import importlib.util
import json
import re
from pathlib import Path

import pytest

from overrowlint import template as T
from overrowlint.checks import lefgds
from overrowlint.cli import main
from overrowlint.errors import InputError
from overrowlint.lefread import parse_lef, read_lef

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "lefgds"
CASE_DIRS = sorted(d for d in CASES.iterdir() if d.is_dir())
LIB_LEF = ROOT / "lib" / "orl12t" / "orl12t.lef"


def _load_make_cases():
    spec = importlib.util.spec_from_file_location("lefgds_make_cases", CASES / "make_cases.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


MC = _load_make_cases()


def _run(argv, capsys):
    rc = main([str(a) for a in argv])
    cap = capsys.readouterr()
    return rc, cap.out, cap.err


@pytest.mark.parametrize("case", CASE_DIRS, ids=[d.name for d in CASE_DIRS])
def test_case(case, tmp_path, capsys):
    spec = json.loads((case / "case.json").read_text())
    exp = json.loads((case / "expected.json").read_text())
    if "fingerprint" in spec:       # the edits were derived from this layout: it must not have changed
        now = MC.fingerprint(spec["cell"])
        assert now == spec["fingerprint"], (
            f"{case.name}: the LEF or the GDS of {spec['cell']} changed since the case was made, so its "
            f"edits may no longer mean what its note says: {MC.RERUN}")
    inp = tmp_path / "in"
    inp.mkdir()
    files = MC.build_inputs(spec, inp)
    out = tmp_path / "report"
    rc, _o, err = _run(["lefgds", files["lef"], "--gds", files["gds"], "-o", out, *files["args"]], capsys)
    assert rc == exp["exit"], err
    if rc == 2:
        lines = [l for l in err.splitlines() if l.strip()]
        assert len(lines) == 1 and exp["stderr"] in lines[0] and "Traceback" not in err, err
        assert not (out / "lefgds.json").exists()
        return
    doc = json.loads((out / "lefgds.json").read_text())
    assert set(doc["cells"]) == set(exp["cells"])
    for cell, metrics in exp["cells"].items():
        row = doc["cells"][cell]
        for k, v in metrics.items():
            assert row[k] == v, (cell, k, row["findings"])
        named = {f.get("pin") for f in row["findings"]}
        assert set(exp["pins"]) <= named, row["findings"]
        if row["lefgds__findings"]:
            assert (out / f"{cell}.png").stat().st_size > 1000          # picture of the failing cell
            assert f"FINDING {cell}:" in (out / "lefgds.txt").read_text()
    for k in ("lefgds__findings", *(f"lefgds__{c}__findings" for c in lefgds.CHECKS)):
        assert doc["metrics"][k] == sum(m[k] for m in exp["cells"].values()), k
    assert (rc == 1) == bool(doc["metrics"]["lefgds__findings"])
    if rc == 0:
        assert not list(out.glob("*.png"))


def test_cases_cover_every_check():
    """Every sub-check is made to fail by some case, and each fails alone in at least one."""
    alone = set()
    for d in CASE_DIRS:
        exp = json.loads((d / "expected.json").read_text())
        for m in exp.get("cells", {}).values():
            hit = [c for c in lefgds.CHECKS if m[f"lefgds__{c}__findings"]]
            if len(hit) == 1:
                alone.add(hit[0])
    assert alone == set(lefgds.CHECKS)


def test_cases_are_the_scripts_output():
    """The committed case folders are exactly what make_cases.py writes from the current LEF and the GDS
    generated now (none stale, none missing, every derived coordinate as the layout gives it now)."""
    files = MC.case_files()
    assert sorted(files) == [d.name for d in CASE_DIRS], MC.RERUN
    for d in CASE_DIRS:
        for fn, text in files[d.name].items():
            assert (d / fn).read_text() == text, f"{d.name}/{fn} is not the script's output: {MC.RERUN}"


def test_fingerprint_sees_a_changed_layout():
    """The guard of the layout-derived cases can fail: one label moved 0.005, or one LEF character
    changed, gives another fingerprint (and test_case names make_cases.py)."""
    import klayout.db as db
    cell = T.cell_name("salbuf")
    base = MC.fingerprint(cell)
    assert MC.fingerprint(cell, ly=MC.gds_of(cell)) == base            # deterministic
    ly = MC.gds_of(cell)
    sh = ly.cell(cell).shapes(ly.layer(*T.L_LI_LABEL))
    lab = [s for s in sh.each() if s.is_text() and s.text.string == "A"][0]
    lab.text = lab.text.moved(db.Vector(5, 0))
    assert MC.fingerprint(cell, ly=ly)["gds_cell_sha256"] != base["gds_cell_sha256"]
    lef = MC.lef_of(cell).replace("SYMMETRY X Y ;", "SYMMETRY X ;")
    assert MC.fingerprint(cell, lef_text=lef)["lef_macro_sha256"] != base["lef_macro_sha256"]
    with pytest.raises(AssertionError, match="make_cases.py"):            # an edit that no longer matches
        MC.apply_text(lef, [{"old": "SYMMETRY X Y ;", "new": "x"}], "LEF")


def test_case_folders_hold_no_layout():
    """Only small JSON in the case folders (and the script): no GDS, LEF copy or schematic copy."""
    for p in CASES.rglob("*"):
        if "__pycache__" in p.parts or p.is_dir():
            continue
        rel = p.relative_to(CASES)
        assert (len(rel.parts) == 1 and p.name == "make_cases.py") or \
               (len(rel.parts) == 2 and p.name in ("case.json", "expected.json")), rel
        raw = p.read_bytes()
        assert b"\0" not in raw, rel
        if p.suffix == ".json":
            assert len(raw) < 20000, rel


def test_library_clean_against_fresh_gds(tmp_path, capsys):
    """The committed LEF against the GDS generated now: 0 findings on every cell (as `make lefgds`)."""
    from overrowlint.gen import library
    gds = library.write(tmp_path / "orl12t.gds")
    out = tmp_path / "r"
    rc, o, err = _run(["lefgds", LIB_LEF, "--gds", gds, "--cells-dir", ROOT / "cells", "-o", out], capsys)
    assert rc == 0, o + err
    doc = json.loads((out / "lefgds.json").read_text())
    assert doc["metrics"]["lefgds__cells"] == len(read_lef(LIB_LEF).macros) == len(library.GENERATORS)
    assert doc["metrics"]["lefgds__findings"] == 0
    assert doc["metrics"]["lefgds__pins_typed"] == doc["metrics"]["lefgds__pins_checked"] > 0
    assert doc["gds_cells_without_macro"] == []
    assert doc["outline_layer"] == "235/4" and doc["layers"]["li1"]["drawing"] == ["67/20"]
    assert "cell 1 of" in err


def test_pin_types_from_the_schematic():
    pt = lefgds.orl12t_types(ROOT / "cells", [T.cell_name("salbuf"), T.cell_name("inv"), T.cell_name("tap")])
    buf = pt.types[T.cell_name("salbuf")]
    assert buf["A"] == buf["AB"] == ("INPUT", "SIGNAL")
    assert buf["PC"] == ("INPUT", "CLOCK")
    assert buf["OUT"] == buf["OUTB"] == ("OUTPUT", "SIGNAL")
    assert (buf["VPWR"], buf["VPB"], buf["VGND"], buf["VNB"]) == (("INOUT", "POWER"),) * 2 + (("INOUT", "GROUND"),) * 2
    assert pt.types[T.cell_name("inv")]["Y"] == ("OUTPUT", "SIGNAL")
    assert not any(pt.problems.values())


def test_spice_reader():
    subs = lefgds.parse_subckts(".subckt c A Y\n+ VGND w=1\nXN1 Y A VGND VGND nfet_01v8 w=0.42\n.ends c\n", "t")
    assert subs["c"]["ports"] == ["A", "Y", "VGND"]
    assert lefgds._terminal_use(subs["c"]["devices"]) == ({"A"}, {"Y", "VGND"})
    for bad in (".subckt c A\n", "+ A\n", ".ends\n", ".subckt\n"):
        with pytest.raises(InputError, match="malformed SPICE"):
            lefgds.parse_subckts(bad, "t")


def test_verilog_and_liberty_readers():
    v = lefgds.parse_verilog_ports("module m (Q, CLK);\n output Q ; input CLK; // x\n supply1 VPWR;\n"
                                   " supply0 VGND ;\n wire LOW ;\nendmodule\n")
    assert v["m"] == {"Q": "output", "CLK": "input", "VPWR": "supply1", "VGND": "supply0", "LOW": "wire"}
    clocks, pg = lefgds.parse_liberty_pins('cell ("m") {\n pg_pin ("VPWR") {\n  pg_type : "primary_power";\n }\n'
                                           ' pin ("CLK") {\n  clock : "true";\n }\n pin ("D") {\n  clock : "false";\n }\n}\n')
    assert clocks == {("m", "CLK")} and pg == {("m", "VPWR"): "primary_power"}


def test_net_follows_cuts_and_devices(tmp_path):
    """A LEF pin on met1 reached only through an mcon from the labelled li1, and one reached only through
    licon-poly-licon, are on their net; the same shapes without the cut are not."""
    import klayout.db as db
    def build(with_cuts: bool):
        ly = db.Layout()
        ly.dbu = T.DBU
        c = ly.create_cell("c")
        c.shapes(ly.layer(*T.L_PRBOUNDARY)).insert(db.Box(0, 0, 3000, 4080))
        c.shapes(ly.layer(*T.L_LI)).insert(db.Box(0, 0, 500, 1500))
        c.shapes(ly.layer(*T.L_LI_LABEL)).insert(db.Text("A", db.Trans(250, 250)))
        c.shapes(ly.layer(*T.L_MET1)).insert(db.Box(0, 0, 2000, 500))
        c.shapes(ly.layer(*T.L_LI)).insert(db.Box(2500, 1000, 3000, 1500))
        c.shapes(ly.layer(*T.L_POLY)).insert(db.Box(100, 1000, 2900, 1500))
        if with_cuts:
            c.shapes(ly.layer(*T.L_MCON)).insert(db.Box(165, 165, 335, 335))
            c.shapes(ly.layer(*T.L_LICON)).insert(db.Box(165, 1165, 335, 1335))
            c.shapes(ly.layer(*T.L_LICON)).insert(db.Box(2665, 1165, 2835, 1335))
        return ly
    lef = parse_lef("""MACRO c SIZE 3.000 BY 4.080 ;
 PIN A DIRECTION INPUT ; USE SIGNAL ; PORT LAYER li1 ; RECT 0 0 0.5 1.5 ; LAYER met1 ; RECT 0 0 2.0 0.5 ;
   LAYER li1 ; RECT 2.5 1.0 3.0 1.5 ; END END A
END c
END LIBRARY""", "t.lef")
    types = lefgds.PortTypes("test", {"c": ["A"]}, {"c": {"A": ("INPUT", "SIGNAL")}})
    prof = lefgds.PROFILES[T.LIBRARY]
    ok = lefgds.check(lef, build(True), prof, types)["c"]
    assert ok["lefgds__pins__findings"] == 0, ok["findings"]
    bad = lefgds.check(lef, build(False), prof, types)["c"]
    assert bad["lefgds__pins__findings"] == 2, bad["findings"]       # met1 and the far li1 piece
    assert {f["layer"] for f in bad["findings"] if f["check"] == "pins"} == {"met1", "li1"}


def test_kit_library_report(hd_lef, hd_gds, tmp_path, capsys):
    """sky130_fd_sc_hd against its own GDS: a findings report (exit 1), every finding named by cell."""
    out = tmp_path / "hd"
    rc, o, err = _run(["lefgds", "--kit", "sky130_fd_sc_hd", "-o", out, "--max-png", "3"], capsys)
    assert rc == 1, err
    assert "cell 437 of 437" in err
    doc = json.loads((out / "lefgds.json").read_text())
    assert doc["metrics"]["lefgds__cells"] == len(read_lef(hd_lef).macros)
    assert doc["outline_layer"] == "236/0" and "blackbox.v" in doc["types_source"]
    cells = doc["cells"]
    failing = [c for c, r in cells.items() if r["lefgds__findings"]]
    txt = (out / "lefgds.txt").read_text()
    for c in failing:
        assert f"FINDING {c}:" in txt
    assert len(list(out.glob("*.png"))) == 3
    for c in ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__a31oi_2",
              "sky130_fd_sc_hd__macro_sparecell"):
        assert cells[c]["lefgds__findings"] == 0, cells[c]["findings"]
    # double-height level shifters: LEF 5.44 tall (as areaid.standardc), the GDS prBoundary one row
    iso = cells["sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4"]
    assert iso["lefgds__size__findings"] == 1 and iso["gds_outline"] == [0.0, 0.0, 7.36, 2.72]
    # fill and tap cells carry no 236/0 outline in the kit GDS
    assert "no outline on 236/0" in cells["sky130_fd_sc_hd__fill_1"]["findings"][0]["message"]
    # probe_p_8: met5 pin X in two ports leaves the 0.005 met5.short strip under no pin or OBS
    probe = cells["sky130_fd_sc_hd__probe_p_8"]["findings"]
    assert [(f["check"], f["layer"]) for f in probe] == [("obs", "met5")]
    assert doc["metrics"]["lefgds__types__findings"] == 0
    # ... and every pin of every cell had its DIRECTION / USE compared
    n_pins = sum(len(m.pins) for m in read_lef(hd_lef).macros.values())
    assert doc["metrics"]["lefgds__pins_checked"] == doc["metrics"]["lefgds__pins_typed"] == n_pins
    # the kit GDS's sky130_ef_sc_hd cells have their own LEF: named in the header, not checked
    assert "sky130_ef_sc_hd__decap_12" in doc["gds_cells_without_macro"]


def test_kit_fault_is_flagged(hd_lef, hd_gds):
    """The kit's inv_1 with its pin A moved off its li1 shape, and its SIZE changed: both flagged."""
    text = hd_lef.read_text()
    block = text[text.index("MACRO sky130_fd_sc_hd__inv_1\n"):text.index("END sky130_fd_sc_hd__inv_1\n")]
    bad = block.replace("RECT 0.320 1.075 0.650 1.315 ;", "RECT 0.320 1.075 0.655 1.315 ;") \
               .replace("SIZE 1.380 BY 2.720 ;", "SIZE 1.385 BY 2.720 ;")
    assert bad != block
    lib = parse_lef(bad + "END sky130_fd_sc_hd__inv_1\nEND LIBRARY\n", "inv.lef")
    ly = lefgds.load_gds(hd_gds)
    kf = lefgds.kit_inputs("sky130_fd_sc_hd")
    types = lefgds.kit_types(kf["spice"], kf["verilog"], kf["liberty"], ["sky130_fd_sc_hd__inv_1"])
    r = lefgds.check(lib, ly, lefgds.PROFILES["sky130_fd_sc_hd"], types)["sky130_fd_sc_hd__inv_1"]
    assert (r["lefgds__pins__findings"], r["lefgds__size__findings"], r["lefgds__findings"]) == (1, 1, 2), r["findings"]
    assert types.types["sky130_fd_sc_hd__inv_1"] == {"A": ("INPUT", "SIGNAL"), "Y": ("OUTPUT", "SIGNAL"),
                                                     "VGND": ("INOUT", "GROUND"), "VNB": ("INOUT", "GROUND"),
                                                     "VPB": ("INOUT", "POWER"), "VPWR": ("INOUT", "POWER")}


def test_kit_missing_is_nokit(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    rc, _o, err = _run(["lefgds", "--kit", "sky130_fd_sc_hd", "-o", tmp_path / "r"], capsys)
    assert rc == 2 and "nokit" in err and len(err.strip().splitlines()) == 1


def test_unwritable_report_folder(tmp_path, capsys):
    inp = tmp_path / "in"
    inp.mkdir()
    files = MC.build_inputs(json.loads((CASES / "001-ok-salbuf" / "case.json").read_text()), inp)
    blocker = tmp_path / "file"
    blocker.write_text("x")
    rc, _o, err = _run(["lefgds", files["lef"], "--gds", files["gds"], *files["args"], "-o", blocker / "sub"], capsys)
    assert rc == 2 and len(err.strip().splitlines()) == 1 and "Traceback" not in err


def test_no_layer_numbers_in_the_check():
    """Layer numbers come from overrowlint/template.py only."""
    src = (ROOT / "overrowlint" / "checks" / "lefgds.py").read_text()
    assert not re.search(r"(?<![\w.])\(\s*\d+\s*,\s*\d+\s*\)", src)      # a bare (layer, datatype) tuple
    assert re.search(r"(?<![\w.])\(\s*\d+\s*,\s*\d+\s*\)", "x = (236, 0)")    # ... which this would find
