"""`overrowlint libcompare REF NEW`: every figure of NEW within 1 % (or 0.5 ps for times) of REF.
`overrowlint arccheck LIB --cell CELL`: re-simulate one arc of one cell and compare it with its table
value (5 % or 2 ps).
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
    p.add_argument("ref", type=Path, help="reference (committed) Liberty")
    p.add_argument("new", type=Path, help="regenerated Liberty")
    p.add_argument("--rel", type=float, default=libfile.REL, help="relative tolerance (default 0.01)")


def run(args) -> int:
    bad = libfile.compare(args.ref, args.new, rel=args.rel)
    for b in bad[:50]:
        print(f"DIFF {b}")
    print(f"libcompare: {len(bad)} difference(s) between {args.ref} and {args.new}")
    return 1 if bad else 0


def add_report_arguments(p) -> None:
    p.add_argument("ref", type=Path, help="reference (committed) report, reports/char.json")
    p.add_argument("new", type=Path, help="regenerated report")


def run_report(args) -> int:
    bad = report.compare(args.ref, args.new)
    for b in bad[:80]:
        print(f"DIFF {b}")
    print(f"charcompare: {len(bad)} difference(s) between {args.ref} and {args.new}")
    return 1 if bad else 0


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
        groups.append(B.Group(f"{corner}_arc_{B.short(cell)}", corner, [it], B.TMAX_NS * B.NS))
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
            tol = max(ARC_REL * abs(tab), ARC_ABS_NS)
            rows.append({"arc": f"{pin} {group}", "table_ns": tab, "sim_ns": sim, "tol_ns": tol,
                         "ok": abs(sim - tab) <= tol})
        out.append({"cell": cell, "corner": corner, "ramp_ns": ramp_ns, "load_ff": load_ff, "rows": rows})
    return out


def add_arc_arguments(p) -> None:
    p.add_argument("lib", type=Path, help="Liberty file to check")
    p.add_argument("--cell", nargs="+", default=list(CL.SAL_CELLS),
                   help="SAL cell(s) whose arc is re-simulated (default: every SAL cell)")
    p.add_argument("--corner", default="tt", choices=list(T.CORNERS))
    p.add_argument("--ramp", type=float, default=B.NOM_RAMP_NS, help="PC quarter period (ns) of the arc")
    p.add_argument("--load", type=float, default=B.NOM_LOAD_FF, help="load (fF) of the arc")
    p.add_argument("--dut", action="append", default=[], metavar="CELL=NETLIST",
                   help="explicit DUT netlist of a cell (repeatable)")
    p.add_argument("--extract-dir", type=Path, default=charrun.EXTRACT_DIR,
                   help="post-layout DUTs DIR/<cell>_pex.spice (default build/extract)")
    p.add_argument("--schematic", action="store_true", help="the schematics as DUTs")
    p.add_argument("--work", type=Path, default=Path("build/char/arccheck"))


def run_arc(args) -> int:
    from .cmd import parse_duts
    libfile.parse(args.lib)  # malformed -> InputError before a simulation
    cells = [charrun.sal_cell(c) for c in args.cell]
    duts = charrun.dut_paths(cells, args.extract_dir, args.schematic, parse_duts(args.dut), chain=False)
    ok = True
    for r in resim_arcs(args.lib, args.corner, args.ramp, args.load, duts, args.work):
        for row in r["rows"]:
            ok &= row["ok"]
            print(f"{'PASS' if row['ok'] else 'FAIL'} {r['corner']} {r['cell']} {row['arc']} at {r['ramp_ns']} ns / "
                  f"{r['load_ff']} fF: table {row['table_ns'] * 1000:.2f} ps, re-simulated {row['sim_ns'] * 1000:.2f} ps"
                  f" (tolerance {row['tol_ns'] * 1000:.2f} ps)" + (f": {row['why']}" if "why" in row else ""))
    return 0 if ok else 1
