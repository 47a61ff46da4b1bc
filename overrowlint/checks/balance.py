"""`overrowlint balance`: the extracted capacitance of OUT and OUTB of every dual-rail cell.

A dual-rail gate leaks its data when its two output rails (and the internal nodes the schematic pairs)
carry different capacitance: the energy drawn from the power-clock then depends on which rail rises.

Measurement, per dual-rail cell: the cell alone (flattened, copied out of the library GDS) is extracted
by Magic with coupling capacitance, in a fresh Magic process, with flows/magic/extract.tcl in its `pex`
mode (the parasitic netlist the characterisation simulates: `extract do capacitance`, `extract do
coupling`, `ext2spice lvs`, `ext2spice cthresh 0`: every capacitance kept). The values are read from
Magic's own .ext of that run (aF, six digits: each `cap` line, and each node's capacitance to the
substrate node, which Magic names after the pwell label: VNB), after checking that every C element
ext2spice wrote into the netlist equals them within its rounding (5 decimals in fF; a term below 1 aF
is written 0 there). Per net X of a pair (X, Y):
  C_X           the total: every capacitance with X on one side (to the substrate and to every other
                net, Y included);
  C_X,n         the part to each other net n (inputs, PC, VPWR, VGND, VPB, VNB, internal nodes);
  imbalance     |C_X - C_Y| / mean(C_X, C_Y) x 100 %, and signed (C_X - C_Y) / mean x 100 (> 0: X heavier);
  per net n     C_X,n - C_Y,n, as % of the pair's mean total (the rows add up to the signed imbalance)
                and as % of the mean of the two C_n.
The device junctions (the ad/pd, as/ps of the transistors on X) are reported beside, not gated:
their capacitance is in the device model, not in the extraction.

Gates (sub-checks; a finding names the cell and the pair). An imbalance over the limit that the list of
figures owed (UNMET.md; --unmet, default the repository's for orl12t) names as
balance__<cell>__<a>_<b>_imbalance_pct with the value measured now (0.01 point) is a finding labelled
owed (status OWED, "owed": true): it counts in balance__findings and the exit status like any other,
balance__owed counts the owed ones (overrowlint/unmet.py counts; `make balance` and `make check` accept
a run whose every finding is owed); one over the limit and not listed, listed with another value, or
met but still listed is a finding not owed:
  outputs  the OUT/OUTB imbalance <= LIMIT_PCT = 1 % (issue 8's goal).
  pairs    each internal-node pair the schematic pairs: imbalance <= LIMIT_PCT as well ("matched"; the
           same number: no other one is stated), every node of a pair found in the extraction.
  change   (with --baseline REPORT.json, a balance.json of an earlier run) a pair's signed imbalance
           moved by more than MARGIN_PCT = 0.1 percentage point from the baseline's.
Why 0.1 point (the margin of the fault test, and of `change`): Magic's extraction is deterministic
(the same layout gives the same numbers, bit for bit), so the measurement's own resolution is the
rounding of the .ext (six digits): per pair it is computed and reported (`resolution_pct`: half a unit
of the last digit of every term, summed; 0.0004-0.003 point on the orl12t cells). What size of
asymmetry matters: the schematic-level sensitivity is about 0.66 %NED per 0.1 fF on one output and the
goal is %NED <= 0.5, i.e. ~0.076 fF, ~2.4 % of a 3.2 fF output; the 1 % gate is ~0.21 %NED there.
0.1 point is 3.2 aF on a 3.2 fF output (~0.02 %NED, a twenty-fifth of the goal), 1.3 aF on salbuf's
1.3 fF, about three 5 nm steps of a met1 stub: over 30 times the resolution, so a change past it is
real, and below a size that matters. The 1 % gate is the pass/fail; the margin is the smallest change
the check calls a change: a met1 stub on OUT must move the imbalance by more than it.

Internal-node pairs (declared here, NODE_PAIRS: schematic node names of cells/<cell>/<cell>.spice; a
proposal to move into overrowlint/cells.py): saland2 and salxor2 pair their PC-side path nodes n1/n2
(PC-[B]-n1, PC-[BB]-n2) and their ground-side nodes g1/g2 (VGND-[B]-g1, VGND-[BB]-g2). An extracted
net is taken as a schematic node when it carries the node's name (a layout label), else when it is
the one net whose devices match the node's: the multiset of (model, gate, other channel terminal)
of the transistors whose channel touches it, ports by name and internal nets as '*'.

Dual-rail cells: orl12t (cells.py): every cell of kind "sal", pair (OUT, OUTB). Another library
(--liberty LIB, or --kit sky130_fd_sc_hd: its GDS and tt Liberty): a cell whose outputs are all in
complementary pairs (the Liberty functions evaluated on every input and state assignment: one is
the negation of the other; a ff/latch group's second variable is the negation of its first) and whose
every signal input (not a clock, not a supply) has a complement by name (X with XB, X_B, XN or X_N).
Cells with a complementary output pair but single-rail inputs (flip-flops and latches with Q/Q_N, a
tie cell HI/LO) are listed as not dual-rail; sky130_fd_sc_hd has no dual-rail cell (exit 0).

Output (-o DIR): DIR/balance.txt (one row per cell: its pairs and their imbalance; then per pair the
per-net table; then one FINDING line each), DIR/balance.json (header naming the inputs, rules and
their reasons; metrics balance__*; per-cell rows), DIR/<cell>.png per failing cell (the cell's routing
layers with the OUT and OUTB nets drawn in colour and the numbers), and DIR/magic/<cell>/ (the cell
GDS, Magic's log and .ext, the extracted netlist <cell>.spice the numbers come from). Exit 0 clean,
1 findings, 2 bad input (missing / unreadable GDS, Liberty or baseline, unknown cell, a cell that is
not dual-rail given by --cell, a report folder that cannot be written).
"""
from __future__ import annotations

import itertools
import json
import os
import re
import shutil
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .. import cells as C
from .. import template as T
from .. import unmet as U
from ..errors import InputError, NoKitError

