"""Measurements on one bench group's raw data: functional samples, swing, energy, delays, constraints, pins.

Stated criteria (fractions of the power-clock peak VPC):
  logic 1 in the hold phase: the rail stays >= HI_FRAC * VPC over the whole hold phase
  logic 0 in the hold phase: the rail stays <= LO_FRAC * VPC over the whole hold phase
Setup / hold: the latest input arrival (earliest input release) for which, in every cycle where the
shifted input carries that bit (whatever the other inputs), the winning output rail still meets the
logic-1 level over the hold phase and the losing rail never exceeds LO_FRAC * VPC in evaluate + hold.
A coarse sweep locates the crossing (first failing shift), a refining sweep adds points inside the
bracket; the crossing is linearly interpolated between the two points of both sweeps around it.
Status: "measured" (a crossing inside the sweep), "bound" (never failed inside the sweep: the value is
the sweep's end, an upper bound of the constraint, not a measurement) or "fails-at-nominal" (fails even
unshifted: the value is Q).
Delays of a multi-input cell: per table point, the worst (largest) delay and transition over the input
vectors in which that rail carries the bit.

Energy per cycle k (cycle 0 warms up, the last cycle is a tail), two windows of one period each:
  idle-start window [te - Q, te + 3Q]: from the idle phase in which the inputs of cycle k arrive
                                       (input ramp to next input ramp);
  evaluate-start    [te, te + 4Q]:     from the evaluate phase of cycle k.
  total = energy drawn from every power-clock of the bench (PC; for a chain also the drivers' PC0) and
  from the VPWR/VPB bias source; pc = the power-clocks alone. The ideal input sources are not counted.
VPWR biases the n-well: it exchanges reversible charge with the junctions within a cycle, so the
total depends on where the window starts; PC alone hardly does.
A chain bench is measured in the idle-start window of its DUT only: that window is the evaluate-start
window of its drivers (both stages work on the data of cycle k); the DUT's evaluate-start window would
hold the drivers' evaluation of the NEXT data.
"""
from __future__ import annotations

import numpy as np

from ..errors import InputError
from . import bench as B

HI_FRAC = 0.9
LO_FRAC = 0.1
# energy variants: name -> (window, sources)
VARIANTS = {"total": ("idle", True), "eval": ("evaluate", True), "pc": ("idle", False),
            "pc_eval": ("evaluate", False)}


def bench_variants(kind: str) -> dict[str, tuple[str, bool]]:
    """The energy variants measured on a bench of this kind (seq | chain): every one of VARIANTS on the
    sequence bench, the idle-start ones on a chain bench (module docstring)."""
    return {k: v for k, v in VARIANTS.items() if kind != "chain" or v[0] == "idle"}


def _trapz(y, x):
    return float(np.sum((y[1:] + y[:-1]) * np.diff(x)) / 2)


def _window(t, y, t0, t1):
    """Samples of y on [t0, t1], with the end points interpolated in."""
    m = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[m], [t1]))
    yy = np.concatenate(([np.interp(t0, t, y)], y[m], [np.interp(t1, t, y)]))
    return tt, yy


def cross_up(t, y, level, t0, t1) -> float | None:
    tt, yy = _window(t, y, t0, t1)
    idx = np.nonzero((yy[:-1] < level) & (yy[1:] >= level))[0]
    if len(idx) == 0:
        return None
    i = idx[0]
    return float(tt[i] + (level - yy[i]) * (tt[i + 1] - tt[i]) / (yy[i + 1] - yy[i]))


def _pwl_eval(pts, t):
    xs, ys = zip(*pts)
    return np.interp(t, xs, ys)


