"""`overrowlint lefgds`: the abstract view (LEF) against the layout (GDS), per cell.

Per LEF macro, all exact in integer nm (template.DBU), no tolerance:
  lefgds__size    the macro's box (SIZE, shifted by -ORIGIN) equals the GDS outline: one rectangle on
                  the library's outline layer (orl12t: prBoundary template.L_PRBOUNDARY 235/4;
                  sky130_fd_sc_hd: template.L_HD_OUTLINE 236/0; another library given by its own
                  files: its own, the first of OUTLINE_LAYERS 235/4, 236/0, 81/4 (areaid.standardc)
                  that any of its cells draws -- library_profile; the report names it). A macro without a GDS cell of its
                  name, or a cell without (or with a non-rectangular) outline, is a size finding.
  lefgds__pins    every LEF pin shape (PORT RECT / POLYGON, per layer) lies inside the GDS shapes of
                  that net on that layer. The net is found by its labels: every text of the pin's name
                  on the label or pin datatype of any layer of template.SKY130_LEF_LAYERS, the
                  drawing + pin shapes of that layer under the text, and everything connected to them
                  through the cuts of template.SKY130_CUTS (li1 -mcon- met1 -via- met2 -via2- met3 ...)
                  and below li1 as LVS extraction joins them (template.SKY130_CONTACTS / _TIES: licon to
                  poly, to source/drain diffusion = diff - poly, to taps; a tap into the well it overlaps).
                  pwell is not drawn in SKY130: it is everything outside nwell (within SUBSTRATE_MARGIN of
                  the cell's shapes) plus the pwell pin shapes 122/16. A pin whose name labels nothing, or
                  a pin without a PORT shape, is a finding.
  lefgds__labels  every GDS pin label (a text on a label / pin datatype of the table) names a LEF pin
                  of the macro.
  lefgds__obs     per routing layer (li1, met1 .. met5 as the LEF names them): every GDS drawing / pin
                  shape of that layer lies inside the union of the LEF pins' shapes and the OBS of that
                  layer.
  lefgds__types   the pins are the schematic's ports (each port a LEF pin, each pin a port) and each
                  pin's DIRECTION and USE are the schematic's (see the two sources below).

GDS layer of each LEF layer name (template.SKY130_LEF_LAYERS, sky130A.lyp):
  nwell 64/20 (label 64/5, pin 64/16)   pwell - (label 64/59, pin 122/16)
  li1 67/20 (67/5, 67/16)   met1 68/20 (68/5, 68/16)   met2 69/20 (69/5, 69/16)
  met3 70/20 (70/5, 70/16)  met4 71/20 (71/5, 71/16)   met5 72/20 (72/5, 72/16)
  cuts: mcon 67/44, via 68/44, via2 69/44, via3 70/44, via4 71/44; below li1 (connectivity only):
  licon 66/44 to poly 66/20, diff 65/20, tap 65/44.
LEF geometry and GDS share one frame (FOREIGN at 0 0, as both libraries write it).

Expected DIRECTION / USE:
  orl12t (--cells-dir, default cells/): the ports are the .subckt port list of
    cells/<cell>/<cell>.spice; their roles come from overrowlint/cells.py: the input rails (a SAL cell's
    pairs A/AB, B/BB; a CMOS cell's inputs) INPUT SIGNAL, a SAL cell's power-clock PC INPUT CLOCK,
    the supplies (cells.SUPPLY_PORTS) INOUT with USE from SUPPLY_USE (the kit's convention, its Verilog
    declares VPWR/VPB supply1 and VGND/VNB supply0), every other port OUTPUT SIGNAL. The schematic
    must agree: an INPUT SIGNAL port reaches only transistor gates, an OUTPUT port at least one
    drain or source. cells.py's port list must equal the .subckt's.
  another library given by its own files: with --cells-dir, the .subckt ports only (DIRECTION / USE
    not checked: no port roles are known for it); without --cells-dir the types sub-check is NOT RUN,
    the report says so and its counts are None (never 0).
  sky130_fd_sc_hd (--kit): ports from the .subckt of libs.ref/.../spice/sky130_fd_sc_hd.spice
    (template.HD_SPICE); DIRECTION from the module of verilog/sky130_fd_sc_hd__blackbox.v
    (template.HD_VERILOG: input / output / inout -> INPUT / OUTPUT / INOUT, USE SIGNAL, or USE CLOCK
    where the tt Liberty (template.HD_LIBERTY) says `clock : "true"`); its supply declarations give
    INOUT POWER (supply1) / INOUT GROUND (supply0); a supply declared `wire` takes the Liberty pg_pin's
    pg_type (primary_power, backup_power, nwell: POWER; primary_ground, pwell: GROUND).

Output (-o DIR): DIR/lefgds.txt (per-cell table, one column per sub-check, then one FINDING line each),
DIR/lefgds.json (header naming the inputs and rules, metrics, per-cell rows) and DIR/<cell>.png per
failing cell (GDS shapes, LEF pins / OBS / box, each finding marked). Exit 0 clean, 1 findings,
2 bad input (missing / unreadable file, malformed LEF / GDS / schematic, unknown cell, a LEF layer
the table does not know).
"""
from __future__ import annotations

