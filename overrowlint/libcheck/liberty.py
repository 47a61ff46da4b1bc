"""A small Liberty reader of libcheck's own (it shares no code with overrowlint/char/libfile.py).

Grammar: group `name (args) { ... }`, simple attribute `name : value ;`, complex attribute
`name (args) ;`; comments /* ... */ are kept (library.comments) for bound declarations.
Only what libcheck checks is modelled: operating conditions, units, per cell its pins (capacitance,
max_capacitance, direction, clock), timing groups (related_pin, related_output_pin, timing_type, every
table with its template's variable_1 / variable_2), internal_power groups and leakage_power /
cell_leakage_power. Tables are 1-D (index_1 only; values one per index_1 point) or 2-D (index_1 rows x
index_2 columns: values ("v00, v01, ..", "v10, ..", ..)).
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import InputError

_TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([{}();:,])|(\\\n)|([^\s{}();:,"]+))', re.S)


@dataclass
class Group:
    kind: str
    args: list[str]
    attrs: list[tuple[str, object]] = field(default_factory=list)   # simple: str; complex: list[str]
    groups: list["Group"] = field(default_factory=list)

    def attr(self, name: str, default=None):
        for k, v in self.attrs:
            if k == name:
                return v
        return default

    def sub(self, kind: str) -> list["Group"]:
        return [g for g in self.groups if g.kind == kind]


def _tokens(text: str, path: str):
    pos, out, comments = 0, [], []
    n = len(text)
    while pos < n:
        m = _TOKEN.match(text, pos)
        if not m or m.end() == pos:
            rest = text[pos:].strip()
            if not rest:
                break
            line = text.count("\n", 0, pos) + 1
            raise InputError(f"{path}:{line}: malformed Liberty near {rest[:30]!r}")
        pos = m.end()
        if m.group(1):
            comments.append(m.group(1))
        elif m.group(2):
            out.append(("str", m.group(2)[1:-1]))
        elif m.group(3):
            out.append((m.group(3), m.group(3)))
        elif m.group(5):
            out.append(("word", m.group(5)))
    return out, comments


def parse(path: str | Path) -> tuple[Group, list[str]]:
    """(library group, comments). Bad syntax -> InputError."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: Liberty file not found")
    toks, comments = _tokens(path.read_text(errors="replace"), str(path))
    i = 0

    def expect(kind):
        nonlocal i
        if i >= len(toks) or toks[i][0] != kind:
            got = toks[i][1] if i < len(toks) else "end of file"
            raise InputError(f"{path}: malformed Liberty: expected {kind!r}, got {got!r}")
        i += 1
        return toks[i - 1][1]

    def body(g: Group):
        nonlocal i
        while i < len(toks) and toks[i][0] != "}":
            name = expect("word")
            if i < len(toks) and toks[i][0] == ":":
                i += 1
                vals = []
                while i < len(toks) and toks[i][0] not in (";", "}"):
                    vals.append(toks[i][1])
                    i += 1
                if i < len(toks) and toks[i][0] == ";":
                    i += 1
                g.attrs.append((name, " ".join(vals)))
                continue
            expect("(")
            args = []
            while i < len(toks) and toks[i][0] != ")":
                if toks[i][0] != ",":
                    args.append(toks[i][1])
                i += 1
            expect(")")
            if i < len(toks) and toks[i][0] == "{":
                i += 1
                child = Group(name, args)
                body(child)
                expect("}")
                g.groups.append(child)
            else:
                if i < len(toks) and toks[i][0] == ";":
                    i += 1
                g.attrs.append((name, args))

    root = Group("root", [])
    body(root)
    if i != len(toks):
        raise InputError(f"{path}: malformed Liberty: unbalanced '}}'")
    libs = root.sub("library")
    if len(libs) != 1:
        raise InputError(f"{path}: expected one library group, found {len(libs)}")
    return libs[0], comments


def floats(s: str) -> list[float]:
    try:
        return [float(x) for x in re.split(r"[,\s]+", s.strip()) if x]
    except ValueError:
        raise InputError(f"not a number list: {s!r}") from None


