"""The orl12t 12-track template: every layer, pitch and rule value the project uses.

Each constant names the SKY130 rule (periodic table / Magic sky130A.tech message) it comes from.
Nothing else in the project hard-codes a layer number, a pitch or a rule value: import them from here.
All lengths are in micrometres; GDS database unit is 1 nm (DBU below).
"""
from __future__ import annotations

import os
from pathlib import Path

# --------------------------------------------------------------------------------------------
# Library identity
LIBRARY = "orl12t"
SITE = "unit12t"
DBU = 0.001                # um per database unit (1 nm), as the kit's GDS
GRID = 0.005               # manufacturing grid (x.1 / offgrid rule of the kit deck)


def cell_name(function: str, drive: int = 1) -> str:
    """Library naming convention: orl12t__<function>_<drive>."""
    return f"{LIBRARY}__{function}_{drive}"


# --------------------------------------------------------------------------------------------
# Rows, sites and routing tracks
TRACK_Y = 0.34             # met1 horizontal pitch (sky130 met1 pitch 0.34, tech LEF)
N_TRACKS = 12
ROW_H = N_TRACKS * TRACK_Y   # 4.08 um
SITE_W = 0.46              # li1/met2 vertical pitch (tech LEF), = SITE width
TRACK_X0 = 0.23            # vertical tracks at x = 0.23 + k*0.46 (make_tracks.tcl offset)
TRACK_Y0 = 0.17            # horizontal met1 tracks at y = 0.17 + k*0.34

# Power rails: met1, 0.48 wide, centred on the cell top (VPWR) and bottom (VGND) edges
RAIL_W = 0.48

# --------------------------------------------------------------------------------------------
# GDS layers (layer, datatype) of sky130A (libs.tech/klayout/tech/sky130A.lyp, signoff notes)
L_NWELL = (64, 20)
L_NWELL_LABEL = (64, 5)
L_NWELL_PIN = (64, 16)
L_PWELL_LABEL = (64, 59)
L_PWELL_PIN = (122, 16)
L_DIFF = (65, 20)
L_TAP = (65, 44)
L_POLY = (66, 20)
L_LICON = (66, 44)
L_LI = (67, 20)
L_LI_LABEL = (67, 5)
L_LI_PIN = (67, 16)
L_MCON = (67, 44)
L_MET1 = (68, 20)
L_MET1_LABEL = (68, 5)
L_MET1_PIN = (68, 16)
L_VIA = (68, 44)
L_MET2 = (69, 20)
L_MET2_LABEL = (69, 5)
L_MET2_PIN = (69, 16)
L_NSDM = (93, 44)
L_PSDM = (94, 20)
L_NPC = (95, 20)
L_AREAID_SC = (81, 4)      # areaid.standardc: marks standard-cell area (Magic: "standard cell" rules)
L_PRBOUNDARY = (235, 4)    # our outline layer (prBoundary); kit cells use 236/0
L_DNWELL = (64, 18)        # deep n-well (sky130A.tech calma 64 18)
L_AREAID_DIODE = (81, 23)  # areaid.diode: diffusion under it is a diode (sky130A.tech DIODE 81 23), not *ndiff

# Routing layers: drawing, label, pin
ROUTING_LAYERS = {
    "li1": (L_LI, L_LI_LABEL, L_LI_PIN),
    "met1": (L_MET1, L_MET1_LABEL, L_MET1_PIN),
    "met2": (L_MET2, L_MET2_LABEL, L_MET2_PIN),
}

