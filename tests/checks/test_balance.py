"""overrowlint balance: numbered cases in tests/cases/balance (one SAL cell with met1 / li1 stubs of computed
length: just past the 1 % gate on OUT, OUTB and each internal pair, just past the 0.1 point margin against
a baseline, the issue's met1-stub fault, bad input), the live library (report, resolution, determinism,
the fault on every SAL cell as generated now), the kit library, and the readers.
The cases hold no GDS: each case's input is built here, in tmp_path, from the library generated now
(overrowlint.gen.library) with the edits of its case.json; a cell that differs from the one
make_cases.py measured fails, asking for the script to be re-run.
A test needing the kit (Magic and its rc file) fails with 'nokit' when it is missing."""
from __future__ import annotations

import importlib.util
import json
import re
from pathlib import Path

import pytest

from overrowlint import cells as C
from overrowlint import template as T
from overrowlint.checks import balance as B
from overrowlint.cli import main
from overrowlint.errors import InputError, NoKitError

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "balance"
CASE_DIRS = sorted(d for d in CASES.iterdir() if d.is_dir() and d.name[:3].isdigit())


def _need_kit():
    from overrowlint.signoff.common import kit_file, tool
    try:
        kit_file(T.MAGICRC)
        tool("magic")
    except NoKitError as exc:
        pytest.fail(str(exc), pytrace=False)


def _run(argv, capsys):
    rc = main([str(a) for a in argv])
    cap = capsys.readouterr()
    return rc, cap.out, cap.err


def _sub(v: str, case: Path) -> str:
    return v.replace("{case}", str(case))


