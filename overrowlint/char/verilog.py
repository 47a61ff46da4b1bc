"""Dual-rail Verilog models of the orl12t SAL cells, generated from overrowlint/cells.py (function,
ports) and the Liberty file (delays), and their Icarus run on the characterisation stimulus.

Model of a SAL cell with logical inputs X1..Xn (pairs (X, XB)) and OUT = f(X1..Xn), OUTB = not f:
  * on the PC rising edge (evaluate) every dual-rail input pair is sampled:
      a pair is valid when it is 10 (= 1) or 01 (= 0); when every pair is valid, OUT OUTB = f, not f;
      when any pair is 00 (no data: both rails low), 11 (both rails high, not a dual-rail code) or holds
      an X/Z -> OUT OUTB = X X.
  * on the PC falling edge (recover) both rails return to zero (the spacer 0 0).
    The analog cell only brings the winning rail to about half of VPC in recover and to 0 in the
    next idle phase; the model abstracts this: its outputs are meaningful in the hold phase.
  * specify: PC rising -> OUT/OUTB delays = Liberty cell_rise / cell_fall of that cell at the nominal
    table point (PC quarter period NOM_RAMP_NS, load NOM_LOAD_FF) of the typical corner; setup / hold
    checks per input rail from its setup_rising / hold_rising tables (the worse of rise and fall;
    Icarus ignores timing checks; other simulators use them).
"""
from __future__ import annotations

import shutil
import subprocess
from pathlib import Path

from .. import cells as CL
from ..errors import InputError, NoKitError
from . import bench as B
from . import libfile

# Decimals of every specparam (ns): the precision overrowlint/char/modelcheck.py compares them to.
SPEC_DIGITS = 5


def _nominal(libpath, pin, group, timing_type="rising_edge", cell=None):
    i1, i2, vals = libfile.table(libpath, pin, group, timing_type, cell)
    tr = (B.SLEW_HI - B.SLEW_LO) * B.NOM_RAMP_NS
    i = min(range(len(i1)), key=lambda k: abs(i1[k] - tr))
    if i2 is None:
        return vals[0][i] if len(vals) == 1 else vals[i][0]
    j = min(range(len(i2)), key=lambda k: abs(i2[k] - B.NOM_LOAD_FF / 1000))
    return vals[i][j]


def module(libpath: Path, cell: str) -> str:
    """The Verilog module of one SAL cell."""
    c = CL.get(cell)
    sig = [p for p in c.ports if p not in CL.SUPPLY_PORTS]
    ins = [p for pair in c.pairs for p in pair]
    d = {p: (_nominal(libpath, p, "cell_rise", cell=cell), _nominal(libpath, p, "cell_fall", cell=cell))
         for p in ("OUT", "OUTB")}
    ok = [f"{x.lower()}_ok" for x in c.inputs]
    L = ["`celldefine", f"module {cell} ({', '.join(sig)}", "`ifdef USE_POWER_PINS",
         f"  , {', '.join(CL.SUPPLY_PORTS)}", "`endif", ");",
         f"  input {', '.join(ins)}, PC;", "  output OUT, OUTB;",
         "`ifdef USE_POWER_PINS", f"  inout {', '.join(CL.SUPPLY_PORTS)};", "`endif",
         f"  // {c.what}",
         "  reg out_q, outb_q;", "  initial begin out_q = 1'b0; outb_q = 1'b0; end",
         "  // a pair is a dual-rail code when it is 10 (= 1) or 01 (= 0); 00, 11, X, Z are not"]
    for (x, xb), w in zip(c.pairs, ok):
        L.append(f"  wire {w} = ({{{x}, {xb}}} === 2'b10) || ({{{x}, {xb}}} === 2'b01);")
    f = c.expression
    L += ["  always @(posedge PC)",
          f"    if ({' && '.join(ok)}) begin out_q = {f}; outb_q = !({f}); end",
          "    else begin out_q = 1'bx; outb_q = 1'bx; end",
          "  always @(negedge PC) begin out_q = 1'b0; outb_q = 1'b0; end",
          "  buf (OUT, out_q);", "  buf (OUTB, outb_q);", "  specify",
          f"    specparam t_out_rise = {d['OUT'][0]:.{SPEC_DIGITS}f}, t_out_fall = {d['OUT'][1]:.{SPEC_DIGITS}f};",
          f"    specparam t_outb_rise = {d['OUTB'][0]:.{SPEC_DIGITS}f}, t_outb_fall = {d['OUTB'][1]:.{SPEC_DIGITS}f};"]
    for p in ins:
        su = max(_nominal(libpath, p, g, "setup_rising", cell) for g in ("rise_constraint", "fall_constraint"))
        ho = max(_nominal(libpath, p, g, "hold_rising", cell) for g in ("rise_constraint", "fall_constraint"))
        L.append(f"    specparam t_setup_{p} = {su:.{SPEC_DIGITS}f}, t_hold_{p} = {ho:.{SPEC_DIGITS}f};")
    L += [f"    (posedge PC => (OUT +: {f})) = (t_out_rise, t_out_fall);",
          f"    (posedge PC => (OUTB -: {f})) = (t_outb_rise, t_outb_fall);",
          "    (negedge PC => (OUT +: 1'b0)) = (0, 0);",
          "    (negedge PC => (OUTB +: 1'b0)) = (0, 0);"]
    L += [f"    $setuphold(posedge PC, {p}, t_setup_{p}, t_hold_{p});" for p in ins]
    L += ["  endspecify", "endmodule", "`endcelldefine", ""]
    return "\n".join(L)


