"""`overrowlint block`: place, route, merge and sign off an orl12t proof block (default salha4).

A proof block is a structural Verilog netlist flows/block/<top>.v of orl12t logic cells on the four
power-clock phases PC0..PC3, with its hand-written LVS schematic flows/block/<top>.spice. The default,
salha4, uses every logic cell of the library (salbuf, saland2, salxor2; see its header). The
masters are read from the Verilog, and each must be a logic cell of overrowlint.cells; tap and fill
cells are added by the flow. The flow, each step a separate tool run logged in the output folder:

1. OpenROAD (flows/block/pnr.tcl): `initialize_floorplan -site unit12t`, taps, met1 follow-pin
   rails joined across rows by met4 straps (check_power_grid: one metal grid per supply),
   placement, fillers, global and detailed routing -> <top>.def, route__drt__drvs,
   design__instance__count__master:<cell>, pdn__connected_nets.
2. KLayout def2stream ($FLOW_HOME/util/def2stream.py) with a .lyt made for our LEFs: the DEF and
   the library GDS merged into <top>.gds.
3. Magic DRC (signoff.magic_drc.run_top, flows/magic/drc.tcl), style drc(full), euclidean, over
   the block grown by a halo: every box of `drc listall why` counts -> drc__magic__errors.
4. Magic extraction (ext2spice lvs) and netgen LVS against flows/block/<top>.spice plus the cell
   schematics (signoff.lvs.netgen_lvs) -> lvs__netgen__match ("Circuits match uniquely." and no
   property errors).

Report: <out>/<top>_report.txt and the JSON given by --json. Exit 0 only when DRVs are 0, every
row holds a tap, every logic instance of the netlist is placed, Magic DRC is 0 and LVS matches;
1 otherwise; 2 on bad input or (message 'nokit: ...') without the kit.
"""
from __future__ import annotations

import json
import math
import os
import re
import time
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from . import cells as C
from . import template as T
from .errors import InputError, NoKitError
from .signoff.common import kit_file, magic_cmd, run_tool, tool
from .signoff.lvs import netgen_lvs
from .signoff.magic_drc import run_top

DEFAULT_TOP = "salha4"
TAP = T.cell_name("tap")
FILL = T.cell_name("fill")

REPO = Path(__file__).resolve().parent.parent
FLOW_DIR = REPO / "flows" / "block"
PNR_TCL = FLOW_DIR / "pnr.tcl"
TECH_LEF_REL = ("platforms", "sky130hd", "lef", "sky130_fd_sc_hd.tlef")
LYT_TEMPLATE_REL = ("platforms", "sky130hd", "sky130hd.lyt")
TOOLS = ("openroad", "klayout", "magic", "netgen")

DRC_HALO_UM = 10.0          # grow the DRC box beyond the die (signoff notes: markers outside are missed)
TARGET_UTIL = 0.5           # logic-cell utilisation used to size the core
MARGIN_SITES = 10           # die margin left/right, in sites (IO pins sit on the die edge)
MARGIN_ROWS = 1             # die margin top/bottom, in rows
STEP_TIMEOUT = 600          # seconds, each tool run
# Vertical supply straps joining the met1 rails of all rows ($FLOW_HOME/platforms/sky130hd/pdn.tcl:
# met4, 1.6 wide, pitch 27.14, offset 13.57). With the core at least 2 * TAP_PITCH + 2 sites wide
# (core_sites), both the VPWR and the VGND strap fit in the core.
STRAP_LAYER = "met4"
STRAP_W = 1.6
STRAP_PITCH = 27.14
STRAP_OFFSET = 13.57


