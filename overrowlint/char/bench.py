"""The characterisation benches of the orl12t SAL cells: ngspice decks, one transient each.

Every measurement is a separate instance of a device under test (DUT) in a netlist, with its own
sources, so that all input transitions and all table points of one bench group are simulated in ONE
transient of ONE ngspice process. Groups (one deck, one process each; at most one process per usable core runs side
by side, one thread each: spice.JOBS) are listed by `groups()`: per corner the Liberty benches (every cell), and per
cell the 16-transition sequence benches at 1, 10 and 100 MHz and the chain benches.
(A second deck `source`d into a running ngspice session costs about 24 s here -- the kit library is
parsed again, slowly -- while a new process loads it in about 6 s: hence one process per deck.)

Four-phase power-clock of a stage (quarter period Q = T/4, trapezoidal):
    evaluate  [te, te+Q]      PC ramps 0 -> VPC
    hold      [te+Q, te+2Q]   PC = VPC          (outputs sampled here)
    recover   [te+2Q, te+3Q]  PC ramps VPC -> 0
    idle      [te+3Q, te+4Q]  PC = 0
Dual-rail inputs (X, XB) -- one pair per logical input -- come from the previous stage, whose phase
leads by Q: the rail that carries the bit ramps up in our idle (the previous stage's evaluate), is held
during our evaluate, ramps down in our hold and is low in our recover. The other rail stays at 0.
The 50 % point of the PC rising ramp, te + Q/2, is the clock edge of the Liberty and STA views.
Load: a capacitor to VGND on each of OUT and OUTB (the paper used 10 fF; the Liberty tables sweep it).

Input sequences (cycle k applies input vector seq[k]; a vector holds one bit per logical input, in the
cell's input order, A first):
  * sequence benches (energy and function): a warm-up cycle, then a de Bruijn sequence of the 2^n input
    vectors, so that every (previous, next) pair -- 16 transitions for a 2-input cell, 4 for NOT/BUF --
    occurs, repeated (the repeat spread is the numerical noise floor of the energy figures);
  * Liberty benches: a warm-up cycle, then every input vector once.
Chain benches: the DUT's input pairs are driven by real salbuf stages on the phase before (PC0, leading
by Q), which are fed by the ideal dual-rail sources; one power-clock per phase, energy over all of them.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from .. import cells as CL
from .. import template as T

NS = 1e-9
FF = 1e-15

# ---- stated bench constants (every figure of the report refers to these) -----------------------
E_LOAD = 10 * FF                       # paper load, per output rail
E_FREQS = (1e6, 10e6, 100e6)           # Table I columns: energy benches at tt
F_FREQS = (1e6, 10e6, 100e6)           # function/swing benches at the other corners
CHAIN_FREQS = (1e6, 10e6, 100e6)       # chain benches (tt)
E_CORNER = "tt"                        # the typical corner of template.CORNERS: energy (Table I) and the
                                       # Verilog model's delays; every other corner: Liberty, function, swing
# Largest transient step of a sequence bench, as a fraction of its quarter period: Q/E_STEPS_PER_Q.
# Measured (salbuf and saland2, tt): halving the step changes no per-transition energy by more than
# the figure stated in the report (see ENERGY_STEP_NOTE); the repeat spread is reported per bench.
E_STEPS_PER_Q = 500
# The transient steps repeat exactly from one period of a periodic stimulus to the next, so identical
# repeats would hide the numerical error: each repeat of a sequence starts E_SKEW of a largest step
# later than the last (an idle phase longer by 0.37 x Q/E_STEPS_PER_Q = 7e-4 Q), which moves the step
# grid against the edges. The spread between repeats of one transition is then the noise floor.
E_SKEW = 0.37
F_STEPS_PER_Q = 100                    # function-only benches (no energy figure): coarser
E_REPEATS = {1e6: 1, 10e6: 2, 100e6: 2}  # de Bruijn periods per sequence bench (>= 2: repeat spread)
E_REPEAT_PART = {1e6: 4}               # ... plus this many leading transitions repeated once more
# Liberty index: PC quarter period (ramp time) and output load
RAMPS_NS = (2.5, 5.0, 10.0)            # quarter periods: 100, 50 and 25 MHz power-clock
# Loads up to max_capacitance (NOM_LOAD_FF). Beyond it the cells leave the spec: at 30 fF, ss, 100 MHz
# the winning rail starts the hold phase at 0.63-0.70 VPC and the losing rail does not return below
# 0.1 VPC in the idle phase (post-layout salbuf/saland2/salxor2), so no 10-90 % transition exists.
LOADS_FF = (2.0, 5.0, 10.0)
SLEW_LO, SLEW_HI = 0.1, 0.9            # transition thresholds (fraction of VPC)
# Setup/hold: a coarse sweep locates the crossing, then a refining sweep (a second deck of the same run,
# started as soon as the coarse deck is read) places REFINE_POINTS more points evenly inside the bracket
# (last passing, first failing coarse point); the crossing is interpolated between the two refined points
# around it. The margin curves are flat and bent near the crossing (measured at tt/ss/ff: between 0.5 Q
# and 0.6 Q a linear interpolation of the coarse points put salxor2's setup 5 % short), so the value
# comes from points 0.0125 Q apart (setup) and 0.006-0.0375 Q (hold: the coarse steps / 8).
# Setup sweep: input rising ramp delayed by these fractions of Q (0 = nominal); the cells fail from
# 0.2-0.6 Q on at tt/ss/ff. Hold sweep: falling ramp advanced by these. A constraint that never fails
# inside its sweep is a BOUND (setup 1 - 0.6 = 0.4 Q, hold 0.05 Q), stated so in the Liberty comments
# and the report, never as a measurement.
SETUP_SHIFTS = (0.0, 0.10, 0.20, 0.30, 0.40, 0.50, 0.60)
HOLD_SHIFTS = (0.0, 0.30, 0.50, 0.65, 0.80, 0.90, 0.95)
REFINE_POINTS = 7
SH_BLOCK = 4                           # cycles per sweep point: every vector of a 2-input cell once
TMAX_NS = 0.1                          # largest transient step, Liberty sweeps (setup/hold)
# Largest transient step of the delay/transition and pin-capacitance bench. Measured (post-layout
# salbuf, tt, every table point): at 0.1 ns the 50 % crossings move by up to 2.2 ps and OUT - OUTB by up
# to 0.9 ps (its sign at 2.5 ns / 10 fF flipped); at 0.01 ns against 0.005 ns no delay moves by more
# than 0.03 ps and no OUT - OUTB difference by more than 0.005 ps. The OUT - OUTB difference of a
# balanced cell (salbuf: 0.3-2.1 ps) is what tells its two arcs apart (libcheck's differential check).
DELAY_TMAX_NS = 0.01
RELTOL = 1e-4
NOM_RAMP_NS = 2.5                      # nominal point (100 MHz): pin capacitance, Verilog delays
NOM_LOAD_FF = 10.0
MARGIN_NS = 1.0                        # quiet time before the first stimulus
DRIVER = T.cell_name("salbuf", 1)      # the stage that drives a chain bench's inputs


# ---- input sequences -----------------------------------------------------------------------------
def vectors(n: int) -> list[tuple[int, ...]]:
    """All input vectors of an n-input cell, A as the most significant bit: 00, 01, 10, 11."""
    return [tuple((s >> (n - 1 - i)) & 1 for i in range(n)) for s in range(2 ** n)]


def de_bruijn(k: int) -> list[int]:
    """Cyclic de Bruijn sequence of order 2 over k symbols: every ordered pair (a, b) occurs once
    as consecutive symbols (cyclically). Length k^2."""
    a = [0] * 2 * k
    seq: list[int] = []

    def db(t, p):
        if t > 2:
            if 2 % p == 0:
                seq.extend(a[1:p + 1])
        else:
            a[t] = a[t - p]
            db(t + 1, p)
            for j in range(a[t - p] + 1, k):
                a[t] = j
                db(t + 1, t)
    db(1, 1)
    return seq


def energy_seq(n: int, periods: int, part: int = 0, cycles: int | None = None) -> tuple[tuple[int, ...], ...]:
    """Warm-up vector, then `periods` de Bruijn periods (plus `part` leading symbols): every
    (previous, next) pair occurs `periods` times (the first `part` pairs once more); then one tail
    cycle, not counted (it completes the evaluate-start window of the last counted cycle and, in a chain
    bench, the drivers' next evaluation). With `cycles`, more periods are appended up to that length
    (a 1-input cell filling a 2-input cell's transient)."""
    vec = vectors(n)
    cyc = de_bruijn(len(vec))
    s = [cyc[-1]] + cyc * periods + cyc[:part]
    while cycles is not None and len(s) < cycles - 1:
        s.append(cyc[(len(s) - 1) % len(cyc)])
    s.append(cyc[(len(s) - 1) % len(cyc)])   # tail: the next inputs arrive in the last counted window
    return tuple(vec[i] for i in s)


def lib_seq(n: int) -> tuple[tuple[int, ...], ...]:
    """Warm-up (the last vector), then every input vector once: 10 then 0 1 (NOT/BUF);
    11 then 00 01 10 11 (2-input)."""
    vec = vectors(n)
    return tuple([vec[-1]] + vec)


def label(vec: tuple[int, ...]) -> str:
    return "".join(str(b) for b in vec)


# ---- instances -------------------------------------------------------------------------------
@dataclass
class Inst:
    name: str
    kind: str                 # seq | chain | delay | setup | hold | cap
    cell: str
    q: float                  # quarter period (s)
    seq: tuple                # input vector per cycle
    load: float               # F per output rail
    shift_input: int = -1     # setup/hold: index of the input pair whose ramps are shifted
    shifts: tuple = ()        # per cycle (s): setup -> that pair's rising ramp delayed by it,
                              #                hold  -> that pair's falling ramp advanced by it
    own_supply: bool = False  # separate VPWR/VPB source (energy accounting)
    skew: float = 0.0         # each repeat of the sequence starts this much later (s), see E_SKEW
    rep_len: int = 0          # cycles per repeat (a de Bruijn period)
    meta: dict = field(default_factory=dict)

    @property
    def c(self) -> CL.Cell:
        return CL.get(self.cell)

    @property
    def period(self) -> float:
        return 4 * self.q

    @property
    def t0(self) -> float:
        return 2 * self.q + MARGIN_NS * NS   # room for a chain driver's input ramp (2Q before te(0))

    def te(self, k: int) -> float:
        """Start of the evaluate phase of cycle k (of the DUT)."""
        r = (k - 1) // self.rep_len if self.rep_len and k >= 1 else 0
        return self.t0 + k * self.period + r * self.skew

    def out_bit(self, k: int) -> int:
        return self.c.evaluate(self.seq[k])

    @property
    def tstop(self) -> float:
        return self.te(len(self.seq) - 1) + self.period + self.q

    def pc_pwl(self, v: float, lead: int = 0) -> list[tuple[float, float]]:
        """PC of the DUT (lead 0) or of the stage `lead` phases before it (a chain driver)."""
        q, d = self.q, lead * self.q
        pts = [(0.0, 0.0)]
        for k in range(len(self.seq)):
            te = self.te(k) - d
            pts += [(te, 0.0), (te + q, v), (te + 2 * q, v), (te + 3 * q, 0.0)]
        return pts

    def rail_pwl(self, v: float, i: int, rail: int, lead: int = 0) -> list[tuple[float, float]]:
        """Input pair i; rail 1 = X (carries bit 1), rail 0 = XB (carries bit 0). `lead` phases earlier
        (the inputs of a chain driver)."""
        q, d = self.q, lead * self.q
        pts = [(0.0, 0.0)]
        for k, vec in enumerate(self.seq):
            if vec[i] != rail:
                continue
            rs = fs = 0.0
            if i == self.shift_input and self.shifts:
                rs, fs = (self.shifts[k], 0.0) if self.kind == "setup" else (0.0, self.shifts[k])
            te = self.te(k) - d
            r0, r1 = te - q + rs, te + rs
            f0, f1 = te + q - fs, te + 2 * q - fs
            if not (pts[-1][0] < r0 < r1 < f0 < f1):
                raise ValueError(f"{self.name}: input ramps overlap")
            pts += [(r0, 0.0), (r1, v), (f0, v), (f1, 0.0)]
        return pts


def short(cell: str) -> str:
    """orl12t__saland2_1 -> saland2 (report and metric names)."""
    s = cell.split("__", 1)[-1]
    return s.rsplit("_", 1)[0] if s.rsplit("_", 1)[-1].isdigit() else s


def ftag(f: float) -> str:
    return f"{f / 1e6:g}MHz"


def lib_instances(cell: str, ri: int | None = None, kinds: tuple = ("delay", "setup", "hold", "cap"),
                  li: int | None = None) -> list[Inst]:
    """Liberty benches of one cell (of one PC ramp of the index, or all; the sweeps of one load, or all):
    delay/transition table points, one setup and one hold sweep per input pair, ramp and load (the load
    on each of OUT and OUTB: the constraint tables are indexed by the related output's load), pin
    capacitance (nominal ramp).
    A sweep is one instance whose cycles step through the shifts, each shift applied to a block of
    SH_BLOCK cycles that holds every input vector (a NOT/BUF repeats its two)."""
    c = CL.get(cell)
    n = len(c.inputs)
    s = short(cell)
    seq = lib_seq(n)
    vec = vectors(n)
    block = [vec[k % len(vec)] for k in range(SH_BLOCK)]
    out: list[Inst] = []
    for i, r in enumerate(RAMPS_NS):
        if ri is not None and i != ri:
            continue
        q = r * NS
        if "delay" in kinds:
            for j, ld in enumerate(LOADS_FF):
                out.append(Inst(f"{s}_d{i}_{j}", "delay", cell, q, seq, ld * FF, meta={"ri": i, "li": j}))
        for p in range(n):
            for kind, fracs in (("setup", SETUP_SHIFTS), ("hold", HOLD_SHIFTS)):
                if kind not in kinds:
                    continue
                sq = [vec[-1]] + [v for _ in fracs for v in block]
                sh = [0.0] + [f * q for f in fracs for _ in block]
                for j, ld in enumerate(LOADS_FF):
                    if li is not None and j != li:
                        continue
                    out.append(Inst(f"{s}_{kind[0]}{p}_{i}_{j}", kind, cell, q, tuple(sq), ld * FF,
                                    shift_input=p, shifts=tuple(sh), meta={"ri": i, "li": j, "input": p}))
        if r == NOM_RAMP_NS and "cap" in kinds:
            out.append(Inst(f"{s}_c0", "cap", cell, q, seq, 0.0, own_supply=True))
    return out


def refine_points(s0: float, s1: float, n: int = REFINE_POINTS) -> list[float]:
    """n shifts evenly inside the bracket (s0, s1), ends excluded."""
    return [s0 + (s1 - s0) * (j + 1) / (n + 1) for j in range(n)]


def refine_instance(cell: str, ri: int, li: int, kind: str, p: int, brackets: dict[int, tuple[float, float]]) -> Inst:
    """The refining sweep of one (cell, ramp, load, kind, input pair): REFINE_POINTS blocks of SH_BLOCK cycles;
    in block j a cycle in which pair p carries bit b is shifted by the j-th refine point of that bit's
    bracket (s, as returned by measure.Part.sweep_margins), a bit without a bracket stays at nominal."""
    c = CL.get(cell)
    n = len(c.inputs)
    vec = vectors(n)
    block = [vec[k % len(vec)] for k in range(SH_BLOCK)]
    pts = {b: refine_points(*br) for b, br in brackets.items()}
    sq = [vec[-1]] + [v for _ in range(REFINE_POINTS) for v in block]
    sh = [0.0] + [pts[v[p]][j] if v[p] in pts else 0.0 for j in range(REFINE_POINTS) for v in block]
    q = RAMPS_NS[ri] * NS
    return Inst(f"{short(cell)}_{kind[0]}{p}_{ri}_{li}r", kind, cell, q, tuple(sq), LOADS_FF[li] * FF,
                shift_input=p, shifts=tuple(sh), meta={"ri": ri, "li": li, "input": p, "refine": True})


def seq_instances(cells: list[str], freq: float, kind: str = "seq", steps_per_q: int = E_STEPS_PER_Q) -> list[Inst]:
    """The 16-transition (4 for NOT/BUF) sequence benches of the cells at one frequency, all of one
    length (a 1-input cell among 2-input cells repeats its de Bruijn sequence to fill the transient)."""
    per = E_REPEATS.get(freq, 2)
    part = E_REPEAT_PART.get(freq, 0)
    nmax = max(len(CL.get(c).inputs) for c in cells)
    ncyc = len(energy_seq(nmax, per, part))
    q = 1 / freq / 4
    out = []
    for cell in cells:
        n = len(CL.get(cell).inputs)
        seq = energy_seq(n, per, part, ncyc) if n < nmax else energy_seq(n, per, part)
        tag = "e" if kind == "seq" else "k"
        out.append(Inst(f"{short(cell)}_{tag}{freq / 1e6:g}m".replace(".", "p"), kind, cell, q, seq,
                        E_LOAD, own_supply=True, skew=E_SKEW * q / steps_per_q, rep_len=4 ** n,
                        meta={"freq": freq}))
    return out


@dataclass
class Group:
    """One deck, one transient, one ngspice process."""
    name: str
    corner: str
    insts: list[Inst]
    tmax: float               # s


def groups(cells: list[str], corners: list[str], lib: bool = True, chain: bool = True,
           energy: bool = True) -> list[Group]:
    """Every bench group of a characterisation run (see the module docstring). At the energy corner
    (E_CORNER) the sequence benches run with the fine energy step and the chain benches run too;
    elsewhere, or without `energy` (a function-only run), the sequence benches check function and
    swing only, with the coarse step."""
    out = []
    for corner in corners:
        fine = energy and corner == E_CORNER
        # one transient per cell: the time steps of a transient are shared by its instances, so a cell's
        # energy figures then depend on its own netlist only (not on its neighbours' in the deck)
        for cell in cells:
            s = short(cell)
            for f in (E_FREQS if fine else F_FREQS):
                spq = E_STEPS_PER_Q if fine else F_STEPS_PER_Q
                insts = seq_instances([cell], f, steps_per_q=spq)
                out.append(Group(f"{corner}_seq{ftag(f)}_{s}", corner, insts, insts[0].q / spq))
            if chain and fine:
                for f in CHAIN_FREQS:
                    insts = seq_instances([cell], f, "chain")
                    out.append(Group(f"{corner}_chain{ftag(f)}_{s}", corner, insts, insts[0].q / E_STEPS_PER_Q))
        if lib:
            # delay table and pin capacitance: short benches, every ramp of a cell in one transient (at
            # the fine delay step: one per cell, side by side); the setup and hold sweeps (long) one
            # transient per ramp and load
            for c in cells:
                insts = lib_instances(c, kinds=("delay", "cap"))
                out.append(Group(f"{corner}_delay_{short(c)}", corner, insts, DELAY_TMAX_NS * NS))
            for i in range(len(RAMPS_NS)):
                for j in range(len(LOADS_FF)):
                    insts = [it for c in cells for it in lib_instances(c, i, ("setup", "hold"), j)]
                    out.append(Group(f"{corner}_sweep{i}_{j}", corner, insts, TMAX_NS * NS))
    return out


def refine_group(corner: str, ri: int, li: int, insts: list[Inst]) -> Group:
    """The refining sweep deck of one corner, ramp and load (every cell's refine instances)."""
    return Group(f"{corner}_refine{ri}_{li}", corner, insts, TMAX_NS * NS)


# ---- netlists --------------------------------------------------------------------------------
def _pwl(pts) -> str:
    return "PWL(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in pts) + ")"


def rail_nets(cell: CL.Cell, n: str, prefix: str = "") -> list[str]:
    """Net names of the input rails of instance n: a_n ab_n b_n bb_n ..."""
    return [f"{prefix}{p.lower()}_{n}" for pair in cell.pairs for p in pair]


def _instance_lines(it: Inst, v: float) -> tuple[list[str], list[str]]:
    n, c = it.name, it.c
    sup = f"vpwr_{n}" if it.own_supply else "vpwr"
    lines, saves = [], []
    if it.own_supply:
        lines.append(f"VPWR_{n} vpwr_{n} 0 {v}")
        saves.append(f"i(vpwr_{n})")
    lines.append(f"VPC_{n} pc_{n} 0 {_pwl(it.pc_pwl(v))}")
    if it.kind == "chain":
        # ideal sources -> salbuf drivers on PC0 (one phase before) -> the DUT on PC
        drv = CL.get(DRIVER)
        lines.append(f"VPC0_{n} pc0_{n} 0 {_pwl(it.pc_pwl(v, lead=1))}")
        saves += [f"v(pc0_{n})", f"i(vpc0_{n})"]
        for i, (x, xb) in enumerate(c.pairs):
            src = f"s{x.lower()}_{n}", f"s{xb.lower()}_{n}"
            lines.append(f"V{src[0]} {src[0]} 0 {_pwl(it.rail_pwl(v, i, 1, lead=1))}")
            lines.append(f"V{src[1]} {src[1]} 0 {_pwl(it.rail_pwl(v, i, 0, lead=1))}")
            lines.append(f"XD{i}_{n} {src[0]} {src[1]} pc0_{n} {x.lower()}_{n} {xb.lower()}_{n} 0 0 {sup} {sup} "
                         f"{drv.name}")
    else:
        for i, (x, xb) in enumerate(c.pairs):
            lines.append(f"V{x}_{n} {x.lower()}_{n} 0 {_pwl(it.rail_pwl(v, i, 1))}")
            lines.append(f"V{xb}_{n} {xb.lower()}_{n} 0 {_pwl(it.rail_pwl(v, i, 0))}")
    lines.append(f"X{n} {' '.join(rail_nets(c, n))} pc_{n} out_{n} outb_{n} 0 0 {sup} {sup} {c.name}")
    if it.load > 0:
        lines.append(f"CO_{n} out_{n} 0 {it.load:.6e}")
        lines.append(f"COB_{n} outb_{n} 0 {it.load:.6e}")
    saves += [f"v(out_{n})", f"v(outb_{n})"]
    if it.kind in ("seq", "chain", "cap"):
        saves += [f"v(pc_{n})", f"i(vpc_{n})"]
    if it.kind == "cap":
        saves += [f"i(v{p.lower()}_{n})" for pair in c.pairs for p in pair]
    return lines, saves


def write_deck(folder: Path, g: Group, duts: dict[str, Path]) -> tuple[Path, Path]:
    """The deck of one group: kit library, DUT netlists, one instance per bench, one transient.
    Returns (deck, raw file it writes)."""
    from .spice import kit_lib
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    c = T.CORNERS[g.corner]
    v = c["vdd"]
    need = sorted({it.cell for it in g.insts} | ({DRIVER} if any(it.kind == "chain" for it in g.insts) else set()))
    lines = [f"* orl12t char {g.name}, corner {g.corner}: {v} V {c['temp']} C lib {c['lib']}",
             f".lib \"{kit_lib()}\" {c['lib']}"]
    lines += [f".include \"{Path(duts[cell]).resolve()}\"" for cell in need]
    lines += [f".temp {c['temp']}",
              f".option reltol={RELTOL} abstol=1e-14 vntol=1e-7 chgtol=1e-17",
              f"VPWR vpwr 0 {v}"]
    saves = []
    for it in g.insts:
        ln, sv = _instance_lines(it, v)
        lines += ln
        saves += sv
    tstop = max(it.tstop for it in g.insts)
    raw = folder / f"{g.name}.raw"
    ctl = [".control", "set filetype=binary", "save time " + " ".join(saves),
           f"tran {g.tmax:.4e} {tstop:.6e} 0 {g.tmax:.4e}", f"write {raw.name}", "rusage totiter time",
           ".endc", ".end"]
    deck = folder / f"{g.name}.sp"
    deck.write_text("\n".join(lines + ctl) + "\n")
    return deck, raw
