"""Secure adiabatic logic (SAL) cells of orl12t, one generator for the family.

salbuf: NOT/BUF of section III (Fig. 4a) of the first paper in ../shared/refs. Eight devices, all at
minimum W/L. Floor plan (x from the left, gate columns on the vertical tracks):

  NMOS strip, one symmetric Euler path of the six NMOS (diffusion | gate | diffusion ...):
      OUT |N5:OUTB| VGND |N4:AB| OUT |N1:A| PC |N2:AB| OUTB |N3:A| VGND |N6:OUT| OUTB
  PMOS strip above, sharing the outer gate columns with N5/N6:
      OUT |P1:OUTB| PC ............................................... PC |P2:OUT| OUTB
  - AB joins c2/c4 through two poly contacts and li1 below the NMOS strip.
  - A joins c3/c5 through a poly bridge under that, contacted in the middle.
  - OUT and OUTB are met1 lines in the channel between the strips (pins); the cross-coupled
    gates c1 (OUTB) and c6 (OUT) are contacted there on poly jogs.
  - VGND diffusions drop to the rail in met1; PC is one li1 column from the NMOS to the PMOS strip,
    lifted to its own met2 track (the PC pin, USE CLOCK).
The layout is mirror symmetric about the cell centre except for the OUT/OUTB channel order, so
OUT and OUTB see nearly the same capacitance (dual-rail balance).
"""
from __future__ import annotations

import klayout.db as kdb

from .. import template as T
from .draw import Canvas


