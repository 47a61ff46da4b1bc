"""`overrowlint gf16-energy`: the energy run of the routed gf16 block and reports/gf16.md + .json.

On demand (`make gf16-energy`), after `make check` has routed and signed off the block: Magic extracts
the merged GDS with parasitic capacitance (sim.extract), ngspice simulates the whole stated sequence
(field.sequence(): the corner pairs and RANDOM_COUNT random pairs) at each frequency (10 MHz, the
paper's headline, and 1 and 100 MHz), two processes side by side, one thread each; the CMOS
sky130_fd_sc_hd version's figures (overrowlint gf16-cmos, its cmos.json) stand beside them, with the
paper's 180 nm pre-layout figures (compared, never pass marks). CI compares the committed report
against its own independent short run (overrowlint gf16-check).

Goals (issue 9), judged at tt and 10 MHz over the random pairs, total energy (the power-clocks and
VPWR): %NED <= NED_GOAL_PCT, and Eav per multiplication below the CMOS version's. A goal not met is
a row of UNMET.md with the value measured now (overrowlint/unmet.py judges it).
"""
from __future__ import annotations

import json
import re
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import spec as S
from .. import unmet
from ..char import spice
from ..char.png import energy_chart
from ..errors import InputError
from . import field as F
from . import sim

REPO = Path(__file__).resolve().parents[2]
TOP = "gf16"
FREQS = (10e6, 1e6, 100e6)          # the headline first
CORNER = "tt"
NED_GOAL_PCT = 1.0
# The paper's GF(2^4) multiplier of the proposed logic (Table I, pre-layout, 180 nm, 15 random inputs)
PAPER = {"1MHz": {"eav_fj": 175.46, "ned_pct": 0.935, "nsd_pct": 0.456},
         "10MHz": {"eav_fj": 184.59, "ned_pct": 0.824, "nsd_pct": 0.523},
         "100MHz": {"eav_fj": 242.75, "ned_pct": 0.783, "nsd_pct": 0.365}}
METRIC_NED = f"gf16__{CORNER}__10MHz_ned_pct"
METRIC_RATIO = f"gf16__{CORNER}__10MHz_energy_ratio_to_cmos"


def ftag(f: float) -> str:
    return f"{f / 1e6:g}MHz"


def goals(orl: dict, cmos: dict | None, path: Path = unmet.UNMET) -> list[dict]:
    """The two goal figures and their status (PASS / OWED / FAIL, overrowlint/unmet.py)."""
    fig = orl["runs"]["10MHz"]["figures"]["random"]["total"]
    out = []
    ned = fig["ned_pct"]
    st, msg = unmet.judge(METRIC_NED, ned <= NED_GOAL_PCT, round(ned, 3), path=path)
    out.append({"metric": METRIC_NED, "target": f"<= {NED_GOAL_PCT}", "measured": round(ned, 3), "status": st,
                "message": msg})
    if cmos is None or "10MHz" not in cmos["runs"]:
        out.append({"metric": METRIC_RATIO, "target": "< 1", "measured": None, "status": "FAIL",
                    "message": "no CMOS figures at 10 MHz (overrowlint gf16-cmos)"})
    else:
        ratio = fig["eav_fj"] / cmos["runs"]["10MHz"]["eav_fj"]
        st, msg = unmet.judge(METRIC_RATIO, ratio < 1, round(ratio, 3), path=path)
        out.append({"metric": METRIC_RATIO, "target": "< 1", "measured": round(ratio, 3), "status": st,
                    "message": msg})
    return out


