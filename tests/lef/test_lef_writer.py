"""overrowlint lef: GDS -> LEF on a synthetic orl12t-style library."""
from __future__ import annotations

import klayout.db as db
import pytest

from overrowlint import template as T
from overrowlint.cli import main
from overrowlint.errors import InputError
from overrowlint.lef import gds_to_lef
from overrowlint.lefread import parse_lef


def test_content(synth_gds):
    text = gds_to_lef(synth_gds)
    lib = parse_lef(text, "synth.lef")
    assert lib.sites[T.SITE].width == T.SITE_W and lib.sites[T.SITE].height == T.ROW_H
    assert sorted(lib.macros) == ["orl12t__fill_1", "orl12t__salbuf_1", "orl12t__tap_1"]
    assert lib.macros["orl12t__tap_1"].cls == "CORE WELLTAP"
    assert lib.macros["orl12t__fill_1"].cls == "CORE SPACER"
    b = lib.macros["orl12t__salbuf_1"]
    assert (b.cls, b.width, b.height, b.site, b.symmetry, b.origin) == ("CORE", 2.76, 4.08, T.SITE, ("X", "Y"), (0, 0))
    want = {"A": ("INPUT", "SIGNAL"), "AB": ("INPUT", "SIGNAL"), "OUT": ("OUTPUT", "SIGNAL"),
            "OUTB": ("OUTPUT", "SIGNAL"), "PC": ("INPUT", "CLOCK"), "VPWR": ("INOUT", "POWER"),
            "VGND": ("INOUT", "GROUND"), "VPB": ("INOUT", "POWER"), "VNB": ("INOUT", "GROUND")}
    assert {n: (p.direction, p.use) for n, p in b.pins.items()} == want
    assert b.pins["VPWR"].shape == "ABUTMENT" and b.pins["VGND"].shape == "ABUTMENT" and not b.pins["VPB"].shape
    assert b.pins["PC"].layers() == ["met2"] and b.pins["VPB"].layers() == ["nwell"] and b.pins["VNB"].layers() == ["pwell"]
    assert b.pins["VPWR"].rects["met1"][0].nm() == (0, 3840, 2760, 4320)
    assert set(lib.macros["orl12t__tap_1"].pins) == {"VPWR", "VGND"}
    # OBS: drawing minus pins; the pins' own li1 must not appear, the internal L-shape must
    obs = {r.nm() for r in b.obs["li1"]}
    assert (145, 900, 315, 1900) not in obs and (1900, 2500, 2100, 3300) in obs
    assert b.obs["met1"][0].nm() == (1800, 2600, 2600, 2900) and "met2" not in b.obs


def test_deterministic(synth_gds, tmp_path, capsys):
    a, b = tmp_path / "a.lef", tmp_path / "b.lef"
    assert main(["lef", str(synth_gds), "-o", str(a)]) == 0
    assert main(["lef", str(synth_gds), "-o", str(b)]) == 0
    assert a.read_bytes() == b.read_bytes()
    assert str(tmp_path) not in a.read_text()       # no absolute path inside
    for line in a.read_text().splitlines():
        if line.strip().startswith("RECT"):
            assert all(len(v.split(".")[1]) == 3 for v in line.split()[1:5])


def _edit(gds, fn):
    ly = db.Layout()
    ly.read(str(gds))
    fn(ly)
    ly.write(str(gds))


def test_unlabelled_pin_is_bad_input(synth_gds):
    _edit(synth_gds, lambda ly: ly.cell("orl12t__salbuf_1").shapes(ly.layer(*T.L_LI_PIN)).insert(db.Box(2000, 500, 2170, 700)))
    with pytest.raises(InputError, match="no label"):
        gds_to_lef(synth_gds)


def test_unknown_pin_name_is_bad_input(synth_gds):
    def f(ly):
        c = ly.cell("orl12t__salbuf_1")
        c.shapes(ly.layer(*T.L_LI_PIN)).insert(db.Box(2000, 500, 2170, 700))
        c.shapes(ly.layer(*T.L_LI_LABEL)).insert(db.Text("ZZ", db.Trans(2085, 600)))
    _edit(synth_gds, f)
    with pytest.raises(InputError, match="ZZ"):
        gds_to_lef(synth_gds)


def test_missing_outline_is_bad_input(synth_gds):
    _edit(synth_gds, lambda ly: ly.cell("orl12t__tap_1").shapes(ly.layer(*T.L_PRBOUNDARY)).clear())
    with pytest.raises(InputError, match="no outline"):
        gds_to_lef(synth_gds)


@pytest.mark.parametrize("content", [None, b"not a gds at all"])
def test_bad_gds_exit_2(tmp_path, capsys, content):
    gds = tmp_path / "x.gds"
    if content is not None:
        gds.write_bytes(content)
    rc = main(["lef", str(gds), "-o", str(tmp_path / "x.lef")])
    err = capsys.readouterr().err
    assert rc == 2 and len(err.strip().splitlines()) == 1 and "Traceback" not in err
    assert not (tmp_path / "x.lef").exists()
