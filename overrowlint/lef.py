"""`overrowlint lef GDS -o LEF`: write the abstract (LEF) view of the orl12t library from its GDS.

Per top cell of the GDS (sorted by name):
  * SIZE from the outline on template.L_PRBOUNDARY, which must start at (0, 0) (ORIGIN 0 0);
  * CLASS CORE (tap cells CORE WELLTAP, fill cells CORE SPACER), SYMMETRY X Y, SITE template.SITE;
  * one PIN per label: the pin shapes (pin datatype of li1/met1/met2/nwell/pwell) whose merged
    polygon holds the label's text point (label datatype of the same layer). A pin polygon without
    a label, or with two different labels, is bad input. A signal pin (not INOUT) also takes the
    drawing polygons of its layer that touch its pin shapes (landing pads on the strip are its own
    metal, not obstructions); one drawing polygon touching two pins is bad input (a short).
    DIRECTION/USE from pin_types(cell): for a cell of overrowlint.cells, its ports -- every input
    rail (A, AB, B, BB) INPUT SIGNAL, PC INPUT CLOCK, OUT/OUTB OUTPUT SIGNAL, the supplies as
    SUPPLY_TYPES (VPWR/VGND SHAPE ABUTMENT; VPB on nwell and VNB on pwell as sky130_fd_sc_hd does:
    INOUT POWER/GROUND); a label that is not a port of the cell is bad input. Any other cell: the
    generic table PIN_TYPES;
  * OBS: the drawing shapes of li1/met1/met2 minus the pins of that layer.
The SITE definition is written before the macros (the file is read after the kit's tech LEF).

Deterministic output: geometry in integer nm, merged, cut into horizontal slabs, rectangles sorted,
numbers printed with three decimals from integers, no dates and no absolute paths.
"""
from __future__ import annotations

import sys
from pathlib import Path

from . import cells as C
from . import template as T
from .errors import InputError
from .gdsio import read_gds

INPUT_TYPE = ("INPUT", "SIGNAL", "")          # every rail of a dual-rail input (A, AB, B, BB), CMOS inputs
CLOCK_TYPE = ("INPUT", "CLOCK", "")           # the power-clock PC
OUTPUT_TYPE = ("OUTPUT", "SIGNAL", "")        # OUT, OUTB; the CMOS output Y
CLOCK_PIN = "PC"
OUTPUT_PINS = ("OUT", "OUTB") + C.CMOS_OUTPUTS
# supply pin -> (DIRECTION, USE, SHAPE or "")
SUPPLY_TYPES: dict[str, tuple[str, str, str]] = {
    "VPWR": ("INOUT", "POWER", "ABUTMENT"),
    "VGND": ("INOUT", "GROUND", "ABUTMENT"),
    "VPB": ("INOUT", "POWER", ""),
    "VNB": ("INOUT", "GROUND", ""),
}
# generic table, for a cell that overrowlint.cells does not know: pin name -> (DIRECTION, USE, SHAPE)
PIN_TYPES: dict[str, tuple[str, str, str]] = {
    **{p: INPUT_TYPE for p in ("A", "AB", "B", "BB")},
    **{p: OUTPUT_TYPE for p in OUTPUT_PINS},
    CLOCK_PIN: CLOCK_TYPE,
    **SUPPLY_TYPES,
}


def pin_types(cell: str) -> dict[str, tuple[str, str, str]]:
    """Pin -> (DIRECTION, USE, SHAPE or "") of a cell.

    A cell of overrowlint.cells: its ports, the rails of its dual-rail inputs (a CMOS cell: its
    inputs) INPUT SIGNAL, PC INPUT CLOCK, OUT/OUTB (CMOS: Y) OUTPUT SIGNAL, supplies SUPPLY_TYPES. Any other cell: the generic PIN_TYPES.
    """
    c = C.CELLS.get(cell)
    if c is None:
        return dict(PIN_TYPES)
    rails = {p for pair in c.pairs for p in pair} if c.kind == "sal" else set(c.inputs)
    out = {}
    for p in c.ports:
        if p in SUPPLY_TYPES:
            out[p] = SUPPLY_TYPES[p]
        elif p in rails:
            out[p] = INPUT_TYPE
        elif p == CLOCK_PIN:
            out[p] = CLOCK_TYPE
        elif p in OUTPUT_PINS:
            out[p] = OUTPUT_TYPE
        else:   # a port kind this writer does not know: a new cell kind needs a rule here first
            raise InputError(f"cell {cell}: port {p} has no LEF DIRECTION/USE rule in overrowlint.lef.pin_types")
    return out