class Part:
    """The raw data of one bench group (one transient) and its instances."""

    def __init__(self, corner: str, vdd: float, raw: dict, insts: list[B.Inst]):
        self.corner, self.v, self.raw = corner, vdd, raw
        self.t = raw["time"]
        self.insts = {i.name: i for i in insts}
        self.byk: dict[str, list[B.Inst]] = {}
        for i in insts:
            self.byk.setdefault(i.kind, []).append(i)

    def vec(self, name):
        try:
            return self.raw[name]
        except KeyError:
            raise InputError(f"vector {name} missing from raw data") from None

    def rails(self, it):
        return self.vec(f"v(out_{it.name})"), self.vec(f"v(outb_{it.name})")

    def of(self, kind: str, cell: str) -> list[B.Inst]:
        return [i for i in self.byk.get(kind, []) if i.cell == cell]

    # ---- per cycle ---------------------------------------------------------------------------
    def cycle(self, it: B.Inst, k: int) -> dict:
        """Hold-phase sample and swing of cycle k of instance it."""
        t, v = self.t, self.v
        out, outb = self.rails(it)
        te, q = it.te(k), it.q
        b = it.out_bit(k)
        win, lose = (out, outb) if b else (outb, out)
        _, wh = _window(t, win, te + q, te + 2 * q)
        _, lh = _window(t, lose, te + q, te + 2 * q)
        _, le = _window(t, lose, te, te + 2 * q)
        mid = te + 1.5 * q
        # swing: whichever rail is high at mid-hold, whatever the bit (the function check is separate)
        hi, lo = (out, outb) if np.interp(mid, t, out) >= np.interp(mid, t, outb) else (outb, out)
        _, hh = _window(t, hi, te + q, te + 2 * q)
        _, ll = _window(t, lo, te + q, te + 2 * q)

        def logic(x):
            return "1" if x >= HI_FRAC * v else "0" if x <= LO_FRAC * v else "x"
        return {"k": k, "in": B.label(it.seq[k]), "bit": b, "t_sample": mid,
                "out": logic(float(np.interp(mid, t, out))), "outb": logic(float(np.interp(mid, t, outb))),
                "win_min": float(wh.min()), "lose_max_hold": float(lh.max()),
                "lose_max_eval_hold": float(le.max()),
                "hi_rail_min": float(hh.min()), "lo_rail_max": float(ll.max())}

    def margin(self, it, k) -> float:
        c = self.cycle(it, k)
        return min(c["win_min"] - HI_FRAC * self.v, LO_FRAC * self.v - c["lose_max_eval_hold"])

    # ---- function and energy -----------------------------------------------------------------
    def power(self, it: B.Inst) -> tuple[np.ndarray, np.ndarray]:
        """(power-clock power, bias power) drawn by instance it, W."""
        n = it.name
        ppc = -self.vec(f"v(pc_{n})") * self.vec(f"i(vpc_{n})")
        if it.kind == "chain":
            ppc = ppc - self.vec(f"v(pc0_{n})") * self.vec(f"i(vpc0_{n})")
        psup = -self.v * self.vec(f"i(vpwr_{n})")
        return ppc, psup

    def energy(self, it: B.Inst) -> dict:
        t = self.t
        ppc, psup = self.power(it)
        ptot = ppc + psup
        rows = []
        variants = bench_variants(it.kind)
        for k in range(1, len(it.seq) - 1):   # cycle 0 warms up, the last one is the tail
            te, q = it.te(k), it.q
            row = {"k": k, "transition": f"{B.label(it.seq[k - 1])}->{B.label(it.seq[k])}"}
            for name, (win, total) in variants.items():
                t0 = te - q if win == "idle" else te
                tt, pp = _window(t, ptot if total else ppc, t0, t0 + 4 * q)
                row[name] = _trapz(pp, tt) / 1e-15
            rows.append(row)
        return {"freq": it.meta["freq"], "cycles": rows,
                **{name: stats(rows, name) for name in variants}}

    def functional(self) -> list[dict]:
        """Hold samples of every cycle of the sequence and chain benches."""
        out = []
        for kind in ("seq", "chain"):
            for it in self.byk.get(kind, []):
                for k in range(len(it.seq)):
                    out.append({"inst": it.name, "cell": it.cell, **self.cycle(it, k)})
        return out

    # ---- delays ------------------------------------------------------------------------------
    def delays(self, cell: str) -> dict:
        """Per (ramp, load): delay and 10-90 % transition of each rail, worst over the cycles in which
        it carries the bit (k >= 1). A cycle whose rail has no 10-90 % rise in evaluate+hold is listed
        under "fail" (the cell misses that table point)."""
        t, v = self.t, self.v
        res = {}
        for it in self.of("delay", cell):
            out, outb = self.rails(it)
            d = {}
            for b, rail in ((1, out), (0, outb)):
                ks = [k for k in range(1, len(it.seq)) if it.out_bit(k) == b]
                if not ks:
                    raise InputError(f"{it.name}: no cycle with output {b}")
                worst = {"delay": -np.inf, "slew": -np.inf, "in_delay": "", "in_slew": "", "fail": []}
                for k in ks:
                    te, q = it.te(k), it.q
                    t50 = cross_up(t, rail, 0.5 * v, te, te + 2 * q)
                    tlo = cross_up(t, rail, B.SLEW_LO * v, te, te + 2 * q)
                    thi = cross_up(t, rail, B.SLEW_HI * v, te, te + 2 * q)
                    if None in (t50, tlo, thi):
                        worst["fail"].append(f"{self.corner} {it.name}: the {'OUT' if b else 'OUTB'} rail does not "
                                             f"rise from below {B.SLEW_LO:.0%} to {B.SLEW_HI:.0%} of VPC in "
                                             f"evaluate+hold (inputs {B.label(it.seq[k])})")
                        continue
                    if t50 - (te + q / 2) > worst["delay"]:
                        worst["delay"], worst["in_delay"] = t50 - (te + q / 2), B.label(it.seq[k])
                    if thi - tlo > worst["slew"]:
                        worst["slew"], worst["in_slew"] = thi - tlo, B.label(it.seq[k])
                d[b] = worst
            res[(it.meta["ri"], it.meta["li"])] = d
        return res

    def sweep_margins(self, kind: str, cell: str) -> dict:
        """setup or hold sweep margins per (input index, ramp index, load index, input bit): {shift s:
        margin V}. A sweep instance of (input, ramp, load) steps through its shifts, a block of cycles
        each; the margin of a shift is the worst over its cycles in which the input carries the bit."""
        res: dict[tuple, dict[float, float]] = {}
        for it in self.of(kind, cell):
            p, ri, li = it.meta["input"], it.meta["ri"], it.meta["li"]
            for b in (1, 0):
                by = res.setdefault((p, ri, li, b), {})
                for k in range(1, len(it.seq)):
                    if it.seq[k][p] == b:
                        m = self.margin(it, k)
                        by[it.shifts[k]] = min(by.get(it.shifts[k], np.inf), m)
        return res

    def constraints(self, kind: str, cell: str) -> dict:
        """setup or hold per (input index, ramp index, load index, input bit): (value in s, status,
        sweep points)."""
        q = {(it.meta["input"], it.meta["ri"], it.meta["li"]): it.q for it in self.of(kind, cell)}
        return {key: crossing(q[key[:3]], by) for key, by in self.sweep_margins(kind, cell).items()}

    def pins(self, cell: str) -> dict:
        """Input pin capacitance: charge from each rail's source over its rising ramps / VPC (mean over
        the cycles k >= 1 in which it rises); PC: charge over the evaluate ramp / VPC (mean)."""
        it = self.of("cap", cell)[0]
        t, v, n, q = self.t, self.v, it.name, it.q
        c = it.c
        caps: dict[str, list[float]] = {p: [] for pair in c.pairs for p in pair}
        cpc = []
        for k in range(1, len(it.seq)):
            te = it.te(k)
            for i, (x, xb) in enumerate(c.pairs):
                pin = x if it.seq[k][i] else xb
                tt, ii = _window(t, -self.vec(f"i(v{pin.lower()}_{n})"), te - q, te)
                caps[pin].append(_trapz(ii, tt) / v)
            tt, ii = _window(t, -self.vec(f"i(vpc_{n})"), te, te + q)
            cpc.append(_trapz(ii, tt) / v)
        out = {p: float(np.mean(vals)) for p, vals in caps.items()}
        out["PC"] = float(np.mean(cpc))
        return out


