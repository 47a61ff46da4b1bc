"""overrowlint.lefread: the kit's LEFs parse; malformed LEF -> InputError with a one-line message."""
from __future__ import annotations

import pytest

from overrowlint.errors import InputError
from overrowlint.lefread import parse_lef, read_lef

GOOD = """VERSION 5.7 ;
BUSBITCHARS "[]" ;
SITE s
  CLASS CORE ; SYMMETRY Y ; SIZE 0.46 BY 4.08 ;
END s
MACRO m
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 0.92 BY 4.08 ;
  SITE s ;
  PIN A
    DIRECTION INPUT ; USE SIGNAL ;
    ANTENNAGATEAREA 0.1 ;
    PORT
      LAYER li1 ;
        RECT 0.3 1.0 0.1 1.5 ;  # reversed corners are normalised
      LAYER met1 ;
        POLYGON 0 0 1 0 1 1 ;
    END
  END A
  OBS
    LAYER li1 ;
      RECT 0 0 0.46 0.17 ;
  END
END m
END LIBRARY
"""


def test_good():
    lib = parse_lef(GOOD, "good.lef")
    assert lib.sites["s"].width == 0.46 and lib.sites["s"].height == 4.08
    m = lib.macros["m"]
    assert (m.width, m.height, m.site, m.cls) == (0.92, 4.08, "s", "CORE")
    a = m.pins["A"]
    assert a.direction == "INPUT" and a.use == "SIGNAL" and a.layers() == ["li1", "met1"]
    assert a.rects["li1"][0].nm() == (100, 1000, 300, 1500)
    assert m.obs["li1"][0].nm() == (0, 0, 460, 170)


BAD = {
    "missing END of pin": GOOD.replace("  END A\n", ""),
    "missing END of macro": GOOD.replace("END m\n", ""),
    "wrong END name": GOOD.replace("END m\n", "END n\n"),
    "bad number": GOOD.replace("SIZE 0.92", "SIZE 0,92"),
    "RECT with 3 numbers": GOOD.replace("RECT 0 0 0.46 0.17 ;", "RECT 0 0 0.46 ;"),
    "missing semicolon": GOOD.replace("SITE s ;\n  PIN", "SITE s\n  PIN"),
    "truncated": GOOD[: GOOD.index("OBS")],
    "empty": "",
    "garbage": "this is not a LEF\n",
    "RECT before LAYER": GOOD.replace("      LAYER li1 ;\n        RECT 0.3", "        RECT 0.3"),
    "site without size": GOOD.replace("SIZE 0.46 BY 4.08 ;\nEND s", "\nEND s"),
    "duplicate macro": GOOD.replace("END LIBRARY", GOOD.split("MACRO", 1)[1].join(["MACRO", ""]).split("END LIBRARY")[0] + "END LIBRARY"),
}


@pytest.mark.parametrize("name", sorted(BAD))
def test_malformed(name):
    with pytest.raises(InputError) as ei:
        parse_lef(BAD[name], "bad.lef")
    msg = str(ei.value)
    assert "\n" not in msg and msg.startswith("bad.lef")


def test_missing_file(tmp_path):
    with pytest.raises(InputError, match="no such LEF file"):
        read_lef(tmp_path / "none.lef")


def test_binary_file(tmp_path):
    p = tmp_path / "x.lef"
    p.write_bytes(b"\xff\xfe\x00\x81")
    with pytest.raises(InputError):
        read_lef(p)


def test_kit_lefs(hd_lef, hd_tech):
    tlef, _tracks = hd_tech
    lib = read_lef(tlef, hd_lef)
    assert lib.sites["unithd"].width == 0.46 and lib.sites["unithd"].height == 2.72
    assert len(lib.macros) == 437
    inv = lib.macros["sky130_fd_sc_hd__inv_1"]
    assert inv.width == 1.38 and set(inv.pins) == {"A", "Y", "VGND", "VNB", "VPB", "VPWR"}
    assert inv.pins["VPB"].layers() == ["nwell"] and inv.pins["VNB"].layers() == ["pwell"]