def cmos_figures(c: dict) -> dict:
    """The CMOS version's figures from overrowlint gf16-cmos's JSON, per frequency."""
    syn = c.get("synthesis", {})
    try:
        runs = {tag: {"eav_fj": r["eav_random_fj"], "ned_pct": r["ned_pct"], "nsd_pct": r["nsd_pct"],
                      "eav_all_fj": r["eav_all_fj"], "function_ok": r["function_ok"],
                      "e_inputs_fj": r.get("e_inputs_random_fj"),
                      "ned_all_pct": (max(e := [p["e_fj"] for p in r["pairs"]]) - min(e)) / max(e) * 100}
                for tag, r in c["sim"].items()}
    except (KeyError, TypeError, ValueError) as exc:
        raise InputError(f"CMOS figures: not overrowlint gf16-cmos's JSON ({exc})") from None
    masters = ", ".join(f"{n} {m.split('__')[-1]}" for m, n in sorted(syn.get("masters", {}).items()))
    what = (f"{c['metrics'].get('synth__cells')} sky130_fd_sc_hd cells, {c['metrics'].get('synth__area_um2')} um^2 "
            f"({masters}), synthesised "
            "by Yosys (abc on the tt Liberty), placed and routed by OpenROAD on unithd, extracted by Magic with "
            f"parasitic capacitance, LVS {'match' if c['metrics'].get('lvs__netgen__match') else 'NO MATCH'}, "
            f"{c['metrics'].get('route__drt__drvs')} DRVs; one input pair per period, inputs from ideal sources")
    return {"what": what, "runs": dict(sorted(runs.items(), key=lambda kv: kv[0] != "10MHz")), "pass": c.get("pass")}


def rail_pairs(spef: Path) -> dict:
    """The wire capacitance of every dual-rail pair (net x and xb / X and XB) in the block's SPEF (pF
    units, *NAME_MAP): mean per rail, mean and largest difference within a pair (fF)."""
    text = Path(spef).read_text()
    names = dict(re.findall(r"^\*(\d+) (\S+)$", text.split("*PORTS")[0], re.M))
    caps = {}
    for ref, val in re.findall(r"^\*D_NET \*?(\S+) ([\d.eE+-]+)", text, re.M):
        caps[names.get(ref, ref)] = float(val) * 1e3
    pairs = [(n, c, caps[n + ("B" if n[0].isupper() else "b")]) for n, c in caps.items()
             if n + ("B" if n[0].isupper() else "b") in caps]
    if not pairs:
        return {}
    diffs = [abs(a - b) for _n, a, b in pairs]
    worst = max(pairs, key=lambda p: abs(p[1] - p[2]))
    return {"pairs": len(pairs), "mean_ff": sum(a + b for _n, a, b in pairs) / (2 * len(pairs)),
            "mean_diff_ff": sum(diffs) / len(diffs), "max_diff_ff": max(diffs),
            "worst": f"{worst[0]}: {worst[1]:.2f} / {worst[2]:.2f} fF"}


def pc_lines(pc: dict) -> list[str]:
    """The power-clock wire section: widths per layer and the criterion that sets each (block.pc_wire)."""
    if not pc:
        return []
    caps = ", ".join(f"{n} {c:.1f} fF" for n, c in pc["c_by_net_ff"].items())
    out = ["## Power-clock wires", "",
           f"The four power-clocks are signal nets routed under one non-default rule (pnr.tcl PC_NDR; "
           f"tapered to the cell pins). Gate capacitance per phase (Liberty PC pin capacitance, the largest "
           f"corner): {caps}. The largest phase, at the fastest ramp of the spec ({S.QUARTER_NS} ns) and the "
           f"highest PC peak of the corners, draws {pc['i_peak_ma'] * 1e3:.1f} uA during a ramp "
           f"({pc['i_rms_ma'] * 1e3:.1f} uA rms, {pc['i_avg_ma'] * 1e3:.1f} uA mean). Per layer the width is "
           f"the largest of: the layer's minimum width; electromigration (the tech LEF's rms and average "
           f"current density limits at Tj = 90 C); and the charge-recovery loss of the wire, 2 R C / Q <= "
           f"{pc['rc_share']:.0%} at that ramp with R over the core's half perimeter ({pc['length_um']} um, "
           f"an upper bound of a PC path).", "",
           "| layer | width um | set by | min width | EM rms | EM mean | RC loss |", "|---|---|---|---|---|---|---|"]
    for name, v in pc["layers"].items():
        n = v["needs"]
        out.append(f"| {name} | {v['width']} | {v['set_by']} | {n['min width']} | {n['EM rms']} | "
                   f"{n['EM average']} | {n['RC loss']} |")
    return out + [""]


