"""Access points of standard-cell pins (the geometric part of `overrowlint access`).

The candidate rule (stated in the report header as RULE):
  A signal pin (USE SIGNAL / CLOCK / unset) is reached on the routing layers the router may use
  (--layers, default template.ACCESS_LAYERS = met1..met4, as flows/block/pnr.tcl's set_routing_layers
  and the kit platform's MIN_ROUTING_LAYER):
    * planar, on the pin's own layer when that layer is one of them (met1 pins on met1), and
    * through a via to the routing layer above when that layer is one of them (li1 pins through mcon
      to met1 -- li1 itself is below the router's layers --; met1 pins through via to met2; ...).
  The vias are the tech LEF's fixed vias between the two layers (its DEFAULT ones when it marks any),
  in LEF order; of two vias whose every shape lies inside the other's, only the smaller is kept.
  Candidate points: the pin's shapes on that layer, merged and cut into maximal strips (horizontal and
  vertical), each strip giving the coordinates, per axis, of
    on-track   the tracks of the pin layer in its direction (a VERTICAL layer: x = offset + k*pitch) and,
               in the other axis, of the nearest routing layer of the other direction (above first),
    half-track the midpoints between two such tracks,
    centre     the strip's centre, down to the manufacturing grid in the cell's own (LEF) coordinates
               (the points of a mirrored cell are the mirror images of its points),
    pin edge   for each access, the coordinates that put its metal on the pin layer (the via's bottom
               enclosure, or the planar WIDTH square) flush with the strip's edge, inward to the
               manufacturing grid (OpenROAD's "EncOpt" points: found missing by comparing with its pin
               access, reports/access.md: a pin whose only legal point is flush with its edge); like the
               centre, taken in the cell's own (LEF) coordinates, so that a mirrored cell's points are
               the mirror images of its points,
  inside the strip; a point is each combination, cost 0 / 1 / 2 / 3 per axis (on / half / centre /
  pin edge; the lower cost when a coordinate is of two kinds), one point per (x, y, layer).
  A point is legal when one of its accesses is:
    via     the cut and the via's metal on the pin layer lie inside the pin's shapes on that layer;
            that metal, the cut and the via's metal on the layer above (the landing metal) clear every
            shape of the cell's OBS and of its other pins (power pins too) on their layers by the
            layer's spacing (tech LEF SPACING / SPACINGTABLE; a cut layer's SPACING), Euclidean;
    planar  a square of the layer's WIDTH centred on the point lies inside the pin's shapes and clears
            the OBS and other pins the same way.
  In a row a legal access is kept only where it also clears every shape (pins and OBS) of the other
  instances by the same spacings (the neighbours' shapes are other nets).
Conflicts (access_solve): two accesses of different pins whose shapes on one layer lie closer than
that layer's spacing (cut to cut by the cut layer's spacing, landing metal to landing metal, ...).

All coordinates are integer nm (template.DBU); a cell's shapes are taken in its placed frame
(orientation applied, lower-left corner of the placed box at (0, 0)).
"""
from __future__ import annotations

from dataclasses import dataclass, field

from .. import template as T
from ..errors import InputError
from ..lefread import Library, Macro, to_nm
from .grid import TrackGrid, resolve_grid

POWER_USES = {"POWER", "GROUND"}
COST_NAMES = ("on-track", "half-track", "centre", "pin-edge")
RULE = ("candidates: per signal pin, on each routing layer it can be reached from (planar on its own layer "
        "when that is a router layer; through a tech-LEF via to the layer above when that is one), at every "
        "combination of on-track / half-track / centre / pin-edge (the access's pin-layer metal flush with "
        "the shape's edge) coordinates (cost 0/1/2/3 per axis) of the maximal "
        "strips of the pin's merged shapes; legal where the cut and the via's pin-layer metal lie inside the "
        "pin (planar: a WIDTH square) and the cut and via metals clear the cell's OBS and other pins by the "
        "layer's spacing; in a row also the neighbours' shapes")
CONFLICT_RULE = ("conflict: two accesses of different pins with shapes on one layer closer than that layer's "
                 "spacing (cut to cut: the cut layer's SPACING; metal to metal: the routing layer's), Euclidean")

