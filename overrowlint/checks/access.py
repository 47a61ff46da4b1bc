"""`overrowlint access`: pin access over rows of neighbours -- access points per pin, one chosen per pin
with OR-Tools CP-SAT so that no two chosen points conflict, and when none exists a z3 unsat core naming
the pins in conflict.

Access points (access_points; its opening comment states the rule in full, the report header as RULE):
  per signal pin, on each routing layer it can be reached from -- planar on its own layer when that is
  one of the router's layers (template.ACCESS_LAYERS met1..met4, or --layers), through the tech LEF's
  vias to the layer above when that is one (li1 pins through mcon to met1 tracks; met1 pins planar or
  through via to met2; met2 pins planar or through via2 to met3; ...) -- at on-track, half-track and
  centre coordinates of the maximal strips of the pin's shapes; legal where the cut and the via's metal
  on the pin layer (planar: a square of the layer's WIDTH) lie inside the pin and the cut and the via's
  metals clear the cell's OBS and other pins (and, in a row, every shape of the neighbours) by the tech
  LEF spacing of their layer. Layers, pitches, offsets, widths, spacings, vias: the tech LEF (grid.py's
  resolve_grid; make_tracks.tcl / a DEF's TRACKS over it), so it runs on orl12t and sky130_fd_sc_hd.
Rows (access_rows): generated rows in which every cell meets every other cell on its left and right,
plain and mirrored (a small library: every ordered pair literally; a large one: every pair that needs a
joint solve, by an exact pair test stated there and in the report, not abut's DRC edge classes, which do
not hold for access points), and/or the rows of a placed DEF (--def). write_rows_def writes the generated rows as a DEF (TRACKS as the library's grid) for
OpenROAD. Explicit rows: --row CELL[:MY],CELL,...
Conflicts: accesses of different pins (same cell or across a cell boundary, or across rows) with shapes
on one layer closer than its spacing: cut to cut, metal to metal (access_points.CONFLICT_RULE).
Choice (access_solve): per connected component of the conflict graph (pins of one cell joined by their
conflicts, cells joined by conflicts across their boundary; a component of one cell alone is solved once
per cell, orientation and track phase): when every pin has an access and the cheapest access of each
conflicts with none, that is the optimum (a proof of feasibility: the solvers are not asked); otherwise
CP-SAT, exactly one access per pin, no conflicting pair, minimum cost (on-track first); one worker, fixed
seed, limits by count. A pin with no legal access is no exception: its component goes to CP-SAT, which
reports it INFEASIBLE. Infeasible: z3 minimal unsat cores over "pin p has an access point" (one tracked
Boolean per pin, named "<inst> <cell> pin <pin>"): each core is a finding naming its pins (set, instance,
cell, pin) and the solvers that decided it (CP-SAT's status, z3's core), with a PNG of the row around
them (pins, OBS, every candidate point of the core's pins, legal or not, and the chosen points of their
neighbours). CP-SAT UNKNOWN, z3 unknown, or the two disagreeing: an undecided finding, never a pass.
Timing: access__seconds is the wall time from the first access point to the last choice over all sets
(the generated rows' planning included; reading the LEF and writing the report not); each set's stats
give its own seconds (points and conflicts, solve).

Output (-o DIR): DIR/access.txt (header naming the inputs, rule and grid; one row per cell with its
sub-check columns; the findings), DIR/access.json (header; metrics access__findings,
access__<sub>__findings, access__pins, access__inaccessible_pins, access__seconds; per set its rows and
DEF path; per pin {set, inst, cell, pin, layer, layers, candidates, legal, chosen [x, y, layer] or null,
access, cost, accessible}; per cell rows; the findings, each core with decided_by {cpsat, z3, z3_core}),
DIR/access_rows.def (the generated rows), DIR/png/core<k>_<set>.png per z3 core. Sub-checks: no_access
(a pin with no legal access point in its row), conflict (pins that cannot all have one: a core of two or
more pins), undecided (CP-SAT or z3 undecided at its limit, or the two disagree).
Exit 0 clean, 1 on any finding, 2 on bad input (missing / truncated LEF or DEF, a directory given as
a file, unknown cell or site, a DEF instance of a cell not in the LEF, an unwritable report folder).
"""
from __future__ import annotations

import json
import sys
import time
from dataclasses import dataclass, field, replace
from pathlib import Path

from .. import template as T
from .. import unmet
from ..errors import InputError, NoKitError
from ..lefread import Library, read_lef, to_nm
from . import access_points as AP
from . import access_rows as AR
from . import access_solve as AS
from .grid import TrackGrid, lef_inputs, report_dir, resolve_sites

SUBCHECKS = ("no_access", "conflict", "undecided")
COST_KIND = AP.COST_NAMES


# ------------------------------------------------------------------------------------------ prepared cells
@dataclass
class CellPrep:
    """One placed cell alone (its placed frame): its pins' points, its accesses (flattened), the
    conflicts among them, its fixed shapes."""
    name: str
    orient: str
    w: int
    h: int
    access: AP.CellAccess
    vars: list              # [(pin, point index, Var)]
    intra: list             # [(i, j)] conflicting accesses of different pins (i < j)
    fixed: list             # [(layer, rect, pin or None)]
    group: dict = field(default_factory=dict)        # pin -> its group (pins joined by intra conflicts)
    groups: list = field(default_factory=list)       # group -> [pins]
    group_intra: list = field(default_factory=list)  # group -> [(i, j)]
    pin_vars: dict = field(default_factory=dict)     # pin -> [var index]
    sides: dict = field(default_factory=dict)        # side -> ({layer: [(rect, var)]}, {layer: [rect]})


def close_pairs(shapes: list, spacing: dict) -> set:
    """Pairs (i, j), i < j, of shapes (layer, rect, owner, id) of different owners closer than their
    layer's spacing (or touching); a sweep in x per layer."""
    out = set()
    by_layer: dict[str, list] = {}
    for s in shapes:
        by_layer.setdefault(s[0], []).append(s)
    for ln, ss in by_layer.items():
        sp = spacing.get(ln)
        if sp is None:
            continue
        ss.sort(key=lambda s: s[1][0])
        s2 = sp * sp
        active: list = []
        for s in ss:
            x1, y1, x2, y2 = s[1]
            owner, ident = s[2], s[3]
            active = [a for a in active if a[1][2] + sp > x1]
            for a in active:
                if a[2] == owner:
                    continue
                q = a[1]
                dx = x1 - q[2] if x1 > q[2] else 0
                dy = q[1] - y2 if q[1] > y2 else (y1 - q[3] if y1 > q[3] else 0)
                if dy < sp and dx * dx + dy * dy < s2:
                    i = a[3]
                    out.add((i, ident) if i < ident else (ident, i))
            active.append(s)
    return out