@dataclass(frozen=True)
class Design:
    """A proof block: top module, its netlist and LVS schematic, and its logic instances."""
    top: str
    verilog: Path
    spice: Path
    instances: tuple[tuple[str, str], ...]     # (instance, master), in netlist order

    @property
    def masters(self) -> dict[str, int]:
        """Logic master -> instance count, sorted by master name."""
        return dict(sorted(Counter(m for _i, m in self.instances).items()))

    @property
    def cells(self) -> tuple[str, ...]:
        """Every library cell the block holds: tap, fill and the logic masters."""
        return (TAP, FILL, *self.masters)


_VERILOG_KEYWORDS = {"input", "output", "inout", "wire", "reg", "assign", "supply0", "supply1"}


def read_verilog(path: Path, top: str) -> tuple[tuple[str, str], ...]:
    """(instance, master) of every cell instance of module `top` in a structural Verilog netlist.

    Rules: the module must exist and hold at least one instance; every master must be a logic
    ("sal") cell of overrowlint.cells (tap and fill cells are the flow's, not the netlist's).
    """
    if not path.is_file():
        raise InputError(f"{path}: not found")
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", path.read_text(), flags=re.S)
    m = re.search(rf"\bmodule\s+{re.escape(top)}\b(.*?)\bendmodule\b", text, re.S)
    if not m:
        raise InputError(f"{path}: no module {top}")
    body = m.group(1).split(";", 1)[1] if ";" in m.group(1) else ""
    insts = []
    for stmt in body.split(";"):
        s = re.match(r"\s*([A-Za-z_][\w$]*)\s+(?:#\s*\(.*?\)\s*)?([A-Za-z_][\w$]*)\s*\(", stmt, re.S)
        if not s or s.group(1) in _VERILOG_KEYWORDS:
            continue
        master, inst = s.group(1), s.group(2)
        cell = C.CELLS.get(master)
        if cell is None or master not in C.LOGIC_CELLS:
            raise InputError(f"{path}: instance {inst} of {master}, not an orl12t logic cell "
                             f"(known: {', '.join(C.LOGIC_CELLS)})")
        insts.append((inst, master))
    if not insts:
        raise InputError(f"{path}: module {top} holds no cell instance")
    return tuple(insts)


def design(top: str = DEFAULT_TOP, verilog: Path | None = None, spice: Path | None = None) -> Design:
    """The proof block `top`: flows/block/<top>.v and flows/block/<top>.spice unless given."""
    verilog = Path(verilog) if verilog else FLOW_DIR / f"{top}.v"
    spice = Path(spice) if spice else FLOW_DIR / f"{top}.spice"
    insts = read_verilog(verilog, top)
    if not spice.is_file():
        raise InputError(f"{spice}: LVS schematic of {top} not found")
    if not re.search(rf"^\s*\.subckt\s+{re.escape(top)}\b", spice.read_text(), re.M | re.I):
        raise InputError(f"{spice}: no .subckt {top}")
    return Design(top, verilog.resolve(), spice.resolve(), insts)


def add_arguments(p):
    p.add_argument("--top", default=DEFAULT_TOP, help=f"top module of the block (default {DEFAULT_TOP})")
    p.add_argument("--verilog", default=None, help="structural netlist (default flows/block/<top>.v)")
    p.add_argument("--spice", default=None, help="LVS schematic of the block (default flows/block/<top>.spice)")
    p.add_argument("--gds", default="build/gds/orl12t.gds", help="library GDS (tap, fill and every logic master)")
    p.add_argument("--lef", default="lib/orl12t/orl12t.lef", help="library LEF holding SITE " + T.SITE)
    p.add_argument("-o", "--out-dir", default="build/block", help="run folder (DEF, GDS, logs, reports)")
    p.add_argument("--json", default=None, help="JSON report path (default <out-dir>/<top>_report.json)")
    p.add_argument("--rows", type=int, default=4, help="core rows (default 4)")
    p.add_argument("--threads", type=int, default=2, help="OpenROAD threads (default 2)")


