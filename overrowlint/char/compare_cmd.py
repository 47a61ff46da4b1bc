"""`overrowlint libcompare REF NEW`: every figure of NEW within 1 % (or 0.5 ps for times) of REF; REF and
NEW two Liberty files, or two folders: then the Liberty file of every corner of template.CORNERS in each
(libfile.lib_name), every one required.
`overrowlint arccheck LIB --cell CELL`: re-simulate one arc of each cell and compare it with its table
value (5 % or 2 ps); LIB a Liberty file of ours (its corner from its name) or a folder: then every corner.
`overrowlint charcompare REF NEW`: a regenerated char report (char.json) against the committed one,
within the tolerances of overrowlint/char/report.py."""
from __future__ import annotations

from pathlib import Path

from .. import cells as CL
from .. import template as T
from ..errors import InputError
from . import bench as B
from . import libfile, report
from . import run as charrun

ARC_REL, ARC_ABS_NS = 0.05, 0.002


def add_arguments(p) -> None:
    p.add_argument("ref", type=Path, help="reference (committed) Liberty, or the folder of every corner's")
    p.add_argument("new", type=Path, help="regenerated Liberty, or the folder of every corner's")
    p.add_argument("--rel", type=float, default=libfile.REL, help="relative tolerance (default 0.01)")


def lib_pairs(ref: Path, new: Path) -> list[tuple[Path, Path]]:
    """(reference, new) Liberty files: the two files, or, for two folders, the file of every corner of
    template.CORNERS in each (a missing one is an input error)."""
    ref, new = Path(ref), Path(new)
    if ref.is_dir() != new.is_dir():
        raise InputError(f"{ref}, {new}: two Liberty files or two folders")
    if not ref.is_dir():
        return [(ref, new)]
    pairs = [(libfile.lib_path(ref, c), libfile.lib_path(new, c)) for c in T.CORNERS]
    for a, b in pairs:
        for f in (a, b):
            if not f.is_file():
                raise InputError(f"{f}: Liberty file not found")
    return pairs


def run(args) -> int:
    n = 0
    for ref, new in lib_pairs(args.ref, args.new):
        bad = libfile.compare(ref, new, rel=args.rel)
        for b in bad[:50]:
            print(f"DIFF {b}")
        print(f"libcompare: {len(bad)} difference(s) between {ref} and {new}")
        n += len(bad)
    return 1 if n else 0


def add_report_arguments(p) -> None:
    p.add_argument("ref", type=Path, help="reference (committed) report, reports/char.json")
    p.add_argument("new", type=Path, help="regenerated report")


def run_report(args) -> int:
    bad = report.compare(args.ref, args.new)
    for b in bad[:80]:
        print(f"DIFF {b}")
    print(f"charcompare: {len(bad)} difference(s) between {args.ref} and {args.new}")
    return 1 if bad else 0


def arc_within(table_ns: float, sim_ns: float, rel: float = ARC_REL, abs_ns: float = ARC_ABS_NS) -> tuple[bool, float]:
    """The arc re-simulation gate: |sim - table| <= max(rel * |table|, abs_ns), i.e. 5 % or 2 ps,
    whichever is larger. Returns (within, tolerance in ns)."""
    tol = max(rel * abs(table_ns), abs_ns)
    return abs(sim_ns - table_ns) <= tol, tol