def markdown(rep: dict) -> str:
    o, c = rep["orl12t"], rep.get("cmos")
    b = o["block"]
    lines = [f"# gf16: the routed GF(2^4) multiplier of orl12t cells, energy from its extraction", "",
             f"Generated by `overrowlint gf16-energy` (`make gf16-energy`); CI re-simulates the first pairs "
             f"with its own bench (`overrowlint gf16-check`) and compares. Corner {rep['corner']} "
             f"({rep['vdd']} V, 25 C), post-layout (Magic extraction with parasitic capacitance of the "
             f"merged, routed GDS), every output rail loaded with {rep['load_pf'] * 1e3:g} fF.", "",
             "## The block", "",
             f"- c = a * b mod {F.POLY_TEXT} (flows/gf16/gf16mul.v), mapped by `overrowlint gf16-map` onto "
             f"{rep['map']['total']} orl12t cells ("
             + ", ".join(f"{n} {m.split('__')[1]}" for m, n in sorted(rep['map']['cells'].items()))
             + f") in {rep['stages']} stages on the four power-clock phases "
             f"({' '.join(rep['map']['phases'])}): input salbufs, the 16 partial products, three XOR levels, "
             "output salbufs. Latency 1.5 periods; one multiplication per period.",
             f"- Placed and routed by OpenROAD on SITE unit12t: {b.get('floorplan__rows')} rows, "
             f"core {b.get('design__core__width_um')} x {b.get('design__core__height_um')} um, "
             f"{b.get('route__drt__drvs')} DRVs, Magic DRC {b.get('drc__magic__errors')}, KLayout deck "
             f"{b.get('drc__klayout__errors')}, LVS {'match' if b.get('lvs__netgen__match') else 'NO MATCH'}.",
             ""] + pc_lines(o.get("power_clock", {}))
    lines += ["## Energy per multiplication", "",
              "Energy of pair k: what the supplies deliver (PC0..PC3 and VPWR, the n-well bias) over the "
              "period that starts with PC0's evaluate ramp of pair k (one whole period of every phase). "
              f"Eav, %NED = (Emax - Emin) / Emax and %NSD = sigma / Eav over the {rep['random_count']} random "
              f"pairs (seed {F.RANDOM_SEED}), as the paper; 'all' over the {len(rep['sequence'])} pairs of the "
              "sequence (corner cases first). The paper's figures are 180 nm pre-layout: compared, never "
              "pass marks.", "",
              "| version | f | Eav fJ | %NED | %NSD | Eav fJ (PC only) | %NED (PC only) | %NED (all pairs) | function |",
              "|---|---|---|---|---|---|---|---|---|"]
    for tag, run in o["runs"].items():
        fr, fp, fa = run["figures"]["random"]["total"], run["figures"]["random"]["pc"], run["figures"]["all"]["total"]
        lines.append(f"| orl12t (SAL), post-layout | {tag} | {fr['eav_fj']:.2f} | {fr['ned_pct']:.3f} | "
                     f"{fr['nsd_pct']:.3f} | {fp['eav_fj']:.2f} | {fp['ned_pct']:.3f} | {fa['ned_pct']:.3f} | "
                     f"{'all pairs right' if run['function_ok'] else 'WRONG'} |")
    for tag, r in (c or {}).get("runs", {}).items():
        lines.append(f"| sky130_fd_sc_hd (CMOS), post-layout | {tag} | {r['eav_fj']:.2f} | {r['ned_pct']:.3f} | "
                     f"{r['nsd_pct']:.3f} | - | - | {r['ned_all_pct']:.3f} | "
                     f"{'all pairs right' if r['function_ok'] else 'WRONG'} |")
    for tag, p in PAPER.items():
        lines.append(f"| paper (proposed SAL, 180 nm, pre-layout) | {tag} | {p['eav_fj']} | {p['ned_pct']} | "
                     f"{p['nsd_pct']} | - | - | - | - |")
    if c:
        lines += ["", f"CMOS version (`overrowlint gf16-cmos`): {c['what']}. Its energy per multiplication is what "
                  "VPWR delivers over the period of one input pair (the ideal input sources' own energy, "
                  f"{c['runs'].get('10MHz', {}).get('e_inputs_fj', float('nan')):.1f} fJ per random pair at "
                  "10 MHz, is left out of both versions)."]
    rp = o.get("rail_pairs")
    if rp:
        lines += ["", "## Why %NED is far above the cells' own", "",
                  "Every cell alone is balanced to within 0.34 %NED post-layout at 10 MHz on the characterisation's "
                  "ideal-source bench in its idle-start window, to within 1.19 %NED in its evaluate-start window (a "
                  "period from evaluate, as here) and 3.22 on its chain bench (salbuf stages driving the inputs), the "
                  "last two over the cells' 0.5 goal and owed in UNMET.md (reports/char.md, as committed at 6822a4f); "
                  "but the router "
                  f"lays the two rails of a dual-rail signal apart: over the {rp['pairs']} rail pairs of the "
                  f"routed block the wire capacitance (OpenRCX, spec.BLOCK_RC) is {rp['mean_ff']:.2f} fF per rail "
                  f"on average and the two rails of a pair differ by {rp['mean_diff_ff']:.2f} fF on average, "
                  f"{rp['max_diff_ff']:.2f} fF at most ({rp['worst']}): which rail a gate charges, so the data, "
                  "sets how much charge moves. Matched (differential) routing of each rail pair is the next "
                  "step."]
    lines += ["", "## Goals (issue 9)", "", "| figure | target | measured | status |", "|---|---|---|---|"]
    for g in rep["goals"]:
        lines.append(f"| `{g['metric']}` | {g['target']} | {g['measured']} | {g['status']} |")
    lines += ["", "## Per pair, 10 MHz", "", "| k | a | b | c | E total fJ | E PC fJ | E VPWR fJ | high rail min | low rail max |",
              "|---|---|---|---|---|---|---|---|---|"]
    for r in o["runs"]["10MHz"]["pairs"]:
        lines.append(f"| {r['k']} | {r['a']:x} | {r['b']:x} | {r['c_simulated']:x} | {r['e_total_fj']:.3f} | "
                     f"{r['e_pc_fj']:.3f} | {r['e_fj']['vpwr']:.3f} | {r['swing_hi_min']:.3f} | {r['swing_lo_max']:.3f} |")
    lines += ["", "Bench: " + rep["bench"], ""]
    return "\n".join(lines)


