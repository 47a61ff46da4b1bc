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

# Routing layers: drawing, label, pin
ROUTING_LAYERS = {
    "li1": (L_LI, L_LI_LABEL, L_LI_PIN),
    "met1": (L_MET1, L_MET1_LABEL, L_MET1_PIN),
    "met2": (L_MET2, L_MET2_LABEL, L_MET2_PIN),
}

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
TAP_NWELL_ENC = 0.18       # difftap.10: nwell enclosure of ntap
TAP_LICON_ENC1 = 0.12      # licon.7: tap enclosure of licon, one direction
LU_MAX_TAP_DIST = 15.0     # LU.2 / LU.3: diff to the nearest tap of the other type < 15 um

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

# Tap spacing: every point of diff must lie within LU_MAX_TAP_DIST of a tap of the other type.
# OpenROAD `tapcell -distance D` lays a checkerboard: taps every 2*D in a row, neighbouring rows
# offset by D. A diff point then lies at most D from a tap in its own row (the midpoint between two
# taps, or a row end D before the first tap), so D must stay below the LU limit: D = 14 um < 15 um.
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
HD_SITE = "unithd"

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
