"""`overrowlint grid`: placement-grid and pin-access check of a standard-cell LEF.

Per macro (all exact, in integer nm = template.DBU):
  grid__site_width    SIZE width is a whole number (>= 1) of site widths.
  grid__row_height    SIZE height equals the site height (one row).
  grid__site_name     the macro names the checked SITE.
  grid__pin_access    every signal pin (USE SIGNAL / CLOCK / unset; not POWER / GROUND) holds at
                      least one access point.

Access point (the definition this check enforces): a track crossing (x, y) with
  x = a vertical track of the pin layer's grid  (li1 pins: li1 tracks; met1 and met2 pins: met2 tracks),
  y = a horizontal met1 track,
  0 <= x <= cell width and 0 <= y <= cell height (cell frame, after the macro ORIGIN),
such that the square of side FOOTPRINT[layer] centred on (x, y) lies entirely inside the union of
the pin's shapes on that layer. FOOTPRINT is the larger of the layer's minimum wire width and the
cut that lands on it from above:
  li1  max(li.1 0.17, mcon ct.1 0.17)      = 0.17   (a min li1 wire along the track, or an mcon to met1)
  met1 max(m1.1 0.14, via via.1a 0.15)    = 0.15
  met2 max(m2.1 0.14, via via.1a 0.15)    = 0.15
(values from overrowlint.template). Enclosure rules of the cut are not required here: the router
may extend the landing metal with a patch; what is required is that a legal wire/cut fits on the pin.

Track grid: orl12t from template (x = TRACK_X0 + k*SITE_W on li1 and met2, y = TRACK_Y0 + k*TRACK_Y on
met1); another library from its make_tracks.tcl (`--tracks`), e.g. $FLOW_HOME/platforms/sky130hd/make_tracks.tcl.
Tracks are taken relative to the cell origin, i.e. the cell is assumed to sit on a site of a core
whose origin is on the track grid (OpenROAD's make_tracks with the core at the track origin).

Output (-o DIR): DIR/grid.txt (table), DIR/grid.json (metrics and findings per cell), DIR/<cell>.png for
each failing cell (pin shapes, tracks, the nearest missing access point). Exit 1 on any finding,
2 on bad input (missing file, malformed LEF / tracks, unknown cell or site).
"""
from __future__ import annotations

import json
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import template as T
from ..errors import InputError, NoKitError
from ..lefread import Library, Macro, read_lef, to_nm

FOOTPRINT = {
    "li1": max(T.LI_W, T.MCON),
    "met1": max(T.M1_W, T.VIA),
    "met2": max(T.M2_W, T.VIA),
}
VERTICAL_OF = {"li1": "li1", "met1": "met2", "met2": "met2"}
CHECKS = ("site_width", "row_height", "site_name", "pin_access")
POWER_USES = {"POWER", "GROUND"}


@dataclass(frozen=True)
class TrackGrid:
    """Offsets and pitches in nm: vertical[layer] = (x0, px); horizontal = (y0, py) of met1."""
    vertical: tuple[tuple[str, int, int], ...]
    horizontal: tuple[int, int]
    source: str

    def xgrid(self, layer: str) -> tuple[int, int]:
        want = VERTICAL_OF[layer]
        for name, off, pitch in self.vertical:
            if name == want:
                return off, pitch
        raise InputError(f"track grid {self.source}: no vertical {want} tracks")

    @classmethod
    def from_template(cls) -> "TrackGrid":
        x0, px = to_nm(T.TRACK_X0), to_nm(T.SITE_W)
        return cls((("li1", x0, px), ("met2", x0, px)), (to_nm(T.TRACK_Y0), to_nm(T.TRACK_Y)), "template")

    @classmethod
    def from_make_tracks(cls, path: str | Path) -> "TrackGrid":
        path = Path(path)
        if not path.is_file():
            raise InputError(f"{path}: no such tracks file")
        found = {}
        for n, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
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
            found[words[1]] = opts
        for need in ("li1", "met1", "met2"):
            if need not in found:
                raise InputError(f"{path}: no make_tracks line for {need}")
        vert = tuple((ln, found[ln]["-x_offset"], found[ln]["-x_pitch"]) for ln in ("li1", "met2"))
        return cls(vert, (found["met1"]["-y_offset"], found["met1"]["-y_pitch"]), str(path))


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