# --------------------------------------------------------------------------------------------
# Kit and inputs
def kit() -> dict:
    """Locate the process kit and the tools, or raise NoKitError."""
    flow = os.environ.get("FLOW_HOME")
    if not os.environ.get("PDK_ROOT"):
        raise NoKitError("$PDK_ROOT is not set")
    if not flow:
        raise NoKitError("$FLOW_HOME is not set")
    paths = {
        "magicrc": kit_file(T.MAGICRC),
        "netgen_setup": kit_file(T.NETGEN_SETUP),
        "tech_lef": Path(flow, *TECH_LEF_REL),
        "lyt_template": Path(flow, *LYT_TEMPLATE_REL),
        "make_tracks": Path(flow, "platforms", "sky130hd", "make_tracks.tcl"),
        "def2stream": Path(flow, "util", "def2stream.py"),
        "gen_lyt": Path(flow, "util", "generate_klayout_tech.py"),
    }
    for name, path in paths.items():
        if not path.is_file():
            raise NoKitError(f"{name} not found at {path}")
    for name in TOOLS:
        paths[name] = Path(tool(name))
    paths["flow_home"] = Path(flow)
    return paths


def lef_macros(lef: Path, cells: tuple[str, ...]) -> dict[str, tuple[float, float]]:
    """MACRO name -> (width, height) from a LEF; checks that SITE unit12t and every cell are defined."""
    text = lef.read_text()
    if not re.search(rf"^\s*SITE\s+{T.SITE}\s*$", text, re.M):
        raise InputError(f"{lef}: no SITE {T.SITE} definition")
    sizes = {}
    for m in re.finditer(r"^\s*MACRO\s+(\S+)(.*?)^\s*END\s+\1\b", text, re.M | re.S):
        s = re.search(r"\bSIZE\s+([\d.]+)\s+BY\s+([\d.]+)", m.group(2))
        if s:
            sizes[m.group(1)] = (float(s.group(1)), float(s.group(2)))
    missing = [c for c in cells if c not in sizes]
    if missing:
        raise InputError(f"{lef}: no MACRO with SIZE for {', '.join(missing)}")
    return sizes


def core_sites(sizes: dict, rows: int, masters: dict[str, int]) -> int:
    """Core width in sites.

    OpenROAD's tapcell puts taps at multiples of -distance from the row start (checkerboard, 2x
    distance apart in inner rows, none at the row start), so a row shorter than 2 * TAP_PITCH + tap
    can be left with no tap: the core is at least that wide. Otherwise it is sized for TARGET_UTIL
    of the logic instances' total width (masters: master -> instance count).
    """
    tap_w = sizes[TAP][0]
    min_w = 2 * T.TAP_PITCH + tap_w + T.SITE_W
    logic_w = sum(n * sizes[m][0] for m, n in masters.items())
    util_w = logic_w / (rows * TARGET_UTIL) + math.ceil(rows / 2) * tap_w
    return math.ceil(max(min_w, util_w) / T.SITE_W - 1e-9)


# --------------------------------------------------------------------------------------------
# Running tools
def timed_run(cmd: list[str], log: Path, cwd: Path, env: dict | None = None) -> tuple[int, float]:
    """signoff's run_tool (env added to the environment), a timeout giving exit status 124;
    returns (exit status, seconds)."""
    t0 = time.monotonic()
    rc = run_tool([str(c) for c in cmd], cwd, log, STEP_TIMEOUT, env, timeout_rc=124)
    return rc, time.monotonic() - t0