def salbuf(layout: kdb.Layout, name: str = T.cell_name("salbuf", 1), sites: int = 8) -> kdb.Cell:
    c = Canvas(layout, name, sites * T.SITE_W)
    c.frame()
    g = [T.track_x(k) for k in range(1, 7)]            # gate columns c1..c6 on tracks 1..6
    d = [T.snap(x - T.SITE_W / 2) for x in g] + [T.snap(g[-1] + T.SITE_W / 2)]  # contacts x0..x6
    half = T.LICON / 2
    dx1 = T.snap(d[0] - half - T.LICON_DIFF_ENC)
    dx2 = T.snap(d[-1] + half + T.LICON_DIFF_ENC)
    ny1, ny2 = T.NDIFF_Y
    py1, py2 = T.PDIFF_Y
    ny = T.snap((ny1 + ny2) / 2)
    py = T.snap((py1 + py2) / 2)
    gl = T.GATE_L / 2

    # diffusion strips
    c.rect(T.L_DIFF, dx1, ny1, dx2, ny2)
    c.rect(T.L_DIFF, dx1, py1, dx2, py2)

    # channel levels (met1 tracks) and input contact levels
    m1h = T.MCON / 2 + T.M1_MCON_ENC          # half width of a met1 line over mcon (m1.4)
    y_out = T.track_y(7)                                           # 2.55: OUT line
    y_outb = T.snap(y_out + 2 * m1h + T.M1_SPACE)                  # 2.92: OUTB line, m1.2 above OUT
    y_ab = T.track_y(3)                                            # 1.19: AB poly contacts
    y_a = T.track_y(1)                                             # 0.51: A bridge contact
    y_pc = T.snap(y_out - m1h - T.M1_SPACE - T.VIA / 2 - T.M1_VIA_ENC1)   # 2.135: PC lift to met2,
                                                                   # its via pad m1.2 below OUT

    # ------------------------------------------------------------- poly
    top_p = py2 + T.POLY_ENDCAP
    bot_n = ny1 - T.POLY_ENDCAP
    top_n = ny2 + T.POLY_ENDCAP
    # c1, c6: cross-coupled, through both strips
    for x in (g[0], g[5]):
        c.rect(T.L_POLY, x - gl, bot_n, x + gl, top_p)
    # c2, c4 (AB): from the AB contacts up through the NMOS strip
    for x in (g[1], g[3]):
        c.rect(T.L_POLY, x - gl, y_ab, x + gl, top_n)
        c.poly_contact(x, y_ab, horizontal_li=True)
    # c3, c5 (A): down to the A bridge
    pad_h = T.LICON + 2 * T.LICON_POLY_ENC1
    bridge = (g[2] - half - T.LICON_POLY_ENC, y_a - pad_h / 2, g[4] + gl, y_a + pad_h / 2)
    for x in (g[2], g[4]):
        c.rect(T.L_POLY, x - gl, bridge[1], x + gl, top_n)
    c.rect(T.L_POLY, *bridge)
    c.poly_contact(g[2], y_a, horizontal_li=True)
    # cross-coupling contacts on poly jogs, clear of the neighbouring diffusion columns
    # li pad must clear the diffusion column half a site away by li.3, plus a 0.05 margin: 0.16
    jog = T.snap(T.LI_W + T.LI_SPACE - T.SITE_W / 2 + 0.05)
    x_c1, x_c6 = T.snap(g[0] + jog), T.snap(g[5] - jog)
    c.poly_contact(x_c1, y_outb)
    c.poly_contact(x_c6, y_out)

    # ------------------------------------------------------------- diffusion contacts + li1
    for x in d:
        c.diff_contact(x, ny)
    for x in (d[0], d[3], d[6]):
        c.diff_contact(x, py)
    li_lo = ny - T.LICON / 2 - T.LI_ENC1
    li_hi = py + T.LICON / 2 + T.LI_ENC1
    for x in (d[0], d[3], d[6]):                     # OUT, PC, OUTB columns, NMOS to PMOS
        c.rect(T.L_LI, x - T.LI_W / 2, li_lo, x + T.LI_W / 2, li_hi)
    # stubs of the inner OUT (x2) and OUTB (x4) diffusions up to their channel line
    for x, y in ((d[2], y_out), (d[4], y_outb)):
        c.rect(T.L_LI, x - T.LI_W / 2, li_lo, x + T.LI_W / 2, y + T.MCON / 2 + T.M1_MCON_ENC)
    # AB: li1 joining the two poly contacts; A: li1 pad on the bridge contact, reaching track x 2.07
    ab_w = T.LICON / 2 + T.LI_ENC1
    c.pin("li1", "AB", g[1] - ab_w, y_ab - T.LI_W / 2, g[3] + ab_w, y_ab + T.LI_W / 2)
    c.pin("li1", "A", g[2] - ab_w, y_a - T.LI_W / 2, g[3] + ab_w, y_a + T.LI_W / 2)

    # ------------------------------------------------------------- met1
    # VGND diffusions (x1, x5) drop to the rail
    for x in (d[1], d[5]):
        c.mcon(x, ny)
        c.rect(T.L_MET1, x - m1h, 0, x + m1h, ny + T.MCON / 2 + T.M1_MCON_ENC1)
    # OUT line: x0, x2, c6 contact; OUTB line: c1 contact, x4, x6
    e = T.MCON / 2 + T.M1_MCON_ENC1
    for net, y, xs in (("OUT", y_out, (d[0], d[2], x_c6)), ("OUTB", y_outb, (x_c1, d[4], d[6]))):
        for x in xs:   # m1.5's 0.06 goes along the line, the line keeps the 0.23 of m1.4
            c.mcon(x, y, m1_w=T.MCON + 2 * T.M1_MCON_ENC1, m1_h=2 * m1h)
        c.pin("met1", net, min(xs) - e, y - m1h, max(xs) + e, y + m1h)
    # PC: mcon on its li1 column, met1 jog to a via on the met2 track at x = 2.07
    x_pc2 = g[3]
    c.mcon(d[3], y_pc)
    c.via(x_pc2, y_pc)
    c.rect(T.L_MET1, d[3] - m1h, y_pc - T.VIA / 2 - T.M1_VIA_ENC1,
           x_pc2 + T.VIA / 2 + T.M1_VIA_ENC, y_pc + T.VIA / 2 + T.M1_VIA_ENC1)
    m2h = T.VIA / 2 + T.M2_VIA_ENC
    c.pin("met2", "PC", x_pc2 - m2h, y_pc - T.VIA / 2 - T.M2_VIA_ENC1, x_pc2 + m2h, T.track_y(9) + T.M2_W)
    return c.cell