@dataclass
class Table:
    name: str                 # cell_rise, rise_constraint, ...
    index_1: list[float]
    index_2: list[float]      # [] for 1-D tables
    values: list[list[float]]  # [i1][i2]; 1-D: [i1][0]
    template: str = ""        # the lu_table_template named (or "scalar")
    variable_1: str = ""      # the template's variables ("" when the template is unknown / has none)
    variable_2: str = ""

    def at(self, i: int, j: int = 0) -> float:
        return self.values[i][j]


@dataclass
class Arc:
    pin: str
    related_pin: str
    timing_type: str
    timing_sense: str
    tables: dict[str, Table]
    related_output_pin: str = ""


def _table(g: Group, templates: dict[str, Group], where: str) -> Table:
    tmpl = templates.get(g.args[0]) if g.args else None

    def idx(name):
        v = g.attr(name)
        if v is None and tmpl is not None:
            v = tmpl.attr(name)
        return floats(v[0]) if v else []
    i1, i2 = idx("index_1"), idx("index_2")
    vals = g.attr("values")
    if not vals:
        raise InputError(f"{where}: table {g.kind} has no values")
    rows = [floats(r) for r in vals]
    name = g.args[0] if g.args else ""
    var = [(tmpl.attr(v) or "") if tmpl is not None else "" for v in ("variable_1", "variable_2")]
    if name == "scalar":
        return Table(g.kind, [], [], rows, name)
    if not i1:
        raise InputError(f"{where}: table {g.kind} has no index_1")
    if i2:
        if len(rows) != len(i1) or any(len(r) != len(i2) for r in rows):
            raise InputError(f"{where}: table {g.kind} is not {len(i1)}x{len(i2)}")
    else:
        flat = [v for r in rows for v in r]
        if len(flat) != len(i1):
            raise InputError(f"{where}: table {g.kind} has {len(flat)} values for {len(i1)} index points")
        rows = [[v] for v in flat]
    return Table(g.kind, i1, i2, rows, name, *var)


@dataclass
class Pin:
    name: str
    direction: str
    clock: bool
    capacitance: float | None
    max_capacitance: float | None
    arcs: list[Arc]
    power: list[Arc]          # internal_power groups (tables rise_power / fall_power)
    raw: dict = field(default_factory=dict)   # every simple attribute as written (function, max_transition, ...)


@dataclass
class Cell:
    name: str
    pins: dict[str, Pin]
    leakage: list[tuple[str, float]]   # (when, value); when "" = the cell_leakage_power
    unknown: list[str]                 # entry types libcheck does not know (reported, never skipped)


@dataclass
class Library:
    path: Path
    name: str
    voltage: float
    temperature: float
    time_ns: float            # one time unit in ns
    cap_pf: float             # one capacitance unit in pF
    leak_nw: float
    slew_lo: float            # fractions
    slew_hi: float
    cells: dict[str, Cell]
    comments: list[str]


KNOWN_TABLES = {"cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_constraint",
                "fall_constraint"}
_UNITS_T = {"1ns": 1.0, "1ps": 1e-3, "10ps": 1e-2, "100ps": 0.1}
_UNITS_P = {"nw": 1.0, "uw": 1e3, "pw": 1e-3, "mw": 1e6}


