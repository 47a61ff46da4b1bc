"""libcheck's own bench: stimulus, SPICE decks with .meas statements, ngspice runs, .meas parsing.

Written apart from the characteriser (overrowlint/char): no code of it is imported. The stimulus is the
one the Liberty files state (their header and thresholds), built here from first principles:

  Power-clock PC of the DUT, quarter period Q, cycle k (te = T0 + Q + 4kQ):
    evaluate [te, te+Q] 0 -> V, hold [te+Q, te+2Q] V, recover [te+2Q, te+3Q] V -> 0, idle 0.
    A linear ramp of length Q has a 10-90 % transition of 0.8 Q: the Liberty's PC transition index
    (slew thresholds of the library) gives Q = index / (hi - lo).
    The clock edge is the 50 % point of the rising ramp, te + Q/2 (rising_edge); of the falling ramp,
    te + 2.5Q (falling_edge).
  Dual-rail inputs (X, XB): in cycle k the rail that carries the bit (X for 1, XB for 0) rises in a ramp
    of length Q and later falls in a ramp of length Q; the other rail stays at 0. Nominal timing: rise
    [te-Q, te], fall [te+Q, te+2Q]. With a setup value S the rail's rising 50 % point lies S before the
    clock edge (rise [te-S, te-S+Q]); with a hold value H its falling 50 % point lies H after the edge
    (fall [te+H, te+H+Q]). Nominal = S = H = Q.
  Load: a capacitor to ground on OUT and on OUTB. VPWR = VPB = V, VGND = VNB = 0.
  Sequence: cycle 0 warms up with the last input vector, then every vector once (00 01 10 11).

Measured with .meas (values parsed from the ngspice log), per cycle k >= 1:
  rise times of OUT and OUTB at 10/50/90 % of V after te (and the 50 % point after te + 2.5Q), each
  measured from te (TRIG AT te), so that ngspice's 6 printed digits resolve 0.01 ps,
  minimum of each rail over the hold phase, maximum of each rail over hold and evaluate+hold,
  charge drawn from each input source over its rising ramp and from PC over the evaluate ramp.
One deck per (cell, corner), one ngspice process each, one thread, at most JOBS at once.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .. import template as T
from ..errors import InputError, NoKitError

NS = 1e-9
PS = 1e-12
T0 = 1.0 * NS             # quiet time before the first input ramp
STEP_PER_Q = 200          # largest transient step: smallest Q in the deck / STEP_PER_Q
JOBS = len(os.sched_getaffinity(0)) or 2   # one ngspice process per usable core
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
OPTIONS = ".options reltol=1e-4 abstol=1e-14 vntol=1e-7 chgtol=1e-17"


@dataclass
class Inst:
    """One DUT instance with its own sources. seq: input vector per cycle (cycle 0 warms up)."""
    name: str
    cell: str
    ports: tuple[str, ...]
    pairs: tuple[tuple[str, str], ...]
    q: float
    load: float
    seq: tuple[tuple[int, ...], ...]
    setup: dict = field(default_factory=dict)   # (pair, bit) -> S (s)
    hold: dict = field(default_factory=dict)    # (pair, bit) -> H (s)
    want: tuple = ("delay", "level")            # which .meas: delay, level, cap

    def te(self, k: int) -> float:
        return T0 + self.q + 4 * k * self.q

    @property
    def tstop(self) -> float:
        return self.te(len(self.seq)) + self.q


def pc_points(it: Inst, v: float) -> list[tuple[float, float]]:
    pts = [(0.0, 0.0)]
    for k in range(len(it.seq)):
        te, q = it.te(k), it.q
        pts += [(te, 0.0), (te + q, v), (te + 2 * q, v), (te + 3 * q, 0.0)]
    return pts


def rail_points(it: Inst, v: float, p: int, rail: int) -> list[tuple[float, float]]:
    """Rail `rail` (1 = X, 0 = XB) of pair p: ramps in the cycles whose bit p equals rail."""
    pts = [(0.0, 0.0)]
    q = it.q
    for k, vec in enumerate(it.seq):
        if vec[p] != rail:
            continue
        te = it.te(k)
        s = it.setup.get((p, rail), q)
        h = it.hold.get((p, rail), q)
        r0, f0 = te - s, te + h
        if not (pts[-1][0] < r0 and r0 + q <= f0):
            raise InputError(f"{it.name}: input ramps overlap (setup {s / NS:.4g} ns, hold {h / NS:.4g} ns)")
        pts += [(r0, 0.0), (r0 + q, v), (f0, v), (f0 + q, 0.0)]
    return pts


def pwl(pts) -> str:
    return "PWL(" + " ".join(f"{t:.7e} {x:.6g}" for t, x in pts) + ")"


def kit_lib() -> Path:
    p = T.kit_path("libs.tech", "combined", "sky130.lib.spice")
    if not p.is_file():
        raise NoKitError(f"{p} not found (set PDK_ROOT)")
    return p


def subckt_ports(netlist: Path, cell: str) -> tuple[str, ...]:
    if not Path(netlist).is_file():
        raise InputError(f"{netlist}: DUT netlist not found (run `overrowlint lvs` first)")
    for ln in Path(netlist).read_text(errors="replace").splitlines():
        f = ln.split()
        if len(f) >= 2 and f[0].lower() == ".subckt" and f[1] == cell:
            return tuple(f[2:])
    raise InputError(f"{netlist}: no .subckt {cell}")


class Deck:
    """One deck: instances, their sources, .meas statements (named m<n>, described in self.meas)."""

    def __init__(self, name: str, kit_section: str, v: float, temp: float, duts: dict[str, Path]):
        self.name, self.section, self.v, self.temp, self.duts = name, kit_section, v, temp, duts
        self.insts: list[Inst] = []
        self.meas: dict[str, tuple] = {}     # m<n> -> (inst name, k, what)
        self.lines: list[str] = []

    def add(self, it: Inst) -> Inst:
        if any(i.name == it.name for i in self.insts):
            raise ValueError(f"duplicate instance {it.name}")
        self.insts.append(it)
        return it

    def _m(self, key: tuple, stmt: str):
        name = f"m{len(self.meas)}"
        self.meas[name] = key
        self.lines.append(f".meas tran {name} {stmt}")

    def _inst_lines(self, it: Inst):
        n, v = it.name, self.v
        L = self.lines
        L.append(f"Vpc_{n} pc_{n} 0 {pwl(pc_points(it, v))}")
        nets = {"PC": f"pc_{n}", "OUT": f"out_{n}", "OUTB": f"outb_{n}", "VGND": "0", "VNB": "0",
                "VPB": "vpwr", "VPWR": "vpwr"}
        for p, (x, xb) in enumerate(it.pairs):
            for rail, pin in ((1, x), (0, xb)):
                nets[pin] = f"{pin.lower()}_{n}"
                L.append(f"V{pin.lower()}_{n} {nets[pin]} 0 {pwl(rail_points(it, v, p, rail))}")
        missing = [p for p in it.ports if p not in nets]
        if missing:
            raise InputError(f"{it.cell}: ports {missing} unknown to the SAL bench")
        L.append(f"X{n} {' '.join(nets[p] for p in it.ports)} {it.cell}")
        if it.load > 0:
            L.append(f"Cl_{n} out_{n} 0 {it.load:.6e}")
            L.append(f"Clb_{n} outb_{n} 0 {it.load:.6e}")
        q = it.q
        for k in range(1, len(it.seq)):
            te = it.te(k)
            for r in ("out", "outb"):
                node = f"v({r}_{n})"
                if "delay" in it.want:
                    # TRIG AT te: the value is the time after te, printed to 6 significant digits of
                    # itself (an absolute time late in a deck would keep only 0.1-1 ps)
                    for frac in (0.1, 0.5, 0.9):
                        self._m((n, k, f"{r}_t{int(frac * 100)}"),
                                f"TRIG AT={te:.7e} TARG {node} VAL={frac * v:.6g} RISE=1 TD={te:.7e}")
                    self._m((n, k, f"{r}_t50f"),
                            f"TRIG AT={te:.7e} TARG {node} VAL={0.5 * v:.6g} RISE=1 TD={te + 2.5 * q:.7e}")
                if "level" in it.want:
                    self._m((n, k, f"{r}_min_h"), f"MIN {node} FROM={te + q:.7e} TO={te + 2 * q:.7e}")
                    self._m((n, k, f"{r}_max_h"), f"MAX {node} FROM={te + q:.7e} TO={te + 2 * q:.7e}")
                    self._m((n, k, f"{r}_max_eh"), f"MAX {node} FROM={te:.7e} TO={te + 2 * q:.7e}")
            if "cap" in it.want:
                for p, (x, xb) in enumerate(it.pairs):
                    pin = x if it.seq[k][p] else xb
                    s = it.setup.get((p, it.seq[k][p]), q)
                    self._m((n, k, f"q_{pin}"), f"INTEG i(V{pin.lower()}_{n}) FROM={te - s:.7e} TO={te - s + q:.7e}")
                self._m((n, k, "q_PC"), f"INTEG i(Vpc_{n}) FROM={te:.7e} TO={te + q:.7e}")

    def write(self, folder: Path) -> Path:
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        self.lines = [f"* libcheck {self.name}: kit lib {self.section}, {self.v} V, {self.temp} C",
                      f".lib \"{kit_lib()}\" {self.section}"]
        for cell in sorted({i.cell for i in self.insts}):
            self.lines.append(f".include \"{Path(self.duts[cell]).resolve()}\"")
        self.lines += [f".temp {self.temp}", OPTIONS, f"Vpwr vpwr 0 {self.v}"]
        self.meas = {}
        for it in self.insts:
            self._inst_lines(it)
        tmax = min(i.q for i in self.insts) / STEP_PER_Q
        tstop = max(i.tstop for i in self.insts)
        self.lines += [f".tran {tmax:.4e} {tstop:.7e} 0 {tmax:.4e}", ".end"]
        deck = folder / f"{self.name}.sp"
        deck.write_text("\n".join(self.lines) + "\n")
        (folder / ".spiceinit").write_text(SPICEINIT)
        return deck


_MEAS = re.compile(r"^\s*(m\d+)\s*=\s*([-+]?[0-9.]+(?:e[-+]?\d+)?)", re.I | re.M)


def parse_log(text: str) -> dict[str, float]:
    """`m<n> = value` lines of ngspice's .meas output; a failed measurement is simply absent."""
    return {m.group(1).lower(): float(m.group(2)) for m in _MEAS.finditer(text)}