def step_openroad(k, d: Design, lef: Path, out: Path, rows: int, sites: int, threads: int) -> dict:
    env = {
        "TECH_LEF": str(k["tech_lef"]), "CELL_LEF": str(lef),
        "VERILOG": str(d.verilog), "TOP": d.top, "OUT_DIR": str(out),
        "FLOW_HOME": str(k["flow_home"]), "SITE": T.SITE, "TAP_CELL": TAP, "FILL_CELL": FILL,
        "LOGIC_CELLS": " ".join(d.masters),
        "TAP_PITCH": f"{T.TAP_PITCH:g}", "ROWS": str(rows), "CORE_SITES": str(sites),
        "MARGIN_SITES": str(MARGIN_SITES), "MARGIN_ROWS": str(MARGIN_ROWS), "RAIL_W": f"{T.RAIL_W:g}",
        "STRAP_LAYER": STRAP_LAYER, "STRAP_W": f"{STRAP_W:g}", "STRAP_PITCH": f"{STRAP_PITCH:g}",
        "STRAP_OFFSET": f"{STRAP_OFFSET:g}",
    }
    metrics_file = out / "or_metrics.txt"
    for f in (metrics_file, out / f"{d.top}.def"):
        f.unlink(missing_ok=True)
    rc, dt = timed_run([str(k["openroad"]), "-exit", "-no_init", "-threads", str(threads), str(PNR_TCL)],
                       out / "openroad.log", out, env)
    res = {"rc": rc, "seconds": round(dt, 2), "log": str(out / "openroad.log")}
    if metrics_file.is_file():
        for line in metrics_file.read_text().splitlines():
            key, _, val = line.partition(" ")
            try:
                res[key] = int(val)
            except ValueError:
                res[key] = round(float(val), 4)
    log = (out / "openroad.log").read_text()
    # check_power_grid (pnr.tcl): PSM-0040 per supply whose rails, straps and cell pins are one grid
    res["pdn__connected_nets"] = sorted(set(re.findall(r"PSM-0040\] All shapes on net (\S+) are connected", log)))
    res["messages"] = [l for l in log.splitlines()
                       if re.match(r"\[(ERROR|WARNING) (DRT|DPL|TAP|PDN|GRT|PPL|ODB|PSM)-", l)
                       and "LEF58_ENCLOSURE" not in l][:50]
    return res


def step_merge(k, d: Design, lef: Path, gds: Path, out: Path) -> dict:
    top = d.top
    lyt = out / f"{top}.lyt"
    rc1, dt1 = timed_run(["python3", str(k["gen_lyt"]), "--template", str(k["lyt_template"]),
                          "--output", str(lyt), "--lef-files", str(k["tech_lef"]), str(lef),
                          "--reference-dir", str(out)], out / "lyt.log", out)
    merged = out / f"{top}.gds"
    merged.unlink(missing_ok=True)
    rc2, dt2 = (1, 0.0)
    if rc1 == 0:
        rc2, dt2 = timed_run([str(k["klayout"]), "-zz", "-rd", f"design_name={top}",
                              "-rd", f"in_def={out / (top + '.def')}", "-rd", f"in_files={gds}",
                              "-rd", "seal_file=", "-rd", f"out_file={merged}", "-rd", f"tech_file={lyt}",
                              "-rd", "layer_map=", "-r", str(k["def2stream"])], out / "def2stream.log", out)
    log = (out / "def2stream.log").read_text() if (out / "def2stream.log").exists() else ""
    return {"rc": rc2 if rc1 == 0 else rc1, "seconds": round(dt1 + dt2, 2), "gds": str(merged),
            "errors": [l for l in log.splitlines() if "[ERROR]" in l],
            "ok": rc1 == 0 and rc2 == 0 and merged.is_file()}


def step_drc(k, top: str, out: Path) -> dict:
    """signoff's Magic DRC (drc(full), Euclidean, every `drc listall why` box) of <out>/<top>.gds's
    top cell grown by DRC_HALO_UM; errors is None when Magic gave no complete result."""
    t0 = time.monotonic()
    res = {"rc": None, "report": str(out / "magic_drc.txt"), "errors": None, "by_rule": {}}
    try:
        markers, res["rc"] = run_top(out / f"{top}.gds", top, out, DRC_HALO_UM, timeout_rc=124)
    except InputError as exc:
        res["messages"] = [str(exc)]
    else:
        res["errors"] = len(markers)
        res["by_rule"] = dict(Counter(m["message"] for m in markers))
    res["seconds"] = round(time.monotonic() - t0, 2)
    return res