LIMIT_PCT = 1.0        # issue 8: OUT/OUTB capacitance within 1 % (and internal-node pairs matched)
MARGIN_PCT = 0.1       # percentage point: the smallest change of a signed imbalance taken as a change (see above)
ZERO_BOUND_FF = 0.001  # ext2spice writes a capacitance below 1 aF as 0: such a term is < 0.001 fF
OUTPUT_PAIR = ("OUT", "OUTB")
# Internal-node pairs per cell (schematic node names), see the module doc.
_SAL2_PAIRS = (("n1", "n2"), ("g1", "g2"))
NODE_PAIRS: dict[str, tuple[tuple[str, str], ...]] = {
    T.cell_name("saland2"): _SAL2_PAIRS,
    T.cell_name("salxor2"): _SAL2_PAIRS,
}
COMPLEMENT_SUFFIXES = ("B", "_B", "N", "_N")   # Liberty mode: input X pairs with X + one of these
MAX_FUNCTION_VARS = 16                         # Liberty functions evaluated exhaustively up to this many variables
CHECKS = ("outputs", "pairs", "change")
KITS = {"sky130_fd_sc_hd": {"gds": T.HD_GDS, "liberty": T.HD_LIBERTY}}


# ------------------------------------------------------------------------------------ the netlist
@dataclass
class Netlist:
    """An extracted parasitic netlist (ext2spice): ports, transistors, capacitances."""
    name: str
    ports: list[str]
    devices: list[dict] = field(default_factory=list)     # {"name", "d", "g", "s", "b", "model", params}
    caps: list[tuple[str, str, float, str]] = field(default_factory=list)   # (a, b, fF, value as written)
    cap_unit_ff: float = 1.0         # unit of the written values: 1 fF (SPICE), 1e-3 (Magic .ext, aF)

    def nets(self) -> set[str]:
        out = set(self.ports)
        for d in self.devices:
            out.update((d["d"], d["g"], d["s"], d["b"]))
        for a, b, _v, _t in self.caps:
            out.update((a, b))
        return out


def _farads(v: str) -> float:
    from ..signoff.extract import farads
    try:
        return farads(v)
    except (ValueError, IndexError):
        raise InputError(f"malformed capacitance value {v!r}") from None


def parse_netlist(text: str, cell: str, path: str = "netlist") -> Netlist:
    """The .subckt `cell` of an ext2spice netlist (continuation lines joined)."""
    lines: list[str] = []
    for raw in text.splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and lines:
            lines[-1] += " " + s[1:]
        else:
            lines.append(s)
    nl = None
    for s in lines:
        w = s.split()
        head = w[0].lower()
        if head == ".subckt":
            if len(w) >= 2 and w[1] == cell:
                nl = Netlist(cell, [p for p in w[2:] if "=" not in p])
            continue
        if nl is None:
            continue
        if head == ".ends":
            return nl
        if head[0] == "x" and len(w) >= 6:
            params = {}
            for a in w[6:]:
                if "=" in a:
                    k, v = a.split("=", 1)
                    try:
                        params[k.lower()] = float(v)
                    except ValueError:
                        pass
            nl.devices.append({"name": w[0], "d": w[1], "g": w[2], "s": w[3], "b": w[4], "model": w[5], **params})
        elif head[0] == "c":
            if len(w) < 4:
                raise InputError(f"{path}: malformed capacitor line {s!r}")
            nl.caps.append((w[1], w[2], _farads(w[3]) * 1e15, w[3]))
    raise InputError(f"{path}: no complete .subckt {cell}")


def term_bound_ff(written: str, unit_ff: float = 1.0) -> float:
    """Largest rounding error (fF) of a capacitance as written: half a unit of its last digit. SPICE
    (ext2spice, unit_ff 1: '0.0242f', '45a') writes a term below 1 aF as 0: bound ZERO_BOUND_FF;
    Magic's .ext writes aF (unit_ff 1e-3: '443.902')."""
    if unit_ff == 1.0:
        v = _farads(written) * 1e15
        if v == 0.0:
            return ZERO_BOUND_FF
        body = written[:-1] if written[-1] in "fap" else written
        scale = {"f": 1.0, "a": 1e-3, "p": 1e3}.get(written[-1], 1e15)
    else:
        body, scale = written, unit_ff
    mant = body.lower().split("e", 1)
    exp = int(mant[1]) if len(mant) > 1 else 0
    dec = len(mant[0].split(".", 1)[1]) if "." in mant[0] else 0
    return 0.5 * 10 ** (exp - dec) * scale


def read_ext(text: str, path: str = "ext") -> tuple[str | None, list[tuple[str, str, float, str]]]:
    """A flat Magic .ext: the substrate node's name and every capacitance (a, b, fF, aF as written):
    the `cap` lines (coupling) and each `node` line's capacitance to the substrate."""
    sub = None
    nodes = []
    caps = []
    for n, ln in enumerate(text.splitlines(), 1):
        w = ln.split()
        if not w:
            continue
        try:
            if w[0] == "substrate":
                sub = w[1].strip('"')
            elif w[0] == "node":
                nodes.append((w[1].strip('"'), w[3]))
            elif w[0] == "cap":
                caps.append((w[1].strip('"'), w[2].strip('"'), float(w[3]) * 1e-3, w[3]))
            elif w[0] == "use":
                raise InputError(f"{path}: a hierarchical extraction (use {w[1]}): the cell was to be flat")
        except (IndexError, ValueError):
            raise InputError(f"{path}:{n}: malformed Magic .ext line {ln[:60]!r}") from None
    if sub is None:
        raise InputError(f"{path}: no substrate node in the Magic .ext")
    for name, c in nodes:
        v = float(c)
        if v != 0.0:
            caps.append((name, sub, v * 1e-3, c))
    return sub, caps


def crosscheck(spice: list[tuple[str, str, float, str]], ext: list[tuple[str, str, float, str]]) -> list[str]:
    """Pairs of nets where ext2spice's netlist and Magic's .ext disagree by more than the netlist's rounding."""
    def sums(caps):
        out = {}
        for a, b, v, _w in caps:
            if a != b:
                k = tuple(sorted((a, b)))
                out[k] = out.get(k, 0.0) + v
        return out
    sp, ex = sums(spice), sums(ext)
    bound = {}
    for a, b, _v, w in spice:
        k = tuple(sorted((a, b)))
        bound[k] = bound.get(k, 0.0) + term_bound_ff(w)
    bad = []
    for k in sorted(set(sp) | set(ex)):
        d = abs(sp.get(k, 0.0) - ex.get(k, 0.0))
        if d > bound.get(k, ZERO_BOUND_FF) + 1e-9:
            bad.append(f"{k[0]}-{k[1]}: netlist {sp.get(k, 0.0):.5f} fF, .ext {ex.get(k, 0.0):.6f} fF")
    return bad


