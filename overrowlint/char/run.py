"""Characterise one orl12t SAL cell at the corners: ngspice runs -> measured results (JSON-able)."""
from __future__ import annotations

from pathlib import Path

from .. import template as T
from ..errors import InputError
from . import bench as B
from . import measure as M
from . import spice

CELL = T.cell_name("salbuf", 1)
ROOT = Path(__file__).resolve().parents[2]
SCHEMATIC = ROOT / "cells" / CELL / f"{CELL}.spice"
PEX = Path("build/extract") / f"{CELL}_pex.spice"


def default_dut() -> Path:
    """The parasitic extraction when another helper has produced it, else the schematic."""
    pex = ROOT / PEX
    return pex if pex.is_file() else SCHEMATIC


def check_dut(dut: Path, cell: str = CELL) -> None:
    dut = Path(dut)
    if not dut.is_file():
        raise InputError(f"{dut}: netlist not found")
    text = dut.read_text(errors="replace").lower()
    if f".subckt {cell.lower()}" not in text:
        raise InputError(f"{dut}: no .subckt {cell}")


def cell_area(gds: Path | None, cell: str = CELL) -> float:
    """Cell area (um^2) from its prBoundary; from the GDS file if given, else from the generator."""
    import klayout.db as kdb
    if gds is not None:
        gds = Path(gds)
        if not gds.is_file():
            raise InputError(f"{gds}: GDS not found")
        layout = kdb.Layout()
        layout.read(str(gds))
    else:
        from ..gen import library
        layout = library.build([cell])
    c = layout.cell(cell)
    if c is None:
        raise InputError(f"{cell} not in the layout")
    li = layout.find_layer(*T.L_PRBOUNDARY)
    box = c.bbox_per_layer(li) if li is not None else c.bbox()
    if box.empty():
        box = c.bbox()
    return box.width() * layout.dbu * box.height() * layout.dbu


def simulate(corners, dut: Path, work: Path, insts=None) -> dict[str, M.Corner]:
    """One ngspice session per corner, the corners side by side (one thread each)."""
    check_dut(dut)
    insts = insts if insts is not None else B.instances()
    decks, raws = [], []
    for corner in corners:
        if corner not in T.CORNERS:
            raise InputError(f"unknown corner {corner!r} (known: {', '.join(T.CORNERS)})")
        d, r = B.write_decks(Path(work) / corner, corner, dut, insts)
        decks.append(d)
        raws.append(r)
    spice.run(decks, [r[-1] for r in raws])
    return {corner: _Multi(corner, [spice.read_raw(f) for f in r], insts) for corner, r in zip(corners, raws)}


class _Multi:
    """Measurements on the transients of a corner (Liberty benches, energy benches)."""

    def __init__(self, corner, raws, insts):
        self.corner = corner
        self.v = T.CORNERS[corner]["vdd"]
        self.parts = []
        for raw in raws:
            sub = [i for i in insts if f"v(out_{i.name})" in raw]
            self.parts.append(M.Corner(corner, self.v, raw, sub))

    def part(self, kind) -> M.Corner:
        for p in self.parts:
            if kind in p.byk:
                return p
        raise InputError(f"{self.corner}: no {kind} bench in the run")