def prepare(rules: AP.Rules, m, orient: str, tracks: tuple) -> CellPrep:
    cs = AP.cell_shapes(m, orient)
    ca = AP.cell_access(rules, cs, tracks)
    vars_, shapes = [], []
    for pn, pa in ca.pins.items():
        for k, pt in enumerate(pa.points):
            for v in pt.vars:
                i = len(vars_)
                vars_.append((pn, k, v))
                shapes += [(ln, r, pn, i) for ln, r in v.shapes]
    intra = sorted(close_pairs(shapes, rules.spacing))
    return _build_groups(CellPrep(m.name, orient, cs.w, cs.h, ca, vars_, intra, ca.fixed))


def side_shapes(prep: CellPrep, side: str, zx: dict, zy: dict) -> tuple[dict, dict]:
    """The accesses and fixed shapes of a placed cell within the zone of one side (L, R, B, T, or * for
    all): ({layer: [(rect, var)]}, {layer: [rect]}), in its placed frame."""
    if side in prep.sides:
        return prep.sides[side]
    w, h = prep.w, prep.h

    def near(ln, r):
        if side == "*":
            return True
        z = (zx if side in "LR" else zy).get(ln, 0)
        return {"L": r[0] < z, "R": r[2] > w - z, "B": r[1] < z, "T": r[3] > h - z}[side]

    vs: dict = {}
    for k, (_pn, _pk, v) in enumerate(prep.vars):
        if any(near(ln, r) for ln, r in v.shapes):
            for ln, r in v.shapes:
                vs.setdefault(ln, []).append((r, k))
    fs: dict = {}
    for ln, r, _o in prep.fixed:
        if near(ln, r):
            fs.setdefault(ln, []).append(r)
    prep.sides[side] = (vs, fs)
    return vs, fs


def relevant_layers(rules: AP.Rules, m) -> tuple:
    out = set()
    for p in m.pins.values():
        if p.use in AP.POWER_USES:
            continue
        for ln in p.layers():
            if ln in rules.routing and rules.accesses(ln):
                out.update(rules.axes(ln))
    return tuple(sorted(out))


def _build_groups(prep: CellPrep) -> CellPrep:
    """Pins joined by intra conflicts (groups), their conflicts, and each pin's accesses."""
    vars_, intra = prep.vars, prep.intra
    pins = list(prep.access.pins)
    parent = {p: p for p in pins}

    def find(a):
        while parent[a] != a:
            parent[a] = parent[parent[a]]
            a = parent[a]
        return a

    for i, j in intra:
        a, b = find(vars_[i][0]), find(vars_[j][0])
        if a != b:
            parent[max(a, b)] = min(a, b)
    roots: dict = {}
    prep.group = {}
    for p in pins:
        prep.group[p] = roots.setdefault(find(p), len(roots))
    prep.groups = [[] for _ in roots]
    for p in pins:
        prep.groups[prep.group[p]].append(p)
    prep.group_intra = [[] for _ in roots]
    for i, j in intra:
        prep.group_intra[prep.group[vars_[i][0]]].append((i, j))
    prep.pin_vars = {p: [] for p in pins}
    for k, (pn, _pk, _v) in enumerate(vars_):
        prep.pin_vars[pn].append(k)
    return prep


def _flip(r, orient: str, w: int, h: int):
    return AP._orient(r, orient, w, h)


def transformed(base: CellPrep, m, orient: str) -> CellPrep:
    """A cell prepared in its LEF frame (N), placed in `orient` (FN / FS / S mirror x and/or y): every
    point, access shape and fixed shape mirrored; conflicts and groups are the same."""
    w, h = base.w, base.h
    mx, my = orient in ("FN", "S"), orient in ("FS", "S")

    def pt(p: AP.Point) -> AP.Point:
        return AP.Point(w - p.x if mx else p.x, h - p.y if my else p.y, p.layer, p.cost, p.kinds,
                        [AP.Var(v.access, tuple((ln, _flip(r, orient, w, h)) for ln, r in v.shapes), v.cost)
                         for v in p.vars], p.why)

    pins = {pn: AP.PinAccess(pn, pa.layers, [pt(q) for q in pa.points]) for pn, pa in base.access.pins.items()}
    fixed = [(ln, _flip(r, orient, w, h), o) for ln, r, o in base.fixed]
    ca = AP.CellAccess(AP.cell_shapes(m, orient), pins, fixed)
    where = {id(v): j for pa in base.access.pins.values() for q in pa.points for j, v in enumerate(q.vars)}
    vars_ = [(pn, k, pins[pn].points[k].vars[where[id(v)]]) for pn, k, v in base.vars]
    prep = CellPrep(base.name, orient, w, h, ca, vars_, base.intra, fixed)
    prep.group, prep.groups, prep.group_intra, prep.pin_vars = base.group, base.groups, base.group_intra, base.pin_vars
    return prep


def _via_symmetric(rules: AP.Rules, orient: str) -> bool:
    """Every via of the rules is its own mirror image under `orient` (about its origin)."""
    for vs in rules.vias.values():
        for v in vs:
            if sorted(v.rects) != sorted((ln, AP._orient(r, orient, 0, 0)) for ln, r in v.rects):
                return False
    return True


def _mirrored_vias(rules: AP.Rules, orient: str) -> AP.Rules:
    """The rules with every via mirrored by `orient` (a via as the cell's LEF frame sees it when the cell
    is placed in `orient`: mirrored back by the placement, it is the via itself)."""
    vias = {ln: [replace(v, rects=tuple((l2, AP._orient(r, orient, 0, 0)) for l2, r in v.rects)) for v in vs]
            for ln, vs in rules.vias.items()}
    return replace(rules, vias=vias)