import json
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .. import cells as C
from .. import template as T
from .. import unmet
from ..errors import InputError, NoKitError
from ..gdsio import read_gds
from ..lefread import Library, Macro, read_lef, to_nm

CHECKS = ("size", "pins", "labels", "obs", "types")
# the supplies' USE (orl12t): the kit's convention, sky130_fd_sc_hd__blackbox.v declares
# VPWR / VPB `supply1` and VGND / VNB `supply0`
SUPPLY_USE = {"VPWR": "POWER", "VPB": "POWER", "VGND": "GROUND", "VNB": "GROUND"}
POWER_CLOCK = "PC"        # a SAL cell's power-clock port (cells.Cell.ports): INPUT CLOCK
SUBSTRATE_MARGIN = 1000   # nm: the p-substrate (pwell) is taken this far around the cell's shapes
PG_TYPE_USE = {"primary_power": "POWER", "backup_power": "POWER", "nwell": "POWER",
               "primary_ground": "GROUND", "pwell": "GROUND"}


@dataclass(frozen=True)
class Profile:
    """What the check needs to know about a library: its outline layer and its layer table."""
    name: str
    outline: tuple[int, int]
    outline_source: str = ""
    layers: dict = field(default_factory=lambda: T.SKY130_LEF_LAYERS)
    routing: tuple = T.SKY130_ROUTING
    cuts: tuple = T.SKY130_CUTS
    device: dict = field(default_factory=lambda: T.SKY130_DEVICE_LAYERS)
    contacts: tuple = T.SKY130_CONTACTS
    ties: tuple = T.SKY130_TIES


PROFILES = {
    T.LIBRARY: Profile(T.LIBRARY, T.L_PRBOUNDARY, "orl12t's prBoundary (template.L_PRBOUNDARY)"),
    "sky130_fd_sc_hd": Profile("sky130_fd_sc_hd", T.L_HD_OUTLINE, "the kit's prBoundary.boundary (template.L_HD_OUTLINE)"),
}
# The outline layers a SKY130 library may draw its cells' frame on, in the order they are taken for a
# library given by its own files (library_profile)
OUTLINE_LAYERS = ((T.L_PRBOUNDARY, "prBoundary"), (T.L_HD_OUTLINE, "prBoundary.boundary"),
                  (T.L_AREAID_SC, "areaid.standardc"))


def library_profile(library: Library, ly) -> Profile:
    """The profile of a library given by its own files (no --kit): orl12t's (grid's is_template_library:
    every macro named orl12t__*); any other library's outline layer is its own: the first of
    OUTLINE_LAYERS that the GDS cell of any of its macros draws (a library-wide choice, so a cell
    without it is still a finding), never orl12t's 235/4 for a library that does not draw it."""
    from .grid import is_template_library
    if is_template_library(library):
        return PROFILES[T.LIBRARY]
    prefixes = {n.split("__")[0] for n in library.macros if "__" in n}
    name = prefixes.pop() if len(prefixes) == 1 and all("__" in n for n in library.macros) else \
        "the library of " + ", ".join(Path(f).name for f in library.files)
    cells = [c for c in (ly.cell(n) for n in sorted(library.macros)) if c is not None]
    for ld, what in OUTLINE_LAYERS:
        li = ly.find_layer(*ld)
        drawn = 0 if li is None else sum(1 for c in cells if not c.bbox_per_layer(li).empty())
        if drawn:
            return Profile(name, ld, f"the library's own: {what} {_ld(ld)}, drawn in {drawn} of the "
                                     f"{len(cells)} GDS cells of its macros (the first of "
                                     f"{', '.join(_ld(x) for x, _w in OUTLINE_LAYERS)} it draws)")
    ld = OUTLINE_LAYERS[0][0]
    return Profile(name, ld, f"none of {', '.join(_ld(x) for x, _w in OUTLINE_LAYERS)} is drawn in any GDS "
                             f"cell of the library's macros: {_ld(ld)} named")


def _ld(layer: tuple[int, int]) -> str:
    return f"{layer[0]}/{layer[1]}"


def _um(v: int) -> str:
    return f"{v / 1000:.3f}"


def _layer_txt(prof: Profile, ln: str) -> str:
    d, _lab, p = prof.layers[ln]
    txt = "+".join(_ld(x) for x in d + p)
    return f"outside nwell, + {txt}" if ln == "pwell" else txt


def _box_um(b) -> list[float]:
    return [b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000]


def _box_txt(b) -> str:
    return f"({_um(b.left)} {_um(b.bottom)} {_um(b.right)} {_um(b.top)})"


# ------------------------------------------------------------------------------------ schematic side
@dataclass
class PortTypes:
    """Expected (DIRECTION, USE) per port of each cell, and where it came from."""
    source: str
    ports: dict[str, list[str]] = field(default_factory=dict)              # cell -> ports in order
    types: dict[str, dict[str, tuple[str, str]]] = field(default_factory=dict)
    problems: dict[str, list[str]] = field(default_factory=dict)           # cell -> schematic disagreements


