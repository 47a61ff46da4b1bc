"""The spec test: every consumer of a spec value against overrowlint/spec.py, so that a change in one
place and not in the other fails.
  * SDC of every block (spec.BLOCKS): OpenSTA runs the block's STA script with the environment
    overrowlint/char/sta.py gives it, for every corner's committed Liberty, and reads the constraints
    back as it applied them (write_sdc, report_clock_properties, all_inputs/all_outputs): clock names
    and ports, period, the PC0..PC3 waveforms, clock transition, input delays (clock, value = the
    corner Liberty's table point the spec names), input transitions, output delays (none), loads,
    derates (none), nothing else;
  * the limits (max_capacitance, max_transition, ...) of every pin and the library defaults in every
    committed lib/orl12t/*.lib;
  * the corner table: spec.CORNERS against template.CORNERS, each corner's committed Liberty (file
    name, library name, nom_voltage, nom_temperature, operating_conditions, voltage_map, the kit lib
    and RC extraction named in its header), and the RC extraction against flows/magic/extract.tcl;
  * numbered damaged copies tests/cases/spec/NNN-name/ (damage.json + expect.json) must be caught.
Needs OpenSTA (`sta`) for the SDC part: without it those tests FAIL with 'nokit'. About 10 s (one
OpenSTA run per corner and per script case, under a second each)."""
from __future__ import annotations

import copy
import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from overrowlint import cells as CL
from overrowlint import spec as S
from overrowlint import template as T
from overrowlint.char import bench as B
from overrowlint.char import libfile
from overrowlint.char import sta

ROOT = Path(__file__).resolve().parents[1]
LIBDIR = ROOT / "lib" / "orl12t"
CASES = sorted((ROOT / "tests" / "cases" / "spec").glob("[0-9][0-9][0-9]-*"))
EXTRACT_TCL = ROOT / "flows" / "magic" / "extract.tcl"
TOL = S.READBACK_ABS


# ---- OpenSTA readback -------------------------------------------------------------------------
_TOKEN = re.compile(r"\[[^\]]*\]|\{[^}]*\}|\S+")


def _objects(tok: str) -> list[str]:
    """[get_ports {A}] / [get_clocks {pc0 pc1}] -> ['A'] / ['pc0', 'pc1']."""
    m = re.match(r"\[get_\w+\s+(?:\{([^}]*)\}|(\S+))\]$", tok)
    if not m:
        raise AssertionError(f"unexpected object {tok!r} in write_sdc output")
    return (m.group(1) if m.group(1) is not None else m.group(2)).split()


# write_sdc flags that take a value (the rest are switches: -add_delay, -rise, -late, -pin_load, ...)
_VALUE_FLAGS = ("-name", "-period", "-waveform", "-clock", "-source", "-divide_by", "-multiply_by")


def parse_sdc(text: str) -> list[dict]:
    """The commands of OpenSTA's write_sdc output: [{cmd, value, flags, objects, line}], one a line;
    -clock [get_clocks {x}] gives flags['-clock'] = 'x'."""
    out = []
    for ln in text.splitlines():
        ln = ln.strip()
        if not ln or ln.startswith("#"):
            continue
        toks = _TOKEN.findall(ln)
        c = {"cmd": toks[0], "flags": {}, "objects": [], "value": None, "line": ln}
        i = 1
        while i < len(toks):
            t = toks[i]
            if t in _VALUE_FLAGS and i + 1 < len(toks):
                v = toks[i + 1]
                c["flags"][t] = " ".join(_objects(v)) if v.startswith("[") else v.strip("{}")
                i += 2
                continue
            if t.startswith("-") and not re.match(r"-[\d.]", t):
                c["flags"][t] = True
            elif t.startswith("["):
                c["objects"] += _objects(t)
            elif c["value"] is None:
                c["value"] = t
            else:
                c["flags"].setdefault("_extra", []).append(t)
            i += 1
        out.append(c)
    return out