def step_lvs(k, d: Design, out: Path, block_spice: Path | None = None) -> dict:
    """Extract <out>/<top>.gds with Magic and compare it with the block schematic in netgen.

    The LVS schematic is the schematics of the cells the block holds (cells/<cell>/<cell>.spice)
    followed by block_spice (default: the design's hand-written flows/block/<top>.spice).
    """
    top = d.top
    ext_dir = out / "ext"
    ext_dir.mkdir(exist_ok=True)
    schematic = out / f"{top}_schematic.spice"
    parts = [f"* {top} LVS schematic: cell schematics + {Path(block_spice or d.spice).name} (generated)\n"]
    for c in d.cells:
        parts.append((REPO / "cells" / c / f"{c}.spice").read_text())
    parts.append(Path(block_spice or d.spice).read_text())
    schematic.write_text("\n".join(parts))
    layout = out / f"{top}_extracted.spice"
    layout.unlink(missing_ok=True)
    script = out / "ext_magic.tcl"
    script.write_text(f"""# Magic extraction of the merged {top} GDS, generated by overrowlint block
gds read {out / (top + '.gds')}
load {top}
select top cell
readspice {schematic}
extract path {ext_dir}
extract no all
extract all
ext2spice lvs
ext2spice -p {ext_dir} -o {layout}
quit -noprompt
""")
    rc1, dt1 = timed_run(magic_cmd(script), out / "ext_magic.log", out)
    res = {"rc": rc1, "seconds": round(dt1, 2), "layout": str(layout), "schematic": str(schematic),
           "match": False, "property_errors": None, "result": None}
    if not layout.is_file():
        res["result"] = "no extracted netlist"
        return res
    t0 = time.monotonic()
    try:
        v = netgen_lvs(layout, schematic, top, out, "lvs_netgen")
    except InputError:
        v = {"match": False, "result": "no netgen report"}
    res["seconds"] = round(dt1 + time.monotonic() - t0, 2)
    res["report"] = str(out / "lvs_netgen.txt")
    res.update({key: v[key] for key in ("match", "property_errors", "pin_errors", "result") if key in v})
    return res


# --------------------------------------------------------------------------------------------
# Report
def write_reports(rep: dict, txt: Path, js: Path) -> None:
    js.parent.mkdir(parents=True, exist_ok=True)
    js.write_text(json.dumps(rep, indent=2, sort_keys=True) + "\n")
    m = rep["metrics"]
    lines = [f"{rep['design']} proof block: {'PASS' if rep['pass'] else 'FAIL'}", ""]
    for key in sorted(m):
        lines.append(f"  {key:50s} {m[key]}")
    for step, st in rep["steps"].items():
        lines.append("")
        lines.append(f"[{step}] rc={st.get('rc')} {st.get('seconds', '')} s")
        msgs = st.get("messages", []) + (st["errors"] if isinstance(st.get("errors"), list) else [])
        lines += [f"  {msg}" for msg in msgs]
        if step == "drc":
            for why, n in sorted(st.get("by_rule", {}).items()):
                lines.append(f"  {n:5d}  {why}")
        if step == "lvs" and st.get("result"):
            lines.append(f"  {st['result']}")
    if rep["problems"]:
        lines += ["", "problems:"] + [f"  - {p}" for p in rep["problems"]]
    txt.write_text("\n".join(lines) + "\n")


def verdict(drvs, drc_n, lvs_match: bool, rows_without_tap, placed: dict, masters: dict) -> bool:
    """The block gates: 0 detailed-route DRVs, 0 Magic DRC errors, LVS match, 0 rows without a tap
    and every logic master placed as often as the netlist holds it (None -- a step that gave no
    figure -- fails)."""
    return (drvs == 0 and drc_n == 0 and bool(lvs_match) and rows_without_tap == 0
            and all(placed.get(m) == n for m, n in masters.items()))


