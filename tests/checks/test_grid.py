"""overrowlint grid: numbered cases in tests/cases/grid, the damaged copy, the template grid against the
kit's tech LEF, the kit library (sky130_fd_sc_hd on its tech LEF) and another kit's (IHP sg13g2), bad input,
and the LEF reader's parts the grid check relies on (layers, vias, truncation, directories)."""
from __future__ import annotations

import json
import os
import re
from pathlib import Path

import pytest

from overrowlint import template as T
from overrowlint.checks import grid
from overrowlint.cli import main
from overrowlint.errors import InputError
from overrowlint.lef import gds_to_lef
from overrowlint.lefread import parse_lef, read_lef

CASES = Path(__file__).resolve().parents[1] / "cases" / "grid"
CASE_DIRS = sorted(d for d in CASES.iterdir() if d.is_dir() and d.name[:3].isdigit())
FLOW = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms"


def _need(path: Path) -> Path:
    if not path.is_file():
        pytest.fail(f"nokit: {path} is missing (set PDK_ROOT / FLOW_HOME)", pytrace=False)
    return path


def _run(argv, capsys):
    rc = main([str(a) for a in argv])
    cap = capsys.readouterr()
    return rc, cap.out, cap.err


def _arg(case: Path, a: str) -> str:
    return str(case / a[1:]) if a.startswith("@") else a


@pytest.mark.parametrize("case", CASE_DIRS, ids=[d.name for d in CASE_DIRS])
def test_case(case, tmp_path, capsys):
    exp = json.loads((case / "expected.json").read_text())
    out = tmp_path / "report"
    args = [_arg(case, a) for a in exp.get("args", [])]
    rc, _o, err = _run(["grid", case / "input.lef", "-o", out, *args], capsys)
    assert rc == exp["exit"], err
    if rc == 2:
        lines = [l for l in err.splitlines() if l.strip()]
        assert len(lines) == 1 and exp["stderr"] in lines[0] and "Traceback" not in err, err
        return
    doc = json.loads((out / "grid.json").read_text())
    for k, v in exp.get("metrics", {}).items():
        assert doc["metrics"][k] == v, k
    for cell, metrics in exp.get("cells", {}).items():
        for k, v in metrics.items():
            assert doc["cells"][cell][k] == v, (cell, k)
        assert (out / f"{cell}.png").stat().st_size > 1000    # picture of the failing cell
    for cell, subs in exp.get("messages", {}).items():
        msgs = " | ".join(f["message"] for f in doc["cells"][cell]["findings"])
        for s in subs:
            assert s in msgs, (cell, s, msgs)
    for cell, (x1, y1, x2, y2) in exp.get("png_shows", {}).items():
        fx1, fy1, fx2, fy2 = doc["cells"][cell]["png_frame"]
        assert fx1 < x1 and fy1 < y1 and fx2 > x2 and fy2 > y2, (doc["cells"][cell]["png_frame"], (x1, y1, x2, y2))
    txt = (out / "grid.txt").read_text()
    for s in exp.get("report_mentions", []):
        assert s in txt, s
    # every report names its inputs and keeps the rule apart from routability
    assert str(case / "input.lef") in txt and "# track grid:" in txt and "# sites" in txt
    assert "overrowlint access" in doc["routability"] and doc["inputs"]["lef"] == [str(case / "input.lef")]
    if rc == 0:
        assert not list(out.glob("*.png"))


def test_cases_cover_every_check():
    seen = set()
    for d in CASE_DIRS:
        exp = json.loads((d / "expected.json").read_text())
        for m in exp.get("cells", {}).values():
            seen.update(k for k, v in m.items() if v)
    assert {f"grid__{c}__findings" for c in grid.CHECKS} <= seen