def applied_constraints(lib: Path, netlist: Path, top: str, work: Path, script: Path = sta.SCRIPT) -> dict:
    """Run `script` in OpenSTA with sta.environment's values and read back what it applied: the
    write_sdc commands, report_clock_properties rows, the input and output ports."""
    exe = shutil.which("sta")
    if not exe:
        pytest.fail("nokit: sta (OpenSTA) not found on PATH", pytrace=False)
    work, script = Path(work).resolve(), Path(script).resolve()
    work.mkdir(parents=True, exist_ok=True)
    sdc = work / "applied.sdc"
    wrapper = work / "readback.tcl"
    wrapper.write_text(
        f"source {{{script}}}\n"
        f"write_sdc -digits 6 {{{sdc}}}\n"
        "puts ORL_CLOCKS_BEGIN\nreport_clock_properties\nputs ORL_CLOCKS_END\n"
        "foreach p [all_inputs] { puts \"ORL_IN [get_full_name $p]\" }\n"
        "foreach p [all_outputs] { puts \"ORL_OUT [get_full_name $p]\" }\n"
        "foreach c [all_clocks] { puts \"ORL_PERIOD [get_full_name $c] [get_property $c period]\" }\n")
    env = dict(os.environ, **sta.environment(lib, netlist, top))
    r = subprocess.run([exe, "-no_init", "-no_splash", "-exit", str(wrapper)], capture_output=True, text=True,
                       env=env, cwd=work, stdin=subprocess.DEVNULL)
    out = r.stdout + r.stderr
    (work / "readback.log").write_text(out)
    errs = [ln for ln in out.splitlines() if ln.startswith("Error")]
    assert r.returncode == 0 and not errs and sdc.is_file(), f"sta failed: {(errs or out.splitlines()[-3:])}"
    rep = out.split("ORL_CLOCKS_BEGIN", 1)[1].split("ORL_CLOCKS_END", 1)[0]
    rows = {}
    for ln in rep.splitlines():
        f = ln.split()
        if len(f) == 4 and re.match(r"^[\d.]+$", f[1]):
            rows[f[0]] = tuple(float(x) for x in f[1:])
    return {"sdc": parse_sdc(sdc.read_text()), "clock_report": rows,
            "periods": {m.group(1): float(m.group(2)) for m in re.finditer(r"^ORL_PERIOD (\S+) (\S+)", out, re.M)},
            "inputs": re.findall(r"^ORL_IN (\S+)", out, re.M), "outputs": re.findall(r"^ORL_OUT (\S+)", out, re.M)}


def _floats(value) -> list[float]:
    """A Liberty value ("1, 2, 3" or a list of such strings) as numbers."""
    items = value if isinstance(value, list) else [value]
    return [float(x) for it in items for x in str(it).strip('"').split(",")]


def spec_input_delay(lib: Path) -> float:
    """The spec's input delay at one corner: its table point of that corner's Liberty (the point
    nearest to (PC_TRANSITION_NS, OUTPUT_LOAD_PF)), read here with the Liberty parser."""
    src = S.INPUT_DELAY_FROM
    for cell in libfile.parse(lib).get_groups("cell"):
        if str(cell.args[0]).strip('"') != src["cell"]:
            continue
        for pin in cell.get_groups("pin"):
            if str(pin.args[0]).strip('"') != src["pin"]:
                continue
            for t in pin.get_groups("timing"):
                if str(t["timing_type"]).strip('"') != src["timing_type"]:
                    continue
                g = t.get_groups(src["table"])[0]
                i1, i2 = _floats(g["index_1"]), _floats(g["index_2"])
                rows = [_floats(r) for r in g["values"]]
                i = min(range(len(i1)), key=lambda k: abs(i1[k] - S.PC_TRANSITION_NS))
                j = min(range(len(i2)), key=lambda k: abs(i2[k] - S.OUTPUT_LOAD_PF))
                return rows[i][j]
    raise AssertionError(f"{lib}: no {src} table")


def _near(a, b) -> bool:
    return a is not None and b is not None and abs(float(a) - float(b)) <= TOL


