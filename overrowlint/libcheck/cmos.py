"""libcheck's bench for the static CMOS cells (one input A, one output Y: cells.py kind "cmos").

Written apart from the characteriser (overrowlint/char/cmos.py): its own stimulus, deck and .meas
statements, built from what the Liberty file states (slew thresholds, table indexes, function, units).

Stimulus per instance (own VPWR = VPB source of V, VGND = VNB = 0, own input source):
  A is a linear ramp whose lo..hi time (the library's slew thresholds) is the table's index_1
  transition, i.e. rail to rail in transition / (hi - lo); A rises at T0 and falls at T0 + HALF; a
  capacitor of the table's index_2 load on Y. Leakage instances hold A at 0 or 1 for the whole run.
Measured with .meas (parsed from the ngspice log):
  delays: A 50 % -> Y 50 % (TRIG/TARG), in the direction the function gives (Y = !A: Y falls when A
  rises); transitions: Y between the slew thresholds; supply charge over each half (INTEG of the VPWR
  source current) -> internal energy: Y rising: V x charge - C_load V^2 - leakage x HALF, Y falling:
  V x charge - leakage x HALF; input charge over each half -> rise/fall capacitance; VPWR current at the
  end of the leakage instances -> leakage per state; Y at the end of each half -> the function.
Criteria (stated once, here):
  * times: |Liberty - simulated| <= max(5 % of simulated, 2 ps) (check.agree), at the table points
    POINTS (index middle; the largest transition and load);
  * internal power (rise_power, fall_power), pin capacitances (capacitance, rise_capacitance,
    fall_capacitance), leakage_power per `when` state: within 5 % of the simulated value;
  * cell_leakage_power: within 5 % of the LARGEST simulated state (the worst case a power estimate must
    assume; the smallest state given as the cell's leakage fails);
  * capacitance = the larger of rise and fall capacitance as written (a stated rule of the library);
  * timing_sense: the one the function gives (!A -> negative_unate, A -> positive_unate);
  * max_transition of A and Y: the largest index_1 transition of the tables (they end there);
  * max_capacitance of Y: the top load of every table, and at that load and the largest transition the
    simulated output transitions are <= max_transition;
  * function: Y at the end of each half within 10 % of V of the rail the function gives.
"""
from __future__ import annotations

from pathlib import Path

from .. import cells as CL
from . import bench as B
from . import liberty as L

T0_NS = 1.0
HALF_NS = 4.0
STEP_NS = 0.002            # largest transient step (2 ps)
REL = 0.05
LEVEL_FRAC = 0.1
OPTIONS = ".options reltol=1e-4 abstol=1e-15 vntol=1e-7 chgtol=1e-18"


