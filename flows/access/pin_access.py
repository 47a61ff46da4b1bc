"""OpenROAD's detailed-router pin access (drt `pin_access`) on a placed DEF, per (instance, pin).

Run inside OpenROAD's Python: `openroad -python -no_init -no_splash -threads 1 -exit pin_access.py`,
by overrowlint/checks/access_openroad.py, with the environment:
  PA_TECH_LEF  tech LEF (read first)          PA_LEFS    library LEF(s), one per line
  PA_DEF       placed DEF (rows of cells, with TRACKS)
  PA_LAYERS    routing layers, as set_routing_layers -signal takes them (our block flow: met1-met4)
  PA_OUT       result JSON                    PA_MAX_ROUNDS  pin_access runs at most (default 40)
Writes PA_OUT: {"complete": true, "pins": [...], "messages": [...], "seconds": {...}, ...} or
{"complete": false, "error": "..."} when OpenROAD refuses the input.

What is measured, and how (OpenROAD 26Q2):
- Every signal pin (USE not POWER / GROUND) of every instance is put on a net (its own DEF net, or a new
  one-pin net): drt skips pins with no net. Pin access works per "unique class" (master, orientation,
  the instance's offset to each layer's tracks): it generates one set of access points per class and pin,
  then chooses one point per pin along each row (row patterns, checked between neighbours).
- Round 0 runs pin_access with every signal pin disconnected: that assigns each instance its class
  (dbInst::getPinAccessIdx) without generating points.
- Then pin_access runs with every pin connected. "[ERROR DRT-0073] No access point for I/P (M)" stops the
  step at the first classes whose pin P has no point, naming one instance I per class (the class's
  first). P is then disconnected on every instance of that class (each is recorded with the message that
  named its class), and pin_access runs again, until it completes. "[ERROR DRT-0085] Valid access pattern
  combination not found for I" (no conflict-free choice for instance I) disconnects every pin of I
  (recorded the same way). Any other error stops the run (reported as such).
- After the complete run: per pin, the access points of its class (dbMPin::getPinAccess()[class]; the
  std::vector returned by that binding is read in place -- checked: every pointer read is one of the
  block's dbAccessPoint objects, each of them is read exactly once, and each preferred point lies in its
  pin's class), listed ("points", design coordinates, um, layer and the kind of x / y: AP_KINDS) and
  counted, and the preferred (chosen) point, dbITerm::getPrefAccessPoints, the same way.
  A pin is accessible when its class has at least one access point and a point was chosen for it.
- Seconds: wall time of each pin_access call; "pin_access" is the complete (last) run alone.
"""
import ctypes
import json
import os
import re
import sys
import time
import traceback

ERR = re.compile(r"\[ERROR (DRT|ODB|ORD|GRT|STA|UTL)-(\d+)\]\s*(.*)")
NO_AP = re.compile(r"No access point for (.+)/([^/\s]+) \(([^)]*)\)")
NO_PATTERN = re.compile(r"Valid access pattern combination not found for (\S+)")
POWER = ("POWER", "GROUND")
# odb::dbAccessType, the kind of each coordinate of an access point (x: getLowType, y: getHighType), in
# OpenROAD's own words: on a track, half way between two, the shape's centre, "EncOpt" (the via's
# enclosure or cut flush with the pin shape's edge), a track near the pin (an off-pin point)
AP_KINDS = ("OnGrid", "HalfGrid", "Center", "EncOpt", "NearbyGrid")


def ap_kind(t):
    """The name of a dbAccessType (the binding returns an opaque object: its one-byte value read in place)."""
    v = ctypes.c_uint8.from_address(int(t)).value
    return AP_KINDS[v] if v < len(AP_KINDS) else "?"


def env(name, default=None):
    v = os.environ.get(name, default)
    if v is None:
        raise SystemExit(f"pin_access.py: environment variable {name} is not set")
    return v


OUT = env("PA_OUT")


def finish(doc):
    tmp = OUT + ".tmp"
    with open(tmp, "w") as f:
        json.dump(doc, f, indent=1, sort_keys=True)
    os.replace(tmp, OUT)


def fail(msg):
    finish({"complete": False, "error": msg})
    sys.exit(0)


def run_tcl(design, cmd):
    """Run one Tcl command with the logger's output captured (and still logged): (ok, tcl result, output)."""
    design.evalTclString("utl::teeStringBegin")
    try:
        res = design.evalTclString(f"set ::pa_rc [catch {{{cmd}}} ::pa_msg]; set ::pa_msg")
        rc = design.evalTclString("set ::pa_rc")
    finally:
        out = design.evalTclString("utl::teeStringEnd")
    return str(rc).strip() == "0", res, out