def sdc_findings(applied: dict, input_delay: float) -> list[str]:
    """What OpenSTA applied that the spec does not say (empty = the SDC is the spec)."""
    bad: list[str] = []
    cmds = applied["sdc"]
    pcs = set(S.CLOCKS.values())
    data_in = [p for p in applied["inputs"] if p not in pcs]
    # clocks
    made = {c["flags"].get("-name"): c for c in cmds if c["cmd"] == "create_clock"}
    if set(made) != set(S.CLOCKS):
        bad.append(f"clock names {sorted(made)} vs spec {sorted(S.CLOCKS)}")
    for name, port in S.CLOCKS.items():
        c = made.get(name)
        if c is None:
            continue
        if c["objects"] != [port]:
            bad.append(f"clock {name} on {c['objects']} vs spec port {port}")
        if not _near(c["flags"].get("-period"), S.PERIOD_NS):
            bad.append(f"clock {name} period {c['flags'].get('-period')} vs spec {S.PERIOD_NS}")
        wf = [float(x) for x in str(c["flags"].get("-waveform", "")).split()]
        want = S.WAVEFORMS_NS[name]
        if len(wf) != 2 or not all(_near(a, b) for a, b in zip(wf, want)):
            bad.append(f"clock {name} waveform {wf} vs spec {list(want)}")
        rep = applied["clock_report"].get(name)
        if rep is None or abs(rep[0] - S.PERIOD_NS) > 0.005 or any(abs(a - b) > 0.005 for a, b in zip(rep[1:], want)):
            bad.append(f"report_clock_properties {name}: {rep} vs spec period {S.PERIOD_NS}, waveform {list(want)}")
        if not _near(applied["periods"].get(name), S.PERIOD_NS):
            bad.append(f"get_property {name} period {applied['periods'].get(name)} vs spec {S.PERIOD_NS}")
    # clock transition: every clock, one value for rise and fall, min and max
    tr = [c for c in cmds if c["cmd"] == "set_clock_transition"]
    for name in S.CLOCKS:
        mine = [c for c in tr if name in c["objects"]]
        if not mine or any(not _near(c["value"], S.PC_TRANSITION_NS) or
                           any(f in c["flags"] for f in ("-rise", "-fall", "-min", "-max")) for c in mine):
            bad.append(f"clock transition of {name}: {[c['line'] for c in mine]} vs spec {S.PC_TRANSITION_NS}")
    # input delays: every data input, once, on the spec's clock, the spec's value; none elsewhere
    idl = [c for c in cmds if c["cmd"] == "set_input_delay"]
    for p in data_in:
        mine = [c for c in idl if p in c["objects"]]
        if len(mine) != 1 or mine[0]["flags"].get("-clock") != S.INPUT_DELAY_CLOCK or \
                not _near(mine[0]["value"], input_delay) or \
                any(f in mine[0]["flags"] for f in ("-rise", "-fall", "-min", "-max", "-clock_fall")):
            bad.append(f"input delay of {p}: {[c['line'] for c in mine]} vs spec {input_delay:g} ns "
                       f"-clock {S.INPUT_DELAY_CLOCK}")
    for c in idl:
        if set(c["objects"]) - set(data_in):
            bad.append(f"input delay on a port that is not a data input: {c['line']}")
    # input transitions: every data input, the spec's value; none elsewhere
    itr = [c for c in cmds if c["cmd"] == "set_input_transition"]
    for p in data_in:
        mine = [c for c in itr if p in c["objects"]]
        if not mine or any(not _near(c["value"], S.INPUT_TRANSITION_NS) for c in mine):
            bad.append(f"input transition of {p}: {[c['line'] for c in mine]} vs spec {S.INPUT_TRANSITION_NS}")
    for c in itr:
        if set(c["objects"]) - set(data_in):
            bad.append(f"input transition on a port that is not a data input: {c['line']}")
    # output delays
    odl = [c for c in cmds if c["cmd"] == "set_output_delay"]
    if S.OUTPUT_DELAY_NS is None:
        bad += [f"output delay set, the spec has none: {c['line']}" for c in odl]
    else:
        raise AssertionError("spec.OUTPUT_DELAY_NS: a value is not compared yet (extend the test)")
    # loads: every output, the spec's value
    lds = [c for c in cmds if c["cmd"] == "set_load"]
    for p in applied["outputs"]:
        mine = [c for c in lds if p in c["objects"]]
        if not mine or any(not _near(c["value"], S.OUTPUT_LOAD_PF) for c in mine):
            bad.append(f"load of {p}: {[c['line'] for c in mine]} vs spec {S.OUTPUT_LOAD_PF} pF")
    for c in lds:
        if set(c["objects"]) - set(applied["outputs"]):
            bad.append(f"load on a port that is not an output: {c['line']}")
    # derates
    if S.DERATES is None:
        bad += [f"derate set, the spec has none: {c['line']}" for c in cmds if c["cmd"] == "set_timing_derate"]
    # nothing else
    known = {"current_design", "create_clock", "set_clock_transition", "set_input_delay", "set_input_transition",
             "set_output_delay", "set_load", "set_timing_derate"}
    bad += [f"constraint the spec does not name: {c['line']}" for c in cmds if c["cmd"] not in known]
    return bad


