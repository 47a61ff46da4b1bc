"""Drawing primitives on klayout.db for the orl12t generators.

Every size comes from overrowlint.template; the functions here only place shapes. Coordinates are
in micrometres and snapped to the manufacturing grid.
"""
from __future__ import annotations

import klayout.db as kdb

from .. import template as T


def _dbu(v: float) -> int:
    return int(round(T.snap(v) / T.DBU))


class Canvas:
    """One cell under construction: rectangles per layer, labels, and the template frame."""

    def __init__(self, layout: kdb.Layout, name: str, width: float):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.name = name
        self.w = T.snap(width)
        self.h = T.ROW_H

    def layer(self, ld: tuple[int, int]) -> int:
        return self.layout.layer(ld[0], ld[1])

    def rect(self, ld, x1: float, y1: float, x2: float, y2: float):
        if x2 < x1:
            x1, x2 = x2, x1
        if y2 < y1:
            y1, y2 = y2, y1
        self.cell.shapes(self.layer(ld)).insert(kdb.Box(_dbu(x1), _dbu(y1), _dbu(x2), _dbu(y2)))

    def centred(self, ld, x: float, y: float, w: float, h: float):
        self.rect(ld, x - w / 2, y - h / 2, x + w / 2, y + h / 2)

    def label(self, ld, text: str, x: float, y: float):
        self.cell.shapes(self.layer(ld)).insert(kdb.Text(text, kdb.Trans(_dbu(x), _dbu(y))))

    # ---------------------------------------------------------------- frame
    def frame(self, nwell: bool = True, implants: tuple = ("nsdm", "psdm")):
        """Outline, areaid.standardc, rails with pins, n-well and implant bands at template heights."""
        w, h = self.w, self.h
        self.rect(T.L_PRBOUNDARY, 0, 0, w, h)
        self.rect(T.L_AREAID_SC, 0, 0, w, h)
        r = T.RAIL_W / 2
        for net, y in (("VGND", 0.0), ("VPWR", h)):
            self.rect(T.L_MET1, 0, y - r, w, y + r)
            self.rect(T.L_MET1_PIN, 0, y - r, w, y + r)
            self.label(T.L_MET1_LABEL, net, w / 2, y)
        if nwell:
            ext = max(0.0, (T.NWELL_W - w) / 2)
            self.rect(T.L_NWELL, -ext, T.NWELL_Y, w + ext, T.NWELL_TOP)
            self.rect(T.L_NWELL_PIN, 0, T.NWELL_Y, w, T.NWELL_TOP)
            self.label(T.L_NWELL_LABEL, "VPB", w / 2, (T.NWELL_Y + T.NWELL_TOP) / 2)
        self.label(T.L_PWELL_LABEL, "VNB", w / 2, T.NWELL_Y / 2)
        self.rect(T.L_PWELL_PIN, 0, 0, w, T.NWELL_Y)
        if "nsdm" in implants:
            self.rect(T.L_NSDM, 0, T.NSDM_Y[0], w, T.NSDM_Y[1])
        if "psdm" in implants:
            self.rect(T.L_PSDM, 0, T.PSDM_Y[0], w, T.PSDM_Y[1])

    # ---------------------------------------------------------------- contacts
    def diff_contact(self, x: float, y: float, li_h: float | None = None):
        """licon on diffusion with an li1 pad extended vertically (li.5 on the top/bottom sides)."""
        self.centred(T.L_LICON, x, y, T.LICON, T.LICON)
        h = li_h if li_h is not None else T.LICON + 2 * T.LI_ENC1
        self.centred(T.L_LI, x, y, T.LI_W, h)

    def poly_contact(self, x: float, y: float, horizontal_li: bool = False):
        """licon on a poly pad (licon.8/8a), npc around it (licon.15), li1 pad (li.5)."""
        self.centred(T.L_LICON, x, y, T.LICON, T.LICON)
        self.centred(T.L_POLY, x, y, T.LICON + 2 * T.LICON_POLY_ENC, T.LICON + 2 * T.LICON_POLY_ENC1)
        npc = max(T.LICON + 2 * T.NPC_ENC, T.NPC_W)
        self.centred(T.L_NPC, x, y, npc, npc)
        if horizontal_li:
            self.centred(T.L_LI, x, y, T.LICON + 2 * T.LI_ENC1, T.LI_W)
        else:
            self.centred(T.L_LI, x, y, T.LI_W, T.LICON + 2 * T.LI_ENC1)

    def mcon(self, x: float, y: float, m1_w: float | None = None, m1_h: float | None = None):
        """mcon with a met1 pad: 0.03 all round (m1.4), 0.06 on the top/bottom sides (m1.5)."""
        self.centred(T.L_MCON, x, y, T.MCON, T.MCON)
        w = m1_w if m1_w is not None else T.MCON + 2 * T.M1_MCON_ENC
        h = m1_h if m1_h is not None else T.MCON + 2 * T.M1_MCON_ENC1
        self.centred(T.L_MET1, x, y, w, h)

    def via(self, x: float, y: float, horizontal: bool = False):
        """via1 with met1 and met2 pads: 0.055 sideways, 0.085 top/bottom (via.4a/5a, m2.4/5);
        horizontal: the 0.085 on the left/right sides instead (a pad along a horizontal line)."""
        self.centred(T.L_VIA, x, y, T.VIA, T.VIA)
        m1 = (T.VIA + 2 * T.M1_VIA_ENC, T.VIA + 2 * T.M1_VIA_ENC1)
        m2 = (T.VIA + 2 * T.M2_VIA_ENC, T.VIA + 2 * T.M2_VIA_ENC1)
        if horizontal:
            m1, m2 = m1[::-1], m2[::-1]
        self.centred(T.L_MET1, x, y, *m1)
        self.centred(T.L_MET2, x, y, *m2)

    def pin(self, layer_name: str, net: str, x1: float, y1: float, x2: float, y2: float):
        """A pin: drawing + pin datatype rectangle and a label at its centre."""
        draw, lab, pin = T.ROUTING_LAYERS[layer_name]
        self.rect(draw, x1, y1, x2, y2)
        self.rect(pin, x1, y1, x2, y2)
        self.label(lab, net, (x1 + x2) / 2, (y1 + y2) / 2)
