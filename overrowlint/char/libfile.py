"""Liberty view of orl12t SAL cells: writer (from measured corner results), reader and comparator.

Timing model (an adiabatic stage is a clocked element of its power-clock PC):
  * PC is a clock pin; the clock edge is the 50 % point of the PC evaluate ramp.
  * OUT and OUTB carry `timing_type : rising_edge; related_pin : "PC"` arcs.
    cell_rise / rise_transition of a rail: PC 50 % -> that rail 50 %, and its 10-90 % ramp, in a cycle
    where the rail carries the bit. A rail of a dual-rail return-to-zero pair never falls on the PC
    rising edge (it returned to zero in the previous recover/idle); the value 0 on OUT is resolved when
    the complementary rail OUTB rises, so cell_fall / fall_transition of OUT are the rise figures of OUTB
    (and those of OUTB are OUT's).
  * every input rail (A / AB, B / BB): setup_rising and hold_rising against PC; rise_constraint of A =
    the bit 1 (A carries it), fall_constraint of A = the bit 0 (AB carries it); AB mirrored. Table
    index: PC transition (index_1) x the load of the cell's own output (index_2,
    related_out_total_output_net_capacitance with related_output_pin OUT): whether the stage settles
    in time depends on what it drives, and a constraint taken at the largest load alone would hold every
    smaller load to it. Characterised with that load on each of OUT and OUTB (a dual-rail pair drives the
    two rails of the same fan-out); STA reads OUT's load (OpenSTA takes one related output pin per
    timing group). Multi-input cells: worst over the other inputs' values (see the file header).
Units: ns, pF, V. Transitions 10-90 % of VPC; delays at 50 %.
"""
from __future__ import annotations

from pathlib import Path

from .. import cells as CL
from .. import template as T
from ..errors import InputError
from . import bench as B

TIME_ABS_NS = 0.0005      # 0.5 ps
REL = 0.01


def lib_name(corner: str) -> str:
    """The kit's naming rule (sky130_fd_sc_hd__ff_n40C_1v95): <library>__<corner>_<temp>C_<vdd>, the
    temperature in whole degrees, three digits, or 'n' and two digits below zero; the supply with 'v'
    for the decimal point, two decimals: orl12t__tt_025C_1v80, orl12t__ss_100C_1v60, orl12t__ff_n40C_1v95."""
    if corner not in T.CORNERS:
        raise InputError(f"unknown corner {corner!r} (known: {', '.join(T.CORNERS)})")
    c = T.CORNERS[corner]
    v = f"{c['vdd']:.2f}".replace(".", "v")
    t = int(round(c["temp"]))
    temp = f"n{-t:02d}" if t < 0 else f"{t:03d}"
    return f"{T.LIBRARY}__{corner}_{temp}C_{v}"


def lib_corner(path) -> str:
    """The corner of a Liberty file of ours, from its file name (lib_name's rule)."""
    name = Path(path).name
    for corner in T.CORNERS:
        if name == f"{lib_name(corner)}.lib":
            return corner
    raise InputError(f"{path}: not named after a corner of template.CORNERS "
                     f"({', '.join(lib_name(c) + '.lib' for c in T.CORNERS)})")


def lib_path(libdir: Path, corner: str) -> Path:
    return Path(libdir) / f"{lib_name(corner)}.lib"


def _row(vals, fmt="{:.5f}"):
    return '"' + ", ".join(fmt.format(v) for v in vals) + '"'


def _table(name, tmpl, idx1, rows, idx2=None, ind="        ", fmt="{:.5f}", ifmt="{:.5f}"):
    out = [f"{ind}{name} ({tmpl}) {{", f"{ind}  index_1 ({_row(idx1, ifmt)});"]
    if idx2 is not None:
        out.append(f"{ind}  index_2 ({_row(idx2, ifmt)});")
        out.append(f"{ind}  values ({', '.join(_row(r, fmt) for r in rows)});")
    else:
        out.append(f"{ind}  values ({_row(rows)});")
    out.append(f"{ind}}}")
    return out


