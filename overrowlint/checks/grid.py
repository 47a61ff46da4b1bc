"""`overrowlint grid`: the placement grid and the template's pin rule, checked on a standard-cell LEF.

Per macro (all exact, in integer nm = template.DBU):
  grid__site_width    SIZE width is a whole number (>= 1) of the width of its SITE.
  grid__row_height    SIZE height equals the height of its SITE (a double-height site: twice the row).
  grid__site_name     the macro declares a SITE of the library's rows: the checked site (--site) or a
                      site of the same width whose height is a whole multiple of it (unithddbl beside
                      unithd), defined in the LEF inputs.
  grid__pin_on_grid   every signal pin (USE SIGNAL / CLOCK / unset; not POWER / GROUND) lying inside
                      the cell sits on the library's own track grid: it holds a track crossing (below).
  grid__pin_outside   every signal pin lies inside the cell boundary (0,0)-(width,height) (after the
                      ORIGIN); power and ground pins are rails centred on the cell edges and are not
                      checked. A pin reaching outside gets this finding alone (its grid check waits).
A macro gets at most one finding per cause: a height that fits no site of the rows is a row_height
finding, not also a site_name one; a legal double-height cell (SITE unithddbl, 5.44 high) none.

The pin rule (our template's, issue 2): a track crossing (x, y) with
  the pin layer's own tracks in its direction (a VERTICAL layer: x = offset + k*pitch), crossed by the
  tracks of the adjacent routing layer of the other direction reached through the smaller cut (ties: the
  layer above) -- sky130: li1 x met1 (mcon), met1 x met2 (via), met2 x met1 (via);
  0 <= x <= cell width and 0 <= y <= cell height,
such that the square of side max(pin layer WIDTH, that cut's size) centred on (x, y) lies inside the
union of the pin's shapes on that layer (sky130: li1 0.17, met1 0.15, met2 0.15).
This is a rule of the library's abstract, not a routability verdict: a pin off the grid breaks the
template's rule, it is not a claim that a router cannot reach it (OpenROAD reaches the kit's off-grid li1
pins through mcon on met1 tracks). Routability is `overrowlint access`'s business (issue 8).

Inputs (each named in the report header):
  LEF files: the library (and, positional or --tech, its tech LEF, read first).
  sites: from the LEF inputs (name, width, height, symmetry, class, file).
  track grid: orl12t without a tech LEF: overrowlint.template (TRACK_LAYERS, TRACK_CUTS, equal to the
    kit's tech LEF); otherwise the tech LEF's routing layers (DIRECTION, PITCH, OFFSET, WIDTH) and cut
    layers (WIDTH, or the smallest cut of its VIAs); --tracks make_tracks.tcl replaces the offset and
    pitch of each layer it names (tracks relative to the cell origin: the core origin on the track grid).
  Another library with neither a tech LEF nor orl12t's template: exit 2 naming what is missing.

Output (-o DIR): DIR/grid.txt (header naming the inputs, one row per cell, one column per sub-check,
the findings), DIR/grid.json (header, metrics grid__findings / grid__<sub>__findings, per-cell rows),
DIR/<cell>.png for each failing cell (frame = the cell and every pin shape: tracks, pins, the nearest
crossing missed, a pin outside the cell). Exit 0 clean, 1 on any finding, 2 on bad input (missing or
truncated LEF, a directory given as a file, unknown cell or site, a report folder that cannot be written).
"""
from __future__ import annotations

import json
import os
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

from .. import template as T
from .. import unmet
from ..errors import InputError, NoKitError
from ..lefread import Library, Macro, Site, read_lef, to_nm

CHECKS = ("site_width", "row_height", "site_name", "pin_on_grid", "pin_outside")
POWER_USES = {"POWER", "GROUND"}
DIRECTIONS = ("VERTICAL", "HORIZONTAL")
RULE = ("placement: width a whole number of its SITE's width, height its SITE's height, SITE one of the "
        "library's rows; pins (the template's rule): every signal pin inside the cell and holding a track "
        "crossing of the library's own grid (its layer's tracks x the adjacent layer of the other direction "
        "through the smaller cut) with a square of max(layer WIDTH, cut size) on the pin")
ROUTABILITY = ("not checked here: routability is `overrowlint access`'s business (issue 8); a pin off the "
               "grid breaks the template's rule and is not a claim that a router cannot reach it")


