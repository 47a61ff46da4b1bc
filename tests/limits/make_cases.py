"""Writes the just-past-the-limit cases of tests/cases/limits/NNN-<gate>-<side>/ (input + expect.json) and the
grid ones of tests/cases/grid/ (input.lef + expected.json, continuing its numbering). Run it after changing a
case here: `.venv/bin/python tests/limits/make_cases.py` (it rewrites every case it owns; test_limits.py
reads only the written files). expect.json: gate, limit, value, side (above / below / inside ...), expect
(pass / fail) and the figures the runner needs.
"""
from __future__ import annotations

import json
import shutil
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "tests" / "cases" / "limits"
GRID = ROOT / "tests" / "cases" / "grid"
GRID_FIRST = 18          # tests/cases/grid/001..017 were there before

CASES: list[dict] = []   # {"gate", "side", "expect", "limit", "value", "files": {name: text}, ...}


def case(gate: str, side: str, expect: str, limit: str, value: str, files: dict | None = None, **data) -> None:
    CASES.append({"gate": gate, "side": side, "expect": expect, "limit": limit, "value": value,
                  "files": files or {}, **data})


# ---- Liberty compare (libfile.compare: 1 % relative; 0.5 ps absolute floor for timing figures) ----------
LIB = """library (limits) {{
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (c) {{
    pin (A) {{
      direction : input;
      capacitance : {cap:.6f};
    }}
    pin (Y) {{
      direction : output;
      timing () {{
        related_pin : "A";
        timing_type : combinational;
        cell_rise (scalar) {{
          values ("{delay:.5f}");
        }}
      }}
    }}
  }}
}}
"""


def lib_case(gate, side, expect, limit, value, ref, new):
    case(gate, side, expect, limit, value,
         {"ref.lib": LIB.format(**ref), "new.lib": LIB.format(**new)})


C0, D0, DL = 0.002, 0.02, 1.0
for side, k, exp in (("above", 1.011, "fail"), ("below", 0.989, "fail"), ("inside", 1.009, "pass")):
    lib_case("libcompare_rel", side, exp, "1 % relative (pin capacitance: no absolute floor)",
             f"capacitance {C0:.6f} -> {C0 * k:.6f} pF ({(k - 1) * 100:+.1f} %)",
             {"cap": C0, "delay": D0}, {"cap": C0 * k, "delay": D0})
for side, k, exp in (("above", 1.011, "fail"), ("below", 0.989, "fail"), ("inside", 0.991, "pass")):
    lib_case("libcompare_time_rel", side, exp, "1 % relative of a time (larger than 0.5 ps here)",
             f"cell_rise {DL:.5f} -> {DL * k:.5f} ns ({(k - 1) * 100:+.1f} %)",
             {"cap": C0, "delay": DL}, {"cap": C0, "delay": DL * k})
for side, d, exp in (("above", 0.00051, "fail"), ("below", -0.00051, "fail"), ("inside", 0.00049, "pass")):
    lib_case("libcompare_time_abs", side, exp, "0.5 ps absolute for times (1 % of 20 ps is 0.2 ps)",
             f"cell_rise {D0:.5f} -> {D0 + d:.5f} ns ({d * 1000:+.2f} ps)",
             {"cap": C0, "delay": D0}, {"cap": C0, "delay": D0 + d})


# ---- report compare (report.compare / report.tolerance) --------------------------------------------------
def rep_case(gate, side, expect, limit, value, ref: dict, new: dict, ref_checks=None, new_checks=None):
    def doc(m, checks):
        return json.dumps({"mode": "post-layout", "metrics": m,
                           "checks": [{"name": n, "status": s} for n, s in (checks or {}).items()]}, indent=1) + "\n"
    case(gate, side, expect, limit, value, {"ref.json": doc(ref, ref_checks), "new.json": doc(new, new_checks)})


def metric_cases(gate, limit, name, ref, news, extra=None, unit=""):
    extra = extra or {}
    for side, new, exp in news:
        rep_case(gate, side, exp, limit, f"{name}: {ref:g} -> {new:g}{unit}",
                 {name: ref, **extra}, {name: new, **extra})


P = "char__tt__salbuf"
metric_cases("charcompare_ps_abs", "0.5 ps absolute (times; 1 % of 20 ps is 0.2 ps)", f"{P}__out_rise_delay_ps",
             20.0, [("above", 20.51, "fail"), ("below", 19.49, "fail"), ("inside", 20.49, "pass")], unit=" ps")