def couplings(nl: Netlist, net: str) -> tuple[dict[str, float], float]:
    """{other net: fF} of `net` (summed over C elements), and the rounding bound of their sum (fF)."""
    out: dict[str, float] = {}
    bound = 0.0
    for a, b, v, written in nl.caps:
        if a == b or net not in (a, b):
            continue
        other = b if a == net else a
        out[other] = out.get(other, 0.0) + v
        bound += term_bound_ff(written, nl.cap_unit_ff)
    return out, bound


def junctions(nl: Netlist, net: str) -> dict:
    """Source/drain junction area (um2) and perimeter (um) of the transistors on `net`."""
    area = perim = 0.0
    n = 0
    for d in nl.devices:
        for term, a, p in (("d", "ad", "pd"), ("s", "as", "ps")):
            if d[term] == net:
                area += d.get(a, 0.0)
                perim += d.get(p, 0.0)
                n += 1
    return {"terminals": n, "area_um2": round(area, 6), "perimeter_um": round(perim, 6)}


# ------------------------------------------------------------------------------------ node matching
def _signature(devices, node: str, ports: set[str]) -> tuple:
    """(model, gate, other channel terminal) of every transistor whose channel touches `node`."""
    def name(n):
        return n if n in ports else "*"
    sig = []
    for model, d, g, s in devices:
        for a, b in ((d, s), (s, d)):
            if a == node:
                sig.append((model, name(g), name(b)))
    return tuple(sorted(sig))


def match_nodes(schematic: dict, nl: Netlist, nodes: list[str]) -> dict[str, tuple[str | None, str]]:
    """Schematic node -> (extracted net or None, how it was found / why not)."""
    ports = set(schematic["ports"])
    sdev = [(m, t[0], t[1], t[2]) for _n, t, m in schematic["devices"] if len(t) >= 4]
    xdev = [(d["model"], d["d"], d["g"], d["s"]) for d in nl.devices]
    layout_nets = {n for n in nl.nets() if n not in set(nl.ports)}
    out = {}
    for node in nodes:
        if node in ports:
            out[node] = (None, f"{node} is a port of the schematic, not an internal node")
            continue
        want = _signature(sdev, node, ports)
        if not want:
            out[node] = (None, f"{node} is on no transistor channel of the schematic")
            continue
        if node in layout_nets:
            out[node] = (node, "by its label")
            continue
        hits = sorted(n for n in layout_nets if _signature(xdev, n, ports) == want)
        if len(hits) == 1:
            out[node] = (hits[0], "by its devices")
        else:
            out[node] = (None, f"{len(hits)} extracted nets have the devices of {node}"
                               + (f" ({', '.join(hits)})" if hits else ""))
    return out


# ------------------------------------------------------------------------------------ one pair
def measure_pair(nl: Netlist, a: str, b: str, names: dict[str, str] | None = None) -> dict:
    """Totals, per-net parts and imbalance of the pair (a, b) of extracted nets."""
    names = names or {}
    ca, bound_a = couplings(nl, a)
    cb, bound_b = couplings(nl, b)
    ta, tb = sum(ca.values()), sum(cb.values())
    mean = (ta + tb) / 2
    if mean <= 0:
        raise InputError(f"{nl.name}: {a} and {b} carry no extracted capacitance")
    rows = []
    for n in sorted(set(ca) | set(cb), key=lambda n: (n in (a, b), names.get(n, n))):
        va, vb = ca.get(n, 0.0), cb.get(n, 0.0)
        label = "(each other)" if n in (a, b) else names.get(n, n)
        if n in (a, b):
            if any(r["net"] == label for r in rows):
                continue
            va = vb = ca.get(b, 0.0)
        nm = (va + vb) / 2
        rows.append({"net": label, "layout_net": n if n not in (a, b) else f"{a}-{b}",
                     "c_a_ff": round(va, 6), "c_b_ff": round(vb, 6), "delta_ff": round(va - vb, 6),
                     "pct_of_mean": round((va - vb) / mean * 100, 4),
                     "pct_of_net": round((va - vb) / nm * 100, 2) if nm > 0 else 0.0})
    signed = (ta - tb) / mean * 100
    return {"c_a_ff": round(ta, 6), "c_b_ff": round(tb, 6), "mean_ff": round(mean, 6),
            "delta_ff": round(ta - tb, 6), "signed_pct": round(signed, 4), "imbalance_pct": round(abs(signed), 4),
            "resolution_pct": round((bound_a + bound_b) / mean * 100, 4),
            "junctions": {"a": junctions(nl, a), "b": junctions(nl, b)}, "per_net": rows}


# ------------------------------------------------------------------------------------ extraction
def write_flat_cell(ly, cell: str, path: Path) -> Path:
    """The cell alone, flattened, in a small GDS (so that Magic writes one flat .ext)."""
    import klayout.db as db
    flat = ly.dup()
    c = flat.cell(cell)
    c.flatten(-1, True)
    opts = db.SaveLayoutOptions()
    opts.format = "GDS2"
    opts.gds2_write_timestamps = False
    opts.select_cell(c.cell_index())
    path.parent.mkdir(parents=True, exist_ok=True)
    flat.write(str(path), opts)
    return path