# ------------------------------------------------------------------------------------------- grid
@dataclass(frozen=True)
class Tracks:
    """The tracks of one routing layer in its preferred direction (nm): VERTICAL -> x = offset + k*pitch."""
    layer: str
    direction: str
    offset: int | None
    pitch: int | None
    width: int | None          # minimum wire width (LEF WIDTH)
    source: str

    def require(self) -> tuple[int, int]:
        if self.direction not in DIRECTIONS:
            raise InputError(f"{self.source}: routing layer {self.layer} states no DIRECTION (HORIZONTAL/VERTICAL)")
        if self.pitch is None or self.pitch <= 0:
            raise InputError(f"{self.source}: routing layer {self.layer} states no positive PITCH; give its "
                             f"make_tracks.tcl (--tracks)")
        if self.offset is None:
            raise InputError(f"{self.source}: routing layer {self.layer} states no OFFSET; give its "
                             f"make_tracks.tcl (--tracks)")
        return self.offset, self.pitch


@dataclass(frozen=True)
class Cut:
    name: str
    below: str
    above: str
    size: int | None           # nm (LEF WIDTH, or the smallest cut of the tech LEF's VIAs)
    source: str


@dataclass(frozen=True)
class Access:
    """Where a pin on `layer` is taken: crossings of `x` (vertical) and `y` (horizontal) tracks, a square
    of side `footprint` (nm), the larger of the layer's WIDTH and the size of `cut` to `partner`."""
    layer: str
    partner: str
    cut: str
    footprint: int
    x: tuple[int, int]
    y: tuple[int, int]


@dataclass(frozen=True)
class TrackGrid:
    layers: tuple[Tracks, ...]             # routing layers, bottom first
    cuts: tuple[Cut, ...]
    source: str
    notes: tuple[str, ...] = field(default=())

    def get(self, name: str) -> Tracks | None:
        return next((t for t in self.layers if t.layer == name), None)

    def names(self) -> list[str]:
        return [t.layer for t in self.layers]

    def access(self, name: str) -> Access:
        """The access rule of pin layer `name` (module doc); InputError when the inputs do not state it."""
        idx = self.names().index(name)
        own = self.layers[idx]
        own.require()
        cands, missing = [], []
        for j, above in ((idx + 1, 0), (idx - 1, 1)):
            if not 0 <= j < len(self.layers):
                continue
            other = self.layers[j]
            if other.direction == own.direction or other.direction not in DIRECTIONS:
                continue
            lo, hi = (own.layer, other.layer) if j > idx else (other.layer, own.layer)
            cut = next((c for c in self.cuts if c.below == lo and c.above == hi), None)
            if cut is None or cut.size is None:
                missing.append(f"the cut between {lo} and {hi}" + (f" ({cut.name}: no WIDTH and no VIA using it)" if cut else ""))
                continue
            cands.append((cut.size, above, other, cut))
        if not cands:
            why = "; ".join(missing) if missing else f"no routing layer of the other direction next to {name}"
            raise InputError(f"{self.source}: cannot place access points on {name} pins: {why}")
        size, _above, other, cut = min(cands, key=lambda c: (c[0], c[1]))
        other.require()
        foot = max(own.width or 0, size)
        v, h = (own, other) if own.direction == "VERTICAL" else (other, own)
        return Access(name, other.layer, cut.name, foot, (v.offset, v.pitch), (h.offset, h.pitch))

    def describe(self) -> dict:
        acc = {}
        for t in self.layers:
            try:
                a = self.access(t.layer)
                acc[t.layer] = {"crossing": a.partner, "cut": a.cut, "footprint": a.footprint / 1000}
            except InputError as exc:
                acc[t.layer] = {"unavailable": str(exc)}
        return {"source": self.source, "notes": list(self.notes),
                "layers": [{"layer": t.layer, "direction": t.direction,
                            "offset": None if t.offset is None else t.offset / 1000,
                            "pitch": None if t.pitch is None else t.pitch / 1000,
                            "width": None if t.width is None else t.width / 1000, "source": t.source}
                           for t in self.layers],
                "cuts": [{"cut": c.name, "below": c.below, "above": c.above,
                          "size": None if c.size is None else c.size / 1000, "source": c.source} for c in self.cuts],
                "access": acc}

    @classmethod
    def from_template(cls) -> "TrackGrid":
        src = "template: overrowlint/template.py TRACK_LAYERS, TRACK_CUTS"
        layers = tuple(Tracks(n, d, to_nm(off), to_nm(p), to_nm(w), src) for n, (d, off, p, w) in T.TRACK_LAYERS.items())
        cuts = tuple(Cut(n, lo, hi, to_nm(s), src) for n, (lo, hi, s) in T.TRACK_CUTS.items())
        return cls(layers, cuts, src)

    @classmethod
    def from_tech(cls, lib: Library) -> "TrackGrid":
        """Routing layers (TYPE ROUTING) and the cut layers between them, in the order the LEF lists them."""
        order = list(lib.layers.values())
        layers, cuts, files = [], [], []
        last_routing, pending = None, []
        for ly in order:
            if ly.source not in files:
                files.append(ly.source)
            if ly.type == "ROUTING":
                d = ly.direction
                k = 0 if d == "VERTICAL" else 1
                layers.append(Tracks(ly.name, d, None if ly.offset is None else to_nm(ly.offset[k]),
                                     None if ly.pitch is None else to_nm(ly.pitch[k]),
                                     None if ly.width is None else to_nm(ly.width), f"tech LEF {ly.source}"))
                if last_routing is not None and pending:
                    c = pending[0]
                    cuts.append(Cut(c.name, last_routing, ly.name, _cut_size(lib, c), f"tech LEF {c.source}"))
                last_routing, pending = ly.name, []
            elif ly.type == "CUT" and last_routing is not None:
                pending.append(ly)
        if not layers:
            raise InputError(f"{', '.join(lib.files)}: no routing LAYER")
        return cls(tuple(layers), tuple(cuts), "tech LEF " + ", ".join(files))

    def with_make_tracks(self, path: str | Path) -> "TrackGrid":
        """The same layers with the offset and pitch of each layer make_tracks.tcl names (its preferred
        direction: -x_* for a VERTICAL layer, -y_* for a HORIZONTAL one)."""
        path = Path(path)
        if path.is_dir():
            raise InputError(f"{path}: is a directory, not a make_tracks.tcl")
        if not path.is_file():
            raise InputError(f"{path}: no such tracks file")
        try:
            text = path.read_text(encoding="utf-8")
        except (UnicodeDecodeError, OSError):
            raise InputError(f"{path}: cannot read it as a text file") from None
        found = {}
        for n, line in enumerate(text.splitlines(), 1):
            line = line.split("#", 1)[0].strip()
            if not line.startswith("make_tracks"):
                continue
            words = line.split()
            if len(words) < 2 or len(words) % 2:
                raise InputError(f"{path}:{n}: malformed make_tracks line")
            opts = {}
            for k in range(2, len(words), 2):
                try:
                    opts[words[k]] = to_nm(float(words[k + 1]))
                except ValueError:
                    raise InputError(f"{path}:{n}: '{words[k + 1]}' is not a number") from None
            for need in ("-x_offset", "-x_pitch", "-y_offset", "-y_pitch"):
                if need not in opts:
                    raise InputError(f"{path}:{n}: make_tracks {words[1]} without {need}")
            if opts["-x_pitch"] <= 0 or opts["-y_pitch"] <= 0:
                raise InputError(f"{path}:{n}: non-positive pitch")
            found[words[1]] = (n, opts)
        if not found:
            raise InputError(f"{path}: no make_tracks line")
        if not set(found) & set(self.names()):
            raise InputError(f"{path}: names none of the routing layers {', '.join(self.names())}")
        layers = []
        for t in self.layers:
            if t.layer in found:
                n, o = found[t.layer]
                ax = "x" if t.direction == "VERTICAL" else "y"
                t = replace(t, offset=o[f"-{ax}_offset"], pitch=o[f"-{ax}_pitch"], source=f"{path}:{n}")
            layers.append(t)
        notes = list(self.notes)
        unknown = sorted(set(found) - set(self.names()))
        if unknown:
            notes.append(f"{path} names layers the grid does not route: {', '.join(unknown)} (ignored)")
        return TrackGrid(tuple(layers), self.cuts, f"{path} over {self.source}", tuple(notes))

    @classmethod
    def from_make_tracks(cls, path: str | Path, base: "TrackGrid | None" = None) -> "TrackGrid":
        return (base or cls.from_template()).with_make_tracks(path)


