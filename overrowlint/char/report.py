"""The characterisation report: metric names, reports/char.md + reports/char.json (committed, short),
the detail JSON and energy PNG (build/), and the comparison of a regenerated report with the committed one.

Metric names: char__<corner>__<cell>__<figure>, <cell> without the orl12t__ prefix and the _<drive>
suffix (salbuf, saland2, salxor2). Energy figures: char__tt__<cell>__<f>MHz__<bench+window><figure>,
bench+window one of
    ""          ideal-source bench, total energy (every PC and VPWR/VPB), idle-start window
    eval_       ideal-source bench, total energy, evaluate-start window
    pc_         ideal-source bench, power-clock energy only, idle-start window
    pc_eval_    ideal-source bench, power-clock energy only, evaluate-start window
    chain_      the chain bench (inputs driven by salbuf stages on the phase before), total energy of
                both stages, the DUT's idle-start window (= the drivers' evaluate-start window)
    chain_pc_   the same, power-clock energy only
and figure one of eav_fj, ned_pct, nsd_pct (sigma as printed in the paper's (3)), nsd_pop_pct
(population sigma), noise_fj (largest spread between repeats of one transition).

Comparison tolerances (`compare`):
  times (_ps, _ns)                       1 % relative or 0.5 ps, whichever is larger (as the Liberty)
  swing margins (_v)                     1 % relative or 1 mV
  other Liberty-like figures             1 % relative (_ff, _frac, _um2)
  energies (_fj)                         1 % relative or the bench's noise floor (its noise_fj)
  %NED, %NSD                             1 % relative or 2 x noise floor / Eav (in % points)
  noise_fj                               not compared (an estimate of the numerical floor itself)
  check statuses                         equal
"""
from __future__ import annotations

import json
from pathlib import Path

from .. import cells as CL
from ..errors import InputError
from . import bench as B
from . import measure as M
from . import png

REL = 0.01
TIME_ABS_PS = 0.5
MARGIN_ABS_V = 0.001

VARIANT_TEXT = {"total": "ideal-source bench, total energy (PC + VPWR/VPB), idle-start window",
                "eval": "ideal-source bench, total energy (PC + VPWR/VPB), evaluate-start window",
                "pc": "ideal-source bench, power-clock energy only, idle-start window",
                "pc_eval": "ideal-source bench, power-clock energy only, evaluate-start window"}
CHAIN_TEXT = {"total": f"chain bench (inputs driven by {B.short(B.DRIVER)} stages), total energy of both stages "
                       "(PC + VPWR/VPB), the DUT's idle-start window",
              "pc": f"chain bench (inputs driven by {B.short(B.DRIVER)} stages), power-clock energy of both stages "
                    "only, the DUT's idle-start window"}
PREFIX = {"total": "", "eval": "eval_", "pc": "pc_", "pc_eval": "pc_eval_"}
FIGS = ("eav_fj", "ned_pct", "nsd_pct", "nsd_pop_pct")

# Table I of the paper (proposed logic, 180 nm, tt, 10 fF, PRE-layout): compared, never a pass mark.
PAPER = {
    "buf": {"name": "NOT/BUF", "1MHz": (1.792, 0.445, 0.257), "10MHz": (2.479, 0.523, 0.281),
            "100MHz": (5.685, 0.351, 0.176)},
    "and": {"name": "AND/NAND", "1MHz": (5.837, 0.562, 0.167), "10MHz": (6.438, 0.186, 0.047),
            "100MHz": (10.674, 0.187, 0.076)},
    "xor": {"name": "XOR/XNOR", "1MHz": (5.840, 0.545, 0.183), "10MHz": (6.440, 0.047, 0.019),
            "100MHz": (10.676, 0.187, 0.068)},
}


def metric(corner: str, cell: str, ftag: str, variant: str, fig: str, bench: str = "seq") -> str:
    pre = ("chain_" if bench == "chain" else "") + PREFIX[variant]
    return f"char__{corner}__{B.short(cell)}__{ftag}__{pre}{fig}"