def extract(ly, cell: str, schematic: Path | None, workdir: Path) -> tuple[Path, Netlist, str]:
    """The cell alone through flows/magic/extract.tcl (pex mode, one fresh Magic process): the
    netlist's ports and transistors, with the capacitances of Magic's .ext (aF, six digits), checked
    against the C elements ext2spice wrote. Returns (netlist path, netlist, substrate node)."""
    from ..signoff.common import flow_script, magic_cmd, run_tool
    wd = workdir / cell
    if wd.exists():
        shutil.rmtree(wd)
    wd.mkdir(parents=True)
    gds = write_flat_cell(ly, cell, wd / f"{cell}.gds")
    out = (wd / f"{cell}.spice").resolve()
    log = wd / "magic.log"
    rc = run_tool(magic_cmd(flow_script("magic", "extract.tcl")), cwd=wd, log=log,
                  env={"ORL_GDS": str(gds.resolve()), "ORL_TOP": cell,
                       "ORL_SCHEM": str(schematic.resolve()) if schematic else "",
                       "ORL_MODE": "pex", "ORL_OUT": str(out)})
    ext = wd / f"{cell}.ext"
    if not out.is_file() or not ext.is_file():
        raise InputError(f"magic extraction of {cell} wrote no netlist (exit {rc}); see {log}")
    nl = parse_netlist(out.read_text(), cell, str(out))
    sub, caps = read_ext(ext.read_text(), str(ext))
    bad = crosscheck(nl.caps, caps)
    if bad:
        raise InputError(f"{cell}: the netlist {out.name} and Magic's {ext.name} disagree: {'; '.join(bad[:3])}")
    nl.caps, nl.cap_unit_ff = caps, 1e-3
    return out, nl, sub


# ------------------------------------------------------------------------------------ one cell
def figure(cell: str, a: str, b: str) -> str:
    """The UNMET.md name of one gated imbalance: balance__<cell short name>__<a>_<b>_imbalance_pct."""
    s = cell.split("__", 1)[-1]
    s = s.rsplit("_", 1)[0] if s.rsplit("_", 1)[-1].isdigit() else s
    return f"balance__{s}__{a.lower()}_{b.lower()}_imbalance_pct"


def judge(fig: str, value_pct: float, unmet_path: Path | None) -> tuple[str, str]:
    """The gate of one imbalance (<= LIMIT_PCT): PASS, FAIL, or OWED when UNMET.md lists the figure with
    the value measured now (overrowlint/unmet.py; value at 0.01 point). Without an UNMET list: PASS/FAIL."""
    met = value_pct <= LIMIT_PCT
    if unmet_path is None:
        return ("PASS" if met else "FAIL"), ""
    from .. import unmet
    return unmet.judge(fig, met, round(value_pct, 2), unmet_path)


def check_cell(ly, cell: str, outputs: list[tuple[str, str]], node_pairs, schematic: Path | None,
               workdir: Path, baseline: dict | None = None, unmet_path: Path | None = None) -> dict:
    findings: list[dict] = []

    def add(check, message, **kw):
        findings.append({"check": check, "message": message, **kw})

    netfile, nl, sub = extract(ly, cell, schematic, workdir)
    nets = nl.nets()
    names: dict[str, str] = {}
    mapping = {}
    sch = None
    if node_pairs:
        from .lefgds import parse_subckts
        if schematic is None or not schematic.is_file():
            raise InputError(f"{cell}: no schematic {schematic} (its internal-node pairs are declared)")
        subs = parse_subckts(schematic.read_text(), str(schematic))
        if cell not in subs:
            raise InputError(f"{schematic}: no .subckt {cell}")
        sch = subs[cell]
        mapping = match_nodes(sch, nl, [n for p in node_pairs for n in p])
        names = {net: node for node, (net, _how) in mapping.items() if net and net != node}
    res = {"cell": cell, "netlist": str(netfile), "substrate_node": sub, "pairs": [], "findings": findings}
    for kind, pairs in (("outputs", outputs), ("pairs", node_pairs or ())):
        for x, y in pairs:
            if kind == "outputs":
                lx, ly_ = x, y
                missing = [n for n in (x, y) if n not in nets]
                if missing:
                    add("outputs", f"{'/'.join(missing)}: no such net in the extraction (pin label missing?)",
                        pair=f"{x}/{y}")
                    continue
            else:
                (lx, hx), (ly_, hy) = mapping[x], mapping[y]
                bad = [(n, h) for n, (l_, h) in ((x, mapping[x]), (y, mapping[y])) if l_ is None]
                if bad:
                    add("pairs", f"pair {x}/{y}: " + "; ".join(f"{n} not found in the extraction: {h}" for n, h in bad),
                        pair=f"{x}/{y}")
                    continue
            m = measure_pair(nl, lx, ly_, names)
            row = {"kind": kind, "a": x, "b": y, "layout_a": lx, "layout_b": ly_, **m, "limit_pct": LIMIT_PCT}
            res["pairs"].append(row)
            row["figure"] = figure(cell, x, y)
            row["status"], why = judge(row["figure"], m["imbalance_pct"], unmet_path)
            if row["status"] in ("OWED", "FAIL"):      # an owed figure is a finding too, labelled owed
                heavy = x if m["signed_pct"] > 0 else y
                over = m["imbalance_pct"] > LIMIT_PCT
                owed = row["status"] == "OWED"
                add(kind, f"{x}/{y}: {m['c_a_ff']:.5f} / {m['c_b_ff']:.5f} fF, imbalance {m['imbalance_pct']:.3f} % "
                          + (f"> {LIMIT_PCT:g} % ({heavy} heavier by {abs(m['delta_ff']):.5f} fF)" if over else
                             f"<= {LIMIT_PCT:g} %") + (f"; {'owed: ' if owed else ''}{why}" if why else ""),
                    pair=f"{x}/{y}", **({"owed": True} if owed else {}))
            if baseline is not None:
                key = f"{x}/{y}"
                base = baseline.get(key)
                if base is None:
                    add("change", f"{key}: not in the baseline report", pair=key)
                else:
                    moved = m["signed_pct"] - base
                    row["baseline_signed_pct"] = base
                    row["change_pct"] = round(moved, 4)
                    if abs(moved) > MARGIN_PCT:
                        add("change", f"{key}: signed imbalance {m['signed_pct']:+.3f} %, baseline {base:+.3f} %: "
                                      f"moved {moved:+.3f} points (margin {MARGIN_PCT:g})", pair=key)
    if sch is not None:
        res["nodes"] = {n: {"layout_net": l_, "found": h} for n, (l_, h) in mapping.items()}
    for c in CHECKS:
        res[f"balance__{c}__findings"] = sum(1 for f in findings if f["check"] == c)
    res["balance__findings"] = len(findings)
    res["balance__owed"] = sum(1 for f in findings if f.get("owed"))
    outs = [p for p in res["pairs"] if p["kind"] == "outputs"]
    ints = [p for p in res["pairs"] if p["kind"] == "pairs"]
    res["balance__outputs__imbalance_pct"] = max((p["imbalance_pct"] for p in outs), default=None)
    res["balance__pairs__imbalance_pct"] = max((p["imbalance_pct"] for p in ints), default=None)
    return res