def ngspice() -> str:
    exe = shutil.which("ngspice")
    if not exe:
        raise NoKitError("ngspice not found on PATH")
    return exe


def run_one(deck: Path) -> dict[str, float]:
    log = deck.with_suffix(".log")
    env = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log, "w") as fh:
        rc = subprocess.run([ngspice(), "-b", deck.name], cwd=deck.parent, stdout=fh, stderr=subprocess.STDOUT,
                            stdin=subprocess.DEVNULL, env=env).returncode
    text = log.read_text(errors="replace")
    bad = [ln for ln in text.splitlines() if ln.lower().startswith(("error", "fatal"))
           and "measure" not in ln.lower()]
    if rc != 0 or bad or "no simulations run" in text.lower() or "timestep too small" in text.lower():
        raise InputError(f"ngspice failed on {deck}: {(bad[0] if bad else f'exit {rc}').strip()} (log {log})")
    return parse_log(text)


def run_all(decks: list[Path], jobs: int = JOBS) -> list[dict[str, float]]:
    """Run the decks, at most `jobs` ngspice processes at once; results in deck order."""
    def one(d):
        try:
            return run_one(d)
        except InputError as exc:
            return exc
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        res = list(pool.map(one, decks))
    for r in res:
        if isinstance(r, InputError):
            raise r
    return res