# LEF layer name -> (drawing, label, pin) GDS layers; drawing None: no OBS written for it
PIN_LAYERS: dict[str, tuple[tuple[int, int] | None, tuple[int, int], tuple[int, int]]] = {
    "nwell": (None, T.L_NWELL_LABEL, T.L_NWELL_PIN),
    "pwell": (None, T.L_PWELL_LABEL, T.L_PWELL_PIN),
    **{name: layers for name, layers in T.ROUTING_LAYERS.items()},
}
LAYER_ORDER = ["nwell", "pwell", "li1", "met1", "met2"]


def macro_class(cell: str) -> str:
    fn = cell.split("__", 1)[-1]
    if fn.startswith("tap_"):
        return "CORE WELLTAP"
    if fn.startswith("fill_"):
        return "CORE SPACER"
    return "CORE"


def fmt(v: int) -> str:
    """Integer database units (nm) -> microns with three decimals, exactly."""
    per_um = int(round(1 / T.DBU))
    sign = "-" if v < 0 else ""
    v = abs(v)
    return f"{sign}{v // per_um}.{v % per_um:03d}"


def _load(gds: Path):
    return read_gds(gds, T.DBU)


def _region(ly, cell, layer):
    import klayout.db as db
    li = ly.find_layer(*layer)
    if li is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(li)).merged()


def _texts(ly, cell, layer):
    import klayout.db as db
    li = ly.find_layer(*layer)
    if li is None:
        return []
    out = []
    for t in db.Texts(cell.begin_shapes_rec(li)).each():
        out.append((t.string, t.x, t.y))
    return sorted(out)


def _pieces(region) -> list[tuple[str, tuple]]:
    """Merged region -> sorted ('RECT', (x1,y1,x2,y2)) / ('POLYGON', (x,y,...)) in nm."""
    import klayout.db as db
    out = []
    for poly in region.merged().each():
        for piece in poly.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            if piece.is_box():
                b = piece.bbox()
                out.append(("RECT", (b.left, b.bottom, b.right, b.top)))
            else:
                pts = []
                for p in piece.each_point():
                    pts += [p.x, p.y]
                out.append(("POLYGON", tuple(pts)))
    return sorted(set(out), key=lambda s: (s[0] != "RECT", s[1]))


def _geom_lines(pieces, indent: str) -> list[str]:
    lines = []
    for kind, c in pieces:
        lines.append(f"{indent}{kind} " + " ".join(fmt(v) for v in c) + " ;")
    return lines


def extract_cell(ly, cell) -> dict:
    """Everything the LEF needs about one cell, in nm."""
    name = cell.name
    outline = _region(ly, cell, T.L_PRBOUNDARY)
    if outline.is_empty():
        raise InputError(f"cell {name}: no outline on layer {T.L_PRBOUNDARY[0]}/{T.L_PRBOUNDARY[1]}")
    if outline.count() != 1 or not outline.is_box():
        raise InputError(f"cell {name}: outline on {T.L_PRBOUNDARY[0]}/{T.L_PRBOUNDARY[1]} is not one rectangle")
    b = outline.bbox()
    if b.left != 0 or b.bottom != 0:
        raise InputError(f"cell {name}: outline starts at ({fmt(b.left)}, {fmt(b.bottom)}), not at the origin")
    pins: dict[str, dict[str, list]] = {}
    for lname in LAYER_ORDER:
        _draw, lab, pin = PIN_LAYERS[lname]
        reg = _region(ly, cell, pin)
        texts = _texts(ly, cell, lab)
        used = set()
        for poly in reg.each():
            names = sorted({s for (s, x, y) in texts if poly.inside(_pt(x, y))})
            if not names:
                bb = poly.bbox()
                raise InputError(f"cell {name}: {lname} pin shape at ({fmt(bb.left)}, {fmt(bb.bottom)}) has no label")
            if len(names) > 1:
                raise InputError(f"cell {name}: one {lname} pin shape carries labels {', '.join(names)}")
            used.update((s, x, y) for (s, x, y) in texts if poly.inside(_pt(x, y)))
            pins.setdefault(names[0], {}).setdefault(lname, []).append(poly)
        for s, x, y in texts:
            if (s, x, y) not in used:
                print(f"overrowlint lef: warning: cell {name}: {lname} label {s} at ({fmt(x)}, {fmt(y)}) "
                      "is on no pin shape", file=sys.stderr)
    import klayout.db as db
    types = pin_types(name)
    for pname in pins:
        if pname not in types:
            where = "a port of the cell in overrowlint.cells" if name in C.CELLS else "in overrowlint.lef.PIN_TYPES"
            raise InputError(f"cell {name}: pin {pname} is not {where}: no DIRECTION/USE")
    # A signal pin is the whole drawing of its layer that touches its pin shapes (a contact landing
    # pad on the pin strip is the pin's own metal: as OBS it would wall the pin off from the router).
    # Supply pins stay their pin shapes (the rails); metal hanging off a rail is OBS.
    pin_reg: dict[str, dict[str, object]] = {}
    for lname in LAYER_ORDER:
        draw, _lab, _pin = PIN_LAYERS[lname]
        drawing = _region(ly, cell, draw) if draw is not None else db.Region()
        owner: dict[str, str] = {}
        for pname, per_layer in pins.items():
            if lname not in per_layer:
                continue
            reg = db.Region(per_layer[lname]).merged()
            if types[pname][0] != "INOUT" and not drawing.is_empty():
                reg = (reg + drawing.interacting(reg)).merged()
                for poly in drawing.interacting(reg).each():
                    key = str(poly)
                    if owner.setdefault(key, pname) != pname:
                        raise InputError(f"cell {name}: pins {owner[key]} and {pname} share one {lname} shape")
            pin_reg.setdefault(pname, {})[lname] = reg
    pin_geo = {pname: {ln: _pieces(reg) for ln, reg in per_layer.items()} for pname, per_layer in pin_reg.items()}
    obs = {}
    for lname in LAYER_ORDER:
        draw, _lab, pin = PIN_LAYERS[lname]
        if draw is None:
            continue
        taken = _region(ly, cell, pin)
        for per_layer in pin_reg.values():
            if lname in per_layer:
                taken += per_layer[lname]
        rest = _region(ly, cell, draw) - taken
        if not rest.is_empty():
            obs[lname] = _pieces(rest)
    return {"name": name, "width": b.right, "height": b.top, "pins": pin_geo, "obs": obs, "types": types}


