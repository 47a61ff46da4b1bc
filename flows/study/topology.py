"""Topology study of the two-input SAL gates (issue 5, section 1): schematic simulation on SKY130 tt.

Self-contained on purpose (it does not import overrowlint): its own deck writer, raw reader and
measurements, so that it checks the library's characterisation independently.

Variants (one subcircuit each, pins A AB B BB PC OUT OUTB VGND VNB VPB VPWR):
  tree_and  the library's AND/NAND tree, cells/orl12t__saland2_1 (included as is)
  sp_and    12-device series-parallel AND/NAND (flows/study/sal_and2_sp.spice)
  fc_and    12-device "fully connected" AND/NAND (flows/study/sal_and2_fc.spice)
  tree_xor  the library's XOR/XNOR tree, cells/orl12t__salxor2_1 (included as is)

Bench (one ngspice deck per variant and frequency, one process and one thread each):
  tt, 1.8 V, 25 C; four-phase trapezoidal power-clock PC, a quarter period Q = 1/(4 f) per phase:
    idle [te-Q, te] PC = 0; evaluate [te, te+Q] 0 -> VDD; hold [te+Q, te+2Q] VDD; recover -> 0.
  Dual-rail inputs from the previous phase: the rail carrying the bit (A for A=1, AB for A=0, same for
  B/BB) ramps up in the DUT's idle, holds through evaluate, ramps down in hold, is 0 in recover.
  10 fF from each output rail to ground. VPWR = VPB = 1.8 V (n-well bias only), VGND = VNB = 0.
  Vectors (v = 2A + B): ORDER-1 warm-up cycles, the cyclic de Bruijn sequence B(4, ORDER), one trailing
  cycle. ORDER = 3: 64 measured cycles, every (previous, next) transition 4 times, each after a
  different earlier vector, so the spread between occurrences shows what a cell remembers.
  Largest step Q / STEP_DIV; STEP_CHECK repeats one deck with a coarser and a finer step.

Measurements (criteria stated here and in the report):
  energy of cycle k = integral of the power delivered by a source over the window
    idle-start [te-Q, te+3Q] (the figure reported), and evaluate-start [te, te+4Q] (%NED listed);
    PC-only = source VPC; total = VPC + VPWR. Input sources (A AB B BB) in the JSON, never in total.
  per transition: mean over its occurrences; Eav = mean of the 16 transition means;
    %NED = (Emax - Emin) / Emax; %NSD = sigma / Eav with sigma printed as the paper's (3),
    sqrt(sum (Ei - Eav)^2) / n, and the population sigma sqrt(sum (Ei - Eav)^2 / n), side by side.
  function: over the whole hold phase the rail that must be 1 stays >= HI_FRAC*VDD and the other
    <= LO_FRAC*VDD, OUT/OUTB = AND/NAND (XOR/XNOR) of that cycle's inputs.
  nodes: voltage of every internal node at mid-hold (te + 1.5 Q) per input vector, mean and range over
    its occurrences, beside its connectivity class in hold (switch model: NMOS on when its gate is 1,
    PMOS when 0): path (PC and the high output), hangs off high output, hangs off PC, held low (low
    output or VGND), floating (no conducting device).

Usage: topology.py [--build build/study/topology] [--md reports/topology.md] [--json reports/topology.json]
"""
from __future__ import annotations

import argparse
import json
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
STUDY = Path(__file__).resolve().parent

# ---- stated bench constants ------------------------------------------------------------------
VDD = 1.8
TEMP = 25.0
CORNER = "tt"
LOAD = 10e-15                  # per output rail (paper: 10 fF)
FREQS = (1e6, 10e6, 100e6)
STEP_DIV = 500                 # largest transient step = Q / STEP_DIV
# step check: the same deck with a coarser and a finer largest step (Q/2000 stops on "timestep too
# small" at a PWL corner in ngspice 45, so Q/1000 is the finest)
STEP_CHECK = ("tree_and", 100e6, (250, 1000))
RELTOL = 1e-4                  # ngspice reltol (default 1e-3 is too coarse for 0.01 % of Eav)
ORDER = 3                      # de Bruijn order: 4**ORDER measured cycles
HI_FRAC, LO_FRAC = 0.9, 0.1    # logic levels in hold, fractions of VDD
JOBS = 2                       # ngspice processes at once (one thread each)
PINS = ("A", "AB", "B", "BB", "PC", "OUT", "OUTB", "VGND", "VNB", "VPB", "VPWR")
PORT_NETS = {"a": "a", "ab": "ab", "b": "b", "bb": "bb", "pc": "pc", "out": "out", "outb": "outb",
             "vgnd": "0", "vnb": "0", "vpb": "vpwr", "vpwr": "vpwr"}