def test_cases_script_is_committed_output(tmp_path, monkeypatch):
    """tests/cases/grid/make_cases.py writes exactly the committed 030- cases."""
    import importlib.util
    spec = importlib.util.spec_from_file_location("grid_make_cases", CASES / "make_cases.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    monkeypatch.setattr(mod, "HERE", tmp_path)
    mod.write()
    made = sorted(p.relative_to(tmp_path) for p in tmp_path.rglob("*") if p.is_file())
    have = sorted(p.relative_to(CASES) for d in CASE_DIRS if int(d.name[:3]) >= mod.FIRST for p in d.rglob("*") if p.is_file())
    assert made == have
    for p in made:
        assert (tmp_path / p).read_bytes() == (CASES / p).read_bytes(), p


def test_generated_lef_passes_and_damaged_copy_is_caught(synth_gds, tmp_path):
    text = gds_to_lef(synth_gds)
    res = grid.check(parse_lef(text, "synth.lef"))
    assert all(r["grid__findings"] == 0 for r in res.values())
    assert res["orl12t__salbuf_1"]["signal_pins"] == 5
    # damaged copy: every li1 pin of salbuf shifted by 0.2 um (off its shape, between tracks)
    def shift(m):
        x1, y1, x2, y2 = (float(v) for v in m.groups())
        return f"RECT {x1 + 0.2:.3f} {y1:.3f} {x2 + 0.2:.3f} {y2:.3f} ;"
    body = text.split("MACRO orl12t__salbuf_1", 1)[1].split("  PIN PC", 1)[0]
    damaged_body = re.sub(r"RECT (\S+) (\S+) (\S+) (\S+) ;", shift, body)
    damaged = text.replace(body, damaged_body)
    res = grid.check(parse_lef(damaged, "damaged.lef"))
    r = res["orl12t__salbuf_1"]
    assert r["grid__pin_on_grid__findings"] == 4 and r["grid__pin_outside__findings"] == 0
    assert sorted(f["pin"] for f in r["findings"]) == ["A", "AB", "OUT", "OUTB"]
    assert all("off the grid" in f["message"] and "access point" not in f["message"] for f in r["findings"])


def test_access_point_definition_exact():
    """The footprint square must fit exactly: 0.17 wide li1 on track passes, 0.005 narrower fails."""
    def lib(x1, x2):
        return parse_lef(f"""SITE s CLASS CORE ; SIZE 0.46 BY 4.08 ; END s
MACRO c SIZE 0.46 BY 4.08 ; SITE s ;
 PIN A USE SIGNAL ; PORT LAYER li1 ; RECT {x1} 1.105 {x2} 1.275 ; END END A
END c
END LIBRARY""", "t.lef")
    tg = grid.TrackGrid.from_template()
    assert grid.check(lib(0.145, 0.315), "s", tg)["c"]["grid__pin_on_grid__findings"] == 0
    assert grid.check(lib(0.150, 0.315), "s", tg)["c"]["grid__pin_on_grid__findings"] == 1
    assert grid.check(lib(0.145, 0.310), "s", tg)["c"]["grid__pin_on_grid__findings"] == 1


def test_no_size_is_one_finding():
    """A macro without SIZE: one site_width finding; its pins are not judged against a missing boundary."""
    lib = parse_lef("""SITE unit12t CLASS CORE ; SIZE 0.46 BY 4.08 ; END unit12t
MACRO orl12t__c SITE unit12t ;
 PIN A USE SIGNAL ; PORT LAYER li1 ; RECT 0.145 1.105 0.315 1.275 ; END END A
END orl12t__c
END LIBRARY""", "t.lef")
    r = grid.check(lib)["orl12t__c"]
    assert [f["check"] for f in r["findings"]] == ["site_width"] and "no SIZE" in r["findings"][0]["message"]


def test_another_library_never_gets_the_template_grid():
    lib = parse_lef("""SITE s CLASS CORE ; SIZE 0.46 BY 4.08 ; END s
MACRO acme__c SIZE 0.46 BY 4.08 ; SITE s ; END acme__c
END LIBRARY""", "acme.lef")
    with pytest.raises(InputError, match="not the orl12t library"):
        grid.check(lib)


def test_template_grid_equals_the_kit_tech_lef():
    """template.TRACK_LAYERS / TRACK_CUTS are what the kit's tech LEF states for li1, met1, met2."""
    tlef = _need(T.kit_path(*T.HD_TLEF))
    tech = grid.TrackGrid.from_tech(read_lef(tlef))
    tmpl = grid.TrackGrid.from_template()
    for t in tmpl.layers:
        k = tech.get(t.layer)
        assert (k.direction, k.offset, k.pitch, k.width) == (t.direction, t.offset, t.pitch, t.width), t.layer
    for c in tmpl.cuts:
        k = next(x for x in tech.cuts if x.name == c.name)
        assert (k.below, k.above, k.size) == (c.below, c.above, c.size), c.name
    for ln, (partner, cut, foot) in {"li1": ("met1", "mcon", 170), "met1": ("met2", "via", 150),
                                     "met2": ("met1", "via", 150)}.items():
        a, b = tmpl.access(ln), tech.access(ln)
        assert (a.partner, a.cut, a.footprint) == (b.partner, b.cut, b.footprint) == (partner, cut, foot), ln
        assert (a.x, a.y) == (b.x, b.y), ln


def test_tracks_from_make_tracks(hd_tech):
    _tlef, tracks = hd_tech
    t = grid.TrackGrid.from_make_tracks(tracks)
    assert t.access("li1").x == (230, 460) and t.access("met1").x == (230, 460) and t.access("li1").y == (170, 340)
    assert t.get("li1").source == f"{tracks}:1" and str(tracks) in t.source


def test_bad_tracks_file(tmp_path):
    p = tmp_path / "make_tracks.tcl"
    p.write_text("make_tracks li1 -x_offset 0.23 -x_pitch zero -y_offset 0.17 -y_pitch 0.34\n")
    with pytest.raises(InputError):
        grid.TrackGrid.from_make_tracks(p)
    p.write_text("make_tracks li1 -x_offset 0.23 -x_pitch 0 -y_offset 0.17 -y_pitch 0.34\n")
    with pytest.raises(InputError, match="non-positive pitch"):
        grid.TrackGrid.from_make_tracks(p)
    p.write_text("make_tracks met9 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34\n")
    with pytest.raises(InputError, match="names none of the routing layers"):
        grid.TrackGrid.from_make_tracks(p)


def test_unknown_site():
    lib = parse_lef("SITE s CLASS CORE ; SIZE 0.46 BY 4.08 ; END s\nEND LIBRARY", "t.lef")
    with pytest.raises(InputError, match="site unithd"):
        grid.check(lib, "unithd", grid.TrackGrid.from_template())


def test_report_write_failure_is_bad_input(tmp_path, monkeypatch, capsys):
    """A report that cannot be written (disk full, permissions): one line, exit 2, no traceback."""
    def refuse(self, *a, **k):
        raise PermissionError(13, "Permission denied")
    monkeypatch.setattr(Path, "write_text", refuse)
    rc, _o, err = _run(["grid", CASES / "001-ok" / "input.lef", "-o", tmp_path / "r"], capsys)
    assert rc == 2 and len(err.strip().splitlines()) == 1 and "cannot write the report: Permission denied" in err


# ---- the kit's library -----------------------------------------------------------------------------------------
HD_DBL_ON_UNITHD = ["sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_4", "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4",
                    "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_4"]
HD_DBL_ON_UNITHDDBL = ["sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1", "sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2",
                       "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1", "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_2"]


def test_kit_library_report(hd_lef, hd_tech, tmp_path, capsys):
    """sky130_fd_sc_hd on its tech LEF (sites, layers, cuts) and make_tracks.tcl: findings allowed, listed by cell."""
    _need(T.kit_path(*T.HD_TLEF))
    _flow_tlef, tracks = hd_tech
    out = tmp_path / "hd"
    rc, o, err = _run(["grid", "--kit", "sky130_fd_sc_hd", "-o", out, "--max-png", "3"], capsys)
    assert rc == 1, err
    assert "cell 437 of 437" in err
    doc = json.loads((out / "grid.json").read_text())
    assert doc["metrics"]["grid__cells"] == len(read_lef(hd_lef).macros) == 437
    assert doc["site_size"] == [0.46, 2.72]
    assert [(s["name"], s["height"], s["rows"]) for s in doc["sites"]] == [("unithd", 2.72, 1), ("unithddbl", 5.44, 2)]
    assert doc["inputs"]["tech"] == [str(T.kit_path(*T.HD_TLEF))] and doc["inputs"]["tracks_file"] == str(tracks)
    failing = [c for c, r in doc["cells"].items() if r["grid__findings"]]
    txt = (out / "grid.txt").read_text()
    for c in failing:
        assert f"FINDING {c}:" in txt
    assert str(T.kit_path(*T.HD_TLEF)) in txt and "unithddbl 0.460 x 5.440 (2 rows)" in txt
    assert len(list(out.glob("*.png"))) == min(3, len(failing))
    cells = doc["cells"]
    # legal double-height cells: no finding; the ones 5.44 tall declaring SITE unithd: one row_height each
    for c in HD_DBL_ON_UNITHDDBL:
        assert cells[c]["grid__row_height__findings"] == cells[c]["grid__site_name__findings"] == 0, c
    for c in HD_DBL_ON_UNITHD:
        assert (cells[c]["grid__row_height__findings"], cells[c]["grid__site_name__findings"]) == (1, 0), c
        assert "declare SITE unithddbl" in cells[c]["findings"][0]["message"]
    assert doc["metrics"]["grid__row_height__findings"] == len(HD_DBL_ON_UNITHD)
    assert doc["metrics"]["grid__site_name__findings"] == doc["metrics"]["grid__site_width__findings"] == 0
    # inv_1 sits on sites and one row, but neither A (li1 x 0.32..0.65) nor Y (0.72..1.05 / 0.82..1.05)
    # holds a 0.17 square on a li1 track (x = 0.23, 0.69, 1.15): off the template's grid, which the kit's
    # router does not need (it reaches them off-grid): worded as off-grid, not as unreachable
    inv = cells["sky130_fd_sc_hd__inv_1"]
    assert (inv["grid__site_width__findings"], inv["grid__row_height__findings"], inv["grid__site_name__findings"]) == (0, 0, 0)
    assert sorted(f["pin"] for f in inv["findings"]) == ["A", "Y"]
    assert all(f["check"] == "pin_on_grid" and "off the grid" in f["message"] for f in inv["findings"])
    assert cells["sky130_fd_sc_hd__buf_1"]["grid__findings"] == 0
    # the probe cell's pad reaches outside the cell: its own finding, not an off-grid one
    probe = cells["sky130_fd_sc_hd__probec_p_8"]
    assert (probe["grid__pin_outside__findings"], probe["grid__pin_on_grid__findings"]) == (1, 0)
    assert "access point" not in txt and "no access" not in txt


def test_another_kit_library(tmp_path, capsys):
    """IHP sg13g2's library on its own tech LEF: its site, layers (Metal1 ...) and Via1 size (from its VIAs)."""
    tech = _need(FLOW / "ihp-sg13g2" / "lef" / "sg13g2_tech.lef")
    lef = _need(FLOW / "ihp-sg13g2" / "lef" / "sg13g2_stdcell.lef")
    out = tmp_path / "ihp"
    rc, _o, err = _run(["grid", "--tech", tech, lef, "-o", out, "--max-png", "1"], capsys)
    assert rc in (0, 1), err
    doc = json.loads((out / "grid.json").read_text())
    assert doc["site"] == "CoreSite" and doc["site_size"] == [0.48, 3.78]
    acc = doc["grid"]["access"]["Metal1"]
    assert (acc["crossing"], acc["cut"], acc["footprint"]) == ("Metal2", "Via1", 0.19)
    assert doc["metrics"]["grid__cells"] == 84 and doc["metrics"]["grid__row_height__findings"] == 0
    # without its tech LEF: exit 2 saying what is missing, never our grid
    rc, _o, err = _run(["grid", lef, "-o", tmp_path / "x"], capsys)
    assert rc == 2 and "give its tech LEF with --tech" in err


def test_kit_shortcut_missing_kit_is_nokit(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    rc, _o, err = _run(["grid", "--kit", "sky130_fd_sc_hd", "-o", tmp_path / "r"], capsys)
    assert rc == 2 and "nokit" in err and len(err.strip().splitlines()) == 1


# ---- the LEF reader's parts the grid check relies on ------------------------------------------------------------
LIB = (CASES / "001-ok" / "input.lef").read_text()


def test_lef_cut_after_a_macro_end_is_truncated():
    cut = LIB[: LIB.index("END orl12t__salbuf_1") + len("END orl12t__salbuf_1\n")]
    with pytest.raises(InputError, match=r"t\.lef:\d+: truncated LEF: the file ends after the END of MACRO orl12t__salbuf_1"):
        parse_lef(cut, "t.lef")
    assert sorted(parse_lef(cut, "t.lef", require_end=False).macros) == ["orl12t__fill_1", "orl12t__salbuf_1"]
    assert len(parse_lef(LIB, "t.lef").macros) == 3


def test_lef_directory_is_named(tmp_path):
    with pytest.raises(InputError, match="is a directory"):
        read_lef(tmp_path)


def test_tech_lef_layers_and_vias():
    lib = parse_lef("""LAYER M1 TYPE ROUTING ; DIRECTION HORIZONTAL ; PITCH 0.2 0.3 ; OFFSET 0.1 ;
  SPACINGTABLE PARALLELRUNLENGTH 0 WIDTH 0 0.1 ; PROPERTY LEF58_X "A ; B" ; WIDTH 0.06 ; END M1
LAYER V1 TYPE CUT ; SPACING 0.1 ; END V1
VIA V1_a DEFAULT LAYER V1 ; RECT MASK 1 -0.04 -0.035 0.04 0.035 ; END V1_a
END LIBRARY""", "tech.lef")
    m1 = lib.layers["M1"]
    assert (m1.type, m1.direction, m1.pitch, m1.offset, m1.width) == ("ROUTING", "HORIZONTAL", (0.2, 0.3), (0.1, 0.1), 0.06)
    assert lib.layers["V1"].type == "CUT" and lib.layers["V1"].width is None
    assert lib.vias["V1_a"].rects["V1"][0].nm() == (-40, -35, 40, 35)
    with pytest.raises(InputError, match=r"tech\.lef:1: malformed LEF: OFFSET of LAYER M1"):
        parse_lef("LAYER M1 TYPE ROUTING ; OFFSET a b c ; END M1\nEND LIBRARY", "tech.lef")