def _pt(x, y):
    import klayout.db as db
    return db.Point(x, y)


def write_lef(cells: list[dict], gds_name: str) -> str:
    site_w = int(round(T.SITE_W / T.DBU))
    row_h = int(round(T.ROW_H / T.DBU))
    out = [
        f"# {T.LIBRARY} abstract view, written by `overrowlint lef` from {gds_name}; read after the kit tech LEF",
        "VERSION 5.7 ;",
        'DIVIDERCHAR "/" ;',
        'BUSBITCHARS "[]" ;',
        "",
        f"SITE {T.SITE}",
        "  CLASS CORE ;",
        "  SYMMETRY Y ;",
        f"  SIZE {fmt(site_w)} BY {fmt(row_h)} ;",
        f"END {T.SITE}",
        "",
    ]
    for c in sorted(cells, key=lambda c: c["name"]):
        n = c["name"]
        out += [
            f"MACRO {n}",
            f"  CLASS {macro_class(n)} ;",
            f"  FOREIGN {n} ;",
            "  ORIGIN 0.000 0.000 ;",
            f"  SIZE {fmt(c['width'])} BY {fmt(c['height'])} ;",
            "  SYMMETRY X Y ;",
            f"  SITE {T.SITE} ;",
        ]
        for pname in sorted(c["pins"]):
            d, u, s = c.get("types", PIN_TYPES)[pname]
            out += [f"  PIN {pname}", f"    DIRECTION {d} ;", f"    USE {u} ;"]
            if s:
                out.append(f"    SHAPE {s} ;")
            out.append("    PORT")
            for ln in LAYER_ORDER:
                if ln in c["pins"][pname]:
                    out.append(f"      LAYER {ln} ;")
                    out += _geom_lines(c["pins"][pname][ln], "        ")
            out += ["    END", f"  END {pname}"]
        if c["obs"]:
            out.append("  OBS")
            for ln in LAYER_ORDER:
                if ln in c["obs"]:
                    out.append(f"    LAYER {ln} ;")
                    out += _geom_lines(c["obs"][ln], "      ")
            out.append("  END")
        out += [f"END {n}", ""]
    out.append("END LIBRARY")
    return "\n".join(out) + "\n"


def gds_to_lef(gds: str | Path, cells: list[str] | None = None) -> str:
    gds = Path(gds)
    ly = _load(gds)
    tops = {c.name: c for c in ly.top_cells()}
    if not tops:
        raise InputError(f"{gds}: no top cell")
    names = sorted(tops)
    if cells:
        for n in cells:
            if ly.cell(n) is None:
                raise InputError(f"{gds}: unknown cell {n}")
        names = sorted(cells)
    data = [extract_cell(ly, ly.cell(n)) for n in names]
    return write_lef(data, gds.name)


def add_arguments(p):
    p.add_argument("gds", help="library GDS (build/gds/orl12t.gds)")
    p.add_argument("-o", "--output", required=True, help="LEF to write (lib/orl12t/orl12t.lef)")
    p.add_argument("--cell", action="append", default=None, help="only this cell (repeatable); default: every top cell")


def run(args) -> int:
    text = gds_to_lef(args.gds, args.cell)
    out = Path(args.output)
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_name(out.name + ".tmp")
    tmp.write_text(text, encoding="utf-8")
    tmp.replace(out)
    print(f"overrowlint lef: wrote {out} ({text.count(chr(10) + 'MACRO ')} macros)", file=sys.stderr)
    return 0