def _cut_size(lib: Library, layer) -> int | None:
    if layer.width is not None:
        return to_nm(layer.width)
    sizes = [max(r.nm()[2] - r.nm()[0], r.nm()[3] - r.nm()[1])
             for v in lib.vias.values() for r in v.rects.get(layer.name, [])]
    return min(sizes) if sizes else None


def is_template_library(lib: "Library | list[str]") -> bool:
    """orl12t: every macro (of a Library, or every cell of a list of names) carries the library's name
    prefix (template.cell_name)."""
    names = lib.macros if isinstance(lib, Library) else lib
    return bool(names) and all(n.startswith(f"{T.LIBRARY}__") for n in names)


def resolve_grid(lib: Library, tracks_file: str | Path | None = None) -> TrackGrid:
    """The track grid of the library (module doc, 'Inputs'): tech LEF layers, or orl12t's template;
    make_tracks.tcl over either. Never our template for another library."""
    if any(ly.type == "ROUTING" for ly in lib.layers.values()):
        g = TrackGrid.from_tech(lib)
    elif is_template_library(lib):
        g = TrackGrid.from_template()
    else:
        what = ("--tracks gives track offsets and pitches only; the layer directions, widths and cut sizes "
                "come from the tech LEF: give it with --tech") if tracks_file else \
               "give its tech LEF with --tech (and its make_tracks.tcl with --tracks)"
        raise InputError(f"{', '.join(lib.files)}: not the {T.LIBRARY} library and no routing LAYER given: {what}")
    return g.with_make_tracks(tracks_file) if tracks_file else g