def run(args) -> int:
    k = kit()
    d = design(args.top, args.verilog, args.spice)
    gds, lef = Path(args.gds).resolve(), Path(args.lef).resolve()
    for f in (gds, lef):
        if not f.is_file():
            raise InputError(f"{f}: not found")
    if args.rows < 1:
        raise InputError("--rows must be at least 1")
    sizes = lef_macros(lef, d.cells)
    out = Path(args.out_dir).resolve()
    out.mkdir(parents=True, exist_ok=True)
    js = Path(args.json).resolve() if args.json else out / f"{d.top}_report.json"
    sites = core_sites(sizes, args.rows, d.masters)

    steps, problems = {}, []
    steps["openroad"] = o = step_openroad(k, d, lef, out, args.rows, sites, max(1, min(args.threads, 2)))
    drvs = o.get("route__drt__drvs")
    if o["rc"] != 0 or drvs is None:
        problems.append(f"OpenROAD failed (rc {o['rc']}), see {o['log']}")
    elif drvs != 0:
        problems.append(f"{drvs} detailed-route DRVs, see {o['log']}")
    if o.get("floorplan__rows_without_tap", 0):
        problems.append(f"{o['floorplan__rows_without_tap']} rows without a tap cell (tapcell -distance {T.TAP_PITCH:g})")
    placed = {m: o.get(f"design__instance__count__master:{m}") for m in d.masters}
    wrong = {m: n for m, n in placed.items() if n is not None and n != d.masters[m]}
    if wrong:
        problems.append("placed instances differ from the netlist: "
                        + ", ".join(f"{m} {n} (netlist {d.masters[m]})" for m, n in wrong.items()))
    drc_n, lvs = None, {"match": False}
    if (out / f"{d.top}.def").is_file() and o["rc"] == 0:
        steps["merge"] = mg = step_merge(k, d, lef, gds, out)
        if mg["ok"] and not mg["errors"]:
            steps["drc"] = dr = step_drc(k, d.top, out)
            drc_n = dr["errors"]
            if drc_n is None:
                problems.append("Magic DRC produced no count, see magic_drc.log")
            elif drc_n:
                problems.append(f"{drc_n} Magic DRC errors, see {dr['report']}")
            steps["lvs"] = lvs = step_lvs(k, d, out)
            if not lvs["match"]:
                problems.append(f"LVS: {lvs.get('result')}, see {lvs.get('report', 'ext_magic.log')}")
        else:
            problems.append("def2stream merge failed: " + "; ".join(mg["errors"] or ["see def2stream.log"]))

    metrics = {
        "route__drt__drvs": drvs,
        "drc__magic__errors": drc_n,
        "lvs__netgen__match": bool(lvs.get("match")),
        "lvs__netgen__property_errors": lvs.get("property_errors"),
        "floorplan__rows": args.rows,
        "floorplan__core_sites": sites,
        "floorplan__tap_distance_um": T.TAP_PITCH,
    }
    metrics.update({f"netlist__instance__count__master:{m}": n for m, n in d.masters.items()})
    metrics.update({key: val for key, val in o.items() if key.startswith(("design__", "floorplan__", "pdn__"))})
    rep = {
        "design": d.top,
        "pass": verdict(drvs, drc_n, bool(lvs.get("match")), o.get("floorplan__rows_without_tap"), placed,
                        d.masters),
        "inputs": {"gds": str(gds), "lef": str(lef), "verilog": str(d.verilog), "schematic": str(d.spice),
                   "cells": list(d.cells)},
        "metrics": metrics,
        "steps": steps,
        "problems": problems,
    }
    write_reports(rep, out / f"{d.top}_report.txt", js)
    print((out / f"{d.top}_report.txt").read_text(), end="")
    return 0 if rep["pass"] else 1