def main():
    from openroad import Design, Tech
    import odb

    tech_lef = env("PA_TECH_LEF")
    lefs = [l for l in env("PA_LEFS").splitlines() if l.strip()]
    def_path = env("PA_DEF")
    layers = env("PA_LAYERS", "met1-met4")
    max_rounds = int(env("PA_MAX_ROUNDS", "40"))

    tech = Tech()
    for lef in [tech_lef, *lefs]:
        try:
            tech.readLef(lef)
        except Exception as exc:          # noqa: BLE001 - OpenROAD raises its own types
            fail(f"{lef}: OpenROAD cannot read it ({exc})")
    design = Design(tech)
    try:
        design.readDef(def_path)
    except Exception as exc:              # noqa: BLE001
        fail(f"{def_path}: OpenROAD cannot read it ({exc})")
    block = design.getBlock()
    if block is None:
        fail(f"{def_path}: OpenROAD read no design")
    if not list(block.getTrackGrids()):
        fail(f"{def_path}: no TRACKS (the router's access points are placed on the tracks)")
    insts = sorted(block.getInsts(), key=lambda i: i.getName())
    if not insts:
        fail(f"{def_path}: no COMPONENTS")
    for inst in insts:
        if not inst.isPlaced():
            fail(f"{def_path}: component {inst.getName()} is not placed")

    ok, res, out = run_tcl(design, f"set_routing_layers -signal {layers}")
    if not ok:
        fail(f"set_routing_layers -signal {layers}: {res} {out.strip()}")

    # signal pins, their own nets, then all disconnected for round 0
    pins = []           # (inst, iterm, mterm)
    nets = {}
    for inst in insts:
        for it in inst.getITerms():
            mt = it.getMTerm()
            if mt.getSigType() in POWER:
                continue
            pins.append((inst, it, mt))
            nets[(inst.getName(), mt.getName())] = it.getNet()
    for _i, it, _m in pins:
        if it.getNet() is not None:
            it.disconnect()
    t0 = time.perf_counter()
    ok, res, out = run_tcl(design, "pin_access")
    classes_seconds = time.perf_counter() - t0
    if not ok:
        fail(f"pin_access with no pin connected (classes): {res}: {' | '.join(m.group(0) for m in ERR.finditer(out))}")
    cls0 = {i.getName(): i.getPinAccessIdx() for i in insts}

    serial = 0
    for inst, it, mt in pins:
        net = nets[(inst.getName(), mt.getName())]
        if net is None:
            while True:
                serial += 1
                name = f"__pa{serial}__{inst.getName()}__{mt.getName()}"
                if block.findNet(name) is None:
                    break
            net = odb.dbNet_create(block, name)
        it.connect(net)

    by_name = {i.getName(): i for i in insts}
    failed = {}          # (inst, pin) -> (code, message)
    messages, rounds = [], []
    for _r in range(max_rounds):
        t0 = time.perf_counter()
        ok, res, out = run_tcl(design, "pin_access")
        rounds.append(round(time.perf_counter() - t0, 4))
        if ok:
            break
        errs = [(m.group(1) + "-" + m.group(2).zfill(4), m.group(3).strip(), m.group(0).strip())
                for m in ERR.finditer(out)]
        progress = 0
        for code, text, line in errs:
            messages.append(line)
            m_ap, m_pat = NO_AP.search(text), NO_PATTERN.search(text)
            if code == "DRT-0073" and m_ap:
                iname, pname = m_ap.group(1), m_ap.group(2)
                rep = by_name.get(iname)
                if rep is None:
                    fail(f"OpenROAD names an unknown instance: {line}")
                master, idx = rep.getMaster().getName(), cls0[iname]
                same = [i for i in insts if i.getMaster().getName() == master and cls0[i.getName()] == idx]
                for i in same:
                    it = i.findITerm(pname)
                    if it is not None and it.getNet() is not None:
                        it.disconnect()
                        failed[(i.getName(), pname)] = (code, line, iname)
                        progress += 1
            elif code == "DRT-0085" and m_pat:
                iname = m_pat.group(1).rstrip(".")
                rep = by_name.get(iname)
                if rep is None:
                    fail(f"OpenROAD names an unknown instance: {line}")
                for it in rep.getITerms():
                    if it.getMTerm().getSigType() not in POWER and it.getNet() is not None:
                        it.disconnect()
                        failed[(iname, it.getMTerm().getName())] = (code, line, iname)
                        progress += 1
            else:
                fail(f"pin_access stopped on a message this runner does not handle: {line}")
        if not errs:
            fail(f"pin_access failed with no DRT error message: {res} {out.strip()[-400:]}")
        if not progress:
            fail(f"pin_access repeats a failure already handled: {errs[0][2]}")
    else:
        fail(f"pin_access did not complete in {max_rounds} runs")

    # class partition unchanged since round 0 (the DRT-0073 expansion relies on it)
    pairs = {}
    for i in insts:
        key = (i.getMaster().getName(), cls0[i.getName()])
        if pairs.setdefault(key, i.getPinAccessIdx()) != i.getPinAccessIdx():
            fail(f"instance classes changed between pin_access runs ({i.getName()})")

    # every access point of the block, read per pin and class
    byptr = {int(ap.this): ap for ap in block.getAccessPoints() if ap.getMPin() is not None}   # not IO pins'
    seen = set()

    def groups(mpin):
        addr = int(mpin.getPinAccess())
        rd = lambda a: ctypes.c_void_p.from_address(a).value or 0  # noqa: E731
        b, e = rd(addr), rd(addr + 8)
        if (e - b) % 24 or e < b:
            fail("cannot read dbMPin::getPinAccess (unexpected vector layout)")
        out = []
        for g in range(b, e, 24):
            gb, ge = rd(g), rd(g + 8)
            if (ge - gb) % 8 or ge < gb:
                fail("cannot read dbMPin::getPinAccess (unexpected vector layout)")
            ptrs = [rd(p) for p in range(gb, ge, 8)]
            for p in ptrs:
                if p not in byptr:
                    fail("cannot read dbMPin::getPinAccess (a pointer that is no access point of the block)")
            out.append(ptrs)
        return out

    mgroups = {}
    for inst in insts:
        master = inst.getMaster()
        if master.getName() in mgroups:
            continue
        per = {}
        for mt in master.getMTerms():
            for k, mp in enumerate(mt.getMPins()):
                g = groups(mp)
                for grp in g:
                    for p in grp:
                        if p in seen:
                            fail("cannot read dbMPin::getPinAccess (an access point read twice)")
                        seen.add(p)
                per[(mt.getName(), k)] = g
        mgroups[master.getName()] = per
    if seen != set(byptr):
        fail(f"cannot read dbMPin::getPinAccess ({len(byptr) - len(seen)} access points of the block not read)")

    dbu = block.getDbUnitsPerMicron()
    rows = []
    for inst, it, mt in pins:
        iname, pname, master = inst.getName(), mt.getName(), inst.getMaster().getName()
        loc = inst.getLocation()
        idx = inst.getPinAccessIdx()
        row = {"inst": iname, "cell": master, "pin": pname, "class": idx,
               "orient": str(inst.getOrient()), "origin": [loc[0] / dbu, loc[1] / dbu]}
        if (iname, pname) in failed:
            code, line, named = failed[(iname, pname)]
            row.update(access_points=0, chosen=None, accessible=False, message=line, code=code, named=named)
            rows.append(row)
            continue
        n, layers_seen, points = 0, set(), []
        mpins = list(mt.getMPins())
        for k, _mp in enumerate(mpins):
            g = mgroups[master][(pname, k)]
            if 0 <= idx < len(g):
                n += len(g[idx])
                for p in g[idx]:
                    ap = byptr[p]
                    x, y = ap.getPoint()
                    layers_seen.add(ap.getLayer().getName())
                    points.append([(loc[0] + x) / dbu, (loc[1] + y) / dbu, ap.getLayer().getName(),
                                   f"{ap_kind(ap.getLowType())}/{ap_kind(ap.getHighType())}"])
        prefs = list(it.getPrefAccessPoints())
        chosen = None
        for ap in prefs:
            k = [int(mp.this) for mp in mpins].index(int(ap.getMPin().this)) if ap.getMPin() else -1
            g = mgroups[master][(pname, k)] if k >= 0 else []
            if not (0 <= idx < len(g)) or int(ap.this) not in g[idx]:
                fail(f"{iname}/{pname}: the preferred access point is not one of its class's points")
            if chosen is None:
                x, y = ap.getPoint()
                chosen = [(loc[0] + x) / dbu, (loc[1] + y) / dbu, ap.getLayer().getName(),
                          f"{ap_kind(ap.getLowType())}/{ap_kind(ap.getHighType())}"]
        row.update(access_points=n, layers=sorted(layers_seen), points=sorted(points), chosen=chosen,
                   accessible=bool(n and chosen), message=None, code=None)
        rows.append(row)

    finish({"complete": True, "def": def_path, "tech_lef": tech_lef, "lefs": lefs, "layers": layers,
            "instances": len(insts), "classes": len(pairs), "access_points": len(byptr),
            "pins": rows, "messages": messages,
            "seconds": {"pin_access": rounds[-1], "rounds": rounds, "classes": round(classes_seconds, 4)}})


try:
    main()
except SystemExit:
    raise
except BaseException:                     # noqa: BLE001 - reported in the JSON, not as a traceback
    fail("pin_access.py crashed: " + traceback.format_exc().strip().splitlines()[-1])