def results(corner: str, mc: _Multi, dut: Path, area: float | None) -> dict:
    """Measured results of one corner, in Liberty units (ns, pF) and report units (fJ, V)."""
    v = mc.v
    ep = mc.part("energy")
    energy = {it.name: ep.energy(it) for it in ep.byk["energy"]}
    func = ep.functional()
    hi = min(c["hi_rail_min"] for c in func)
    lo = max(max(c["lo_rail_max"], 0.0) for c in func)
    res = {"corner": corner, "vdd": v, "temp": T.CORNERS[corner]["temp"], "lib": T.CORNERS[corner]["lib"],
           "dut": str(dut), "dut_name": Path(dut).name, "area_um2": area,
           "energy": energy, "functional": func,
           "swing": {"hi_min_v": hi, "lo_max_v": lo, "hi_min_frac": hi / v, "lo_max_frac": lo / v,
                     "hi_req_frac": M.HI_FRAC, "lo_req_frac": M.LO_FRAC}}
    try:
        lp = mc.part("delay")
    except InputError:
        return res
    dl = lp.delays()
    nr, nl = len(B.RAMPS_NS), len(B.LOADS_FF)
    d = {"pc_transition_ns": [round((B.SLEW_HI - B.SLEW_LO) * r, 6) for r in B.RAMPS_NS],
         "pc_quarter_ns": list(B.RAMPS_NS), "load_pf": [c / 1000 for c in B.LOADS_FF]}
    for rail, bit in (("out", 1), ("outb", 0)):
        d[f"{rail}_delay_ns"] = [[dl[(i, j)][bit]["delay"] / B.NS for j in range(nl)] for i in range(nr)]
        d[f"{rail}_transition_ns"] = [[dl[(i, j)][bit]["slew"] / B.NS for j in range(nl)] for i in range(nr)]
    res["delay"] = d
    for kind in ("setup", "hold"):
        con = lp.constraints(kind)
        res[kind] = {str(b): [con[(i, b)][0] / B.NS for i in range(nr)] for b in (1, 0)}
        res[kind + "_status"] = {str(b): [con[(i, b)][1] for i in range(nr)] for b in (1, 0)}
        bad = [k for k, v in con.items() if v[1] == "fails-at-nominal"]
        if bad:
            res[kind + "_fails_at_nominal"] = [list(k) for k in bad]
    pins = lp.pins()
    res["pins"] = {k + "_pf": pins[k] / 1e-12 for k in pins}
    return res


def functional_mismatches(res: dict, model_samples: list[dict]) -> list[str]:
    """Compare ngspice hold samples with the Verilog model's samples, cycle by cycle."""
    bad = []
    spice_s = [(c["inst"], c["k"], c["out"], c["outb"]) for c in res["functional"]]
    model = {(m["inst"], m["k"]): (m["out"], m["outb"]) for m in model_samples}
    for inst, k, o, ob in spice_s:
        mo = model.get((inst, k))
        if mo is None:
            bad.append(f"{inst} cycle {k}: no model sample")
        elif (o, ob) != mo:
            bad.append(f"{res['corner']} {inst} cycle {k}: ngspice OUT/OUTB={o}{ob}, model {mo[0]}{mo[1]}")
    return bad


def stats_table(res: dict) -> list[tuple[str, float]]:
    """Flat metric rows of a corner: char__<corner>__<name>."""
    c = res["corner"]
    rows = []
    for name, e in res["energy"].items():
        tag = name[1:]  # e10m -> 10m
        rows += [(f"char__{c}__eav_fj__{tag}hz", e["eav_fj"]), (f"char__{c}__ned_pct__{tag}hz", e["ned_pct"]),
                 (f"char__{c}__nsd_pct__{tag}hz", e["nsd_pct"]),
                 (f"char__{c}__energy_noise_fj__{tag}hz", e["repeat_spread_fj"])]
    rows += [(f"char__{c}__swing_hi_frac", res["swing"]["hi_min_frac"]),
             (f"char__{c}__swing_lo_frac", res["swing"]["lo_max_frac"])]
    if "delay" in res:
        d = res["delay"]
        i = B.RAMPS_NS.index(B.NOM_RAMP_NS)
        j = B.LOADS_FF.index(B.NOM_LOAD_FF)
        rows += [(f"char__{c}__out_rise_delay_ps", d["out_delay_ns"][i][j] * 1000),
                 (f"char__{c}__outb_rise_delay_ps", d["outb_delay_ns"][i][j] * 1000),
                 (f"char__{c}__out_transition_ps", d["out_transition_ns"][i][j] * 1000),
                 (f"char__{c}__setup_ps", max(res["setup"]["1"][i], res["setup"]["0"][i]) * 1000),
                 (f"char__{c}__hold_ps", max(res["hold"]["1"][i], res["hold"]["0"][i]) * 1000),
                 (f"char__{c}__cap_a_ff", res["pins"]["A_pf"] * 1000),
                 (f"char__{c}__cap_pc_ff", res["pins"]["PC_pf"] * 1000)]
    return rows
