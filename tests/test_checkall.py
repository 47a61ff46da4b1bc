"""overrowlint.checkall (`make check`): progress n of N, one summary line per check, a verdict, a
failing check hiding no other; cases in tests/cases/checkall/NNN-name/ (Makefile + expect.json)."""
from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from overrowlint import checkall
from overrowlint.errors import InputError

ROOT = Path(__file__).resolve().parents[1]
CASES = sorted((ROOT / "tests" / "cases" / "checkall").glob("[0-9][0-9][0-9]-*"))


def _env() -> dict:
    """The environment without an outer make's flags (pytest may run under `make test`)."""
    return {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}


def _driver(cwd: Path, *args: str) -> subprocess.CompletedProcess:
    env = _env()
    env["PYTHONPATH"] = str(ROOT)
    return subprocess.run([sys.executable, "-m", "overrowlint.checkall", *args], cwd=cwd,
                          capture_output=True, text=True, env=env)


def _summary(stdout: str) -> dict[str, tuple[str, str, str]]:
    """name -> (status, report, whole line) from the lines after '== make check summary =='."""
    lines = stdout.split("== make check summary ==", 1)[1].strip().splitlines()
    out = {}
    for ln in lines:
        if ln.startswith(("make check:", "(")):
            continue
        name, status, report = ln.split()[:3]
        out[name] = (status, report, ln)
    return out


@pytest.mark.parametrize("case", CASES, ids=[c.name for c in CASES])
def test_case(case, tmp_path):
    exp = json.loads((case / "expect.json").read_text())
    work = tmp_path / case.name
    shutil.copytree(case, work)
    args = ["--make", "make", "--log-dir", "build/check"]
    for s in exp["stop_on"]:
        args += ["--stop-on", s]
    r = _driver(work, *args, *exp["steps"])
    assert r.returncode == exp["rc"], r.stdout + r.stderr
    n = len(exp["steps"])
    # progress: one header per step, in order, "n of N"
    heads = re.findall(r"^==> \[(\d+)/(\d+)\] (\S+):", r.stdout, re.M)
    assert [(int(i), int(t)) for i, t, _ in heads] == [(i, n) for i in range(1, n + 1)]
    assert [name for _i, _t, name in heads] == list(exp["results"])
    # one summary line per step, in step order, with status and report; then the verdict
    summ = _summary(r.stdout)
    assert list(summ) == list(exp["results"])
    for name, (status, report) in exp["results"].items():
        got_status, got_report, line = summ[name]
        assert got_status == status, line
        if report == "LOG":
            assert got_report.startswith("build/check/") and got_report.endswith(".log"), line
            assert (work / got_report).is_file()
        else:
            assert got_report == report, line
            assert (work / got_report).exists(), line
    assert exp["verdict"] in r.stdout.splitlines()
    for name in exp.get("not_run", []):
        assert "not run: setup failed" in summ[name][2]
    for path in exp.get("absent", []):
        assert not (work / path).exists()
    # the same summary on disk, text and JSON
    assert exp["verdict"] in (work / "build" / "check" / "summary.txt").read_text().splitlines()
    js = json.loads((work / "build" / "check" / "summary.json").read_text())
    assert js["pass"] is (exp["rc"] == 0)
    assert js["metrics"] == {f"check__{k}__pass": v[0] == "PASS" for k, v in exp["results"].items()}


def test_failing_step_output_is_shown_and_kept(tmp_path):
    work = tmp_path / "w"
    shutil.copytree(CASES[2], work)       # 003-setup-fails: its recipe prints "cannot set up"
    r = _driver(work, "--log-dir", "logs", "setup=setup/.stamp")
    assert r.returncode == 1
    assert "cannot set up" in r.stdout
    assert "cannot set up" in (work / "logs" / "01-setup.log").read_text()


def test_step_names_of_the_check_targets():
    want = {
        "build/reports/block.json": "block",
        "build/char/charchecks.txt": "char/charchecks",
        "build/reports/grid/grid.json": "grid",
        "build/reports/xor/xor.json": "xor",
        "build/reports/drc.json": "drc",
        "build/reports/lvs.json": "lvs",
    }
    assert {t: checkall.step_name(t) for t in want} == want


def test_duplicate_names_and_no_steps_are_bad_input(tmp_path):
    with pytest.raises(InputError, match="not unique"):
        checkall.parse_steps(["build/reports/drc.json", "build/drc.txt"])
    with pytest.raises(InputError, match="no step"):
        checkall.parse_steps([])
    r = _driver(tmp_path, "--stop-on", "nosuch", "a.json")
    assert r.returncode == 2 and "nosuch" in r.stderr and "Traceback" not in r.stderr
    assert len(r.stderr.strip().splitlines()) == 1


@pytest.mark.parametrize("flags, dry", [("n", True), ("kn --no-print-directory", True), ("k", False),
                                        ("", False), (" -- CHAR_DUT=x", False), ("--no-print-directory", False)])
def test_dry_run_is_read_from_makeflags(flags, dry):
    assert checkall.dry_run(flags) is dry


def test_make_check_runs_setup_then_every_check_target():
    """`make -n check` (dry run: nothing is built or written) lists venv, gds, then CHECK_TARGETS."""
    env = _env()
    targets = subprocess.run(["make", "-s", "--no-print-directory", "--eval", "print-%: ; @echo $($*)",
                              "print-CHECK_TARGETS"], cwd=ROOT, capture_output=True, text=True, env=env)
    assert targets.returncode == 0, targets.stderr
    want = ["venv", "gds"] + [checkall.step_name(t) for t in targets.stdout.split()]
    assert len(want) >= 10          # block, char (3), grid, xor, drc, lvs
    r = subprocess.run(["make", "-n", "--no-print-directory", "check"], cwd=ROOT, capture_output=True,
                       text=True, env=env)
    assert r.returncode == 0, r.stdout[-2000:] + r.stderr[-2000:]
    heads = re.findall(r"^==> \[(\d+)/(\d+)\] (\S+):", r.stdout, re.M)
    assert [name for _i, _t, name in heads] == want
    assert all(int(t) == len(want) for _i, t, _n in heads)
