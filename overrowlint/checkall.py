"""`overrowlint checkall` (run by `make check`): make each check target alone, then one summary.

Steps are make targets, given in order as TARGET or NAME=TARGET (the name defaults to the target's
path without build/, reports/ and the suffix: build/reports/drc.json -> drc, build/char/arccheck.txt
-> char/arccheck, build/reports/grid/grid.json -> grid). Rules:
  * each step is `make TARGET`, run alone, its output shown and kept in <log-dir>/NN-<name>.log,
    under a progress line `==> [n/N] name: make TARGET`;
  * a step PASSES when make exits 0 and the target file exists; otherwise it FAILS, and the next
    steps still run (a failing check hides no other check's line);
  * a step named by --stop-on (the setup: venv, gds) that fails leaves the later steps FAIL, not run;
  * the summary has one line per step -- name, PASS or FAIL, the report file (the target; for a
    failed step the report it left: <target>.fail, <dir>.fail/<file>, <target>.tmp, or its log) --
    and a verdict line `make check: PASS|FAIL (p of N checks passed...)`; it is also written to
    <log-dir>/summary.txt and <log-dir>/summary.json (metrics check__<name>__pass).
Exit 0 only when every step passed; 1 otherwise; 2 on bad arguments. Under `make -n check` each
step's commands are shown (make -n) and nothing is judged or written.

Standard library only: `make check` runs it with the bootstrap python3 before the venv exists.
"""
from __future__ import annotations

import json
import os
import re
import shlex
import subprocess
import sys
import time
from pathlib import Path

from .errors import InputError


def step_name(target: str) -> str:
    """Summary name of a make target: path without build/, reports/ and suffix; a/a.x -> a."""
    parts = [p for p in Path(target).with_suffix("").parts if p not in ("build", "reports", ".")]
    if len(parts) >= 2 and parts[-1] == parts[-2]:
        parts = parts[:-1]
    name = "/".join(parts).lstrip(".")
    return name or target


def parse_steps(specs: list[str]) -> list[tuple[str, str]]:
    """[(name, target)] from TARGET or NAME=TARGET; names must be unique."""
    steps = []
    for spec in specs:
        name, sep, target = spec.partition("=")
        if not sep:
            name, target = step_name(spec), spec
        if not name or not target:
            raise InputError(f"bad step {spec!r}: expected TARGET or NAME=TARGET")
        steps.append((name, target))
    names = [n for n, _t in steps]
    dup = sorted({n for n in names if names.count(n) > 1})
    if dup:
        raise InputError(f"step names not unique: {', '.join(dup)} (give NAME=TARGET)")
    if not steps:
        raise InputError("no step given")
    return steps


def failed_report(target: str, log: Path, cwd: Path) -> str:
    """The report a failed step left: <target>.fail, <dir>.fail/<file>, <target>.tmp, else its log."""
    t = Path(target)
    for cand in (Path(f"{t}.fail"), Path(f"{t.parent}.fail") / t.name, Path(f"{t}.tmp")):
        if (cwd / cand).exists():
            return str(cand)
    return str(log)


def run_step(make: list[str], target: str, log: Path, cwd: Path, echo) -> int:
    """`make TARGET` with its output streamed to echo and written to log; returns make's status."""
    log.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w", encoding="utf-8", errors="replace") as fh:
        fh.write(f"$ {' '.join(make)} {target}\n")
        fh.flush()
        proc = subprocess.Popen([*make, target], cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL)
        try:
            for raw in proc.stdout:
                line = raw.decode("utf-8", errors="replace")
                fh.write(line)
                echo(line.rstrip("\n"))
            return proc.wait()
        except KeyboardInterrupt:
            proc.terminate()
            proc.wait()
            raise


def summary_lines(results: list[dict]) -> list[str]:
    w = max(len(r["name"]) for r in results)
    lines = ["", "== make check summary =="]
    for r in results:
        extra = f"  (log {r['log']})" if r["status"] == "FAIL" and r["log"] != r["report"] else ""
        note = f"  [{r['note']}]" if r.get("note") else ""
        lines.append(f"{r['name']:<{w}}  {r['status']}  {r['report']}{extra}{note}")
    passed = sum(r["status"] == "PASS" for r in results)
    failed = [r["name"] for r in results if r["status"] != "PASS"]
    verdict = "PASS" if not failed else "FAIL"
    tail = f"; failed: {', '.join(failed)}" if failed else ""
    lines.append(f"make check: {verdict} ({passed} of {len(results)} checks passed{tail})")
    return lines


def dry_run(makeflags: str | None = None) -> bool:
    """True under `make -n` (MAKEFLAGS' first word holds the single-letter flags, n among them)."""
    words = (os.environ.get("MAKEFLAGS", "") if makeflags is None else makeflags).split()
    return bool(words) and not words[0].startswith("-") and "=" not in words[0] and "n" in words[0]


