"""overrowlint xor: no orl12t cell may equal a kit cell; a renamed kit cell must be found."""
from __future__ import annotations

import json
import subprocess
import sys
from pathlib import Path

import pytest

from overrowlint.checks import xor
from overrowlint.cli import main

ROOT = Path(__file__).resolve().parents[2]


def test_synthetic_library_equals_no_kit_cell(synth_gds, hd_gds):
    res = xor.compare(synth_gds, hd_gds)
    assert sorted(res) == ["orl12t__fill_1", "orl12t__salbuf_1", "orl12t__tap_1"]
    assert all(not r["equal_to"] for r in res.values())


@pytest.mark.parametrize("mirror", [False, True])
def test_renamed_kit_cell_is_found(hd_gds, tmp_path, capsys, mirror):
    import lefgrid_synth
    gds = lefgrid_synth.copy_kit_cell(hd_gds, "sky130_fd_sc_hd__nand2_1", "orl12t__nand2_1",
                                      tmp_path / "copy.gds", mirror=mirror)
    rc = main(["xor", str(gds), "--kit-gds", str(hd_gds), "-o", str(tmp_path / "r")])
    capsys.readouterr()
    assert rc == 1
    doc = json.loads((tmp_path / "r" / "xor.json").read_text())
    eq = doc["cells"]["orl12t__nand2_1"]["equal_to"]
    assert {"kit_cell": "sky130_fd_sc_hd__nand2_1", "orientation": "MX" if mirror else "R0"} in eq
    assert doc["metrics"]["xor__equal_cells"] == 1


def test_one_shape_changed_is_not_equal(hd_gds, tmp_path):
    import klayout.db as db
    import lefgrid_synth
    from overrowlint import template as T
    gds = lefgrid_synth.copy_kit_cell(hd_gds, "sky130_fd_sc_hd__nand2_1", "orl12t__nand2_1", tmp_path / "c.gds")
    ly = db.Layout()
    ly.read(str(gds))
    ly.top_cell().shapes(ly.layer(*T.L_LI)).insert(db.Box(0, 1000, 10, 1010))
    ly.write(str(gds))
    assert not xor.compare(gds, hd_gds)["orl12t__nand2_1"]["equal_to"]


def test_missing_kit_is_nokit(synth_gds, tmp_path, capsys):
    rc = main(["xor", str(synth_gds), "--kit-gds", str(tmp_path / "none.gds"), "-o", str(tmp_path / "r")])
    err = capsys.readouterr().err
    assert rc == 2 and "nokit" in err and len(err.strip().splitlines()) == 1


def test_bad_gds_is_one_line(tmp_path, hd_gds, capsys):
    bad = tmp_path / "bad.gds"
    bad.write_bytes(b"\x00\x06\x00\x02\x00\x07garbage")
    rc = main(["xor", str(bad), "--kit-gds", str(hd_gds), "-o", str(tmp_path / "r")])
    err = capsys.readouterr().err
    assert rc == 2 and len(err.strip().splitlines()) == 1 and "Traceback" not in err


def test_orl12t_equals_no_kit_cell(hd_gds, tmp_path):
    """The real library (generated afresh) must copy no kit cell."""
    gds = tmp_path / "orl12t.gds"
    p = subprocess.run([sys.executable, "-m", "overrowlint.cli", "gds", "-o", str(gds)], cwd=ROOT,
                       capture_output=True, text=True)
    assert p.returncode == 0 and gds.is_file(), f"overrowlint gds failed: {p.stderr.strip()[-300:]}"
    res = xor.compare(gds, hd_gds)
    assert res and all(not r["equal_to"] for r in res.values()), res
