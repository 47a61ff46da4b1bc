"""A Verilog model of the library (lib/orl12t/orl12t.v, written by verilog.py) against the Liberty file its
delays come from: every specparam of every module equals its Liberty entry at the nominal point.

Both sides are read apart from the generator: the specparams by a plain line parser of the .v file (below),
the Liberty by libcheck's own reader (overrowlint/libcheck/liberty.py, no code shared with char/libfile.py,
which the generator reads). The Liberty entry of each specparam, as verilog.py derives it:

  t_<pin>_rise / t_<pin>_fall   cell_rise / cell_fall of output <PIN> (t_out_* of OUT, t_outb_* of OUTB),
                                its rising_edge arc, at the SAL nominal point: PC transition (10-90 %)
                                (SLEW_HI - SLEW_LO) x NOM_RAMP_NS = 0.8 x 2.5 = 2.0 ns, load NOM_LOAD_FF =
                                10 fF (overrowlint/char/bench.py);
  t_setup_<pin> / t_hold_<pin>  the larger of rise_constraint and fall_constraint of the input pin's
                                setup_rising / hold_rising arc, at the same point (PC transition x the
                                load of the cell's own output);
  t_rise / t_fall               cell_rise / cell_fall of the cell's one combinational arc (static CMOS
                                cells), at the CMOS characteriser's compare point (overrowlint/char/cmos.py
                                TRANS_NS[NOM[0]] x LOADS_PF[NOM[1]]: 0.1224745 ns, 9.5206 fF).

Values in ns (the model's `timescale unit, the Liberty's time_unit). A specparam equals its entry when
both print alike to verilog.SPEC_DIGITS decimals, the generator's format: 0.43220 equals 0.4322049 and
not 0.4322051 (0.43221) nor 0.43221. The table must hold the nominal point itself (the generator takes
the nearest index point; this check takes no other).

Every other outcome is a finding, never skipped: a specparam unequal to its entry, a specparam with no
Liberty entry, a Liberty entry with no specparam, a Liberty cell with timing arcs and no module, a module
of no Liberty cell, a Liberty arc of a kind the model has no specparam for, an unparsed specparam line or
specify-block line, a module with no `timescale before it, a table without the nominal point.
A missing or malformed file is bad input (InputError).
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import InputError
from ..libcheck import liberty as L
from . import bench as B
from . import cmos
from .verilog import SPEC_DIGITS

SAL_POINT = ((B.SLEW_HI - B.SLEW_LO) * B.NOM_RAMP_NS, B.NOM_LOAD_FF * 1e-3)   # (ns, pF)
CMOS_POINT = (cmos.TRANS_NS[cmos.NOM[0]], cmos.LOADS_PF[cmos.NOM[1]])
CLOCKED = {"rising_edge", "setup_rising", "hold_rising"}   # SAL arcs: the SAL point
INDEX_REL = 1e-6   # an index point is the nominal one when within this relative difference


# ---- the model: a plain line parser ----------------------------------------------------------------
_UNIT_NS = {"s": 1e9, "ms": 1e6, "us": 1e3, "ns": 1.0, "ps": 1e-3, "fs": 1e-6}
_TIMESCALE = re.compile(r"`timescale\s+(1|10|100)\s*(s|ms|us|ns|ps|fs)\s*/\s*(1|10|100)\s*(s|ms|us|ns|ps|fs)")
_NAME = r"[A-Za-z_][A-Za-z0-9_$]*"
_NUM = r"[-+]?(?:\d+(?:\.\d*)?|\.\d+)(?:[eE][-+]?\d+)?"
_SPECPARAM = re.compile(r"specparam\s+(.*?)\s*;")
_ASSIGN = re.compile(rf"\s*({_NAME})\s*=\s*({_NUM})\s*")
_PATH = re.compile(r"\(.*\)\s*=\s*\(.*\)\s*;")          # (posedge PC => (OUT +: A)) = (t_out_rise, t_out_fall);
_TCHECK = re.compile(r"\$\w+\s*\(.*\)\s*;")             # $setuphold(posedge PC, A, t_setup_A, t_hold_A);


@dataclass
class Module:
    name: str
    line: int
    unit_ns: float | None                                  # the `timescale unit in force (None: none)
    params: dict[str, tuple[str, int]] = field(default_factory=dict)   # name -> (value as written, line)


@dataclass
class Model:
    path: Path
    modules: dict[str, Module]
    problems: list[tuple[str, str]]                        # (module or "", one-line problem)


def parse_model(path: str | Path) -> Model:
    """Modules and their specparams, line by line. Whatever this parser does not read in a specify block
    or on a line with the word specparam is a problem (never passed over)."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: Verilog model not found")
    mods: dict[str, Module] = {}
    probs: list[tuple[str, str]] = []
    unit, cur, in_spec = None, None, False

    def bad(n, what, raw):
        probs.append((cur.name if cur else "", f"{path.name}:{n}: {what}: {raw.strip()!r}"))

    for n, raw in enumerate(path.read_text(errors="replace").splitlines(), 1):
        line = raw.split("//", 1)[0].strip()
        if not line:
            continue
        if "/*" in line or "*/" in line:
            bad(n, "block comment (not read by this parser)", raw)
        elif line.startswith("`timescale"):
            m = _TIMESCALE.fullmatch(line)
            if m:
                unit = int(m.group(1)) * _UNIT_NS[m.group(2)]
            else:
                bad(n, "unparsed `timescale", raw)
        elif re.match(r"(macro)?module\b", line):
            m = re.match(rf"(?:macro)?module\s+({_NAME})", line)
            if cur is not None or not m:
                bad(n, "unparsed module line" if m is None else f"module inside module {cur.name}", raw)
            if m:
                if m.group(1) in mods:
                    probs.append((m.group(1), f"{path.name}:{n}: module {m.group(1)} defined twice"))
                cur = mods[m.group(1)] = Module(m.group(1), n, unit)
                in_spec = False
        elif re.fullmatch(r"endmodule\b.*", line):
            if cur is None:
                bad(n, "endmodule outside a module", raw)
            elif in_spec:
                bad(n, "endmodule inside a specify block", raw)
            cur, in_spec = None, False
        elif re.search(r"\bspecparam\b", line):
            m = _SPECPARAM.fullmatch(line)
            items = [_ASSIGN.fullmatch(x) for x in m.group(1).split(",")] if m else [None]
            if not all(items):
                bad(n, "unparsed specparam line", raw)
            elif cur is None:
                bad(n, "specparam outside a module", raw)
            else:
                for it in items:
                    if it.group(1) in cur.params:
                        bad(n, f"specparam {it.group(1)} defined twice", raw)
                    cur.params[it.group(1)] = (it.group(2), n)
        elif line == "specify":
            if cur is None or in_spec:
                bad(n, "specify outside a module" if cur is None else "specify inside a specify block", raw)
            in_spec = cur is not None
        elif line == "endspecify":
            if not in_spec:
                bad(n, "endspecify outside a specify block", raw)
            in_spec = False
        elif in_spec and not (_PATH.fullmatch(line) or _TCHECK.fullmatch(line)):
            bad(n, "unparsed line in the specify block", raw)
    if cur is not None:
        probs.append((cur.name, f"{path.name}: module {cur.name} has no endmodule"))
    return Model(path, mods, probs)