def access_points(pin, layer: str, w: int, h: int, tracks: TrackGrid, origin=(0, 0)) -> tuple[list, tuple | None]:
    """All access points of `pin` on `layer` (nm), and the crossing nearest the pin when there is none."""
    import klayout.db as db
    reg = _pin_region(pin, layer, origin)
    if reg.is_empty():
        return [], None
    half = to_nm(FOOTPRINT[layer]) // 2
    side = to_nm(FOOTPRINT[layer])
    xo, xp = tracks.xgrid(layer)
    yo, yp = tracks.horizontal
    xs = _tracks(xo, xp, 0, w)
    ys = _tracks(yo, yp, 0, h)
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
                # distance from the crossing to the pin shapes (0 when inside but too narrow)
                d = None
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


def check_macro(m: Macro, site, tracks: TrackGrid) -> dict:
    findings = []
    sw, sh = to_nm(site.width), to_nm(site.height)
    res = {"cell": m.name, "width": m.width, "height": m.height, "sites": None,
           "signal_pins": 0, "pins_with_access": 0, "access": {}, "findings": findings}
    if m.width is None or m.height is None:
        findings.append({"check": "site_width", "message": "macro has no SIZE"})
        findings.append({"check": "row_height", "message": "macro has no SIZE"})
        w = h = 0
    else:
        w, h = to_nm(m.width), to_nm(m.height)
        if w <= 0 or w % sw:
            findings.append({"check": "site_width",
                             "message": f"width {m.width:.3f} is not a whole number of {site.width:.3f} sites"})
        else:
            res["sites"] = w // sw
        if h != sh:
            findings.append({"check": "row_height",
                             "message": f"height {m.height:.3f} is not one row ({site.height:.3f})"})
    if m.site != site.name:
        findings.append({"check": "site_name", "message": f"SITE '{m.site}' is not '{site.name}'"})
    origin = (to_nm(m.origin[0]), to_nm(m.origin[1]))
    for pname in sorted(m.pins):
        pin = m.pins[pname]
        if pin.use in POWER_USES:
            continue
        res["signal_pins"] += 1
        layers = [ln for ln in pin.layers() if ln in FOOTPRINT]
        entry = {"layers": layers, "points": 0, "first": None}
        nearest = None
        for ln in layers:
            pts, near = access_points(pin, ln, w, h, tracks, origin)
            entry["points"] += len(pts)
            if pts and entry["first"] is None:
                entry["first"] = [ln, pts[0][0] / 1000, pts[0][1] / 1000]
            if near is not None and nearest is None:
                nearest = (ln, near)
        res["access"][pname] = entry
        if entry["points"]:
            res["pins_with_access"] += 1
            continue
        f = {"check": "pin_access", "pin": pname}
        if not layers:
            f["message"] = f"pin {pname} has no shape on li1/met1/met2"
        else:
            f["message"] = f"pin {pname} holds no access point on a track crossing"
            if nearest:
                ln, (x, y) = nearest
                f["nearest"] = {"layer": ln, "x": x / 1000, "y": y / 1000, "footprint": FOOTPRINT[ln]}
                f["message"] += f" (nearest crossing {ln} ({x / 1000:.3f}, {y / 1000:.3f}) lacks a {FOOTPRINT[ln]:.2f} square)"
        findings.append(f)
    for c in CHECKS:
        res[f"grid__{c}__findings"] = sum(1 for f in findings if f["check"] == c)
    res["grid__findings"] = len(findings)
    return res


def check(library: Library, site: str = T.SITE, tracks: TrackGrid | None = None,
          cells: list[str] | None = None, progress=None) -> dict[str, dict]:
    """Pure check: per-cell results (see module doc) for the macros of `library`."""
    tracks = tracks or TrackGrid.from_template()
    if site not in library.sites:
        raise InputError(f"site {site} is not defined in {', '.join(library.files) or 'the LEF'}")
    s = library.sites[site]
    names = sorted(library.macros)
    if cells:
        for c in cells:
            if c not in library.macros:
                raise InputError(f"unknown cell {c}")
        names = sorted(set(cells))
    out = {}
    for i, n in enumerate(names, 1):
        if progress:
            progress(i, len(names), n)
        out[n] = check_macro(library.macros[n], s, tracks)
    return out