# ---- Liberty limits ----------------------------------------------------------------------------
def _attrs(group) -> dict[str, str]:
    return {a.name: str(a.value).strip('"') for a in group.attributes}


def liberty_limit_findings(path: Path) -> list[str]:
    """Every limit attribute of the library and of every pin against spec.LIBERTY_LIMITS."""
    lib = libfile.parse(path)
    bad = []
    top = _attrs(lib)
    for a in S.DEFAULT_LIMIT_ATTRS:
        have, want = top.get(a), S.LIBERTY_DEFAULT_LIMITS.get(a)
        if (have is None) != (want is None) or (have is not None and not _near(have, want)):
            bad.append(f"{path.name}: library {a} {have} vs spec {want}")
    cells = {str(c.args[0]).strip('"'): c for c in lib.get_groups("cell")}
    for name in S.LIBERTY_LIMITS:
        if name not in cells:
            bad.append(f"{path.name}: no cell {name} (the spec states its limits)")
    for name, cg in cells.items():
        if name not in S.LIBERTY_LIMITS:
            bad.append(f"{path.name}: cell {name} has no entry in spec.LIBERTY_LIMITS")
            continue
        pins = {str(p.args[0]).strip('"'): _attrs(p) for p in cg.get_groups("pin")}
        want_cell = S.LIBERTY_LIMITS[name]
        for pin in sorted(set(pins) | set(want_cell)):
            if pin not in pins:
                bad.append(f"{path.name}: {name} has no pin {pin} (the spec states its limits)")
                continue
            for a in S.PIN_LIMIT_ATTRS:
                have, want = pins[pin].get(a), want_cell.get(pin, {}).get(a)
                if (have is None) != (want is None) or (have is not None and not _near(have, want)):
                    bad.append(f"{path.name}: {name}/{pin} {a} {have} vs spec {want}")
    return bad


# ---- corners and RC -----------------------------------------------------------------------------
def _libname(c: dict) -> str:
    return Path(c["liberty"]).name


