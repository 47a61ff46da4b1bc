"""The characterisation bench of an orl12t SAL cell: one ngspice deck per corner, one transient.

Every measurement is a separate instance of the device under test (DUT) in the same netlist, with
its own sources, so that all input transitions and all table points of one corner are simulated
in ONE transient of ONE ngspice session.

Four-phase power-clock of a stage (quarter period Q = T/4, trapezoidal):
    evaluate  [te, te+Q]      PC ramps 0 -> VPC
    hold      [te+Q, te+2Q]   PC = VPC          (outputs sampled here)
    recover   [te+2Q, te+3Q]  PC ramps VPC -> 0
    idle      [te+3Q, te+4Q]  PC = 0
Dual-rail input (A, AB) comes from the previous stage, whose phase leads by Q: the rail that carries the
bit ramps up in our idle (the previous stage's evaluate), is held during our evaluate, ramps down in our
hold and is low in our recover. The other rail stays at 0. The 50 % point of the PC rising ramp,
te + Q/2, is the clock edge of the Liberty and STA views.
Load: a capacitor to VGND on each of OUT and OUTB (the paper used 10 fF; the Liberty tables sweep it).
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from .. import template as T

NS = 1e-9
FF = 1e-15

# ---- stated bench constants (every figure of the report refers to these) -----------------------
E_LOAD = 10 * FF                       # paper load, per output rail
E_FREQS = (10e6, 100e6)                # energy benches (paper's 10 and 100 MHz columns)
E_BITS = (0, 0, 0, 1, 1, 0, 0, 1, 1, 0)  # first bit warms up; then 00 01 11 10 twice
# Liberty index: PC quarter period (ramp time) and output load
RAMPS_NS = (2.5, 5.0, 10.0)            # quarter periods: 100, 50 and 25 MHz power-clock
LOADS_FF = (2.0, 10.0, 30.0)
SLEW_LO, SLEW_HI = 0.1, 0.9            # transition thresholds (fraction of VPC)
D_BITS = (0, 1, 0, 1, 0)               # delay benches: warm-up, then both rails rise twice
# setup sweep: input rising ramp delayed by these fractions of Q (0 = nominal, then a fine sweep
# across the region where the cell starts to fail); hold sweep: falling ramp advanced by these.
SETUP_SHIFTS = (0.0, 0.30, 0.35, 0.40, 0.45, 0.50, 0.55, 0.60, 0.70)
HOLD_SHIFTS = (0.0, 0.50, 0.80, 0.95)
TMAX_NS = 0.1                          # largest transient step, Liberty benches
E_TMAX_NS = 0.01                       # largest transient step, energy benches (energy noise floor)
RELTOL = 1e-4
SH_BITS = (0, 1, 0, 1, 0)
NOM_RAMP_NS = 2.5                      # nominal point (100 MHz): pin capacitance, Verilog delays
NOM_LOAD_FF = 10.0
MARGIN_NS = 1.0                        # quiet time before the first stimulus


@dataclass
class Inst:
    name: str
    kind: str                 # energy | delay | setup | hold | cap
    q: float                  # quarter period (s)
    bits: tuple
    load: float               # F per rail
    rise_shift: float = 0.0   # input rising ramp delayed by this (s)
    fall_shift: float = 0.0   # input falling ramp advanced by this (s)
    own_supply: bool = False  # separate VPWR/VPB source (energy accounting)
    meta: dict = field(default_factory=dict)

    @property
    def period(self) -> float:
        return 4 * self.q

    @property
    def t0(self) -> float:
        return self.q + MARGIN_NS * NS

    def te(self, k: int) -> float:
        """Start of the evaluate phase of cycle k."""
        return self.t0 + k * self.period

    @property
    def tstop(self) -> float:
        return self.te(len(self.bits)) + self.q

    def pc_pwl(self, v: float) -> list[tuple[float, float]]:
        q = self.q
        pts = [(0.0, 0.0)]
        for k in range(len(self.bits)):
            te = self.te(k)
            pts += [(te, 0.0), (te + q, v), (te + 2 * q, v), (te + 3 * q, 0.0)]
        return pts

    def rail_pwl(self, v: float, rail: int) -> list[tuple[float, float]]:
        """rail 1 = A (carries bit 1), rail 0 = AB (carries bit 0)."""
        q = self.q
        pts = [(0.0, 0.0)]
        for k, b in enumerate(self.bits):
            if b != rail:
                continue
            te = self.te(k)
            r0, r1 = te - q + self.rise_shift, te + self.rise_shift
            f0, f1 = te + q - self.fall_shift, te + 2 * q - self.fall_shift
            if not (pts[-1][0] < r0 < r1 < f0 < f1):
                raise ValueError(f"{self.name}: input ramps overlap")
            pts += [(r0, 0.0), (r1, v), (f0, v), (f1, 0.0)]
        return pts


def instances() -> list[Inst]:
    out: list[Inst] = []
    for f in E_FREQS:
        out.append(Inst(f"e{int(f / 1e6)}m", "energy", 1 / f / 4, E_BITS, E_LOAD, own_supply=True,
                        meta={"freq": f}))
    for i, r in enumerate(RAMPS_NS):
        for j, c in enumerate(LOADS_FF):
            out.append(Inst(f"d{i}_{j}", "delay", r * NS, D_BITS, c * FF, meta={"ri": i, "li": j}))
    for i, r in enumerate(RAMPS_NS):
        q = r * NS
        for j, f in enumerate(SETUP_SHIFTS):
            out.append(Inst(f"s{i}_{j}", "setup", q, SH_BITS, NOM_LOAD_FF * FF, rise_shift=f * q,
                            meta={"ri": i, "shift": f * q}))
        for j, f in enumerate(HOLD_SHIFTS):
            out.append(Inst(f"h{i}_{j}", "hold", q, SH_BITS, NOM_LOAD_FF * FF, fall_shift=f * q,
                            meta={"ri": i, "shift": f * q}))
    out.append(Inst("c0", "cap", NOM_RAMP_NS * NS, D_BITS, 0.0, own_supply=True))
    return out


def _pwl(pts) -> str:
    return "PWL(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in pts) + ")"


def _circuit(corner: str, dut: Path, insts: list[Inst], cell: str, title: str):
    """Netlist lines of one circuit and the vectors it saves."""
    from .spice import kit_lib
    c = T.CORNERS[corner]
    v = c["vdd"]
    lines = [f"* {cell} {title}, corner {corner}: {v} V {c['temp']} C lib {c['lib']}",
             f".lib \"{kit_lib()}\" {c['lib']}",
             f".include \"{Path(dut).resolve()}\"",
             f".temp {c['temp']}",
             f".option reltol={RELTOL} abstol=1e-14 vntol=1e-7 chgtol=1e-17",
             f"VPWR vpwr 0 {v}"]
    saves = []
    for it in insts:
        n = it.name
        sup = f"vpwr_{n}" if it.own_supply else "vpwr"
        if it.own_supply:
            lines.append(f"VPWR_{n} vpwr_{n} 0 {v}")
            saves.append(f"i(vpwr_{n})")
        lines.append(f"VPC_{n} pc_{n} 0 {_pwl(it.pc_pwl(v))}")
        lines.append(f"VA_{n} a_{n} 0 {_pwl(it.rail_pwl(v, 1))}")
        lines.append(f"VAB_{n} ab_{n} 0 {_pwl(it.rail_pwl(v, 0))}")
        lines.append(f"X{n} a_{n} ab_{n} pc_{n} out_{n} outb_{n} 0 0 {sup} {sup} {cell}")
        if it.load > 0:
            lines.append(f"CO_{n} out_{n} 0 {it.load:.6e}")
            lines.append(f"COB_{n} outb_{n} 0 {it.load:.6e}")
        saves += [f"v(out_{n})", f"v(outb_{n})"]
        if it.kind in ("energy", "cap"):
            saves += [f"v(pc_{n})", f"i(vpc_{n})", f"i(va_{n})", f"i(vab_{n})"]
    return lines, saves


def _tran(saves, insts, tmax_ns, raw):
    tstop = max(it.tstop for it in insts)
    tmax = tmax_ns * NS
    return ["save time " + " ".join(saves), f"tran {tmax:.4e} {tstop:.6e} 0 {tmax:.4e}",
            f"write {raw}"]


def write_decks(folder: Path, corner: str, dut: Path, insts: list[Inst],
                cell: str = T.cell_name("salbuf", 1)) -> tuple[Path, list[Path]]:
    """One ngspice session per corner: <corner>.sp runs the Liberty benches (one transient), then
    sources <corner>_energy.sp and runs the energy/functional benches (one transient, finer step).
    Returns (deck to run, raw files it writes)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    main = [i for i in insts if i.kind != "energy"]
    ener = [i for i in insts if i.kind == "energy"]
    raws, ctl = [], [".control", "set filetype=binary"]
    lines = []
    if main:
        lines, saves = _circuit(corner, dut, main, cell, "Liberty benches")
        ctl += _tran(saves, main, TMAX_NS, f"{corner}_lib.raw")
        raws.append(folder / f"{corner}_lib.raw")
    if ener:
        elines, esaves = _circuit(corner, dut, ener, cell, "energy and function benches")
        edeck = folder / f"{corner}_energy.sp"
        edeck.write_text("\n".join(elines) + "\n.end\n")
        if not main:
            lines = elines
        else:
            ctl.append(f"source {edeck.name}")
        ctl += _tran(esaves, ener, E_TMAX_NS, f"{corner}_energy.raw")
        raws.append(folder / f"{corner}_energy.raw")
    deck = folder / f"{corner}.sp"
    deck.write_text("\n".join(lines + ctl + [".endc", ".end"]) + "\n")
    return deck, raws