# ---- the Liberty entries --------------------------------------------------------------------------
@dataclass
class Entry:
    what: str                  # "cell_rise of OUT, related pin PC, rising_edge, at PC transition 2.0 ns and 10 fF, tt"
    value_ns: float | None     # None: no value (problem says why)
    problem: str = ""


def _axes(t: L.Table) -> tuple[int, int] | None:
    """(axis of the transition, axis of the load) of a 2-D table, from its template's variables."""
    v = [t.variable_1, t.variable_2]
    tr = [k for k in (0, 1) if "transition" in v[k]]
    ld = [k for k in (0, 1) if "capacitance" in v[k]]
    return (tr[0], ld[0]) if len(tr) == 1 and len(ld) == 1 and tr != ld else None


def _at(lib: L.Library, t: L.Table, point) -> tuple[float | None, str]:
    """The table's value (ns) at the point (transition ns, load pF), or (None, why)."""
    ax = _axes(t)
    if not t.index_2 or ax is None:
        return None, (f"{t.name} is not a transition x load table (template {t.template or '-'}: "
                      f"{t.variable_1 or '?'}, {t.variable_2 or '?'})")
    idx = (t.index_1, t.index_2)
    scale = (lib.time_ns, lib.cap_pf)
    k = [None, None]
    for q, x, s in ((ax[0], point[0], lib.time_ns), (ax[1], point[1], lib.cap_pf)):
        hit = [i for i, v in enumerate(idx[q]) if math.isclose(v * s, x, rel_tol=INDEX_REL)]
        if len(hit) != 1:
            return None, f"{t.name} has no index point at {x:g} ({', '.join(f'{v * scale[q]:g}' for v in idx[q])})"
        k[q] = hit[0]
    return t.values[k[0]][k[1]] * lib.time_ns, ""