metric_cases("charcompare_ps_rel", "1 % relative of a time (larger than 0.5 ps here)", f"{P}__out_rise_delay_ps",
             300.0, [("above", 303.3, "fail"), ("below", 296.7, "fail"), ("inside", 302.7, "pass")], unit=" ps")
metric_cases("charcompare_ns_abs", "0.5 ps = 0.0005 ns absolute (_ns figures)", "char__tt__sta_wns_setup_ns",
             0.02, [("above", 0.02051, "fail"), ("below", 0.01949, "fail"), ("inside", 0.02049, "pass")], unit=" ns")
metric_cases("charcompare_v_abs", "1 mV absolute (swing margins, _v; 1 % of 50 mV is 0.5 mV)",
             f"{P}__nominal_margin_v",
             0.05, [("above", 0.0511, "fail"), ("below", 0.0489, "fail"), ("inside", 0.0509, "pass")], unit=" V")
metric_cases("charcompare_frac_rel", "1 % relative (_frac, _ff, _um2)", f"{P}__swing_hi_frac",
             0.95, [("above", 0.96045, "fail"), ("below", 0.93955, "fail"), ("inside", 0.95855, "pass")])
E = f"{P}__10MHz__"
metric_cases("charcompare_fj_noise", "the bench's noise floor noise_fj = 0.2 fJ (1 % of 10 fJ is 0.1 fJ)",
             E + "eav_fj", 10.0, [("above", 10.21, "fail"), ("below", 9.79, "fail"), ("inside", 10.19, "pass")],
             {E + "noise_fj": 0.2}, " fJ")
metric_cases("charcompare_pct_noise", "2 x noise_fj / eav_fj = 2 x 0.002 / 10 = 0.04 % points (1 % of 1.4 is 0.014)",
             E + "ned_pct", 1.40, [("above", 1.441, "fail"), ("below", 1.359, "fail"), ("inside", 1.439, "pass")],
             {E + "noise_fj": 0.002, E + "eav_fj": 10.0}, " %")
for side, new, exp in (("changed", "FAIL", "fail"), ("owed", "OWED", "fail"), ("inside", "PASS", "pass")):
    rep_case("charcompare_status", side, exp, "check statuses equal", f"check {P}__function: PASS -> {new}",
             {f"{P}__area_um2": 15.0}, {f"{P}__area_um2": 15.0},
             {f"char__tt__salbuf__function": "PASS"}, {f"char__tt__salbuf__function": new})
rep_case("charcompare_metrics", "missing", "fail", "the same metrics", f"{P}__cap_a_ff missing in NEW",
         {f"{P}__cap_a_ff": 1.0, f"{P}__area_um2": 15.0}, {f"{P}__area_um2": 15.0})
rep_case("charcompare_metrics", "inside", "pass", "the same metrics", "the same metrics, equal values",
         {f"{P}__cap_a_ff": 1.0, f"{P}__area_um2": 15.0}, {f"{P}__cap_a_ff": 1.0, f"{P}__area_um2": 15.0})
rep_case("charcompare_metrics", "extra", "fail", "the same metrics", f"{P}__cap_a_ff extra in NEW",
         {f"{P}__area_um2": 15.0}, {f"{P}__cap_a_ff": 1.0, f"{P}__area_um2": 15.0})


# ---- arc re-simulation (compare_cmd.arc_within: 5 % or 2 ps, whichever is larger) ------------------------
for gate, tab, sims, limit in (
        ("arc_rel", 0.100, (("above", 0.1051, "fail"), ("below", 0.0949, "fail"), ("inside", 0.1049, "pass")),
         "5 % relative (5 ps at a 100 ps table value, larger than 2 ps)"),
        ("arc_abs", 0.020, (("above", 0.02201, "fail"), ("below", 0.01799, "fail"), ("inside", 0.02199, "pass")),
         "2 ps absolute (5 % of 20 ps is 1 ps)")):
    for side, sim, exp in sims:
        case(gate, side, exp, limit, f"table {tab * 1000:g} ps, re-simulated {sim * 1000:g} ps",
             table_ns=tab, sim_ns=sim)