# ------------------------------------------------------------------------------------------- sites
def resolve_sites(lib: Library, site: str | None = None) -> tuple[Site, list[Site]]:
    """The checked site (site; orl12t: template.SITE; another library: the CORE site most macros declare)
    and the library's rows: it and every site of the LEF inputs of its class and width whose height
    is a whole multiple of its height (double-height rows)."""
    if site is None:
        if is_template_library(lib):
            site = T.SITE
        else:
            counts = {}
            for m in lib.macros.values():
                if m.site in lib.sites:
                    counts[m.site] = counts.get(m.site, 0) + 1
            if not counts:
                raise InputError(f"no macro of {', '.join(lib.files)} declares a SITE defined there: give --site")
            site = max(sorted(counts), key=lambda s: counts[s])
    if site not in lib.sites:
        raise InputError(f"site {site} is not defined in {', '.join(lib.files) or 'the LEF'}")
    s = lib.sites[site]
    sw, sh = to_nm(s.width), to_nm(s.height)
    rows = [s]
    for o in lib.sites.values():
        if o.name == s.name or o.cls != s.cls or to_nm(o.width) != sw:
            continue
        oh = to_nm(o.height)
        if oh > sh and oh % sh == 0:
            rows.append(o)
    rows.sort(key=lambda x: (to_nm(x.height), x.name))
    return s, rows