def _read_text(path: Path, what: str) -> str:
    if path.is_dir():
        raise InputError(f"{path}: is a directory, not a {what}")
    if not path.is_file():
        raise InputError(f"{path}: no such {what}")
    try:
        return path.read_text(encoding="utf-8", errors="strict")
    except UnicodeDecodeError:
        raise InputError(f"{path}: malformed {what}: not a text file") from None
    except OSError as exc:
        raise InputError(f"{path}: cannot read: {exc.strerror}") from None


def parse_subckts(text: str, path: str) -> dict[str, dict]:
    """.subckt name -> {"ports": [...], "devices": [(name, [terminals], model)]} (continuations joined)."""
    lines: list[tuple[int, str]] = []
    for n, raw in enumerate(text.splitlines(), 1):
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if not lines:
                raise InputError(f"{path}:{n}: malformed SPICE: continuation line before any statement")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + s[1:])
        else:
            lines.append((n, s))
    out: dict[str, dict] = {}
    cur = None
    for n, s in lines:
        w = s.split()
        head = w[0].lower()
        if head == ".subckt":
            if cur is not None:
                raise InputError(f"{path}:{n}: malformed SPICE: .subckt inside .subckt {cur}")
            if len(w) < 2:
                raise InputError(f"{path}:{n}: malformed SPICE: .subckt without a name")
            cur = w[1]
            out[cur] = {"ports": [p for p in w[2:] if "=" not in p], "devices": [], "line": n}
        elif head == ".ends":
            if cur is None:
                raise InputError(f"{path}:{n}: malformed SPICE: .ends without .subckt")
            cur = None
        elif cur is not None and head[0] in "xm":
            args = [a for a in w[1:] if "=" not in a]
            if len(args) >= 2:
                out[cur]["devices"].append((w[0], args[:-1], args[-1]))
    if cur is not None:
        raise InputError(f"{path}: malformed SPICE: .subckt {cur} has no .ends")
    return out


def orl12t_types(cells_dir: Path, names: list[str], roles: bool = True) -> PortTypes:
    """Expected pin types of orl12t cells: cells/<cell>/<cell>.spice ports, roles from cells.py.
    roles False (another library given by its own files: cells.py knows no roles of its cells): the
    .subckt ports only (each LEF pin a port, each port a LEF pin); DIRECTION / USE are not checked."""
    pt = PortTypes(f"{cells_dir}/<cell>/<cell>.spice (.subckt ports, devices) + overrowlint/cells.py "
                   f"(inputs, SAL power-clock {POWER_CLOCK}, supplies) + SUPPLY_USE" if roles else
                   f"{cells_dir}/<cell>/<cell>.spice (.subckt ports only: DIRECTION / USE NOT CHECKED, no port "
                   "roles are known for this library)")
    if not cells_dir.is_dir():
        raise InputError(f"{cells_dir}: no such schematic folder")
    for name in names:
        sp = cells_dir / name / f"{name}.spice"
        probs = pt.problems.setdefault(name, [])
        if not sp.is_file():
            probs.append(f"no schematic {sp}")
            continue
        subs = parse_subckts(_read_text(sp, "SPICE file"), str(sp))
        if name not in subs:
            probs.append(f"{sp} has no .subckt {name}")
            continue
        ports = subs[name]["ports"]
        pt.ports[name] = ports
        if not roles:
            continue
        cell = C.CELLS.get(name)
        if cell is None:
            probs.append(f"cell {name} is not in overrowlint/cells.py: no port roles")
            continue
        if tuple(ports) != tuple(cell.ports):
            probs.append(f"cells.py ports {' '.join(cell.ports)} differ from the .subckt's {' '.join(ports)}")
        rails = {p for pair in cell.pairs for p in pair} if cell.kind == "sal" else set(cell.inputs)
        gate_only, channel = _terminal_use(subs[name]["devices"])
        types = {}
        for p in ports:
            if p in C.SUPPLY_PORTS:
                if p not in SUPPLY_USE:
                    probs.append(f"supply {p} has no USE in SUPPLY_USE")
                    continue
                types[p] = ("INOUT", SUPPLY_USE[p])
            elif p in rails:
                types[p] = ("INPUT", "SIGNAL")
                if p in channel:
                    probs.append(f"input {p} reaches a drain/source in the schematic")
            elif cell.kind == "sal" and p == POWER_CLOCK:
                types[p] = ("INPUT", "CLOCK")
            else:
                types[p] = ("OUTPUT", "SIGNAL")
                if p not in channel and cell.kind in ("sal", "cmos"):
                    probs.append(f"output {p} reaches no drain/source in the schematic")
        pt.types[name] = types
    return pt


def _terminal_use(devices) -> tuple[set[str], set[str]]:
    """Nets on MOS gates and nets on MOS drains/sources (terminal order d g s b)."""
    gates, channel = set(), set()
    for _n, terms, model in devices:
        if "fet" in model.lower() and len(terms) >= 4:
            channel.update((terms[0], terms[2]))
            gates.add(terms[1])
    return gates - channel, channel


_VDECL = re.compile(r"\b(input|output|inout|supply0|supply1|wire)\b\s*(?:\[[^\]]*\]\s*)?([^;]*);")


