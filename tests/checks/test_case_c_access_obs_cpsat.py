"""Issue 25's case c-access-obs-cpsat (../shared/cases, read through conftest.shared_case): orl12t's LEF
with a met1 OBS over every via landing of orl12t__salbuf_1 pin A, in the row inv_1 | salbuf_1 |
saland2_1. The case's command (expected.json "command") must exit 1 with pin A of the salbuf instance
without access, decided by the solvers and not before them: CP-SAT runs on the component holding the pin
and reports it INFEASIBLE, z3 returns an unsat core naming orl12t__salbuf_1 pin A, and access.txt (its
SET line counts at least 1 CP-SAT model and 1 z3 check; the finding says which solver decided it) and
access.json state both. Its picture, named png/core<k>_<set>.png after the z3 core, is that core's PNG.
An undecided z3 (its resource limit set to 1 in the test: z3 answers unknown) is a finding, never a
pass."""
from __future__ import annotations

import json
import re
import shlex

from conftest import shared_case

from overrowlint.checks import access_solve as AS
from overrowlint.cli import main

CELL, PIN = "orl12t__salbuf_1", "A"
PNG_MAGIC = b"\x89PNG\r\n\x1a\n"
SET_LINE = re.compile(r"^SET (\S+): .*?, (\d+) CP-SAT models \((\d+) INFEASIBLE\), (\d+) z3 checks "
                      r"\((\d+) unsat cores\)\)", re.M)


def _run(tmp_path, capsys):
    """Run the case's own command (expected.json "command": lib.lef and OUT in the case / tmp_path)."""
    case = shared_case("c-access-obs-cpsat")
    exp = json.loads((case / "expected.json").read_text())
    words = shlex.split(exp["command"])
    assert words[:2] == ["overrowlint", "access"] and "lib.lef" in words and "OUT" in words, exp["command"]
    out = tmp_path / "OUT"
    argv = ["access"] + [str(case / w) if w == "lib.lef" else str(out) if w == "OUT" else w for w in words[2:]]
    rc = main(argv)
    err = capsys.readouterr().err
    return exp, rc, err, out


def test_obs_fault_is_decided_by_cpsat_and_z3(tmp_path, capsys):
    exp, rc, err, out = _run(tmp_path, capsys)
    assert rc == exp["expect"]["exit"] == 1, err
    doc = json.loads((out / "access.json").read_text())
    txt = (out / "access.txt").read_text()
    findings = [f for s in doc["sets"] for f in s["findings"]]
    # the finding: pin A of the salbuf instance, no legal access point of its candidates, and nothing else
    assert [(f["check"], [(m["cell"], m["pin"]) for m in f["pins"]]) for f in findings] == \
        [("no_access", [(CELL, PIN)])], findings
    f = findings[0]
    member = f["pins"][0]
    inst = member["inst"]
    assert member["legal"] == 0 and member["candidates"] > 0
    assert doc["metrics"]["access__findings"] == doc["metrics"]["access__no_access__findings"] == 1
    assert doc["metrics"]["access__undecided__findings"] == 0
    pins = {(p["inst"], p["pin"]): p for p in doc["pins"]}
    assert not pins[(inst, PIN)]["accessible"] and pins[(inst, PIN)]["chosen"] is None
    assert pins[(inst, PIN)]["core"] == f["id"]
    assert all(p["accessible"] and p["chosen"] for k, p in pins.items() if k != (inst, PIN))
    # the solvers decided it: CP-SAT INFEASIBLE on its component, z3's unsat core names the pin
    z3_name = f"{inst} {CELL} pin {PIN}"
    assert f["decided_by"] == {"cpsat": "INFEASIBLE", "z3": "unsat", "z3_core": [z3_name]}
    st = doc["sets"][0]["stats"]
    assert st["cpsat_models"] >= 1 and st["cpsat_infeasible"] >= 1 and st["z3_checks"] >= 1 and st["z3_cores"] >= 1
    # the other components are feasible: their lower bound (a choice, the optimum) skips the solvers
    assert st["lower_bound_optimal"] == st["components_solved"] - st["cpsat_infeasible"]
    # access.txt: the SET line counts the solver runs, the finding says which solver decided it
    sets = SET_LINE.findall(txt)
    assert len(sets) == 1 and sets[0][0] == doc["sets"][0]["name"], txt
    models, infeasible, checks, cores = map(int, sets[0][1:])
    assert (models, infeasible, checks, cores) == (st["cpsat_models"], st["cpsat_infeasible"], st["z3_checks"],
                                                   st["z3_cores"])
    assert models >= 1 and infeasible >= 1 and checks >= 1 and cores >= 1
    lines = [ln for ln in txt.splitlines() if ln.startswith("FINDING")]
    assert len(lines) == 1 and f["message"] in lines[0], lines
    assert f"{inst} ({CELL}) pin {PIN}: no legal access point" in lines[0]
    assert f"decided by CP-SAT (INFEASIBLE) and z3 (unsat core: {z3_name})" in lines[0]
    # the picture named after the z3 core is that core's PNG, and the only one
    assert f["png"] == f"png/core{f['id']}_{f['set']}.png" == "png/core0_rows.png"
    assert (out / f["png"]).read_bytes()[:8] == PNG_MAGIC and (out / f["png"]).stat().st_size > 1000
    assert f"[{f['png']}]" in lines[0]
    assert sorted(p.name for p in (out / "png").iterdir()) == ["core0_rows.png"]