def resim_arcs(lib: Path, corner: str, ramp_ns: float, load_ff: float, duts: dict[str, Path], work: Path) -> list[dict]:
    """Simulate one delay bench per cell, each alone in its own ngspice process, and compare OUT
    cell_rise, rise_transition, cell_fall and OUTB cell_rise with the Liberty table entries at the same
    index point (for a multi-input cell both sides are the worst over the input vectors, see libfile)."""
    if ramp_ns not in B.RAMPS_NS or load_ff not in B.LOADS_FF:
        raise InputError(f"arc point ({ramp_ns} ns, {load_ff} fF) is not on the table index "
                         f"({B.RAMPS_NS} ns x {B.LOADS_FF} fF)")
    names = libfile.cell_names(lib)
    i, j = B.RAMPS_NS.index(ramp_ns), B.LOADS_FF.index(load_ff)
    groups = []
    for cell, dut in duts.items():
        if cell not in names:
            raise InputError(f"{lib}: no cell {cell}")
        charrun.check_dut(dut, cell)
        it = B.Inst(f"{B.short(cell)}_d{i}_{j}", "delay", cell, ramp_ns * B.NS,
                    B.lib_seq(len(CL.get(cell).inputs)), load_ff * B.FF, meta={"ri": i, "li": j})
        groups.append(B.Group(f"{corner}_arc_{B.short(cell)}", corner, [it], B.DELAY_TMAX_NS * B.NS))
    parts = charrun.simulate(groups, duts, work)[corner]
    out = []
    for cell in duts:
        p = next(p for p in parts if p.of("delay", cell))
        dl = p.delays(cell)[(i, j)]
        rows = []
        for pin, group, bit, key in (("OUT", "cell_rise", 1, "delay"), ("OUT", "rise_transition", 1, "slew"),
                                     ("OUT", "cell_fall", 0, "delay"), ("OUTB", "cell_rise", 0, "delay")):
            _, _, vals = libfile.table(lib, pin, group, cell=cell)
            tab = vals[i][j]
            if dl[bit]["fail"]:
                rows.append({"arc": f"{pin} {group}", "table_ns": tab, "sim_ns": float("nan"), "tol_ns": 0.0,
                             "ok": False, "why": dl[bit]["fail"][0]})
                continue
            sim = dl[bit][key] / B.NS
            ok, tol = arc_within(tab, sim)
            rows.append({"arc": f"{pin} {group}", "table_ns": tab, "sim_ns": sim, "tol_ns": tol, "ok": ok})
        out.append({"cell": cell, "corner": corner, "ramp_ns": ramp_ns, "load_ff": load_ff, "rows": rows})
    return out


def add_arc_arguments(p) -> None:
    p.add_argument("lib", type=Path, help="Liberty file to check (its corner from its name), or the folder of "
                                            "every corner's")
    p.add_argument("--cell", nargs="+", default=list(CL.SAL_CELLS),
                   help="SAL cell(s) whose arc is re-simulated (default: every SAL cell)")
    p.add_argument("--corner", nargs="+", default=None, choices=list(T.CORNERS),
                   help="corners (a folder: default every corner of template.CORNERS; a file: its own)")
    p.add_argument("--ramp", type=float, default=B.NOM_RAMP_NS, help="PC quarter period (ns) of the arc")
    p.add_argument("--load", type=float, default=B.NOM_LOAD_FF, help="load (fF) of the arc")
    p.add_argument("--dut", action="append", default=[], metavar="CELL=NETLIST",
                   help="explicit DUT netlist of a cell (repeatable)")
    p.add_argument("--extract-dir", type=Path, default=charrun.EXTRACT_DIR,
                   help="post-layout DUTs DIR/<cell>_pex.spice (default build/extract)")
    p.add_argument("--schematic", action="store_true", help="the schematics as DUTs")
    p.add_argument("--work", type=Path, default=Path("build/char/arccheck"))


def arc_libs(lib: Path, corners: list[str] | None = None) -> list[tuple[str, Path]]:
    """(corner, Liberty file) to check: a folder -> the file of each corner (default every corner of
    template.CORNERS); a file -> its corner from its name (lib_name's rule), which `corners` must agree with."""
    lib = Path(lib)
    if lib.is_dir():
        out = [(c, libfile.lib_path(lib, c)) for c in (corners or list(T.CORNERS))]
    else:
        if not lib.is_file():
            raise InputError(f"{lib}: Liberty file not found")
        c = libfile.lib_corner(lib)
        if corners and corners != [c]:
            raise InputError(f"{lib}: a Liberty file of corner {c}, not {' '.join(corners)}")
        out = [(c, lib)]
    for _, f in out:
        libfile.parse(f)  # missing or malformed -> InputError before a simulation
    return out


def run_arc(args) -> int:
    from .cmd import parse_duts
    libs = arc_libs(args.lib, args.corner)
    cells = [charrun.sal_cell(c) for c in args.cell]
    duts = charrun.dut_paths(cells, args.extract_dir, args.schematic, parse_duts(args.dut), chain=False)
    ok = True
    rs = [r for corner, lib in libs for r in resim_arcs(lib, corner, args.ramp, args.load, duts, args.work)]
    for r in rs:
        for row in r["rows"]:
            ok &= row["ok"]
            print(f"{'PASS' if row['ok'] else 'FAIL'} {r['corner']} {r['cell']} {row['arc']} at {r['ramp_ns']} ns / "
                  f"{r['load_ff']} fF: table {row['table_ns'] * 1000:.2f} ps, re-simulated {row['sim_ns'] * 1000:.2f} ps"
                  f" (tolerance {row['tol_ns'] * 1000:.2f} ps)" + (f": {row['why']}" if "why" in row else ""))
    return 0 if ok else 1