def parse_verilog_ports(text: str) -> dict[str, dict[str, str]]:
    """module -> {name: input|output|inout|supply0|supply1|wire} (declarations in the module body)."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    out = {}
    for m in re.finditer(r"\bmodule\s+(\w+)\s*(\([^)]*\))?\s*;(.*?)\bendmodule\b", text, flags=re.S):
        decl = {}
        for d in _VDECL.finditer(m.group(3)):
            for name in d.group(2).split(","):
                name = name.strip()
                if name:
                    decl[name] = d.group(1)
        out[m.group(1)] = decl
    return out


def parse_liberty_pins(text: str) -> tuple[set[tuple[str, str]], dict[tuple[str, str], str]]:
    """(cell, pin) with `clock : "true"`, and (cell, pg_pin) -> pg_type (line-based, the kit's layout)."""
    clocks, pg = set(), {}
    cell = pin = pgpin = None
    rx_cell = re.compile(r'^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)')
    rx_pin = re.compile(r'^\s*pin\s*\(\s*"?([^")\s]+)"?\s*\)')
    rx_pg = re.compile(r'^\s*pg_pin\s*\(\s*"?([^")\s]+)"?\s*\)')
    for line in text.splitlines():
        if (m := rx_cell.match(line)):
            cell, pin, pgpin = m.group(1), None, None
        elif (m := rx_pin.match(line)):
            pin, pgpin = m.group(1), None
        elif (m := rx_pg.match(line)):
            pgpin, pin = m.group(1), None
        elif cell and pin and re.match(r'^\s*clock\s*:\s*"?true"?\s*;', line):
            clocks.add((cell, pin))
        elif cell and pgpin and (m := re.match(r'^\s*pg_type\s*:\s*"?(\w+)"?\s*;', line)):
            pg[(cell, pgpin)] = m.group(1)
    return clocks, pg


def kit_types(spice: Path, verilog: Path, liberty: Path, names: list[str]) -> PortTypes:
    pt = PortTypes(f"{spice} (.subckt ports) + {verilog} (input/output/inout, supply1/supply0) + "
                   f"{liberty} (clock : true, pg_pin pg_type)")
    subs = parse_subckts(_read_text(spice, "SPICE file"), str(spice))
    mods = parse_verilog_ports(_read_text(verilog, "Verilog file"))
    clocks, pg = parse_liberty_pins(_read_text(liberty, "Liberty file"))
    dir_of = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT"}
    for name in names:
        probs = pt.problems.setdefault(name, [])
        if name not in subs:
            probs.append(f"no .subckt {name} in {spice.name}")
            continue
        ports = subs[name]["ports"]
        pt.ports[name] = ports
        if name not in mods:
            probs.append(f"no module {name} in {verilog.name}")
            continue
        decl = mods[name]
        types = {}
        for p in ports:
            kind = decl.get(p)
            if kind in dir_of:
                types[p] = (dir_of[kind], "CLOCK" if (name, p) in clocks else "SIGNAL")
            elif kind in ("supply1", "supply0"):
                types[p] = ("INOUT", "POWER" if kind == "supply1" else "GROUND")
            elif kind == "wire" and pg.get((name, p)) in PG_TYPE_USE:
                types[p] = ("INOUT", PG_TYPE_USE[pg[(name, p)]])
            else:
                probs.append(f"port {p}: no direction in {verilog.name}" + (f" ({kind} without a Liberty pg_type)" if kind else ""))
        pt.types[name] = types
    return pt


# ------------------------------------------------------------------------------------ GDS side
def load_gds(path: Path):
    return read_gds(path, T.DBU)


class GdsCell:
    """The shapes of one GDS cell (flattened) on the profile's layers, in nm; labels of the cell itself."""

    def __init__(self, ly, cell, prof: Profile):
        import klayout.db as db
        self.db = db

        def reg(layers):
            r = db.Region()
            for ld in layers:
                li = ly.find_layer(*ld)
                if li is not None:
                    r += db.Region(cell.begin_shapes_rec(li))
            return r.merged()

        def texts(layers):
            t = db.Texts()
            for ld in layers:
                li = ly.find_layer(*ld)
                if li is not None:
                    it = cell.begin_shapes_rec(li)
                    it.max_depth = 0          # a pin label is the cell's own, not a sub-cell's
                    t += db.Texts(it)
            return t

        self.outline = reg([prof.outline])
        self.areaid = reg([T.L_AREAID_SC])
        self.shapes = {n: reg(d + p) for n, (d, _lab, p) in prof.layers.items()}
        if "pwell" in self.shapes and "nwell" in self.shapes:
            # p-substrate: not drawn; everything outside nwell (within the cell's reach), plus pwell pins
            frame = db.Region(cell.bbox().enlarged(SUBSTRATE_MARGIN, SUBSTRATE_MARGIN))
            self.shapes["pwell"] = (self.shapes["pwell"] + (frame - self.shapes["nwell"])).merged()
        self.labels = {n: texts(lab + p) for n, (_d, lab, p) in prof.layers.items()}
        # conductors below li1 (connectivity only): poly, source/drain diffusion (diff - poly), taps
        self.device = {n: reg([ld]) for n, ld in prof.device.items()}
        if "diff" in self.device and "poly" in self.device:
            self.device["diff"] = self.device["diff"] - self.device["poly"]
        self.joins = [(lo, reg([c]), hi) for lo, c, hi in tuple(prof.cuts) + tuple(prof.contacts)]
        self.ties = tuple(prof.ties)

    def conductor(self, name: str):
        return self.shapes[name] if name in self.shapes else self.device[name]

    def label_names(self) -> list[tuple[str, str, int, int]]:
        out = []
        for ln, t in self.labels.items():
            for x in t.each():
                out.append((x.string, ln, x.x, x.y))
        return sorted(out)

    def net(self, name: str) -> dict:
        """Conductor -> the GDS shapes connected to a label `name` (empty dict: no such label)."""
        db = self.db
        net = {}
        for ln, t in self.labels.items():
            mine = db.Texts()
            for x in t.each():
                if x.string == name:
                    mine.insert(x)
            if not mine.is_empty():
                net[ln] = self.shapes[ln].interacting(mine)
        if not net:
            return {}
        empty = db.Region()
        while True:
            grew = False
            steps = [(lo, cut, hi) for lo, cut, hi in self.joins] + [(a, None, b) for a, b in self.ties]
            for lo, cut, hi in steps:
                a, b = net.get(lo, empty), net.get(hi, empty)
                if a.is_empty() and b.is_empty():
                    continue
                if cut is None:      # direct contact: overlapping area
                    adds = ((lo, self.conductor(lo).overlapping(b)), (hi, self.conductor(hi).overlapping(a)))
                else:
                    sel = cut.interacting(a) + cut.interacting(b)
                    if sel.is_empty():
                        continue
                    adds = ((lo, self.conductor(lo).interacting(sel)), (hi, self.conductor(hi).interacting(sel)))
                for ln, new in adds:
                    cur = net.get(ln, empty)
                    if not (new - cur).is_empty():
                        net[ln] = (cur + new).merged()
                        grew = True
            if not grew:
                return net


def _lef_region(rects, polys, ox=0, oy=0):
    import klayout.db as db
    r = db.Region()
    for x in rects:
        x1, y1, x2, y2 = x.nm()
        r.insert(db.Box(x1 + ox, y1 + oy, x2 + ox, y2 + oy))
    for pts in polys:
        r.insert(db.Polygon([db.Point(to_nm(x) + ox, to_nm(y) + oy) for x, y in pts]))
    return r.merged()


# ------------------------------------------------------------------------------------ the check
def check_macro(m: Macro, g: GdsCell | None, prof: Profile, types: PortTypes | None) -> dict:
    import klayout.db as db
    findings: list[dict] = []
    res = {"cell": m.name, "width": m.width, "height": m.height, "pins": len(m.pins),
           "gds_outline": None, "findings": findings}

    def add(check, message, box=None, **kw):
        f = {"check": check, "message": message, **kw}
        if box is not None:
            f["box"] = _box_um(box)
        findings.append(f)

    # -- size
    ox, oy = to_nm(m.origin[0]), to_nm(m.origin[1])
    lef_box = None
    if m.width is None or m.height is None:
        add("size", "macro has no SIZE")
    else:
        lef_box = db.Box(-ox, -oy, -ox + to_nm(m.width), -oy + to_nm(m.height))
    if g is None:
        add("size", "no GDS cell of this name")
    else:
        # for the reader only (not the rule): the standard-cell area id, often drawn where the outline is not
        aid = "" if g.areaid.is_empty() else (f" (areaid.standardc {_ld(T.L_AREAID_SC)}: "
                                              f"{_box_txt(g.areaid.bbox())})")
        if g.outline.is_empty():
            add("size", f"GDS cell has no outline on {_ld(prof.outline)}{aid}")
        elif g.outline.count() != 1 or not g.outline.is_box():
            add("size", f"GDS outline on {_ld(prof.outline)} is not one rectangle{aid}", g.outline.bbox())
        else:
            ob = g.outline.bbox()
            res["gds_outline"] = _box_um(ob)
            if lef_box is not None and ob != lef_box:
                add("size", f"LEF box {_box_txt(lef_box)} (SIZE {m.width:.3f} BY {m.height:.3f}, ORIGIN "
                            f"{m.origin[0]:.3f} {m.origin[1]:.3f}) is not the GDS outline {_box_txt(ob)} "
                            f"on {_ld(prof.outline)}{aid}", ob)
    # -- pins: every LEF pin shape on GDS shapes of its own net
    if g is not None:
        lef_names = set(m.pins)
        for pname in sorted(m.pins):
            pin = m.pins[pname]
            if not pin.layers():
                add("pins", f"pin {pname}: no PORT shape in the LEF", pin=pname)
                continue
            net = g.net(pname)
            if not net:
                add("pins", f"pin {pname}: no GDS label {pname} on any layer", pin=pname)
                continue
            for ln in pin.layers():
                shape = _lef_region(pin.rects.get(ln, []), pin.polygons.get(ln, []))
                out = shape - net.get(ln, db.Region())
                if not out.is_empty():
                    b = out.bbox()
                    add("pins", f"pin {pname}: {ln} shape not on the GDS net {pname} on {ln} "
                                f"({_layer_txt(prof, ln)}): {out.area() / 1e6:.6f} um2 outside, "
                                f"within {_box_txt(b)}", b, pin=pname, layer=ln)
        # -- labels: every GDS pin label names a LEF pin
        seen = set()
        for s, ln, x, y in g.label_names():
            if s in lef_names or (s, ln) in seen:
                continue
            seen.add((s, ln))
            lab = prof.layers[ln][1] + prof.layers[ln][2]
            add("labels", f"GDS label {s} on {ln} ({'+'.join(_ld(x) for x in lab)}) at ({_um(x)}, {_um(y)}) "
                          "is no LEF pin", db.Box(x - 50, y - 50, x + 50, y + 50), pin=s, layer=ln)
        # -- obs: every routing-layer GDS shape under a LEF pin or OBS of that layer
        for ln in prof.routing:
            gds = g.shapes[ln]
            if gds.is_empty():
                continue
            cover = db.Region()
            for pin in m.pins.values():
                cover += _lef_region(pin.rects.get(ln, []), pin.polygons.get(ln, []))
            cover += _lef_region(m.obs.get(ln, []), [])
            out = gds - cover.merged()
            if not out.is_empty():
                b = out.bbox()
                d, _l, p = prof.layers[ln]
                add("obs", f"{ln} ({'+'.join(_ld(x) for x in d + p)}): {out.count()} GDS piece(s), "
                           f"{out.area() / 1e6:.6f} um2, under no LEF pin or OBS, within {_box_txt(b)}",
                    b, layer=ln)
    # -- types: pins are the schematic's ports, DIRECTION / USE as the schematic (types None: not run,
    #    no schematics given; the report says so and its count is None, never a zero)
    res["typed_pins"] = 0
    if types is not None:
        for prob in types.problems.get(m.name, []):
            add("types", f"schematic: {prob}")
        if m.name in types.ports:
            ports = types.ports[m.name]
            exp = types.types.get(m.name, {})
            for p in ports:
                if p not in m.pins:
                    add("types", f"schematic port {p} is no LEF pin", pin=p)
            for pname in sorted(m.pins):
                pin = m.pins[pname]
                if pname not in ports:
                    add("types", f"LEF pin {pname} is no port of the schematic", pin=pname)
                    continue
                if pname not in exp:
                    continue
                d, u = exp[pname]
                res["typed_pins"] += 1
                have = (pin.direction or "-", pin.use or "-")
                if have != (d, u):
                    add("types", f"pin {pname}: LEF DIRECTION {have[0]} USE {have[1]}, schematic {d} {u}", pin=pname)
    for c in CHECKS:
        res[f"lefgds__{c}__findings"] = (None if c == "types" and types is None
                                         else sum(1 for f in findings if f["check"] == c))
    res["lefgds__findings"] = len(findings)
    return res


def check(library: Library, ly, prof: Profile, types: PortTypes | None, cells: list[str] | None = None,
          progress=None) -> dict[str, dict]:
    """Pure check: per-cell results (see module doc) for the macros of `library` against layout `ly`;
    types None: the types sub-check is not run (its counts None)."""
    names = sorted(library.macros)
    if cells:
        for c in cells:
            if c not in library.macros:
                raise InputError(f"unknown cell {c}")
        names = sorted(set(cells))
    for n in names:     # bad input before any work
        m = library.macros[n]
        for ln in sorted({ln for p in m.pins.values() for ln in p.layers()}):
            if ln not in prof.layers:
                raise InputError(f"{m.source}: MACRO {m.name}: pin layer {ln} has no GDS layer in "
                                 "template.SKY130_LEF_LAYERS")
    out = {}
    for i, n in enumerate(names, 1):
        if progress:
            progress(i, len(names), n)
        gc = ly.cell(n)
        g = GdsCell(ly, gc, prof) if gc is not None else None
        out[n] = check_macro(library.macros[n], g, prof, types)
    return out


def summary(results: dict[str, dict]) -> dict:
    m = {"lefgds__cells": len(results),
         "lefgds__pins_checked": sum(r["pins"] for r in results.values()),
         "lefgds__pins_typed": sum(r["typed_pins"] for r in results.values()),
         "lefgds__cells_failing": sum(1 for r in results.values() if r["lefgds__findings"]),
         "lefgds__findings": sum(r["lefgds__findings"] for r in results.values())}
    for c in CHECKS:
        vals = [r[f"lefgds__{c}__findings"] for r in results.values()]
        m[f"lefgds__{c}__findings"] = None if any(v is None for v in vals) else sum(vals)   # None: not run
    m.update(unmet.counts("lefgds", m["lefgds__findings"]))     # the verdict every check states (none owed here)
    return m


def table(results: dict[str, dict]) -> str:
    hdr = ("cell", "width", "height", "pins", *CHECKS, "findings")
    rows = [hdr]
    for n, r in results.items():
        rows.append((n, "-" if r["width"] is None else f"{r['width']:.3f}",
                     "-" if r["height"] is None else f"{r['height']:.3f}", str(r["pins"]),
                     *("not run" if r[f"lefgds__{c}__findings"] is None else str(r[f"lefgds__{c}__findings"])
                       for c in CHECKS), str(r["lefgds__findings"])))
    wid = [max(len(row[k]) for row in rows) for k in range(len(hdr))]
    lines = ["  ".join(v.ljust(wid[k]) if k == 0 else v.rjust(wid[k]) for k, v in enumerate(row)).rstrip()
             for row in rows]
    for n, r in results.items():
        for f in r["findings"]:
            lines.append(f"FINDING {n}: {f['check']}: {f['message']}")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------------ picture
def draw_png(m: Macro, g: GdsCell | None, result: dict, prof: Profile, path: Path, size: int = 800) -> None:
    """GDS routing shapes, LEF pins / OBS / box, the GDS outline and every finding's place."""
    import klayout.db as db
    from ..plot import Canvas, Style
    cv = Canvas(m.name, [
        ("gds li1", Style("#a000a0", "#e8c8e8")),
        ("gds met1", Style("#0050ff", "#c8d8ff")),
        ("gds met2+", Style("#00a000", "#c8e8c8")),
        ("lef obs", Style("#606060", "#909090", 5)),
        ("lef pin", Style("#ff8000", "#ffb060", 3)),
        ("gds outline", Style("#000000", "#000000", 1, 2)),
        ("lef box", Style("#0090a0", "#0090a0", 1, 1)),
        ("finding", Style("#ff0000", "#ff0000", 1, 3)),
        ("label", Style("#000000", "#000000", 1)),
    ], T.DBU)
    bb = db.Box()
    if g is not None:
        for ln in prof.routing:
            key = "gds li1" if ln == "li1" else "gds met1" if ln == "met1" else "gds met2+"
            cv.add(key, g.shapes[ln])
            bb += g.shapes[ln].bbox()
        cv.add("gds outline", g.outline)
        bb += g.outline.bbox()
    for ln, rects in m.obs.items():
        r = _lef_region(rects, [])
        cv.add("lef obs", r)
    for pname, pin in sorted(m.pins.items()):
        for ln in pin.layers():
            if ln not in prof.routing:
                continue
            r = _lef_region(pin.rects.get(ln, []), pin.polygons.get(ln, []))
            cv.add("lef pin", r)
            if not r.is_empty():
                c = r.bbox().center()
                cv.add("label", db.Text(f"{pname} ({ln})", db.Trans(c.x, c.y)))
    if m.width is not None and m.height is not None:
        ox, oy = to_nm(m.origin[0]), to_nm(m.origin[1])
        lb = db.Box(-ox, -oy, -ox + to_nm(m.width), -oy + to_nm(m.height))
        cv.add("lef box", db.Region(lb) - db.Region(lb.enlarged(-10, -10)))
        bb += lb
    for f in result["findings"]:
        if "box" in f:
            x1, y1, x2, y2 = (to_nm(v) for v in f["box"])
            fb = db.Box(x1, y1, x2, y2)
            ring = db.Region(fb.enlarged(25, 25)) - db.Region(fb)
            cv.add("finding", ring)
            cv.add("label", db.Text(f"{f['check']}" + (f": {f['pin']}" if "pin" in f else ""),
                                    db.Trans(x1, y2 + 40)))
            bb += fb
    if bb.empty():
        bb = db.Box(0, 0, 1000, 1000)
    view = db.DBox(bb.left / 1000 - 0.3, bb.bottom / 1000 - 0.4, bb.right / 1000 + 0.3, bb.top / 1000 + 0.4)
    aspect = view.width() / view.height()
    pw = max(200, int(size * min(aspect, 3.0)))
    cv.save(path, view, pw, size)


# ------------------------------------------------------------------------------------ command
def kit_inputs(kit: str) -> dict:
    if kit != "sky130_fd_sc_hd":
        raise InputError(f"unknown kit library {kit} (known: sky130_fd_sc_hd)")
    files = {"lef": T.kit_path(*T.HD_LEF), "gds": T.kit_path(*T.HD_GDS), "spice": T.kit_path(*T.HD_SPICE),
             "verilog": T.kit_path(*T.HD_VERILOG), "liberty": T.kit_path(*T.HD_LIBERTY)}
    for p in files.values():
        if not p.is_file():
            raise NoKitError(f"{p} is missing (set PDK_ROOT)")
    return files


def add_arguments(p):
    p.add_argument("lef", nargs="*", help="the library's LEF file(s) (macros); default with --kit: the kit's")
    p.add_argument("--gds", help="the library's GDS (default with --kit: the kit's)")
    p.add_argument("--kit", help="check a kit library instead: sky130_fd_sc_hd (its LEF, GDS, SPICE, Verilog, Liberty)")
    p.add_argument("--cells-dir", default=None,
                   help="schematics: DIR/<cell>/<cell>.spice (orl12t default: cells; another library: the "
                        "pin-type check is not run without it, and checks the ports only with it)")
    p.add_argument("--cell", action="append", default=None, help="only this cell (repeatable)")
    p.add_argument("-o", "--outdir", default="build/reports/lefgds", help="report folder (lefgds.txt, lefgds.json, PNGs)")
    p.add_argument("--max-png", type=int, default=500, help="draw at most this many failing cells (default 500)")


def run(args) -> int:
    lefs = [Path(x) for x in args.lef]
    gds = Path(args.gds) if args.gds else None
    if args.kit:
        kf = kit_inputs(args.kit)
        lefs = lefs or [kf["lef"]]
        gds = gds or kf["gds"]
        prof = PROFILES[args.kit]
    if not lefs:
        raise InputError("no LEF given")
    if gds is None:
        raise InputError("no GDS given (--gds)")
    for p in lefs:
        if p.is_dir():
            raise InputError(f"{p}: is a directory, not a LEF file")
    lib = read_lef(*lefs)
    if not lib.macros:
        raise InputError(f"no MACRO in {', '.join(map(str, lefs))}")
    ly = load_gds(gds)
    if not args.kit:
        prof = library_profile(lib, ly)
    names = sorted(set(args.cell)) if args.cell else sorted(lib.macros)
    for c in names:
        if c not in lib.macros:
            raise InputError(f"unknown cell {c}")
    if args.kit:
        types = kit_types(kf["spice"], kf["verilog"], kf["liberty"], names)
    else:
        # orl12t: its schematics (default cells/); another library: only those given, else not run
        cells_dir = args.cells_dir or ("cells" if prof.name == T.LIBRARY else None)
        types = orl12t_types(Path(cells_dir), names, roles=prof.name == T.LIBRARY) if cells_dir else None
    types_source = (types.source if types is not None else
                    "NOT RUN: no schematics given (--cells-dir DIR; `overrowlint kit --netlists DIR`): the LEF "
                    "pins' USE / DIRECTION are not checked against a schematic")
    out = Path(args.outdir)
    try:
        out.mkdir(parents=True, exist_ok=True)
    except OSError as exc:
        raise InputError(f"{out}: cannot create the report folder: {exc.strerror}") from None
    if not out.is_dir() or not _writable(out):
        raise InputError(f"{out}: the report folder is not writable")

    def progress(i, n, name):
        if i == 1 or i % 50 == 0 or i == n:
            print(f"overrowlint lefgds: cell {i} of {n} ({name})", file=sys.stderr)

    results = check(lib, ly, prof, types, names, progress)
    gds_only = [] if args.cell else sorted(c.name for c in ly.top_cells() if c.name not in lib.macros)
    for old in out.glob("*.png"):
        old.unlink()
    failing = [n for n, r in results.items() if r["lefgds__findings"]]
    for n in failing[: max(args.max_png, 0)]:
        gc = ly.cell(n)
        png = out / f"{n}.png"
        draw_png(lib.macros[n], GdsCell(ly, gc, prof) if gc is not None else None, results[n], prof, png)
        results[n]["png"] = png.name
    summ = summary(results)
    doc = {"check": "lefgds", "library": prof.name, "lef": [str(p) for p in lefs], "gds": str(gds),
           "outline_layer": _ld(prof.outline), "outline_source": prof.outline_source,
           "types_run": types is not None,
           "layers": {n: {"drawing": [_ld(x) for x in d], "label": [_ld(x) for x in lab], "pin": [_ld(x) for x in p]}
                      for n, (d, lab, p) in prof.layers.items()},
           "routing_layers": list(prof.routing),
           "cuts": [[lo, _ld(c), hi] for lo, c, hi in prof.cuts],
           "device_layers": {n: _ld(ld) for n, ld in prof.device.items()},
           "contacts": [[lo, _ld(c), hi] for lo, c, hi in prof.contacts],
           "ties": [list(t) for t in prof.ties],
           "pwell": (f"not drawn: outside nwell (within {SUBSTRATE_MARGIN * T.DBU:g} um of the cell's shapes) "
                     "plus the pwell pin shapes"),
           "gds_cells_without_macro": gds_only,
           "rules": {"size": "LEF box (SIZE at -ORIGIN) == GDS outline, exact nm",
                     "pins": "LEF pin shapes - GDS net shapes (from the label, through cuts, licon to poly / s-d diff / "
                             "tap, taps into their well) == empty, exact nm; a pin without shape fails",
                     "labels": "every GDS label on a label/pin datatype names a LEF pin",
                     "obs": "GDS routing shapes - (LEF pins + OBS) == empty per layer, exact nm",
                     "types": "LEF pins == schematic ports; DIRECTION/USE as the schematic"},
           "types_source": types_source,
           "metrics": summ, "cells": results}
    (out / "lefgds.json").write_text(json.dumps(doc, indent=1, sort_keys=True) + "\n")
    head = (f"# lefgds: LEF {', '.join(map(str, lefs))} against GDS {gds} ({prof.name}; outline {_ld(prof.outline)}: "
            f"{prof.outline_source})\n"
            + (f"# pin types from {types_source}\n" if types is not None else f"# types: {types_source}\n"))
    if gds_only:
        head += f"# GDS top cells without a LEF MACRO (not checked): {' '.join(gds_only)}\n"
    (out / "lefgds.txt").write_text(head + table(results) + "".join(f"{k} {v}\n" for k, v in summ.items()))
    print(f"overrowlint lefgds: {summ['lefgds__cells']} cells, {summ['lefgds__cells_failing']} failing, "
          f"{summ['lefgds__findings']} findings ("
          + ", ".join(f"{c} {'not run' if summ[f'lefgds__{c}__findings'] is None else summ[f'lefgds__{c}__findings']}"
                      for c in CHECKS)
          + f"); report {out / 'lefgds.json'}")
    return 1 if summ["lefgds__findings"] else 0


def _writable(d: Path) -> bool:
    import os
    return os.access(d, os.W_OK | os.X_OK)
