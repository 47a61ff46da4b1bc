"""The one GDS of `overrowlint abut`: every representative pair, every cell of the library between two
tap cells, and every cell alone.

Pairs stand in blocks of three rows, R0 / MX / R0 (the middle row flipped about the shared VPWR rail,
the top row sharing the VGND rail with it), each row

    tap | L1 R1 | tap    <gap>    tap | L2 R2 | tap    <gap>    ...

with the same pairs at the same x in all three rows (so a pair meets its own mirror image across both
rails, and every cell has a tap beside it: the well-tap and latch-up rules stay quiet). Groups and
blocks are separated by `gap` (more than twice the largest rule distance plus overhang), so nothing
acts from one group on another. Every cell of the library also stands between two tap cells

    tap | C | tap    <gap>    tap | D | tap    <gap>    ...

in blocks of the same three rows (so every cell is checked, not only the representatives: a cell's own
errors need the cell itself), and alone (three rows R0 / MX / R0 of itself, no neighbour, `gap` from
anything): a marker there is the reference for the cell's own (alone, no tap biases its wells).

Blocks are grouped into chunks (cells abut_chunk<k> of the top cell abut, all at the origin); each
DRC engine runs once per chunk. Every placement and every abutment edge is recorded, so a marker
maps back to the placement under it and to the edge beside it.
"""
from __future__ import annotations

import json
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

# orientation name -> (rotation code, mirror about the x axis first), as overrowlint.signoff.arrays
ORIENT = {"R0": (0, False), "MX": (0, True), "MY": (2, True), "R180": (2, False)}
FLIP_X = {"R0": "MX", "MY": "R180", "MX": "R0", "R180": "MY"}
TOP = "abut"


@dataclass
class Placement:
    cell: str
    orient: str
    block: int
    row: int
    trans: kdb.Trans          # DBU, into the top cell
    box: kdb.Box              # transformed outline (DBU)
    role: str                 # tap / left / right (a pair) / cell (between two taps) / lone
    group: int | None = None  # index into Plan.groups


@dataclass
class Edge:
    block: int
    x: int                    # DBU
    left: int | None          # placement index (row 0); None: the open end of a group
    right: int | None
    y0: int                   # the block's rows: y0 .. y1 (DBU)
    y1: int


@dataclass
class Block:
    kind: str                 # pairs / cells / lone
    y0: int
    y1: int
    x1: int
    chunk: int = 0
    placements: list[int] = field(default_factory=list)
    edges: list[int] = field(default_factory=list)


@dataclass
class Plan:
    dbu: float
    height: int
    gap: int
    placements: list[Placement] = field(default_factory=list)
    edges: list[Edge] = field(default_factory=list)
    blocks: list[Block] = field(default_factory=list)
    groups: list[dict] = field(default_factory=list)     # {left: (cell, orient), right: (cell, orient), id}
    chunks: list[str] = field(default_factory=list)

    def to_json(self) -> dict:
        um = self.dbu
        return {
            "height_um": self.height * um, "gap_um": self.gap * um, "chunks": self.chunks,
            "groups": self.groups,
            "placements": [{"cell": p.cell, "orient": p.orient, "block": p.block, "row": p.row, "role": p.role,
                            "group": p.group,
                            "box": [round(v * um, 4) for v in (p.box.left, p.box.bottom, p.box.right, p.box.top)]}
                           for p in self.placements],
            "edges": [{"block": e.block, "x": round(e.x * um, 4), "left": e.left, "right": e.right}
                      for e in self.edges],
        }


def _trans(src: kdb.Layout, outlines: dict, name: str, orient: str, x: int, y: int) -> tuple[kdb.Trans, kdb.Box]:
    """Place `name` so that its transformed outline has its lower-left corner at (x, y)."""
    rot, mirror = ORIENT[orient]
    t0 = kdb.Trans(rot, mirror, 0, 0)
    ob = outlines[name].transformed(t0)
    t = kdb.Trans(rot, mirror, x - ob.left, y - ob.bottom)
    return t, outlines[name].transformed(t)