def site_info(s: Site, base: Site) -> dict:
    return {"name": s.name, "width": s.width, "height": s.height, "class": s.cls, "symmetry": list(s.symmetry),
            "rows": to_nm(s.height) // to_nm(base.height), "source": s.source}


# ------------------------------------------------------------------------------------------- geometry
def _tracks(off: int, pitch: int, lo: int, hi: int) -> list[int]:
    k = -((off - lo) // pitch)   # smallest k with off + k*pitch >= lo
    out = []
    v = off + k * pitch
    while v <= hi:
        if v >= lo:
            out.append(v)
        v += pitch
    return out


def _pin_region(pin, layer: str, origin: tuple[int, int]):
    import klayout.db as db
    reg = db.Region()
    ox, oy = origin
    for r in pin.rects.get(layer, []):
        x1, y1, x2, y2 = r.nm()
        reg.insert(db.Box(x1 + ox, y1 + oy, x2 + ox, y2 + oy))
    for pts in pin.polygons.get(layer, []):
        reg.insert(db.Polygon([db.Point(to_nm(x) + ox, to_nm(y) + oy) for x, y in pts]))
    return reg.merged()


def _pin_all(pin, origin):
    import klayout.db as db
    reg = db.Region()
    for ln in pin.layers():
        reg += _pin_region(pin, ln, origin)
    return reg.merged()


def access_points(pin, acc: Access, w: int, h: int, origin=(0, 0)) -> tuple[list, tuple | None]:
    """All track crossings of `pin` on acc.layer holding the footprint square (nm), and the crossing
    nearest the pin when there is none."""
    import klayout.db as db
    reg = _pin_region(pin, acc.layer, origin)
    if reg.is_empty():
        return [], None
    side = acc.footprint
    half = side // 2
    xs = _tracks(*acc.x, 0, w)
    ys = _tracks(*acc.y, 0, h)
    bb = reg.bbox()
    pts = []
    for x in xs:
        if x < bb.left or x > bb.right:
            continue
        for y in ys:
            if y < bb.bottom or y > bb.top:
                continue
            sq = db.Region(db.Box(x - half, y - half, x - half + side, y - half + side))
            if (sq - reg).is_empty():
                pts.append((x, y))
    nearest = None
    if not pts and xs and ys:
        best = None
        for x in xs:
            for y in ys:
                d = None   # distance from the crossing to the pin shapes (0 when inside but too narrow)
                for poly in reg.each():
                    b = poly.bbox()
                    dx = max(b.left - x, 0, x - b.right)
                    dy = max(b.bottom - y, 0, y - b.top)
                    dd = dx * dx + dy * dy
                    d = dd if d is None else min(d, dd)
                key = (d, x, y)
                if best is None or key < best:
                    best = key
        nearest = (best[1], best[2])
    return pts, nearest


# ------------------------------------------------------------------------------------------- check
def check_macro(m: Macro, site: Site, rows: list[Site], grid: TrackGrid, access: dict,
                defined: dict[str, Site] | None = None) -> dict:
    """Per-cell result; `access` caches TrackGrid.access per layer (InputError when a pin needs a layer
    whose rule the inputs do not state); `defined`: every site of the LEF inputs (for the message)."""
    import klayout.db as db
    findings = []
    byname = {s.name: s for s in rows}
    declared = byname.get(m.site)
    res = {"cell": m.name, "site": m.site, "width": m.width, "height": m.height, "sites": None,
           "signal_pins": 0, "pins_on_grid": 0, "pins_outside": 0, "pins": {}, "findings": findings}
    heights = ", ".join(f"{s.name} {s.height:.3f}" for s in rows)
    if not m.site:
        findings.append({"check": "site_name", "message": f"declares no SITE (the rows: {heights})"})
    elif declared is None:
        o = (defined or {}).get(m.site)
        what = (f"site {o.name} ({o.width:.3f} x {o.height:.3f}) is not one of the library's rows" if o
                else f"SITE '{m.site}' is not defined in the LEF inputs")
        findings.append({"check": "site_name", "message": f"{what} (the rows: {heights})"})
    ref = declared or site
    if m.width is None or m.height is None:
        findings.append({"check": "site_width", "message": "macro has no SIZE (its pins are not checked: no boundary)"})
        w = h = 0
    else:
        w, h = to_nm(m.width), to_nm(m.height)
        rw = to_nm(ref.width)
        if w <= 0 or w % rw:
            findings.append({"check": "site_width",
                             "message": f"width {m.width:.3f} is not a whole number of {ref.width:.3f} ({ref.name}) sites"})
        else:
            res["sites"] = w // rw
        fits = [s for s in rows if to_nm(s.height) == h]
        if declared is not None and h != to_nm(declared.height):
            msg = f"height {m.height:.3f} is not the height of its SITE {declared.name} ({declared.height:.3f})"
            if fits:
                msg += f"; it is that of site {fits[0].name}: declare SITE {fits[0].name}"
            findings.append({"check": "row_height", "message": msg})
        elif declared is None and not fits:
            findings.append({"check": "row_height", "message": f"height {m.height:.3f} is the height of no row ({heights})"})
    origin = (to_nm(m.origin[0]), to_nm(m.origin[1]))
    cell = db.Region(db.Box(0, 0, w, h))
    routing = grid.names()
    for pname in sorted(m.pins):
        pin = m.pins[pname]
        if pin.use in POWER_USES:
            continue
        res["signal_pins"] += 1
        entry = {"layers": pin.layers(), "on_grid": None, "points": 0, "first": None, "outside": False}
        res["pins"][pname] = entry
        if m.width is None or m.height is None:
            continue
        allreg = _pin_all(pin, origin)
        if not (allreg - cell).is_empty():
            bb = allreg.bbox()
            entry["outside"] = True
            res["pins_outside"] += 1
            findings.append({"check": "pin_outside", "pin": pname,
                             "bbox": [bb.left / 1000, bb.bottom / 1000, bb.right / 1000, bb.top / 1000],
                             "message": f"pin {pname} reaches outside the cell boundary (0, 0)-({w / 1000:.3f}, {h / 1000:.3f}): "
                                        f"its shapes span ({bb.left / 1000:.3f}, {bb.bottom / 1000:.3f})-"
                                        f"({bb.right / 1000:.3f}, {bb.top / 1000:.3f}) (its grid check waits for it to be inside)"})
            continue
        layers = [ln for ln in pin.layers() if ln in routing]
        nearest = None
        for ln in layers:
            if ln not in access:
                access[ln] = grid.access(ln)
            acc = access[ln]
            pts, near = access_points(pin, acc, w, h, origin)
            entry["points"] += len(pts)
            if pts and entry["first"] is None:
                entry["first"] = [ln, pts[0][0] / 1000, pts[0][1] / 1000]
            if near is not None and nearest is None:
                nearest = (acc, near)
        entry["on_grid"] = entry["points"] > 0
        if entry["on_grid"]:
            res["pins_on_grid"] += 1
            continue
        f = {"check": "pin_on_grid", "pin": pname}
        if not layers:
            f["message"] = f"pin {pname} has no shape on a routing layer of the grid ({', '.join(routing)})"
        else:
            f["message"] = f"pin {pname} is off the grid: no track crossing holds its square on the pin"
            if nearest:
                acc, (x, y) = nearest
                f["nearest"] = {"layer": acc.layer, "x": x / 1000, "y": y / 1000, "footprint": acc.footprint / 1000}
                f["message"] += (f" (nearest crossing {acc.layer} x {acc.partner} ({x / 1000:.3f}, {y / 1000:.3f}) "
                                 f"lacks a {acc.footprint / 1000:.3f} square)")
        findings.append(f)
    for c in CHECKS:
        res[f"grid__{c}__findings"] = sum(1 for f in findings if f["check"] == c)
    res["grid__findings"] = len(findings)
    return res


def check(library: Library, site: str | None = None, tracks: TrackGrid | None = None,
          cells: list[str] | None = None, progress=None) -> dict[str, dict]:
    """Pure check: per-cell results (module doc) for the macros of `library`. site None: the library's
    (resolve_sites); tracks None: the library's grid (resolve_grid without make_tracks.tcl)."""
    grid = tracks or resolve_grid(library)
    s, rows = resolve_sites(library, site)
    names = sorted(library.macros)
    if cells:
        for c in cells:
            if c not in library.macros:
                raise InputError(f"unknown cell {c}")
        names = sorted(set(cells))
    out, access = {}, {}
    for i, n in enumerate(names, 1):
        if progress:
            progress(i, len(names), n)
        out[n] = check_macro(library.macros[n], s, rows, grid, access, library.sites)
    return out


def summary(results: dict[str, dict]) -> dict:
    m = {"grid__cells": len(results),
         "grid__cells_failing": sum(1 for r in results.values() if r["grid__findings"]),
         "grid__findings": sum(r["grid__findings"] for r in results.values())}
    for c in CHECKS:
        m[f"grid__{c}__findings"] = sum(r[f"grid__{c}__findings"] for r in results.values())
    m.update(unmet.counts("grid", m["grid__findings"]))     # the verdict every check states (none owed here)
    return m


# ------------------------------------------------------------------------------------------- report
def header(lib: Library, lefs: list, tech: list, tracks_file, site: Site, rows: list[Site], grid: TrackGrid) -> dict:
    """What the report was made from: the LEF files, the sites, the track grid and the rule."""
    return {"check": "grid",
            "inputs": {"lef": [str(p) for p in lefs], "tech": [str(p) for p in tech],
                       "tracks_file": None if tracks_file is None else str(tracks_file), "files_read": list(lib.files)},
            "site": site.name, "site_size": [site.width, site.height],
            "sites": [site_info(s, site) for s in rows],
            "grid": grid.describe(), "tracks": grid.source,
            "footprint": {k: v["footprint"] for k, v in grid.describe()["access"].items() if "footprint" in v},
            "rule": RULE, "routability": ROUTABILITY}


def header_text(h: dict) -> str:
    g = h["grid"]
    lines = ["# overrowlint grid: the placement grid and the template's pin rule",
             f"# LEF: {', '.join(h['inputs']['files_read'])}",
             "# sites (rows of the library): " + "; ".join(
                 f"{s['name']} {s['width']:.3f} x {s['height']:.3f} ({s['rows']} row{'s' if s['rows'] > 1 else ''}), "
                 f"CLASS {s['class'] or '-'}, SYMMETRY {' '.join(s['symmetry']) or '-'}, from {s['source']}"
                 + (" [checked site]" if s["name"] == h["site"] else "") for s in h["sites"]),
             f"# track grid: {g['source']}"]
    for t in g["layers"]:
        ax = "x" if t["direction"] == "VERTICAL" else "y"
        off = "?" if t["offset"] is None else f"{t['offset']:.3f}"
        pit = "?" if t["pitch"] is None else f"{t['pitch']:.3f}"
        wid = "?" if t["width"] is None else f"{t['width']:.3f}"
        lines.append(f"#   {t['layer']} {t['direction'] or '?'} {ax} = {off} + k*{pit}, width {wid} ({t['source']})")
    for c in g["cuts"]:
        size = "?" if c["size"] is None else f"{c['size']:.3f}"
        lines.append(f"#   cut {c['cut']} {c['below']}/{c['above']} {size} ({c['source']})")
    for n in g["notes"]:
        lines.append(f"#   note: {n}")
    lines.append("# access: " + "; ".join(
        f"{k} x {v['crossing']} through {v['cut']}, square {v['footprint']:.3f}" if "footprint" in v
        else f"{k}: unavailable" for k, v in g["access"].items()))
    lines.append(f"# rule: {h['rule']}")
    lines.append(f"# routability: {h['routability']}")
    return "\n".join(lines) + "\n"


def table(results: dict[str, dict]) -> str:
    hdr = ("cell", "site", "width", "sites", "height", "sig_pins") + CHECKS + ("findings",)
    rows = [hdr]
    for n, r in results.items():
        rows.append((n, r["site"] or "-", "-" if r["width"] is None else f"{r['width']:.3f}",
                     "-" if r["sites"] is None else str(r["sites"]),
                     "-" if r["height"] is None else f"{r['height']:.3f}", str(r["signal_pins"]),
                     *(str(r[f"grid__{c}__findings"]) for c in CHECKS), str(r["grid__findings"])))
    wid = [max(len(row[k]) for row in rows) for k in range(len(hdr))]
    lines = ["  ".join(v.ljust(wid[k]) if k < 2 else v.rjust(wid[k]) for k, v in enumerate(row)).rstrip() for row in rows]
    for n, r in results.items():
        for f in r["findings"]:
            lines.append(f"FINDING {n}: {f['check']}: {f['message']}")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------------------- picture
_PIN_COLOURS = (("#a000a0", "#d080d0"), ("#0050ff", "#80a8ff"), ("#00a000", "#80d080"),
                ("#b06000", "#e0b080"), ("#006080", "#80c0d0"), ("#808000", "#d0d080"))


def draw_png(m: Macro, result: dict, grid: TrackGrid, path: Path, size: int = 800) -> list[float]:
    """Pin shapes (by layer), obstructions, the tracks of the pins' layers, the cell outline, each missed
    crossing and each pin outside the cell; the frame holds the cell and every pin shape. Returns the
    frame (um)."""
    import klayout.db as db
    from ..plot import Canvas, Style
    w, h = to_nm(m.width or 0), to_nm(m.height or 0)
    ox, oy = to_nm(m.origin[0]), to_nm(m.origin[1])
    routing = grid.names()
    pin_layers = sorted({ln for p in m.pins.values() for ln in p.layers()},
                        key=lambda ln: (routing.index(ln) if ln in routing else -1, ln))
    styles = [("obs", Style("#808080", "#c0c0c0", 2))]
    for ln in pin_layers:
        fr, fi = _PIN_COLOURS[routing.index(ln) % len(_PIN_COLOURS)] if ln in routing else ("#606060", "#b0b0b0")
        styles.append((f"{ln} pin", Style(fr, fi)))
    styles += [("vertical track", Style("#ff8000", "#ff8000")), ("horizontal track", Style("#00b0b0", "#00b0b0")),
               ("outline", Style("#000000", "#000000", 1, 2)), ("missing crossing", Style("#ff0000", "#ff0000", 5, 3)),
               ("outside", Style("#ff0000", "#ff0000", 1, 3)), ("label", Style("#000000", "#000000", 1))]
    cv = Canvas(m.name, styles, T.DBU)
    frame = db.Box(0, 0, w, h)
    cv.add("outline", frame)
    for ln, rects in m.obs.items():
        for r in rects:
            x1, y1, x2, y2 = r.nm()
            b = db.Box(x1 + ox, y1 + oy, x2 + ox, y2 + oy)
            cv.add("obs", b)
            frame += b
    used = set()
    for pname, pin in sorted(m.pins.items()):
        for ln in pin.layers():
            reg = _pin_region(pin, ln, (ox, oy))
            if reg.is_empty():
                continue
            cv.add(f"{ln} pin", reg)
            frame += reg.bbox()
            if pin.use not in POWER_USES:
                c = reg.bbox().center()
                cv.add("label", db.Text(f"{pname} ({ln})", db.Trans(c.x, c.y)))
                if ln in routing:
                    used.add(ln)
    frame = frame.enlarged(300, 300)
    xs, ys = set(), set()
    for ln in used:
        try:
            acc = grid.access(ln)
        except InputError:
            continue
        xs.update(_tracks(*acc.x, frame.left, frame.right))
        ys.update(_tracks(*acc.y, frame.bottom, frame.top))
    for x in sorted(xs):
        cv.add("vertical track", db.Box(x - 5, frame.bottom, x + 5, frame.top))
    for y in sorted(ys):
        cv.add("horizontal track", db.Box(frame.left, y - 5, frame.right, y + 5))
    for f in result["findings"]:
        if "nearest" in f:
            n = f["nearest"]
            x, y, s = to_nm(n["x"]), to_nm(n["y"]), to_nm(n["footprint"])
            cv.add("missing crossing", db.Box(x - s // 2, y - s // 2, x - s // 2 + s, y - s // 2 + s))
            cv.add("label", db.Text(f"off grid: {f['pin']}", db.Trans(x + s, y - s)))
        if f["check"] == "pin_outside":
            x1, y1, x2, y2 = (to_nm(v) for v in f["bbox"])
            cv.add("outside", db.Box(x1, y1, x2, y2))
            cv.add("label", db.Text(f"outside the cell: {f['pin']}", db.Trans(x1, y2 + 60)))
    fw, fh = frame.width() / 1000, frame.height() / 1000
    pw = max(200, int(size * min(fw / max(fh, 1e-3), 3.0)))
    um = [frame.left / 1000, frame.bottom / 1000, frame.right / 1000, frame.top / 1000]
    cv.save(path, db.DBox(*um), pw, size)
    return um


# ------------------------------------------------------------------------------------------- command
def kit_inputs(kit: str) -> tuple[list[Path], Path, str, Path]:
    """LEF, tech LEF, site and make_tracks.tcl of a kit library (sky130_fd_sc_hd)."""
    if kit != "sky130_fd_sc_hd":
        raise InputError(f"unknown kit library {kit} (known: sky130_fd_sc_hd)")
    flow = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    tracks = flow / "platforms" / "sky130hd" / "make_tracks.tcl"
    lef, tlef = T.kit_path(*T.HD_LEF), T.kit_path(*T.HD_TLEF)
    for p in (tlef, lef, tracks):
        if not p.is_file():
            raise NoKitError(f"{p} is missing (set PDK_ROOT / FLOW_HOME)")
    return [lef], tlef, T.HD_SITE, tracks


def add_arguments(p):
    p.add_argument("lef", nargs="*", help="LEF files of the library (a tech LEF may come first); default with --kit: the kit's")
    p.add_argument("--tech", action="append", default=None,
                   help="tech LEF (read first): sites, routing layers, cut sizes (repeatable)")
    p.add_argument("--kit", help="check a kit library: sky130_fd_sc_hd (its LEF, techlef/sky130_fd_sc_hd__nom.tlef, "
                                 "site unithd, the platform's make_tracks.tcl)")
    p.add_argument("--site", default=None, help=f"the checked site (default {T.SITE} for {T.LIBRARY}, the kit's, "
                                                "or the site most macros declare)")
    p.add_argument("--tracks", default=None, help="make_tracks.tcl: track offsets and pitches over the tech LEF's / template's")
    p.add_argument("--cell", action="append", default=None, help="only this cell (repeatable)")
    p.add_argument("-o", "--outdir", default="build/lefgrid/grid", help="report folder (grid.txt, grid.json, PNGs)")
    p.add_argument("--max-png", type=int, default=50, help="draw at most this many failing cells (default 50)")


def report_dir(path: Path) -> Path:
    """Create the report folder, or a one-line InputError saying why it cannot be written."""
    try:
        path.mkdir(parents=True, exist_ok=True)
    except (FileExistsError, NotADirectoryError):
        raise InputError(f"-o {path}: cannot create the report folder: a file is in the way") from None
    except OSError as exc:
        raise InputError(f"-o {path}: cannot create the report folder: {exc.strerror or exc}") from None
    if not path.is_dir():
        raise InputError(f"-o {path}: is not a directory")
    if not os.access(path, os.W_OK | os.X_OK):
        raise InputError(f"-o {path}: the report folder is not writable")
    return path


def lef_inputs(args) -> tuple[list[Path], list[Path], str | None, Path | None]:
    """(library LEFs, tech LEFs, site, make_tracks.tcl) of a command's --lef/--tech/--site/--tracks, the
    kit's (--kit) filling what is not given; InputError when no LEF is given."""
    lefs = [Path(x) for x in (args.lef or [])]
    tech = [Path(x) for x in (args.tech or [])]
    site, tracks_file = args.site, args.tracks
    if args.kit:
        klefs, ktech, ksite, ktracks = kit_inputs(args.kit)
        lefs = lefs or klefs
        tech = tech or [ktech]
        site = site or ksite
        tracks_file = tracks_file or ktracks
    if not lefs:
        raise InputError("no LEF given")
    return lefs, tech, site, tracks_file


def run(args) -> int:
    lefs, tech, site, tracks_file = lef_inputs(args)
    out = report_dir(Path(args.outdir))
    lib = read_lef(*tech, *lefs)
    if not lib.macros:
        raise InputError(f"no MACRO in {', '.join(map(str, lefs))}")
    grid = resolve_grid(lib, tracks_file)
    s, rows = resolve_sites(lib, site)

    def progress(i, n, name):
        if n > 20 and (i == 1 or i % 50 == 0 or i == n):
            print(f"overrowlint grid: cell {i} of {n}", file=sys.stderr)

    results = check(lib, s.name, grid, args.cell, progress)
    summ = summary(results)
    head = header(lib, lefs, tech, tracks_file, s, rows, grid)
    try:
        for old in out.glob("*.png"):
            old.unlink()
        failing = [n for n, r in results.items() if r["grid__findings"]]
        for n in failing[: max(args.max_png, 0)]:
            png = out / f"{n}.png"
            results[n]["png_frame"] = draw_png(lib.macros[n], results[n], grid, png)
            results[n]["png"] = png.name
        doc = {**head, "metrics": summ, "cells": results}
        (out / "grid.json").write_text(json.dumps(doc, indent=1, sort_keys=True) + "\n")
        (out / "grid.txt").write_text(header_text(head) + table(results) + "".join(f"{k} {v}\n" for k, v in summ.items()))
    except OSError as exc:
        raise InputError(f"-o {out}: cannot write the report: {exc.strerror or exc}") from None
    print(f"overrowlint grid: {summ['grid__cells']} cells, {summ['grid__cells_failing']} failing, "
          f"{summ['grid__findings']} findings (" + ", ".join(f"{c} {summ[f'grid__{c}__findings']}" for c in CHECKS)
          + f"); grid {grid.source}; report {out / 'grid.json'}")
    return 1 if summ["grid__findings"] else 0