def corner_findings(corners: dict, libdir: Path) -> list[str]:
    """spec.CORNERS against a corner table (template.CORNERS) and each corner's committed Liberty."""
    bad = []
    for c in sorted(set(S.CORNERS) ^ set(corners)):
        bad.append(f"corner {c}: in {'spec.CORNERS' if c in S.CORNERS else 'template.CORNERS'} only")
    for c, have in corners.items():
        want = S.CORNERS.get(c)
        if want is None:
            continue
        for k in ("lib", "vdd", "temp", "rc"):
            if have.get(k) != want[k]:
                bad.append(f"corner {c}: {k} {have.get(k)!r} in the corner table vs spec {want[k]!r}")
        if want["rc"] not in S.RC_EXTRACTIONS:
            bad.append(f"corner {c}: RC extraction {want['rc']} not in spec.RC_EXTRACTIONS")
        if want["rc"] not in getattr(T, "RC_EXTRACTIONS", {}):
            bad.append(f"corner {c}: RC extraction {want['rc']} not in template.RC_EXTRACTIONS")
        path = Path(libdir) / _libname(want)
        if c in T.CORNERS and path.name != libfile.lib_path(libdir, c).name:
            bad.append(f"corner {c}: Liberty {libfile.lib_path(libdir, c).name} by libfile's rule vs spec {path.name}")
        if not path.is_file():
            bad.append(f"corner {c}: no committed Liberty {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")
            continue
        bad += [f"corner {c}: {x}" for x in liberty_header_findings(path, c, want)]
    known = {_libname(w) for w in S.CORNERS.values()}
    for p in sorted(Path(libdir).glob("*.lib")):
        if p.name not in known:
            bad.append(f"{p.name}: a Liberty file of no corner of the spec")
    return bad


def liberty_header_findings(path: Path, corner: str, want: dict) -> list[str]:
    """The Liberty's own statement of its corner: name, nom_*, operating_conditions, voltage_map and
    the header comment's kit lib and RC extraction."""
    bad = []
    lib = libfile.parse(path)
    top = _attrs(lib)
    name = str(lib.args[0]).strip('"')
    if name != path.stem:
        bad.append(f"{path.name}: library name {name}")
    for k, v in (("nom_voltage", want["vdd"]), ("nom_temperature", want["temp"])):
        if not _near(top.get(k), v):
            bad.append(f"{path.name}: {k} {top.get(k)} vs spec {v}")
    ocs = lib.get_groups("operating_conditions")
    if len(ocs) != 1:
        bad.append(f"{path.name}: {len(ocs)} operating_conditions groups")
    for oc in ocs:
        a = _attrs(oc)
        for k, v in (("voltage", want["vdd"]), ("temperature", want["temp"])):
            if not _near(a.get(k), v):
                bad.append(f"{path.name}: operating_conditions {k} {a.get(k)} vs spec {v}")
        if top.get("default_operating_conditions") != str(oc.args[0]).strip('"'):
            bad.append(f"{path.name}: default_operating_conditions {top.get('default_operating_conditions')}")
    text = path.read_text(errors="replace")
    vmap = dict(re.findall(r"voltage_map\s*\(\s*(\w+)\s*,\s*([-\d.]+)\s*\)", text))
    for rail, v in (("VPWR", want["vdd"]), ("VPB", want["vdd"]), ("VGND", 0.0), ("VNB", 0.0)):
        if not _near(vmap.get(rail), v):
            bad.append(f"{path.name}: voltage_map {rail} {vmap.get(rail)} vs spec {v}")
    head = text.split("*/", 1)[0]
    m = re.search(r"Corner (\w+):", head)
    if not m or m.group(1) != corner:
        bad.append(f"{path.name}: header corner {m.group(1) if m else None} vs {corner}")
    m = re.search(r"kit lib '([^']*)'", head)
    if not m or m.group(1) != want["lib"]:
        bad.append(f"{path.name}: header kit lib {m.group(1) if m else None} vs spec {want['lib']}")
    m = re.search(r"RC extraction ([\w.-]+?)\.?(?:\s|$)", head)
    if not m or m.group(1) != want["rc"]:
        bad.append(f"{path.name}: header RC extraction {m.group(1) if m else None} vs spec {want['rc']}")
    duts = re.findall(r"(\w+?)(_pex)?\.spice", head.split("ngspice runs of", 1)[-1].split("\n *", 1)[0])
    pex = S.RC_EXTRACTIONS.get(want["rc"], {}).get("netlist", "")
    if not duts or any(pex.endswith("_pex.spice") != bool(sfx) for _c, sfx in duts):
        bad.append(f"{path.name}: header DUT netlists {duts} vs spec RC netlist {pex}")
    return bad


