"""`overrowlint char`: simulate orl12t__salbuf_1 at the corners; write report, Liberty and Verilog model.

Exit status 0 when every check passes (function vs the Icarus model, output swing, STA slack of the
four-phase chain), 1 when one fails, 2 on bad input (nokit: ... when the kit or a tool is missing).
"""
from __future__ import annotations

import json
from pathlib import Path

from .. import template as T
from .. import unmet
from . import bench as B
from . import libfile, measure, png, sta, verilog
from . import run as charrun

PAPER_NOT_BUF = {  # Table I, proposed logic, NOT/BUF, 180 nm, 10 fF: compared, never a pass mark
    "10m": {"eav_fj": 2.479, "ned_pct": 0.523, "nsd_pct": 0.281},
    "100m": {"eav_fj": 5.685, "ned_pct": 0.351, "nsd_pct": 0.176},
}


def add_arguments(p) -> None:
    p.add_argument("--corners", nargs="+", default=list(T.CORNERS), help="corners (default: all)")
    p.add_argument("--dut", type=Path, default=None,
                   help="DUT netlist (default: build/extract/<cell>_pex.spice if present, else the schematic)")
    p.add_argument("--libdir", type=Path, default=Path("lib/orl12t"), help="where Liberty and Verilog go")
    p.add_argument("--report-dir", type=Path, default=Path("build/char"), help="report, JSON and PNG")
    p.add_argument("--work", type=Path, default=None, help="scratch folder (default: REPORT_DIR/run)")
    p.add_argument("--gds", type=Path, default=None, help="GDS for the cell area (default: the generator)")
    p.add_argument("--function-only", action="store_true",
                   help="energy/function benches only: no Liberty, Verilog or STA written")
    p.add_argument("--model", type=Path, default=None,
                   help="Verilog model for --function-only (default: LIBDIR/orl12t.v)")


def check_swing(res: dict) -> list[str]:
    s = res["swing"]
    bad = []
    if s["hi_min_frac"] < measure.HI_FRAC:
        bad.append(f"{res['corner']}: high rail {s['hi_min_v']:.3f} V = {s['hi_min_frac']:.3f} VPC "
                   f"< {measure.HI_FRAC} VPC in the hold phase")
    if s["lo_max_frac"] > measure.LO_FRAC:
        bad.append(f"{res['corner']}: low rail {s['lo_max_v']:.3f} V = {s['lo_max_frac']:.3f} VPC "
                   f"> {measure.LO_FRAC} VPC in the hold phase")
    return bad


def characterise(args) -> dict:
    dut = args.dut or charrun.default_dut()
    work = args.work or args.report_dir / "run"
    insts = B.instances()
    if args.function_only:
        insts = [i for i in insts if i.kind == "energy"]
    sims = charrun.simulate(args.corners, dut, work, insts)
    area = None if args.function_only else charrun.cell_area(args.gds)
    allres = {c: charrun.results(c, sims[c], dut, area) for c in args.corners}
    out = {"cell": charrun.CELL, "dut": str(dut), "corners": allres, "checks": [], "files": {}}
    if not args.function_only:
        for c, res in allres.items():
            out["files"][f"liberty_{c}"] = str(libfile.write(res, libfile.lib_path(args.libdir, c)))
        ref = "tt" if "tt" in allres else args.corners[0]
        model = verilog.write_model(libfile.lib_path(args.libdir, ref), args.libdir / f"{T.LIBRARY}.v")
        out["files"]["verilog"] = str(model)
    else:
        model = args.model or args.libdir / f"{T.LIBRARY}.v"
    ener = [i for i in insts if i.kind == "energy"]
    samples = verilog.simulate(model, ener, work / "icarus")
    for c, res in allres.items():
        mism = charrun.functional_mismatches(res, samples)
        out["checks"].append({"name": f"char__{c}__function", "ok": not mism, "detail": mism[:8],
                              "what": f"OUT/OUTB hold samples of {len(res['functional'])} cycles vs Icarus model"})
        sw = check_swing(res)
        out["checks"].append({"name": f"char__{c}__swing", "ok": not sw, "detail": sw,
                              "what": f"high rail >= {measure.HI_FRAC} VPC, low rail <= {measure.LO_FRAC} VPC "
                                      "over the whole hold phase"})
        for kind in ("setup", "hold"):
            if res.get(kind + "_fails_at_nominal"):
                out["checks"].append({"name": f"char__{c}__{kind}_nominal", "ok": False,
                                      "detail": [f"fails at nominal input timing: {res[kind + '_fails_at_nominal']}"],
                                      "what": "nominal input timing meets the swing criteria"})
    if not args.function_only:
        out["files"]["sta_chain"] = str(sta.BLOCK)
        for c in allres:
            r = sta.run(libfile.lib_path(args.libdir, c), sta.BLOCK, sta.BLOCK_TOP, work / "sta" / c)
            allres[c]["sta"] = r
            for kind in ("setup", "hold"):
                fig = f"char__{c}__sta_wns_{kind}_ns"
                wns = r[f"wns_{kind}_ns"]
                status, msg = unmet.judge(fig, wns >= 0 and r["checks_reported"] > 0, wns)
                out["checks"].append({"name": f"char__{c}__sta_chain4_{kind}", "ok": status != "FAIL",
                                      "status": status,
                                      "detail": [msg, f"{r['checks_reported']} checks reported"],
                                      "what": f"4-stage chain, 4 phases, T = {r['period_ns']} ns: {kind} slack >= 0"})
    return out


