"""Every Liberty entry type of a SAL cell against libcheck's own simulation (see bench.py).

Criteria (stated once, here):
  * times (cell_rise, cell_fall, rise_transition, fall_transition): |Liberty - simulated| <= max(5 % of
    the simulated value, 2 ps). Simulated value of a multi-input cell: the WORST (largest) over the input
    vectors in which the rail carries the bit, as the Liberty header states. Dual rail: OUT falls when
    the value 0 is resolved, i.e. when OUTB rises (cell_fall of OUT = the rise of OUTB, and of OUTB =
    the rise of OUT). The delay is measured from the PC edge the arc names (rising_edge: 50 % of the
    evaluate ramp; falling_edge: 50 % of the recover ramp) to the rail's 50 % rise in the same cycle; a
    rail that does not rise after that edge within the cycle fails the arc.
  * setup_rising / hold_rising (rise_constraint: the pin's rail carries the bit; fall_constraint: the
    complementary rail does): pass/fail of a cycle = the winning rail >= 0.9 V over the whole hold
    phase and the losing rail <= 0.1 V over evaluate + hold, every cycle in which the rail carries the
    bit, whatever the other inputs (margin >= 0). Tables:
      - 2-D (index_1 = PC transition, index_2 = the load of the related output pin): the template's
        variable_1 must be related_pin_transition and variable_2 related_out_total_output_net_capacitance,
        the timing group must name an output pin of the cell as related_output_pin, and the table's top
        index_2 must equal that pin's max_capacitance (within 1e-9 library units, as written); else the
        table FAILS (with a wrong variable or related_output_pin its points are not simulated: the load
        they stand for is unknown). A point (index_1[i], index_2[j]) is simulated with the load
        index_2[j] on EACH of OUT and OUTB (the characteriser's bench: a dual-rail pair drives the two
        rails of the same fan-out; STA looks the table up by the load of OUT);
      - 1-D (index_1 only): simulated at the largest max_capacitance of the cell's outputs on each rail.
    A Liberty value v is
      - a MEASUREMENT: the cell must pass at v + tol and fail at v - tol (tol = max(5 % of v, 2 ps)),
        i.e. the true constraint lies within the tolerance of v; the report gives the crossing
        interpolated between the two;
      - a BOUND of the characteriser's sweep (it never failed inside it), as the Liberty states in a
        comment `BOUND cell=.. pin=.. timing_type=.. table=.. index_1=.. index_2=.. value=..` (index_2=
        for a 2-D table, absent for a 1-D one; the value stated must be the table's, within 0.5 ps);
        checked as "the cell does not fail at v";
      - FAILS AT NOMINAL: v = Q (the full quarter period: the cell misses the criteria even at nominal
        input timing, an UNMET row); checked as "the cell fails at nominal timing".
  * OUT against OUTB (differential; catches OUT and OUTB arcs swapped and, in a SAL cell, a rise/fall swap
    of the delay tables -- OUT's fall is OUTB's rise): at the cell_rise table point where the Liberty's
    OUT and OUTB values differ most (per cell and corner; the two tables must share their indices), the
    Liberty's difference OUT - OUTB must agree with the simulated difference (each rail's cell_rise
    figure as above, worst over vectors) within 0.2 ps, absolute. The per-entry 5 % / 2 ps cannot see the
    swap: the two rails of a SAL cell rise within a few ps of each other (salbuf's own OUT - OUTB: tt
    -0.36..-0.83 ps, ff -0.23..-0.32 ps, ss -0.49..-2.07 ps over the table points, so a swap moves the
    Liberty's difference by >= 0.46 ps everywhere, and by 1.65 / 0.64 / 4.15 ps (tt / ff / ss) at the
    point where it differs most: caught, tests/cases/libcheck/004 (tt) and 011 (ff)). Why 0.2 ps holds:
    the characteriser's delay bench runs at a 0.01 ns largest step (post-layout salbuf, tt: 0.01 against
    0.005 ns moves no OUT - OUTB difference by more than 0.005 ps and no delay by more than 0.03 ps);
    libcheck's delay .meas is taken from te (TRIG AT te), so its 6 printed digits resolve 0.01 ps, at a
    largest step of Q/200 (Q/200 against Q/400 moves no OUT - OUTB difference by more than 0.06 ps);
    measured on the post-layout salbuf, saland2 and salxor2 at tt, ff and ss, every delay table point
    (81 points), the characteriser's bench at 0.01 ns and libcheck's at Q/200 agree on OUT - OUTB within
    0.065 ps (salbuf: 0.054 ps, and 0.003 ps at its points of largest difference) and on each delay
    within 0.05 ps. The Liberty's 5 decimals (0.01 ps) add at most 0.01 ps.
  * pin capacitance (inputs and PC): charge drawn from the pin's source over its rising ramp / V, mean
    over the cycles, no output load, at the fastest PC ramp of the tables; within 5 %.
  * max_capacitance of an output: the top load of every table of the pin equals it (within 1e-9 library
    units; the 2-D constraint tables related to the pin: see above), and at that load and the fastest
    PC ramp of the tables the swing spec holds in every cycle (high rail >= 0.9 V and low rail <= 0.1 V
    over the whole hold phase), judged by overrowlint/unmet.py.
  * every other entry (internal_power, leakage_power, tables of other kinds, cells that are neither SAL
    nor CMOS cells) FAILS as "not checked" -- nothing is skipped.
  * CMOS cells (cells.py kind "cmos"): their own bench and criteria, overrowlint/libcheck/cmos.py.
Table points re-simulated (per cell and corner): delay tables at (fastest ramp, top load) and (slowest
ramp, smallest load), and the OUT/OUTB cell_rise point of the differential criterion; 2-D constraint
tables at (fastest ramp, top load) and (second ramp, smallest load); 1-D constraint tables at the two
fastest ramps (index points 0 and 1).
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from itertools import zip_longest
from pathlib import Path

from .. import cells as CL
from .. import template as T
from .. import unmet
from ..errors import InputError
from . import bench as B
from . import liberty as L

REL = 0.05                  # 5 %
ABS_NS = 0.002              # 2 ps
CAP_REL = 0.05
DIFF_ABS_NS = 0.0002        # 0.2 ps: OUT - OUTB cell_rise, Liberty against simulation (docstring: why)
HI_FRAC, LO_FRAC = 0.9, 0.1  # swing spec (fractions of V)
# The statement of a constraint value that is a bound of the characteriser's sweep (a Liberty comment).
BOUND_RE = re.compile(r"\bBOUND cell=(\S+) pin=(\S+) timing_type=(\S+) table=(\S+) index_1=([-+0-9.eE]+) "
                      r"(?:index_2=([-+0-9.eE]+) )?value=([-+0-9.eE]+)")
CLASS_NS = 0.0005           # a value within 0.5 ps of Q (of a stated bound) is that value
DELAY_POINTS = ((0, -1), (-1, 0))
CON_POINTS = (0, 1)                 # 1-D constraint tables: index_1 points
CON_POINTS_2D = ((0, -1), (1, 0))   # 2-D: (fastest ramp, top load), (second ramp, smallest load)
CON_VAR_1 = "related_pin_transition"
CON_VAR_2 = "related_out_total_output_net_capacitance"
LOAD_EQ = 1e-9              # a table's top load equals max_capacitance (library units, as written)
DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def tol_ns(sim_ns: float) -> float:
    return max(REL * abs(sim_ns), ABS_NS)


def agree(lib_ns: float, sim_ns: float) -> bool:
    return abs(lib_ns - sim_ns) <= tol_ns(sim_ns)


def cap_agree(lib_pf: float, sim_pf: float) -> bool:
    """Pin capacitance: |Liberty - simulated| <= 5 % of the simulated value."""
    return abs(lib_pf - sim_pf) <= CAP_REL * abs(sim_pf)


def diff_agree(lib_diff_ns: float, sim_diff_ns: float) -> bool:
    """Differential OUT - OUTB cell_rise: |Liberty difference - simulated difference| <= 0.2 ps."""
    return abs(lib_diff_ns - sim_diff_ns) <= DIFF_ABS_NS


def max_diff_point(t_out, t_outb) -> tuple[int, int] | None:
    """The (index_1, index_2) point where two delay tables differ most; None if their indices differ."""
    if list(t_out.index_1) != list(t_outb.index_1) or list(t_out.index_2) != list(t_outb.index_2) \
            or not t_out.index_1 or not t_out.index_2:
        return None
    pts = [(i, j) for i in range(len(t_out.index_1)) for j in range(len(t_out.index_2))]
    return max(pts, key=lambda p: (abs(t_out.at(*p) - t_outb.at(*p)), -p[0], -p[1]))


def constraint_ok(cls: str, margins: list[float]) -> bool:
    """Verdict of a setup/hold value from the margins (V) at its test points (test_points order):
    measured -> fails at v - tol (margin < 0) and passes at v + tol (margin >= 0); bound -> does not fail
    at v; fails-at-nominal -> fails at nominal timing."""
    if cls == "fails-at-nominal":
        return margins[0] < 0
    if cls == "bound":
        return margins[0] >= 0
    m0, m1 = margins
    return m0 < 0 <= m1


def same_load(top: float, max_cap: float) -> bool:
    """A table's top load is the pin's max_capacitance: equal within LOAD_EQ (library units)."""
    return abs(top - max_cap) <= LOAD_EQ


def bound_key(cell: str, pin: str, timing_type: str, table: str, index_1: float,
              index_2: float | None = None) -> tuple:
    """Key of a BOUND statement / of a constraint table point (index_2 None: a 1-D table)."""
    return (cell, pin, timing_type, table, round(index_1, 6), None if index_2 is None else round(index_2, 6))


def bounds(comments: list[str]) -> dict[tuple, float]:
    """The BOUND statements of a Liberty's comments: bound_key(cell, pin, timing_type, table, index_1,
    index_2 or None) -> stated value (library time units)."""
    out = {}
    for c in comments:
        for m in BOUND_RE.finditer(c):
            i2 = None if m.group(6) is None else float(m.group(6))
            out[bound_key(*m.group(1, 2, 3, 4), float(m.group(5)), i2)] = float(m.group(7))
    return out


def classify(kind: str, v_ns: float, q_ns: float, bound_ns: float | None = None) -> str:
    """fails-at-nominal (v = Q), bound (the Liberty states v a bound), else measured."""
    if abs(v_ns - q_ns) <= CLASS_NS:
        return "fails-at-nominal"
    if bound_ns is not None and abs(v_ns - bound_ns) <= CLASS_NS:
        return "bound"
    return "measured"


def short(cell: str) -> str:
    s = cell.split("__", 1)[-1]
    return s.rsplit("_", 1)[0] if s.rsplit("_", 1)[-1].isdigit() else s


def vectors(n: int) -> list[tuple[int, ...]]:
    return [tuple((s >> (n - 1 - i)) & 1 for i in range(n)) for s in range(2 ** n)]


@dataclass
class Row:
    corner: str
    cell: str
    entry: str          # cell_rise, setup_rising/rise_constraint, capacitance, max_capacitance, ...
    pin: str
    point: str          # table point, e.g. "PC 2.0 ns, 0.0100 pF"
    lib: float | None
    sim: float | None
    unit: str
    status: str         # PASS FAIL OWED
    note: str = ""
    source: str = ""    # the Liberty file

    def as_dict(self):
        return dict(self.__dict__)


class CellPlan:
    """The instances of one SAL cell at one corner and the judgement of every entry."""

    def __init__(self, lib: L.Library, corner: str, cell: L.Cell, dut: Path):
        self.lib, self.corner, self.cell, self.dut = lib, corner, cell, dut
        self.c = CL.get(cell.name)
        self.pairs = self.c.pairs
        self.ports = B.subckt_ports(dut, cell.name)
        n = len(self.c.inputs)
        self.seq = tuple([vectors(n)[-1]] + vectors(n))
        self.span = lib.slew_hi - lib.slew_lo
        self.insts: dict[tuple, B.Inst] = {}
        self.checks: list = []      # callables (results) -> list[Row]
        self.rows: list[Row] = []
        self.bounds = bounds(lib.comments)

    # ---- helpers ----------------------------------------------------------------------------
    def q_of(self, idx_ns: float) -> float:
        return idx_ns * self.lib.time_ns / self.span * B.NS

    def inst(self, key: tuple, **kw) -> B.Inst:
        if key not in self.insts:
            name = f"{short(self.cell.name)}_{len(self.insts)}"
            self.insts[key] = B.Inst(name, self.cell.name, self.ports, self.pairs, seq=self.seq, **kw)
        return self.insts[key]

    def row(self, *a, **kw):
        self.rows.append(Row(self.corner, self.cell.name, *a, **kw))

    def fastest_q(self) -> float | None:
        idx = [t.index_1[0] for p in self.cell.pins.values() for a in p.arcs for t in a.tables.values()
               if t.index_1]
        return self.q_of(min(idx)) if idx else None

    # ---- planning ---------------------------------------------------------------------------
    def plan(self):
        pins = self.cell.pins
        for u in self.cell.unknown:
            self.row(u, "", "", None, None, "", "FAIL", "entry type not checked by libcheck")
        for lk in self.cell.leakage:
            self.row("leakage_power", "", lk[0], lk[1], None, "nW", "FAIL", "leakage of a SAL cell: not checked by libcheck")
        need = {"PC", "OUT", "OUTB"} | {p for pair in self.pairs for p in pair}
        if set(pins) != need:
            self.row("pins", ",".join(sorted(pins)), "", None, None, "", "FAIL",
                     f"SAL cell pins must be {sorted(need)}")
        for pin in pins.values():
            for pw in pin.power:
                self.row("internal_power", pin.name, "", None, None, "", "FAIL",
                         "internal_power of a SAL cell: not checked by libcheck")
            if pin.direction == "output":
                self.plan_output(pin)
            elif pin.direction == "input":
                if pin.capacitance is None:
                    self.row("capacitance", pin.name, "", None, None, "pF", "FAIL", "no capacitance")
                else:
                    self.plan_cap(pin)
                for a in pin.arcs:
                    self.plan_constraint(pin, a)
            else:
                self.row("direction", pin.name, "", None, None, "", "FAIL", f"direction {pin.direction!r}")
        self.plan_diff()

    def plan_diff(self):
        """The differential OUT - OUTB cell_rise check at the point where the Liberty's two differ most."""
        pins = self.cell.pins
        arcs = {p: [a for a in pins[p].arcs if a.related_pin == "PC" and "cell_rise" in a.tables]
                for p in ("OUT", "OUTB") if p in pins}
        if len(arcs) != 2 or any(len(v) != 1 for v in arcs.values()):
            self.row("cell_rise OUT-OUTB", "OUT,OUTB", "", None, None, "ns", "FAIL",
                     "differential check needs one PC arc with cell_rise on each of OUT and OUTB")
            return
        a, b = arcs["OUT"][0], arcs["OUTB"][0]
        t, u = a.tables["cell_rise"], b.tables["cell_rise"]
        ij = max_diff_point(t, u)
        if ij is None:
            self.row("cell_rise OUT-OUTB", "OUT,OUTB", "", None, None, "ns", "FAIL",
                     "OUT and OUTB cell_rise tables have different indices")
            return
        i, j = ij
        q = self.q_of(t.index_1[i])
        load = t.index_2[j] * self.lib.cap_pf * 1e-12
        it = self.inst(("tab", round(q, 15), round(load, 20)), q=q, load=load)
        self.checks.append((self.judge_diff, (a, b, t, u, i, j, it)))

    def plan_output(self, pin: L.Pin):
        if pin.max_capacitance is None:
            self.row("max_capacitance", pin.name, "", None, None, "pF", "FAIL", "no max_capacitance")
        if not pin.arcs:
            self.row("timing", pin.name, "", None, None, "", "FAIL", "output without timing arc")
        for a in pin.arcs:
            if a.related_pin != "PC":
                self.row(a.timing_type, pin.name, "", None, None, "", "FAIL", f"related_pin {a.related_pin!r}, not PC")
                continue
            for tname in DELAY_TABLES:
                t = a.tables.get(tname)
                if t is None:
                    self.row(tname, pin.name, "", None, None, "ns", "FAIL", f"{a.timing_type} arc without {tname}")
                    continue
                if not t.index_2:
                    self.row(tname, pin.name, "", None, None, "ns", "FAIL", "delay table without a load index")
                    continue
                for i, j in DELAY_POINTS:
                    i, j = i % len(t.index_1), j % len(t.index_2)
                    q = self.q_of(t.index_1[i])
                    load = t.index_2[j] * self.lib.cap_pf * 1e-12
                    it = self.inst(("tab", round(q, 15), round(load, 20)), q=q, load=load)
                    self.checks.append((self.judge_delay, (pin, a, t, tname, i, j, it)))
            for t in a.tables.values():
                if t.name not in DELAY_TABLES:
                    self.row(t.name, pin.name, "", None, None, "", "FAIL", f"table {t.name} on an output arc")
        if pin.max_capacitance is not None:
            tops = [t.index_2[-1] for a in pin.arcs for t in a.tables.values() if t.index_2]
            bad = [x for x in tops if not same_load(x, pin.max_capacitance)]
            self.row("max_capacitance", pin.name, "top load of the tables", pin.max_capacitance,
                     max(tops) if tops else None, "pF", "PASS" if tops and not bad else "FAIL",
                     "" if tops and not bad else f"table top loads {sorted(set(tops))} != max_capacitance")
            q = self.fastest_q()
            if q is not None:
                load = pin.max_capacitance * self.lib.cap_pf * 1e-12
                it = self.inst(("tab", round(q, 15), round(load, 20)), q=q, load=load)
                self.checks.append((self.judge_maxcap, (pin, q, it)))

    def plan_cap(self, pin: L.Pin):
        q = self.fastest_q()
        if q is None:
            self.row("capacitance", pin.name, "", pin.capacitance, None, "pF", "FAIL", "no table to take a PC ramp from")
            return
        it = self.inst(("cap", round(q, 15)), q=q, load=0.0, want=("cap",))
        self.checks.append((self.judge_cap, (pin, q, it)))

    def pair_bit(self, pin: str, table: str) -> tuple[int, int]:
        for p, (x, xb) in enumerate(self.pairs):
            if pin in (x, xb):
                carries = 1 if pin == x else 0
                return p, carries if table == "rise_constraint" else 1 - carries
        raise InputError(f"{self.cell.name}: pin {pin} is no input rail")

    def plan_constraint(self, pin: L.Pin, a: L.Arc):
        kind = {"setup_rising": "setup", "hold_rising": "hold"}.get(a.timing_type)
        if kind is None or a.related_pin != "PC":
            self.row(a.timing_type, pin.name, "", None, None, "", "FAIL",
                     f"input arc {a.timing_type} related to {a.related_pin!r}: libcheck expects setup_rising/hold_rising to PC")
            return
        for tname, t in a.tables.items():
            if tname not in ("rise_constraint", "fall_constraint"):
                self.row(f"{a.timing_type}/{tname}", pin.name, "", None, None, "", "FAIL", "table not checked")
                continue
            p, b = self.pair_bit(pin.name, tname)
            if t.index_2:
                pts = self.plan_2d(pin, a, tname, t)
            else:
                cl = self.con_load() / (self.lib.cap_pf * 1e-12)
                pts = [(i, 0, None, cl) for i in CON_POINTS if i < len(t.index_1)]
            for i, j, i2, ld in pts:
                q = self.q_of(t.index_1[i])
                v = t.at(i, j) * self.lib.time_ns
                bd = self.bounds.get(bound_key(self.cell.name, pin.name, a.timing_type, tname, t.index_1[i], i2))
                bd = None if bd is None else bd * self.lib.time_ns
                load = ld * self.lib.cap_pf * 1e-12
                self.checks.append((self.judge_constraint,
                                    (pin, a, tname, kind, i, t.index_1[i], q, p, b, v, bd, load, i2)))

    def plan_2d(self, pin: L.Pin, a: L.Arc, tname: str, t: L.Table) -> list[tuple]:
        """The points of a 2-D constraint table to simulate, (i, j, index_2[j], load in library units),
        after its rules (docstring): a FAIL row for each broken one; no point when the load the index
        stands for is unknown."""
        entry = f"{a.timing_type}/{tname}"
        if (t.variable_1, t.variable_2) != (CON_VAR_1, CON_VAR_2):
            self.row(entry, pin.name, f"template {t.template}", None, None, "", "FAIL",
                     f"2-D constraint table: template variables {t.variable_1 or '-'} x {t.variable_2 or '-'}, "
                     f"libcheck expects {CON_VAR_1} x {CON_VAR_2} -- its points are not simulated")
            return []
        rel = self.cell.pins.get(a.related_output_pin)
        if rel is None or rel.direction != "output":
            named = repr(a.related_output_pin) if a.related_output_pin else "(none)"
            self.row(entry, pin.name, "related_output_pin", None, None, "", "FAIL",
                     f"2-D constraint table: related_output_pin {named} is no output pin of the cell -- the "
                     f"load of index_2 belongs to no pin; its points are not simulated")
            return []
        top = t.index_2[-1]
        if rel.max_capacitance is None or not same_load(top, rel.max_capacitance):
            self.row(entry, pin.name, "top index_2", top, None, "pF", "FAIL",
                     f"2-D constraint table: top index_2 {top:g} is not the max_capacitance "
                     f"{rel.max_capacitance} of its related_output_pin {rel.name} (within {LOAD_EQ:g})")
        out = []
        for i, j in CON_POINTS_2D:
            if i < len(t.index_1) and -len(t.index_2) <= j < len(t.index_2):
                j %= len(t.index_2)
                if not any(o[:2] == (i, j) for o in out):
                    out.append((i, j, t.index_2[j], t.index_2[j]))
        return out

    def place_constraints(self):
        """Instances of the constraint checks: per (kind, Q, pair) the test points of bit 0 and bit 1
        share instances (their cycles differ)."""
        want: dict[tuple, dict[int, list[float]]] = {}
        for fn, args in self.checks:
            if fn != self.judge_constraint:
                continue
            pin, a, tname, kind, i, idx, q, p, b, v, bd, load, i2 = args
            for s in self.test_points(kind, v, q / B.NS, bd):
                lst = want.setdefault((kind, round(q, 15), p, round(load, 20)), {0: [], 1: []})[b]
                if s not in lst:
                    lst.append(s)
        self.con_inst: dict[tuple, B.Inst] = {}
        for (kind, q, p, load), per in want.items():
            for n, (s0, s1) in enumerate(zip_longest(per[0], per[1])):
                vals = {(p, bit): s * B.NS for bit, s in ((0, s0), (1, s1)) if s is not None}
                it = self.inst(("con", kind, q, p, load, n), q=q, load=load, want=("level",),
                               **{kind: vals})
                for bit, s in ((0, s0), (1, s1)):
                    if s is not None:
                        self.con_inst[(kind, q, p, load, bit, s)] = it

    def con_load(self) -> float:
        """Load (F, on each rail) of a 1-D constraint table: the largest max_capacitance of the cell."""
        caps = [x.max_capacitance for x in self.cell.pins.values() if x.max_capacitance is not None]
        return (max(caps) if caps else 0.0) * self.lib.cap_pf * 1e-12

    @staticmethod
    def test_points(kind: str, v: float, q_ns: float, bound_ns: float | None = None) -> list[float]:
        cls = classify(kind, v, q_ns, bound_ns)
        if cls == "fails-at-nominal":
            return [round(q_ns, 9)]
        if cls == "bound":
            return [round(v, 9)]
        t = tol_ns(v)
        return [round(v - t, 9), round(v + t, 9)]

    # ---- judgement --------------------------------------------------------------------------
    def get(self, res, it, k, what):
        key = (it.name, k, what)
        m = self.mkey.get(key)
        return res.get(m) if m else None

    def judge(self, res: dict[str, float], meas: dict[str, tuple]):
        self.mkey = {v: k for k, v in meas.items()}
        for fn, args in self.checks:
            fn(res, *args)
        return self.rows

    def rail_figures(self, res, it: B.Inst, rail: str, bit: int, edge: str):
        """Per cycle in which `rail` carries `bit` (its function value): (inputs, delay ns, transition ns)."""
        out, v = [], self.lib.voltage
        q = it.q
        for k in range(1, len(it.seq)):
            f = self.c.evaluate(it.seq[k])
            carries = f if rail == "out" else 1 - f
            if carries != 1:
                continue
            te = it.te(k)
            vec = "".join(map(str, it.seq[k]))
            def at(what):   # the bench measures these times from te
                x = self.get(res, it, k, what)
                return None if x is None else te + x
            if edge == "rising_edge":
                t_edge, lo, hi = te + q / 2, te, te + 2 * q
                t50, t10, t90 = at(f"{rail}_t50"), at(f"{rail}_t10"), at(f"{rail}_t90")
            else:   # falling_edge
                t_edge, lo, hi = te + 2.5 * q, te + 2.5 * q, te + 4 * q
                t50 = at(f"{rail}_t50f")
                t10 = t90 = None
            ok = t50 is not None and lo <= t50 <= hi
            d = (t50 - t_edge) / B.NS if ok else None
            tr = (t90 - t10) / B.NS if ok and t10 is not None and t90 is not None and t90 <= hi else None
            out.append((vec, d, tr))
        del v
        return out

    def judge_delay(self, res, pin, a, t, tname, i, j, it):
        lib_ns = t.at(i, j) * self.lib.time_ns
        point = f"PC {t.index_1[i]:g} ns, {t.index_2[j]:g} pF"
        if a.timing_type not in ("rising_edge", "falling_edge"):
            self.row(tname, pin.name, point, lib_ns, None, "ns", "FAIL",
                     f"timing_type {a.timing_type}: a SAL output is launched by a PC edge")
            return
        own = pin.name.lower()
        other = "outb" if own == "out" else "out"
        rail = own if tname in ("cell_rise", "rise_transition") else other
        figs = self.rail_figures(res, it, rail, 1, a.timing_type)
        col = 1 if tname.startswith("cell_") else 2
        vals = [f[col] for f in figs]
        per = ", ".join(f"{f[0]}: {'-' if f[col] is None else f'{f[col]:.5f}'}" for f in figs)
        if not figs or any(x is None for x in vals):
            self.row(tname, pin.name, point, lib_ns, None, "ns", "FAIL",
                     f"{a.timing_type}: the {rail.upper()} rail does not rise after that PC edge within the cycle "
                     f"in every vector ({per})")
            return
        sim = max(vals)
        ok = agree(lib_ns, sim)
        self.row(tname, pin.name, point, lib_ns, sim, "ns", "PASS" if ok else "FAIL",
                 f"{a.timing_type}, rail {rail.upper()}, worst over vectors ({per}); tol {tol_ns(sim) * 1000:.1f} ps")

    def rail_rise(self, res, it, rail: str, edge: str) -> tuple[float | None, str]:
        """cell_rise figure of a rail (worst delay over the vectors in which it carries the bit), per-vector text."""
        figs = self.rail_figures(res, it, rail, 1, edge)
        per = ", ".join(f"{f[0]}: {'-' if f[1] is None else f'{f[1]:.5f}'}" for f in figs)
        if not figs or any(f[1] is None for f in figs) or edge not in ("rising_edge", "falling_edge"):
            return None, per
        return max(f[1] for f in figs), per

    def judge_diff(self, res, a, b, t, u, i, j, it):
        lo, lb = t.at(i, j) * self.lib.time_ns, u.at(i, j) * self.lib.time_ns
        point = f"PC {t.index_1[i]:g} ns, {t.index_2[j]:g} pF"
        so, po = self.rail_rise(res, it, "out", a.timing_type)
        sb, pb = self.rail_rise(res, it, "outb", b.timing_type)
        entry = "cell_rise OUT-OUTB"
        if so is None or sb is None:
            self.row(entry, "OUT,OUTB", point, lo - lb, None, "ns", "FAIL",
                     f"a rail does not rise after its arc's PC edge in every vector (OUT {po}; OUTB {pb})")
            return
        ok = diff_agree(lo - lb, so - sb)
        self.row(entry, "OUT,OUTB", point, lo - lb, so - sb, "ns", "PASS" if ok else "FAIL",
                 f"differential at the point where the Liberty's OUT and OUTB cell_rise differ most: Liberty "
                 f"{lo:.5f} - {lb:.5f}, simulated {so:.5f} - {sb:.5f} ({a.timing_type}/{b.timing_type}); "
                 f"tol {DIFF_ABS_NS * 1000:.1f} ps absolute")

    def judge_cap(self, res, pin, q, it):
        v = self.lib.voltage
        qs = []
        for k in range(1, len(it.seq)):
            x = self.get(res, it, k, f"q_{pin.name}")
            if x is not None:
                qs.append(-x / v)
        point = f"PC ramp {q / B.NS:g} ns, no load"
        if not qs:
            self.row("capacitance", pin.name, point, pin.capacitance, None, "pF", "FAIL", "no charge measured")
            return
        sim = sum(qs) / len(qs) / 1e-12
        lib = pin.capacitance * self.lib.cap_pf
        ok = cap_agree(lib, sim)
        self.row("capacitance", pin.name, point, lib, sim, "pF", "PASS" if ok else "FAIL",
                 f"mean over {len(qs)} rising ramps; tol 5 %")

    def levels(self, res, it, k):
        g = lambda w: self.get(res, it, k, w)  # noqa: E731
        return {w: g(w) for w in ("out_min_h", "outb_min_h", "out_max_h", "outb_max_h", "out_max_eh", "outb_max_eh")}

    def margin(self, res, it, p, bit) -> tuple[float | None, str]:
        """Worst margin (V) over the cycles in which input pair p carries bit: winning rail min over hold
        - 0.9 V, 0.1 V - losing rail max over evaluate+hold."""
        v = self.lib.voltage
        worst, where = None, ""
        for k in range(1, len(it.seq)):
            if it.seq[k][p] != bit:
                continue
            lv = self.levels(res, it, k)
            f = self.c.evaluate(it.seq[k])
            win, lose = ("out", "outb") if f else ("outb", "out")
            if lv[f"{win}_min_h"] is None or lv[f"{lose}_max_eh"] is None:
                return None, f"cycle {k}: levels not measured"
            m = min(lv[f"{win}_min_h"] - HI_FRAC * v, LO_FRAC * v - lv[f"{lose}_max_eh"])
            if worst is None or m < worst:
                worst, where = m, "".join(map(str, it.seq[k]))
        return worst, where

    def judge_constraint(self, res, pin, a, tname, kind, i, idx, q, p, b, v, bd, load, i2):
        q_ns = q / B.NS
        cls = classify(kind, v, q_ns, bd)
        entry = f"{a.timing_type}/{tname}"
        ld = load / (self.lib.cap_pf * 1e-12)
        point = f"PC {idx:g} ns, {ld:g} pF" + ("" if i2 is not None else " (1-D table: max_capacitance)")
        pts = self.test_points(kind, v, q_ns, bd)
        ms = []
        for s in pts:
            it = self.con_inst[(kind, round(q, 15), p, round(load, 20), b, s)]
            ms.append((s,) + self.margin(res, it, p, b))
        if any(m[1] is None for m in ms):
            self.row(entry, pin.name, point, v, None, "ns", "FAIL", f"{cls}: {ms}")
            return
        desc = "; ".join(f"{kind} {s:.4f} ns: margin {m:+.3f} V (worst inputs {w})" for s, m, w in ms)
        ok = constraint_ok(cls, [m[1] for m in ms])
        if cls == "fails-at-nominal":
            self.row(entry, pin.name, point, v, None, "ns", "PASS" if ok else "FAIL",
                     f"value = Q: the cell fails even at nominal timing ({desc})" if ok else
                     f"value = Q claims a failure at nominal timing, but the cell passes ({desc})")
        elif cls == "bound":
            self.row(entry, pin.name, point, v, None, "ns", "PASS" if ok else "FAIL",
                     f"bound of the characteriser's sweep (stated in the Liberty): the cell does not fail at it ({desc})"
                     if ok else f"stated a bound, but the cell fails at it ({desc})")
        else:
            (s0, m0, _), (s1, m1, _) = ms
            sim = s0 + (s1 - s0) * m0 / (m0 - m1) if (m0 < 0) != (m1 < 0) else None
            why = "" if ok else (" -- the cell still passes at v - tol: the constraint is smaller than the Liberty value"
                                 if m0 >= 0 else " -- the cell fails at v + tol: the constraint is larger than the Liberty value")
            self.row(entry, pin.name, point, v, sim, "ns", "PASS" if ok else "FAIL",
                     f"measured: fail at v - tol, pass at v + tol ({desc}){why}")

    def judge_maxcap(self, res, pin, q, it):
        v = self.lib.voltage
        his, los = [], []
        for k in range(1, len(it.seq)):
            lv = self.levels(res, it, k)
            if None in lv.values():
                self.row("max_capacitance", pin.name, "swing", pin.max_capacitance, None, "V/V", "FAIL",
                         f"cycle {k}: levels not measured")
                return
            hi = max(lv["out_min_h"], lv["outb_min_h"])
            lo = min(lv["out_max_h"], lv["outb_max_h"])
            his.append(hi / v)
            los.append(lo / v)
        s = short(self.cell.name)
        point = f"{pin.max_capacitance:g} pF, PC ramp {q / B.NS:g} ns"
        for what, val, met, crit in (("hi", min(his), min(his) >= HI_FRAC, f">= {HI_FRAC} V"),
                                     ("lo", max(los), max(los) <= LO_FRAC, f"<= {LO_FRAC} V")):
            fig = f"libcheck__{self.corner}__{s}__maxcap_swing_{what}_frac"
            status, msg = unmet.judge(fig, met, round(val, 4))
            if pin.name != "OUT":      # both rails are judged in one figure (reported on OUT)
                status, msg = ("PASS" if status != "FAIL" or met else "FAIL"), f"see OUT ({msg})"
            self.row("max_capacitance", pin.name, point, pin.max_capacitance, round(val, 4), "V/V", status,
                     f"swing at max_capacitance: {what} rail {crit} over the hold phase, every cycle: {msg}")