def cmos_module(libpath: Path, cell: str) -> str:
    """The Verilog module of one static CMOS cell (input A, output Y): a continuous assignment of its
    function, with A -> Y path delays = the Liberty cell_rise / cell_fall at the characteriser's compare
    point (overrowlint/char/cmos.py NOM: input transition x load) of the typical corner."""
    from . import cmos
    c = CL.get(cell)
    i1, i2, _ = libfile.table(libpath, "Y", "cell_rise", "combinational", cell)
    tr, ld = cmos.TRANS_NS[cmos.NOM[0]], cmos.LOADS_PF[cmos.NOM[1]]
    i = min(range(len(i1)), key=lambda k: abs(i1[k] - tr))
    j = min(range(len(i2)), key=lambda k: abs(i2[k] - ld))
    rise, fall = (libfile.table(libpath, "Y", g, "combinational", cell)[2][i][j] for g in ("cell_rise", "cell_fall"))
    sense = "-" if c.evaluate((0,)) == 1 else "+"
    return "\n".join([
        "`celldefine", f"module {cell} (A, Y", "`ifdef USE_POWER_PINS", f"  , {', '.join(CL.SUPPLY_PORTS)}",
        "`endif", ");", "  input A;", "  output Y;", "`ifdef USE_POWER_PINS",
        f"  inout {', '.join(CL.SUPPLY_PORTS)};", "`endif", f"  // {c.what}",
        f"  assign Y = {c.expression};", "  specify",
        f"    // Liberty cell_rise / cell_fall at {i1[i]:g} ns, {i2[j]:g} pF ({libpath.name})",
        f"    specparam t_rise = {rise:.{SPEC_DIGITS}f}, t_fall = {fall:.{SPEC_DIGITS}f};",
        f"    (A {sense}=> Y) = (t_rise, t_fall);", "  endspecify", "endmodule", "`endcelldefine", ""])


def write_model(libpath: Path, path: Path, cells: list[str] | None = None) -> Path:
    """orl12t.v: one module per SAL cell and per CMOS cell (default: every logic cell of the Liberty
    file)."""
    libpath = Path(libpath)
    cells = cells or [c for c in libfile.cell_names(libpath) if c in CL.LOGIC_CELLS]
    txt = [f"// {Path(path).name}: dual-rail models of the orl12t secure adiabatic cells.",
           f"// Generated by `overrowlint char` from overrowlint/cells.py (function) and {libpath.name}",
           f"// (delays at PC quarter period {B.NOM_RAMP_NS} ns, load {B.NOM_LOAD_FF} fF). Do not edit: regenerate.",
           "// Dual-rail code of an input pair (X, XB): 10 = 1, 01 = 0; 00 (no data), 11 (invalid) or X/Z on",
           "// any pair give X X. Outputs are sampled on the PC rising edge and return to zero (00) on the",
           "// PC falling edge. Static CMOS cells (Y = f(A), rail-powered): a continuous assignment with",
           "// A -> Y path delays.",
           "`timescale 1ns/1ps", ""]
    txt += [cmos_module(libpath, c) if CL.get(c).kind == "cmos" else module(libpath, c) for c in cells]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(txt))
    return path


def _crossings(pts) -> list[tuple[float, int]]:
    out = []
    for (t0, v0), (t1, v1) in zip(pts, pts[1:]):
        if (v0 - 0.5) * (v1 - 0.5) < 0:
            out.append((t0 + (0.5 - v0) * (t1 - t0) / (v1 - v0), 1 if v1 > v0 else 0))
    return out