class Preps:
    """CellPrep per (cell, orientation, the track phases its pins use), computed once, in the cell's
    LEF frame with the tracks as seen from there (so a centre coordinate is rounded down in the cell's
    own coordinates, whatever its orientation), then mirrored into the orientation. Vias that are not
    their own mirror image are mirrored into the LEF frame first; the kit's are all symmetric, so one
    computation serves every orientation with the same track phases."""

    def __init__(self, rules: AP.Rules, lib: Library):
        self.rules, self.lib = rules, lib
        self.cache: dict = {}
        self.base: dict = {}
        self.layers: dict = {}
        self.sym = {o: _via_symmetric(rules, o) for o in AP.ORIENTS}
        self.rules_for = {o: rules if self.sym[o] else _mirrored_vias(rules, o) for o in AP.ORIENTS}
        self.dirs = {t.layer: t.direction for t in rules.grid.layers}

    def get(self, master: str, orient: str, x: int, y: int) -> CellPrep:
        m = self.lib.macros[master]
        if master not in self.layers:
            self.layers[master] = relevant_layers(self.rules, m)
        if orient not in AP.ORIENTS:
            raise InputError(f"instance of {master}: orientation {orient} is not one of a row's ({', '.join(AP.ORIENTS)})")
        lt = dict(AP.local_tracks(self.rules, x, y))
        w, h = to_nm(m.width or 0), to_nm(m.height or 0)
        mx, my = orient in ("FN", "S"), orient in ("FS", "S")
        lef = {}
        for ln, v in lt.items():       # the tracks seen from the LEF frame
            if v is None:
                lef[ln] = None
                continue
            off, pitch = v
            if self.dirs[ln] == "VERTICAL" and mx:
                off = (w - off) % pitch
            elif self.dirs[ln] == "HORIZONTAL" and my:
                off = (h - off) % pitch
            lef[ln] = (off, pitch)
        phase = tuple((ln, lef[ln]) for ln in self.layers[master])
        key = (master, orient, phase)
        if key in self.cache:
            return self.cache[key]
        vo = "N" if self.sym[orient] else orient
        bkey = (master, phase, vo)
        if bkey not in self.base:
            self.base[bkey] = prepare(self.rules_for[vo], m, "N", tuple(lef.items()))
        prep = self.base[bkey] if orient == "N" else transformed(self.base[bkey], m, orient)
        self.cache[key] = prep
        return prep


def zones(rules: AP.Rules, preps) -> tuple[dict, dict]:
    """Per layer the depth (nm) from a cell edge within which a shape can meet a neighbour's: the
    layer's spacing + the farthest a shape of that layer reaches beyond its cell box (x: left / right
    edges; y: top / bottom)."""
    ovx: dict = {}
    ovy: dict = {}
    for p in preps:
        shapes = [(ln, r) for _pn, _k, v in p.vars for ln, r in v.shapes] + [(ln, r) for ln, r, _o in p.fixed]
        for ln, r in shapes:
            ovx[ln] = max(ovx.get(ln, 0), -r[0], r[2] - p.w, 0)
            ovy[ln] = max(ovy.get(ln, 0), -r[1], r[3] - p.h, 0)
    zx = {ln: rules.spacing[ln] + ovx.get(ln, 0) for ln in rules.spacing}
    zy = {ln: rules.spacing[ln] + ovy.get(ln, 0) for ln in rules.spacing}
    return zx, zy


# ------------------------------------------------------------------------------------------ analysis
@dataclass
class Inst:
    name: str
    master: str
    orient: str
    x: int
    y: int
    row: str
    prep: CellPrep


def _facing(a, b) -> tuple[str, str]:
    """The sides of box a and of box b that face each other ('LR', 'BT' or both; '*' when they overlap)."""
    sa, sb = "", ""
    if b[0] >= a[2]:
        sa, sb = sa + "R", sb + "L"
    elif b[2] <= a[0]:
        sa, sb = sa + "L", sb + "R"
    if b[1] >= a[3]:
        sa, sb = sa + "T", sb + "B"
    elif b[3] <= a[1]:
        sa, sb = sa + "B", sb + "T"
    return (sa, sb) if sa else ("*", "*")


def _merge_sides(prep, sides: str, zx, zy):
    """The shapes of the given sides as numpy arrays per layer: ({layer: (rects N x 4, var indices N)},
    {layer: rects M x 4}), cached on the prep."""
    import numpy as np
    key = ("np", sides)
    if key in prep.sides:
        return prep.sides[key]
    vs: dict = {}
    fs: dict = {}
    for sd in sides:
        v, f = side_shapes(prep, sd, zx, zy)
        for ln, lst in v.items():
            vs.setdefault(ln, []).extend(lst)
        for ln, lst in f.items():
            fs.setdefault(ln, []).extend(lst)
    def bbox(rs):
        return (min(r[0] for r in rs), min(r[1] for r in rs), max(r[2] for r in rs), max(r[3] for r in rs))

    out = ({ln: (np.array([r for r, _k in lst], dtype=np.int64), np.array([k for _r, k in lst], dtype=np.int64),
                 bbox([r for r, _k in lst])) for ln, lst in vs.items()},
           {ln: (np.array(lst, dtype=np.int64), bbox(lst)) for ln, lst in fs.items()})
    prep.sides[key] = out
    return out


def _apart(a, dx: int, dy: int, b, s: int) -> bool:
    """Bounding boxes a (shifted by dx, dy) and b at least s apart in x or in y."""
    return (a[0] + dx - b[2] >= s or b[0] - a[2] - dx >= s or a[1] + dy - b[3] >= s or b[1] - a[3] - dy >= s)


def _close_matrix(a, b, s: int):
    """Boolean matrix: shape i of a closer than s to shape j of b (or touching); rects as N x 4 arrays."""
    import numpy as np
    dx = np.maximum(np.maximum(b[None, :, 0] - a[:, None, 2], a[:, None, 0] - b[None, :, 2]), 0)
    dy = np.maximum(np.maximum(b[None, :, 1] - a[:, None, 3], a[:, None, 1] - b[None, :, 3]), 0)
    return dx * dx + dy * dy < s * s


