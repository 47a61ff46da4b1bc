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


# =============================================================================================
# Two-input SAL gates (AND/NAND, XOR/XNOR): one generator, one plan per function.
#
# The network (cells/<cell>/<cell>.spice): a two-level NMOS tree from PC to the outputs, its mirror
# from the outputs to VGND, the cross-coupled NMOS pair N13/N14 and the PMOS pair on PC. Its 14 NMOS
# sit in ONE diffusion strip as four runs (Euler trails; the tree's four internal nodes n1 n2 g1 g2
# have three devices each, so each appears in two runs and is linked in metal):
#     L  = OUT |N13| VGND |B| g. |.| M |.| n. |B| PC        (N13 and VGND at the left cell edge)
#     S1, S2 = two 2-device runs on the nodes left over
#     R  = PC |BB| ... |BB| VGND |N14| OUTB                 (N14 and VGND at the right cell edge)
# The PMOS share the outer gate columns with N13/N14 (as salbuf): one PMOS strip OUT |P1| PC |P2| OUTB.
#
# Floor plan (y): input buses below the strip (A and AB on met1 tracks 1 and 3, swapping in the middle,
# B and BB on li1 between them, never overlapping in x; see SAL2_CROSS), the strip with its link track S (met1 straight on the diffusion
# contacts), the channel with link track C1, OUT (track 7) and OUTB lines (as salbuf), the PC line over
# the PMOS contacts lifted to the met2 PC pin. VGND drops to the rail in met1 at the cell edges only,
# so that no input bus crosses it.
#
# Gate pitch: 1.5 sites (0.69 um). At one site, the contact pads of neighbouring gate columns on
# neighbouring bus tracks would stand 0.19 apart in poly (poly.2: 0.21) and a poly contact's li1 pad
# 0.06 from the strap of the diffusion contact beside it (li.3: 0.17); at 0.69 both hold (see
# SAL2_PITCH below), and every other gate column sits on a vertical routing track.