def _bench(insts) -> tuple[list[str], list[tuple[float, str]]]:
    """Declarations and logic events of the bench stimulus: each ideal source crosses VPC/2 at its
    ramp midpoint. A chain bench instantiates its salbuf drivers (on PC0, one phase earlier)."""
    decl, ev = [], []
    drv = CL.get(B.DRIVER)
    for n, it in enumerate(insts):
        c = it.c
        lead = 1 if it.kind == "chain" else 0
        srcs = [(f"pc{n}", it.pc_pwl(1.0))]
        if lead:
            srcs.append((f"pcd{n}", it.pc_pwl(1.0, lead=1)))
        for i, (x, xb) in enumerate(c.pairs):
            srcs += [(f"{x.lower()}{n}", it.rail_pwl(1.0, i, 1, lead)), (f"{xb.lower()}{n}", it.rail_pwl(1.0, i, 0, lead))]
        decl.append("  reg " + ", ".join(f"{s} = 1'b0" for s, _ in srcs) + ";")
        decl.append(f"  wire out{n}, outb{n};")
        conn = []
        for x, xb in c.pairs:
            if lead:
                decl.append(f"  wire d{x.lower()}{n}, d{xb.lower()}{n};")
                decl.append(f"  {drv.name} ud{x.lower()}{n} (.A({x.lower()}{n}), .AB({xb.lower()}{n}), .PC(pcd{n}), "
                            f".OUT(d{x.lower()}{n}), .OUTB(d{xb.lower()}{n}));")
                conn += [f".{x}(d{x.lower()}{n})", f".{xb}(d{xb.lower()}{n})"]
            else:
                conn += [f".{x}({x.lower()}{n})", f".{xb}({xb.lower()}{n})"]
        decl.append(f"  {c.name} u{n} ({', '.join(conn)}, .PC(pc{n}), .OUT(out{n}), .OUTB(outb{n}));")
        for s, pts in srcs:
            ev += [(t / B.NS, f"{s} = 1'b{b};") for t, b in _crossings(pts)]
        for k in range(len(it.seq)):
            tm = it.te(k) + 1.5 * it.q
            ev.append((tm / B.NS, f'$display("S {it.name} {k} %b %b", out{n}, outb{n});'))
    ev.sort(key=lambda e: e[0])
    return decl, ev


def need(*exes: str) -> None:
    """NoKitError naming the first of the tools not on PATH."""
    for exe in exes:
        if not shutil.which(exe):
            raise NoKitError(f"{exe} not found on PATH")


def icarus(sources: list[Path], work: Path, name: str) -> str:
    """Compile `sources` with Icarus (-g2012 -gspecify: the cells' models hold specify blocks) into
    work/<name>.vvp and run it in `work`; the simulation's standard output."""
    need("iverilog", "vvp")
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    vvp = work / f"{name}.vvp"
    r = subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(vvp), *map(str, sources)],
                       capture_output=True, text=True)
    if r.returncode:
        raise InputError(f"iverilog failed: {((r.stderr or r.stdout).strip().splitlines() or ['?'])[0]}")
    r = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, cwd=work)
    if r.returncode:
        raise InputError(f"vvp failed: {(r.stderr or r.stdout).strip()[:200]}")
    return r.stdout


def simulate(model: Path, insts, work: Path) -> list[dict]:
    """Run the model on the benches' stimulus with Icarus; hold-phase samples per instance and cycle."""
    need("iverilog", "vvp")
    model = Path(model)
    if not model.is_file():
        raise InputError(f"{model}: Verilog model not found")
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    decl, ev = _bench(insts)
    L = ["`timescale 1ns/1ps", "module tb;"] + decl + ["  initial begin"]
    now = 0.0
    for t, stmt in ev:
        if t > now:
            L.append(f"    #{t - now:.6f};")
            now = t
        L.append(f"    {stmt}")
    L += ["    $finish;", "  end", "endmodule"]
    tb = work / "tb_char.v"
    tb.write_text("\n".join(L) + "\n")
    out = []
    for ln in icarus([tb, model.resolve()], work, "tb_char").splitlines():
        f = ln.split()
        if len(f) == 5 and f[0] == "S":
            out.append({"inst": f[1], "k": int(f[2]), "out": f[3].lower(), "outb": f[4].lower()})
    return out