# ---- output swing and nominal margin (measure.Part on a synthetic waveform; cmd.swing_figures, margin_met) ----
VPC = 1.8
for side, hi, exp in (("below", 1.61, "fail"), ("inside", 1.63, "pass")):
    case("swing_hi", side, exp, f"high rail >= HI_FRAC 0.9 x VPC = {0.9 * VPC:.2f} V over the hold phase",
         f"high rail dips to {hi} V in the hold phase", vpc=VPC, hi_min_v=hi, lo_max_v=0.0, lo_at="hold")
for side, lo, exp in (("above", 0.19, "fail"), ("inside", 0.17, "pass")):
    case("swing_lo", side, exp, f"low rail <= LO_FRAC 0.1 x VPC = {0.1 * VPC:.2f} V over the hold phase",
         f"low rail peaks at {lo} V in the hold phase", vpc=VPC, hi_min_v=VPC, lo_max_v=lo, lo_at="hold")
for side, hi, lo, at, exp in (("below", 1.61, 0.0, "evaluate", "fail"), ("above", VPC, 0.19, "evaluate", "fail"),
                              ("inside", 1.63, 0.17, "evaluate", "pass")):
    case("nominal_margin", side, exp,
         "margin = min(winning rail min in hold - 0.9 VPC, 0.1 VPC - losing rail max in evaluate+hold) >= 0 V",
         f"winning rail min {hi} V, losing rail max {lo} V in evaluate (margin {min(hi - 0.9 * VPC, 0.1 * VPC - lo):+.2f} V)",
         vpc=VPC, hi_min_v=hi, lo_max_v=lo, lo_at=at)


# ---- energy figures to reach (cmd.energy_checks: %NED <= 0.5, %NSD <= 0.1 at 10 MHz, judged by unmet.judge) ---
# corner "limits": a figure name UNMET.md cannot list, so the verdict is the comparison alone
for gate, fig, target, vals in (("energy_ned", "ned_pct", 0.5, (("above", 0.501, "fail"), ("inside", 0.499, "pass"))),
                                ("energy_nsd", "nsd_pct", 0.1, (("above", 0.1001, "fail"), ("inside", 0.0999, "pass")))):
    for side, val, exp in vals:
        case(gate, side, exp, f"%{fig[:3].upper()} <= {target} at 10 MHz (every bench and window: ideal-source "
             "idle-start and evaluate-start, chain; total and PC-only energy)",
             f"%{fig[:3].upper()} {val} in every bench, window and energy", figure=fig, value_pct=val)


# ---- DRC count (magic_drc.parse_result / klayout_drc.read_report -> summarise -> drc.total_errors == 0) ----
case("drc_magic", "above", "fail", "0 markers", "1 marker",
     {"magic_drc.txt": "1.000 2.000 1.100 2.140\tMetal1 spacing < 0.14um (met1.2)\nEND 1\n"})
case("drc_magic", "inside", "pass", "0 markers", "0 markers", {"magic_drc.txt": "END 0\n"})
case("drc_klayout", "above", "fail", "0 markers", "1 marker (li.3)", markers=1)
case("drc_klayout", "inside", "pass", "0 markers", "0 markers", markers=0)


# ---- LVS verdict (lvs.parse_report) ----------------------------------------------------------------------
def netgen(top_result: str, extra: str = "", sub_result: str = "Netlists match uniquely.") -> str:
    return f"""Subcircuit summary:
Circuit 1: orl12t__salbuf_1                |Circuit 2: orl12t__salbuf_1
-------------------------------------------|-------------------------------------------
sky130_fd_pr__nfet_01v8 (8)                |sky130_fd_pr__nfet_01v8 (8)
Number of devices: 8                       |Number of devices: 8
Number of nets: 9                          |Number of nets: 9
---------------------------------------------------------------------------------------
{sub_result}
{extra}
Cell pin lists are equivalent.
Device classes orl12t__salbuf_1 and orl12t__salbuf_1 are equivalent.

Final result: {top_result}
.
"""


case("lvs", "inside", "pass", '"Circuits match uniquely." and no property / pin errors', "Circuits match uniquely.",
     {"lvs.txt": netgen("Circuits match uniquely.")})
case("lvs", "port_errors", "fail", '"Circuits match uniquely." and no property / pin errors',
     "Circuits match uniquely with port errors.",
     {"lvs.txt": netgen("Circuits match uniquely with port errors.")})
