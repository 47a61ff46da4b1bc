"""Static CMOS cells of orl12t (rail-powered), one generator for the family.

inv: Y = not A with `fingers` NMOS and PMOS fingers in parallel, every finger at the template's
minimum W (one diffusion band of each type) and L. Floor plan (x, contacts half a site apart from the
gate columns, gate columns on the vertical tracks):

    PMOS:  VPWR |A| Y |A| VPWR ...      (sources to the VPWR rail in met1)
    NMOS:  VGND |A| Y |A| VGND ...      (sources to the VGND rail in met1)

  - Y: the shared drain columns, li1 from the NMOS to the PMOS contact, and an li1 stub on a track
    crossing below the A contact (the Y pin, li1).
  - A: the gate columns joined by a poly bridge in the channel, contacted beside the last column with
    an li1 pad reaching the next track (the A pin, li1).
"""
from __future__ import annotations

import klayout.db as kdb

from .. import template as T
from .draw import Canvas


def inv(layout: kdb.Layout, name: str = T.cell_name("inv", 1), fingers: int = 2) -> kdb.Cell:
    assert fingers >= 1
    g = [T.track_x(k) for k in range(1, fingers + 1)]                  # gate columns
    d = [T.snap(x - T.SITE_W / 2) for x in g] + [T.snap(g[-1] + T.SITE_W / 2)]   # contacts
    half = T.LICON / 2
    # the A pad beside the last contact reaches the next track: the cell ends half li.3 past it
    a_track = T.track_x(fingers + 1)
    right = max(d[-1] + half + T.LICON_DIFF_ENC + T.DIFF_SPACE / 2, a_track + T.LI_W / 2 + T.LI_SPACE / 2)
    sites = int(-(-right // T.SITE_W))
    c = Canvas(layout, name, sites * T.SITE_W)
    c.frame()
    ny1, ny2 = T.NDIFF_Y
    py1, py2 = T.PDIFF_Y
    ny = T.snap((ny1 + ny2) / 2)
    py = T.snap((py1 + py2) / 2)
    gl = T.GATE_L / 2
    m1h = T.MCON / 2 + T.M1_MCON_ENC

    # diffusion strips and their contacts
    x1, x2 = d[0] - half - T.LICON_DIFF_ENC, d[-1] + half + T.LICON_DIFF_ENC
    c.rect(T.L_DIFF, x1, ny1, x2, ny2)
    c.rect(T.L_DIFF, x1, py1, x2, py2)
    for x in d:
        c.diff_contact(x, ny)
        c.diff_contact(x, py)

    # A: gate columns through both strips, a poly bridge on the A track, the contact beside the last
    # column (clear of the Y strap by li.3), its li1 pad reaching the next track (the A pin)
    y_a = T.track_y(7)
    for x in g:
        c.rect(T.L_POLY, x - gl, ny1 - T.POLY_ENDCAP, x + gl, py2 + T.POLY_ENDCAP)
    x_ac = d[-1]
    pad_h = T.LICON + 2 * T.LICON_POLY_ENC1
    c.rect(T.L_POLY, g[0] - gl, y_a - pad_h / 2, x_ac, y_a + pad_h / 2)   # as tall as the contact pad:
                                                                           # no notch (poly.2)
    c.poly_contact(x_ac, y_a, horizontal_li=True)
    assert pad_h / 2 <= y_a - ny2 - T.LICON_POLY_DIFF
    c.pin("li1", "A", x_ac - T.LICON / 2 - T.LI_ENC1, y_a - T.LI_W / 2, a_track + T.LI_W / 2, y_a + T.LI_W / 2)

    # sources to the rails in met1 (every other contact, from the first), drains (Y) strapped in li1
    for k, x in enumerate(d):
        if k % 2 == 0:
            c.mcon(x, ny, m1_w=2 * m1h, m1_h=T.MCON + 2 * T.M1_MCON_ENC1)
            c.rect(T.L_MET1, x - m1h, 0, x + m1h, ny)
            c.mcon(x, py, m1_w=2 * m1h, m1_h=T.MCON + 2 * T.M1_MCON_ENC1)
            c.rect(T.L_MET1, x - m1h, py, x + m1h, T.ROW_H)
        else:
            c.rect(T.L_LI, x - T.LI_W / 2, ny - T.LICON / 2 - T.LI_ENC1, x + T.LI_W / 2, py + T.LICON / 2 + T.LI_ENC1)
    # Y pin: li1 stub from the first drain strap to the track before it, a track below the A pad
    y_y = T.track_y(6)
    xd = d[1]
    c.pin("li1", "Y", T.track_x(0) - T.LI_W / 2, y_y - T.LI_W / 2, xd + T.LI_W / 2, y_y + T.LI_W / 2)
    return c.cell