# A constraint value that is not a measurement is stated in a comment in its timing group, one line per
# table point, in this form (overrowlint libcheck reads the BOUND lines):
#   BOUND cell=<cell> pin=<pin> timing_type=<setup_rising|hold_rising> table=<rise|fall>_constraint
#     index_1=<PC transition> index_2=<related output load> value=<the table's value>: ...      the cell never failed inside the sweep: the value is the sweep's end,
#                                       an upper bound of the constraint
#   FAILS-AT-NOMINAL cell=... (same keys): the cell misses the swing criteria even at nominal input timing;
#                                       the value is the full quarter period (UNMET.md)
BOUND_WORDS = {"bound": "BOUND", "fails-at-nominal": "FAILS-AT-NOMINAL"}
_BOUND_WHY = {"bound": "not a measurement: the cell never failed inside the sweep (input {shift:g} Q off nominal); "
                       "the constraint is at most this value",
              "fails-at-nominal": "not a measurement: the cell misses the swing criteria even at nominal input "
                                  "timing; the value is the quarter period"}


def status_line(cell: str, pin: str, kind: str, table: str, index: float, load: float, value: float,
                status: str) -> str:
    """The statement of one constraint table point that is not a measurement (see BOUND_WORDS)."""
    shift = max(B.SETUP_SHIFTS if kind == "setup" else B.HOLD_SHIFTS)
    return (f"{BOUND_WORDS[status]} cell={cell} pin={pin} timing_type={kind}_rising table={table} "
            f"index_1={index:.5f} index_2={load:.5f} value={value:.5f}: {_BOUND_WHY[status].format(shift=shift)}")


def status_points(con: dict, status: dict, tr, loads, b: int):
    """(index_1, index_2, value, status) of every point of one constraint table (bit b) that is not a
    measurement."""
    return [(idx, ld, val, st) for idx, vrow, srow in zip(tr, con[str(b)], status[str(b)])
            for ld, val, st in zip(loads, vrow, srow) if st in BOUND_WORDS]


def _status_notes(cell, pin, kind, con: dict, status: dict, bit: int, tr, loads, ind="        ") -> list[str]:
    out = []
    for table, b in (("rise_constraint", bit), ("fall_constraint", 1 - bit)):
        for idx, ld, val, st in status_points(con, status, tr, loads, b):
            out.append(f"{ind}/* {status_line(cell, pin, kind, table, idx, ld, val, st)} */")
    return out


def _cell_group(cell: str, r: dict, tr, loads, ind="        ") -> list[str]:
    """The cell (...) group of one SAL cell from its measured results."""
    c = CL.get(cell)
    d = r["delay"]
    L = [f"  cell ({cell}) {{",
         f"    area : {r['area_um2']:.4f};",
         "    pg_pin (VPWR) { voltage_name : VPWR; pg_type : primary_power; }",
         "    pg_pin (VGND) { voltage_name : VGND; pg_type : primary_ground; }",
         "    pg_pin (VPB) { voltage_name : VPB; pg_type : nwell; physical_connection : device_layer; }",
         "    pg_pin (VNB) { voltage_name : VNB; pg_type : pwell; physical_connection : device_layer; }",
         "    pin (PC) {", "      direction : input;", "      clock : true;",
         f"      capacitance : {r['pins']['PC_pf']:.6f};",
         '      related_power_pin : "VPWR";', '      related_ground_pin : "VGND";', "    }"]
    tmpl_c = f"orl12t_constraint_{len(tr)}x{len(loads)}"
    for x, (p1, p0) in zip(c.inputs, c.pairs):
        for pin, bit in ((p1, 1), (p0, 0)):
            L += [f"    pin ({pin}) {{", "      direction : input;",
                  f"      capacitance : {r['pins'][pin + '_pf']:.6f};",
                  '      related_power_pin : "VPWR";', '      related_ground_pin : "VGND";']
            for kind in ("setup", "hold"):
                con = r[kind][x]
                L += ["      timing () {", '        related_pin : "PC";', '        related_output_pin : "OUT";',
                      f"        timing_type : {kind}_rising;"]
                L += _status_notes(cell, pin, kind, con, r[kind + "_status"][x], bit, tr, loads)
                L += _table("rise_constraint", tmpl_c, tr, con[str(bit)], loads, ind=ind)
                L += _table("fall_constraint", tmpl_c, tr, con[str(1 - bit)], loads, ind=ind)
                L += ["      }"]
            L += ["    }"]
    tmpl_d = f"orl12t_delay_{len(tr)}x{len(loads)}"
    # The cell is specified up to the largest load of the index (B.NOM_LOAD_FF; see bench.LOADS_FF).
    cmax = B.NOM_LOAD_FF * B.FF / 1e-12
    for pin, own, other in (("OUT", "out", "outb"), ("OUTB", "outb", "out")):
        L += [f"    pin ({pin}) {{", "      direction : output;", f"      max_capacitance : {cmax:.6f};",
              '      related_power_pin : "VPWR";', '      related_ground_pin : "VGND";',
              "      timing () {", '        related_pin : "PC";', "        timing_type : rising_edge;"]
        L += _table("cell_rise", tmpl_d, tr, d[f"{own}_delay_ns"], loads, ind)
        L += _table("rise_transition", tmpl_d, tr, d[f"{own}_transition_ns"], loads, ind)
        L += _table("cell_fall", tmpl_d, tr, d[f"{other}_delay_ns"], loads, ind)
        L += _table("fall_transition", tmpl_d, tr, d[f"{other}_transition_ns"], loads, ind)
        L += ["      }", "    }"]
    L += ["  }"]
    return L