case("lvs", "property_errors", "fail", '"Circuits match uniquely." and no property / pin errors',
     "Circuits match uniquely. + Property errors were found.",
     {"lvs.txt": netgen("Circuits match uniquely.", "Property errors were found.")})
case("lvs", "pin_errors", "fail", '"Circuits match uniquely." and no property / pin errors',
     "Circuits match uniquely. + failed pin matching",
     {"lvs.txt": netgen("Circuits match uniquely.", "Cell orl12t__salbuf_1 failed pin matching.")})
case("lvs", "no_match", "fail", '"Circuits match uniquely." and no property / pin errors', "Netlists do not match.",
     {"lvs.txt": netgen("Netlists do not match.", sub_result="Netlists do not match.")})
case("lvs", "symmetries", "fail", '"Circuits match uniquely." and no property / pin errors',
     "Netlists match with 2 symmetries (not uniquely)",
     {"lvs.txt": netgen("Netlists match with 2 symmetries.", sub_result="Netlists match with 2 symmetries.")})


# ---- STA slack (sta.parse_output -> sta.slack_met) --------------------------------------------------------
def sta_log(setup: str, hold: str, checks: int = 2) -> str:
    path = "  -1.5775    9.6725   library {} time\n             0.6601   slack (MET)\n\n"
    body = "".join(path.format("setup" if i % 2 == 0 else "hold") for i in range(checks))
    return body + f"ORL_WNS_SETUP {setup}\nORL_WNS_HOLD {hold}\nORL_OUTPUTS C CB Y YB\n"


case("sta_setup", "below", "fail", "worst setup slack >= 0 ns", "-0.001 ns", {"sta_output.txt": sta_log("-0.001", "7.24")},
     kind="setup")
case("sta_setup", "inside", "pass", "worst setup slack >= 0 ns", "0 ns (the limit itself)",
     {"sta_output.txt": sta_log("0.0", "7.24")}, kind="setup")
case("sta_hold", "below", "fail", "worst hold slack >= 0 ns", "-0.001 ns", {"sta_output.txt": sta_log("0.50", "-0.001")},
     kind="hold")
case("sta_hold", "inside", "pass", "worst hold slack >= 0 ns", "0.001 ns", {"sta_output.txt": sta_log("0.50", "0.001")},
     kind="hold")
case("sta_setup", "no_checks", "fail", "at least one library setup/hold check reported",
     "0 checks reported (slack 0.5 ns)", {"sta_output.txt": sta_log("0.50", "7.24", checks=0)}, kind="setup")


# ---- UNMET.md (unmet.judge: equal at the written precision -> OWED; one unit off -> FAIL) ----------------
FIG = "char__ss__sta_wns_setup_ns"
UNMET = ("# Unmet figures\n\n| figure | target | measured now | where checked |\n|---|---|---|---|\n"
         f"| `{FIG}` ss setup slack at 100 MHz | >= 0 ns | -0.451 ns | `overrowlint char` |\n")
for side, measured, met, exp, what in (
        ("inside", -0.451, False, "pass", "equal at the written precision (3 decimals): OWED"),
        ("rounded", -0.45104, False, "pass", "rounds to -0.451 at the written precision: OWED"),
        ("below", -0.452, False, "fail", "one unit (0.001) below the written -0.451"),
        ("above", -0.450, False, "fail", "one unit (0.001) above the written -0.451"),
        ("met_listed", 0.001, True, "fail", "met but still listed (stale row)")):
    case("unmet", side, exp, "the row's value at its written precision", f"measured {measured} ns: {what}",
         {"UNMET.md": UNMET}, figure=FIG, measured=measured, met=met)
case("unmet", "not_listed", "fail", "a figure not met must be listed", "measured -0.451 ns, no row",
     {"UNMET.md": UNMET}, figure="char__tt__sta_wns_setup_ns", measured=-0.451, met=False)


# ---- PEX capacitance plausibility (extract.pex_nets_over_bound: 0.2 fF per um^2 of outline) ---------------
def pex(c_out: str) -> str:
    return (".subckt orl12t__salbuf_1 A AB OUT OUTB PC VGND VPWR\n"
            "X0 OUT A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
            f"C0 OUT VGND {c_out}\nC1 OUT A 1.0f\nC2 A VGND 0.5f\n.ends\n")