def summary(results: dict[str, dict]) -> dict:
    m = {"grid__cells": len(results),
         "grid__cells_failing": sum(1 for r in results.values() if r["grid__findings"]),
         "grid__findings": sum(r["grid__findings"] for r in results.values())}
    for c in CHECKS:
        m[f"grid__{c}__findings"] = sum(r[f"grid__{c}__findings"] for r in results.values())
    return m


def table(results: dict[str, dict]) -> str:
    hdr = ("cell", "width", "sites", "height", "sig_pins", "no_access", "findings")
    rows = [hdr]
    for n, r in results.items():
        rows.append((n, "-" if r["width"] is None else f"{r['width']:.3f}", "-" if r["sites"] is None else str(r["sites"]),
                     "-" if r["height"] is None else f"{r['height']:.3f}", str(r["signal_pins"]),
                     str(r["signal_pins"] - r["pins_with_access"]), str(r["grid__findings"])))
    wid = [max(len(row[k]) for row in rows) for k in range(len(hdr))]
    lines = ["  ".join(v.ljust(wid[k]) if k == 0 else v.rjust(wid[k]) for k, v in enumerate(row)).rstrip() for row in rows]
    for n, r in results.items():
        for f in r["findings"]:
            lines.append(f"FINDING {n}: {f['check']}: {f['message']}")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------------------- picture