def add_arguments(p):
    p.add_argument("--block-dir", default="build/gf16/block", help="the routed block's run folder (gf16.gds, "
                   "gf16_schematic.spice)")
    p.add_argument("--block-json", default="build/reports/gf16/block.json", help="its block report")
    p.add_argument("--map-json", default="build/gf16/map/map.json", help="overrowlint gf16-map's summary")
    p.add_argument("--cmos-json", default="build/gf16/cmos/cmos.json", help="overrowlint gf16-cmos's figures")
    p.add_argument("--freqs", type=float, nargs="+", default=[f / 1e6 for f in FREQS], help="MHz (10 first)")
    p.add_argument("--work", default="build/gf16/energy", help="run folder")
    p.add_argument("--report-dir", default="reports", help="where gf16.md, gf16.json and gf16_energy.png go")
    p.add_argument("--jobs", type=int, default=spice.JOBS,
                   help="ngspice processes side by side, one thread each (default: one per usable core)")
    p.add_argument("--report-only", action="store_true",
                   help="no simulation: rewrite the report from the runs already in --work (run_<f>.json)")


def _load(path: Path, what: str) -> dict:
    if not Path(path).is_file():
        raise InputError(f"{path}: {what} not found")
    try:
        return json.loads(Path(path).read_text())
    except ValueError as exc:
        raise InputError(f"{path}: unreadable {what} ({exc})") from None


