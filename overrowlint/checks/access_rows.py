"""Rows of neighbours for `overrowlint access`: generated rows in which every cell meets every other
cell on its left and on its right, plain (R0) and mirrored (MY); the rows of a placed DEF; and a DEF
writer for the generated rows (so that OpenROAD reads the same rows).

Items are (cell, R0) and (cell, MY); a pair (A | B) is A's right edge against B's left edge as placed.
A small library (at most EXHAUSTIVE_ITEMS items) gets every ordered pair literally, itself included:
an Euler circuit of the complete graph of items (n * n + 1 cells). A larger one is reduced exactly,
pair by pair, instead of by abut's edge-profile classes: those class GDS shapes within a DRC distance
of the edge, while a cell's access points depend on its whole pins and the track phase, so two edges
of one abut class can hold different access points (the classes are not valid here). The test:
  interaction  an access of A and one of B closer than their layer's spacing (a conflict), or an
               access of one within spacing of a pin / OBS shape of the other (that access is lost);
  escape       a pin touched by the pair's interactions escapes when it has an access in no
               interaction of the pair and in conflict with no access of another pin of its own cell.
When every touched pin on both sides escapes (or nothing interacts), the pair has a joint choice
exactly when each cell has one alone: move the touched pins to their escapes. Every other pair is
needed: the rows chain the needed pairs (each adjacency one needed pair where one is left, a jump
otherwise) and hold every item at least once. Exact for pairs; a row also puts three or more cells
side by side, and what it finds there is a real finding of that row, but rows do not try every triple.
Rows alternate N / FS as a placer's do (R0 / MY stand as N / FN, or FS / S in a flipped row), cut at
ROW_WIDTH_UM (the next row repeats the cell at the cut, so the cut pair stays side by side).
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import InputError
from ..lefread import Library, read_lef, to_nm
from .grid import resolve_grid, resolve_sites
from .wells import Placed, Placement, read_def

FLIPPED = {"N": "FS", "FN": "S"}
EXHAUSTIVE_ITEMS = 24           # up to this many items (cell, R0 / MY): every ordered pair literally
ROW_WIDTH_UM = 200.0            # a generated row is cut at this width (the next row repeats its last cell)


def row_cells(lib: Library, site: str) -> tuple[list[str], list[str], dict[str, str]]:
    """The cells generated rows hold: one row high (the site's height), and a whole number of rows high
    (double-height cells, which stand in a pair of rows N / FS); CLASS CORE ..., a whole number of sites
    wide. Returns (single, multi, {cell: why it is left out})."""
    s = lib.sites[site]
    h, sw = to_nm(s.height), to_nm(s.width)
    single, multi, skipped = [], [], {}
    for n in sorted(lib.macros):
        m = lib.macros[n]
        if not m.cls.startswith("CORE"):
            skipped[n] = f"CLASS {m.cls or '-'} is not a core cell"
        elif m.width is None or m.height is None:
            skipped[n] = "no SIZE"
        elif to_nm(m.width) % sw or to_nm(m.width) <= 0:
            skipped[n] = f"width {m.width:.3f} is not a whole number of sites"
        elif to_nm(m.height) == h:
            single.append(n)
        elif to_nm(m.height) % h == 0:
            multi.append(n)
        else:
            skipped[n] = f"height {m.height:.3f} is not a whole number of rows ({s.height:.3f}, site {site})"
    return single, multi, skipped


# ------------------------------------------------------------------------------------------ pairs
def _edge_shapes(prep, side: str):
    """Accesses and fixed shapes of one edge in edge coordinates (u = distance into the cell from the edge,
    negative beyond it): ([(layer, (u1, y1, u2, y2), var index)], [(layer, (u1, y1, u2, y2))])."""
    w = prep.w

    def u(r):
        return (r[0], r[1], r[2], r[3]) if side == "L" else (w - r[2], r[1], w - r[0], r[3])

    vs = [(ln, u(r), k) for k, (_pn, _pk, v) in enumerate(prep.vars) for ln, r in v.shapes]
    fs = [(ln, u(r)) for ln, r, _o in prep.fixed]
    return vs, fs


def pair_interactions(preps: dict, spacing: dict, progress=None) -> dict:
    """(A, B) -> [("conflict", a, b) | ("lost", side "A"/"B", var)] for every pair of items that interact
    (A's right edge against B's left edge), over all items of `preps` ({item: CellPrep}). Per layer, the
    accesses near an edge sorted by y; each shape of the other side is checked against a y window of
    them at once (numpy)."""
    import numpy as np
    items = sorted(preps)
    right = {it: _edge_shapes(preps[it], "R") for it in items}
    left = {it: _edge_shapes(preps[it], "L") for it in items}
    reach: dict = {}                  # how far shapes reach beyond an edge, per layer, largest
    for side in (right, left):
        for vs, fs in side.values():
            for ln, r, *_ in vs + fs:
                reach[ln] = max(reach.get(ln, 0), -r[0], 0)
    out: dict = {}
    layers = sorted(spacing)
    for n, ln in enumerate(layers, 1):
        s = spacing[ln]
        lim = s + reach.get(ln, 0)

        def near_vars(side):
            lst = [(r, it, k) for it in items for l2, r, k in side[it][0] if l2 == ln and r[0] < lim]
            lst.sort(key=lambda t: t[0][1])
            arr = np.array([t[0] for t in lst], dtype=np.int64).reshape(-1, 4)
            return lst, arr

        lv, la = near_vars(left)
        rv, ra = near_vars(right)
        maxh = int(max([0] + [int((a[:, 3] - a[:, 1]).max()) for a in (la, ra) if len(a)]))

        def hits(a, arr):
            """Indices of arr's shapes (the other side) within s of shape a (edge coordinates facing)."""
            if not len(arr):
                return []
            i = int(np.searchsorted(arr[:, 1], a[1] - s - maxh, "left"))
            j = int(np.searchsorted(arr[:, 1], a[3] + s, "right"))
            if i >= j:
                return []
            b = arr[i:j]
            dx = np.maximum(np.maximum(a[0] + b[:, 0], -(a[2] + b[:, 2])), 0)
            dy = np.maximum(np.maximum(b[:, 1] - a[3], a[1] - b[:, 3]), 0)
            ok = (dx < s) & (dy < s) & (dx * dx + dy * dy < s * s)
            return (np.nonzero(ok)[0] + i).tolist()

        for a, ita, ka in rv:                           # access x access
            for m in hits(a, la):
                _b, itb, kb = lv[m]
                out.setdefault((ita, itb), []).append(("conflict", ka, kb))
        for it in items:                                # fixed shape x access of the other side
            for l2, f in right[it][1]:
                if l2 == ln and f[0] < lim:
                    for m in hits(f, la):
                        _b, itb, kb = lv[m]
                        out.setdefault((it, itb), []).append(("lost", "B", kb))
            for l2, f in left[it][1]:
                if l2 == ln and f[0] < lim:
                    for m in hits(f, ra):
                        _a, ita, ka = rv[m]
                        out.setdefault((ita, it), []).append(("lost", "A", ka))
        if progress:
            progress(n, len(layers), ln)
    return out


def needed(pa, pb, inter: list) -> bool:
    """Does the pair need a joint solve (module doc: some touched pin without an escape)?"""
    touched = {"A": set(), "B": set()}
    for t in inter:
        if t[0] == "conflict":
            touched["A"].add(t[1])
            touched["B"].add(t[2])
        else:
            touched[t[1]].add(t[2])
    for side, prep in (("A", pa), ("B", pb)):
        clean = _clean(prep)
        for pin in {prep.vars[k][0] for k in touched[side]}:
            if not clean[pin] - touched[side]:
                return True
    return False


def _clean(prep) -> dict:
    """pin -> its accesses in conflict with no access of another pin of the cell (cached on the prep)."""
    c = getattr(prep, "_clean", None)
    if c is None:
        busy = {i for pr in prep.intra for i in pr}
        c = {pn: set() for pn in prep.access.pins}
        for k, (pn, _pk, _v) in enumerate(prep.vars):
            if k not in busy:
                c[pn].add(k)
        prep._clean = c
    return c


@dataclass
class RowPlan:
    rows: list              # [[(cell, "N" / "FN"), ...], ...] (orientation as in an N row)
    items: int
    pairs: int              # ordered pairs of items
    interacting: int        # pairs with an interaction
    needed: int             # pairs that need a joint solve (in the rows)
    covered: int            # needed pairs side by side in the rows
    exhaustive: bool = False
    needed_pairs: list = field(default_factory=list)


def plan_rows(cells: list[str], preps: dict, spacing: dict, widths: dict[str, int],
              row_width: int | None = None, progress=None) -> RowPlan:
    """Rows holding every needed pair of items side by side (module doc)."""
    items = [(c, o) for c in cells for o in ("N", "FN")]
    limit = row_width or int(ROW_WIDTH_UM * 1000)
    if len(items) <= EXHAUSTIVE_ITEMS:
        rows = _cut_rows(euler_chain(items), widths, limit)
        n = len(items) ** 2
        return RowPlan(rows, len(items), n, n, n, n, True)
    inter = pair_interactions({it: preps[it] for it in items}, spacing, progress)
    need = sorted(k for k, v in inter.items() if needed(preps[k[0]], preps[k[1]], v))
    todo: dict = {}
    for a, b in need:
        todo.setdefault(a, []).append(b)
    for v in todo.values():
        v.reverse()                    # pop() takes them in order
    chain, seen, cur = [], set(), None
    while True:
        nxt = None
        if cur is not None and todo.get(cur):
            nxt = todo[cur].pop()
        if nxt is None:
            starts = [it for it in items if todo.get(it)]
            if starts:
                nxt = min(starts, key=lambda it: (it in seen, it))
            else:
                rest = [it for it in items if it not in seen]
                if not rest:
                    break
                nxt = rest[0]
            if cur is not None and nxt in todo.get(cur, ()):
                todo[cur].remove(nxt)
        chain.append(nxt)
        seen.add(nxt)
        cur = nxt
    rows = _cut_rows(chain, widths, limit)
    adj = {(r[k], r[k + 1]) for r in rows for k in range(len(r) - 1)}
    return RowPlan(rows, len(items), len(items) ** 2, len(inter), len(need), sum(1 for p in need if p in adj),
                   False, need)


def euler_chain(items: list) -> list:
    """A sequence in which every ordered pair (a, b) of items, a == b included, stands side by side once:
    an Euler circuit of the complete directed graph with loops (Hierholzer), n * n + 1 long."""
    n = len(items)
    nxt = [0] * n                      # next unused successor of each vertex
    stack, out = [0], []
    while stack:
        v = stack[-1]
        if nxt[v] < n:
            nxt[v] += 1
            stack.append(nxt[v] - 1)
        else:
            out.append(stack.pop())
    return [items[k] for k in reversed(out)]


def _cut_rows(chain: list, widths: dict[str, int], limit: int) -> list[list]:
    """Rows of at most `limit` nm; a row cut inside a chain repeats its last cell at the next row's start."""
    rows, cur, width = [], [], 0
    for it in chain:
        w = widths[it[0]]
        if cur and width + w > limit:
            rows.append(cur)
            last = cur[-1]
            cur, width = [last], widths[last[0]]
        cur.append(it)
        width += w
    if cur:
        rows.append(cur)
    return rows


# ------------------------------------------------------------------------------------------ placements
def placed_rows(rows: list[list], lib: Library, site: str, name: str = "generated") -> Placed:
    """Row i at y = i * height, N / FS alternately, cells abutted from x = 0. A cell k rows high stands in
    an N row and covers the k - 1 rows above it (those must be empty lists)."""
    s = lib.sites[site]
    h = to_nm(s.height)
    out = Placed(name, [])
    covered: dict[int, str] = {}
    for i, row in enumerate(rows):
        orient_row = "N" if i % 2 == 0 else "FS"
        if row and i in covered:
            raise InputError(f"row {i + 1} is covered by the {covered[i]} below it: it must be empty")
        x = 0
        for k, it in enumerate(row):
            cell, o = (it, "N") if isinstance(it, str) else it
            o = {"R0": "N", "MY": "FN"}.get(o, o)
            if cell not in lib.macros:
                raise InputError(f"unknown cell {cell} (row {i + 1}): not in the LEF")
            m = lib.macros[cell]
            if m.width is None or m.height is None or to_nm(m.height) % h:
                raise InputError(f"cell {cell} (row {i + 1}) is not a whole number of rows ({s.height:.3f}) high")
            rows_high = to_nm(m.height) // h
            if rows_high > 1:
                if orient_row != "N":
                    raise InputError(f"cell {cell} is {rows_high} rows high: it stands in an N row, not row {i + 1}")
                for j in range(i + 1, i + rows_high):
                    covered[j] = f"{rows_high}-row cell {cell}"
            po = o if orient_row == "N" else FLIPPED.get(o, o)
            out.placements.append(Placement(f"r{i}_{k}", cell, x, i * h, po, f"ROW_{i}"))
            x += to_nm(m.width)
        out.rows.append((f"ROW_{i}", i * h, orient_row))
    width = max((p.x + to_nm(lib.macros[p.master].width) for p in out.placements), default=0)
    top = max([len(rows) * h] + [p.y + to_nm(lib.macros[p.master].height) for p in out.placements])
    while len(out.rows) * h < top:
        i = len(out.rows)
        out.rows.append((f"ROW_{i}", i * h, "N" if i % 2 == 0 else "FS"))
    out.die = (0, 0, width, top)
    return out


def multi_rows(multi: list[str], lib: Library, site: str, start: int, limit: int) -> list[list]:
    """Rows of the cells several rows high (each R0 and MY, every ordered pair side by side: an Euler
    circuit), from row `start` (made even), each followed by the empty rows it covers."""
    if not multi:
        return []
    h = to_nm(lib.sites[site].height)
    rows: list = [[]] if start % 2 else []
    items = [(c, o) for c in multi for o in ("N", "FN")]
    k = max(to_nm(lib.macros[c].height) // h for c in multi)
    k += k % 2                      # keep the next one in an N row
    for r in _cut_rows(euler_chain(items), {c: to_nm(lib.macros[c].width) for c in multi}, limit):
        rows.append(r)
        rows += [[] for _ in range(k - 1)]
    return rows


_TRACKS = re.compile(r"^\s*TRACKS\s+([XY])\s+(-?\d+)\s+DO\s+(\d+)\s+STEP\s+(\d+)\s+LAYER\s+(.+?)\s*;", re.M)
_UNITS = re.compile(r"^\s*UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;", re.M)


def def_tracks(path: str | Path) -> dict[str, dict[str, tuple[int, int]]]:
    """TRACKS of a DEF: layer -> {"X"/"Y": (start nm, step nm)} (the first pattern per layer and axis)."""
    text = Path(path).read_text(encoding="utf-8", errors="replace")
    m = _UNITS.search(text)
    units = int(m.group(1)) if m else 1000
    out: dict = {}
    for ax, start, _do, step, layers in _TRACKS.findall(text):
        for ln in layers.split():
            if ln.upper() in ("LAYER", "MASK", "SAMEMASK"):
                continue
            out.setdefault(ln, {}).setdefault(ax, (int(start) * 1000 // units, int(step) * 1000 // units))
    return out


def read_placed(path: str | Path) -> Placed:
    return read_def(path)


# ------------------------------------------------------------------------------------------ DEF
def _track_pairs(lib: Library, tracks_file=None) -> dict[str, dict[str, tuple[int, int]]]:
    """Per routing layer, its X and Y tracks (offset, pitch nm): the tech LEF's PITCH / OFFSET pairs,
    the preferred direction from the library's grid (make_tracks.tcl when given, both axes)."""
    grid = resolve_grid(lib, tracks_file)
    out: dict = {}
    for t in grid.layers:
        ly = lib.layers.get(t.layer)
        per = {}
        if ly is not None and ly.pitch is not None and ly.offset is not None:
            per["X"] = (to_nm(ly.offset[0]), to_nm(ly.pitch[0]))
            per["Y"] = (to_nm(ly.offset[1]), to_nm(ly.pitch[1]))
        if t.offset is not None and t.pitch is not None:
            per["X" if t.direction == "VERTICAL" else "Y"] = (t.offset, t.pitch)
        out[t.layer] = per
    if tracks_file:
        for line in Path(tracks_file).read_text(encoding="utf-8").splitlines():
            w = line.split("#", 1)[0].split()
            if len(w) >= 10 and w[0] == "make_tracks" and w[1] in out:
                o = dict(zip(w[2::2], w[3::2]))
                try:
                    out[w[1]]["X"] = (to_nm(float(o["-x_offset"])), to_nm(float(o["-x_pitch"])))
                    out[w[1]]["Y"] = (to_nm(float(o["-y_offset"])), to_nm(float(o["-y_pitch"])))
                except (KeyError, ValueError):
                    pass
    return out


def write_rows_def(rows: list[list], lef_paths: list, site: str | None, path: str | Path,
                   tracks_file=None, design: str = "access_rows", nets: bool = True, lib: Library | None = None) -> Path:
    """A DEF of generated rows: rows[i] a list of cells (name, or (name, orientation) with N / FN, R0 / MY
    as in an N row); row i at y = i * height, N / FS alternately, cells abutted from x = 0 on the site
    grid; DIEAREA = the rows, ROWs of the site, TRACKS = the library's grid (tech LEF, make_tracks.tcl
    when given), every signal pin on a net of its own (nets=True) so that a router takes its pins.
    `lib`: the library already read from lef_paths (else they are read)."""
    lib = lib if lib is not None else read_lef(*lef_paths)
    s, _rows = resolve_sites(lib, site)
    placed = placed_rows(rows, lib, s.name)
    x1, y1, x2, y2 = placed.die
    sw = to_nm(s.width)
    lines = ["VERSION 5.8 ;", 'DIVIDERCHAR "/" ;', 'BUSBITCHARS "[]" ;', f"DESIGN {design} ;",
             "UNITS DISTANCE MICRONS 1000 ;", f"DIEAREA ( {x1} {y1} ) ( {x2} {y2} ) ;"]
    for name, y, o in placed.rows:
        lines.append(f"ROW {name} {s.name} 0 {y} {o} DO {max(1, x2 // sw)} BY 1 STEP {sw} 0 ;")
    for ln, per in _track_pairs(lib, tracks_file).items():
        for ax in ("X", "Y"):
            if ax not in per:
                continue
            off, pitch = per[ax]
            hi = x2 if ax == "X" else y2
            n = max(1, (hi - off) // pitch + 1) if hi >= off else 1
            lines.append(f"TRACKS {ax} {off} DO {n} STEP {pitch} LAYER {ln} ;")
    lines.append(f"COMPONENTS {len(placed.placements)} ;")
    for p in placed.placements:
        lines.append(f"- {p.name} {p.master} + PLACED ( {p.x} {p.y} ) {p.orient} ;")
    lines.append("END COMPONENTS")
    if nets:
        netlines = []
        for p in placed.placements:
            m = lib.macros[p.master]
            for pn in sorted(m.pins):
                if m.pins[pn].use in ("POWER", "GROUND"):
                    continue
                netlines.append(f"- n_{p.name}_{pn} ( {p.name} {pn} ) ;")
        lines.append(f"NETS {len(netlines)} ;")
        lines += netlines
        lines.append("END NETS")
    lines.append("END DESIGN")
    path = Path(path)
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("\n".join(lines) + "\n")
    except OSError as exc:
        raise InputError(f"{path}: cannot write the DEF: {exc.strerror or exc}") from None
    return path