def draw_png(m: Macro, result: dict, tracks: TrackGrid, path: Path, size: int = 800) -> None:
    """Pin shapes (by layer), obstructions, tracks, the cell outline and each missing access point."""
    import klayout.db as db
    from ..plot import Canvas, Style
    cv = Canvas(m.name, [  # drawing order, bottom first
        ("obs", Style("#808080", "#c0c0c0", 2)),
        ("li1 pin", Style("#a000a0", "#d080d0")),
        ("met1 pin", Style("#0050ff", "#80a8ff")),
        ("met2 pin", Style("#00a000", "#80d080")),
        ("vertical track", Style("#ff8000", "#ff8000")),
        ("met1 track", Style("#00b0b0", "#00b0b0")),
        ("outline", Style("#000000", "#000000", 1, 2)),
        ("missing access", Style("#ff0000", "#ff0000", 5, 3)),
        ("label", Style("#000000", "#000000", 1)),
    ], T.DBU)
    w, h = to_nm(m.width or 0), to_nm(m.height or 0)
    ox, oy = to_nm(m.origin[0]), to_nm(m.origin[1])
    cv.add("outline", db.Box(0, 0, w, h))
    for ln, rects in m.obs.items():
        for r in rects:
            x1, y1, x2, y2 = r.nm()
            cv.add("obs", db.Box(x1 + ox, y1 + oy, x2 + ox, y2 + oy))
    for pname, pin in sorted(m.pins.items()):
        for ln in pin.layers():
            if ln not in FOOTPRINT:
                continue
            reg = _pin_region(pin, ln, (ox, oy))
            cv.add(f"{ln} pin", reg)
            if not reg.is_empty():
                c = reg.bbox().center()
                cv.add("label", db.Text(f"{pname} ({ln})", db.Trans(c.x, c.y)))
    xo, xp = tracks.xgrid("li1")
    for x in _tracks(xo, xp, 0, w):
        cv.add("vertical track", db.Box(x - 5, 0, x + 5, h))
    yo, yp = tracks.horizontal
    for y in _tracks(yo, yp, 0, h):
        cv.add("met1 track", db.Box(0, y - 5, w, y + 5))
    for f in result["findings"]:
        if "nearest" in f:
            n = f["nearest"]
            x, y, s = to_nm(n["x"]), to_nm(n["y"]), to_nm(n["footprint"])
            cv.add("missing access", db.Box(x - s // 2, y - s // 2, x - s // 2 + s, y - s // 2 + s))
            cv.add("label", db.Text(f"no access: {f['pin']}", db.Trans(x, y + s)))
    aspect = ((w / 1000) + 0.6) / ((h / 1000) + 0.8)
    pw = max(200, int(size * min(aspect, 3.0)))
    cv.save(path, db.DBox(-0.3, -0.4, (w / 1000) + 0.3, (h / 1000) + 0.4), pw, size)


# ------------------------------------------------------------------------------------------- command
def kit_inputs(kit: str) -> tuple[list[Path], str, Path]:
    """LEF files, site and make_tracks.tcl of a kit library (sky130_fd_sc_hd)."""
    import os
    if kit != "sky130_fd_sc_hd":
        raise InputError(f"unknown kit library {kit} (known: sky130_fd_sc_hd)")
    flow = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    tlef = flow / "platforms" / "sky130hd" / "lef" / "sky130_fd_sc_hd.tlef"
    tracks = flow / "platforms" / "sky130hd" / "make_tracks.tcl"
    lef = T.kit_path(*T.HD_LEF)
    for p in (tlef, tracks, lef):
        if not p.is_file():
            raise NoKitError(f"{p} is missing (set PDK_ROOT / FLOW_HOME)")
    return [tlef, lef], T.HD_SITE, tracks


def add_arguments(p):
    p.add_argument("lef", nargs="*", help="LEF files (tech LEF first); default with --kit: the kit's")
    p.add_argument("--kit", help="check a kit library instead: sky130_fd_sc_hd (its tech LEF, site unithd, make_tracks.tcl)")
    p.add_argument("--site", default=None, help=f"site name (default {T.SITE}, or the kit's)")
    p.add_argument("--tracks", default=None, help="make_tracks.tcl giving the track grid (default: template grid)")
    p.add_argument("--cell", action="append", default=None, help="only this cell (repeatable)")
    p.add_argument("-o", "--outdir", default="build/lefgrid/grid", help="report folder (grid.txt, grid.json, PNGs)")
    p.add_argument("--max-png", type=int, default=50, help="draw at most this many failing cells (default 50)")


def run(args) -> int:
    lefs = [Path(x) for x in args.lef]
    site, tracks_file = args.site, args.tracks
    if args.kit:
        klefs, ksite, ktracks = kit_inputs(args.kit)
        lefs = lefs or klefs
        site = site or ksite
        tracks_file = tracks_file or ktracks
    if not lefs:
        raise InputError("no LEF given")
    site = site or T.SITE
    tracks = TrackGrid.from_make_tracks(tracks_file) if tracks_file else TrackGrid.from_template()
    lib = read_lef(*lefs)
    if not lib.macros:
        raise InputError(f"no MACRO in {', '.join(map(str, lefs))}")

    def progress(i, n, name):
        if n > 20 and (i == 1 or i % 50 == 0 or i == n):
            print(f"overrowlint grid: cell {i} of {n}", file=sys.stderr)

    results = check(lib, site, tracks, args.cell, progress)
    out = Path(args.outdir)
    out.mkdir(parents=True, exist_ok=True)
    for old in out.glob("*.png"):
        old.unlink()
    pngs = {}
    failing = [n for n, r in results.items() if r["grid__findings"]]
    for n in failing[: max(args.max_png, 0)]:
        png = out / f"{n}.png"
        draw_png(lib.macros[n], results[n], tracks, png)
        pngs[n] = png.name
        results[n]["png"] = png.name
    summ = summary(results)
    doc = {"check": "grid", "lef": [str(p) for p in lefs], "site": site,
           "site_size": [lib.sites[site].width, lib.sites[site].height],
           "tracks": tracks.source, "footprint": FOOTPRINT,
           "metrics": summ, "cells": results}
    (out / "grid.json").write_text(json.dumps(doc, indent=1, sort_keys=True) + "\n")
    (out / "grid.txt").write_text(table(results) + "".join(f"{k} {v}\n" for k, v in summ.items()))
    print(f"overrowlint grid: {summ['grid__cells']} cells, {summ['grid__cells_failing']} failing, "
          f"{summ['grid__findings']} findings (pin_access {summ['grid__pin_access__findings']}, "
          f"site_width {summ['grid__site_width__findings']}, row_height {summ['grid__row_height__findings']}, "
          f"site_name {summ['grid__site_name__findings']}); report {out / 'grid.json'}")
    return 1 if summ["grid__findings"] else 0