# ------------------------------------------------------------------------------------ Liberty mode
_FTOK = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]\.]*)|([01])|(.))")


class _Expr:
    """A Liberty boolean function (! ' & * | + ^, juxtaposition = AND, parentheses, 0 / 1)."""

    def __init__(self, text: str, where: str):
        self.toks = []
        pos = 0
        t = text.strip()
        while pos < len(t):
            m = _FTOK.match(t, pos)
            if not m or m.end() == pos:
                break
            pos = m.end()
            if m.group(1):
                self.toks.append(("id", m.group(1)))
            elif m.group(2):
                self.toks.append(("const", m.group(2) == "1"))
            elif m.group(3) and m.group(3).strip():
                self.toks.append(("op", m.group(3)))
        self.where = where
        self.i = 0
        self.tree = self._or()
        if self.i != len(self.toks):
            raise InputError(f"{where}: malformed Liberty function {text!r}")

    def _peek(self):
        return self.toks[self.i] if self.i < len(self.toks) else (None, None)

    def _or(self):
        terms = [self._xor()]
        while self._peek() in (("op", "|"), ("op", "+")):
            self.i += 1
            terms.append(self._xor())
        return ("or", terms) if len(terms) > 1 else terms[0]

    def _xor(self):
        terms = [self._and()]
        while self._peek() == ("op", "^"):
            self.i += 1
            terms.append(self._and())
        return ("xor", terms) if len(terms) > 1 else terms[0]

    def _and(self):
        terms = [self._unary()]
        while True:
            k, v = self._peek()
            if (k, v) in (("op", "&"), ("op", "*")):
                self.i += 1
                terms.append(self._unary())
            elif k in ("id", "const") or (k, v) in (("op", "!"), ("op", "(")):
                terms.append(self._unary())
            else:
                break
        return ("and", terms) if len(terms) > 1 else terms[0]

    def _unary(self):
        k, v = self._peek()
        if (k, v) == ("op", "!"):
            self.i += 1
            node = ("not", self._unary())
        elif (k, v) == ("op", "("):
            self.i += 1
            node = self._or()
            if self._peek() != ("op", ")"):
                raise InputError(f"{self.where}: malformed Liberty function (unbalanced parentheses)")
            self.i += 1
        elif k == "id":
            self.i += 1
            node = ("var", v)
        elif k == "const":
            self.i += 1
            node = ("const", v)
        else:
            raise InputError(f"{self.where}: malformed Liberty function near {v!r}")
        while self._peek() == ("op", "'"):
            self.i += 1
            node = ("not", node)
        return node

    def vars(self, node=None) -> set[str]:
        node = self.tree if node is None else node
        if node[0] == "var":
            return {node[1]}
        if node[0] == "const":
            return set()
        if node[0] == "not":
            return self.vars(node[1])
        return set().union(*(self.vars(x) for x in node[1]))

    def eval(self, env: dict[str, bool], node=None) -> bool:
        node = self.tree if node is None else node
        k = node[0]
        if k == "var":
            return env[node[1]]
        if k == "const":
            return node[1]
        if k == "not":
            return not self.eval(env, node[1])
        vals = [self.eval(env, x) for x in node[1]]
        if k == "and":
            return all(vals)
        if k == "or":
            return any(vals)
        return sum(vals) % 2 == 1


def classify_liberty(path: Path, names: list[str] | None = None) -> dict[str, dict]:
    """Per cell of a Liberty file: its complementary output pairs, input pairs and whether it is dual-rail."""
    from ..libcheck import liberty as L
    if path.is_dir():
        raise InputError(f"{path}: is a directory, not a Liberty file")
    if not path.is_file():
        raise InputError(f"{path}: no such Liberty file")
    root, _comments = L.parse(path)
    out = {}
    for cg in root.sub("cell"):
        name = cg.args[0] if cg.args else "?"
        if names and name not in names:
            continue
        where = f"{path}: cell {name}"
        outs, ins = [], []
        for p in cg.sub("pin"):
            pname = p.args[0] if p.args else "?"
            d = p.attr("direction")
            if d == "output":
                outs.append((pname, p.attr("function")))
            elif d == "input" and str(p.attr("clock", "false")).lower() != "true":
                ins.append(pname)
        neg = {}
        for g in cg.groups:
            if g.kind in ("ff", "latch") and len(g.args) == 2:
                neg[g.args[1]] = g.args[0]
        exprs = {}
        for pname, f in outs:
            if f:
                exprs[pname] = _Expr(str(f), f"{where} pin {pname}")
        comp = []
        for (p1, _f1), (p2, _f2) in itertools.combinations(outs, 2):
            if p1 in exprs and p2 in exprs and _complementary(exprs[p1], exprs[p2], neg):
                comp.append((p1, p2))
        in_pairs = []
        for x in ins:
            mate = next((x + s for s in COMPLEMENT_SUFFIXES if x + s in ins), None)
            if mate:
                in_pairs.append((x, mate))
        paired = {p for pr in in_pairs for p in pr}
        unpaired = [x for x in ins if x not in paired]
        in_comp = {p for pr in comp for p in pr}
        all_out_paired = bool(outs) and all(p in in_comp for p, _f in outs)
        dual = bool(comp) and all_out_paired and bool(in_pairs) and not unpaired
        why = ""
        if comp and not dual:
            why = ("no signal input" if not ins else
                   f"single-rail input(s) {' '.join(unpaired)}" if unpaired else
                   "an output outside the complementary pairs")
        out[name] = {"outputs": [p for p, _f in outs], "complementary_outputs": [list(c) for c in comp],
                     "inputs": ins, "input_pairs": [list(p) for p in in_pairs], "dual_rail": dual, "why_not": why}
    return out