def crossing(q: float, by: dict[float, float]) -> tuple[float, str, list]:
    """(constraint value in s, status, sorted sweep points) from the margins {shift: V} of one sweep
    (coarse and refining points merged): the first failing shift, interpolated linearly with the point
    before it; value = Q - shift. See the module docstring for the status."""
    pts = sorted(by.items())
    if pts[0][1] < 0:
        return q - pts[0][0], "fails-at-nominal", pts
    for (s0, m0), (s1, m1) in zip(pts, pts[1:]):
        if m1 < 0:
            return q - (s0 + (s1 - s0) * m0 / (m0 - m1)), "measured", pts
    return q - pts[-1][0], "bound", pts


def bracket(pts: list) -> tuple[float, float] | None:
    """(last passing, first failing) shift of a sweep whose crossing lies inside it, else None."""
    if pts[0][1] < 0:
        return None
    for (s0, _), (s1, m1) in zip(pts, pts[1:]):
        if m1 < 0:
            return s0, s1
    return None


def stats(rows: list[dict], key: str = "total") -> dict:
    """Paper (1)-(3) over the input transitions. Each transition type's energy is the mean of its
    occurrences; sigma as printed in (3), sqrt(sum (Ei-Eav)^2)/n, and the usual population sigma
    sqrt(sum (Ei-Eav)^2 / n). repeat_spread: the largest spread between occurrences of one
    transition (the numerical noise floor)."""
    by: dict[str, list[float]] = {}
    for r in rows:
        by.setdefault(r["transition"], []).append(r[key])
    e = np.array([np.mean(by[k]) for k in sorted(by)])
    n = len(e)
    eav = float(e.mean())
    s_printed = float(np.sqrt(np.sum((e - eav) ** 2)) / n)
    s_pop = float(np.sqrt(np.sum((e - eav) ** 2) / n))
    spread = max((max(v) - min(v)) for v in by.values())
    return {"per_transition_fj": {k: float(np.mean(by[k])) for k in sorted(by)},
            "n_transitions": n, "repeats": min(len(v) for v in by.values()),
            "eav_fj": eav, "emax_fj": float(e.max()), "emin_fj": float(e.min()),
            "ned_pct": float(100 * (e.max() - e.min()) / e.max()),
            "nsd_pct": float(100 * s_printed / eav), "nsd_pop_pct": float(100 * s_pop / eav),
            "repeat_spread_fj": float(spread)}
