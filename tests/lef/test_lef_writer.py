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


# ---- pin types from overrowlint.cells -------------------------------------------------------
def test_pin_types_follow_the_cell_table():
    from overrowlint import cells as C
    from overrowlint.lef import PIN_TYPES, pin_types
    inp, clk, outp = ("INPUT", "SIGNAL", ""), ("INPUT", "CLOCK", ""), ("OUTPUT", "SIGNAL", "")
    supplies = {"VPWR": ("INOUT", "POWER", "ABUTMENT"), "VGND": ("INOUT", "GROUND", "ABUTMENT"),
                "VPB": ("INOUT", "POWER", ""), "VNB": ("INOUT", "GROUND", "")}
    assert pin_types("orl12t__salbuf_1") == {"A": inp, "AB": inp, "PC": clk, "OUT": outp, "OUTB": outp, **supplies}
    for two in ("orl12t__saland2_1", "orl12t__salxor2_1"):
        assert pin_types(two) == {"A": inp, "AB": inp, "B": inp, "BB": inp, "PC": clk,
                                  "OUT": outp, "OUTB": outp, **supplies}
    assert pin_types("orl12t__tap_1") == supplies == pin_types("orl12t__fill_1")
    for name, cell in C.CELLS.items():          # every port of every cell gets a type
        assert set(pin_types(name)) == set(cell.ports)
    assert pin_types("not_in_the_table") == PIN_TYPES and PIN_TYPES["BB"] == inp


def _as_two_input(ly):
    """A copy of the synthetic salbuf named orl12t__saland2_1, with B (li1, track 4) and BB (track 5)."""
    src = ly.cell("orl12t__salbuf_1")
    c = ly.create_cell("orl12t__saland2_1")
    c.copy_tree(src)
    for name, k in (("B", 4), ("BB", 5)):
        x = int(round(T.track_x(k) * 1000))
        for layer in (T.L_LI, T.L_LI_PIN):
            c.shapes(ly.layer(*layer)).insert(db.Box(x - 85, 900, x + 85, 1900))
        c.shapes(ly.layer(*T.L_LI_LABEL)).insert(db.Text(name, db.Trans(x, 1400)))


def test_two_input_cell_gets_b_and_bb_as_inputs(synth_gds):
    _edit(synth_gds, _as_two_input)
    lib = parse_lef(gds_to_lef(synth_gds), "synth.lef")
    m = lib.macros["orl12t__saland2_1"]
    got = {n: (p.direction, p.use) for n, p in m.pins.items()}
    assert got["B"] == got["BB"] == got["A"] == got["AB"] == ("INPUT", "SIGNAL")
    assert got["PC"] == ("INPUT", "CLOCK") and got["OUT"] == got["OUTB"] == ("OUTPUT", "SIGNAL")


def test_pin_that_is_not_a_port_of_the_cell_is_bad_input(synth_gds):
    """B is a known pin name, but salbuf has no port B: bad input, not a silent INPUT."""
    def f(ly):
        c = ly.cell("orl12t__salbuf_1")
        c.shapes(ly.layer(*T.L_LI_PIN)).insert(db.Box(2000, 500, 2170, 700))
        c.shapes(ly.layer(*T.L_LI_LABEL)).insert(db.Text("B", db.Trans(2085, 600)))
    _edit(synth_gds, f)
    with pytest.raises(InputError, match="pin B is not a port"):
        gds_to_lef(synth_gds)


# ---- pin geometry: a signal pin takes the drawing that touches it -----------------------------
def test_landing_pad_on_a_signal_pin_is_the_pin(synth_gds):
    """A li1 pad drawn on pin A's strip (not on the pin layer) is written in PIN A, not in OBS."""
    x = int(round(T.track_x(0) * 1000))
    _edit(synth_gds, lambda ly: ly.cell("orl12t__salbuf_1").shapes(ly.layer(*T.L_LI)).insert(
        db.Box(x - 145, 1300, x + 145, 1500)))
    b = parse_lef(gds_to_lef(synth_gds), "synth.lef").macros["orl12t__salbuf_1"]
    a = {r.nm() for r in b.pins["A"].rects["li1"]}
    assert (x - 145, 1300, x + 145, 1500) in a
    assert not any(r.nm()[1] >= 1300 and r.nm()[3] <= 1500 and r.nm()[0] < x < r.nm()[2]
                   for r in b.obs.get("li1", []))


def test_drawing_joining_two_pins_is_bad_input(synth_gds):
    """One li1 polygon touching the A and AB strips shorts them: bad input, named."""
    x0, x1 = (int(round(T.track_x(k) * 1000)) for k in (0, 1))
    _edit(synth_gds, lambda ly: ly.cell("orl12t__salbuf_1").shapes(ly.layer(*T.L_LI)).insert(
        db.Box(x0, 1000, x1, 1170)))
    with pytest.raises(InputError, match="pins A and AB share one li1 shape"):
        gds_to_lef(synth_gds)


def test_supply_pin_stays_the_rail(synth_gds):
    """met1 hanging off the VGND rail is OBS; the VGND pin is the rail alone."""
    _edit(synth_gds, lambda ly: ly.cell("orl12t__salbuf_1").shapes(ly.layer(*T.L_MET1)).insert(
        db.Box(1000, 0, 1170, 800)))
    b = parse_lef(gds_to_lef(synth_gds), "synth.lef").macros["orl12t__salbuf_1"]
    assert [r.nm() for r in b.pins["VGND"].rects["met1"]] == [(0, -240, 2760, 240)]
    assert (1000, 240, 1170, 800) in {r.nm() for r in b.obs["met1"]}