# The layers a LEF of a SKY130 library names, as GDS layers (sky130A.lyp), for `overrowlint lefgds`:
# LEF layer name -> (drawing layers, label layers, pin layers); the routing layers li1..met5 in stack
# order with the cut joining each to the next (SKY130_CUTS: lower, cut, upper). The kit's cells reach
# met5 (sky130_fd_sc_hd__probe_p_8); pwell has no drawing layer in the kit (only its pin 122/16).
L_HD_OUTLINE = (236, 0)    # prBoundary.boundary: the outline of sky130_fd_sc_hd cells (their LEF SIZE)
L_VIA2, L_MET3, L_MET3_LABEL, L_MET3_PIN = (69, 44), (70, 20), (70, 5), (70, 16)
L_VIA3, L_MET4, L_MET4_LABEL, L_MET4_PIN = (70, 44), (71, 20), (71, 5), (71, 16)
L_VIA4, L_MET5, L_MET5_LABEL, L_MET5_PIN = (71, 44), (72, 20), (72, 5), (72, 16)
SKY130_LEF_LAYERS = {
    "nwell": ((L_NWELL,), (L_NWELL_LABEL,), (L_NWELL_PIN,)),
    "pwell": ((), (L_PWELL_LABEL,), (L_PWELL_PIN,)),
    **{n: ((d,), (lab,), (p,)) for n, (d, lab, p) in ROUTING_LAYERS.items()},
    "met3": ((L_MET3,), (L_MET3_LABEL,), (L_MET3_PIN,)),
    "met4": ((L_MET4,), (L_MET4_LABEL,), (L_MET4_PIN,)),
    "met5": ((L_MET5,), (L_MET5_LABEL,), (L_MET5_PIN,)),
}
SKY130_ROUTING = ("li1", "met1", "met2", "met3", "met4", "met5")
SKY130_CUTS = (("li1", L_MCON, "met1"), ("met1", L_VIA, "met2"), ("met2", L_VIA2, "met3"),
               ("met3", L_VIA3, "met4"), ("met4", L_VIA4, "met5"))
# Below li1 a net continues through the device layers (how LVS extraction joins them): licon joins li1
# to poly, to source/drain diffusion (diff minus poly) and to taps; a tap conducts into the well it
# overlaps (nwell, or the p-substrate: pwell is not drawn in SKY130 and is taken as everything outside
# nwell, plus the pwell pin shapes).
SKY130_DEVICE_LAYERS = {"poly": L_POLY, "diff": L_DIFF, "tap": L_TAP}
SKY130_CONTACTS = (("li1", L_LICON, "poly"), ("li1", L_LICON, "diff"), ("li1", L_LICON, "tap"))
SKY130_TIES = (("tap", "nwell"), ("tap", "pwell"))

