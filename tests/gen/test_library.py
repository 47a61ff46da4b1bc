"""overrowlint.gen: the library GDS is generated from source, reproducibly, on the template."""
import hashlib

import klayout.db as kdb

from overrowlint import template as T
from overrowlint.gen import library


def _sha(p):
    return hashlib.sha256(p.read_bytes()).hexdigest()


def test_gds_reproducible(tmp_path):
    a = library.write(tmp_path / "a.gds")
    b = library.write(tmp_path / "b.gds")
    assert _sha(a) == _sha(b)


def test_every_cell_on_template(tmp_path):
    ly = kdb.Layout()
    ly.read(str(library.write(tmp_path / "lib.gds")))
    assert sorted(c.name for c in ly.top_cells()) == sorted(library.GENERATORS)
    for cell in ly.top_cells():
        box = kdb.Region(cell.begin_shapes_rec(ly.layer(*T.L_PRBOUNDARY))).bbox()
        w, h = box.width() * ly.dbu, box.height() * ly.dbu
        assert (box.left, box.bottom) == (0, 0), cell.name
        assert abs(h - T.ROW_H) < 1e-9, cell.name
        assert abs(w / T.SITE_W - round(w / T.SITE_W)) < 1e-9, cell.name
        # rails: met1 0.48 wide, centred on the bottom and top edges, full width
        m1 = kdb.Region(cell.begin_shapes_rec(ly.layer(*T.L_MET1))).merged()
        for y in (0.0, T.ROW_H):
            rail = kdb.Region(kdb.DBox(0, y - T.RAIL_W / 2, w, y + T.RAIL_W / 2).to_itype(ly.dbu))
            assert (rail - m1).is_empty(), (cell.name, y)
        # n-well at the template height, reaching both sides
        nw = kdb.Region(cell.begin_shapes_rec(ly.layer(*T.L_NWELL))).merged().bbox()
        assert abs(nw.bottom * ly.dbu - T.NWELL_Y) < 1e-9 and nw.left <= 0 and nw.right >= box.right
        # every shape on the manufacturing grid
        g = int(round(T.GRID / ly.dbu))
        for li in ly.layer_indexes():
            for s in cell.shapes(li).each():
                b = s.bbox()
                assert all(v % g == 0 for v in (b.left, b.bottom, b.right, b.top)), (cell.name, s)