def run(args) -> int:
    freqs = [f * 1e6 for f in args.freqs]
    if 10e6 not in freqs:
        raise InputError("--freqs must hold 10 (MHz): the goals are judged there")
    bd = Path(args.block_dir)
    for f in (bd / f"{TOP}.gds", bd / f"{TOP}_schematic.spice"):
        if not f.is_file():
            raise InputError(f"{f}: not found (run make check first: the routed block)")
    block = _load(Path(args.block_json), "block report")
    mp = _load(Path(args.map_json), "mapping summary")
    cmos = cmos_figures(_load(Path(args.cmos_json), "CMOS figures")) if Path(args.cmos_json).is_file() else None
    work = Path(args.work)
    pairs = F.sequence()
    t0 = time.monotonic()
    if not args.report_only:
        print(f"gf16-energy: extracting {bd / (TOP + '.gds')}", flush=True)
        net = sim.extract(bd / f"{TOP}.gds", TOP, bd / f"{TOP}_schematic.spice", work)

    def one(f):
        saved = work / f"run_{ftag(f)}.json"
        if args.report_only:
            if not saved.is_file():
                raise InputError(f"{saved}: no run to report (run without --report-only first)")
            return json.loads(saved.read_text())
        print(f"gf16-energy: {ftag(f)}: {len(pairs)} pairs, started", flush=True)
        r = sim.simulate(net, TOP, work, f, pairs, mp["stages"], CORNER)
        saved.write_text(json.dumps(r, indent=1) + "\n")
        print(f"gf16-energy: {ftag(f)}: done in {r['seconds']} s", flush=True)
        return r
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        results = list(pool.map(one, freqs))
    if any(r["pairs"] and [(x["a"], x["b"]) for x in r["pairs"]] != [tuple(p) for p in pairs] for r in results):
        raise InputError(f"{work}: a saved run holds other pairs than field.sequence()")
    runs = {}
    for f, r in zip(freqs, results):
        r["figures"] = sim.summarise(r["pairs"], F.RANDOM_COUNT)
        r.pop("deck", None)
        runs[ftag(f)] = r
    spef = bd / f"{TOP}.spef"
    orl = {"runs": runs, "block": block.get("metrics", {}), "power_clock": block.get("power_clock", {}),
           "rail_pairs": rail_pairs(spef) if spef.is_file() else None}
    rep = {"top": TOP, "stages": mp["stages"], "corner": CORNER, "vdd": S.CORNERS[CORNER]["vdd"],
           "energy_freq_hz": 10e6, "load_pf": S.OUTPUT_LOAD_PF, "random_count": F.RANDOM_COUNT,
           "random_seed": F.RANDOM_SEED, "polynomial": F.POLY_TEXT, "sequence": [list(p) for p in pairs],
           "map": {k: mp[k] for k in ("cells", "total", "phases", "stages")},
           "bench": (f"{sim.WARMUP} warm-up period(s) of the first pair, the sequence, {sim.TAIL} tail period(s); "
                     f"power-clocks trapezoidal, phase i's evaluate ramp i quarters after PC0's, the first "
                     f"at 2Q; inputs dual-rail ramps as from a stage on PC3; largest step Q/{sim.STEPS_PER_Q}; "
                     f"outputs sampled mid-hold of stage {mp['stages'] - 1}, swing >= {sim.SWING_HI} / <= "
                     f"{sim.SWING_LO} VPC."),
           "orl12t": orl, "cmos": cmos, "paper": PAPER}
    rep["goals"] = goals(orl, cmos)
    out = Path(args.report_dir)
    out.mkdir(parents=True, exist_ok=True)
    (out / "gf16.json").write_text(json.dumps(rep, indent=1, sort_keys=True) + "\n")
    (out / "gf16.md").write_text(markdown(rep))
    panels = [(f"ORL12T {tag} TOTAL FJ", {f"{r['k']}": r["e_total_fj"] for r in run["pairs"]},
               f"NED {run['figures']['random']['total']['ned_pct']:.3f} %") for tag, run in runs.items()]
    energy_chart(panels, out / "gf16_energy.png", ncols=1)
    print(f"gf16-energy: wrote {out / 'gf16.md'}, gf16.json, gf16_energy.png ({time.monotonic() - t0:.0f} s)")
    bad = [g for g in rep["goals"] if g["status"] == "FAIL"] + [t for t, r in runs.items() if not r["function_ok"]]
    for g in rep["goals"]:
        print(f"{g['status']} {g['message']}")
    return 1 if bad else 0