def metrics(out: dict) -> dict[str, float]:
    """Flat figures of a run (see the module docstring)."""
    m: dict[str, float] = {}
    for corner, res in out["corners"].items():
        for cell, r in res["cells"].items():
            s = B.short(cell)
            for bench, key in (("seq", "energy"), ("chain", "chain")):
                if corner != B.E_CORNER or out.get("function_only"):
                    continue   # sequence benches run with the coarse step: no energy figures
                for ftag, e in r.get(key, {}).items():
                    for var in [v for v in M.VARIANTS if v in e]:
                        for fig in FIGS:
                            m[metric(corner, cell, ftag, var, fig, bench)] = e[var][fig]
                        m[metric(corner, cell, ftag, var, "noise_fj", bench)] = e[var]["repeat_spread_fj"]
            if "swing" in r:
                m[f"char__{corner}__{s}__swing_hi_frac"] = r["swing"]["hi_min_frac"]
                m[f"char__{corner}__{s}__swing_lo_frac"] = r["swing"]["lo_max_frac"]
            if "delay" in r:
                d = r["delay"]
                i = B.RAMPS_NS.index(B.NOM_RAMP_NS)
                j = B.LOADS_FF.index(B.NOM_LOAD_FF)
                m[f"char__{corner}__{s}__out_rise_delay_ps"] = d["out_delay_ns"][i][j] * 1000
                m[f"char__{corner}__{s}__outb_rise_delay_ps"] = d["outb_delay_ns"][i][j] * 1000
                m[f"char__{corner}__{s}__out_transition_ps"] = d["out_transition_ns"][i][j] * 1000
                m[f"char__{corner}__{s}__outb_transition_ps"] = d["outb_transition_ns"][i][j] * 1000
                m[f"char__{corner}__{s}__setup_ps"] = max(v[i][j] for x in r["setup"].values() for v in x.values()) * 1000
                m[f"char__{corner}__{s}__hold_ps"] = max(v[i][j] for x in r["hold"].values() for v in x.values()) * 1000
                # the setup constraint at the smallest load of the index (the table's other end)
                m[f"char__{corner}__{s}__setup_minload_ps"] = max(v[i][0] for x in r["setup"].values()
                                                                  for v in x.values()) * 1000
                for pin, val in r["pins"].items():
                    m[f"char__{corner}__{s}__cap_{pin[:-3].lower()}_ff"] = val * 1000
                if "nominal_margin_v" in r:
                    m[f"char__{corner}__{s}__nominal_margin_v"] = r["nominal_margin_v"]
                if r.get("area_um2") is not None:
                    m[f"char__{corner}__{s}__area_um2"] = r["area_um2"]
        if "sta" in res:
            m[f"char__{corner}__sta_wns_setup_ns"] = res["sta"]["wns_setup_ns"]
            m[f"char__{corner}__sta_wns_hold_ns"] = res["sta"]["wns_hold_ns"]
    m.update(cmos_metrics(out))
    return m


# ---- CMOS cells (overrowlint/char/cmos.py) ---------------------------------------------------------
def cmos_metrics(out: dict) -> dict[str, float]:
    """Figures of the CMOS cells: at the compare point (cmos.NOM) A->Y delays and transitions (ps),
    internal energies (fJ), pin A capacitance (fF), leakage per state and the cell's (nW), swing, and
    the ratios to the hd counterpart on the same bench (delay, energy per cycle, input cap, area)."""
    from . import cmos
    m: dict[str, float] = {}
    i, j = cmos.NOM
    for corner, cells_ in out.get("cmos", {}).items():
        for cell, r in cells_.items():
            pre = f"char__{corner}__{B.short(cell)}__"
            t = r["tables"]
            for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                m[pre + k + "_ps"] = t[k][i][j] * 1000
            for k in ("rise_power", "fall_power"):
                m[pre + k + "_fj"] = t[k][i][j] * 1000
            for k in ("capacitance", "rise_capacitance", "fall_capacitance"):
                m[pre + "a_" + k + "_ff"] = r["pin_A"][k] * 1000
            m[pre + "leakage_a0_nw"] = r["leakage_nw"]["!A"]
            m[pre + "leakage_a1_nw"] = r["leakage_nw"]["A"]
            m[pre + "cell_leakage_nw"] = r["cell_leakage_nw"]
            if "swing" in r:
                m[pre + "swing_hi_frac"] = r["swing"]["hi_min_frac"]
                m[pre + "swing_lo_frac"] = r["swing"]["lo_max_frac"]
            c = r.get("comparison")
            if c:
                for k in ("delay", "cell_rise", "cell_fall", "energy", "input_cap", "area"):
                    if c[f"ratio_{k}"] is not None:
                        m[pre + f"{k}_vs_hd_ratio"] = c[f"ratio_{k}"]
                m[pre + "area_um2"] = c["area_um2"]
    return m