Rect = tuple  # (x1, y1, x2, y2) nm


# ------------------------------------------------------------------------------------------- rects
def inside(r: Rect, rects) -> bool:
    """r lies inside the union of rects (closed)."""
    todo = [r]
    for q in rects:
        nxt = []
        for a in todo:
            if a[2] <= q[0] or a[0] >= q[2] or a[3] <= q[1] or a[1] >= q[3]:
                nxt.append(a)
                continue
            x1, y1, x2, y2 = a
            if x1 < q[0]:
                nxt.append((x1, y1, q[0], y2))
                x1 = q[0]
            if x2 > q[2]:
                nxt.append((q[2], y1, x2, y2))
                x2 = q[2]
            if y1 < q[1]:
                nxt.append((x1, y1, x2, q[1]))
            if y2 > q[3]:
                nxt.append((x1, q[3], x2, y2))
        todo = nxt
        if not todo:
            return True
    return not todo


def gap2(a: Rect, b: Rect) -> int:
    """Squared Euclidean distance between two rects (0 when they touch or overlap)."""
    dx = max(b[0] - a[2], a[0] - b[2], 0)
    dy = max(b[1] - a[3], a[1] - b[3], 0)
    return dx * dx + dy * dy


def too_close(a: Rect, b: Rect, s: int) -> bool:
    """A spacing violation between shapes of different nets: closer than s, or touching."""
    return gap2(a, b) < s * s or (a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3])


def first_close(r: Rect, rects, s: int):
    """The first of rects closer than s to r (or touching it), else None (too_close, inlined)."""
    x1, y1, x2, y2 = r
    s2 = s * s
    for q in rects:
        dx = q[0] - x2 if q[0] > x2 else (x1 - q[2] if x1 > q[2] else 0)
        if dx >= s:
            continue
        dy = q[1] - y2 if q[1] > y2 else (y1 - q[3] if y1 > q[3] else 0)
        if dy < s and dx * dx + dy * dy < s2:
            return q
    return None


def shift(r: Rect, dx: int, dy: int) -> Rect:
    return (r[0] + dx, r[1] + dy, r[2] + dx, r[3] + dy)


def strips(rects) -> list[Rect]:
    """Maximal strips of the union of rects: for each horizontal slab between two y coordinates, each
    merged x interval grown up and down while covered; the same with x and y exchanged."""
    rects = [r for r in rects if r[2] > r[0] and r[3] > r[1]]
    out = set()
    for flip in (False, True):
        rs = [(r[1], r[0], r[3], r[2]) for r in rects] if flip else rects
        ys = sorted({v for r in rs for v in (r[1], r[3])})
        slabs = list(zip(ys, ys[1:]))

        def intervals(y1, y2):
            iv = sorted((r[0], r[2]) for r in rs if r[1] <= y1 and r[3] >= y2)
            merged = []
            for a, b in iv:
                if merged and a <= merged[-1][1]:
                    merged[-1][1] = max(merged[-1][1], b)
                else:
                    merged.append([a, b])
            return merged

        cover = [intervals(a, b) for a, b in slabs]
        for k, (y1, y2) in enumerate(slabs):
            for a, b in cover[k]:
                lo, hi = k, k
                while lo > 0 and any(c <= a and d >= b for c, d in cover[lo - 1]):
                    lo -= 1
                while hi + 1 < len(slabs) and any(c <= a and d >= b for c, d in cover[hi + 1]):
                    hi += 1
                r = (a, slabs[lo][0], b, slabs[hi][1])
                out.add((r[1], r[0], r[3], r[2]) if flip else r)
    return sorted(out)


# ------------------------------------------------------------------------------------------- rules
@dataclass(frozen=True)
class ViaDef:
    name: str
    below: str
    cut: str
    above: str
    rects: tuple            # ((layer, (x1, y1, x2, y2)), ...) nm, about the via origin
    source: str

    def at(self, x: int, y: int) -> tuple:
        return tuple((ln, shift(r, x, y)) for ln, r in self.rects)