def rc_findings(extract_tcl: Path = EXTRACT_TCL) -> list[str]:
    """Each spec RC extraction against what the extraction script really does (pex mode)."""
    bad = []
    text = extract_tcl.read_text()
    code = "\n".join(ln.split("#", 1)[0] for ln in text.splitlines())
    if set(S.RC_EXTRACTIONS) != set(getattr(T, "RC_EXTRACTIONS", {})):
        bad.append(f"RC extractions: spec {sorted(S.RC_EXTRACTIONS)} vs template "
                   f"{sorted(getattr(T, 'RC_EXTRACTIONS', {}))}")
    for name, rc in S.RC_EXTRACTIONS.items():
        if rc["tool"] != "magic" or rc["tech"] != T.PDK or T.MAGICRC[-1] != f"{rc['tech']}.magicrc":
            bad.append(f"{name}: {rc['tool']}/{rc['tech']} vs the kit's magicrc {T.MAGICRC[-1]}")
        styles = re.findall(r"extract\s+style\s+(\S+)", code)
        if (rc["style"] == "default") != (not styles):
            bad.append(f"{name}: extract style {styles or 'default'} vs spec {rc['style']}")
        for what, cmd in (("capacitance", r"extract\s+do\s+capacitance"), ("coupling", r"extract\s+do\s+coupling"),
                          ("resistance", r"extract\s+do\s+resistance|extresist")):
            if bool(re.search(cmd, code)) != rc[what]:
                bad.append(f"{name}: {what} {'on' if rc[what] else 'off'} in the spec, "
                           f"{'off' if rc[what] else 'on'} in {extract_tcl.name}")
    return bad


# ---- tests ------------------------------------------------------------------------------------
def test_spec_values_follow_their_rules():
    """The spec's written-out numbers agree with the rules its comments give, and with the
    characteriser's nominal point (bench: the point the Liberty and its limits are made at)."""
    assert S.PERIOD_NS == S.N_PHASES * S.QUARTER_NS
    assert list(S.CLOCKS) == [f"pc{i}" for i in range(S.N_PHASES)]
    assert list(S.CLOCKS.values()) == [f"PC{i}" for i in range(S.N_PHASES)]
    for i, name in enumerate(S.CLOCKS):
        t0 = i * S.PERIOD_NS / 4 + S.PERIOD_NS / 8
        assert S.WAVEFORMS_NS[name] == pytest.approx((t0, t0 + S.PERIOD_NS / 2), abs=1e-9), name
    assert S.QUARTER_NS == B.NOM_RAMP_NS
    assert S.PC_TRANSITION_NS == pytest.approx((B.SLEW_HI - B.SLEW_LO) * S.QUARTER_NS, abs=1e-9)
    assert S.OUTPUT_LOAD_PF == pytest.approx(B.NOM_LOAD_FF * B.FF / 1e-12, abs=1e-12)
    assert S.INPUT_DELAY_FROM["cell"] in CL.SAL_CELLS
    assert set(S.LIBERTY_LIMITS) <= set(CL.CELLS)


def test_every_block_has_a_spec():
    blocks = {p.stem for p in (ROOT / "flows" / "block").glob("*.v")}
    assert blocks == set(S.BLOCKS), f"blocks {sorted(blocks)} vs spec.BLOCKS {sorted(S.BLOCKS)}"
    assert sta.BLOCK == ROOT / S.BLOCKS[sta.BLOCK_TOP]["netlist"]
    for b in S.BLOCKS.values():
        assert (ROOT / b["script"]).resolve() == sta.SCRIPT.resolve()