case("pex_cap", "above", "fail", "0.2 fF per um^2 of outline = 3 fF for 15 um^2", "net OUT 3.01 fF",
     {"pex.spice": pex("2.01f")}, area_um2=15.0)
case("pex_cap", "inside", "pass", "0.2 fF per um^2 of outline = 3 fF for 15 um^2", "net OUT 2.99 fF",
     {"pex.spice": pex("1990a")}, area_um2=15.0)


# ---- the routed block (block.verdict) ----------------------------------------------------------------------
MASTERS = {"orl12t__salbuf_1": 5, "orl12t__saland2_1": 1, "orl12t__salxor2_1": 2}
GOOD = {"drvs": 0, "drc": 0, "kdrc": 0, "lvs_match": True, "rows_without_tap": 0, "placed": dict(MASTERS),
        "masters": MASTERS}
case("block", "inside", "pass", "0 DRVs, 0 DRC, LVS match, 0 rows without tap, every master placed",
     "all at their limit", **GOOD)
for side, key, val, what in (("drvs", "drvs", 1, "1 DRV"), ("drc", "drc", 1, "1 Magic DRC error"),
                             ("lvs", "lvs_match", False, "LVS no match"),
                             ("tap", "rows_without_tap", 1, "1 row without a tap"),
                             ("placed", "placed", {**MASTERS, "orl12t__salbuf_1": 4}, "4 salbuf placed, netlist 5"),
                             ("no_drc", "drc", None, "Magic DRC gave no count")):
    case("block", side, "fail", "0 DRVs, 0 DRC, LVS match, 0 rows without tap, every master placed", what,
         **{**GOOD, key: val})


# ---- checkall verdict (checkall.check_all + summary_lines) --------------------------------------------------
case("checkall", "inside", "pass", "every check passes", "3 of 3 checks pass",
     steps=[["drc", "out/drc.json"], ["lvs", "out/lvs.json"], ["grid", "out/grid.json"]], failing=[])
case("checkall", "one_fails", "fail", "every check passes", "1 of 3 checks fails (lvs), the others run",
     steps=[["drc", "out/drc.json"], ["lvs", "out/lvs.json"], ["grid", "out/grid.json"]], failing=["lvs"])


# ---- libcheck (overrowlint/libcheck/check.py: agree, cap_agree, diff_agree, same_load, test_points + constraint_ok)
for gate, sim, libs, limit in (
        ("libcheck_time_rel", 0.100, (("above", 0.1051, "fail"), ("below", 0.0949, "fail"), ("inside", 0.1049, "pass")),
         "|Liberty - simulated| <= 5 % of simulated (5 ps at 100 ps, larger than 2 ps)"),
        ("libcheck_time_abs", 0.020, (("above", 0.02201, "fail"), ("below", 0.01799, "fail"), ("inside", 0.02199, "pass")),
         "|Liberty - simulated| <= 2 ps (5 % of 20 ps is 1 ps)")):
    for side, lib, exp in libs:
        case(gate, side, exp, limit, f"simulated {sim * 1000:g} ps, Liberty {lib * 1000:g} ps", lib_ns=lib, sim_ns=sim)
for side, k, exp in (("above", 1.051, "fail"), ("below", 0.949, "fail"), ("inside", 1.049, "pass")):
    case("libcheck_cap", side, exp, "|Liberty - simulated| <= 5 % of simulated (pin capacitance)",
         f"simulated 0.002 pF, Liberty {0.002 * k:.6f} pF ({(k - 1) * 100:+.1f} %)", lib_pf=0.002 * k, sim_pf=0.002)
for side, d, exp in (("above", 0.000201, "fail"), ("below", -0.000201, "fail"), ("inside", 0.000199, "pass")):
    case("libcheck_diff", side, exp, "|Liberty (OUT - OUTB) - simulated (OUT - OUTB)| <= 0.2 ps (cell_rise)",
         f"simulated difference -0.5 ps, Liberty {-0.5 + d * 1000:g} ps ({d * 1000:+.3f} ps)",
         lib_diff_ns=-0.0005 + d, sim_diff_ns=-0.0005)