# --------------------------------------------------------------------------------------------
# Design rules used by the generators (value, rule)
DIFF_W_FET = 0.42          # difftap.2: min diff width of a transistor -> minimum W
GATE_L = 0.15              # poly.1a: min poly width -> minimum L (nfet_01v8, pfet_01v8)
DIFF_SPACE = 0.27          # difftap.3
POLY_SPACE = 0.21          # poly.2
POLY_DIFF_SPACE = 0.075    # poly.4
POLY_ENDCAP = 0.13         # poly.8: poly extension beyond the gate
DIFF_EXT = 0.25            # poly.7: diff extension beyond the gate
LICON = 0.17               # licon.1: licon size
LICON_SPACE = 0.17         # licon.2
LICON_DIFF_ENC = 0.04      # licon.5a
LICON_DIFF_ENC1 = 0.06     # licon.5c (one direction)
LICON_GATE_SPACE = 0.055   # licon.11
LICON_POLY_ENC = 0.05      # licon.8
LICON_POLY_ENC1 = 0.08     # licon.8a (one direction)
LICON_POLY_DIFF = 0.19     # licon.14: poly contact to diffusion
LICON_POLY_PDIFF = 0.235   # licon.9 + psdm.5a: poly contact to P-diffusion
NPC_ENC = 0.10             # licon.15: npc enclosure of poly licon
NPC_W = 0.27               # npc.1
LI_W = 0.17                # li.1
LI_SPACE = 0.17            # li.3
LI_ENC1 = 0.08             # li.5: li enclosure of licon on one of two adjacent sides
LI_AREA = 0.0561           # li.6
MCON = 0.17                # ct.1
MCON_SPACE = 0.19          # ct.2
M1_W = 0.14                # m1.1
M1_SPACE = 0.14            # m1.2
M1_MCON_ENC = 0.03         # m1.4
M1_MCON_ENC1 = 0.06        # m1.5 (one of two adjacent sides)
M1_AREA = 0.083            # m1.6
VIA = 0.15                 # via.1a
M1_VIA_ENC = 0.055         # via.4a
M1_VIA_ENC1 = 0.085        # via.5a
M2_W = 0.14                # m2.1
M2_SPACE = 0.14            # m2.2
M2_VIA_ENC = 0.055         # m2.4
M2_VIA_ENC1 = 0.085        # m2.5
IMPLANT_ENC = 0.125        # nsd.5a / psd.5a: implant enclosure of diff
NWELL_PDIFF_ENC = 0.18     # difftap.8: nwell enclosure of pdiff
NWELL_NDIFF_SPACE = 0.34   # difftap.9: ndiff to nwell spacing
NWELL_W = 0.84             # nwell.1
NWELL_SPACE = 1.27         # nwell.2a: nwell spacing (and notch), merged if less
IMPLANT_W = 0.38           # nsd.1 / psd.1: nsdm / psdm width (KLayout deck sky130A_mr.drc: nsdm.2 / psdm.2)
IMPLANT_SPACE = 0.38       # nsd.2 / psd.2: nsdm / psdm spacing (KLayout deck: nsdm.1 / psdm.1)
TAP_NWELL_ENC = 0.18       # difftap.10: nwell enclosure of ntap
TAP_LICON_ENC1 = 0.12      # licon.7: tap enclosure of licon, one direction
LU_MAX_TAP_DIST = 15.0     # LU.2 / LU.3: diff to the nearest tap of the other type < 15 um

# The template's pin grid (`overrowlint grid` on orl12t): the routing layers a pin may sit on, bottom
# first, as the kit's tech LEF states them (techlef/sky130_fd_sc_hd__nom.tlef LAYER li1/met1/met2:
# DIRECTION, OFFSET, PITCH, WIDTH) -- layer: (direction, track offset, pitch, min width) -- and the cuts
# between them (LAYER mcon / via: WIDTH) -- cut: (layer below, layer above, size).
# tests/checks/test_grid.py requires them equal to the tech LEF's.
TRACK_LAYERS = {
    "li1": ("VERTICAL", TRACK_X0, SITE_W, LI_W),       # li.1
    "met1": ("HORIZONTAL", TRACK_Y0, TRACK_Y, M1_W),   # m1.1
    "met2": ("VERTICAL", TRACK_X0, SITE_W, M2_W),      # m2.1
}
TRACK_CUTS = {
    "mcon": ("li1", "met1", MCON),                     # ct.1
    "via": ("met1", "met2", VIA),                      # via.1a
}
# The routing layers the router may use (`overrowlint access`: a pin is reached planar on one of them or
# through a via up to one of them): flows/block/pnr.tcl `set_routing_layers -signal met1-met4`, and the kit
# platform's MIN_ROUTING_LAYER met1 ($FLOW_HOME/platforms/sky130hd/config.mk): li1 pins only through mcon.
ACCESS_LAYERS = ("met1", "met4")
# How the kit measures LU.2 / LU.3 (Magic sky130A.tech, cifoutput style drc, ptap_reach / ntap_reach,
# checked in drc(full)): "15um minimum from tap LICON center": the tap contacts (licon under li1 on a
# tap, psdm outside the nwell / nsdm inside it) are grown by 15.0 - licon/2 = 14.915 um in steps, each
# step clipped to the well: outside the nwell in steps of nwell.1 (0.84, so that no nwell is crossed),
# inside the nwell in steps of nwell.2a (1.27, so that no gap between separate n-wells is crossed);
# n-diff (LU.2) / p-diff (LU.3) outside the grown region is an error.
LU_TAP_REACH = round(LU_MAX_TAP_DIST - LICON / 2, 4)   # 14.915 um, grown from the tap licon's edges
LU_PWELL_STEP = NWELL_W    # 0.84: ptap_reach step (17 x 0.84 + 0.635 = 14.915)
LU_NWELL_STEP = NWELL_SPACE  # 1.27: ntap_reach step (11 x 1.27 + 0.945 = 14.915)