def _point_text(related: str, point) -> str:
    return f"at {related} transition {round(point[0], 9)} ns and {round(point[1] * 1e3, 6):g} fF"


def _single(lib, arc: L.Arc, table: str, point, corner) -> Entry:
    what = (f"{table} of {arc.pin}, related pin {arc.related_pin}, {arc.timing_type}, "
            f"{_point_text(arc.related_pin, point)}, {corner}")
    t = arc.tables.get(table)
    if t is None:
        return Entry(what, None, f"no {table} table")
    v, why = _at(lib, t, point)
    return Entry(what, v, why)


def _larger(lib, arc: L.Arc, point, corner) -> Entry:
    """The larger of rise_constraint and fall_constraint (verilog.py: max over the two)."""
    tail = f"of {arc.pin}, related pin {arc.related_pin}, {arc.timing_type}, {_point_text(arc.related_pin, point)}, {corner}"
    vals = {}
    for tn in ("rise_constraint", "fall_constraint"):
        t = arc.tables.get(tn)
        if t is None:
            return Entry(f"the larger of rise_constraint and fall_constraint {tail}", None, f"no {tn} table")
        v, why = _at(lib, t, point)
        if v is None:
            return Entry(f"the larger of rise_constraint and fall_constraint {tail}", None, why)
        vals[tn] = v
    what = (f"the larger of rise_constraint {vals['rise_constraint']:.{SPEC_DIGITS}f} ns and fall_constraint "
            f"{vals['fall_constraint']:.{SPEC_DIGITS}f} ns {tail}")
    return Entry(what, max(vals.values()))


def entries(lib: L.Library, cell: L.Cell, corner: str) -> tuple[dict[str, Entry], list[str]]:
    """The specparams the Liberty cell gives (name -> Entry), and its arcs the model has no form for."""
    out: dict[str, Entry] = {}
    other: list[str] = []
    comb: list[L.Arc] = []

    def add(name, e):
        if name in out:
            e = Entry(f"{out[name].what}; {e.what}", None, "two Liberty arcs give this specparam")
        out[name] = e

    for pin in cell.pins.values():
        for arc in pin.arcs:
            tt = arc.timing_type
            if tt == "rising_edge":
                for edge in ("rise", "fall"):
                    add(f"t_{pin.name.lower()}_{edge}", _single(lib, arc, f"cell_{edge}", SAL_POINT, corner))
            elif tt in ("setup_rising", "hold_rising"):
                add(f"t_{tt.split('_')[0]}_{pin.name}", _larger(lib, arc, SAL_POINT, corner))
            elif tt == "combinational":
                comb.append(arc)
            else:
                other.append(f"Liberty arc {tt} of {pin.name} (related pin {arc.related_pin}) has no specparam "
                             f"form in the model")
    for edge in ("rise", "fall") if comb else ():
        if len(comb) == 1:
            add(f"t_{edge}", _single(lib, comb[0], f"cell_{edge}", CMOS_POINT, corner))
        else:
            add(f"t_{edge}", Entry(f"cell_{edge} of {len(comb)} combinational arcs", None,
                                   "t_rise / t_fall name one combinational arc; the cell has several"))
    return out, other