def _complementary(e1: _Expr, e2: _Expr, neg: dict[str, str]) -> bool:
    """e2 == not e1 on every assignment of the inputs and state variables (neg: var2 -> var1 it negates)."""
    free = sorted({neg.get(v, v) for v in e1.vars() | e2.vars()})
    if len(free) > MAX_FUNCTION_VARS:
        return False
    for bits in itertools.product((False, True), repeat=len(free)):
        env = dict(zip(free, bits))
        for v2, v1 in neg.items():
            env[v2] = not env.get(v1, False)
        if e1.eval(env) == e2.eval(env):
            return False
    return True


# ------------------------------------------------------------------------------------ the check
def read_baseline(path: Path) -> dict[str, dict[str, float]]:
    """cell -> {"X/Y": signed imbalance %} of an earlier balance.json."""
    if path.is_dir():
        raise InputError(f"{path}: is a directory, not a balance report")
    if not path.is_file():
        raise InputError(f"{path}: no such baseline report")
    try:
        doc = json.loads(path.read_text())
    except (ValueError, UnicodeDecodeError) as exc:
        raise InputError(f"{path}: malformed baseline report (not JSON: {str(exc).splitlines()[0]})") from None
    if not isinstance(doc, dict) or doc.get("check") != "balance" or not isinstance(doc.get("cells"), dict):
        raise InputError(f"{path}: not a balance report (no \"check\": \"balance\" with cells)")
    out = {}
    try:
        for cell, row in doc["cells"].items():
            out[cell] = {f"{p['a']}/{p['b']}": float(p["signed_pct"]) for p in row["pairs"]}
    except (KeyError, TypeError, ValueError):
        raise InputError(f"{path}: malformed baseline report (a cell row without pairs a/b/signed_pct)") from None
    return out


def check(ly, cells: dict[str, dict], workdir: Path, baseline: dict | None = None, progress=None,
          unmet_path: Path | None = None) -> dict[str, dict]:
    """Pure check over the layout `ly`: cells = {name: {"outputs": [(x, y)], "pairs": [...], "schematic": Path|None}}."""
    out = {}
    for i, (name, spec) in enumerate(cells.items(), 1):
        if progress:
            progress(i, len(cells), name)
        base = None
        if baseline is not None:
            if name not in baseline:
                raise InputError(f"the baseline report has no cell {name}")
            base = baseline[name]
        out[name] = check_cell(ly, name, spec["outputs"], spec.get("pairs"), spec.get("schematic"), workdir, base,
                               unmet_path)
    return out


def summary(results: dict[str, dict]) -> dict:
    def mx(key):
        vals = [r[key] for r in results.values() if r.get(key) is not None]
        return max(vals) if vals else None
    m = {"balance__cells": len(results),
         "balance__cells_failing": sum(1 for r in results.values() if r["balance__findings"]),
         **U.counts("balance", sum(r["balance__findings"] for r in results.values()),
                    sum(r["balance__owed"] for r in results.values())),
         "balance__outputs__max_imbalance_pct": mx("balance__outputs__imbalance_pct"),
         "balance__pairs__max_imbalance_pct": mx("balance__pairs__imbalance_pct")}
    for c in CHECKS:
        m[f"balance__{c}__findings"] = sum(r[f"balance__{c}__findings"] for r in results.values())
    return m


def _fmt_table(rows: list[tuple]) -> list[str]:
    wid = [max(len(r[k]) for r in rows) for k in range(len(rows[0]))]
    return ["  ".join(v.ljust(wid[k]) if k == 0 else v.rjust(wid[k]) for k, v in enumerate(r)).rstrip() for r in rows]


def table(results: dict[str, dict]) -> str:
    rows = [("cell", "pair", "C_a fF", "C_b fF", "delta fF", "imbalance %", "signed %", "resolution %", "limit %", "")]
    for n, r in results.items():
        if not r["pairs"]:
            rows.append((n, "-", "-", "-", "-", "-", "-", "-", f"{LIMIT_PCT:g}", "FAIL" if r["balance__findings"] else ""))
        for p in r["pairs"]:
            rows.append((n, f"{p['a']}/{p['b']}", f"{p['c_a_ff']:.5f}", f"{p['c_b_ff']:.5f}", f"{p['delta_ff']:+.5f}",
                         f"{p['imbalance_pct']:.3f}", f"{p['signed_pct']:+.3f}", f"{p['resolution_pct']:.4f}",
                         f"{LIMIT_PCT:g}", {"PASS": "ok"}.get(p.get("status", "PASS"), p.get("status", ""))))
    lines = _fmt_table(rows)
    for n, r in results.items():
        for p in r["pairs"]:
            ja, jb = p["junctions"]["a"], p["junctions"]["b"]
            lines.append("")
            lines.append(f"{n} {p['a']}/{p['b']} ({p['layout_a']}/{p['layout_b']}): per other net "
                         f"(% of mean: the part of the signed imbalance; % of net: of that net's mean coupling)")
            sub = [("net", f"C_{p['a']} fF", f"C_{p['b']} fF", "delta fF", "% of mean", "% of net")]
            for x in p["per_net"]:
                sub.append((x["net"], f"{x['c_a_ff']:.5f}", f"{x['c_b_ff']:.5f}", f"{x['delta_ff']:+.5f}",
                            f"{x['pct_of_mean']:+.3f}", f"{x['pct_of_net']:+.1f}"))
            sub.append(("total", f"{p['c_a_ff']:.5f}", f"{p['c_b_ff']:.5f}", f"{p['delta_ff']:+.5f}",
                        f"{p['signed_pct']:+.3f}", ""))
            lines += ["  " + s for s in _fmt_table(sub)]
            lines.append(f"  junctions (device model, not gated): {p['a']} {ja['terminals']} terminals "
                         f"{ja['area_um2']:.4f} um2 {ja['perimeter_um']:.3f} um; {p['b']} {jb['terminals']} terminals "
                         f"{jb['area_um2']:.4f} um2 {jb['perimeter_um']:.3f} um")
    for n, r in results.items():
        for f in r["findings"]:
            lines.append(f"FINDING {n}: {f['check']}{' (owed: UNMET.md)' if f.get('owed') else ''}: {f['message']}")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------------ picture