# gate pitch: li1 pad of a gate column and li1 strap of the contact column beside it (li.3), and
# poly pads of neighbouring columns (licon.8 pad + poly.2); the smallest multiple of half a site above
SAL2_PITCH = T.snap(T.SITE_W / 2 * -(-max(2 * (T.LI_W + T.LI_SPACE),
                                          T.LICON + 2 * T.LICON_POLY_ENC + T.POLY_SPACE)
                                      // (T.SITE_W / 2)))

# One plan per function: the strip, contact by contact (None = a break between diffusion runs), and
# the gate between contact k and contact k+1 (key k). Net names as in the schematic.
SAL2_PLANS: dict[str, tuple[list, dict[int, str]]] = {
    # AND/NAND: L = (g1, n1) meeting on OUTB, S1 = g1 AB OUT A n1, R1 = n2 AB OUTB A n2 BB PC,
    # R2 = g2 AB OUT A g2 BB VGND N14 OUTB (n2 and g2 have both leaves on one output).
    "and": (["OUT", "VGND", "g1", "OUTB", "n1", "PC", "g1", "OUT", "n1",
             "n2", "OUTB", "n2", "PC", "g2", "OUT", "g2", "VGND", "OUTB"],
            {1: "OUTB", 2: "B", 3: "A", 4: "AB", 5: "B", 7: "AB", 8: "A",
             10: "AB", 11: "A", 12: "BB", 14: "AB", 15: "A", 16: "BB", 17: "OUT"}),
    # (S1 runs g1 .. n1 so that the links of n1 and g1 are equally long: the four internal nodes are
    # charged in pairs n1+g2, n1+n2, n2+g1, n2+n1, equal only when n1 = g1 and n2 = g2 in capacitance.)
    # XOR/XNOR: mirror symmetric (OUT<->OUTB, A<->AB, B<->BB, n<->g about the centre):
    # L = (g1, n1) meeting on OUT, S1 = n1 A OUTB AB g1, S2 = g2 AB OUT A n2, R = (n2, g2) on OUTB.
    "xor": (["OUT", "VGND", "g1", "OUT", "n1", "PC", "n1", "OUTB", "g1",
             "g2", "OUT", "n2", "PC", "n2", "OUTB", "g2", "VGND", "OUTB"],
            {1: "OUTB", 2: "B", 3: "A", 4: "AB", 5: "B", 7: "A", 8: "AB",
             10: "AB", 11: "A", 13: "BB", 14: "AB", 15: "A", 16: "BB", 17: "OUT"}),
}
# input buses below the strip (met1 track k of template.track_y). A and AB on met1 two tracks apart,
# so that a via (its met1 pad 0.26 across the line, via.5a) lands anywhere on either with m1.2 to the
# other; B and BB (two gates each, never overlapping in x) on li1 on the track between, reached through
# an mcon whose met1 pad keeps m1.2 to both (0.23 across, m1.4). Track 3 lies next to the strip and its
# links: a rail there couples into the tree's internal nodes, and the input falls in the hold phase,
# so PC pays for the rail that carries the bit (measured: ~0.2 fJ per cycle, 2 %NED). A and AB
# therefore swap tracks in the middle of the cell (SAL2_CROSS) and each spends about half its length
# next to the strip.
BUS_TRACK = {"lo": 1, "mid": 2, "hi": 3}
LI_BUSES = ("B", "BB")
# per function: gate slots (ka, kb, kc) of the swap. A: track 1 left of slot ka, li1 on the middle
# track from ka to kc (tapping the A gates there), track 3 right of kc. AB: track 3 up to slot kb, a
# met1 drop at kb, track 1 right of it. Slots ka, kc hold no gate (breaks); no B/BB gate lies between.
SAL2_CROSS = {"and": (6, 7, 9), "xor": (6, 9, 12)}
INTERNAL = ("n1", "n2", "g1", "g2")


def sal2_devices(function: str) -> list[tuple[str, frozenset]]:
    """The NMOS of a plan as (gate, {source, drain}): what the strip draws (tests compare it with the
    hand-written schematic)."""
    nodes, gates = SAL2_PLANS[function]
    return [(g, frozenset((nodes[k - 1], nodes[k]))) for k, g in sorted(gates.items())]


def _bus_level(function: str, g: str, k: int) -> tuple[str, int]:
    """(layer, met1 track) of the bus that input g's gate at slot k taps."""
    ka, kb, kc = SAL2_CROSS[function]
    if g in LI_BUSES:
        assert not ka < k < kc, f"{g} gate {k} inside the A/AB swap"
        return "li1", BUS_TRACK["mid"]
    if g == "A":
        return ("met1", BUS_TRACK["lo"]) if k < ka else \
            ("li1", BUS_TRACK["mid"]) if k < kc else ("met1", BUS_TRACK["hi"])
    return ("met1", BUS_TRACK["hi"]) if k <= kb else ("met1", BUS_TRACK["lo"])


def _link_tracks(nodes: list) -> dict[str, int]:
    """Internal node -> link track (0 = S over the strip, 1 = C1 in the channel): first fit of the
    nodes' contact spans, longest first; two tracks at most."""
    spans = {}
    for k, n in enumerate(nodes, 1):
        if n in INTERNAL:
            lo, hi = spans.get(n, (k, k))
            spans[n] = (min(lo, k), max(hi, k))
    used: list[list[tuple[int, int]]] = [[], []]
    out = {}
    for n, (lo, hi) in sorted(spans.items(), key=lambda kv: (kv[1][1] - kv[1][0], kv[0])):
        for t in (0, 1):
            if all(hi < a or lo > b for a, b in used[t]):
                used[t].append((lo, hi))
                out[n] = t
                break
        else:
            raise ValueError(f"link of {n} fits on no track")
    return out


def sal2(layout: kdb.Layout, name: str, function: str) -> kdb.Cell:
    nodes, gates = SAL2_PLANS[function]
    n = len(nodes)
    p = SAL2_PITCH
    half = T.LICON / 2
    # contacts at x = p*k - p/2 (k = 1..n), gate k at x = p*k; width: whole sites, the outer
    # diffusion at least half of difftap.3 inside the outline
    span = p * (n - 1)
    margin = p / 2
    sites = int(-(-(span + 2 * margin) // T.SITE_W))
    c = Canvas(layout, name, sites * T.SITE_W)
    x0 = T.snap((c.w - span) / 2)
    xc = {k: T.snap(x0 + p * (k - 1)) for k in range(1, n + 1)}
    xg = {k: T.snap(xc[k] + p / 2) for k in gates}
    assert xc[1] - half - T.LICON_DIFF_ENC >= T.DIFF_SPACE / 2
    c.frame()
    ny1, ny2 = T.NDIFF_Y
    py1, py2 = T.PDIFF_Y
    ny = T.snap((ny1 + ny2) / 2)
    py = T.snap((py1 + py2) / 2)
    gl = T.GATE_L / 2
    m1h = T.MCON / 2 + T.M1_MCON_ENC          # half width of a met1 line over mcon (m1.4)
    e = T.MCON / 2 + T.M1_MCON_ENC1           # met1 end extension over mcon (m1.5)
    y_out = T.track_y(7)
    y_outb = T.snap(y_out + 2 * m1h + T.M1_SPACE)
    y_c1 = T.snap(ny + 2 * m1h + T.M1_SPACE)   # link track C1: m1.2 above the strip's link track S
    lines = {"OUT": y_out, "OUTB": y_outb}
    bus_w = max(T.M1_W, T.LI_W)              # bus lines: hold a via/mcon-size access square

    # ------------------------------------------------------------- diffusion strips
    runs, cur = [], [1]
    for k in range(1, n):
        if k in gates:
            cur.append(k + 1)
        else:
            runs.append(cur)
            cur = [k + 1]
    runs.append(cur)
    for r in runs:
        c.rect(T.L_DIFF, xc[r[0]] - half - T.LICON_DIFF_ENC, ny1, xc[r[-1]] + half + T.LICON_DIFF_ENC, ny2)
    c.rect(T.L_DIFF, xc[1] - half - T.LICON_DIFF_ENC, py1, xc[n] + half + T.LICON_DIFF_ENC, py2)
    for k in range(1, n + 1):
        c.diff_contact(xc[k], ny)
    pmos = [1, n] + [k for k in range(1, n + 1) if nodes[k - 1] == "PC"]
    for k in pmos:
        c.diff_contact(xc[k], py)

    # ------------------------------------------------------------- gates and their contacts
    bot_n, top_n, top_p = ny1 - T.POLY_ENDCAP, ny2 + T.POLY_ENDCAP, py2 + T.POLY_ENDCAP
    buses: dict[str, list[float]] = {}
    for k, g in gates.items():
        x = xg[k]
        if g in ("OUT", "OUTB"):            # cross-coupled pair: through both strips, contact on its line
            c.rect(T.L_POLY, x - gl, bot_n, x + gl, top_p)
            c.poly_contact(x, lines[g])
            c.mcon(x, lines[g], m1_w=T.MCON + 2 * T.M1_MCON_ENC1, m1_h=2 * m1h)
            continue
        layer, track = _bus_level(function, g, k)
        y = T.track_y(track)
        c.rect(T.L_POLY, x - gl, y, x + gl, top_n)
        c.poly_contact(x, y, horizontal_li=True)   # li1 pad along the bus: li.3 to the li1 bus beside
        if layer == "met1":
            c.mcon(x, y, m1_w=T.MCON + 2 * T.M1_MCON_ENC1, m1_h=2 * m1h)
        buses.setdefault((g, layer, track), []).append(x)
    # the A/AB swap: A climbs in li1 at slot ka (track 1 -> 2) and kc (2 -> 3), AB drops in met1 at kb
    ka, kb, kc = SAL2_CROSS[function]
    slot = {k: T.snap(x0 + p * (k - 0.5)) for k in (ka, kb, kc)}
    for k, lo, hi in ((ka, "lo", "mid"), (kc, "mid", "hi")):
        x, y1, y2 = slot[k], T.track_y(BUS_TRACK[lo]), T.track_y(BUS_TRACK[hi])
        c.rect(T.L_LI, x - T.LI_W / 2, y1 - T.LI_W / 2, x + T.LI_W / 2, y2 + T.LI_W / 2)
        ymet = y1 if lo == "lo" else y2
        c.mcon(x, ymet, m1_w=T.MCON + 2 * T.M1_MCON_ENC1, m1_h=2 * m1h)
        buses.setdefault(("A", "met1", BUS_TRACK[lo if lo == "lo" else hi]), []).append(x)
        buses.setdefault(("A", "li1", BUS_TRACK["mid"]), []).append(x)
    x, y1, y2 = slot[kb], T.track_y(BUS_TRACK["lo"]), T.track_y(BUS_TRACK["hi"])
    c.rect(T.L_MET1, x - T.LI_W / 2, y1, x + T.LI_W / 2, y2)
    for tr in ("lo", "hi"):
        buses.setdefault(("AB", "met1", BUS_TRACK[tr]), []).append(x)
    for (g, layer, track), xs in buses.items():
        y = T.track_y(track)
        w = bus_w if layer == "met1" else T.LI_W
        c.pin(layer, g, min(xs) - w / 2, y - w / 2, max(xs) + w / 2, y + w / 2)

    # ------------------------------------------------------------- diffusion nodes
    tracks = _link_tracks(nodes)
    links: dict[str, list[float]] = {}
    li_lo = ny - T.LICON / 2 - T.LI_ENC1
    for k, net in enumerate(nodes, 1):
        x = xc[k]
        if net == "VGND":                    # met1 drop to the rail
            c.mcon(x, ny, m1_w=T.MCON + 2 * T.M1_MCON_ENC1, m1_h=2 * m1h)
            c.rect(T.L_MET1, x - T.LI_W / 2, 0, x + T.LI_W / 2, ny)
        elif net == "PC":                    # li1 up to the PMOS contact, mcon onto the PC line
            c.rect(T.L_LI, x - T.LI_W / 2, li_lo, x + T.LI_W / 2, py + T.LICON / 2 + T.LI_ENC1)
            c.mcon(x, py, m1_w=T.MCON + 2 * T.M1_MCON_ENC1, m1_h=2 * m1h)
            links.setdefault("PC", []).append(x)
        elif net in lines:                   # li1 up to its line (the outer ones on to the PMOS)
            y = lines[net]
            top = py + T.LICON / 2 + T.LI_ENC1 if k in (1, n) else y + m1h
            c.rect(T.L_LI, x - T.LI_W / 2, li_lo, x + T.LI_W / 2, top)
            c.mcon(x, y, m1_w=T.MCON + 2 * T.M1_MCON_ENC1, m1_h=2 * m1h)
        else:                                # internal node: link track S (on the strip) or C1;
            y = ny if tracks[net] == 0 else y_c1   # every internal contact gets the li1 strap up
            c.rect(T.L_LI, x - T.LI_W / 2, li_lo, x + T.LI_W / 2, y_c1 + m1h)   # to C1 (balance)
            c.mcon(x, y, m1_w=T.MCON + 2 * T.M1_MCON_ENC1, m1_h=2 * m1h)
            links.setdefault(net, []).append(x)
    for net, xs in links.items():
        if net == "PC":
            continue
        y = ny if tracks[net] == 0 else y_c1
        c.rect(T.L_MET1, min(xs) - e, y - m1h, max(xs) + e, y + m1h)
    # OUT / OUTB lines (pins): every contact and the cross-coupled gate contact of that net
    for net, y in lines.items():
        xs = [xc[k] for k in range(1, n + 1) if nodes[k - 1] == net]
        xs += [xg[k] for k, g in gates.items() if g == net]
        c.pin("met1", net, min(xs) - e, y - m1h, max(xs) + e, y + m1h)
    # PC: line over the PMOS contacts, via to the met2 pin on the track nearest the middle
    xs = links["PC"]
    c.rect(T.L_MET1, min(xs) - e, py - m1h, max(xs) + e, py + m1h)
    mid = (min(xs) + max(xs)) / 2
    x_pc = T.track_x(int(round((mid - T.TRACK_X0) / T.SITE_W)))
    c.via(x_pc, py)
    m2h = T.VIA / 2 + T.M2_VIA_ENC
    c.pin("met2", "PC", x_pc - m2h, T.track_y(9) - T.M2_W, x_pc + m2h, py + T.VIA / 2 + T.M2_VIA_ENC1)
    return c.cell


def saland2(layout: kdb.Layout, name: str = T.cell_name("saland2", 1)) -> kdb.Cell:
    """SAL AND/NAND: OUT = A and B, OUTB = nand."""
    return sal2(layout, name, "and")


def salxor2(layout: kdb.Layout, name: str = T.cell_name("salxor2", 1)) -> kdb.Cell:
    """SAL XOR/XNOR: OUT = A xor B, OUTB = xnor."""
    return sal2(layout, name, "xor")