# A constraint value v; the synthetic cell passes at a setup/hold time s iff s >= c (margin s - c, V per ns).
for side, c, exp, what in (("above", 1.0501, "fail", "the cell fails at v + tol = 1.05 ns"),
                           ("below", 0.9499, "fail", "the cell passes at v - tol = 0.95 ns"),
                           ("inside", 1.0490, "pass", "fails at 0.95 ns, passes at 1.05 ns")):
    case("libcheck_con_measured", side, exp, "a measured v: fails at v - tol, passes at v + tol (tol = max(5 % of v, 2 ps))",
         f"setup v = 1.0 ns, true constraint {c} ns: {what}", kind="setup", v_ns=1.0, q_ns=2.5, bound_ns=None,
         constraint_ns=c)
for side, c, exp, what in (("above", 0.1251, "fail", "the cell fails at v"),
                           ("inside", 0.1249, "pass", "the cell does not fail at v")):
    case("libcheck_con_bound", side, exp, "a stated bound v: the cell does not fail at v",
         f"hold bound v = 0.125 ns, true constraint {c} ns: {what}", kind="hold", v_ns=0.125, q_ns=2.5,
         bound_ns=0.125, constraint_ns=c)

# a table's top load against the max_capacitance it must equal (output tables; 2-D constraint tables: the
# max_capacitance of their related_output_pin), library units (pF)
for side, d, exp in (("above", 1.1e-9, "fail"), ("below", -1.1e-9, "fail"), ("inside", 0.9e-9, "pass")):
    case("libcheck_top_load", side, exp, "top index_2 = max_capacitance within 1e-9 pF (as written)",
         f"max_capacitance 0.01 pF, top index_2 {0.01 + d:.10f} pF ({d:+.1e} pF)", top_pf=0.01 + d, max_cap_pf=0.01)

# ---- the routed block: the kit's KLayout deck on the merged GDS (issue 9; after the others, to keep their numbers)
for side, val, what in (("kdrc", 1, "1 KLayout DRC error"), ("no_kdrc", None, "KLayout DRC gave no count")):
    case("block", side, "fail", "0 DRVs, 0 DRC (Magic and KLayout), LVS match, 0 rows without tap, every master "
         "placed", what, **{**GOOD, "kdrc": val})


# ---- gf16-check (overrowlint/gf16/energycheck.py: the committed report against the independent run) ------
def _gf16_row(e_total=300.0, e_pc=290.0, hi=0.99, lo=0.0):
    """One pair (1 * 1 = 1) as the independent run gives it: every output rail at hi (carries the bit)
    or lo."""
    outs = {}
    for bit in range(4):
        one, zero = (f"c{bit}", f"c{bit}b") if bit == 0 else (f"c{bit}b", f"c{bit}")
        outs[one], outs[zero] = hi, lo
    return {"k": 0, "a": 1, "b": 1, "e_total_fj": e_total, "e_pc_fj": e_pc, "outputs": outs}


def _gf16_report_row(e_total=300.0, e_pc=290.0):
    return {"k": 0, "a": 1, "b": 1, "c_simulated": 1, "e_total_fj": e_total, "e_pc_fj": e_pc}


for side, k, exp in (("above", 1.0101, "fail"), ("below", 0.9899, "fail"), ("inside", 1.0099, "pass")):
    case("gf16_energy_rel", side, exp, "report energy within 1 % of the independent run's",
         f"report E total 300 fJ, independent {300 * k:.3f} fJ",
         check=[_gf16_row(e_total=300.0 * k)], report=[_gf16_report_row()])
for side, d, exp in (("above", 0.0501, "fail"), ("below", -0.0501, "fail"), ("inside", 0.0499, "pass")):
    case("gf16_figure_abs", side, exp, "report %NED within 0.05 point of the independent energies' %NED",
         f"report %NED {d:+.4f} point from the independent one",
         energies=[100.0, 101.0, 102.0, 103.0, 104.0], ned_delta=d)
for side, hi, lo, exp in (("hi_below", 0.8999, 0.0, "fail"), ("lo_above", 1.0, 0.1001, "fail"),
                          ("inside", 0.9001, 0.0999, "pass")):
    case("gf16_swing", side, exp, "every output pair: high rail >= 0.9 VPC, low rail <= 0.1 VPC",
         f"high {hi} VPC, low {lo} VPC", check=[_gf16_row(hi=hi, lo=lo)], report=[_gf16_report_row()])