def read(path: str | Path) -> Library:
    lib, comments = parse(path)
    where = str(path)
    ocs = lib.sub("operating_conditions")
    oc = ocs[0] if ocs else None
    try:
        voltage = float((oc.attr("voltage") if oc else None) or lib.attr("nom_voltage"))
        temperature = float((oc.attr("temperature") if oc else None) or lib.attr("nom_temperature"))
    except (TypeError, ValueError):
        raise InputError(f"{where}: no operating conditions (voltage, temperature)") from None
    tu = (lib.attr("time_unit") or "1ns").lower()
    if tu not in _UNITS_T:
        raise InputError(f"{where}: time_unit {tu} not supported")
    cu = lib.attr("capacitive_load_unit") or ["1", "pf"]
    cap_pf = float(cu[0]) * {"pf": 1.0, "ff": 1e-3}.get(cu[1].lower(), 0) if len(cu) == 2 else 0
    if not cap_pf:
        raise InputError(f"{where}: capacitive_load_unit {cu} not supported")
    lu = (lib.attr("leakage_power_unit") or "1nW").lower()
    m = re.fullmatch(r"(\d+)(\w+)", lu)
    if not m or m.group(2) not in _UNITS_P:
        raise InputError(f"{where}: leakage_power_unit {lu} not supported")
    leak_nw = float(m.group(1)) * _UNITS_P[m.group(2)]
    lo = float(lib.attr("slew_lower_threshold_pct_rise") or 20) / 100
    hi = float(lib.attr("slew_upper_threshold_pct_rise") or 80) / 100
    templates = {g.args[0]: g for k in ("lu_table_template", "power_lut_template")
                 for g in lib.sub(k) if g.args}
    cells = {}
    for cg in lib.sub("cell"):
        cname = cg.args[0]
        pins, leakage, unknown = {}, [], []
        clp = cg.attr("cell_leakage_power")
        if clp is not None:
            leakage.append(("", float(clp)))
        for lg in cg.sub("leakage_power"):
            leakage.append((lg.attr("when", "") or "", float(lg.attr("value"))))
        for pg in cg.sub("pin"):
            pname = pg.args[0]
            arcs, power = [], []
            for tg in pg.sub("timing"):
                tabs = {}
                for t in tg.groups:
                    if t.kind in KNOWN_TABLES:
                        tabs[t.kind] = _table(t, templates, f"{where} {cname}/{pname}")
                    else:
                        unknown.append(f"{pname} timing table {t.kind}")
                arcs.append(Arc(pname, tg.attr("related_pin", ""), tg.attr("timing_type", "combinational"),
                                tg.attr("timing_sense", ""), tabs, tg.attr("related_output_pin", "") or ""))
            for ig in pg.sub("internal_power"):
                tabs = {t.kind: _table(t, templates, f"{where} {cname}/{pname}") for t in ig.groups
                        if t.kind in ("rise_power", "fall_power")}
                power.append(Arc(pname, ig.attr("related_pin", ""), "internal_power", "", tabs))
            for g in pg.groups:
                if g.kind not in ("timing", "internal_power"):
                    unknown.append(f"{pname} group {g.kind}")
            cap = pg.attr("capacitance")
            mc = pg.attr("max_capacitance")
            for a in ("max_transition", "min_capacitance", "rise_capacitance", "fall_capacitance"):
                if pg.attr(a) is not None:
                    unknown.append(f"{pname} {a}")
            pins[pname] = Pin(pname, pg.attr("direction", ""), str(pg.attr("clock", "")).lower() == "true",
                              float(cap) if cap is not None else None, float(mc) if mc is not None else None,
                              arcs, power, {k: v for k, v in pg.attrs if isinstance(v, str)})
        for g in cg.groups:
            if g.kind not in ("pin", "pg_pin", "leakage_power"):
                unknown.append(f"group {g.kind}")
        cells[cname] = Cell(cname, pins, leakage, unknown)
    return Library(Path(path), lib.args[0] if lib.args else "", voltage, temperature,
                   _UNITS_T[tu], cap_pf, leak_nw, lo, hi, cells, comments)


_NAME = re.compile(r"^(?P<lib>\w+?)__(?P<corner>[a-z]+)_(?P<temp>n?\d+)C_(?P<v>\d+)v(?P<vd>\d+)$")


def corner_of(lib: Library) -> str:
    """The corner named by the library (<library>__<corner>_<temp>C_<v>v<vv>); its temperature and
    voltage must equal the library's own operating conditions."""
    m = _NAME.match(lib.name)
    if not m:
        raise InputError(f"{lib.path}: library name {lib.name!r} does not name a corner (<lib>__<corner>_<temp>C_<V>v<VV>)")
    t = m.group("temp")
    temp = -float(t[1:]) if t.startswith("n") else float(t)
    v = float(f"{m.group('v')}.{m.group('vd')}")
    if abs(temp - lib.temperature) > 0.5 or abs(v - lib.voltage) > 0.005:
        raise InputError(f"{lib.path}: name {lib.name} says {temp:g} C {v:g} V, operating conditions "
                         f"{lib.temperature:g} C {lib.voltage:g} V")
    return m.group("corner")