# --------------------------------------------------------------------------------------------
# Fixed heights of the template (state: value and the rule it comes from). y = 0 is the VGND edge.
# NMOS rows lie in 0 .. NWELL_Y; PMOS rows in NWELL_Y .. ROW_H.
NWELL_Y = 2.38             # nwell bottom edge = nsdm/psdm boundary, flush across every cell;
                           #   >= NMOS diff top (1.89) + 0.34 (difftap.9) and
                           #   <= PMOS diff bottom (3.24) - 0.18 (difftap.8)
NWELL_TOP = ROW_H          # nwell reaches the cell top; mirrored rows share it across VPWR
# nwell.1 (0.84) is wider than a one- or two-site cell: such cells (tap_1, fill_1) draw their n-well
# wider than the cell, centred, so that the cell is clean alone; it merges with any neighbour's.
NSDM_Y = (0.0, NWELL_Y)    # N+ implant band of logic cells (nsd.5a encloses NMOS diff by 0.125)
PSDM_Y = (NWELL_Y, ROW_H)  # P+ implant band of logic cells (psd.5a encloses PMOS diff by 0.125)
NDIFF_Y = (1.47, 1.89)     # NMOS diffusion band (W = 0.42)
PDIFF_Y = (3.24, 3.66)     # PMOS diffusion band (W = 0.42); its bottom keeps a poly contact in the
                           #   channel (top 3.005) 0.235 away (licon.9 + psdm.5a)

# Tap spacing: every point of diff must lie within LU_MAX_TAP_DIST of a tap of the other type that
# biases it (LU.2 / LU.3 as the kit counts them: see LU_TAP_REACH and `overrowlint wells`).
# OpenROAD `tapcell -distance D` lays a checkerboard: taps every 2*D in an inner row, the first D or 2*D
# from the row start, alternately row by row. A diff point may lie up to about 2*D from its own row's
# taps (a row starting at 2*D), but the row sharing its VGND rail (ptaps, one p-well) or its VPWR rail
# (ntaps, one n-well) starts at D, so about D from a tap that biases it: D = 14 um < 15 um.
# A block must be at least 2*D + one tap wide so that every row holds a tap (checked by the block flow).
TAP_PITCH = 14.0           # um, OpenROAD `tapcell -distance` D (< 15 um, LU.2/LU.3)

# --------------------------------------------------------------------------------------------
# Process kit
def pdk_root() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


PDK = os.environ.get("PDK", "sky130A")


def kit_path(*parts: str) -> Path:
    return pdk_root() / PDK / Path(*parts)


MAGICRC = ("libs.tech", "magic", "sky130A.magicrc")
NETGEN_SETUP = ("libs.tech", "netgen", "sky130A_setup.tcl")
KLAYOUT_DRC = ("libs.tech", "klayout", "drc", "sky130A_mr.drc")
SPICE_LIB = ("libs.tech", "combined", "sky130.lib.spice")
HD_GDS = ("libs.ref", "sky130_fd_sc_hd", "gds", "sky130_fd_sc_hd.gds")
HD_LEF = ("libs.ref", "sky130_fd_sc_hd", "lef", "sky130_fd_sc_hd.lef")
HD_TLEF = ("libs.ref", "sky130_fd_sc_hd", "techlef", "sky130_fd_sc_hd__nom.tlef")   # sites, layers, cuts
HD_SITE = "unithd"
HD_SPICE = ("libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")          # .subckt ports
HD_VERILOG = ("libs.ref", "sky130_fd_sc_hd", "verilog", "sky130_fd_sc_hd__blackbox.v")  # directions, supply1/0
HD_LIBERTY = ("libs.ref", "sky130_fd_sc_hd", "lib", "sky130_fd_sc_hd__tt_025C_1v80.lib")  # clock pins, pg_type

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"