# ---- grid (tests/cases/grid, run by tests/checks/test_grid.py) -----------------------------------------------
def grid_case(slug, gate, side, expect, limit, value, edits: list[tuple[str, str]], note, check="pin_on_grid"):
    return {"slug": slug, "gate": gate, "side": side, "expect": expect, "limit": limit, "value": value,
            "edits": edits, "note": note, "check": check}


A_OK = "RECT 0.145 0.900 0.315 1.900 ;"
OUT_OK = "LAYER li1 ;\n        RECT 1.065 0.900 1.235 1.900 ;"
PC_OK = "RECT 2.455 0.500 2.605 3.600 ;"
OUT_M1 = "LAYER met1 ;\n        RECT 0.900 {y1} 1.900 {y2} ;"
GRID_CASES = [
    grid_case("li1-pin-0p005-narrow", "grid_li1", "narrow", "fail", "0.17 square (li1 / mcon) on a track crossing",
              "pin A 0.165 wide (0.150-0.315) on track x 0.23", [(A_OK, "RECT 0.150 0.900 0.315 1.900 ;")],
              "pin A 0.005 narrower than the 0.17 square on track 0.23: off the grid"),
    grid_case("li1-pin-off-track-0p005", "grid_li1", "off_track", "fail",
              "0.17 square (li1 / mcon) on a track crossing", "pin A 0.17 wide, centred 0.005 off track x 0.23",
              [(A_OK, "RECT 0.150 0.900 0.320 1.900 ;")],
              "pin A exactly 0.17 wide but centred at 0.235, 0.005 off track 0.23"),
    grid_case("li1-pin-0p005-short-of-met1-track", "grid_li1", "short_y", "fail",
              "0.17 square (li1 / mcon) on a track crossing", "pin A ends 0.005 short of the square around y 1.19",
              [(A_OK, "RECT 0.145 1.110 0.315 1.275 ;")],
              "pin A spans y 1.110-1.275: the square around met1 track 1.19 needs 1.105"),
    grid_case("li1-pin-square-exact-y", "grid_li1", "exact_y", "pass",
              "0.17 square (li1 / mcon) on a track crossing", "pin A exactly the square around (0.23, 1.19)",
              [(A_OK, "RECT 0.145 1.105 0.315 1.275 ;")], "pin A is exactly the 0.17 square: it fits"),
    grid_case("met1-pin-0p005-thin", "grid_met1", "narrow", "fail", "0.15 square (via) on a track crossing",
              "OUT on met1 0.145 high (1.115-1.260) on track y 1.19",
              [(OUT_OK, OUT_M1.format(y1="1.115", y2="1.260"))],
              "OUT on met1 0.005 thinner than the 0.15 via square"),
    grid_case("met1-pin-off-track-0p005", "grid_met1", "off_track", "fail", "0.15 square (via) on a track crossing",
              "OUT on met1 0.15 high, centred 0.005 off track y 1.19",
              [(OUT_OK, OUT_M1.format(y1="1.120", y2="1.270"))],
              "OUT on met1 exactly 0.15 high but centred at 1.195, 0.005 off met1 track 1.19"),
    grid_case("met2-pin-0p005-narrow", "grid_met2", "narrow", "fail", "0.15 square (via) on a track crossing",
              "PC on met2 0.145 wide (2.460-2.605) on track x 2.53", [(PC_OK, "RECT 2.460 0.500 2.605 3.600 ;")],
              "PC on met2 0.005 narrower than the 0.15 via square"),
    grid_case("met2-pin-off-track-0p005", "grid_met2", "off_track", "fail", "0.15 square (via) on a track crossing",
              "PC on met2 0.15 wide, centred 0.005 off track x 2.53", [(PC_OK, "RECT 2.460 0.500 2.610 3.600 ;")],
              "PC on met2 exactly 0.15 wide but centred at 2.535, 0.005 off track 2.53"),
    grid_case("width-0p005-past-sites", "grid_site_width", "above", "fail", "width a whole number of 0.46 sites",
              "salbuf 2.765 wide (6 sites + 0.005)", [("SIZE 2.760 BY 4.080 ;", "SIZE 2.765 BY 4.080 ;")],
              "salbuf 0.005 wider than 6 sites", check="site_width"),
    grid_case("width-0p005-short-of-sites", "grid_site_width", "below", "fail", "width a whole number of 0.46 sites",
              "salbuf 2.755 wide (6 sites - 0.005)", [("SIZE 2.760 BY 4.080 ;", "SIZE 2.755 BY 4.080 ;")],
              "salbuf 0.005 narrower than 6 sites", check="site_width"),
    grid_case("height-0p005-past-row", "grid_row_height", "above", "fail", "height = one row (4.08)",
              "salbuf 4.085 high", [("SIZE 2.760 BY 4.080 ;", "SIZE 2.760 BY 4.085 ;")],
              "salbuf 0.005 higher than one row", check="row_height"),
    grid_case("height-0p005-short-of-row", "grid_row_height", "below", "fail", "height = one row (4.08)",
              "salbuf 4.075 high", [("SIZE 2.760 BY 4.080 ;", "SIZE 2.760 BY 4.075 ;")],
              "salbuf 0.005 lower than one row", check="row_height"),
]