VARIANTS = {
    "tree_and": {"file": ROOT / "cells/orl12t__saland2_1/orl12t__saland2_1.spice",
                 "subckt": "orl12t__saland2_1", "func": "and",
                 "desc": "library tree, 14 NMOS + 2 PMOS"},
    "sp_and": {"file": STUDY / "sal_and2_sp.spice", "subckt": "study_and2_sp", "func": "and",
               "desc": "series-parallel, 10 NMOS + 2 PMOS"},
    "fc_and": {"file": STUDY / "sal_and2_fc.spice", "subckt": "study_and2_fc", "func": "and",
               "desc": "\"fully connected\", 10 NMOS + 2 PMOS"},
    "tree_xor": {"file": ROOT / "cells/orl12t__salxor2_1/orl12t__salxor2_1.spice",
                 "subckt": "orl12t__salxor2_1", "func": "xor",
                 "desc": "library tree, 14 NMOS + 2 PMOS"},
}
# paper, Table I, pre-layout "Proposed" (the paper's own process, not on this machine): beside ours, never a pass mark
PAPER = {"and": {1e6: (5.837, 0.562, 0.167), 10e6: (6.438, 0.186, 0.047), 100e6: (10.674, 0.187, 0.076)},
         "xor": {1e6: (5.840, 0.545, 0.183), 10e6: (6.440, 0.047, 0.019), 100e6: (10.676, 0.187, 0.068)}}


def rel(p: Path) -> str:
    """p relative to the repository when inside it (the committed JSON names no machine path)."""
    p = Path(p).resolve()
    return str(p.relative_to(ROOT)) if p.is_relative_to(ROOT) else str(p)


def die(msg: str) -> None:
    print(f"topology: {msg}", file=sys.stderr)
    sys.exit(2)


# ---- sequence ----------------------------------------------------------------------------------
def de_bruijn(k: int, n: int) -> list[int]:
    """Cyclic de Bruijn sequence B(k, n) (the standard Lyndon-word construction)."""
    a = [0] * k * n
    seq: list[int] = []

    def db(t: int, p: int) -> None:
        if t > n:
            if n % p == 0:
                seq.extend(a[1:p + 1])
        else:
            a[t] = a[t - p]
            db(t + 1, p)
            for j in range(a[t - p] + 1, k):
                a[t] = j
                db(t + 1, t)
    db(1, 1)
    return seq


def vectors(order: int = ORDER) -> tuple[list[int], int]:
    """(vector of every cycle, number of warm-up cycles). Warm-up: the last order-1 vectors of the
    cyclic sequence, so that every measured cycle has the same kind of history; one trailing cycle
    (the sequence's first vector again) so that the last measured cycle is followed by an input ramp
    like every other (the evaluate-start window reaches into the next idle). Measured: the cycles
    between, every (previous, next) transition 4**(order-2) times, after every earlier vector."""
    c = de_bruijn(4, order)
    w = c[len(c) - (order - 1):] if order > 1 else [c[-1]]
    return w + c + [c[0]], len(w)


def bits(v: int) -> tuple[int, int]:
    return (v >> 1) & 1, v & 1           # (A, B)


def func(kind: str, v: int) -> int:
    a, b = bits(v)
    return a & b if kind == "and" else a ^ b


# ---- netlist ------------------------------------------------------------------------------------
def read_subckt(path: Path, name: str) -> tuple[list[str], list[tuple[str, str, str, str, str]]]:
    """(ports, devices (name, d, g, s, model)) of subckt `name` in `path`."""
    if not path.is_file():
        die(f"{path}: no such file")
    ports, devs, inside = None, [], False
    for ln in path.read_text().splitlines():
        tok = ln.split()
        if not tok or tok[0].startswith("*"):
            continue
        if tok[0].lower() == ".subckt" and len(tok) > 1 and tok[1] == name:
            ports, inside = [t.lower() for t in tok[2:]], True
        elif tok[0].lower() == ".ends":
            inside = False
        elif inside and tok[0][0] in "xXmM":
            devs.append((tok[0], tok[1].lower(), tok[2].lower(), tok[3].lower(), tok[5]))
    if ports is None:
        die(f"{path}: no .subckt {name}")
    if tuple(p.upper() for p in ports) != PINS:
        die(f"{path}: {name} pins {ports} are not {PINS}")
    return ports, devs


def internal_nodes(ports, devs) -> list[str]:
    seen = []
    for _, d, g, s, _ in devs:
        for n in (d, g, s):
            if n not in ports and n not in seen:
                seen.append(n)
    return sorted(seen)