def draw_png(ly, cell: str, result: dict, path: Path, size: int = 700) -> None:
    """The cell's li1 / met1 / met2 with the nets of each output pair in colour, and the numbers."""
    import klayout.db as db
    from ..plot import Canvas, Style
    from .lefgds import PROFILES, GdsCell
    prof = PROFILES[T.LIBRARY]
    g = GdsCell(ly, ly.cell(cell), prof)
    cv = Canvas(cell, [
        ("li1", Style("#b090b0", "#f0e0f0")),
        ("met1", Style("#8090b0", "#e0e8f8", 1)),
        ("met2", Style("#80a080", "#e0f0e0", 1)),
        ("a", Style("#d00000", "#ff9090", 0, 2)),
        ("b", Style("#0000d0", "#9090ff", 0, 2)),
        ("outline", Style("#000000", "#000000", 1, 2)),
        ("text", Style("#000000", "#000000", 1)),
    ], T.DBU)
    for ln in ("li1", "met1", "met2"):
        cv.add(ln, g.shapes[ln])
    cv.add("outline", g.outline)
    outs = [p for p in result["pairs"] if p["kind"] == "outputs"]
    for p in outs:
        for key, net in (("a", p["layout_a"]), ("b", p["layout_b"])):
            for ln, reg in g.net(net).items():
                if ln in ("li1", "met1", "met2"):
                    cv.add(key, reg)
    bb = g.outline.bbox() if not g.outline.is_empty() else ly.cell(cell).bbox()
    lines = [f"{p['a']} (red) / {p['b']} (blue): {p['c_a_ff']:.4f} / {p['c_b_ff']:.4f} fF, "
             f"imbalance {p['imbalance_pct']:.2f} % (limit {LIMIT_PCT:g} %)" for p in outs]
    lines += [f"{p['a']}/{p['b']}: {p['c_a_ff']:.4f} / {p['c_b_ff']:.4f} fF, {p['imbalance_pct']:.2f} %"
              for p in result["pairs"] if p["kind"] == "pairs"]
    shown = {f"{p['a']}/{p['b']}" for p in result["pairs"]}
    lines += [f"{f['check']}: {f['message'][:110]}" for f in result["findings"]
              if f["check"] == "change" or f.get("pair") not in shown][:4]
    step = 0.32
    for k, s in enumerate(lines):
        cv.text("text", s, bb.left * T.DBU, bb.bottom * T.DBU - 0.35 - k * step)
    text_w = 0.062 * max((len(s) for s in lines), default=0)      # um: the labels' width at text size 0.16
    view = db.DBox(bb.left * T.DBU - 0.3, bb.bottom * T.DBU - 0.45 - len(lines) * step,
                   max(bb.right * T.DBU, bb.left * T.DBU + text_w) + 0.3, bb.top * T.DBU + 0.3)
    aspect = view.width() / view.height()
    cv.save(path, view, max(300, int(size * min(aspect, 3.5))), size, text_size=0.16)


# ------------------------------------------------------------------------------------ command
def add_arguments(p):
    p.add_argument("gds", nargs="?", help="the library GDS (default with --kit: the kit's)")
    p.add_argument("--cells-dir", default="cells", help="orl12t schematics: DIR/<cell>/<cell>.spice (default cells)")
    p.add_argument("--liberty", help="another library: its dual-rail cells found from this Liberty file")
    p.add_argument("--kit", help="check a kit library instead: sky130_fd_sc_hd (its GDS and tt Liberty)")
    p.add_argument("--cell", action="append", default=None, help="only this cell (repeatable)")
    p.add_argument("--baseline", help="an earlier balance.json: flag a signed imbalance that moved by more than "
                                      f"{MARGIN_PCT:g} point")
    p.add_argument("--unmet", default=None,
                   help="the list of figures owed (default: the repository's UNMET.md for orl12t, none for another "
                        "library): an imbalance over the limit that it lists with the value measured now is a finding "
                        "labelled owed (balance__owed)")
    p.add_argument("-o", "--outdir", default="build/reports/balance", help="report folder (balance.txt, .json, PNGs)")


def _orl12t_cells(ly, cells_dir: Path, requested: list[str] | None) -> tuple[dict, list[str]]:
    sal = [n for n in C.SAL_CELLS if ly.cell(n) is not None]
    if requested:
        for n in requested:
            if ly.cell(n) is None:
                raise InputError(f"unknown cell {n} (not in the GDS)")
            if n not in C.SAL_CELLS:
                raise InputError(f"{n} is not a dual-rail cell (overrowlint/cells.py kind sal: {', '.join(C.SAL_CELLS)})")
        sal = list(requested)
    if not cells_dir.is_dir():
        raise InputError(f"{cells_dir}: no such schematic folder")
    spec = {}
    for n in sal:
        sp = cells_dir / n / f"{n}.spice"
        if not sp.is_file():
            raise InputError(f"{sp}: no such schematic")
        spec[n] = {"outputs": [OUTPUT_PAIR], "pairs": NODE_PAIRS.get(n, ()), "schematic": sp}
    others = sorted(c.name for c in ly.top_cells() if c.name not in spec)
    return spec, others