def write_limits() -> None:
    if LIMITS.is_dir():
        shutil.rmtree(LIMITS)
    for n, c in enumerate(CASES, 1):
        d = LIMITS / f"{n:03d}-{c['gate'].replace('_', '-')}-{c['side'].replace('_', '-')}"
        d.mkdir(parents=True)
        files = c.pop("files")
        for name, text in files.items():
            (d / name).write_text(text)
        if c["gate"] == "drc_klayout":
            write_lyrdb(d / "klayout_drc.lyrdb", c["markers"])
            files["klayout_drc.lyrdb"] = ""
        if not files:
            files = {"input.json": ""}
            data = {k: v for k, v in c.items() if k not in ("gate", "side", "expect", "limit", "value")}
            (d / "input.json").write_text(json.dumps(data, indent=1) + "\n")
        exp = {k: c[k] for k in ("gate", "limit", "value", "side", "expect")}
        exp["inputs"] = sorted(files)
        exp.update({k: v for k, v in c.items() if k not in exp and "input.json" not in files})
        (d / "expect.json").write_text(json.dumps(exp, indent=1) + "\n")


def write_lyrdb(path: Path, n: int) -> None:
    import klayout.db as kdb
    import klayout.rdb as krdb
    db = krdb.ReportDatabase("limits")
    cat = db.create_category("li.3")
    cat.description = "li.3 : min. li spacing : 0.17um"
    cell = db.create_cell("orl12t__salbuf_1")
    for _ in range(n):
        item = db.create_item(cell.rdb_id(), cat.rdb_id())
        item.add_value(krdb.RdbItemValue(kdb.DBox(1.0, 2.0, 1.1, 2.16)))
    db.save(str(path))


def write_grid() -> None:
    base = (GRID / "001-ok" / "input.lef").read_text()
    for old in GRID.glob("[0-9][0-9][0-9]-*"):
        if GRID_FIRST <= int(old.name[:3]) < GRID_FIRST + len(GRID_CASES):   # 030- are tests/cases/grid/make_cases.py's
            shutil.rmtree(old)
    for n, c in enumerate(GRID_CASES, GRID_FIRST):
        text = base
        salbuf = text.index("MACRO orl12t__salbuf_1")
        head, body = text[:salbuf], text[salbuf:]
        for old, new in c["edits"]:
            assert body.count(old) == 1, (c["slug"], old)
            body = body.replace(old, new)
        d = GRID / f"{n:03d}-{c['slug']}"
        d.mkdir(parents=True)
        (d / "input.lef").write_text(head + body)
        exp = {"gate": c["gate"], "limit": c["limit"], "value": c["value"], "side": c["side"], "expect": c["expect"],
               "note": c["note"]}
        if c["expect"] == "pass":
            exp.update({"exit": 0, "metrics": {"grid__findings": 0}})
        else:
            key = f"grid__{c['check']}__findings"
            exp.update({"exit": 1, "metrics": {"grid__findings": 1, key: 1},
                        "cells": {"orl12t__salbuf_1": {key: 1}}})
        (d / "expected.json").write_text(json.dumps(exp, indent=1, sort_keys=True) + "\n")


if __name__ == "__main__":
    write_limits()
    write_grid()
    print(f"{len(CASES)} cases in {LIMITS}, {len(GRID_CASES)} in {GRID} from {GRID_FIRST:03d}")