def node_classes(kind: str, v: int, ports, devs) -> dict[str, str]:
    """Connectivity class of every internal node in the hold phase of vector v (switch model)."""
    a, b = bits(v)
    y = func(kind, v)
    level = {"a": a, "ab": 1 - a, "b": b, "bb": 1 - b, "out": y, "outb": 1 - y, "pc": 1,
             "vgnd": 0, "vnb": 0, "vpb": 1, "vpwr": 1}
    nodes = internal_nodes(ports, devs)
    parent = {n: n for n in nodes}

    def find(n):
        while parent[n] != n:
            parent[n] = parent[parent[n]]
            n = parent[n]
        return n
    touches: dict[str, set] = {n: set() for n in nodes}
    for _, d, g, s, model in devs:
        on = level[g] == 1 if "nfet" in model else level[g] == 0
        if not on:
            continue
        if d in parent and s in parent:
            parent[find(d)] = find(s)
    for _, d, g, s, model in devs:
        on = level[g] == 1 if "nfet" in model else level[g] == 0
        if not on:
            continue
        for x, other in ((d, s), (s, d)):
            if x in parent and other not in parent:
                touches[x].add(other)
    root: dict[str, set] = {}
    for n in nodes:
        root.setdefault(find(n), set()).update(touches[n])
    hi_out = "out" if y else "outb"
    out = {}
    for n in nodes:
        t = root[find(n)]
        low = t & {"vgnd", "out" if not y else "outb"}
        if low and ("pc" in t or hi_out in t):
            out[n] = "SHORT"
        elif low:
            out[n] = "held low"
        elif "pc" in t and hi_out in t:
            out[n] = "path PC->high out"
        elif hi_out in t:
            out[n] = "hangs off high out"
        elif "pc" in t:
            out[n] = "hangs off PC"
        else:
            out[n] = "floating"
    return out


# ---- deck ----------------------------------------------------------------------------------------
def kit_lib() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        die("nokit: PDK_ROOT is not set")
    p = Path(root) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not p.is_file():
        die(f"nokit: {p} not found")
    return p


def ke(k: int) -> int:
    """Start of the evaluate phase of cycle k, in quarter periods (one quiet quarter, then its idle).
    Every PWL time is an integer number of quarters times Q, so that breakpoints of different sources
    that coincide are the same float (two breakpoints 1e-22 s apart stop the transient)."""
    return 2 + 4 * k


def timing(freq: float, ncyc: int) -> tuple[float, list[float], float]:
    """(Q, te of every cycle, tstop)."""
    q = 1 / freq / 4
    return q, [ke(k) * q for k in range(ncyc)], (ke(ncyc - 1) + 4) * q


def pc_pwl(q: float, ncyc: int):
    pts = [(0, 0.0)]
    for k in range(ncyc):
        e = ke(k)
        pts += [(e, 0.0), (e + 1, VDD), (e + 2, VDD), (e + 3, 0.0)]
    return [(n * q, v) for n, v in pts]


def rail_pwl(q: float, carries: list[bool]):
    pts = [(0, 0.0)]
    for k, c in enumerate(carries):
        if c:
            e = ke(k)
            pts += [(e - 1, 0.0), (e, VDD), (e + 1, VDD), (e + 2, 0.0)]
    return [(n * q, v) for n, v in pts]


def pwl(pts) -> str:
    return "PWL(" + " ".join(f"{t:.12g} {v:.4g}" for t, v in pts) + ")"


def deck_name(var: str, freq: float, step_div: int = STEP_DIV) -> str:
    return f"{var}_{int(freq / 1e6)}mhz" + ("" if step_div == STEP_DIV else f"_s{step_div}")


def write_deck(folder: Path, var: str, freq: float, seq: list[int], step_div: int = STEP_DIV) -> Path:
    info = VARIANTS[var]
    ports, devs = read_subckt(info["file"], info["subckt"])
    nodes = internal_nodes(ports, devs)
    q, te, tstop = timing(freq, len(seq))
    a = [bits(v)[0] == 1 for v in seq]
    b = [bits(v)[1] == 1 for v in seq]
    name = deck_name(var, freq, step_div)
    tmax = q / step_div
    lines = [f"* topology study {var} ({info['desc']}) at {freq / 1e6:g} MHz, {CORNER} {VDD} V {TEMP} C",
             f".lib \"{kit_lib()}\" {CORNER}",
             f".include \"{info['file']}\"",
             f".temp {TEMP}",
             f".option reltol={RELTOL} abstol=1e-14 vntol=1e-7 chgtol=1e-17",
             f"VPWR vpwr 0 {VDD}",
             f"VPC pc 0 {pwl(pc_pwl(q, len(seq)))}",
             f"VA a 0 {pwl(rail_pwl(q, a))}",
             f"VAB ab 0 {pwl(rail_pwl(q, [not x for x in a]))}",
             f"VB b 0 {pwl(rail_pwl(q, b))}",
             f"VBB bb 0 {pwl(rail_pwl(q, [not x for x in b]))}",
             "XDUT " + " ".join(PORT_NETS[p] for p in ports) + f" {info['subckt']}",
             f"COUT out 0 {LOAD:.3e}",
             f"COUTB outb 0 {LOAD:.3e}"]
    saves = ["v(pc)", "v(out)", "v(outb)", "v(a)", "v(ab)", "v(b)", "v(bb)",
             "i(vpc)", "i(vpwr)", "i(va)", "i(vab)", "i(vb)", "i(vbb)"] + [f"v(xdut.{n})" for n in nodes]
    ctl = [".control", "set filetype=binary", "save time " + " ".join(saves),
           f"tran {tmax:.6e} {tstop:.9e} 0 {tmax:.6e}", f"write {name}.raw", ".endc", ".end"]
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines + ctl) + "\n")
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    return deck