# Supply and corners
VDD_TT = 1.80
# The corner table: the one place that names a corner (every consumer iterates over it: the
# characteriser, its Liberty files lib/orl12t/<lib_name>.lib, mk/char.mk's compare, the tests).
#   lib   section of the kit's combined SPICE library (libs.tech/combined/sky130.lib.spice)
#   vdd   supply and power-clock peak (V); temp (C)
#   rc    the RC extraction of the post-layout netlists simulated at that corner (RC_EXTRACTIONS)
# tt and ss as issue 5, ff issue 6 (kit lib ff, 1.95 V, -40 C). Energy (Table I) runs at tt only.
RC_EXTRACTIONS = {
    "magic-sky130A-typ": "Magic extraction (flows/magic/extract.tcl, written by `overrowlint lvs`): devices and "
                         "parasitic capacitance (area, perimeter, coupling) from sky130A.tech's one (nominal) "
                         "set of values, no resistance",
}
CORNERS = {
    "tt": {"lib": "tt", "vdd": 1.80, "temp": 25.0, "rc": "magic-sky130A-typ"},
    "ss": {"lib": "ss", "vdd": 1.60, "temp": 100.0, "rc": "magic-sky130A-typ"},
    "ff": {"lib": "ff", "vdd": 1.95, "temp": -40.0, "rc": "magic-sky130A-typ"},
}


def snap(v: float) -> float:
    """Round to the manufacturing grid."""
    return round(round(v / GRID) * GRID, 4)


def track_x(k: int) -> float:
    return snap(TRACK_X0 + k * SITE_W)


def track_y(k: int) -> float:
    return snap(TRACK_Y0 + k * TRACK_Y)