# ---- CMOS cells (cells.CMOS_CELLS), measured by overrowlint/char/cmos.py -------------------------
CMOS_IDX = "{:.7f}"   # index points of the CMOS tables as measured (1.3352 fF needs 7 decimals in pF)


def cmos_templates(r: dict) -> list[str]:
    """The table templates of the CMOS cells (input transition x output load)."""
    tr, ld = r["trans_ns"], r["loads_pf"]
    n = f"{len(tr)}x{len(ld)}"
    return [f"  lu_table_template (orl12t_cmos_delay_{n}) {{",
            "    variable_1 : input_net_transition;", "    variable_2 : total_output_net_capacitance;",
            f"    index_1 ({_row(tr, CMOS_IDX)});", f"    index_2 ({_row(ld, CMOS_IDX)});", "  }",
            f"  power_lut_template (orl12t_cmos_power_{n}) {{",
            "    variable_1 : input_transition_time;", "    variable_2 : total_output_net_capacitance;",
            f"    index_1 ({_row(tr, CMOS_IDX)});", f"    index_2 ({_row(ld, CMOS_IDX)});", "  }"]


def cmos_cell_group(cell: str, r: dict, ind: str = "        ") -> list[str]:
    """The cell (...) group of one static CMOS cell (one input A, output Y = f(A)) from cmos.measure()
    (+ "area_um2"): a combinational A->Y arc (timing_sense from the function), internal power, pin
    capacitances, leakage per input state and the cell's leakage (the max over the states), limits."""
    c = CL.get(cell)
    tr, ld = r["trans_ns"], r["loads_pf"]
    n = f"{len(tr)}x{len(ld)}"
    t, a = r["tables"], r["pin_A"]
    inv = c.evaluate((0,)) == 1
    L = [f"  cell ({cell}) {{",
         f"    area : {r['area_um2']:.4f};",
         f"    cell_leakage_power : {r['cell_leakage_nw']:.6g};",
         *[f'    leakage_power () {{ when : "{w}"; value : {v:.6g}; }}' for w, v in r["leakage_nw"].items()],
         '    pg_pin (VPWR) { voltage_name : VPWR; pg_type : primary_power; }',
         '    pg_pin (VGND) { voltage_name : VGND; pg_type : primary_ground; }',
         '    pg_pin (VPB) { voltage_name : VPB; pg_type : nwell; physical_connection : device_layer; }',
         '    pg_pin (VNB) { voltage_name : VNB; pg_type : pwell; physical_connection : device_layer; }',
         "    pin (A) {", "      direction : input;",
         f"      capacitance : {a['capacitance']:.6f};",
         f"      rise_capacitance : {a['rise_capacitance']:.6f};",
         f"      fall_capacitance : {a['fall_capacitance']:.6f};",
         f"      max_transition : {r['max_transition_ns']:.5f};",
         '      related_power_pin : "VPWR";', '      related_ground_pin : "VGND";', "    }",
         "    pin (Y) {", "      direction : output;",
         f'      function : "{"!A" if inv else "A"}";',
         f"      max_capacitance : {r['max_capacitance_pf']:.6f};",
         f"      max_transition : {r['max_transition_ns']:.5f};",
         '      related_power_pin : "VPWR";', '      related_ground_pin : "VGND";',
         "      timing () {", '        related_pin : "A";',
         f"        timing_sense : {'negative_unate' if inv else 'positive_unate'};",
         "        timing_type : combinational;"]
    for g in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        L += _table(g, f"orl12t_cmos_delay_{n}", tr, t[g], ld, ind, ifmt=CMOS_IDX)
    L += ["      }", "      internal_power () {", '        related_pin : "A";']
    for g in ("rise_power", "fall_power"):
        L += _table(g, f"orl12t_cmos_power_{n}", tr, t[g], ld, ind, "{:.7f}", CMOS_IDX)   # pJ: small, signed
    L += ["      }", "    }", "  }"]
    return L