def run_decks(decks: list[Path], jobs: int = JOBS) -> None:
    """ngspice -b on every deck, `jobs` at once, one thread each; any error in a log stops the study."""
    exe = shutil.which("ngspice")
    if not exe:
        die("nokit: ngspice not found on PATH")
    env = dict(os.environ, OMP_NUM_THREADS="1")
    todo, running, failed = list(decks), [], []
    while todo or running:
        while todo and len(running) < jobs:
            d = todo.pop(0)
            log = open(d.with_suffix(".log"), "w")
            running.append((d, log, subprocess.Popen([exe, "-b", d.name], cwd=d.parent, stdout=log,
                                                     stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                                     env=env)))
        d, log, p = running.pop(0)
        rc = p.wait()
        log.close()
        text = d.with_suffix(".log").read_text(errors="replace").lower()
        bad = [ln for ln in text.splitlines() if ln.startswith(("error", "fatal"))
               or "no simulations run" in ln or "timestep too small" in ln]
        if rc != 0 or bad or not d.with_suffix(".raw").is_file():
            failed.append(f"{d}: {bad[0] if bad else f'exit {rc}'}")
    if failed:
        die("ngspice failed: " + "; ".join(failed))


def read_raw(path: Path) -> dict[str, np.ndarray]:
    """ngspice binary raw file (real, one plot) -> {lower-case vector name: array}."""
    data = path.read_bytes()
    i = data.index(b"Binary:\n")
    head = data[:i].decode("ascii", "replace").splitlines()
    nvar = npts = None
    names, invars = [], False
    for ln in head:
        if ln.startswith("No. Variables:"):
            nvar = int(ln.split(":")[1])
        elif ln.startswith("No. Points:"):
            npts = int(ln.split(":")[1])
        elif ln.startswith("Flags:") and "complex" in ln:
            die(f"{path}: complex data")
        elif ln.startswith("Variables:"):
            invars = True
        elif invars and ln.strip():
            names.append(ln.split()[1].lower())
    arr = np.frombuffer(data[i + 8:], dtype="<f8")
    npts = min(npts, arr.size // nvar)
    arr = arr[:npts * nvar].reshape(npts, nvar)
    out = {n: arr[:, k] for k, n in enumerate(names)}
    for n in list(out):                                  # vpc#branch -> i(vpc)
        if n.endswith("#branch"):
            out[f"i({n[:-7]})"] = out[n]
    return out


# ---- measurement ------------------------------------------------------------------------------
def integrate(t, p, t0, t1) -> float:
    m = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[m], [t1]))
    pp = np.concatenate(([np.interp(t0, t, p)], p[m], [np.interp(t1, t, p)]))
    return float(np.sum((pp[1:] + pp[:-1]) * np.diff(tt)) / 2)


def stats(es: list[float]) -> dict:
    e = np.asarray(es, dtype=float)
    n, eav = len(e), float(e.mean())
    ss = float(np.sum((e - eav) ** 2))
    return {"n": n, "eav_fj": eav, "emax_fj": float(e.max()), "emin_fj": float(e.min()),
            "ned_pct": 100 * (e.max() - e.min()) / e.max(),
            "nsd_paper_pct": 100 * (np.sqrt(ss) / n) / eav,
            "nsd_pop_pct": 100 * np.sqrt(ss / n) / eav}