def cmos_markdown(out: dict) -> list[str]:
    """The CMOS section of char.md: NLDM figures per corner, and the comparison with hd."""
    from . import cmos
    cm = out.get("cmos") or {}
    if not cm:
        return []
    i, j = cmos.NOM
    tr, ld = cmos.TRANS_NS[i], cmos.LOADS_PF[j]
    L = ["## Static CMOS cells (overrowlint/char/cmos.py)", "",
         f"NLDM tables {len(cmos.TRANS_NS)} x {len(cmos.LOADS_PF)}: input transition (10-90 %) "
         f"{', '.join(f'{x * 1000:.1f}' for x in cmos.TRANS_NS)} ps x load "
         f"{', '.join(f'{x * 1000:.2f}' for x in cmos.LOADS_PF)} fF (points of the kit's hd tt index). "
         "Delays A 50 % -> Y 50 %; internal energy: rise = E(VPWR) - C_L VDD^2 - leakage, fall = E(VPWR) - "
         "leakage, over each half of the cycle; input capacitance from the input source's charge; "
         "cell leakage = the max over the input states; max_capacitance = the largest table load (every "
         "output transition there <= max_transition = the largest index transition). "
         f"Figures below at {tr * 1000:.1f} ps, {ld * 1000:.2f} fF.", "",
         "| corner | cell | cell_rise ps | cell_fall ps | rise tr ps | fall tr ps | rise_power fJ | fall_power fJ "
         "| A cap fF (rise/fall) | leakage nW A=0 / A=1 (cell) | worst tr at max load ps | swing hi/lo VDD |",
         "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for corner, cells_ in cm.items():
        for cell, r in cells_.items():
            t = r["tables"]
            sw = r.get("swing", {})
            L.append(f"| {corner} | {B.short(cell)} | {t['cell_rise'][i][j] * 1000:.1f} "
                     f"| {t['cell_fall'][i][j] * 1000:.1f} "
                     f"| {t['rise_transition'][i][j] * 1000:.1f} | {t['fall_transition'][i][j] * 1000:.1f} "
                     f"| {t['rise_power'][i][j] * 1000:.3f} | {t['fall_power'][i][j] * 1000:.3f} "
                     f"| {r['pin_A']['rise_capacitance'] * 1000:.3f} / {r['pin_A']['fall_capacitance'] * 1000:.3f} "
                     f"| {r['leakage_nw']['!A']:.4f} / {r['leakage_nw']['A']:.4f} ({r['cell_leakage_nw']:.4f}) "
                     f"| {r['worst_transition_at_max_load_ns'] * 1000:.1f} "
                     f"| {_f(sw.get('hi_min_frac'), 4)} / {_f(sw.get('lo_max_frac'), 4)} |")
    L += ["", "### Against sky130_fd_sc_hd", "",
          "Both cells simulated by the same bench (same input ramp, load, measurement code) from their own Magic "
          "extractions (overrowlint/signoff/extract.py; the hd cell from the kit's GDS) with the models installed "
          "here; beside them, the kit's Liberty figures at the same point (its tables were characterised with "
          "other models and use 20-80 % slew thresholds: read at our ramp's 20-80 % time, 0.75 x its 10-90 %). "
          "Energy per cycle = VPWR energy of one rising and one falling output, load included. "
          "The kit's rise/fall_power split the load energy differently: compare their sum "
          f"(internal energy per cycle). Goal: delay <= {cmos.DELAY_GOAL} x hd on the same bench "
          "(delay = max(cell_rise, cell_fall)).", "",
          "| corner | figure | ours (bench) | hd (bench) | ours/hd | hd kit Liberty |", "|---|---|---|---|---|---|"]
    for corner, cells_ in cm.items():
        for cell, r in cells_.items():
            c = r["comparison"]
            o, h, k = c["ours"], c["hd_bench"], c["kit"]
            rows = [("cell_rise ps", o["cell_rise"] * 1e3, h["cell_rise"] * 1e3, k["cell_rise"] * 1e3),
                    ("cell_fall ps", o["cell_fall"] * 1e3, h["cell_fall"] * 1e3, k["cell_fall"] * 1e3),
                    ("rise_transition ps (kit: its %d-%d %%)" % tuple(k["slew_thresholds_pct"]),
                     o["rise_transition"] * 1e3,
                     h["rise_transition"] * 1e3, k["rise_transition"] * 1e3),
                    ("fall_transition ps (kit: its %d-%d %%)" % tuple(k["slew_thresholds_pct"]),
                     o["fall_transition"] * 1e3,
                     h["fall_transition"] * 1e3, k["fall_transition"] * 1e3),
                    ("energy per cycle fJ", o["energy_cycle_pj"] * 1e3, h["energy_cycle_pj"] * 1e3, None),
                    ("internal energy per cycle fJ", (o["rise_power"] + o["fall_power"]) * 1e3,
                     (h["rise_power"] + h["fall_power"]) * 1e3, (k["rise_power"] + k["fall_power"]) * 1e3),
                    ("A capacitance fF", o["capacitance"] * 1e3, h["capacitance"] * 1e3, k["capacitance"] * 1e3),
                    ("area um2", c["area_um2"], k["area"], k["area"])]
            for n, (what, a, b, kit) in enumerate(rows):
                L.append(f"| {corner if n == 0 else ''} | {what} | {a:.3f} | {b:.3f} | {a / b:.3f} | "
                         f"{'-' if kit is None else f'{kit:.3f}'} |")
            L.append(f"| | **delay ratio** (max rise/fall) | | | **{c['ratio_delay']:.3f}** | kit: {k['liberty']} |")
    L.append("")
    return L


def bench_constants() -> dict:
    return {"load_ff_per_rail": B.E_LOAD / B.FF, "energy_corner": B.E_CORNER,
            "energy_freqs_mhz": [f / 1e6 for f in B.E_FREQS], "chain_freqs_mhz": [f / 1e6 for f in B.CHAIN_FREQS],
            "function_freqs_mhz_other_corners": [f / 1e6 for f in B.F_FREQS],
            "energy_max_step": f"Q/{B.E_STEPS_PER_Q}", "function_max_step": f"Q/{B.F_STEPS_PER_Q}",
            "repeat_skew": f"{B.E_SKEW} x max step per repeat",
            "de_bruijn_periods": {B.ftag(f): B.E_REPEATS.get(f, 2) for f in B.E_FREQS},
            "extra_repeated_transitions": {B.ftag(f): n for f, n in B.E_REPEAT_PART.items()},
            "liberty_quarter_periods_ns": list(B.RAMPS_NS), "liberty_loads_ff": list(B.LOADS_FF),
            "liberty_max_step_ns": B.TMAX_NS, "liberty_delay_max_step_ns": B.DELAY_TMAX_NS, "swing_hi_frac": M.HI_FRAC, "swing_lo_frac": M.LO_FRAC}


def corner_table(out: dict) -> dict:
    """The corners of the run as template.CORNERS states them, with the RC extraction of the DUTs and
    the benches run there."""
    t = {}
    for corner, res in out["corners"].items():
        fine = corner == B.E_CORNER and not out.get("function_only")
        benches = ["function", "swing"] + ([] if out.get("function_only") else ["liberty", "sta"]) + \
            (["energy", "chain"] if fine else [])
        t[corner] = {"lib": res["lib"], "vdd": res["vdd"], "temp": res["temp"],
                     "rc": res.get("rc", "-"), "benches": benches}
    return t


def short_json(out: dict) -> dict:
    per = {}
    for corner, res in out["corners"].items():
        if corner != B.E_CORNER or out.get("function_only"):
            continue
        for cell, r in res["cells"].items():
            for bench, key in (("seq", "energy"), ("chain", "chain")):
                for ftag, e in r.get(key, {}).items():
                    for var in ("total", "pc"):
                        per[metric(corner, cell, ftag, var, "per_transition_fj", bench)] = {
                            k: round(v, 6) for k, v in e[var]["per_transition_fj"].items()}
    return {"title": "orl12t characterisation (overrowlint char)", "mode": out["mode"], "cells": out["cells"],
            "duts": {c: Path(p).name for c, p in out["duts"].items()}, "corners": corner_table(out),
            "bench": bench_constants(),
            "metrics": {k: round(v, 6) for k, v in metrics(out).items()},
            "per_transition_fj": per,
            "paper_table1_proposed_prelayout": {k: {f: dict(zip(("eav_fj", "ned_pct", "nsd_pct"), v))
                                                    for f, v in p.items() if f != "name"} | {"gate": p["name"]}
                                                for k, p in PAPER.items()},
            "checks": [{"name": c["name"], "status": c["status"], "what": c["what"]} for c in out["checks"]]}


def _f(x, nd=4):
    return "-" if x is None else f"{x:.{nd}f}"


def markdown(out: dict) -> str:
    m = metrics(out)
    L = ["# orl12t characterisation", "",
         f"Generated by `overrowlint char` (do not edit; `make char` regenerates it). DUTs ({out['mode']}): "
         + ", ".join(f"`{Path(p).name}`" for p in out["duts"].values()) + ".", "",
         "## Bench", "",
         "- Four-phase trapezoidal power-clock (evaluate, hold, recover, idle: T/4 each); dual-rail inputs from "
         "the phase before (the carrying rail ramps up in our idle, is held in evaluate, ramps down in hold).",
         f"- Load {B.E_LOAD / B.FF:g} fF on OUT and on OUTB. Energy at {B.E_CORNER} "
         f"({', '.join(B.ftag(f) for f in B.E_FREQS)}); cycles: a warm-up, then a de Bruijn sequence of the "
         "input vectors, so that every (previous, next) pair occurs: 16 transitions for a 2-input cell, 4 for "
         "NOT/BUF; per-transition energy = mean over its occurrences.",
         "- Cycle windows (one period each): *idle-start* [te-Q, te+3Q] begins in the idle phase in which the "
         "inputs arrive; *evaluate-start* [te, te+4Q] begins at evaluate. VPWR (the n-well bias) exchanges "
         "reversible charge with the junctions inside a cycle, so the total depends on the window; the "
         "power-clock energy alone hardly does.",
         "- *total* = energy drawn from every power-clock of the bench and from VPWR/VPB; *PC-only* = the "
         "power-clocks alone. The ideal input sources are not counted. *Chain* bench: the cell's inputs are "
         "driven by real salbuf stages on the phase before (fed by the ideal sources); its energy sums both "
         "power-clocks (both stages) and VPWR.",
         "- %NED = (Emax-Emin)/Emax; %NSD = sigma/Eav with sigma as printed in the paper's (3), "
         "sqrt(sum(Ei-Eav)^2)/n, and, beside it, the population sigma sqrt(sum(Ei-Eav)^2/n) (= printed x sqrt(n)).",
         f"- Largest step Q/{B.E_STEPS_PER_Q} (energy benches). Each repeat of the sequence starts "
         f"{B.E_SKEW} of a step later, so that the step grid moves against the edges; *noise* = the largest "
         "spread between repeats of one transition (numerical floor). At 1 MHz the sequence runs "
         f"{B.E_REPEATS.get(1e6, 2)} time(s) plus its first {B.E_REPEAT_PART.get(1e6, 0)} transitions.",
         "- Paper: Table I of the reference, proposed logic, 180 nm, PRE-layout: shown beside ours, never a "
         "pass mark.", "",
         "## Corners (overrowlint/template.py CORNERS)", "",
         "| corner | kit lib | VPC = VPWR V | temp C | RC extraction | benches |", "|---|---|---|---|---|---|"]
    for corner, c in corner_table(out).items():
        L.append(f"| {corner} | {c['lib']} | {c['vdd']:.2f} | {c['temp']:g} | {c['rc']} | {', '.join(c['benches'])} |")
    L += [""]
    res = None if out.get("function_only") else out["corners"].get(B.E_CORNER)
    if res:
        L += [f"## Energy ({B.E_CORNER}, {B.E_LOAD / B.FF:g} fF per rail)", ""]
        for cell, r in res["cells"].items():
            c = CL.get(cell)
            pap = PAPER.get(c.function, {})
            L += [f"### {B.short(cell)} ({pap.get('name', c.function)})", "",
                  "| f | bench, energy, window | Eav fJ | %NED | %NSD (3) | %NSD pop | noise fJ "
                  "| paper Eav | paper %NED | paper %NSD |", "|---|---|---|---|---|---|---|---|---|---|"]
            for ftag in r.get("energy", {}):
                p = pap.get(ftag, (None, None, None))
                first = True
                for bench, key in (("seq", "energy"), ("chain", "chain")):
                    e = r.get(key, {}).get(ftag)
                    if e is None:
                        continue
                    for var in [v for v in M.VARIANTS if v in e]:
                        x = e[var]
                        what = ("ideal" if bench == "seq" else "chain") + ", " + \
                            ("PC-only" if var.startswith("pc") else "total") + ", " + \
                            ("evaluate-start" if var.endswith("eval") else "idle-start")
                        pp = p if first else ("", "", "")
                        L.append(f"| {ftag if first else ''} | {what} | {_f(x['eav_fj'])} | {_f(x['ned_pct'], 3)} "
                                 f"| {_f(x['nsd_pct'], 4)} | {_f(x['nsd_pop_pct'], 4)} | {x['repeat_spread_fj']:.1e} "
                                 f"| {pp[0] if pp[0] is not None else '-'} | {pp[1] if pp[1] is not None else '-'} "
                                 f"| {pp[2] if pp[2] is not None else '-'} |")
                        first = False
            L.append("")
            e10 = r.get("energy", {}).get("10MHz")
            if e10:
                ch = r.get("chain", {}).get("10MHz")
                L += ["Per transition at 10 MHz (fJ, ideal-source bench" + (", chain bench" if ch else "") + "):", "",
                      "| transition | total idle-start | total evaluate-start | PC-only idle-start |"
                      + (" chain total |" if ch else ""),
                      "|---|---|---|---|" + ("---|" if ch else "")]
                for t in e10["total"]["per_transition_fj"]:
                    L.append(f"| {t} | {e10['total']['per_transition_fj'][t]:.5f} | {e10['eval']['per_transition_fj'][t]:.5f} "
                             f"| {e10['pc']['per_transition_fj'][t]:.5f} |"
                             + (f" {ch['total']['per_transition_fj'][t]:.5f} |" if ch else ""))
                L.append("")
    L += ["## Function, swing and Liberty (nominal point: Q = "
          f"{B.NOM_RAMP_NS} ns, {B.NOM_LOAD_FF:g} fF)", "",
          "| corner | cell | hold high min (VPC) | hold low max (VPC) | OUT delay ps | OUTB delay ps "
          f"| OUT trans ps | setup ps | setup ps at {B.LOADS_FF[0]:g} fF | hold ps | A cap fF | PC cap fF | area um2 |",
          "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for corner, res in out["corners"].items():
        for cell in res["cells"]:
            s = B.short(cell)

            def g(k, nd=1):
                v = m.get(f"char__{corner}__{s}__{k}")
                return "-" if v is None else f"{v:.{nd}f}"
            L.append(f"| {corner} | {s} | {g('swing_hi_frac', 3)} | {g('swing_lo_frac', 4)} | {g('out_rise_delay_ps')} "
                     f"| {g('outb_rise_delay_ps')} | {g('out_transition_ps')} | {g('setup_ps')} | {g('setup_minload_ps')} "
                     f"| {g('hold_ps')} "
                     f"| {g('cap_a_ff', 3)} | {g('cap_pc_ff', 3)} | {g('area_um2', 3)} |")
    L.append("")
    L += constraint_status_markdown(out)
    L += cmos_markdown(out)
    sta = [(c, r["sta"]) for c, r in out["corners"].items() if "sta" in r]
    if sta:
        L += ["## OpenSTA", ""]
        for c, r in sta:
            L.append(f"- {c}: block {r['top']} ({r['block']}), T = {r['period_ns']} ns: WNS setup "
                     f"{r['wns_setup_ns']:.3f} ns, hold {r['wns_hold_ns']:.3f} ns ({r['checks_reported']} checks)")
        L.append("")
    L += ["## Checks", ""]
    for ch in out["checks"]:
        L.append(f"- {ch['status']} `{ch['name']}`: {ch['what']}")
        for d in ch["detail"][:4]:
            L.append(f"    - {d}")
    if out["mode"] != "post-layout":
        L += ["", f"Pre-layout / explicit DUTs ({out['mode']}): the energy figures to reach are judged on the "
              "post-layout netlists only."]
    return "\n".join(L) + "\n"


def constraint_status_markdown(out: dict) -> list[str]:
    """The setup/hold Liberty values that are not measurements (bounds of the sweep, fails at nominal
    timing), as the Liberty comments state them (libfile.status_line)."""
    from . import libfile
    L = []
    for corner, res in out["corners"].items():
        for cell, r in res["cells"].items():
            if "setup_status" not in r:
                continue
            tr, loads = r["delay"]["pc_transition_ns"], r["delay"]["load_pf"]
            c = CL.get(cell)
            for kind in ("setup", "hold"):
                for x, (p1, p0) in zip(c.inputs, c.pairs):
                    for pin, bit in ((p1, 1), (p0, 0)):
                        for table, b in (("rise_constraint", bit), ("fall_constraint", 1 - bit)):
                            for idx, ld, v, s in libfile.status_points(r[kind][x], r[kind + "_status"][x],
                                                                      tr, loads, b):
                                L.append(f"- {corner}: {libfile.status_line(cell, pin, kind, table, idx, ld, v, s)}")
    if not L:
        return []
    sweep = (f"setup: input rising ramp up to {max(B.SETUP_SHIFTS):g} Q late, hold: falling ramp up to "
             f"{max(B.HOLD_SHIFTS):g} Q early; coarse sweep then {B.REFINE_POINTS} refining points inside the "
             "bracket of each crossing")
    return ["## Setup/hold values that are not measurements", "",
            f"Every other setup/hold value of the Liberty files is a measured crossing ({sweep}). These are "
            "not (the same statements stand in the Liberty comments, where `overrowlint libcheck` reads them):",
            ""] + L + [""]


def text_summary(out: dict) -> str:
    L = [f"overrowlint char: {', '.join(out['cells'])} ({out['mode']})"]
    res = None if out.get("function_only") else out["corners"].get(B.E_CORNER)
    if res:
        for cell, r in res["cells"].items():
            for ftag, e in r.get("energy", {}).items():
                L.append(f"  {B.short(cell):8s} {ftag:>6s}: Eav {e['total']['eav_fj']:.4f} fJ  %NED "
                         f"{e['total']['ned_pct']:.3f} (eval-start {e['eval']['ned_pct']:.3f}, PC-only "
                         f"{e['pc']['ned_pct']:.3f})  %NSD {e['total']['nsd_pct']:.4f} (PC-only {e['pc']['nsd_pct']:.4f})"
                         f"  noise {e['total']['repeat_spread_fj']:.1e} fJ")
    for ch in out["checks"]:
        L.append(f"{ch['status']} {ch['name']}: {ch['what']}")
        for d in ch["detail"][:4]:
            L.append(f"     {d}")
    return "\n".join(L) + "\n"


def write(out: dict, report_dir: Path, work: Path) -> dict[str, Path]:
    """reports/char.md + char.json (short), WORK/char_detail.json and WORK/char_energy.png."""
    report_dir, work = Path(report_dir), Path(work)
    report_dir.mkdir(parents=True, exist_ok=True)
    work.mkdir(parents=True, exist_ok=True)
    pj = report_dir / "char.json"
    pj.write_text(json.dumps(short_json(out), indent=1) + "\n")
    pm = report_dir / "char.md"
    pm.write_text(markdown(out))
    pd = work / "char_detail.json"
    pd.write_text(json.dumps(out, indent=1, default=str) + "\n")
    files = {"md": pm, "json": pj, "detail": pd}
    panels = []
    res = None if out.get("function_only") else out["corners"].get(B.E_CORNER)
    if res:
        for cell, r in res["cells"].items():
            for ftag, e in r.get("energy", {}).items():
                panels.append((f"{B.short(cell)} {ftag}", e["total"]["per_transition_fj"],
                               f"EAV {e['total']['eav_fj']:.4f} FJ NED {e['total']['ned_pct']:.3f}% "
                               f"NSD {e['total']['nsd_pct']:.4f}%"))
    if panels:
        files["png"] = png.energy_chart(panels, work / "char_energy.png", ncols=len(B.E_FREQS))
    return files


# ---- comparison ----------------------------------------------------------------------------------
def load(path) -> dict:
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: report not found")
    try:
        js = json.loads(path.read_text())
    except json.JSONDecodeError as exc:
        raise InputError(f"{path}: malformed report JSON: {exc.msg} (line {exc.lineno})") from None
    if not isinstance(js, dict) or not isinstance(js.get("metrics"), dict):
        raise InputError(f"{path}: not a char report (no metrics)")
    return js


def tolerance(name: str, ref: dict) -> float | None:
    """Allowed |new - ref| of one metric (None: not compared); see the module docstring."""
    x = ref[name]
    if name.endswith("noise_fj"):
        return None
    rel = REL * abs(x)
    if name.endswith(("_ps", "_ns")):
        return max(rel, TIME_ABS_PS / (1000 if name.endswith("_ns") else 1))
    if name.endswith("_v"):
        return max(rel, MARGIN_ABS_V)
    if name.endswith(("_fj", "_pct")):
        base = name.rsplit("__", 1)
        stem = base[1]
        for fig in ("eav_fj", "ned_pct", "nsd_pop_pct", "nsd_pct"):
            if stem.endswith(fig):
                pre = stem[: -len(fig)]
                noise = ref.get(f"{base[0]}__{pre}noise_fj", 0.0)
                eav = ref.get(f"{base[0]}__{pre}eav_fj", 0.0)
                if fig == "eav_fj":
                    return max(rel, noise)
                return max(rel, 100 * 2 * noise / eav if eav else 0.0)
    return rel


def compare(ref_path, new_path) -> list[str]:
    """Differences of a regenerated report against the committed one (empty = equal within tolerance)."""
    a, b = load(ref_path), load(new_path)
    ma, mb = a["metrics"], b["metrics"]
    bad = []
    for k in sorted(set(ma) | set(mb)):
        if k not in mb:
            bad.append(f"missing in {new_path}: {k}")
        elif k not in ma:
            bad.append(f"extra in {new_path}: {k}")
        else:
            tol = tolerance(k, ma)
            if tol is not None and not abs(mb[k] - ma[k]) <= tol:
                bad.append(f"{k}: {ma[k]:g} vs {mb[k]:g} (tolerance {tol:g})")
    sa = {c["name"]: c["status"] for c in a.get("checks", [])}
    sb = {c["name"]: c["status"] for c in b.get("checks", [])}
    for k in sorted(set(sa) | set(sb)):
        if sa.get(k) != sb.get(k):
            bad.append(f"check {k}: {sa.get(k, 'absent')} vs {sb.get(k, 'absent')}")
    if a.get("mode") != b.get("mode"):
        bad.append(f"mode: {a.get('mode')} vs {b.get('mode')}")
    return bad