def plan(src: kdb.Layout, outlines: dict[str, kdb.Box], height: int, tap: str,
         groups: list[dict], lone: list[str], gap: int, row_limit: int, n_chunks: int,
         single: list[str] = ()) -> Plan:
    """Positions of every placement. `groups`: [{left: (cell, orient), right: (cell, orient), ...}];
    `single`: cells each placed tap | C | tap; `lone`: cells each placed alone."""
    p = Plan(src.dbu, height, gap, groups=list(groups))
    y = 0

    def put(block: int, cell: str, orient: str, row: int, x: int, role: str, gi=None) -> Placement:
        o = FLIP_X[orient] if row % 2 else orient
        t, box = _trans(src, outlines, cell, o, x, p.blocks[block].y0 + row * height)
        pl = Placement(cell, o, block, row, t, box, role, gi)
        p.placements.append(pl)
        p.blocks[block].placements.append(len(p.placements) - 1)
        return pl

    def tapped(kind: str, seqs: list) -> None:
        """Blocks of groups tap | ... | tap, `gap` apart; seqs: [(group index or None, [(role, (cell, orient))])]."""
        nonlocal y
        k = 0
        while k < len(seqs):
            b = Block(kind, y, y + 3 * height, 0)
            p.blocks.append(b)
            bi = len(p.blocks) - 1
            x = 0
            first = True
            while k < len(seqs):
                gi, mid = seqs[k]
                seq = [("tap", (tap, "R0")), *mid, ("tap", (tap, "R0"))]
                w = sum(outlines[c].width() for _r, (c, _o) in seq)
                if not first and x + w > row_limit:
                    break
                first = False
                row0: list[int] = []
                for role, (c, o) in seq:
                    for r in range(3):
                        pl = put(bi, c, o, r, x, role, gi)
                        if r == 0:
                            row0.append(len(p.placements) - 1)
                    x = pl.box.right
                first_pl, last_pl = p.placements[row0[0]], p.placements[row0[-1]]
                p.edges.append(Edge(bi, first_pl.box.left, None, row0[0], b.y0, b.y1))      # open end
                b.edges.append(len(p.edges) - 1)
                for a, c in zip(row0, row0[1:]):
                    p.edges.append(Edge(bi, p.placements[a].box.right, a, c, b.y0, b.y1))
                    b.edges.append(len(p.edges) - 1)
                p.edges.append(Edge(bi, last_pl.box.right, row0[-1], None, b.y0, b.y1))      # open end
                b.edges.append(len(p.edges) - 1)
                x += gap
                k += 1
            b.x1 = x - gap
            y = b.y1 + gap

    # pair blocks: groups tap | L R | tap
    tapped("pairs", [(gi, [("left", g["left"]), ("right", g["right"])]) for gi, g in enumerate(groups)])
    # cell blocks: every cell between two taps
    tapped("cells", [(None, [("cell", (c, "R0"))]) for c in single])
    # lone blocks: each cell alone, `gap` apart
    i = 0
    while i < len(lone):
        b = Block("lone", y, y + 3 * height, 0)
        p.blocks.append(b)
        bi = len(p.blocks) - 1
        x = 0
        first = True
        while i < len(lone):
            w = outlines[lone[i]].width()
            if not first and x + w > row_limit:
                break
            for r in range(3):
                pl = put(bi, lone[i], "R0", r, x, "lone")
            x = pl.box.right + gap
            first = False
            i += 1
        b.x1 = x - gap
        y = b.y1 + gap
    # chunks: consecutive blocks of about equal area
    n = max(1, min(n_chunks, len(p.blocks)))
    area = [(b.x1 + 1) * (b.y1 - b.y0) for b in p.blocks]
    total, acc, k = sum(area), 0, 0
    for bi, b in enumerate(p.blocks):
        b.chunk = min(n - 1, int(acc * n / total)) if total else 0
        acc += area[bi]
    p.chunks = [f"{TOP}_chunk{k}" for k in range(n)]
    return p


def _instantiate(src: kdb.Layout) -> kdb.Layout:
    """A copy of the library layout (its cells keep their names and hierarchy; unplaced ones are
    not checked: DRC runs on the chunk cells)."""
    dst = src.dup()
    return dst


def _prune(dst: kdb.Layout, keep: str) -> None:
    """Remove every top cell but `keep` (and what only they use)."""
    for c in [c for c in dst.top_cells() if c.name != keep]:
        dst.prune_cell(c.cell_index(), -1)


def write(src: kdb.Layout, p: Plan, path: Path) -> Path:
    """Write the plan as a GDS: top cell `abut`, one cell per chunk, the library cells below."""
    dst = _instantiate(src)
    top = dst.create_cell(TOP)
    chunk_cells = [dst.create_cell(n) for n in p.chunks]
    for cc in chunk_cells:
        top.insert(kdb.CellInstArray(cc.cell_index(), kdb.Trans()))
    for pl in p.placements:
        chunk_cells[p.blocks[pl.block].chunk].insert(
            kdb.CellInstArray(dst.cell(pl.cell).cell_index(), pl.trans))
    path.parent.mkdir(parents=True, exist_ok=True)
    _prune(dst, TOP)
    dst.write(str(path))
    path.with_suffix(".json").write_text(json.dumps(p.to_json(), indent=1))
    return path


def group_gds(src: kdb.Layout, outlines: dict, height: int, tap: str, group: dict, path: Path,
              name: str) -> tuple[Plan, Path]:
    """One group alone (tap | L R | tap in three rows) as its own GDS, top cell `name` (for its picture)."""
    p = plan(src, outlines, height, tap, [group], [], 0, 1 << 60, 1)
    dst = _instantiate(src)
    top = dst.create_cell(name)
    for pl in p.placements:
        top.insert(kdb.CellInstArray(dst.cell(pl.cell).cell_index(), pl.trans))
    _prune(dst, name)
    path.parent.mkdir(parents=True, exist_ok=True)
    dst.write(str(path))
    return p, path