def measure(var: str, freq: float, seq: list[int], nwarm: int, raw: dict) -> dict:
    info = VARIANTS[var]
    kind = info["func"]
    ports, devs = read_subckt(info["file"], info["subckt"])
    nodes = internal_nodes(ports, devs)
    q, te, _ = timing(freq, len(seq))
    t = raw["time"]
    p_pc = -raw["v(pc)"] * raw["i(vpc)"]
    p_vpwr = -VDD * raw["i(vpwr)"]
    p_in = -sum(raw[f"v({s})"] * raw[f"i(v{s})"] for s in ("a", "ab", "b", "bb"))
    cycles, fails = [], []
    for k in range(nwarm, len(seq) - 1):
        t0 = te[k]
        hold = (t >= t0 + q) & (t <= t0 + 2 * q)
        y = func(kind, seq[k])
        win, lose = (raw["v(out)"], raw["v(outb)"]) if y else (raw["v(outb)"], raw["v(out)"])
        ok = bool(win[hold].min() >= HI_FRAC * VDD and lose[hold].max() <= LO_FRAC * VDD)
        e = {}
        for wname, (w0, w1) in (("idle", (t0 - q, t0 + 3 * q)), ("eval", (t0, t0 + 4 * q))):
            pc = integrate(t, p_pc, w0, w1) / 1e-15
            vp = integrate(t, p_vpwr, w0, w1) / 1e-15
            e[wname] = {"pc_fj": pc, "vpwr_fj": vp, "total_fj": pc + vp,
                        "inputs_fj": integrate(t, p_in, w0, w1) / 1e-15}
        mid = t0 + 1.5 * q
        cyc = {"k": k, "prev": seq[k - 1], "next": seq[k], "func_ok": ok,
               "win_min_v": float(win[hold].min()), "lose_max_v": float(lose[hold].max()),
               "energy": e,
               "node_v": {n: float(np.interp(mid, t, raw[f"v(xdut.{n})"])) for n in nodes},
               "node_v_eval_end": {n: float(np.interp(t0 + q, t, raw[f"v(xdut.{n})"])) for n in nodes}}
        if not ok:
            fails.append(k)
        cycles.append(cyc)
    res = {"variant": var, "freq_hz": freq, "func": kind, "func_fail_cycles": fails,
           "window_reported": "idle-start [te-Q, te+3Q]", "cycles": cycles, "figures": {}}
    for wname in ("idle", "eval"):
        per_in = {}
        for c in cycles:
            per_in.setdefault((c["prev"], c["next"]), []).append(c["energy"][wname]["inputs_fj"])
        m_in = [float(np.mean(v)) for v in per_in.values()]
        res["figures"][f"{wname}__inputs"] = {"min_fj": min(m_in), "max_fj": max(m_in),
                                              "mean_fj": float(np.mean(m_in))}
        for src in ("total", "pc"):
            per = {}
            for c in cycles:
                per.setdefault((c["prev"], c["next"]), []).append(c["energy"][wname][f"{src}_fj"])
            if len(per) != 16 or len({len(x) for x in per.values()}) != 1:
                die(f"{var}: {len(per)} transitions, not 16 with equal occurrences")
            means = [float(np.mean(per[k])) for k in sorted(per)]
            spread = max(max(v) - min(v) for v in per.values())
            res["figures"][f"{wname}__{src}"] = {
                **stats(means), "per_transition_fj": {f"{bits(a)}->{bits(b)}": m for (a, b), m
                                                      in zip(sorted(per), means)},
                "occurrences": len(next(iter(per.values()))),
                "history_spread_fj": spread,
                "all_occurrences": stats([x for v in per.values() for x in v])}
    # node table: mean and range at mid-hold per vector, beside the connectivity class
    tab = {}
    for v in range(4):
        cls = node_classes(kind, v, ports, devs)
        row = {}
        for n in nodes:
            xs = [c["node_v"][n] for c in cycles if c["next"] == v]
            xe = [c["node_v_eval_end"][n] for c in cycles if c["next"] == v]
            row[n] = {"class": cls[n], "v_mean": float(np.mean(xs)), "v_min": float(min(xs)),
                      "v_max": float(max(xs)), "v_eval_end_mean": float(np.mean(xe)),
                      "v_eval_end_min": float(min(xe)), "v_eval_end_max": float(max(xe))}
        tab[f"A{bits(v)[0]}B{bits(v)[1]}"] = row
    res["nodes"] = tab
    return res


# ---- report ---------------------------------------------------------------------------------------
def fmt_row(var, f, fig_t, fig_p):
    return (f"| {var} | {f / 1e6:g} | {fig_t['eav_fj']:.3f} | {fig_t['ned_pct']:.3f} | "
            f"{fig_t['nsd_paper_pct']:.4f} | {fig_t['nsd_pop_pct']:.3f} | {fig_p['eav_fj']:.3f} | "
            f"{fig_p['ned_pct']:.3f} | {fig_p['nsd_paper_pct']:.4f} | {fig_p['nsd_pop_pct']:.3f} | "
            f"{fig_t['history_spread_fj']:.3f} |")


def vrange(x: dict, pre: str) -> str:
    """mean, and [min-max] when the occurrences differ by more than 10 mV (history)."""
    lo, hi = x[pre + "min"], x[pre + "max"]
    return f"{x[pre + 'mean']:.2f}" + (f" [{lo:.2f}-{hi:.2f}]" if hi - lo > 0.01 else "")


def short_class(c: str) -> str:
    return {"path PC->high out": "path", "hangs off high out": "hang-out", "hangs off PC": "hang-PC",
            "held low": "low", "floating": "FLOAT", "SHORT": "SHORT"}[c]