def check_all(steps: list[tuple[str, str]], make: list[str], log_dir: Path, cwd: Path,
              stop_on: tuple[str, ...] = (), echo=print) -> tuple[bool, list[dict]]:
    """Run every step in order (rules in the module docstring); (all passed, per-step results)."""
    n = len(steps)
    results: list[dict] = []
    blocked = ""
    for i, (name, target) in enumerate(steps, 1):
        log = log_dir / f"{i:02d}-{re.sub(r'[^A-Za-z0-9_.-]+', '_', name)}.log"
        res = {"name": name, "target": target, "log": str(log), "rc": None, "seconds": 0.0, "note": ""}
        if blocked:
            res.update(status="FAIL", report=str(log), note=f"not run: {blocked} failed")
            log.parent.mkdir(parents=True, exist_ok=True)
            log.write_text(f"not run: step {blocked} failed\n")
            echo(f"==> [{i}/{n}] {name}: not run ({blocked} failed)")
            results.append(res)
            continue
        echo(f"==> [{i}/{n}] {name}: {' '.join(make)} {target}")
        t0 = time.monotonic()
        rc = run_step(make, target, log, cwd, echo)
        res["seconds"] = round(time.monotonic() - t0, 1)
        res["rc"] = rc
        ok = rc == 0 and (cwd / target).exists()
        if rc == 0 and not ok:
            res["note"] = "make exited 0 but wrote no target"
        res["status"] = "PASS" if ok else "FAIL"
        res["report"] = target if ok else failed_report(target, log, cwd)
        echo(f"<== [{i}/{n}] {name}: {res['status']} ({res['seconds']:.1f} s)")
        if not ok and name in stop_on:
            blocked = name
        results.append(res)
    return all(r["status"] == "PASS" for r in results), results


def write_summary(ok: bool, results: list[dict], log_dir: Path, lines: list[str]) -> None:
    log_dir.mkdir(parents=True, exist_ok=True)
    (log_dir / "summary.txt").write_text("\n".join(lines).lstrip("\n") + "\n")
    rep = {"pass": ok, "steps": results,
           "metrics": {f"check__{r['name']}__pass": r["status"] == "PASS" for r in results}}
    (log_dir / "summary.json").write_text(json.dumps(rep, indent=2, sort_keys=True) + "\n")


def add_arguments(p):
    p.add_argument("steps", nargs="+", metavar="[NAME=]TARGET", help="make targets, run in this order")
    p.add_argument("--make", default=os.environ.get("MAKE", "make"),
                   help="make command (default $MAKE or make); --no-print-directory is added")
    p.add_argument("--log-dir", default="build/check", help="step logs and summary.txt/.json (default build/check)")
    p.add_argument("--stop-on", action="append", default=[], metavar="NAME",
                   help="a setup step: when it fails, the later steps are not run (reported FAIL)")


def run(args) -> int:
    steps = parse_steps(args.steps)
    unknown = [s for s in args.stop_on if s not in {n for n, _t in steps}]
    if unknown:
        raise InputError(f"--stop-on {', '.join(unknown)}: no such step")
    make = [*shlex.split(args.make), "--no-print-directory"]
    cwd = Path.cwd()
    if dry_run():   # `make -n check`: show each step's commands, write and judge nothing
        for i, (name, target) in enumerate(steps, 1):
            print(f"==> [{i}/{len(steps)}] {name}: {' '.join(make)} {target}", flush=True)
            subprocess.run([*make, target], cwd=cwd, stdin=subprocess.DEVNULL)
        return 0
    log_dir = Path(args.log_dir)

    def echo(line: str) -> None:
        print(line, flush=True)

    t0 = time.monotonic()
    ok, results = check_all(steps, make, log_dir, cwd, tuple(args.stop_on), echo)
    lines = summary_lines(results)
    lines.append(f"({time.monotonic() - t0:.0f} s; logs and summary in {log_dir})")
    write_summary(ok, results, log_dir, lines)
    for line in lines:
        echo(line)
    return 0 if ok else 1


def main(argv: list[str] | None = None) -> int:
    """Entry point without the package's CLI (bootstrap python3, before the venv exists)."""
    import argparse
    p = argparse.ArgumentParser(prog="overrowlint checkall", description=__doc__.splitlines()[0])
    add_arguments(p)
    args = p.parse_args(argv)
    try:
        return run(args)
    except InputError as exc:
        print(f"overrowlint checkall: {exc}", file=sys.stderr)
        return 2
    except KeyboardInterrupt:
        return 130


if __name__ == "__main__":
    sys.exit(main())