def test_every_instance_gets_its_own_core(tmp_path, capsys):
    """Two salbuf_1 instances alike (N, the same track phase) beside each other, on the case's LEF: each
    pin A is a finding of its own, decided on its own instance (CP-SAT INFEASIBLE, a z3 core naming that
    instance's pin), each with its own core picture."""
    case = shared_case("c-access-obs-cpsat")
    out = tmp_path / "OUT"
    rc = main(["access", str(case / "lib.lef"), "--row", f"{CELL},{CELL},orl12t__inv_1", "-o", str(out)])
    assert rc == 1, capsys.readouterr().err
    doc = json.loads((out / "access.json").read_text())
    findings = [f for s in doc["sets"] for f in s["findings"]]
    assert [(f["check"], [(m["inst"], m["pin"]) for m in f["pins"]]) for f in findings] == \
        [("no_access", [("r0_0", PIN)]), ("no_access", [("r0_1", PIN)])], findings
    for f in findings:
        inst = f["pins"][0]["inst"]
        assert f["decided_by"] == {"cpsat": "INFEASIBLE", "z3": "unsat", "z3_core": [f"{inst} {CELL} pin {PIN}"]}
        assert (out / f["png"]).read_bytes()[:8] == PNG_MAGIC
    st = doc["sets"][0]["stats"]
    assert st["cpsat_infeasible"] == 2 and st["z3_cores"] == 2
    sets = SET_LINE.findall((out / "access.txt").read_text())
    assert [tuple(map(int, t[1:])) for t in sets] == [(st["cpsat_models"], 2, st["z3_checks"], 2)]


def test_obs_fault_with_z3_unknown_is_a_finding(tmp_path, capsys, monkeypatch):
    """z3 at a resource limit of 1 answers unknown: the pin is undecided -- a finding, exit 1 -- never a
    pass, and no picture is named as a core that z3 did not return."""
    monkeypatch.setattr(AS, "Z3_RLIMIT", 1)
    _exp, rc, err, out = _run(tmp_path, capsys)
    assert rc == 1, err
    doc = json.loads((out / "access.json").read_text())
    findings = [f for s in doc["sets"] for f in s["findings"]]
    assert [f["check"] for f in findings] == ["undecided"], findings
    f = findings[0]
    assert [(m["cell"], m["pin"]) for m in f["pins"]] == [(CELL, PIN)]
    assert "CP-SAT INFEASIBLE, z3 unknown" in f["message"] and f["message"] in (out / "access.txt").read_text()
    assert doc["metrics"]["access__undecided__findings"] == 1 and doc["metrics"]["access__inaccessible_pins"] == 1
    assert not [p for p in doc["pins"] if p["inst"] == f["pins"][0]["inst"] and p["pin"] == PIN][0]["accessible"]
    assert not (out / "png").exists() or not list((out / "png").iterdir())