@dataclass(frozen=True)
class Access:
    """One way into a pin on `layer`: planar (via None) or through `via` to via.above."""
    layer: str
    via: ViaDef | None

    @property
    def name(self) -> str:
        return "planar" if self.via is None else self.via.name

    @property
    def target(self) -> str:
        return self.layer if self.via is None else self.via.above


@dataclass
class Rules:
    """What the access points are made from: the tech LEF's routing and cut layers (spacing, width),
    the track grid, the vias, the router's layers and the manufacturing grid."""
    grid: TrackGrid
    routing: list[str]                          # routing layers, bottom first
    spacing: dict[str, int]                     # layer (routing or cut) -> nm
    width: dict[str, int]
    vias: dict[str, list[ViaDef]]               # pin layer -> vias to the layer above
    router_layers: list[str]                    # the layers the router may use
    mfg: int                                    # manufacturing grid, nm
    sources: dict[str, str] = field(default_factory=dict)
    notes: list[str] = field(default_factory=list)

    def accesses(self, layer: str) -> list[Access]:
        out = []
        if layer in self.router_layers:
            out.append(Access(layer, None))
        for v in self.vias.get(layer, []):
            if v.above in self.router_layers:
                out.append(Access(layer, v))
        return out

    def axes(self, layer: str) -> tuple[str, str]:
        """(layer giving x coordinates, layer giving y coordinates) for points on `layer`."""
        own = self.grid.get(layer)
        idx = self.routing.index(layer)
        other = None
        for j in (idx + 1, idx - 1, idx + 2, idx - 2):
            if 0 <= j < len(self.routing):
                t = self.grid.get(self.routing[j])
                if t.direction in ("VERTICAL", "HORIZONTAL") and t.direction != own.direction:
                    other = t
                    break
        if other is None or own.direction not in ("VERTICAL", "HORIZONTAL"):
            raise InputError(f"{self.grid.source}: no routing layer of the other direction next to {layer}: "
                             f"cannot place access points on {layer} pins")
        own.require()
        other.require()
        return (own.layer, other.layer) if own.direction == "VERTICAL" else (other.layer, own.layer)

    def max_spacing(self) -> int:
        return max(self.spacing.values())

    def max_overhang(self) -> int:
        """How far an access's shapes reach from its point (nm), largest."""
        m = 0
        for vs in self.vias.values():
            for v in vs:
                for _ln, r in v.rects:
                    m = max(m, -r[0], -r[1], r[2], r[3])
        for ln, w in self.width.items():
            m = max(m, (w + 1) // 2)
        return m

    def describe(self) -> dict:
        return {"routing": self.routing, "router_layers": self.router_layers,
                "spacing": {k: v / 1000 for k, v in self.spacing.items()},
                "width": {k: v / 1000 for k, v in self.width.items()},
                "vias": {k: [{"name": v.name, "cut": v.cut, "above": v.above,
                              "rects": {ln: [c / 1000 for c in r] for ln, r in v.rects}, "source": v.source}
                             for v in vs] for k, vs in self.vias.items()},
                "manufacturing_grid": self.mfg / 1000, "sources": self.sources, "notes": self.notes,
                "tracks": self.grid.describe()}


def _dominated(a: ViaDef, b: ViaDef) -> bool:
    """Every shape of b lies inside a shape of a on the same layer (b never conflicts where a does not)."""
    for ln, r in b.rects:
        if not inside(r, [q for l2, q in a.rects if l2 == ln]):
            return False
    return True


def make_rules(lib: Library, tracks_file=None, router_layers: tuple[str, str] | None = None) -> Rules:
    """Rules from the tech LEF read into `lib` (InputError naming what is missing)."""
    if not any(ly.type == "ROUTING" for ly in lib.layers.values()):
        raise InputError(f"{', '.join(lib.files)}: no routing LAYER: give the tech LEF (--tech)")
    grid = resolve_grid(lib, tracks_file)
    routing = grid.names()
    spacing, width, sources, notes = {}, {}, {}, []
    for t in grid.layers:
        ly = lib.layers[t.layer]
        if ly.spacing is None:
            raise InputError(f"{ly.source}: routing layer {t.layer} states no SPACING or SPACINGTABLE")
        if ly.width is None:
            raise InputError(f"{ly.source}: routing layer {t.layer} states no WIDTH")
        spacing[t.layer], width[t.layer] = to_nm(ly.spacing), to_nm(ly.width)
        sources[t.layer] = f"tech LEF {ly.source} LAYER {t.layer}: WIDTH, SPACING / SPACINGTABLE"
    for c in grid.cuts:
        ly = lib.layers[c.name]
        if ly.spacing is None:
            raise InputError(f"{ly.source}: cut layer {c.name} states no SPACING")
        spacing[c.name] = to_nm(ly.spacing)
        sources[c.name] = f"tech LEF {ly.source} LAYER {c.name}: SPACING"
    lo, hi = router_layers or T.ACCESS_LAYERS
    for n in (lo, hi):
        if n not in routing:
            raise InputError(f"router layer {n} is not a routing layer of the tech LEF ({', '.join(routing)})")
    a, b = routing.index(lo), routing.index(hi)
    if a > b:
        raise InputError(f"router layers {lo}-{hi}: {lo} lies above {hi}")
    rlayers = routing[a:b + 1]
    vias: dict[str, list[ViaDef]] = {}
    for c in grid.cuts:
        found = []
        for v in lib.vias.values():
            if set(v.rects) != {c.below, c.name, c.above}:
                continue
            rects = tuple((ln, r.nm()) for ln in (c.below, c.name, c.above) for r in v.rects[ln])
            found.append((v.default, ViaDef(v.name, c.below, c.name, c.above, rects, f"tech LEF {v.source} VIA {v.name}")))
        if any(d for d, _v in found):
            found = [x for x in found if x[0]]
        kept: list[ViaDef] = []
        for _d, v in found:
            if any(_dominated(v, k) for k in kept):
                continue
            kept = [k for k in kept if not _dominated(k, v)]
            kept.append(v)
        if kept:
            vias[c.below] = kept
        elif c.above in rlayers:
            notes.append(f"no fixed VIA between {c.below} and {c.above} in the tech LEF: {c.below} pins are not "
                         f"reached through {c.name}")
    mfg = to_nm(lib.manufacturing_grid) if lib.manufacturing_grid else to_nm(T.GRID)
    sources["manufacturing_grid"] = ("tech LEF MANUFACTURINGGRID" if lib.manufacturing_grid
                                     else "template.GRID (the tech LEF states no MANUFACTURINGGRID)")
    sources["router_layers"] = ("--layers" if router_layers else
                                "template.ACCESS_LAYERS (flows/block/pnr.tcl set_routing_layers -signal met1-met4)")
    return Rules(grid, routing, spacing, width, vias, rlayers, mfg, sources, notes)


# ------------------------------------------------------------------------------------------- cells
ORIENTS = ("N", "S", "FN", "FS")


@dataclass
class CellShapes:
    """A macro's shapes in its placed frame (orientation applied, box (0, 0)-(w, h)), nm."""
    name: str
    orient: str
    w: int
    h: int
    pins: dict[str, dict[str, list[Rect]]]      # pin -> layer -> rects
    uses: dict[str, str]
    obs: dict[str, list[Rect]]

    def signal_pins(self) -> list[str]:
        return [p for p in sorted(self.pins) if self.uses[p] not in POWER_USES]


def _orient(r: Rect, orient: str, w: int, h: int) -> Rect:
    x1, y1, x2, y2 = r
    if orient in ("FN", "S"):
        x1, x2 = w - x2, w - x1
    if orient in ("FS", "S"):
        y1, y2 = h - y2, h - y1
    return (x1, y1, x2, y2)


def _polygon_rects(pts) -> list[Rect]:
    import klayout.db as db
    poly = db.Polygon([db.Point(to_nm(x), to_nm(y)) for x, y in pts])
    out = []
    for p in db.Region(poly).decompose_trapezoids_to_region(1).each():
        b = p.bbox()
        if p.is_box():
            out.append((b.left, b.bottom, b.right, b.top))
        else:
            raise InputError(f"a POLYGON that is not rectilinear is not supported: {pts}")
    return out


def cell_shapes(m: Macro, orient: str) -> CellShapes:
    if orient not in ORIENTS:
        raise InputError(f"instance of {m.name}: orientation {orient} is not one of a row's ({', '.join(ORIENTS)})")
    if m.width is None or m.height is None:
        raise InputError(f"{m.source}: MACRO {m.name} has no SIZE")
    w, h = to_nm(m.width), to_nm(m.height)
    ox, oy = to_nm(m.origin[0]), to_nm(m.origin[1])
    pins, uses = {}, {}
    for pn, p in m.pins.items():
        per = {}
        for ln in p.layers():
            rs = [shift(r.nm(), ox, oy) for r in p.rects.get(ln, [])]
            for pts in p.polygons.get(ln, []):
                rs += [shift(r, ox, oy) for r in _polygon_rects(pts)]
            per[ln] = [_orient(r, orient, w, h) for r in rs]
        pins[pn], uses[pn] = per, p.use
    obs = {ln: [_orient(shift(r.nm(), ox, oy), orient, w, h) for r in rs] for ln, rs in m.obs.items()}
    return CellShapes(m.name, orient, w, h, pins, uses, obs)


# ------------------------------------------------------------------------------------------- points
@dataclass
class Var:
    """One access of one point: the shapes it draws (layer, rect), in the frame of its owner."""
    access: str
    shapes: tuple
    cost: int


@dataclass
class Point:
    x: int
    y: int
    layer: str
    cost: int               # 0..4: sum of the two axes' kinds
    kinds: tuple            # (x kind, y kind) indices into COST_NAMES
    vars: list              # legal accesses (Var)
    why: str = ""           # why no access is legal (the first reason found)


@dataclass
class PinAccess:
    pin: str
    layers: list
    points: list            # every candidate Point

    @property
    def candidates(self) -> int:
        return len(self.points)

    @property
    def legal(self) -> int:
        return sum(1 for p in self.points if p.vars)


@dataclass
class CellAccess:
    shapes: CellShapes
    pins: dict[str, PinAccess]
    fixed: list             # (layer, rect, pin or None) every pin and OBS shape on a layer with a spacing


def axis_coords(off: int, pitch: int, lo: int, hi: int, mfg: int) -> dict[int, int]:
    """coordinate -> kind (0 on-track, 1 half-track, 2 centre) within [lo, hi]."""
    out: dict[int, int] = {}
    k = -((off - lo) // pitch)
    v = off + k * pitch
    while v <= hi:
        out[v] = 0
        v += pitch
    half = pitch // 2
    k = -((off + half - lo) // pitch)
    v = off + half + k * pitch
    while v <= hi:
        snapped = (v // mfg) * mfg
        if lo <= snapped <= hi and snapped not in out:
            out[snapped] = 1
        v += pitch
    c = ((lo + hi) // 2 // mfg) * mfg
    if lo <= c <= hi and c not in out:
        out[c] = 2
    return out


def edge_offsets(rules: Rules, accs: list[Access], layer: str) -> tuple[set, set]:
    """Per axis, the (low, high) extents about the point of each access's metal on the pin layer (the
    via's bottom metal, or the planar WIDTH square): the offsets of its pin-edge coordinates."""
    ox, oy = set(), set()
    for acc in accs:
        if acc.via is None:
            w = rules.width.get(layer)
            if not w:
                continue
            hw = w // 2
            rs = [(-hw, -hw, w - hw, w - hw)]
        else:
            rs = [r for ln, r in acc.via.rects if ln == acc.via.below]
        if rs:
            ox.add((min(r[0] for r in rs), max(r[2] for r in rs)))
            oy.add((min(r[1] for r in rs), max(r[3] for r in rs)))
    return ox, oy


def add_edges(coords: dict[int, int], offsets: set, lo: int, hi: int, mfg: int) -> dict[int, int]:
    """The pin-edge coordinates (kind 3) of a strip [lo, hi]: the access's metal flush with either edge,
    moved inward onto the manufacturing grid."""
    for a, b in sorted(offsets):
        for v in (-((a - lo) // mfg) * mfg, ((hi - b) // mfg) * mfg):
            if lo <= v <= hi and v not in coords:
                coords[v] = 3
    return coords


def local_tracks(rules: Rules, x0: int, y0: int) -> tuple:
    """The track grid seen from a cell placed with its lower-left corner at (x0, y0): per layer (offset, pitch)."""
    out = []
    for t in rules.grid.layers:
        if t.offset is None or t.pitch is None:
            out.append((t.layer, None))
            continue
        base = x0 if t.direction == "VERTICAL" else y0
        out.append((t.layer, ((t.offset - base) % t.pitch, t.pitch)))
    return tuple(out)


def cell_access(rules: Rules, cs: CellShapes, tracks: tuple) -> CellAccess:
    """Candidate points and their legal accesses for every signal pin of one placed cell alone."""
    tr = dict(tracks)
    other: dict[str, dict[str, list]] = {}        # pin -> layer -> the other nets' shapes (other pins + OBS)
    fixed = []
    for pn, per in cs.pins.items():
        for ln, rs in per.items():
            if ln in rules.spacing:
                fixed += [(ln, r, pn) for r in rs]
    for ln, rs in cs.obs.items():
        if ln in rules.spacing:
            fixed += [(ln, r, None) for r in rs]
    pins = {}
    for pn in cs.signal_pins():
        per = cs.pins[pn]
        layers = [ln for ln in per if ln in rules.routing]
        others: dict[str, list] = {}
        for ln, r, owner in fixed:
            if owner != pn:
                others.setdefault(ln, []).append(r)
        other[pn] = others
        points: dict[tuple, Point] = {}
        for ln in sorted(layers, key=rules.routing.index):
            accs = rules.accesses(ln)
            if not accs:
                continue
            xl, yl = rules.axes(ln)
            xt, yt = tr[xl], tr[yl]
            ox, oy = edge_offsets(rules, accs, ln)
            for s in strips(per[ln]):
                xs = add_edges(axis_coords(xt[0], xt[1], s[0], s[2], rules.mfg), ox, s[0], s[2], rules.mfg)
                ys = add_edges(axis_coords(yt[0], yt[1], s[1], s[3], rules.mfg), oy, s[1], s[3], rules.mfg)
                for x, kx in xs.items():
                    for y, ky in ys.items():
                        key = (x, y, ln)
                        old = points.get(key)
                        if old is None or kx + ky < old.cost:
                            points[key] = Point(x, y, ln, kx + ky, (kx, ky), [])
            for key, pt in points.items():
                if key[2] != ln or pt.vars or pt.why:
                    continue
                for acc in accs:
                    shapes, why = _legal(rules, acc, pt.x, pt.y, per[ln], others)
                    if shapes is not None:
                        pt.vars.append(Var(acc.name, shapes, pt.cost))
                    elif not pt.why:
                        pt.why = why
                if pt.vars:
                    pt.why = ""
        pins[pn] = PinAccess(pn, layers, sorted(points.values(), key=lambda p: (p.cost, p.layer, p.y, p.x)))
    return CellAccess(cs, pins, fixed)


def _legal(rules: Rules, acc: Access, x: int, y: int, pin_rects, others) -> tuple:
    """(shapes, '') when the access at (x, y) is legal in the cell alone, else (None, why)."""
    if acc.via is None:
        hw = rules.width[acc.layer] // 2
        sq = (x - hw, y - hw, x - hw + rules.width[acc.layer], y - hw + rules.width[acc.layer])
        shapes = ((acc.layer, sq),)
        if not inside(sq, pin_rects):
            return None, f"planar: a {rules.width[acc.layer] / 1000:.3f} square is not inside the pin"
    else:
        shapes = acc.via.at(x, y)
        for ln, r in shapes:
            if ln in (acc.via.cut, acc.via.below) and not inside(r, pin_rects):
                what = "cut" if ln == acc.via.cut else f"{ln} metal"
                return None, f"{acc.via.name}: its {what} is not inside the pin"
    for ln, r in shapes:
        s = rules.spacing.get(ln)
        q = first_close(r, others.get(ln, ()), s)
        if q is not None:
            d = gap2(r, q) ** 0.5 / 1000
            return None, (f"{acc.name}: {ln} {'touches' if d == 0 else f'{d:.3f} from'} an OBS or another "
                          f"pin (spacing {s / 1000:.3f})")
    return shapes, ""