def _make_cases():
    spec = importlib.util.spec_from_file_location("balance_make_cases", CASES / "make_cases.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


@pytest.fixture(scope="module")
def generated():
    """The library generated now from the working tree (a layout; each case edits a copy)."""
    from overrowlint.gen import library
    return library.build()


def _pairs(row: dict) -> dict:
    return {f"{p['a']}/{p['b']}": p for p in row["pairs"]}


@pytest.mark.parametrize("case", CASE_DIRS, ids=[d.name for d in CASE_DIRS])
def test_case(case, generated, tmp_path, capsys):
    exp = json.loads((case / "expected.json").read_text())
    spec = json.loads((case / "case.json").read_text())
    if exp["exit"] != 2:
        _need_kit()
    out = tmp_path / "report"
    gds = _make_cases().build_input(spec, generated, tmp_path)
    args = [_sub(a, case) for a in exp.get("args", [])]
    if "--cells-dir" not in args:
        args += ["--cells-dir", ROOT / "cells"]
    if "--unmet" not in args:   # the cases are judged against no owed figure (the repository's list names real cells)
        args += ["--unmet", CASES / "UNMET-none.md"]
    rc, _o, err = _run(["balance", gds, "-o", out, *args], capsys)
    assert rc == exp["exit"], err
    if rc == 2:
        lines = [ln for ln in err.splitlines() if ln.strip()]
        assert len(lines) == 1 and exp["stderr"] in lines[0] and "Traceback" not in err, err
        assert not (out / "balance.json").exists()
        return
    doc = json.loads((out / "balance.json").read_text())
    assert set(doc["cells"]) == set(exp["cells"])
    txt = (out / "balance.txt").read_text()
    for cell, e in exp["cells"].items():
        row = doc["cells"][cell]
        for k, v in e["counts"].items():
            assert row[k] == v, (cell, k, row["findings"])
        pairs = _pairs(row)
        for pair, verdict in e.get("pairs", {}).items():
            p = pairs[pair]
            assert ("FAIL" if p["imbalance_pct"] > B.LIMIT_PCT else "ok") == verdict, (pair, p["imbalance_pct"])
            assert p["signed_pct"] == e["signed_pct"][pair], (
                f"{pair}: signed {p['signed_pct']} != {e['signed_pct'][pair]} expected: the extraction changed; "
                "re-run tests/cases/balance/make_cases.py")
        for pair, (lo, hi) in e.get("window", {}).items():
            assert lo <= pairs[pair]["signed_pct"] <= hi, (pair, pairs[pair]["signed_pct"], lo, hi)
        for pair, least in e.get("min_change", {}).items():
            assert abs(pairs[pair]["change_pct"]) > least, pairs[pair]
        if row["balance__findings"]:
            assert (out / f"{cell}.png").stat().st_size > 2000         # picture of the failing cell
            assert f"FINDING {cell}:" in txt
        for f in row["findings"]:
            assert f["check"] in B.CHECKS and (f["check"] == "outputs" or "pair" in f)
    for k in ("balance__findings", *(f"balance__{c}__findings" for c in B.CHECKS)):
        assert doc["metrics"][k] == sum(e["counts"][k] for e in exp["cells"].values()), k
    assert (rc == 1) == bool(doc["metrics"]["balance__findings"])
    if rc == 0:
        assert not list(out.glob("*.png"))


def test_cases_are_the_scripts_output():
    """make_cases.py names exactly the committed case folders (none stale, none missing)."""
    assert list(_make_cases().NAMES) == [d.name for d in CASE_DIRS]


def test_cases_hold_no_gds():
    """Small text only under tests/cases/balance: every file UTF-8 text of a known kind (no GDS in any
    form: binary, KLayout's GDS2 text, copies), every case folder with its case.json and expected.json."""
    kinds = {"case.json", "expected.json", "baseline.json", "input.lib"}
    for f in sorted(p for p in CASES.rglob("*") if p.is_file() and "__pycache__" not in p.parts):
        rel = f.relative_to(CASES)
        data = f.read_bytes()
        assert not data.startswith(b"\x00\x06\x00\x02"), f"{rel}: a GDS stream"
        text = data.decode("utf-8")            # raises on binary
        assert not re.search(r"^\s*(HEADER|BGNLIB|BGNSTR)\b", text, re.M), f"{rel}: GDS as text"
        if len(rel.parts) == 1:
            assert rel.name in ("make_cases.py", "UNMET-none.md"), rel
        else:
            assert len(rel.parts) == 2 and rel.name in kinds, rel
    for d in CASE_DIRS:
        assert (d / "case.json").is_file() and (d / "expected.json").is_file(), d.name


def test_changed_layout_fails_loudly(generated, tmp_path):
    """A case built on a cell that is not the one make_cases.py measured fails, naming the script; so does
    a label edit whose label is gone. The unchanged cell builds."""
    import klayout.db as db
    mc = _make_cases()
    spec = json.loads((CASES / "002-out-just-over" / "case.json").read_text())
    assert mc.build_input(spec, generated, tmp_path).stat().st_size > 1000
    moved = generated.dup()
    moved.cell(spec["cell"]).shapes(moved.layer(*T.L_MET1)).insert(db.Box(0, 0, 5, 5))
    with pytest.raises(AssertionError, match="re-run tests/cases/balance/make_cases.py"):
        mc.build_input(spec, moved, tmp_path)
    lab = json.loads((CASES / "016-out-label-missing" / "case.json").read_text())
    once = mc.apply_edits(generated, {k: v for k, v in lab.items() if k != "fingerprint"})
    with pytest.raises(AssertionError, match="no met1.label label OUT"):
        mc.apply_edits(once, {k: v for k, v in lab.items() if k != "fingerprint"})


def test_cases_cover_every_check():
    """Every sub-check is made to fail alone by some case, and passes just inside its limit."""
    alone, passes = set(), 0
    for d in CASE_DIRS:
        exp = json.loads((d / "expected.json").read_text())
        for e in exp.get("cells", {}).values():
            hit = [c for c in B.CHECKS if e["counts"][f"balance__{c}__findings"]]
            if len(hit) == 1:
                alone.add(hit[0])
            passes += exp["exit"] == 0 and "window" in e
    assert alone == set(B.CHECKS)
    assert passes >= 6            # just under on OUT, OUTB, both margins, both internal pairs


def test_windows_straddle_the_limits():
    """Each just-over case has a just-under twin one 5 nm stub step shorter, on the other side of the
    same limit (1 % of the gate, or the baseline's signed imbalance +- 0.1 point)."""
    names = [d.name for d in CASE_DIRS]
    twins = 0
    for n in names:
        if not n.endswith("-just-over"):
            continue
        under = next(m for m in names if m[3:] == n[3:].replace("-just-over", "-just-under"))
        eo = json.loads((CASES / n / "expected.json").read_text())["cells"]
        eu = json.loads((CASES / under / "expected.json").read_text())["cells"]
        (cell, ro), = eo.items()
        ru = eu[cell]
        (pair, wo), = ro["window"].items()
        wu = ru["window"][pair]
        shared = set(wo) & set(wu)
        assert len(shared) == 1, (n, wo, wu)         # the limit is the windows' common end
        so, su = ro["signed_pct"][pair], ru["signed_pct"][pair]
        limit = shared.pop()
        assert (so - limit) * (su - limit) < 0, (n, so, su, limit)
        diff = {k: ro["stubs_nm"][k] - ru["stubs_nm"].get(k, 0) for k in ro["stubs_nm"]}
        assert sorted(diff.values()) == [0] * (len(diff) - 1) + [5], (n, diff)
        twins += 1
    assert twins == 6        # the gate on OUT and on OUTB, the margin toward each, internal pairs n1/n2 and g1/g2


# ------------------------------------------------------------------------------------ the live library
@pytest.fixture(scope="module")
def live(tmp_path_factory):
    """The library generated now, measured twice (the report of the second run, and both JSONs)."""
    _need_kit()
    from overrowlint.gen import library
    d = tmp_path_factory.mktemp("balance_live")
    gds = library.write(d / "orl12t.gds")
    docs, errs, rcs = [], [], []
    for k in (1, 2):
        rc = main(["balance", str(gds), "--cells-dir", str(ROOT / "cells"), "-o", str(d / f"r{k}")])
        rcs.append(rc)
        docs.append(json.loads((d / f"r{k}" / "balance.json").read_text()))
    return {"gds": gds, "dir": d, "docs": docs, "rcs": rcs}


def test_library_report(live):
    """Every SAL cell measured: OUT/OUTB and the declared internal pairs, per other net, the verdict
    following the 1 % gate (today the cells are not balanced: issue 8's layout work)."""
    doc, rc = live["docs"][1], live["rcs"][1]
    assert rc in (0, 1)
    assert sorted(doc["cells"]) == sorted(C.SAL_CELLS)
    assert doc["not_dual_rail"] == sorted(set(C.CELLS) - set(C.SAL_CELLS))
    assert doc["limit_pct"] == B.LIMIT_PCT == 1.0 and doc["margin_pct"] == B.MARGIN_PCT == 0.1
    assert "extract.tcl" in doc["extraction"] and "cthresh 0" in doc["extraction"]
    for cell, row in doc["cells"].items():
        pairs = _pairs(row)
        assert set(pairs) == {"OUT/OUTB"} | {f"{a}/{b}" for a, b in B.NODE_PAIRS.get(cell, ())}
        assert row["substrate_node"] == "VNB"
        for key, p in pairs.items():
            nets = {x["net"] for x in p["per_net"]}
            assert {"PC", "VGND", "VPWR", "VNB", "VPB", "A", "AB"} <= nets, (cell, key, nets)
            # the rows add up to the total and its signed imbalance
            assert abs(sum(x["delta_ff"] for x in p["per_net"]) - p["delta_ff"]) < 1e-5
            assert abs(sum(x["pct_of_mean"] for x in p["per_net"]) - p["signed_pct"]) < 1e-2
            assert p["imbalance_pct"] == abs(p["signed_pct"])
            fails = p["imbalance_pct"] > B.LIMIT_PCT
            # judged with the repository's UNMET.md: over the limit -> a finding, labelled owed when listed
            # with the value measured now (issue 22: owed is a label, not a pass); within it -> PASS, or a
            # finding when a stale row still lists it
            assert p["figure"] == B.figure(cell, *key.split("/"))
            assert p["status"] in (("OWED", "FAIL") if fails else ("PASS", "FAIL"))
            mine = [f for f in row["findings"] if f.get("pair") == key and f["check"] != "change"]
            assert (p["status"] in ("OWED", "FAIL")) == bool(mine) and len(mine) <= 1, (key, mine)
            assert all(bool(f.get("owed")) == (p["status"] == "OWED") for f in mine), (key, mine)
            # the library as committed owes nothing it does not list
            assert p["status"] != "FAIL", (cell, key, row["findings"])
        for n, node in row.get("nodes", {}).items():
            assert node["layout_net"], (cell, n, node["found"])
    assert (rc == 1) == any(r["balance__findings"] for r in doc["cells"].values())
    # the counts every check states (overrowlint/unmet.py counts): every pair over the limit, owed or not
    over = sum(1 for r in doc["cells"].values() for p in r["pairs"] if p["imbalance_pct"] > B.LIMIT_PCT)
    owed = sum(1 for r in doc["cells"].values() for p in r["pairs"] if p["status"] == "OWED")
    m = doc["metrics"]
    assert m["balance__findings"] >= over and m["balance__owed"] == owed
    assert m["balance__not_owed"] == m["balance__findings"] - owed == 0      # the library owes only what it lists
    assert (rc == 1) == (over > 0)
    txt = (live["dir"] / "r2" / "balance.txt").read_text()
    assert "per other net" in txt and "junctions" in txt


def test_resolution_and_determinism(live):
    """The margin's two premises: the extraction is deterministic (two runs, equal numbers), and its
    rounding is far below the margin (each pair's resolution under a tenth of 0.1 point)."""
    a, b = live["docs"]
    for cell in a["cells"]:
        pa, pb = _pairs(a["cells"][cell]), _pairs(b["cells"][cell])
        for k in pa:
            assert pa[k]["per_net"] == pb[k]["per_net"] and pa[k]["signed_pct"] == pb[k]["signed_pct"]
            assert pa[k]["resolution_pct"] < B.MARGIN_PCT / 10, (cell, k, pa[k]["resolution_pct"])


def test_fault_on_every_sal_cell(live, capsys):
    """The issue's fault on the library as generated now: a 1 um met1 stub on OUT of each SAL cell moves
    its signed imbalance toward OUT by more than the margin; against the clean run as baseline every
    cell has a `change` finding naming OUT/OUTB (a stub near an internal node may move that pair too).
    Where OUT is today the lighter output the stub lowers |imbalance|: the signed move is what is
    caught; case 010 puts the same fault on a balanced salbuf, where |imbalance| grows past the margin."""
    import klayout.db as db
    mc = _make_cases()
    from overrowlint.gdsio import read_gds
    ly = read_gds(live["gds"], T.DBU)
    work = live["dir"] / "fault_work"
    for cell in C.SAL_CELLS:
        v = mc.Variant(ly, cell)
        a = mc.find_anchor(v, "OUT", "met1", work)
        box = mc.stub_box(a, mc.FAULT_NM, mc.LAYERS["met1"][1])
        ly.cell(cell).shapes(ly.layer(*T.L_MET1)).insert(box)
    gds = live["dir"] / "fault.gds"
    opts = db.SaveLayoutOptions()
    opts.format = "GDS2"
    ly.write(str(gds), opts)
    out = live["dir"] / "fault"
    rc, _o, err = _run(["balance", gds, "--cells-dir", ROOT / "cells", "-o", out,
                        "--baseline", live["dir"] / "r1" / "balance.json"], capsys)
    assert rc == 1, err
    doc = json.loads((out / "balance.json").read_text())
    clean = live["docs"][0]["cells"]
    for cell in C.SAL_CELLS:
        p = _pairs(doc["cells"][cell])["OUT/OUTB"]
        moved = p["signed_pct"] - _pairs(clean[cell])["OUT/OUTB"]["signed_pct"]
        assert moved > B.MARGIN_PCT and p["change_pct"] == round(moved, 4), (cell, moved)
        ch = [f for f in doc["cells"][cell]["findings"] if f["check"] == "change"]
        assert "OUT/OUTB" in [f["pair"] for f in ch], ch
        assert (out / f"{cell}.png").is_file()
    assert "cell 3 of 3" in err


def test_missing_kit_is_nokit(live, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    rc, _o, err = _run(["balance", live["gds"], "-o", tmp_path / "r"], capsys)
    lines = err.strip().splitlines()
    assert rc == 2 and len(lines) == 1 and lines[0].startswith("overrowlint balance: nokit"), err
    assert not (tmp_path / "r" / "balance.json").exists()


def test_unwritable_report_folder(live, tmp_path, capsys):
    f = tmp_path / "file"
    f.write_text("x")
    rc, _o, err = _run(["balance", live["gds"], "-o", f], capsys)
    assert rc == 2 and "not a folder" in err and "Traceback" not in err


# ------------------------------------------------------------------------------------ the kit
def test_kit_library_report(hd_gds, tmp_path, capsys):
    """sky130_fd_sc_hd: no dual-rail cell (exit 0); its cells with a complementary output pair are
    listed with why they are not dual-rail."""
    out = tmp_path / "hd"
    rc, o, err = _run(["balance", "--kit", "sky130_fd_sc_hd", "-o", out], capsys)
    assert rc == 0, err
    doc = json.loads((out / "balance.json").read_text())
    assert doc["metrics"]["balance__cells"] == 0 and doc["cells"] == {}
    comp = doc["complementary_not_dual_rail"]
    assert doc["metrics"]["balance__complementary_not_dual_rail"] == len(comp) == 29
    assert comp["sky130_fd_sc_hd__dfxbp_1"]["complementary_outputs"] == [["Q", "Q_N"]]
    assert comp["sky130_fd_sc_hd__dfxbp_1"]["why_not"] == "single-rail input(s) D"
    assert comp["sky130_fd_sc_hd__conb_1"]["why_not"] == "no signal input"
    assert "sky130_fd_sc_hd__fa_1" not in comp             # SUM / COUT are not complementary
    txt = (out / "balance.txt").read_text()
    assert "0 dual-rail cell(s) in 428 Liberty cells" in txt and "no dual-rail cell" in txt


# ------------------------------------------------------------------------------------ readers
NETLIST = """* NGSPICE file created from c.ext - technology: sky130A

.subckt c A AB PC OUT OUTB VGND VNB
X0 PC A OUT VNB sky130_fd_pr__nfet_01v8 ad=0.0651 pd=0.73 as=0.0651 ps=0.73 w=0.42 l=0.15
X1 OUTB AB PC VNB sky130_fd_pr__nfet_01v8 ad=0.0651 pd=0.73 as=0.1 ps=1
+ w=0.42 l=0.15
C0 OUT OUTB 0.4439f
C1 OUT A 0.02591f
C2 OUTB A 0
C3 OUT VNB 0.26688f
C4 OUTB VNB 0.25184f
.ends
"""
EXT = """tech sky130A
scale 1000 1 500000
node "OUT" 2125 266.878 63 487 m1 0 0
node "OUTB" 2152 251.843 141 561 m1 0 0
node "A" 10 0 1 1 li 0 0
substrate "VNB" 0 0 0 0 pw 0 0
cap "OUTB" "OUT" 443.902
cap "OUT" "A" 25.9053
cap "OUTB" "A" 0.562504
"""


def test_netlist_and_ext_readers():
    nl = B.parse_netlist(NETLIST, "c")
    assert nl.ports == ["A", "AB", "PC", "OUT", "OUTB", "VGND", "VNB"]
    assert nl.devices[1]["as"] == 0.1 and nl.devices[1]["s"] == "PC" and nl.devices[1]["w"] == 0.42
    assert B.junctions(nl, "OUT") == {"terminals": 1, "area_um2": 0.0651, "perimeter_um": 0.73}
    sub, caps = B.read_ext(EXT)
    assert sub == "VNB" and len(caps) == 5
    assert B.crosscheck(nl.caps, caps) == []
    wrong = [c if c[0] != "OUT" or c[1] != "A" else ("OUT", "A", 0.027, "27") for c in caps]
    assert B.crosscheck(nl.caps, wrong) == ["A-OUT: netlist 0.02591 fF, .ext 0.027000 fF"]
    # rounding bounds: half a unit of the last digit; a SPICE term written 0 is below 1 aF
    assert B.term_bound_ff("0.02591f") == pytest.approx(0.5e-5)
    assert B.term_bound_ff("0") == B.ZERO_BOUND_FF
    assert B.term_bound_ff("443.902", 1e-3) == pytest.approx(0.5e-6)
    nl.caps, nl.cap_unit_ff = caps, 1e-3
    m = B.measure_pair(nl, "OUT", "OUTB")
    assert m["c_a_ff"] == pytest.approx(0.443902 + 0.0259053 + 0.266878)
    assert m["c_b_ff"] == pytest.approx(0.443902 + 0.000562504 + 0.251843)
    rows = {r["net"]: r for r in m["per_net"]}
    assert rows["(each other)"]["delta_ff"] == 0 and rows["VNB"]["delta_ff"] == pytest.approx(0.015035)
    for bad in ("node OUT\n", "cap \"a\" \"b\" x\n"):
        with pytest.raises(InputError, match="malformed Magic .ext"):
            B.read_ext("substrate \"VNB\"\n" + bad.replace("\\n", "\n"))
    with pytest.raises(InputError, match="no substrate"):
        B.read_ext('cap "a" "b" 1\n')
    with pytest.raises(InputError, match="no complete .subckt"):
        B.parse_netlist(".subckt c A\nC0 A B 1f\n", "c")


def test_internal_nodes_found_by_devices():
    """A schematic node is the one extracted net with its devices; two alike nets are named, not guessed."""
    sch = {"ports": ["A", "B", "PC", "OUT"], "devices": [
        ("XN1", ["n1", "B", "PC", "VNB"], "nfet"), ("XN3", ["OUT", "A", "n1", "VNB"], "nfet"),
        ("XN2", ["n2", "A", "PC", "VNB"], "nfet"), ("XN4", ["OUT", "B", "n2", "VNB"], "nfet")]}
    nl = B.Netlist("c", ["A", "B", "PC", "OUT"], [
        {"d": "PC", "g": "B", "s": "a_1#", "b": "VNB", "model": "nfet"},
        {"d": "a_1#", "g": "A", "s": "OUT", "b": "VNB", "model": "nfet"},
        {"d": "PC", "g": "A", "s": "a_2#", "b": "VNB", "model": "nfet"},
        {"d": "a_2#", "g": "B", "s": "OUT", "b": "VNB", "model": "nfet"}])
    got = B.match_nodes(sch, nl, ["n1", "n2", "OUT", "n9"])
    assert got["n1"] == ("a_1#", "by its devices") and got["n2"] == ("a_2#", "by its devices")
    assert got["OUT"][0] is None and "port" in got["OUT"][1]
    assert got["n9"][0] is None and "no transistor" in got["n9"][1]
    nl.devices[2]["g"], nl.devices[3]["g"] = "B", "A"          # now a_2# looks like n1 too
    got = B.match_nodes(sch, nl, ["n1"])
    assert got["n1"][0] is None and "2 extracted nets" in got["n1"][1]


@pytest.mark.parametrize("f1,f2,comp", [
    ("A", "!A", True), ("A", "A'", True), ("(A&B)", "!A | !B", True), ("A B", "(A' + B')", True),
    ("A^B", "(A&B) | (!A&!B)", True), ("A^B", "A&B", False), ("1", "0", True), ("A", "B", False),
    ("IQ", "IQ_N", True), ("(A&B) | (A&CIN) | (B&CIN)", "(A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN) | (A&B&CIN)", False),
])
def test_liberty_complementary_functions(f1, f2, comp):
    e1, e2 = B._Expr(f1, "t"), B._Expr(f2, "t")
    assert B._complementary(e1, e2, {"IQ_N": "IQ"}) is comp


def test_liberty_function_malformed():
    for bad in ("A &", "(A | B", "A | )"):
        with pytest.raises(InputError, match="malformed Liberty function"):
            B._Expr(bad, "t")


def test_liberty_classes(tmp_path):
    lib = tmp_path / "t.lib"
    lib.write_text("""library (t) {
  cell (dr) { pin (A) { direction : input; } pin (AB) { direction : input; } pin (B) { direction : input; }
    pin (B_N) { direction : input; } pin (PC) { direction : input; clock : true; }
    pin (X) { direction : output; function : "A&B"; } pin (XB) { direction : output; function : "!(A&B)"; } }
  cell (half) { pin (A) { direction : input; } pin (AB) { direction : input; } pin (D) { direction : input; }
    pin (X) { direction : output; function : "A"; } pin (XB) { direction : output; function : "!A"; } }
  cell (single) { pin (A) { direction : input; } pin (AB) { direction : input; }
    pin (X) { direction : output; function : "A"; } }
}
""")
    cls = B.classify_liberty(lib)
    assert cls["dr"]["dual_rail"] and cls["dr"]["complementary_outputs"] == [["X", "XB"]]
    assert cls["dr"]["input_pairs"] == [["A", "AB"], ["B", "B_N"]] and cls["dr"]["inputs"] == ["A", "AB", "B", "B_N"]
    assert not cls["half"]["dual_rail"] and cls["half"]["why_not"] == "single-rail input(s) D"
    assert not cls["single"]["dual_rail"] and cls["single"]["complementary_outputs"] == []
