"""`overrowlint libcompare REF NEW`: every figure of NEW within 1 % (or 0.5 ps for times) of REF.
`overrowlint arccheck LIB`: re-simulate one arc and compare it with its table value (5 % or 2 ps)."""
from __future__ import annotations

from pathlib import Path

from .. import template as T
from ..errors import InputError
from . import bench as B
from . import libfile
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


def resim_arc(lib: Path, corner: str, ramp_ns: float, load_ff: float, dut: Path | None, work: Path) -> dict:
    """Simulate one delay bench alone (its own ngspice session) and compare OUT cell_rise/rise_transition
    and OUTB cell_rise with the Liberty table entry at the same index point."""
    if ramp_ns not in B.RAMPS_NS or load_ff not in B.LOADS_FF:
        raise InputError(f"arc point ({ramp_ns} ns, {load_ff} fF) is not on the table index")
    i, j = B.RAMPS_NS.index(ramp_ns), B.LOADS_FF.index(load_ff)
    it = B.Inst(f"d{i}_{j}", "delay", ramp_ns * B.NS, B.D_BITS, load_ff * B.FF, meta={"ri": i, "li": j})
    dut = dut or charrun.default_dut()
    sims = charrun.simulate([corner], dut, work, [it])
    dl = sims[corner].part("delay").delays()[(i, j)]
    rows = []
    for pin, group, bit, key in (("OUT", "cell_rise", 1, "delay"), ("OUT", "rise_transition", 1, "slew"),
                                 ("OUT", "cell_fall", 0, "delay"), ("OUTB", "cell_rise", 0, "delay")):
        _, _, vals = libfile.table(lib, pin, group)
        tab = vals[i][j]
        sim = dl[bit][key] / B.NS
        tol = max(ARC_REL * abs(tab), ARC_ABS_NS)
        rows.append({"arc": f"{pin} {group}", "table_ns": tab, "sim_ns": sim, "tol_ns": tol,
                     "ok": abs(sim - tab) <= tol})
    return {"corner": corner, "ramp_ns": ramp_ns, "load_ff": load_ff, "rows": rows}


def add_arc_arguments(p) -> None:
    p.add_argument("lib", type=Path, help="Liberty file to check")
    p.add_argument("--corner", default="tt", choices=list(T.CORNERS))
    p.add_argument("--ramp", type=float, default=B.NOM_RAMP_NS, help="PC quarter period (ns) of the arc")
    p.add_argument("--load", type=float, default=B.NOM_LOAD_FF, help="load (fF) of the arc")
    p.add_argument("--dut", type=Path, default=None)
    p.add_argument("--work", type=Path, default=Path("build/char/arccheck"))


def run_arc(args) -> int:
    libfile.parse(args.lib)  # malformed -> InputError before a simulation
    r = resim_arc(args.lib, args.corner, args.ramp, args.load, args.dut, args.work)
    for row in r["rows"]:
        print(f"{'PASS' if row['ok'] else 'FAIL'} {r['corner']} {row['arc']} at {r['ramp_ns']} ns / {r['load_ff']} fF:"
              f" table {row['table_ns'] * 1000:.2f} ps, re-simulated {row['sim_ns'] * 1000:.2f} ps"
              f" (tolerance {row['tol_ns'] * 1000:.2f} ps)")
    return 0 if all(row["ok"] for row in r["rows"]) else 1