def run(args) -> int:
    from ..gdsio import read_gds
    gds = Path(args.gds) if args.gds else None
    liberty = Path(args.liberty) if args.liberty else None
    library = T.LIBRARY
    if args.kit:
        if args.kit not in KITS:
            raise InputError(f"unknown kit library {args.kit} (known: {', '.join(KITS)})")
        kf = {k: T.kit_path(*v) for k, v in KITS[args.kit].items()}
        for p in kf.values():
            if not p.is_file():
                raise NoKitError(f"{p} is missing (set PDK_ROOT)")
        gds, liberty, library = gds or kf["gds"], liberty or kf["liberty"], args.kit
    if gds is None:
        raise InputError("no GDS given")
    baseline = read_baseline(Path(args.baseline)) if args.baseline else None
    out = Path(args.outdir)
    if out.exists() and not out.is_dir():
        raise InputError(f"{out}: exists and is not a folder")
    ly = read_gds(gds, T.DBU)
    classes = None
    if liberty is not None:
        if library == T.LIBRARY:
            library = liberty.stem
        classes = classify_liberty(liberty)
        if args.cell:
            for n in args.cell:
                if n not in classes:
                    raise InputError(f"unknown cell {n} (not in {liberty})")
                if not classes[n]["dual_rail"]:
                    raise InputError(f"{n} is not a dual-rail cell ({classes[n]['why_not'] or 'no complementary outputs'})")
        spec = {n: {"outputs": [tuple(p) for p in c["complementary_outputs"]], "pairs": (), "schematic": None}
                for n, c in sorted(classes.items()) if c["dual_rail"] and (not args.cell or n in args.cell)}
        for n in spec:
            if ly.cell(n) is None:
                raise InputError(f"dual-rail cell {n} of {liberty} is not in {gds}")
        others = []
    else:
        spec, others = _orl12t_cells(ly, Path(args.cells_dir), args.cell)
    try:
        out.mkdir(parents=True, exist_ok=True)
        for old in out.glob("*.png"):
            old.unlink()
        if (out / "magic").exists():
            shutil.rmtree(out / "magic")
    except OSError as exc:
        raise InputError(f"{out}: cannot write the report: {exc.strerror}") from None
    if not os.access(out, os.W_OK | os.X_OK):
        raise InputError(f"{out}: the report folder is not writable")

    def progress(i, n, name):
        print(f"overrowlint balance: cell {i} of {n} ({name})", file=sys.stderr, flush=True)

    if spec:      # the kit and Magic before any work (a missing kit: one 'nokit' line)
        from ..signoff.common import flow_script, magic_cmd
        magic_cmd(flow_script("magic", "extract.tcl"))
    if baseline is not None:
        for n in spec:
            if n not in baseline:
                raise InputError(f"{args.baseline}: the baseline report has no cell {n}")
    if args.unmet is not None:
        unmet_path = Path(args.unmet)
        if not unmet_path.is_file():
            raise InputError(f"{unmet_path}: no such UNMET list")
    else:
        unmet_path = U.UNMET if library == T.LIBRARY else None
    results = check(ly, spec, out / "magic", baseline, progress, unmet_path)
    for n, r in results.items():
        if r["balance__findings"]:
            draw_png(ly, n, r, out / f"{n}.png")
            r["png"] = f"{n}.png"
        r["netlist"] = os.path.relpath(r["netlist"], out)
    summ = summary(results)
    doc = {"check": "balance", "library": library, "gds": str(gds),
           "liberty": str(liberty) if liberty else None,
           "cells_dir": None if liberty else str(args.cells_dir),
           "baseline": str(args.baseline) if args.baseline else None,
           "unmet": str(unmet_path) if unmet_path else None,
           "extraction": "Magic (kit sky130A.magicrc), flows/magic/extract.tcl mode pex: extract do capacitance + "
                         "coupling, ext2spice lvs, cthresh 0, rthresh 0; one fresh process per flattened cell; values "
                         "from its .ext (aF, 6 digits), checked against the netlist's C elements",
           "rules": {"outputs": f"|C_OUT - C_OUTB| / mean <= {LIMIT_PCT:g} % (issue 8 goal)",
                     "pairs": f"each declared internal-node pair: imbalance <= {LIMIT_PCT:g} % (issue 8: matched)",
                     "change": f"with --baseline: |signed - baseline signed| <= {MARGIN_PCT:g} point",
                     "margin": (f"{MARGIN_PCT:g} point: 3.2 aF on a 3.2 fF output, ~0.02 %NED at ~0.66 %NED per 0.1 fF "
                                "(a 25th of the 0.5 %NED goal); over 30x the extraction's resolution (deterministic; "
                                ".ext rounding, per pair resolution_pct)")},
           "limit_pct": LIMIT_PCT, "margin_pct": MARGIN_PCT,
           "node_pairs": {n: [list(p) for p in s["pairs"]] for n, s in spec.items() if s["pairs"]},
           "node_pairs_source": "overrowlint/checks/balance.py NODE_PAIRS (schematic node names)",
           "dual_rail_source": (f"{liberty}: complementary output functions, complement-named inputs"
                                if liberty else "overrowlint/cells.py kind sal, outputs OUT/OUTB"),
           "metrics": summ, "cells": results}
    head = [f"# balance: {library}, GDS {gds}; "
            + (f"dual-rail cells from {liberty}" if liberty else "dual-rail cells: cells.py kind sal (OUT/OUTB)"),
            f"# extraction: {doc['extraction']}",
            f"# gate: imbalance |C_a - C_b| / mean <= {LIMIT_PCT:g} % for OUT/OUTB and each internal pair "
            f"(NODE_PAIRS); change margin {MARGIN_PCT:g} point" + (f" against {args.baseline}" if args.baseline else "")]
    if classes is not None:
        comp = {n: c for n, c in sorted(classes.items()) if c["complementary_outputs"] and not c["dual_rail"]}
        doc["complementary_not_dual_rail"] = comp
        doc["metrics"]["balance__complementary_not_dual_rail"] = len(comp)
        head.append(f"# {len(spec)} dual-rail cell(s) in {len(classes)} Liberty cells; {len(comp)} cell(s) with a "
                    "complementary output pair but not dual-rail (not measured):")
        head += [f"#   {n}: outputs {'/'.join(c['complementary_outputs'][0])}, {c['why_not']}" for n, c in comp.items()]
    if others:
        doc["not_dual_rail"] = others
        head.append(f"# not dual-rail (not measured): {' '.join(others)}")
    (out / "balance.json").write_text(json.dumps(doc, indent=1, sort_keys=True) + "\n")
    body = table(results) if results else "no dual-rail cell: nothing to measure\n"
    (out / "balance.txt").write_text("\n".join(head) + "\n" + body + "".join(f"{k} {v}\n" for k, v in summ.items()))
    print(f"overrowlint balance: {summ['balance__cells']} dual-rail cell(s), {summ['balance__cells_failing']} failing, "
          f"{summ['balance__findings']} findings ({summ['balance__owed']} owed: UNMET.md; "
          + ", ".join(f"{c} {summ[f'balance__{c}__findings']}" for c in CHECKS)
          + f"); max OUT/OUTB imbalance {summ['balance__outputs__max_imbalance_pct']} %; report {out / 'balance.json'}")
    return 1 if summ["balance__findings"] else 0