def plan_library(lib: L.Library, extract_dir: Path, cells: list[str] | None = None) -> tuple[str, list[CellPlan], list[Row]]:
    corner = L.corner_of(lib)
    rows: list[Row] = []
    c = T.CORNERS.get(corner)
    if c is None:
        raise InputError(f"{lib.path}: corner {corner} not in template.CORNERS ({', '.join(T.CORNERS)})")
    if abs(c["vdd"] - lib.voltage) > 1e-6 or abs(c["temp"] - lib.temperature) > 1e-6:
        rows.append(Row(corner, "", "operating_conditions", "", "", lib.voltage, c["vdd"], "V", "FAIL",
                        f"Liberty {lib.voltage} V {lib.temperature} C, template.CORNERS {c['vdd']} V {c['temp']} C"))
    plans = []
    names = cells or list(lib.cells)
    for name in names:
        if name not in lib.cells:
            raise InputError(f"{lib.path}: no cell {name}")
        cell = lib.cells[name]
        try:
            kind = CL.get(name).kind
        except InputError:
            kind = "?"
        if kind == "cmos":   # libcheck's CMOS bench (overrowlint/libcheck/cmos.py)
            from .cmos import CmosPlan
            plans.append(CmosPlan(lib, corner, cell, Path(extract_dir) / f"{name}_pex.spice", Row))
            continue
        if kind != "sal":
            rows.append(Row(corner, name, "cell", "", "", None, None, "", "FAIL",
                            f"cell kind {kind!r}: libcheck has a bench for SAL and CMOS cells only -- not checked"))
            continue
        plan = CellPlan(lib, corner, cell, Path(extract_dir) / f"{name}_pex.spice")
        plan.plan()
        plan.place_constraints()
        plans.append(plan)
    return corner, plans, rows
