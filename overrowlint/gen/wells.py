"""Physical-only cells of orl12t: the well tap and the filler (one generator for the family)."""
from __future__ import annotations

import klayout.db as kdb

from .. import template as T
from .draw import Canvas

# Tap geometry, derived from template rules:
#   tap rectangle as wide as its licon, so that two abutting taps keep difftap.3 (0.27) apart
#   (0.46 - 0.17 = 0.29); the licon sits licon.7 (0.12) inside the tap in y.
TAP_W = T.LICON
TAP_H = T.LICON + 2 * T.TAP_LICON_ENC1 + 0.09  # a little taller than the minimum for the li pad


def tap(layout: kdb.Layout, name: str = T.cell_name("tap", 1), sites: int = 1) -> kdb.Cell:
    """Well tap: ptap (psdm) on VGND at the bottom, ntap (nsdm, in the n-well) on VPWR at the top."""
    c = Canvas(layout, name, sites * T.SITE_W)
    c.frame(implants=())
    x = c.w / 2
    # ptap: its contact column runs into the VGND rail through li1 + mcon
    py0 = T.RAIL_W / 2 + 0.01
    ptap = (x - TAP_W / 2, py0, x + TAP_W / 2, py0 + TAP_H)
    c.rect(T.L_TAP, *ptap)
    c.rect(T.L_PSDM, 0, 0, c.w, ptap[3] + T.IMPLANT_ENC)
    # ntap: nwell encloses it by difftap.10 at the cell top
    ny1 = T.NWELL_TOP - T.TAP_NWELL_ENC - 0.10
    ntap = (x - TAP_W / 2, ny1 - TAP_H, x + TAP_W / 2, ny1)
    c.rect(T.L_TAP, *ntap)
    c.rect(T.L_NSDM, 0, ntap[1] - T.IMPLANT_ENC, c.w, T.ROW_H)
    for (x1, y1, x2, y2), rail_y in ((ptap, 0.0), (ntap, T.ROW_H)):
        cy = (y1 + y2) / 2
        c.centred(T.L_LICON, x, cy, T.LICON, T.LICON)
        lo, hi = sorted((cy, rail_y))
        c.rect(T.L_LI, x - T.LI_W / 2, lo - T.MCON / 2 - T.LI_ENC1, x + T.LI_W / 2, hi + T.MCON / 2 + T.LI_ENC1)
        c.centred(T.L_MCON, x, rail_y, T.MCON, T.MCON)
    return c.cell


def fill(layout: kdb.Layout, name: str = T.cell_name("fill", 1), sites: int = 1) -> kdb.Cell:
    """Filler: rails, n-well and implant bands only, so that rows stay continuous."""
    c = Canvas(layout, name, sites * T.SITE_W)
    c.frame()
    return c.cell