def analyse(name: str, placed, lib: Library, rules: AP.Rules, preps: Preps, progress=None) -> dict:
    """Access points, conflicts and the CP-SAT / z3 choice for every signal pin of one placement."""
    import numpy as np
    t0 = time.time()
    insts = []
    for p in placed.placements:
        if p.master not in lib.macros:
            raise InputError(f"{placed.source}: instance {p.name} of cell {p.master}, which is not in the LEF")
        insts.append(Inst(p.name, p.master, p.orient, p.x, p.y, p.row, preps.get(p.master, p.orient, p.x, p.y)))
    zx, zy = zones(rules, list({id(i.prep): i.prep for i in insts}.values()))
    zmax = max(max(zx.values()), max(zy.values()))
    # neighbours: instance boxes within zmax of each other (buckets of 10 um)
    B = 10000
    buckets: dict = {}
    boxes = []
    for ii, inst in enumerate(insts):
        bx = (inst.x, inst.y, inst.x + inst.prep.w, inst.y + inst.prep.h)
        boxes.append(bx)
        for gx in range((bx[0] - zmax) // B, (bx[2] + zmax) // B + 1):
            for gy in range((bx[1] - zmax) // B, (bx[3] + zmax) // B + 1):
                buckets.setdefault((gx, gy), []).append(ii)
    pairs = set()
    for members in buckets.values():
        for a in range(len(members)):
            for c in range(a + 1, len(members)):
                i, j = members[a], members[c]
                bi, bj = boxes[i], boxes[j]
                if bi[0] - zmax < bj[2] and bj[0] - zmax < bi[2] and bi[1] - zmax < bj[3] and bj[1] - zmax < bi[3]:
                    pairs.add((min(i, j), max(i, j)))
    killed: dict = {}                 # (inst, var) -> why
    cross: list = []                  # ((inst, var), (inst, var))
    for i, j in sorted(pairs):
        A, Bn = insts[i], insts[j]
        sa, sb = _facing(boxes[i], boxes[j])
        va, fa = _merge_sides(A.prep, sa, zx, zy)
        vb, fb = _merge_sides(Bn.prep, sb, zx, zy)
        if not va and not vb:
            continue
        for (vx, own, fy, X, Y) in ((va, i, fb, A, Bn), (vb, j, fa, Bn, A)):
            dx, dy = X.x - Y.x, X.y - Y.y                  # X's frame into Y's
            for ln, (rects, ks, bb) in vx.items():
                fixed = fy.get(ln)
                if fixed is None:
                    continue
                s = rules.spacing[ln]
                if _apart(bb, dx, dy, fixed[1], s):
                    continue
                off = np.array([dx, dy, dx, dy], dtype=np.int64)
                hit = _close_matrix(rects + off, fixed[0], s).any(axis=1)
                for k in ks[hit].tolist():
                    killed.setdefault((own, k), f"{ln} within {s / 1000:.3f} of a shape of neighbour {Y.name} ({Y.master})")
        dx, dy = A.x - Bn.x, A.y - Bn.y
        for ln, (ra, ka, bba) in va.items():
            other = vb.get(ln)
            if other is None:
                continue
            rb, kb, bbb = other
            s = rules.spacing[ln]
            if _apart(bba, dx, dy, bbb, s):
                continue
            off = np.array([dx, dy, dx, dy], dtype=np.int64)
            ii, jj = np.nonzero(_close_matrix(ra + off, rb, s))
            for x, y in zip(ka[ii].tolist(), kb[jj].tolist()):
                cross.append(((i, x), (j, y)))
    # components: units (instance, group of its pins joined by intra conflicts) joined by cross conflicts
    parent: dict = {}

    def find(u):
        parent.setdefault(u, u)
        while parent[u] != u:
            parent[u] = parent[parent[u]]
            u = parent[u]
        return u

    def unit(iv):
        i, k = iv
        p = insts[i].prep
        return (i, p.group[p.vars[k][0]])

    for a, b in cross:
        ua, ub = find(unit(a)), find(unit(b))
        if ua != ub:
            parent[max(ua, ub)] = min(ua, ub)
    dirty = {find(unit(iv)) for iv in killed}
    comps: dict = {}
    for ii, inst in enumerate(insts):
        for g in range(len(inst.prep.groups)):
            comps.setdefault(find((ii, g)), []).append((ii, g))
    cross_by: dict = {}
    for a, b in cross:
        cross_by.setdefault(find(unit(a)), []).append((a, b))
    t1 = time.time()
    cache: dict = {}
    chosen: dict = {}                 # (inst, pin) -> (inst, var)
    cores_out, undecided = [], []     # [{"refs", "cpsat", "z3_core"}], [(refs, why)]
    n_models = n_z3 = n_lb = hits = n_inf = n_cores = 0
    for root, units in comps.items():
        solo = len(units) == 1 and root not in dirty
        if solo:
            ii, g = units[0]
            key = (id(insts[ii].prep), g)
            if key in cache:          # the same cell, orientation, track phase and pin group, alone
                hits += 1
                res, pins, at = cache[key]
                for q, v in res.chosen.items():
                    chosen[(ii, pins[q])] = (ii, v[1])
                if res.undecided:
                    undecided.append(([(ii, p) for p in pins], f"{res.why} (as on {at}: the same cell, orientation and track phase)"))
                continue
        names, pvars, cost, refs = [], [], {}, []
        conf = []
        for ii, g in units:
            p = insts[ii].prep
            for pn in p.groups[g]:
                names.append(f"{insts[ii].name} {insts[ii].master} pin {pn}")    # z3's name of the pin
                refs.append((ii, pn))
                vs = [(ii, k) for k in p.pin_vars[pn] if (ii, k) not in killed]
                for v in vs:
                    cost[v] = p.vars[v[1]][2].cost
                pvars.append(vs)
            conf += [((ii, a), (ii, b)) for a, b in p.group_intra[g]]
        conf += cross_by.get(root, [])
        res = AS.solve_component(names, pvars, cost, conf)
        n_models += res.cpsat_models
        n_z3 += res.z3_checks
        n_lb += res.status == "lower-bound"
        n_inf += res.status == "INFEASIBLE"
        n_cores += len(res.cores)
        if solo and not res.cores:    # a core is solved, and named by z3, on each instance of its own
            cache[(id(insts[units[0][0]].prep), units[0][1])] = (res, [pn for _ii, pn in refs],
                                                                insts[units[0][0]].name)
        for q, v in res.chosen.items():
            chosen[refs[q]] = v
        for core, zc in zip(res.cores, res.z3_cores):
            cores_out.append({"refs": [refs[q] for q in core], "cpsat": res.status, "z3_core": zc})
        if res.undecided:
            undecided.append((refs, res.why))
    t2 = time.time()
    # per pin
    in_core = {}
    for ci, core in enumerate(cores_out):
        for ref in core["refs"]:
            in_core[ref] = ci
    und = {ref for c, _why in undecided for ref in c}
    pins = []
    for ii, inst in enumerate(insts):
        p = inst.prep
        for pn, pa in p.access.pins.items():
            alive = [k for k in p.pin_vars[pn] if (ii, k) not in killed]
            legal_pts = {p.vars[k][1] for k in alive}
            rec = {"set": name, "inst": inst.name, "cell": inst.master, "pin": pn, "row": inst.row,
                   "layers": pa.layers, "layer": pa.layers[0] if pa.layers else None,
                   "candidates": pa.candidates, "legal": len(legal_pts), "legal_alone": pa.legal,
                   "chosen": None, "access": None, "cost": None, "kind": None,
                   "accessible": (ii, pn) not in in_core and (ii, pn) not in und}
            c = chosen.get((ii, pn))
            if c is not None:
                _pn, pk, v = p.vars[c[1]]
                pt = pa.points[pk]
                rec["chosen"] = [round((pt.x + inst.x) / 1000, 4), round((pt.y + inst.y) / 1000, 4), pt.layer]
                rec["layer"] = pt.layer
                rec["access"], rec["cost"] = v.access, v.cost
                rec["kind"] = "/".join(COST_KIND[k] for k in pt.kinds)
            if (ii, pn) in in_core:
                rec["core"] = in_core[(ii, pn)]
            pins.append(rec)
    index = {(r["inst"], r["pin"]): r for r in pins}
    cores = []
    for ci, core in enumerate(cores_out):
        members = []
        for ii, pn in core["refs"]:
            r = index[(insts[ii].name, pn)]
            members.append({"inst": r["inst"], "cell": r["cell"], "pin": pn, "row": r["row"],
                            "legal": r["legal"], "candidates": r["candidates"]})
        kind = "no_access" if len(core["refs"]) == 1 and members[0]["legal"] == 0 else "conflict"
        if kind == "no_access":
            m = members[0]
            msg = f"{m['inst']} ({m['cell']}) pin {m['pin']}: no legal access point ({m['candidates']} candidates)"
        else:
            msg = ("no joint choice: " + ", ".join(f"{m['inst']} ({m['cell']}) pin {m['pin']}" for m in members)
                   + " cannot all have an access point (each has one alone)")
        msg += f"; decided by CP-SAT ({core['cpsat']}) and z3 (unsat core: {', '.join(core['z3_core'])})"
        cores.append({"id": ci, "set": name, "check": kind, "pins": members, "message": msg,
                      "decided_by": {"cpsat": core["cpsat"], "z3": "unsat", "z3_core": core["z3_core"]}})
    und_out = []
    for c, why in undecided:
        nm = [f"{insts[ii].name}/{pn}" for ii, pn in c]
        und_out.append({"set": name, "check": "undecided",
                        "pins": [{"inst": insts[ii].name, "cell": insts[ii].master, "pin": pn, "row": insts[ii].row}
                                 for ii, pn in c],
                        "message": f"undecided on {len(c)} pins ({', '.join(nm[:6])}{', ...' if len(nm) > 6 else ''})"
                                   f": {why}",
                        "decided_by": None, "why": why})
    nconf = sum(len(i.prep.intra) for i in insts) + len(cross)
    stats = {"instances": len(insts), "pins": len(pins), "candidates": sum(r["candidates"] for r in pins),
             "accesses": sum(len(i.prep.vars) for i in insts), "accesses_lost_to_neighbours": len(killed),
             "conflicts": nconf, "conflicts_across_cells": len(cross), "components": len(comps),
             "components_solved": len(comps) - hits, "lower_bound_optimal": n_lb, "cpsat_models": n_models,
             "cpsat_infeasible": n_inf, "z3_checks": n_z3, "z3_cores": n_cores,
             "seconds_points": round(t1 - t0, 3), "seconds_solve": round(t2 - t1, 3), "seconds": round(t2 - t0, 3)}
    return {"name": name, "pins": pins, "cores": cores, "undecided": und_out, "stats": stats,
            "_insts": insts, "_killed": killed, "zones": {"x": zx, "y": zy}}


# ------------------------------------------------------------------------------------------ inputs
def def_rules(rules: AP.Rules, def_path) -> AP.Rules:
    """The rules with the DEF's TRACKS (preferred direction of each layer) over the library's grid."""
    tr = AR.def_tracks(def_path)
    if not tr:
        return rules
    layers = []
    for t in rules.grid.layers:
        ax = "X" if t.direction == "VERTICAL" else "Y"
        if t.layer in tr and ax in tr[t.layer]:
            off, pitch = tr[t.layer][ax]
            t = replace(t, offset=off, pitch=pitch, source=f"{def_path} TRACKS {ax} LAYER {t.layer}")
        layers.append(t)
    grid = TrackGrid(tuple(layers), rules.grid.cuts, f"{def_path} TRACKS over {rules.grid.source}", rules.grid.notes)
    return replace(rules, grid=grid)


def parse_row(spec: str, lib: Library) -> list:
    out = []
    for w in spec.split(","):
        w = w.strip()
        if not w:
            continue
        cell, _, o = w.partition(":")
        o = o or "R0"
        if o not in ("R0", "MY", "N", "FN"):
            raise InputError(f"--row {spec!r}: orientation {o} of {cell} is not R0 / MY")
        if cell not in lib.macros:
            raise InputError(f"unknown cell {cell} (--row {spec!r}): not in the LEF")
        out.append((cell, {"R0": "N", "MY": "FN"}.get(o, o)))
    if not out:
        raise InputError(f"--row {spec!r}: no cell")
    return out


def header(lib, lefs, tech, tracks_file, site, rules: AP.Rules, sets: list, plan_info) -> dict:
    return {"check": "access",
            "inputs": {"lef": [str(p) for p in lefs], "tech": [str(p) for p in tech],
                       "tracks_file": None if tracks_file is None else str(tracks_file),
                       "files_read": list(lib.files), "def": [s["def"] for s in sets if s.get("source") == "def"]},
            "site": site.name, "site_size": [site.width, site.height],
            "rule": AP.RULE, "conflict_rule": AP.CONFLICT_RULE, "solver": {
                "cpsat": f"OR-Tools CP-SAT, num_workers 1, random_seed {AS.SEED}, max_number_of_conflicts "
                         f"{AS.CPSAT_MAX_CONFLICTS} per component, no time limit; objective: total cost "
                         f"(per axis 0 on-track, 1 half-track, 2 centre)",
                "z3": f"z3 {_z3_version()}, on every component CP-SAT reports INFEASIBLE: one tracked Boolean "
                      f"per pin ('<inst> <cell> pin <pin>'), conflicts as hard clauses, rlimit {AS.Z3_RLIMIT}; "
                      f"cores shrunk to minimal by deletion; CP-SAT UNKNOWN or z3 unknown: an undecided finding"},
            "rules": rules.describe(), "rows": plan_info}


def _z3_version() -> str:
    try:
        import z3
        return z3.get_version_string()
    except Exception:  # pragma: no cover
        return "?"


def header_text(h: dict) -> str:
    r = h["rules"]
    lines = ["# overrowlint access: access points per pin, one chosen per pin over rows (CP-SAT), cores (z3)",
             f"# LEF: {', '.join(h['inputs']['files_read'])}",
             f"# site: {h['site']} {h['site_size'][0]:.3f} x {h['site_size'][1]:.3f}",
             f"# track grid: {r['tracks']['source']}"]
    for t in r["tracks"]["layers"]:
        ax = "x" if t["direction"] == "VERTICAL" else "y"
        off = "?" if t["offset"] is None else f"{t['offset']:.3f}"
        pit = "?" if t["pitch"] is None else f"{t['pitch']:.3f}"
        lines.append(f"#   {t['layer']} {t['direction'] or '?'} {ax} = {off} + k*{pit}, width "
                     f"{r['width'].get(t['layer'], 0):.3f}, spacing {r['spacing'].get(t['layer'], 0):.3f} ({t['source']})")
    for c in r["tracks"]["cuts"]:
        lines.append(f"#   cut {c['cut']} {c['below']}/{c['above']} spacing {r['spacing'].get(c['cut'], 0):.3f}")
    lines.append(f"# router layers: {', '.join(r['router_layers'])} ({r['sources']['router_layers']})")
    for ln, vs in r["vias"].items():
        lines.append(f"# vias from {ln}: " + ", ".join(v["name"] for v in vs))
    lines.append(f"# manufacturing grid {r['manufacturing_grid']:.3f} ({r['sources']['manufacturing_grid']})")
    for n in r["notes"]:
        lines.append(f"#   note: {n}")
    lines.append(f"# rule: {h['rule']}")
    lines.append(f"# {h['conflict_rule']}")
    lines.append(f"# solver: {h['solver']['cpsat']}; {h['solver']['z3']}")
    lines.append("# pictures (png/core<k>_<set>.png, one per z3 unsat core): the instances of the core's pins and "
                 "their neighbours; green: the cut of a legal point, dark green outline: its landing metal (each legal "
                 "via); red +: a candidate with no legal access; blue: the chosen points of the other pins; grey: "
                 "OBS; solid: the core's pins")
    for s in h["rows"]:
        lines.append(f"# rows: {s['text']}")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------------------ report
def summarise(results: list[dict], seconds: float) -> tuple[dict, dict]:
    per_cell: dict[str, dict] = {}
    for res in results:
        for rec in res["pins"]:
            c = per_cell.setdefault(rec["cell"], {"cell": rec["cell"], "instances": set(), "pins": 0,
                                                  "candidates": 0, "legal": 0, "inaccessible": 0,
                                                  **{f"access__{s}__findings": 0 for s in SUBCHECKS}})
            c["instances"].add((res["name"], rec["inst"]))
            c["pins"] += 1
            c["candidates"] += rec["candidates"]
            c["legal"] += rec["legal"]
            c["inaccessible"] += 0 if rec["accessible"] else 1
        for f in res["cores"] + res["undecided"]:
            for cell in {m["cell"] for m in f["pins"]}:
                per_cell[cell][f"access__{f['check']}__findings"] += 1
    for c in per_cell.values():
        c["instances"] = len(c["instances"])
        c["access__findings"] = sum(c[f"access__{s}__findings"] for s in SUBCHECKS)
    allpins = [r for res in results for r in res["pins"]]
    m = {"access__findings": sum(len(r["cores"]) + len(r["undecided"]) for r in results),
         "access__pins": len(allpins),
         "access__inaccessible_pins": sum(1 for r in allpins if not r["accessible"]),
         "access__seconds": round(seconds, 3),
         "access__instances": sum(r["stats"]["instances"] for r in results),
         "access__candidates": sum(r["candidates"] for r in allpins)}
    for s in SUBCHECKS:
        m[f"access__{s}__findings"] = sum(1 for res in results for f in res["cores"] + res["undecided"] if f["check"] == s)
    m.update(unmet.counts("access", m["access__findings"]))     # the verdict every check states (none owed here)
    return m, dict(sorted(per_cell.items()))


def table(per_cell: dict, results: list[dict]) -> str:
    hdr = ("cell", "instances", "pins", "candidates", "legal", "inaccessible") + SUBCHECKS + ("findings",)
    rows = [hdr]
    for n, c in per_cell.items():
        rows.append((n, str(c["instances"]), str(c["pins"]), str(c["candidates"]), str(c["legal"]),
                     str(c["inaccessible"]), *(str(c[f"access__{s}__findings"]) for s in SUBCHECKS),
                     str(c["access__findings"])))
    wid = [max(len(r[k]) for r in rows) for k in range(len(hdr))]
    lines = ["  ".join(v.ljust(wid[k]) if k == 0 else v.rjust(wid[k]) for k, v in enumerate(r)).rstrip() for r in rows]
    for res in results:
        s = res["stats"]
        lines.append(f"SET {res['name']}: {s['instances']} instances, {s['pins']} pins, {s['candidates']} candidate "
                     f"points, {s['accesses']} legal accesses ({s['accesses_lost_to_neighbours']} lost to neighbours), "
                     f"{s['conflicts']} conflicts ({s['conflicts_across_cells']} across cells), {s['components']} "
                     f"components ({s['components_solved']} distinct solved: {s['lower_bound_optimal']} at their lower "
                     f"bound, {s['cpsat_models']} CP-SAT models ({s['cpsat_infeasible']} INFEASIBLE), "
                     f"{s['z3_checks']} z3 checks ({s['z3_cores']} unsat cores)), {s['seconds']:.2f} s")
        for f in res["cores"] + res["undecided"]:
            png = f" [{f['png']}]" if f.get("png") else ""
            lines.append(f"FINDING {res['name']}: {f['check']}: {f['message']}{png}")
    return "\n".join(lines) + "\n"


def draw_core_png(res: dict, core: dict, rules: AP.Rules, path: Path, size: int = 900) -> list:
    """The instances of the core's pins and their neighbours in the row: outlines, pins and OBS by layer,
    every candidate point of the core's pins (legal: its cut; not legal: a cross), the chosen points of
    the other pins."""
    import klayout.db as db
    from ..plot import Canvas, Style
    insts = res["_insts"]
    names = {m["inst"] for m in core["pins"]}
    idx = [i for i, inst in enumerate(insts) if inst.name in names]
    frame = None
    for i in idx:
        inst = insts[i]
        b = db.Box(inst.x, inst.y, inst.x + inst.prep.w, inst.y + inst.prep.h)
        frame = b if frame is None else frame + b
    near = [k for k, inst in enumerate(insts)
            if db.Box(inst.x, inst.y, inst.x + inst.prep.w, inst.y + inst.prep.h).overlaps(frame.enlarged(1, 1))]
    colours = {"li1": ("#a000a0", "#d080d0"), "met1": ("#0050ff", "#80a8ff"), "met2": ("#b06000", "#e0b080"),
               "met3": ("#006080", "#80c0d0"), "met4": ("#808000", "#d0d080")}
    layers = [ln for ln in rules.routing if ln in colours]
    styles = [("outline", Style("#000000", "#000000", 1, 2))]
    styles += [(f"{ln} obs", Style("#808080", "#c8c8c8", 2)) for ln in layers]
    styles += [(f"{ln} pin", Style(*colours[ln], 3)) for ln in layers]
    styles += [(f"{ln} core pin", Style(colours[ln][0], colours[ln][1], 0, 2)) for ln in layers]
    styles += [("landing metal", Style("#006000", "#006000", 1, 2)),
               ("legal point", Style("#00a000", "#00a000", 0)), ("illegal point", Style("#ff0000", "#ff0000", 0)),
               ("chosen", Style("#0000ff", "#0000ff", 0)), ("label", Style("#000000", "#000000", 1))]
    cv = Canvas("access", styles, T.DBU)
    core_pins = {(m["inst"], m["pin"]) for m in core["pins"]}
    for k in near:
        inst = insts[k]
        p = inst.prep
        ob = db.Box(inst.x, inst.y, inst.x + p.w, inst.y + p.h)
        cv.add("outline", ob)
        frame += ob
        cv.add("label", db.Text(f"{inst.name} {inst.master} {inst.orient}", db.Trans(inst.x + 40, inst.y + p.h - 120)))
        for ln, r, owner in p.fixed:
            if ln not in layers:
                continue
            box = db.Box(*AP.shift(r, inst.x, inst.y))
            if owner is None:
                cv.add(f"{ln} obs", box)
            elif (inst.name, owner) in core_pins:
                cv.add(f"{ln} core pin", box)
            else:
                cv.add(f"{ln} pin", box)
        for pn, pa in p.access.pins.items():
            if (inst.name, pn) in core_pins:
                for pt in pa.points:
                    x, y = pt.x + inst.x, pt.y + inst.y
                    if pt.vars:
                        cuts = {c.name for c in rules.grid.cuts}
                        cut = next((r for ln, r in pt.vars[0].shapes if ln in cuts), pt.vars[0].shapes[0][1])
                        cv.add("legal point", db.Box(*AP.shift(cut, inst.x, inst.y)))
                        for v in pt.vars:     # the landing metal of each legal access (the layer above)
                            top = v.shapes[-1][1]
                            cv.add("landing metal", db.Box(*AP.shift(top, inst.x, inst.y)))
                    else:
                        cv.add("illegal point", db.Box(x - 45, y - 6, x + 45, y + 6))
                        cv.add("illegal point", db.Box(x - 6, y - 45, x + 6, y + 45))
                rb = None
                for ln, rs in p.access.shapes.pins[pn].items():
                    for r in rs:
                        bb = db.Box(*AP.shift(r, inst.x, inst.y))
                        rb = bb if rb is None else rb + bb
                if rb is not None:
                    cv.add("label", db.Text(f"{inst.name}/{pn}", db.Trans(rb.left, rb.top + 40)))
    for rec in res["pins"]:
        if rec["chosen"] and (rec["inst"], rec["pin"]) not in core_pins and rec["inst"] in {insts[k].name for k in near}:
            x, y = to_nm(rec["chosen"][0]), to_nm(rec["chosen"][1])
            cv.add("chosen", db.Box(x - 40, y - 40, x + 40, y + 40))
    frame = frame.enlarged(300, 300)
    cv.add("label", db.Text(f"{core['check']} (CP-SAT {core['decided_by']['cpsat']}, z3 unsat core): "
                            + ", ".join(f"{m['inst']}/{m['pin']}" for m in core["pins"]),
                            db.Trans(frame.left + 40, frame.top - 120)))
    frame = frame.enlarged(0, 200)
    fw, fh = frame.width(), frame.height()
    pw = max(300, int(size * min(fw / max(fh, 1), 4.0)))
    um = [frame.left / 1000, frame.bottom / 1000, frame.right / 1000, frame.top / 1000]
    cv.save(path, db.DBox(*um), pw, size)
    return um


# ------------------------------------------------------------------------------------------ command
def add_arguments(p):
    p.add_argument("lef", nargs="*", help="LEF files (a tech LEF may come first); orl12t: the kit's tech LEF is read first")
    p.add_argument("--tech", action="append", default=None, help="tech LEF (read first): layers, spacings, vias (repeatable)")
    p.add_argument("--kit", help="a kit library: sky130_fd_sc_hd (its LEF, tech LEF, site unithd, make_tracks.tcl)")
    p.add_argument("--site", default=None, help="the rows' site (default: the library's)")
    p.add_argument("--tracks", default=None, help="make_tracks.tcl: track offsets and pitches over the tech LEF's")
    p.add_argument("--layers", default=None, help="router layers LO-HI (default %s-%s)" % T.ACCESS_LAYERS)
    p.add_argument("--def", dest="defs", action="append", default=None, help="a placed DEF: check its rows (repeatable)")
    p.add_argument("--rows", action="store_true", help="also the generated rows (the default when no --def / --row)")
    p.add_argument("--row", action="append", default=None, help="an explicit row CELL[:MY],CELL,... (repeatable; rows stacked)")
    p.add_argument("--cell", action="append", default=None, help="generated rows of these cells only (repeatable)")
    p.add_argument("--row-width", type=float, default=AR.ROW_WIDTH_UM, help="generated row length limit, um")
    p.add_argument("-o", "--outdir", default="build/reports/access", help="report folder")
    p.add_argument("--max-png", type=int, default=20, help="draw at most this many cores (default 20)")


def _inputs(args):
    lefs, tech, site, tracks_file = lef_inputs(args)
    for p in lefs + tech:
        if p.is_dir():
            raise InputError(f"{p}: is a directory, not a LEF file")
        if not p.is_file():
            raise InputError(f"{p}: no such LEF file")
    lib = read_lef(*tech, *lefs)
    if not lib.macros:
        raise InputError(f"no MACRO in {', '.join(map(str, lefs))}")
    if not any(ly.type == "ROUTING" for ly in lib.layers.values()):
        from .grid import is_template_library
        if not is_template_library(lib):
            raise InputError(f"{', '.join(map(str, lefs))}: no routing LAYER: give the library's tech LEF with --tech")
        tl = T.kit_path(*T.HD_TLEF)
        if not tl.is_file():
            raise NoKitError(f"{tl} is missing (set PDK_ROOT): {T.LIBRARY}'s LEF is read after the kit tech LEF")
        tech = [tl]
        lib = read_lef(*tech, *lefs)
    return lib, lefs, tech, site, tracks_file


def run(args) -> int:
    lib, lefs, tech, site, tracks_file = _inputs(args)
    layers = None
    if args.layers:
        parts = args.layers.split("-")
        if len(parts) != 2 or not all(parts):
            raise InputError(f"--layers {args.layers!r}: give LO-HI, e.g. met1-met4")
        layers = (parts[0], parts[1])
    rules = AP.make_rules(lib, tracks_file, layers)
    s, _rows = resolve_sites(lib, site)
    defs = [Path(d) for d in (args.defs or [])]
    for d in defs:
        if d.is_dir():
            raise InputError(f"{d}: is a directory, not a DEF file")
        if not d.is_file():
            raise InputError(f"{d}: no such DEF file")
    out = report_dir(Path(args.outdir))
    if args.cell:
        for c in args.cell:
            if c not in lib.macros:
                raise InputError(f"unknown cell {c}")
    explicit = [parse_row(r, lib) for r in (args.row or [])]
    generated = args.rows or (not defs and not explicit)

    def log(msg):
        print(f"overrowlint access: {msg}", file=sys.stderr)

    t0 = time.time()
    preps = Preps(rules, lib)
    sets, plan_info = [], []
    if generated:
        cells, multi, skipped = AR.row_cells(lib, s.name)
        if args.cell:
            keep = set(args.cell)
            cells, multi = [c for c in cells if c in keep], [c for c in multi if c in keep]
            if not cells and not multi:
                raise InputError(f"none of the cells {', '.join(args.cell)} stands in a row of site {s.name}")
        pre = {}
        for i, c in enumerate(cells, 1):
            if len(cells) > 20 and (i == 1 or i % 50 == 0 or i == len(cells)):
                log(f"cell {i} of {len(cells)}")
            for o in ("N", "FN"):
                pre[(c, o)] = preps.get(c, o, 0, 0)
        limit = int(args.row_width * 1000)
        plan = AR.plan_rows(cells, pre, rules.spacing, {c: to_nm(lib.macros[c].width) for c in cells}, limit,
                            lambda i, n, ln: log(f"pair interactions: layer {i} of {n} ({ln})")) if cells else \
            AR.RowPlan([], 0, 0, 0, 0, 0, True)
        rows = plan.rows + AR.multi_rows(multi, lib, s.name, len(plan.rows), limit)
        placed = AR.placed_rows(rows, lib, s.name)
        def_path = out / "access_rows.def"
        info = {"set": "generated", "cells": len(cells), "multi_row_cells": multi, "items": plan.items,
                "skipped": skipped, "pairs": plan.pairs, "interacting_pairs": plan.interacting,
                "needed_pairs": plan.needed, "covered_pairs": plan.covered, "rows": len(rows),
                "instances": len(placed.placements), "exhaustive": plan.exhaustive,
                "needed": [[f"{a[0]}:{'MY' if a[1] == 'FN' else 'R0'}", f"{b[0]}:{'MY' if b[1] == 'FN' else 'R0'}"]
                           for a, b in plan.needed_pairs],
                "text": (f"generated: {len(cells)} one-row cells x (R0, MY) = {plan.items} items, {plan.pairs} ordered "
                         f"pairs; " + ("every one side by side (an Euler circuit)" if plan.exhaustive else
                                       f"{plan.interacting} interact, {plan.needed} need a joint solve ({plan.covered} "
                                       f"side by side in the rows); the others have one exactly when each cell has one "
                                       f"alone (access_rows: every touched pin escapes)")
                         + (f"; {len(multi)} cells several rows high, every ordered pair of them side by side in "
                            f"rows of their own" if multi else "")
                         + f"; {len(rows)} rows N / FS, {len(placed.placements)} instances; "
                         f"{len(skipped)} cells in no row (another height or class)")}
        plan_info.append(info)
        log(f"generated rows: {info['text'][:220]}")
        res = analyse("generated", placed, lib, rules, preps)
        AR.write_rows_def(rows, [*tech, *lefs], s.name, def_path, tracks_file, lib=lib)
        res["def"], res["source"] = str(def_path), "generated"
        res["rows"] = _rows_of(res)
        sets.append(res)
    if explicit:
        placed = AR.placed_rows(explicit, lib, s.name, "rows")
        res = analyse("rows", placed, lib, rules, preps)
        def_path = out / "access_rows_explicit.def"
        AR.write_rows_def(explicit, [*tech, *lefs], s.name, def_path, tracks_file, lib=lib)
        res["def"], res["source"] = str(def_path), "explicit"
        res["rows"] = _rows_of(res)
        plan_info.append({"set": "rows", "text": "explicit: " + " | ".join(",".join(f"{c}:{o}" for c, o in r) for r in explicit)})
        sets.append(res)
    for d in defs:
        placed = AR.read_placed(d)
        res = analyse(d.stem, placed, lib, def_rules(rules, d), Preps(def_rules(rules, d), lib))
        res["def"], res["source"] = str(d), "def"
        res["rows"] = _rows_of(res)
        plan_info.append({"set": d.stem, "text": f"{d.stem}: the rows of {d} ({len(placed.rows)} rows, "
                                                 f"{len(placed.placements)} placed instances)"})
        sets.append(res)
    seconds = time.time() - t0
    metrics, per_cell = summarise(sets, seconds)
    head = header(lib, lefs, tech, tracks_file, s, rules, sets, plan_info)
    try:
        pngdir = out / "png"
        if pngdir.exists():
            for old in pngdir.glob("*.png"):
                old.unlink()
        n = 0
        for res in sets:
            for core in res["cores"]:
                if n >= max(args.max_png, 0):
                    break
                png = pngdir / f"core{n}_{res['name']}.png"
                core["png_frame"] = draw_core_png(res, core, rules, png)
                core["png"] = f"png/{png.name}"
                n += 1
        doc = {**head, "metrics": metrics, "cells": per_cell,
               "sets": [{"name": r["name"], "source": r["source"], "def": r["def"], "rows": r["rows"],
                         "stats": r["stats"], "findings": r["cores"] + r["undecided"]} for r in sets],
               "pins": [p for r in sets for p in r["pins"]]}
        big = len(doc["pins"]) > 5000           # a large report is written compact
        (out / "access.json").write_text(json.dumps(doc, indent=None if big else 1, sort_keys=True) + "\n")
        (out / "access.txt").write_text(header_text(head) + table(per_cell, sets)
                                        + "".join(f"{k} {v}\n" for k, v in metrics.items()))
    except OSError as exc:
        raise InputError(f"-o {out}: cannot write the report: {exc.strerror or exc}") from None
    print(f"overrowlint access: {metrics['access__pins']} pins in {metrics['access__instances']} instances "
          f"({', '.join(r['name'] for r in sets)}), {metrics['access__inaccessible_pins']} inaccessible, "
          f"{metrics['access__findings']} findings (" + ", ".join(f"{c} {metrics[f'access__{c}__findings']}" for c in SUBCHECKS)
          + f"), {metrics['access__seconds']:.2f} s; report {out / 'access.json'}")
    return 1 if metrics["access__findings"] else 0


def _rows_of(res: dict) -> list:
    rows: dict[str, list] = {}
    for inst in res["_insts"]:
        rows.setdefault(inst.row, []).append(inst)
    return [{"row": r, "instances": [[i.name, i.master, i.orient, i.x / 1000, i.y / 1000]
                                     for i in sorted(v, key=lambda i: i.x)]} for r, v in rows.items()]