def positions(t: L.Table) -> list[tuple[int, int]]:
    """The table points checked: the index middle, and the largest transition with the largest load."""
    mid = (len(t.index_1) // 2, len(t.index_2) // 2)
    last = (len(t.index_1) - 1, len(t.index_2) - 1)
    return [mid] if mid == last else [mid, last]


class CmosDeck:
    """One deck of one CMOS cell at one corner: instances (name -> (transition ns, load pF) or a held
    input), their sources and .meas statements (named m<n>, described in self.meas)."""

    def __init__(self, name: str, kit_section: str, v: float, temp: float, cell: str, dut: Path, lo: float,
                 hi: float, inverting: bool):
        self.name, self.section, self.v, self.temp = name, kit_section, v, temp
        self.cell, self.dut, self.lo, self.hi, self.inverting = cell, dut, lo, hi, inverting
        self.insts: dict[str, tuple] = {}
        self.meas: dict[str, tuple] = {}
        self.lines: list[str] = []

    def add(self, key: tuple) -> str:
        """key: ("ramp", transition ns, load pF) or ("held", bit); returns the instance name."""
        if key not in self.insts.values():
            self.insts[f"i{len(self.insts)}"] = key
        return next(n for n, k in self.insts.items() if k == key)

    def _m(self, key: tuple, stmt: str):
        name = f"m{len(self.meas)}"
        self.meas[name] = key
        self.lines.append(f".meas tran {name} {stmt}")

    def write(self, folder: Path) -> Path:
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        v = self.v
        ports = B.subckt_ports(self.dut, self.cell)
        self.lines = [f"* libcheck {self.name}: CMOS cell {self.cell}, kit lib {self.section}, {v} V, {self.temp} C",
                      f".lib \"{B.kit_lib()}\" {self.section}", f".include \"{Path(self.dut).resolve()}\"",
                      f".temp {self.temp}", OPTIONS]
        self.meas = {}
        t1, t2, t3 = T0_NS, T0_NS + HALF_NS, T0_NS + 2 * HALF_NS
        y_up_on_a_up = not self.inverting
        for n, key in self.insts.items():
            nets = {"A": f"a_{n}", "Y": f"y_{n}", "VGND": "0", "VNB": "0", "VPB": f"s_{n}", "VPWR": f"s_{n}"}
            self.lines.append(f"Vs_{n} s_{n} 0 {v}")
            if key[0] == "held":
                self.lines.append(f"Va_{n} a_{n} 0 {v * key[1]}")
            else:
                full = key[1] / (self.hi - self.lo)
                pts = [(0, 0), (t1, 0), (t1 + full, v), (t2, v), (t2 + full, 0)]
                self.lines.append(f"Va_{n} a_{n} 0 PWL(" + " ".join(f"{t:.7f}n {x:.6g}" for t, x in pts) + ")")
                if key[2] > 0:
                    self.lines.append(f"Cl_{n} y_{n} 0 {key[2]:.7e}p")
            self.lines.append(f"X{n} {' '.join(nets[p] for p in ports)} {self.cell}")
            a, y = f"v(a_{n})", f"v(y_{n})"
            for half, (ts, te) in enumerate(((t1, t2), (t2, t3))):
                self._m((n, half, "y_end"), f"FIND {y} AT={te - 0.05:.7f}n")
            if key[0] == "held":
                self._m((n, "leak_i"), f"FIND i(Vs_{n}) AT={t3 - 0.01:.7f}n")
                continue
            for half, (ts, te) in enumerate(((t1, t2), (t2, t3))):
                a_dir = "RISE" if half == 0 else "FALL"
                y_rises = y_up_on_a_up == (half == 0)
                y_dir = "RISE" if y_rises else "FALL"
                edge = "rise" if y_rises else "fall"
                self._m((n, f"cell_{edge}"), f"TRIG {a} VAL={v / 2:.6g} {a_dir}=1 TD={ts:.7f}n "
                                            f"TARG {y} VAL={v / 2:.6g} {y_dir}=1 TD={ts:.7f}n")
                first, second = (self.lo, self.hi) if y_rises else (self.hi, self.lo)
                self._m((n, f"{edge}_transition"), f"TRIG {y} VAL={first * v:.6g} {y_dir}=1 TD={ts:.7f}n "
                                                  f"TARG {y} VAL={second * v:.6g} {y_dir}=1 TD={ts:.7f}n")
                self._m((n, f"{edge}_supply_q"), f"INTEG i(Vs_{n}) FROM={ts:.7f}n TO={te:.7f}n")
                self._m((n, f"a_{'rise' if half == 0 else 'fall'}_q"), f"INTEG i(Va_{n}) FROM={ts:.7f}n TO={te:.7f}n")
        self.lines += [f".tran {STEP_NS}n {t3}n 0 {STEP_NS}n", ".end"]
        deck = folder / f"{self.name}.sp"
        deck.write_text("\n".join(self.lines) + "\n")
        (folder / ".spiceinit").write_text(B.SPICEINIT)
        return deck


class CmosPlan:
    """The instances of one CMOS cell at one corner and the judgement of every entry (rows as check.Row)."""

    def __init__(self, lib: L.Library, corner: str, cell: L.Cell, dut: Path, row_type):
        self.lib, self.corner, self.cell, self.dut, self.Row = lib, corner, cell, dut, row_type
        self.c = CL.get(cell.name)
        self.rows: list = []
        self.checks: list = []
        self.deck_obj: CmosDeck | None = None
        self.insts: dict = {}

    def row(self, *a, **kw):
        self.rows.append(self.Row(self.corner, self.cell.name, *a, **kw))

    # ---- planning ----------------------------------------------------------------------------
    def deck(self, name: str, section: str, v: float, temp: float) -> CmosDeck:
        y = self.cell.pins.get("Y")
        func = (y.raw.get("function", "") if y else "").replace(" ", "")
        inverting = func in ("!A", "A'", "(!A)")
        d = CmosDeck(name, section, v, temp, self.cell.name, self.dut, self.lib.slew_lo, self.lib.slew_hi, inverting)
        self.deck_obj = d
        self.inverting, self.func = inverting, func
        self.plan(d)
        self.insts = d.insts
        return d

    def plan(self, d: CmosDeck):
        pins = self.cell.pins
        checked = {"A max_transition", "A rise_capacitance", "A fall_capacitance", "Y max_transition"}
        for u in self.cell.unknown:
            if u not in checked:
                self.row(u, "", "", None, None, "", "FAIL", "entry type not checked by libcheck")
        if set(pins) != {"A", "Y"}:
            self.row("pins", ",".join(sorted(pins)), "", None, None, "", "FAIL", "a CMOS cell of pins A, Y expected")
            return
        if self.func not in ("!A", "A", "(!A)", "A'", "(A)"):
            self.row("function", "Y", "", None, None, "", "FAIL", f"function {self.func!r}: libcheck knows !A and A")
            return
        y, a = pins["Y"], pins["A"]
        arcs = [x for x in y.arcs if x.related_pin == "A"]
        if len(arcs) != 1 or arcs[0].timing_type != "combinational":
            self.row("timing", "Y", "", None, None, "", "FAIL",
                     f"one combinational A->Y arc expected, found {[(x.related_pin, x.timing_type) for x in y.arcs]}")
            return
        arc = arcs[0]
        want = "negative_unate" if self.inverting else "positive_unate"
        self.row("timing_sense", "Y", "", None, None, "", "PASS" if arc.timing_sense == want else "FAIL",
                 f"{arc.timing_sense or 'none'}; the function {self.func} gives {want}")
        tabs = list(arc.tables.values())
        ref = tabs[0] if tabs else None
        for tname in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            t = arc.tables.get(tname)
            if t is None or not t.index_2:
                self.row(tname, "Y", "", None, None, "ns", "FAIL", "missing (or without a load index)")
                continue
            for i, j in positions(t):
                n = d.add(("ramp", t.index_1[i] * self.lib.time_ns, t.index_2[j] * self.lib.cap_pf))
                self.checks.append((self.judge_time, (t, tname, i, j, n)))
        for pw in y.power:
            if pw.related_pin != "A":
                self.row("internal_power", "Y", "", None, None, "", "FAIL", f"related_pin {pw.related_pin!r}")
                continue
            for tname in ("rise_power", "fall_power"):
                t = pw.tables.get(tname)
                if t is None or not t.index_2:
                    self.row(f"internal_power/{tname}", "Y", "", None, None, "pJ", "FAIL", "missing")
                    continue
                i, j = positions(t)[0]
                n = d.add(("ramp", t.index_1[i] * self.lib.time_ns, t.index_2[j] * self.lib.cap_pf))
                self.checks.append((self.judge_power, (t, tname, i, j, n)))
        if not y.power:
            self.row("internal_power", "Y", "", None, None, "pJ", "FAIL", "no internal_power group")
        if ref is not None and ref.index_2:
            i, j = positions(ref)[0]
            n = d.add(("ramp", ref.index_1[i] * self.lib.time_ns, ref.index_2[j] * self.lib.cap_pf))
            self.checks.append((self.judge_caps, (a, ref.index_1[i], ref.index_2[j], n)))
            top_tr = max(t.index_1[-1] for t in tabs)
            for p in (a, y):
                mt = p.raw.get("max_transition")
                ok = mt is not None and abs(float(mt) - top_tr) <= 1e-5
                self.row("max_transition", p.name, "largest index_1 transition", None if mt is None else float(mt),
                         top_tr, "ns", "PASS" if ok else "FAIL",
                         "" if ok else "max_transition is not the largest transition of the tables")
            if y.max_capacitance is None:
                self.row("max_capacitance", "Y", "", None, None, "pF", "FAIL", "no max_capacitance")
            else:
                tops = {t.index_2[-1] for t in tabs if t.index_2}
                ok = all(abs(x - y.max_capacitance) <= 1e-6 for x in tops)
                self.row("max_capacitance", "Y", "top load of the tables", y.max_capacitance, max(tops), "pF",
                         "PASS" if ok else "FAIL", "" if ok else f"table top loads {sorted(tops)} != max_capacitance")
                n = d.add(("ramp", top_tr * self.lib.time_ns, y.max_capacitance * self.lib.cap_pf))
                self.checks.append((self.judge_maxcap, (y, top_tr, n)))
        held = {}
        for b in (0, 1):
            held[b] = d.add(("held", b))
        self.checks.append((self.judge_leakage, (held,)))
        self.checks.append((self.judge_function, ()))

    # ---- judgement ---------------------------------------------------------------------------
    def get(self, res, *key):
        m = self.mkey.get(key)
        return res.get(m) if m else None

    def judge(self, res: dict[str, float], meas: dict[str, tuple]):
        self.mkey = {v: k for k, v in meas.items()}
        for fn, args in self.checks:
            fn(res, *args)
        return self.rows

    def judge_time(self, res, t, tname, i, j, n):
        from .check import agree, tol_ns
        lib_ns = t.at(i, j) * self.lib.time_ns
        point = f"A {t.index_1[i]:g} ns, {t.index_2[j]:g} pF"
        sim = self.get(res, n, tname)
        if sim is None:
            self.row(tname, "Y", point, lib_ns, None, "ns", "FAIL", "not measured (Y does not switch)")
            return
        sim /= B.NS
        ok = agree(lib_ns, sim)
        self.row(tname, "Y", point, lib_ns, sim, "ns", "PASS" if ok else "FAIL", f"tol {tol_ns(sim) * 1000:.1f} ps")

    def _leak_w(self, res, b) -> float | None:
        n = self.deck_obj.add(("held", b))
        i = self.get(res, n, "leak_i")
        return None if i is None else -i * self.lib.voltage

    def judge_power(self, res, t, tname, i, j, n):
        v = self.lib.voltage
        edge = tname.split("_")[0]
        q = self.get(res, n, f"{edge}_supply_q")
        load = t.index_2[j] * self.lib.cap_pf * 1e-12
        # the input state during that half: Y rising ends with Y = 1
        end_a = (0 if edge == "rise" else 1) if self.inverting else (1 if edge == "rise" else 0)
        leak = self._leak_w(res, end_a)
        point = f"A {t.index_1[i]:g} ns, {t.index_2[j]:g} pF"
        lib_pj = t.at(i, j)   # library energy unit: capacitance unit x V^2 (1 pF x 1 V^2 = 1 pJ)
        if q is None or leak is None:
            self.row(f"internal_power/{tname}", "Y", point, lib_pj, None, "pJ", "FAIL", "not measured")
            return
        e = -v * q - (load * v * v if edge == "rise" else 0.0) - leak * HALF_NS * B.NS
        sim = e / (self.lib.cap_pf * 1e-12)
        ok = abs(lib_pj - sim) <= REL * abs(sim)
        self.row(f"internal_power/{tname}", "Y", point, lib_pj, sim, "pJ", "PASS" if ok else "FAIL", "tol 5 %")

    def judge_caps(self, res, a: L.Pin, tr, load, n):
        v = self.lib.voltage
        qr, qf = self.get(res, n, "a_rise_q"), self.get(res, n, "a_fall_q")
        point = f"A {tr:g} ns, {load:g} pF"
        if qr is None or qf is None:
            self.row("capacitance", "A", point, a.capacitance, None, "pF", "FAIL", "not measured")
            return
        sims = {"rise_capacitance": -qr / v / 1e-12, "fall_capacitance": qf / v / 1e-12}
        sims["capacitance"] = max(sims.values())
        libs = {"capacitance": a.capacitance, "rise_capacitance": a.raw.get("rise_capacitance"),
                "fall_capacitance": a.raw.get("fall_capacitance")}
        for k, sim in sims.items():
            lv = libs[k]
            if lv is None:
                self.row(k, "A", point, None, sim, "pF", "FAIL", "not stated")
                continue
            lv = float(lv) * self.lib.cap_pf
            ok = abs(lv - sim) <= REL * abs(sim)
            self.row(k, "A", point, lv, sim, "pF", "PASS" if ok else "FAIL",
                     "tol 5 %" + (" (capacitance: the larger of rise and fall)" if k == "capacitance" else ""))

    def judge_leakage(self, res, held):
        sims = {b: self._leak_w(res, b) for b in (0, 1)}
        if None in sims.values():
            self.row("leakage_power", "", "", None, None, "nW", "FAIL", "leakage not measured")
            return
        nw = {b: w / 1e-9 for b, w in sims.items()}
        whens = {"!A": 0, "A": 1, "(!A)": 0, "(A)": 1}
        seen = set()
        for when, val in self.cell.leakage:
            lv = val * self.lib.leak_nw
            if when == "":
                sim = max(nw.values())
                ok = abs(lv - sim) <= REL * abs(sim)
                self.row("cell_leakage_power", "", "max over the input states", lv, sim, "nW", "PASS" if ok else "FAIL",
                         "tol 5 % of the largest state"
                         + ("" if ok else f" (states: A=0 {nw[0]:.4g}, A=1 {nw[1]:.4g} nW)"))
                continue
            b = whens.get(when.replace(" ", ""))
            if b is None:
                self.row("leakage_power", "", when, lv, None, "nW", "FAIL", f"when {when!r}: not a state of A")
                continue
            seen.add(b)
            ok = abs(lv - nw[b]) <= REL * abs(nw[b])
            self.row("leakage_power", "", f"when {when}", lv, nw[b], "nW", "PASS" if ok else "FAIL", "tol 5 %")
        if not any(w == "" for w, _ in self.cell.leakage):
            self.row("cell_leakage_power", "", "", None, max(nw.values()), "nW", "FAIL", "not stated")
        if seen != {0, 1}:
            self.row("leakage_power", "", "", None, None, "nW", "FAIL",
                     f"states stated: {sorted(seen)}; both A=0 and A=1 expected")

    def judge_maxcap(self, res, y: L.Pin, top_tr, n):
        mt = y.raw.get("max_transition")
        trs = [self.get(res, n, k) for k in ("rise_transition", "fall_transition")]
        point = f"A {top_tr:g} ns, {y.max_capacitance:g} pF"
        if mt is None or None in trs:
            self.row("max_capacitance", "Y", point, y.max_capacitance, None, "ns", "FAIL",
                     "not measured / no max_transition")
            return
        worst = max(trs) / B.NS
        lim = float(mt) * self.lib.time_ns
        ok = worst <= lim
        self.row("max_capacitance", "Y", point, lim, worst, "ns", "PASS" if ok else "FAIL",
                 f"worst output transition at max_capacitance <= max_transition ({lim:g} ns)")

    def judge_function(self, res):
        v = self.lib.voltage
        bad = []
        for n, key in self.deck_obj.insts.items():
            a_seq = (key[1], key[1]) if key[0] == "held" else (1, 0)
            for half, a in enumerate(a_seq):
                want = (1 - a) if self.inverting else a
                yv = self.get(res, n, half, "y_end")
                if yv is None or abs(yv - want * v) > LEVEL_FRAC * v:
                    bad.append(f"{n} half {half}: A={a}, Y={yv}")
        self.row("function", "Y", f"{len(self.deck_obj.insts)} instances", None, None, "", "FAIL" if bad else "PASS",
                 f"Y = {self.func} within {LEVEL_FRAC} V of the rail" + (f": {bad[:4]}" if bad else ""))