def write(res: dict, path: Path, cells: list[str] | None = None, cmos: dict[str, dict] | None = None) -> Path:
    """Write the Liberty file of one corner from its measured results (run.results): every SAL cell,
    and the CMOS cells of `cmos` ({cell: cmos.measure() + area_um2} of the same corner)."""
    corner = res["corner"]
    c = T.CORNERS[corner]
    name = lib_name(corner)
    cells = cells or list(res["cells"])
    d0 = res["cells"][cells[0]]["delay"]
    tr = d0["pc_transition_ns"]
    loads = d0["load_pf"]
    duts = ", ".join([res["cells"][x]["dut_name"] for x in cells] + [r["dut_name"] for r in (cmos or {}).values()])
    L = [f"/* {name}: generated by `overrowlint char` from ngspice runs of {duts}.",
         f" * Corner {corner}: kit lib '{c['lib']}', PC peak {c['vdd']} V, {c['temp']} C, RC extraction "
         f"{res.get('rc', c['rc'])}.",
         " * Power-clock: trapezoidal, four phases of a quarter period each; PC transition index = 10-90 %",
         " * of the evaluate ramp (0.8 x quarter period).",
         " * Multi-input cells: per table point, cell_rise/rise_transition of a rail are the WORST (largest)",
         " * delay/transition over the input vectors in which that rail carries the bit (cell_fall/",
         " * fall_transition: those of the complementary rail); setup_rising/hold_rising of an input rail are",
         " * the worst over the other inputs' values, per PC transition and load of the cell's own output",
         " * (related_output_pin OUT; characterised with that load on each of OUT and OUTB). A setup/hold value",
         " * that is not a measurement (a BOUND of the characteriser's sweep, or FAILS-AT-NOMINAL) is stated so",
         " * in a comment of its timing group.",
         *([" * Static CMOS cells (" + ", ".join(cmos) + "): combinational A -> Y arcs, input transition",
            " * (10-90 %) x load tables; internal power in pJ per transition; leakage per input state,",
            " * cell_leakage_power = the max over the states (overrowlint/char/cmos.py)."] if cmos else []),
         " * Do not edit: regenerate. */",
         f"library ({name}) {{",
         "  delay_model : table_lookup;",
         '  time_unit : "1ns";', '  voltage_unit : "1V";', '  current_unit : "1mA";',
         '  pulling_resistance_unit : "1kohm";', '  leakage_power_unit : "1nW";',
         "  capacitive_load_unit (1, pf);",
         "  input_threshold_pct_rise : 50;", "  input_threshold_pct_fall : 50;",
         "  output_threshold_pct_rise : 50;", "  output_threshold_pct_fall : 50;",
         f"  slew_lower_threshold_pct_rise : {B.SLEW_LO * 100:.0f};",
         f"  slew_upper_threshold_pct_rise : {B.SLEW_HI * 100:.0f};",
         f"  slew_lower_threshold_pct_fall : {B.SLEW_LO * 100:.0f};",
         f"  slew_upper_threshold_pct_fall : {B.SLEW_HI * 100:.0f};",
         "  nom_process : 1;", f"  nom_voltage : {c['vdd']};", f"  nom_temperature : {c['temp']};",
         f"  operating_conditions ({name}) {{",
         f"    process : 1; voltage : {c['vdd']}; temperature : {c['temp']};", "  }",
         f"  default_operating_conditions : {name};",
         f"  voltage_map (VPWR, {c['vdd']});", f"  voltage_map (VPB, {c['vdd']});",
         "  voltage_map (VGND, 0);", "  voltage_map (VNB, 0);",
         f"  lu_table_template (orl12t_delay_{len(tr)}x{len(loads)}) {{",
         "    variable_1 : input_net_transition;", "    variable_2 : total_output_net_capacitance;",
         f"    index_1 ({_row(tr)});", f"    index_2 ({_row(loads)});", "  }",
         f"  lu_table_template (orl12t_constraint_{len(tr)}x{len(loads)}) {{",
         "    variable_1 : related_pin_transition;", "    variable_2 : related_out_total_output_net_capacitance;",
         f"    index_1 ({_row(tr)});", f"    index_2 ({_row(loads)});", "  }"]
    cmos = cmos or {}
    if cmos:
        L += cmos_templates(next(iter(cmos.values())))
    for cell in cells:
        L += _cell_group(cell, res["cells"][cell], tr, loads)
    for cell, r in cmos.items():
        L += cmos_cell_group(cell, r)
    L += ["}"]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(L) + "\n")
    return path