# ---- the comparison -------------------------------------------------------------------------------
@dataclass
class Row:
    cell: str
    name: str                  # the specparam ("" for a finding on a line or a module)
    model: str | None          # the value as written in the model (None: absent or unreadable)
    liberty_ns: float | None
    ok: bool
    text: str                  # one line naming cell, specparam, its value and the Liberty value


def _fmt(x: float) -> str:
    return f"{x:.{SPEC_DIGITS}f}"


def compare(model_path: str | Path, liberty_path: str | Path) -> list[Row]:
    """One row per specparam of the model and per Liberty entry (cell by cell, the model's order first),
    and one failing row per problem of the model file or the Liberty. Pure: reads the two files only."""
    lib = L.read(liberty_path)
    try:
        corner = L.corner_of(lib)
    except InputError:
        corner = lib.name
    model = parse_model(model_path)
    rows = [Row(c, "", None, None, False, p) for c, p in model.problems]
    cells = list(model.modules) + [c for c in lib.cells if c not in model.modules]
    for cell in cells:
        mod, lc = model.modules.get(cell), lib.cells.get(cell)
        exp, other = entries(lib, lc, corner) if lc else ({}, [])
        rows += [Row(cell, "", None, None, False, f"{cell}: {o}") for o in other]
        if mod is None:
            if exp:
                rows.append(Row(cell, "", None, None, False,
                                f"{cell}: Liberty cell with {len(exp)} timing entries has no module in {model.path.name}"))
            continue
        if lc is None:
            rows.append(Row(cell, "", None, None, False, f"{cell}: module of no cell of {Path(liberty_path).name}"))
        if mod.unit_ns is None:
            rows.append(Row(cell, "", None, None, False,
                            f"{model.path.name}:{mod.line}: module {cell} has no `timescale before it: the unit of its "
                            f"specparams is not stated"))
        for name in list(mod.params) + [n for n in exp if n not in mod.params]:
            e = exp.get(name)
            written, line = mod.params.get(name, (None, 0))
            if written is None:
                lv = "no value" if e.value_ns is None else f"{_fmt(e.value_ns)} ns"
                rows.append(Row(cell, name, None, e.value_ns, False,
                                f"{cell} {name}: no specparam in the model, Liberty {lv} ({e.what})"))
                continue
            unit = "ns" if mod.unit_ns == 1.0 else f"x {mod.unit_ns:g} ns" if mod.unit_ns else "(no unit)"
            head = f"{cell} {name} {written} {unit}"
            if e is None:
                rows.append(Row(cell, name, written, None, False,
                                f"{head}: no Liberty entry in {Path(liberty_path).name} ({model.path.name}:{line})"))
            elif e.value_ns is None:
                rows.append(Row(cell, name, written, None, False, f"{head}: Liberty entry unreadable: {e.problem} "
                                                                   f"({e.what})"))
            elif mod.unit_ns is None:
                rows.append(Row(cell, name, written, e.value_ns, False,
                                f"{head}, Liberty {_fmt(e.value_ns)} ns ({e.what}): unit not stated"))
            else:
                ok = _fmt(float(written) * mod.unit_ns) == _fmt(e.value_ns)
                rows.append(Row(cell, name, written, e.value_ns, ok,
                                f"{head}{' =' if ok else ','} Liberty {_fmt(e.value_ns)} ns ({e.what})"))
    return rows


def findings(rows: list[Row]) -> list[str]:
    """The failing rows' lines (empty: every specparam equals its Liberty entry)."""
    return [r.text for r in rows if not r.ok]