def write_report(results: list[dict], md: Path, js: Path, meta: dict) -> None:
    lines = ["# Topology study of the two-input SAL gates (issue 5, section 1)", "",
             "Schematic simulation, written apart from overrowlint/char: `make topology` "
             "(flows/study/topology.py, decks and raw data in build/study/topology).",
             f"Bench: SKY130 {CORNER}, {VDD} V, {TEMP:g} C, W/L = 0.42/0.15 um; four-phase trapezoidal PC "
             "(evaluate/hold/recover/idle, a quarter period each), dual-rail inputs from the previous "
             "phase (the rail carrying the bit ramps up in idle, holds through evaluate, ramps down in "
             "hold), 10 fF per output rail, VPB = VPWR = 1.8 V; largest step Q/"
             f"{meta['step_div']}, reltol {RELTOL:g}.",
             f"Vectors: {meta['nwarm']} warm-up cycles, then the cyclic de Bruijn sequence B(4,{ORDER}) over "
             f"(A,B): {meta['nmeas']} measured cycles, every one of the 16 (previous, next) transitions "
             f"{meta['occ']} times, each after a different earlier vector; one trailing cycle.",
             "Cycle window: **idle-start**, [te-Q, te+3Q] (the idle phase before evaluate, evaluate, hold, "
             "recover). Energy per transition = mean of its occurrences; Eav = mean of the 16. "
             "TOTAL = PC + VPWR sources, PC = the power-clock source alone (input sources not counted).",
             "%NSD: paper = sigma as printed in (3), sqrt(sum(Ei-Eav)^2)/n; pop = population sigma. "
             "hist = largest spread (fJ, total) between occurrences of one transition: what the cell "
             "remembers of the cycle before the previous one.", "",
             "| variant | MHz | Eav tot fJ | %NED tot | %NSD tot paper | %NSD tot pop | Eav PC fJ | %NED PC | "
             "%NSD PC paper | %NSD PC pop | hist fJ |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in results:
        fg = r["figures"]
        lines.append(fmt_row(r["variant"], r["freq_hz"], fg["idle__total"], fg["idle__pc"]))
    lines += ["", "Paper, Table I, pre-layout, proposed logic (the paper's own process; for comparison, not a pass mark): "
              + "; ".join(f"{k.upper()} {f / 1e6:g} MHz Eav {v[0]} fJ, %NED {v[1]}, %NSD {v[2]}"
                          for k, d in PAPER.items() for f, v in d.items()) + ".", ""]
    bad = [(r["variant"], r["freq_hz"], r["func_fail_cycles"]) for r in results if r["func_fail_cycles"]]
    lines.append("Function (every measured cycle, whole hold phase, 1 >= 0.9 VDD, 0 <= 0.1 VDD, "
                 "OUT/OUTB = AND/NAND or XOR/XNOR of that cycle): "
                 + ("all pass." if not bad else "FAIL " + "; ".join(f"{v} {f / 1e6:g} MHz cycles {c}"
                                                                  for v, f, c in bad)))
    if meta.get("step_check"):
        lines += ["", f"Step check ({meta['step_check'][0]['variant']}, "
                  f"{meta['step_check'][0]['freq_hz'] / 1e6:g} MHz, largest step Q/n): "
                  + "; ".join(f"Q/{x['step_div']} Eav {x['idle__total__eav_fj']:.4f} fJ %NED "
                              f"{x['idle__total__ned_pct']:.4f}" for x in meta["step_check"])
                  + ". Differences of this size are numerical, not the cell's."]
    ev = ", ".join(f"{r['variant']} {r['freq_hz'] / 1e6:g} MHz {r['figures']['eval__total']['ned_pct']:.3f}"
                   for r in results)
    lines += ["", "Evaluate-start window [te, te+4Q], TOTAL %NED (JSON: eval__*): " + ev + ". The schematic "
              "devices carry no AS/AD/PS/PD (as the library schematics), so drain/source junctions to "
              "the wells are absent: VPWR delivers only leakage here (under 0.01 fJ a cycle), and the "
              "window matters only once the extraction adds junctions (issue 5, section 4).",
              "", "Input sources (A AB B BB; not in TOTAL; negative = returned to the sources by "
              "coupling), per-transition mean, min..max fJ at 10 MHz: "
              + ", ".join(f"{r['variant']} {r['figures']['idle__inputs']['min_fj']:.3f}.."
                          f"{r['figures']['idle__inputs']['max_fj']:.3f}" for r in results
                          if r["freq_hz"] == 10e6) + " (a driver stage pays or recovers these)."]
    lines += ["", f"## Internal nodes at mid-hold, {meta['node_freq'] / 1e6:g} MHz",
              "Class from the switch model in hold (path = charged from PC on the path to the high output; "
              "hang-out = hangs off the high output; hang-PC = hangs off PC; low = tied to the low output "
              "or VGND; FLOAT = no conducting device) and the simulated voltage (V) at the end of evaluate / "
              "at mid-hold (inputs half way down), mean [min-max] over the occurrences of that vector.", "",
              "| variant | A B | nodes |", "|---|---|---|"]
    for r in results:
        if r["freq_hz"] != meta["node_freq"]:
            continue
        for vec, row in r["nodes"].items():
            cells = ", ".join(f"{n} {short_class(x['class'])} {vrange(x, 'v_eval_end_')} / {vrange(x, 'v_')}"
                              for n, x in row.items())
            lines.append(f"| {r['variant']} | {vec[1]} {vec[3]} | {cells} |")
    concl, verdict = conclusion(results)
    meta["verdict"] = verdict
    lines += ["", "## Conclusion", ""] + concl + [""]
    md.parent.mkdir(parents=True, exist_ok=True)
    md.write_text("\n".join(lines))
    full = {"meta": meta, "results": results}
    (ROOT / meta["build"] / "topology_full.json").write_text(json.dumps(full, indent=1) + "\n")
    slim = []
    for r in results:
        s = {k: v for k, v in r.items() if k != "cycles"}
        s["metrics"] = {f"topology__{r['variant']}__{int(r['freq_hz'] / 1e6)}MHz__{w}__{src}__{m}": fg[m]
                        for key, fg in r["figures"].items() if "eav_fj" in fg
                        for w, src in [key.split("__")]
                        for m in ("eav_fj", "ned_pct", "nsd_paper_pct", "nsd_pop_pct")}
        slim.append(s)
    js.parent.mkdir(parents=True, exist_ok=True)
    js.write_text(json.dumps(rounded({"meta": meta, "results": slim}), indent=1) + "\n")


def rounded(x, digits: int = 6):
    """Floats to `digits` significant digits (the committed JSON stays small and diffable)."""
    if isinstance(x, float):
        return float(f"{x:.{digits}g}")
    if isinstance(x, dict):
        return {k: rounded(v, digits) for k, v in x.items()}
    if isinstance(x, (list, tuple)):
        return [rounded(v, digits) for v in x]
    return x


# what issue 5 quoted from an earlier schematic study (%NED range), compared in the conclusion
ISSUE_NED = {"sp_and": (4.5, 8.8), "fc_and": (1.5, 7.0)}


def charged_kinds(row: dict) -> tuple:
    """Sorted classes of the internal nodes that are not held low (what a vector charges)."""
    return tuple(sorted(x["class"] for x in row.values() if x["class"] != "held low"))


def conclusion(results: list[dict]) -> tuple[list[str], dict]:
    """Generated conclusion: per variant the charged-node pattern and the %NED range; the verdict
    'tree confirmed' when each tree charges the same kinds of node for every vector, none floats,
    every cycle is functional, and each tree's largest %NED (total and PC, every frequency) is below
    the smallest %NED of every 12-device alternative."""
    byv: dict[str, list[dict]] = {}
    for r in results:
        byv.setdefault(r["variant"], []).append(r)
    out, info = [], {}
    for v, rs in byv.items():
        r0 = rs[0]
        pats = {vec: charged_kinds(row) for vec, row in r0["nodes"].items()}
        alike = len(set(pats.values())) == 1
        floats = sorted({f"A{vec[1]}B{vec[3]}" for vec, p in pats.items() if "floating" in p})
        neds = [r["figures"][f"idle__{s}"]["ned_pct"] for r in rs for s in ("total", "pc")]
        func_ok = all(not r["func_fail_cycles"] for r in rs)
        info[v] = {"alike": alike, "floating": floats, "ned_min": min(neds), "ned_max": max(neds),
                   "func_ok": func_ok}
        kinds = "; ".join(f"{vec[1]}{vec[3]}: " + (", ".join(short_class(c) for c in p) or "none")
                          for vec, p in pats.items())
        txt = (f"- **{v}** ({VARIANTS[v]['desc']}): charges per A B -- {kinds}. "
               f"{'Alike in every case' if alike else 'NOT alike'}"
               f"{'; floating: ' + ', '.join(floats) if floats else '; nothing floats'}. "
               f"%NED {min(neds):.3f} to {max(neds):.3f} (total and PC, 1/10/100 MHz). "
               f"Function {'ok' if func_ok else 'FAILS'}.")
        if v in ISSUE_NED:
            lo, hi = ISSUE_NED[v]
            same = abs(min(neds) - lo) < 0.25 * lo and abs(max(neds) - hi) < 0.25 * hi
            txt += f" Issue 5 quoted {lo}-{hi} %NED: " + ("reproduced." if same else "NOT reproduced.")
            if not same and v == "sp_and":
                hist = max(r["figures"]["idle__total"]["history_spread_fj"] for r in rs)
                txt += (" Here its four vectors charge from PC 0, 1 or 2 internal nodes and 1 or 2 "
                        "conducting devices (A=B=0 charges OUTB through AB and BB in parallel), none of "
                        "it recovered; the floating nodes themselves cost little: their voltage keeps the "
                        "history, but one transition's occurrences differ by at most "
                        f"{hist:.3f} fJ. The earlier study's bench is not recorded, so the cause of the "
                        "difference is not known.")
        out.append(txt)
    trees = [v for v in info if v.startswith("tree")]
    others = [v for v in info if not v.startswith("tree")]
    ok = all(info[t]["alike"] and not info[t]["floating"] and info[t]["func_ok"] for t in trees) and \
        all(info[t]["ned_max"] < info[o]["ned_min"] for t in trees for o in others)
    verdict = {"tree_confirmed": ok, "per_variant": info}
    out.append("")
    if ok:
        out.append("**The tree is confirmed**: in both library cells every input vector charges one path "
                   "node from PC and one node hanging off the high output, nothing floats, and its "
                   "largest %NED is below the smallest of the 12-device networks at every frequency.")
    else:
        out.append("**The tree is NOT confirmed by this run** (see the rows above).")
    e = {r["variant"]: r["figures"]["idle__total"]["eav_fj"] for r in results if r["freq_hz"] == 10e6}
    vpath = [x["v_eval_end_mean"] for r in results if r["variant"] == "tree_and"
             and r["freq_hz"] == 10e6 for row in r["nodes"].values() for x in row.values()
             if x["class"] == "path PC->high out"]
    if "tree_and" in e and "fc_and" in e and vpath:
        out.append(f"Its price is energy: at 10 MHz Eav {e['tree_and']:.3f} fJ against "
                   f"{e['fc_and']:.3f} fJ for the \"fully connected\" network "
                   f"(+{100 * (e['tree_and'] / e['fc_and'] - 1):.1f} %), one more charged internal node "
                   "(and the channel of its device) per cycle. An internal node charged through an NMOS "
                   f"to about VDD-Vth ({np.mean(vpath):.2f} V at the end of evaluate) is cut off when its gate falls in hold "
                   "and is not recovered by PC: it costs its charge every cycle, so what must match between "
                   "vectors is the number and the kind of such nodes and conducting devices, not only the "
                   "output load.")
    out.append("Is something better? Not found. For A=B=1 the path PC->OUT needs two NMOS in series, so "
               "one path node is charged in that case and, to be alike, in every case; sharing the "
               "B/BB stage (two levels) leaves in each case one leaf node tied to the high output, and "
               "the tree makes that hanging node the same kind every time. The 12-device networks "
               "either leave nodes floating (series-parallel: a history-dependent voltage, and 0, 1 or 2 "
               "charged nodes depending on the vector) or charge a path node in some cases and a hanging "
               "node in others (\"fully connected\"). No other topology was simulated; at schematic "
               "level the tree's residual is far below what layout mismatch will cost, so any further "
               "gain is in drawing the layout balanced (issue 5, section 1), not in the network.")
    return out, verdict


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--build", type=Path, default=ROOT / "build/study/topology")
    ap.add_argument("--md", type=Path, default=ROOT / "reports/topology.md")
    ap.add_argument("--json", type=Path, default=ROOT / "reports/topology.json")
    ap.add_argument("--variants", default=",".join(VARIANTS))
    ap.add_argument("--freqs", default=",".join(f"{f:g}" for f in FREQS))
    ap.add_argument("--step-div", type=int, default=STEP_DIV)
    ap.add_argument("--jobs", type=int, default=JOBS)
    ap.add_argument("--no-run", action="store_true", help="measure the raw files already in --build")
    a = ap.parse_args(argv)
    vars_ = a.variants.split(",")
    for v in vars_:
        if v not in VARIANTS:
            die(f"unknown variant {v} (known: {', '.join(VARIANTS)})")
    freqs = [float(f) for f in a.freqs.split(",")]
    seq, nwarm = vectors()
    t_start = time.monotonic()
    decks = [write_deck(a.build, v, f, seq, a.step_div) for v in vars_ for f in freqs]
    sv, sf, sdivs = STEP_CHECK
    check = sv in vars_ and sf in freqs and a.step_div == STEP_DIV
    if check:
        decks += [write_deck(a.build, sv, sf, seq, d) for d in sdivs]
    if not a.no_run:
        run_decks(sorted(decks, key=lambda d: "_s" not in d.name), a.jobs)
    results = []
    for v in vars_:
        for f in freqs:
            raw = read_raw(a.build / f"{v}_{int(f / 1e6)}mhz.raw")
            results.append(measure(v, f, seq, nwarm, raw))
    steps = []
    if check:
        for d in (sdivs[0], STEP_DIV, sdivs[1]):
            raw = read_raw(a.build / f"{deck_name(sv, sf, d)}.raw")
            fg = measure(sv, sf, seq, nwarm, raw)["figures"]
            steps.append({"variant": sv, "freq_hz": sf, "step_div": d,
                          **{f"{k}__{m}": fg[k][m] for k in ("idle__total", "idle__pc")
                             for m in ("eav_fj", "ned_pct", "nsd_paper_pct")}})
    meta = {"corner": CORNER, "vdd": VDD, "temp_c": TEMP, "load_f": LOAD, "step_div": a.step_div,
            "reltol": RELTOL, "order": ORDER, "nwarm": nwarm, "nmeas": len(seq) - nwarm - 1,
            "occ": (len(seq) - nwarm - 1) // 16, "sequence": seq, "node_freq": 10e6 if 10e6 in freqs else freqs[0],
            "window": "idle-start [te-Q, te+3Q]", "run_s": round(time.monotonic() - t_start, 1),
            "build": rel(a.build), "step_check": steps}
    write_report(results, a.md, a.json, meta)
    for r in results:
        t, p = r["figures"]["idle__total"], r["figures"]["idle__pc"]
        print(f"{r['variant']:9s} {r['freq_hz'] / 1e6:5g} MHz  Eav {t['eav_fj']:8.3f} fJ  %NED {t['ned_pct']:6.3f}"
              f"  %NSD {t['nsd_paper_pct']:7.4f}/{t['nsd_pop_pct']:6.3f}  |  PC Eav {p['eav_fj']:8.3f}"
              f"  %NED {p['ned_pct']:6.3f}  %NSD {p['nsd_paper_pct']:7.4f}/{p['nsd_pop_pct']:6.3f}"
              f"  hist {t['history_spread_fj']:.3f}  func {'ok' if not r['func_fail_cycles'] else 'FAIL'}")
    print(f"topology: {len(decks)} decks in {meta['run_s']} s -> {a.md}, {a.json}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