# ---- reading ---------------------------------------------------------------------------------
def parse(path: str | Path):
    from liberty.parser import parse_liberty
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: Liberty file not found")
    try:
        return parse_liberty(path.read_text(errors="replace"))
    except Exception as exc:  # the parser raises its own types
        msg = str(exc).splitlines()[0] if str(exc) else type(exc).__name__
        raise InputError(f"{path}: malformed Liberty: {msg}") from None


def _nums(value) -> list[float] | None:
    items = value if isinstance(value, list) else [value]
    out = []
    for it in items:
        if isinstance(it, (int, float)) and not isinstance(it, bool):
            out.append(float(it))
            continue
        s = str(it).strip().strip('"')
        for part in s.split(","):
            try:
                out.append(float(part))
            except ValueError:
                return None
    return out


def figures(lib) -> dict[str, object]:
    """Flatten a parsed Liberty: path -> list of floats (numeric attribute) or str (other)."""
    out: dict[str, object] = {}

    def walk(g, prefix):
        key = f"{prefix}/{g.group_name}({','.join(str(a) for a in g.args)})"
        attrs = {a.name: str(a.value).strip('"') for a in g.attributes}
        if g.group_name == "timing":   # unnamed: name it by what it is
            key = f"{prefix}/timing({attrs.get('related_pin', '')},{attrs.get('timing_type', '')})"
        elif g.group_name == "internal_power":
            key = f"{prefix}/internal_power({attrs.get('related_pin', '')})"
        elif g.group_name == "leakage_power":
            key = f"{prefix}/leakage_power({attrs.get('when', '')})"
        seen = {}
        for a in g.attributes:
            n = a.name
            seen[n] = seen.get(n, 0) + 1
            k = f"{key}.{n}" + (f"#{seen[n]}" if seen[n] > 1 else "")
            nums = _nums(a.value)
            out[k] = nums if nums is not None else str(a.value)
        for s in g.groups:
            walk(s, key)
    walk(lib, "")
    return out


def compare(a_path, b_path, rel: float = REL, time_abs: float = TIME_ABS_NS) -> list[str]:
    """Differences of B against reference A: each number within rel (or time_abs ns for time
    figures); same attributes, same strings. Returns a list of one-line findings (empty = equal)."""
    fa, fb = figures(parse(a_path)), figures(parse(b_path))
    bad = []
    for k in sorted(set(fa) | set(fb)):
        if k not in fb:
            bad.append(f"missing in {b_path}: {k}")
            continue
        if k not in fa:
            bad.append(f"extra in {b_path}: {k}")
            continue
        va, vb = fa[k], fb[k]
        if isinstance(va, list) and isinstance(vb, list):
            if len(va) != len(vb):
                bad.append(f"{k}: {len(va)} values vs {len(vb)}")
                continue
            is_time = "/timing(" in k
            for i, (x, y) in enumerate(zip(va, vb)):
                tol = rel * max(abs(x), abs(y))
                if is_time:
                    tol = max(tol, time_abs)
                if abs(x - y) > tol:
                    bad.append(f"{k}[{i}]: {x:g} vs {y:g} (tolerance {tol:g})")
        elif va != vb:
            bad.append(f"{k}: {va!r} vs {vb!r}")
    return bad


def table(path, pin: str, group: str, timing_type: str = "rising_edge", cell: str | None = None):
    """(index_1, index_2, values rows) of one table of `cell` (default: the first cell)."""
    lib = parse(path)
    cells = lib.get_groups("cell")
    names = [str(c.args[0]).strip('"') for c in cells]
    if cell is not None and cell not in names:
        raise InputError(f"{path}: no cell {cell} (cells: {', '.join(names)})")
    for cg, name in zip(cells, names):
        if cell is not None and name != cell:
            continue
        for p in cg.get_groups("pin"):
            if str(p.args[0]).strip('"') != pin:
                continue
            for t in p.get_groups("timing"):
                if str(t["timing_type"]).strip('"') != timing_type:
                    continue
                for g in t.get_groups(group):
                    i1 = _nums(g["index_1"])
                    i2 = _nums(g["index_2"]) if g["index_2"] is not None else None
                    vals = [_nums(r) for r in g["values"]]
                    return i1, i2, vals
        break
    raise InputError(f"{path}: no {pin} {timing_type} {group} table{' of ' + cell if cell else ''}")


def cell_names(path) -> list[str]:
    return [str(c.args[0]).strip('"') for c in parse(path).get_groups("cell")]