@pytest.mark.parametrize("corner", list(T.CORNERS))
@pytest.mark.parametrize("block", list(S.BLOCKS))
def test_sdc_as_applied(block, corner, tmp_path):
    lib = libfile.lib_path(LIBDIR, corner)
    assert lib.is_file(), f"corner {corner}: no committed Liberty {lib.relative_to(ROOT)}"
    b = S.BLOCKS[block]
    a = applied_constraints(lib, ROOT / b["netlist"], b["top"], tmp_path, ROOT / b["script"])
    assert a["inputs"] and a["outputs"]
    bad = sdc_findings(a, spec_input_delay(lib))
    assert not bad, "\n".join(bad)


@pytest.mark.parametrize("corner", list(T.CORNERS))
def test_liberty_limits(corner):
    lib = libfile.lib_path(LIBDIR, corner)
    assert lib.is_file(), f"corner {corner}: no committed Liberty {lib.relative_to(ROOT)}"
    bad = liberty_limit_findings(lib)
    assert not bad, "\n".join(bad)


def test_every_committed_liberty_limits():
    libs = sorted(LIBDIR.glob("*.lib"))
    assert libs
    bad = [x for p in libs for x in liberty_limit_findings(p)]
    assert not bad, "\n".join(bad)


def test_corners_and_rc():
    bad = corner_findings(T.CORNERS, LIBDIR) + rc_findings()
    assert not bad, "\n".join(bad)


# ---- damaged copies ---------------------------------------------------------------------------
def _patch_text(text: str, d: dict) -> str:
    for old, new in d.get("replace", []):
        assert text.count(old) >= 1, f"damage anchor not found: {old!r}"
        text = text.replace(old, new, d.get("count", 1))
    for anchor, new in d.get("insert_after", []):
        k = text.index(anchor) + len(anchor)
        text = text[:k] + new + text[k:]
    return text


def _merge(base: dict, patch: dict) -> dict:
    out = copy.deepcopy(base)
    for k, v in patch.items():
        if v is None:
            out.pop(k, None)
        elif isinstance(v, dict) and isinstance(out.get(k), dict):
            out[k] = _merge(out[k], v)
        else:
            out[k] = v
    return out


def case_findings(case: Path, work: Path) -> list[str]:
    """Apply the case's damage to a copy of its target and return the spec test's findings."""
    d = json.loads((case / "damage.json").read_text())
    target = d["target"]
    corner = d.get("corner", "tt")
    if target == "script":
        block = S.BLOCKS[d.get("block", "salha4")]
        script = work / "script.tcl"
        script.write_text(_patch_text((ROOT / block["script"]).read_text(), d))
        lib = libfile.lib_path(LIBDIR, corner)
        a = applied_constraints(lib, ROOT / block["netlist"], block["top"], work, script)
        return sdc_findings(a, spec_input_delay(lib))
    libdir = work / "lib"
    libdir.mkdir(parents=True)
    for p in LIBDIR.glob("*.lib"):
        shutil.copy(p, libdir / p.name)
    if target == "liberty":
        p = libdir / libfile.lib_path(LIBDIR, corner).name
        p.write_text(_patch_text(p.read_text(), d))
        return liberty_limit_findings(p) + corner_findings(T.CORNERS, libdir)
    if target == "libdir":
        for c in d.get("delete", []):
            (libdir / libfile.lib_path(LIBDIR, c).name).unlink()
        return corner_findings(T.CORNERS, libdir)
    if target == "corners":
        return corner_findings(_merge(T.CORNERS, d["patch"]), libdir)
    if target == "extract":
        tcl = work / EXTRACT_TCL.name
        tcl.write_text(_patch_text(EXTRACT_TCL.read_text(), d))
        return rc_findings(tcl)
    raise AssertionError(f"{case.name}: unknown damage target {target}")


@pytest.mark.parametrize("case", CASES, ids=[c.name for c in CASES])
def test_damaged_copy_caught(case, tmp_path):
    exp = json.loads((case / "expect.json").read_text())
    found = case_findings(case, tmp_path)
    if exp["caught"]:
        assert found, f"{case.name}: damage not caught"
        for s in exp["findings_contain"]:
            assert any(s in f for f in found), f"{case.name}: no finding contains {s!r}: {found}"
    else:
        assert not found, "\n".join(found)