def metrics(out: dict) -> dict[str, float]:
    m = {}
    for res in out["corners"].values():
        m.update(dict(charrun.stats_table(res)))
        if "sta" in res:
            c = res["corner"]
            m[f"char__{c}__sta_wns_setup_ns"] = res["sta"]["wns_setup_ns"]
            m[f"char__{c}__sta_wns_hold_ns"] = res["sta"]["wns_hold_ns"]
    return m


def report_text(out: dict) -> str:
    L = [f"# overrowlint char: {out['cell']}", f"DUT netlist: {out['dut']}",
         f"Bench: trapezoidal four-phase power-clock (evaluate/hold/recover/idle, T/4 each); dual-rail inputs",
         f"from the previous phase (held while the cell evaluates); load {B.E_LOAD / B.FF:g} fF on OUT and on OUTB.",
         "Energy: drawn from PC and the VPWR/VPB bias over one cycle (input ramp to next input ramp),",
         "mean over the occurrences of each input transition; NSD with sigma as printed in the paper (3)",
         "[sqrt(sum(Ei-Eav)^2)/n]; nsd_pop uses the population sigma. noise = largest spread between",
         "repeats of one transition (numerical floor of NED).", ""]
    L.append(f"{'metric':44s} {'value':>14s}")
    for k, v in metrics(out).items():
        L.append(f"{k:44s} {v:14.6g}")
    L.append("")
    L.append("Paper (180 nm, Table I, proposed NOT/BUF, 10 fF), compared only:")
    for tag, ref in PAPER_NOT_BUF.items():
        for c, res in out["corners"].items():
            e = res["energy"].get(f"e{tag}")
            if e:
                L.append(f"  {tag[:-1]} MHz {c}: Eav {e['eav_fj']:.4f} fJ (paper {ref['eav_fj']}), %NED {e['ned_pct']:.5f} "
                         f"(paper {ref['ned_pct']}), %NSD {e['nsd_pct']:.5f} (paper {ref['nsd_pct']}), "
                         f"%NSD(pop) {e['nsd_pop_pct']:.5f}")
    L.append("")
    for c, res in out["corners"].items():
        for name, e in res["energy"].items():
            L.append(f"  {c} {name}: " + ", ".join(f"{k} {v:.5f} fJ" for k, v in e["per_transition_fj"].items()))
    L.append("")
    for ch in out["checks"]:
        L.append(f"{ch.get('status') or ('PASS' if ch['ok'] else 'FAIL')} {ch['name']}: {ch['what']}")
        for d in ch["detail"]:
            L.append(f"     {d}")
    return "\n".join(L) + "\n"


def write_report(out: dict, folder: Path) -> dict[str, Path]:
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    js = {"cell": out["cell"], "dut": out["dut"], "metrics": metrics(out), "checks": out["checks"],
          "files": out["files"], "corners": out["corners"]}
    pj = folder / "char_report.json"
    pj.write_text(json.dumps(js, indent=1, default=str) + "\n")
    pt = folder / "char_report.txt"
    pt.write_text(report_text(out))
    panels = []
    for c, res in out["corners"].items():
        for name, e in res["energy"].items():
            panels.append((f"{c.upper()} {name[1:].upper()}HZ", e["per_transition_fj"],
                           f"EAV {e['eav_fj']:.5f} FJ  NED {e['ned_pct']:.5f}%  NSD {e['nsd_pct']:.5f}%"))
    pp = png.energy_chart(panels, folder / "char_energy.png")
    return {"json": pj, "text": pt, "png": pp}


def run_cmd(args) -> int:
    out = characterise(args)
    files = write_report(out, args.report_dir)
    print(report_text(out), end="")
    print(f"report: {files['text']} {files['json']} {files['png']}")
    return 0 if all(c["ok"] for c in out["checks"]) else 1


run = run_cmd  # CLI entry point: module.run(args)
