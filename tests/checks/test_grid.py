"""overrowlint grid: numbered cases in tests/cases/grid, the damaged copy, the kit library, bad input."""
from __future__ import annotations

import json
import re
from pathlib import Path

import pytest

from overrowlint.checks import grid
from overrowlint.cli import main
from overrowlint.errors import InputError
from overrowlint.lef import gds_to_lef
from overrowlint.lefread import parse_lef, read_lef

CASES = Path(__file__).resolve().parents[1] / "cases" / "grid"
CASE_DIRS = sorted(d for d in CASES.iterdir() if d.is_dir())


def _run(argv, capsys):
    rc = main(argv)
    cap = capsys.readouterr()
    return rc, cap.out, cap.err


@pytest.mark.parametrize("case", CASE_DIRS, ids=[d.name for d in CASE_DIRS])
def test_case(case, tmp_path, capsys):
    exp = json.loads((case / "expected.json").read_text())
    out = tmp_path / "report"
    rc, _o, err = _run(["grid", str(case / "input.lef"), "-o", str(out), *exp.get("args", [])], capsys)
    assert rc == exp["exit"], err
    if rc == 2:
        lines = [l for l in err.splitlines() if l.strip()]
        assert len(lines) == 1 and exp["stderr"] in lines[0] and "Traceback" not in err
        return
    doc = json.loads((out / "grid.json").read_text())
    for k, v in exp.get("metrics", {}).items():
        assert doc["metrics"][k] == v, k
    for cell, metrics in exp.get("cells", {}).items():
        for k, v in metrics.items():
            assert doc["cells"][cell][k] == v, (cell, k)
        assert (out / f"{cell}.png").stat().st_size > 1000    # picture of the failing cell
    assert (out / "grid.txt").is_file()
    if rc == 0:
        assert not list(out.glob("*.png"))


def test_cases_cover_every_check():
    seen = set()
    for d in CASE_DIRS:
        exp = json.loads((d / "expected.json").read_text())
        for m in exp.get("cells", {}).values():
            seen.update(k for k, v in m.items() if v)
    assert {f"grid__{c}__findings" for c in grid.CHECKS} <= seen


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
    assert r["grid__pin_access__findings"] == 4
    assert sorted(f["pin"] for f in r["findings"]) == ["A", "AB", "OUT", "OUTB"]


def test_access_point_definition_exact():
    """The footprint square must fit exactly: 0.17 wide li1 on track passes, 0.005 narrower fails."""
    def lib(x1, x2):
        return parse_lef(f"""SITE s CLASS CORE ; SIZE 0.46 BY 4.08 ; END s
MACRO c SIZE 0.46 BY 4.08 ; SITE s ;
 PIN A USE SIGNAL ; PORT LAYER li1 ; RECT {x1} 1.105 {x2} 1.275 ; END END A
END c
END LIBRARY""", "t.lef")
    assert grid.check(lib(0.145, 0.315), "s")["c"]["grid__pin_access__findings"] == 0
    assert grid.check(lib(0.150, 0.315), "s")["c"]["grid__pin_access__findings"] == 1
    assert grid.check(lib(0.145, 0.310), "s")["c"]["grid__pin_access__findings"] == 1


def test_tracks_from_make_tracks(hd_tech):
    _tlef, tracks = hd_tech
    t = grid.TrackGrid.from_make_tracks(tracks)
    assert t.xgrid("li1") == (230, 460) and t.xgrid("met1") == (230, 460) and t.horizontal == (170, 340)


def test_bad_tracks_file(tmp_path):
    p = tmp_path / "make_tracks.tcl"
    p.write_text("make_tracks li1 -x_offset 0.23 -x_pitch zero -y_offset 0.17 -y_pitch 0.34\n")
    with pytest.raises(InputError):
        grid.TrackGrid.from_make_tracks(p)


def test_unknown_site():
    lib = parse_lef("SITE s CLASS CORE ; SIZE 0.46 BY 4.08 ; END s\nEND LIBRARY", "t.lef")
    with pytest.raises(InputError, match="site unithd"):
        grid.check(lib, "unithd")


def test_kit_library_report(hd_lef, hd_tech, tmp_path, capsys):
    """sky130_fd_sc_hd on its own site and tracks: findings allowed, the report must list them by cell."""
    tlef, tracks = hd_tech
    out = tmp_path / "hd"
    rc, o, err = _run(["grid", str(tlef), str(hd_lef), "--site", "unithd", "--tracks", str(tracks),
                       "-o", str(out), "--max-png", "3"], capsys)
    assert rc in (0, 1)
    assert "cell 437 of 437" in err or "of " in err
    doc = json.loads((out / "grid.json").read_text())
    assert doc["metrics"]["grid__cells"] == len(read_lef(hd_lef).macros)
    assert doc["site_size"] == [0.46, 2.72]
    failing = [c for c, r in doc["cells"].items() if r["grid__findings"]]
    assert rc == (1 if failing else 0)
    txt = (out / "grid.txt").read_text()
    for c in failing:
        assert f"FINDING {c}:" in txt
    assert len(list(out.glob("*.png"))) == min(3, len(failing))
    # inv_1 sits on sites and one row, but neither A (li1 x 0.32..0.65) nor Y (0.72..1.05 / 0.82..1.05)
    # holds a 0.17 square on a li1 track (x = 0.23, 0.69, 1.15): the kit relies on off-track access
    inv = doc["cells"]["sky130_fd_sc_hd__inv_1"]
    assert (inv["grid__site_width__findings"], inv["grid__row_height__findings"], inv["grid__site_name__findings"]) == (0, 0, 0)
    assert sorted(f["pin"] for f in inv["findings"]) == ["A", "Y"]
    assert doc["cells"]["sky130_fd_sc_hd__buf_1"]["grid__findings"] == 0


def test_kit_shortcut_missing_kit_is_nokit(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nopdk"))
    rc, _o, err = _run(["grid", "--kit", "sky130_fd_sc_hd", "-o", str(tmp_path / "r")], capsys)
    assert rc == 2 and "nokit" in err and len(err.strip().splitlines()) == 1