# --------------------------------------------------------------------------------------------
# Abutment (`overrowlint abut`): the kit rules by which a shape of one cell can act on a shape of the
# cell beside it, per pair of GDS layers (um): spacing rules, and overlap (0.005 = one grid step) where
# a marker layer changes the device type of the other. Values are the kit's (periodic table; the same
# numbers in the KLayout deck sky130A_mr.drc and in Magic's sky130A.tech drc section). An edge profile
# keeps every shape within these distances of what a neighbour can place across that edge.
L_HVTP = (78, 44)          # hvtp: high-Vt p-fet implant
L_LVTN = (125, 44)         # lvtn: low-Vt implant
ABUT_RULES = (
    # (layers, layers, distance, rule)
    ((L_NWELL,), (L_NWELL,), NWELL_SPACE, "nwell.2a: nwell spacing"),
    ((L_DIFF, L_TAP), (L_DIFF, L_TAP), DIFF_SPACE, "difftap.3: diff/tap spacing"),
    ((L_DIFF, L_TAP), (L_NWELL,), NWELL_NDIFF_SPACE, "difftap.9: n-diff to nwell spacing"),
    ((L_POLY,), (L_POLY,), POLY_SPACE, "poly.2: poly spacing"),
    ((L_POLY,), (L_DIFF, L_TAP), POLY_DIFF_SPACE, "poly.4: poly to diff spacing"),
    ((L_LICON,), (L_LICON,), LICON_SPACE, "licon.2: licon spacing"),
    ((L_LICON,), (L_DIFF, L_TAP), LICON_POLY_DIFF, "licon.14: poly licon to diff spacing"),
    ((L_LICON,), (L_POLY,), LICON_GATE_SPACE, "licon.11: diff licon to gate spacing"),
    ((L_LICON,), (L_NPC,), 0.09, "licon.13 (deck licon.4): diff licon to npc spacing"),
    ((L_LICON,), (L_NSDM, L_PSDM), 0.11, "licon.9: poly licon to psdm spacing"),
    ((L_NSDM, L_PSDM), (L_DIFF, L_TAP), IMPLANT_ENC, "nsd.5a / psd.5a: implant enclosure of diff"),
    ((L_NSDM,), (L_NSDM,), IMPLANT_SPACE, "nsd.2 (deck nsdm.1): nsdm spacing"),
    ((L_PSDM,), (L_PSDM,), IMPLANT_SPACE, "psd.2 (deck psdm.1): psdm spacing"),
    ((L_NPC,), (L_NPC,), 0.27, "npc.2: npc spacing"),
    ((L_HVTP,), (L_HVTP,), 0.38, "hvtp.2: hvtp spacing"),
    ((L_HVTP,), (L_DIFF, L_POLY), 0.18, "hvtp.4: hvtp to pfet gate spacing"),
    ((L_LVTN,), (L_LVTN,), 0.38, "lvtn.2: lvtn spacing"),
    ((L_LVTN,), (L_DIFF, L_POLY), 0.36, "lvtn.3a: lvtn to fet spacing (Magic)"),
    ((L_AREAID_DIODE,), (L_DIFF, L_TAP), GRID, "areaid.diode: overlap makes diffusion a diode"),
    ((L_LI,), (L_LI,), LI_SPACE, "li.3: li1 spacing"),
    ((L_MCON,), (L_MCON,), MCON_SPACE, "ct.2: mcon spacing"),
    ((L_MET1,), (L_MET1,), M1_SPACE, "m1.2: met1 spacing"),
    ((L_VIA,), (L_VIA,), 0.17, "via.2: via spacing"),
    ((L_MET2,), (L_MET2,), M2_SPACE, "m2.2: met2 spacing"),
    ((L_VIA2,), (L_VIA2,), 0.20, "via2.2: via2 spacing"),
    ((L_MET3,), (L_MET3,), 0.30, "m3.2: met3 spacing"),
    ((L_VIA3,), (L_VIA3,), 0.20, "via3.2: via3 spacing"),
    ((L_MET4,), (L_MET4,), 0.30, "m4.2: met4 spacing"),
    ((L_VIA4,), (L_VIA4,), 0.80, "via4.2: via4 spacing"),
    ((L_MET5,), (L_MET5,), 1.60, "m5.2: met5 spacing"),
)
# Wide metal: spacing to metal wider than `width` in both directions (in a library holding such metal)
ABUT_WIDE_RULES = (
    # (layer, width, spacing, rule)
    (L_MET1, 3.0, 0.28, "m1.3ab: met1 spacing to met1 wider than 3 um"),
    (L_MET2, 3.0, 0.28, "m2.3ab: met2 spacing to met2 wider than 3 um"),
    (L_MET3, 3.0, 0.40, "m3.3cd: met3 spacing to met3 wider than 3 um"),
    (L_MET4, 3.0, 0.40, "m4.5ab: met4 spacing to met4 wider than 3 um"),
)
# Layers no DRC rule of either engine measures: outlines and markers (Magic reads prBoundary and
# areaid.sc but checks no rule on them; the deck reads areaid.sc and uses it in none), text, and the
# pin / label purposes (Magic reads them as labels, the deck not at all).
ABUT_UNMEASURED = {
    L_PRBOUNDARY: "prBoundary (235/4): outline",
    L_HD_OUTLINE: "prBoundary.boundary (236/0): kit outline",
    L_AREAID_SC: "areaid.sc (81/4): standard-cell marker",
    (83, 44): "text.drawing (83/44)",
}
ABUT_UNMEASURED_DATATYPES = {5: "label purpose", 16: "pin purpose", 59: "label purpose (pwell)"}
# Purposes measured as their layer's drawing purpose: "short" (x/15), which Magic reads as a resistor
# of that layer (sky130A.tech: calma POLYSHORT 66 15 -> rmp, ..., MET5SHORT 72 15) and checks with it.
ABUT_ALIAS_DATATYPES = {15: 20}
HD_TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"   # the kit library's tap cell ($FLOW_HOME/platforms/sky130hd/config.mk TAP_CELL_NAME)
