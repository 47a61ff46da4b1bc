"""Measurements on one corner's raw data: functional samples, swing, energy, delays, constraints, pins.

Stated criteria (fractions of the power-clock peak VPC, chosen after measuring, see docs in the report):
  logic 1 in the hold phase: the rail stays >= HI_FRAC * VPC over the whole hold phase
  logic 0 in the hold phase: the rail stays <= LO_FRAC * VPC over the whole hold phase
Setup / hold: the latest input arrival (earliest input release) for which, in that cycle, the winning rail
still meets the logic-1 level over the hold phase and the losing rail never exceeds LO_FRAC * VPC in
evaluate + hold. The crossing is linearly interpolated between the two sweep points around it.
"""
from __future__ import annotations

import numpy as np

from ..errors import InputError
from . import bench as B

HI_FRAC = 0.9
LO_FRAC = 0.1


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


class Corner:
    def __init__(self, corner: str, vdd: float, raw: dict, insts: list[B.Inst]):
        self.corner, self.v, self.raw = corner, vdd, raw
        self.t = raw["time"]
        self.insts = {i.name: i for i in insts}
        self.byk = {}
        for i in insts:
            self.byk.setdefault(i.kind, []).append(i)

    def vec(self, name):
        try:
            return self.raw[name]
        except KeyError:
            raise KeyError(f"vector {name} missing from raw data") from None

    def rails(self, it):
        return self.vec(f"v(out_{it.name})"), self.vec(f"v(outb_{it.name})")

    # ---- per cycle ---------------------------------------------------------------------------
    def cycle(self, it: B.Inst, k: int) -> dict:
        """Hold-phase sample and swing of cycle k of instance it."""
        t, v = self.t, self.v
        out, outb = self.rails(it)
        te, q = it.te(k), it.q
        b = it.bits[k]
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
        return {"k": k, "bit": b, "t_sample": mid,
                "out": logic(float(np.interp(mid, t, out))), "outb": logic(float(np.interp(mid, t, outb))),
                "win_min": float(wh.min()), "lose_max_hold": float(lh.max()),
                "lose_max_eval_hold": float(le.max()),
                "hi_rail_min": float(hh.min()), "lo_rail_max": float(ll.max())}

    def margin(self, it, k) -> float:
        c = self.cycle(it, k)
        return min(c["win_min"] - HI_FRAC * self.v, LO_FRAC * self.v - c["lose_max_eval_hold"])

    # ---- function and energy -----------------------------------------------------------------
    def energy(self, it: B.Inst) -> dict:
        t, v = self.t, self.v
        n = it.name
        ppc = -self.vec(f"v(pc_{n})") * self.vec(f"i(vpc_{n})") - v * self.vec(f"i(vpwr_{n})")
        pin = -(_pwl_eval(it.rail_pwl(v, 1), t) * self.vec(f"i(va_{n})")
                + _pwl_eval(it.rail_pwl(v, 0), t) * self.vec(f"i(vab_{n})"))
        rows = []
        for k in range(1, len(it.bits)):
            te, q = it.te(k), it.q
            tt, pp = _window(t, ppc, te - q, te + 3 * q)
            ti, pi = _window(t, pin, te - q, te + 3 * q)
            rows.append({"k": k, "transition": f"{it.bits[k - 1]}->{it.bits[k]}",
                         "e_fj": _trapz(pp, tt) / 1e-15, "e_in_fj": _trapz(pi, ti) / 1e-15})
        return {"freq": it.meta["freq"], "cycles": rows, **stats(rows)}

    def functional(self) -> list[dict]:
        """Hold samples of every cycle of the energy benches (all four transitions, both frequencies)."""
        out = []
        for it in self.byk["energy"]:
            for k in range(len(it.bits)):
                out.append({"inst": it.name, **self.cycle(it, k)})
        return out

    # ---- delays ------------------------------------------------------------------------------
    def delays(self) -> dict:
        """Per (ramp, load): delay and 10-90 % transition of the rising rail, last cycle of each bit."""
        t, v = self.t, self.v
        res = {}
        for it in self.byk["delay"]:
            out, outb = self.rails(it)
            d = {}
            for b, rail in ((1, out), (0, outb)):
                k = max(k for k, x in enumerate(it.bits) if x == b)
                te, q = it.te(k), it.q
                t50 = cross_up(t, rail, 0.5 * v, te, te + 2 * q)
                tlo = cross_up(t, rail, B.SLEW_LO * v, te, te + 2 * q)
                thi = cross_up(t, rail, B.SLEW_HI * v, te, te + 2 * q)
                if None in (t50, tlo, thi):
                    raise InputError(f"{self.corner} {it.name}: rail of bit {b} never reaches "
                                     f"{B.SLEW_HI:.0%} of VPC in evaluate+hold")
                d[b] = {"delay": t50 - (te + q / 2), "slew": thi - tlo}
            res[(it.meta["ri"], it.meta["li"])] = d
        return res

    def constraints(self, kind: str) -> dict:
        """setup or hold per ramp index and bit: (value in s, status)."""
        res = {}
        groups = {}
        for it in self.byk[kind]:
            groups.setdefault(it.meta["ri"], []).append(it)
        for ri, its in groups.items():
            its.sort(key=lambda i: i.meta["shift"])
            q = its[0].q
            for b in (1, 0):
                pts = []
                for it in its:
                    ks = [k for k in range(1, len(it.bits)) if it.bits[k] == b]
                    pts.append((it.meta["shift"], min(self.margin(it, k) for k in ks)))
                if pts[0][1] < 0:
                    res[(ri, b)] = (q - pts[0][0], "fails-at-nominal", pts)
                    continue
                crit, status = pts[-1][0], "bound"   # never failed inside the sweep
                for (s0, m0), (s1, m1) in zip(pts, pts[1:]):
                    if m1 < 0:
                        crit, status = s0 + (s1 - s0) * m0 / (m0 - m1), "measured"
                        break
                res[(ri, b)] = (q - crit, status, pts)
        return res

    def pins(self) -> dict:
        it = self.byk["cap"][0]
        t, v, n, q = self.t, self.v, it.name, it.q
        ca, cab, cpc = [], [], []
        for k in range(1, len(it.bits)):
            te = it.te(k)
            src = f"i(va_{n})" if it.bits[k] else f"i(vab_{n})"
            tt, ii = _window(t, -self.vec(src), te - q, te)
            (ca if it.bits[k] else cab).append(_trapz(ii, tt) / v)
            tt, ii = _window(t, -self.vec(f"i(vpc_{n})"), te, te + q)
            cpc.append(_trapz(ii, tt) / v)
        return {"A": float(np.mean(ca)), "AB": float(np.mean(cab)), "PC": float(np.mean(cpc))}


def stats(rows: list[dict]) -> dict:
    """Paper (1)-(3) over the input transitions. Each transition type's energy is the mean of its
    occurrences; sigma as printed in (3), sqrt(sum (Ei-Eav)^2)/n, and the usual population sigma."""
    by = {}
    for r in rows:
        by.setdefault(r["transition"], []).append(r["e_fj"])
    e = np.array([np.mean(by[k]) for k in sorted(by)])
    n = len(e)
    eav = float(e.mean())
    s_printed = float(np.sqrt(np.sum((e - eav) ** 2)) / n)
    s_pop = float(np.sqrt(np.sum((e - eav) ** 2) / n))
    spread = max((max(v) - min(v)) for v in by.values())
    return {"per_transition_fj": {k: float(np.mean(by[k])) for k in sorted(by)},
            "eav_fj": eav, "emax_fj": float(e.max()), "emin_fj": float(e.min()),
            "ned_pct": float(100 * (e.max() - e.min()) / e.max()),
            "nsd_pct": float(100 * s_printed / eav), "nsd_pop_pct": float(100 * s_pop / eav),
            "repeat_spread_fj": float(spread)}
