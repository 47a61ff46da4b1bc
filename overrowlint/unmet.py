"""UNMET.md: the one list of figures the project does not meet yet.

A check of a figure calls `judge`:
  - met and not listed          -> PASS
  - not met, listed with the value measured now (at the precision written in the row) -> OWED
  - not met and not listed, or listed with another value -> FAIL (the list must say the truth)
  - met but still listed        -> FAIL (a stale row hides nothing, but it claims a debt: remove it)
Rows look like: | `figure_metric` what it is | target | measured now | where checked |
A figure judged OWED is still a finding of its check: `counts` names the verdict metrics every check of
the kit states (findings, owed among them, not owed), `read_counts` reads them back (a missing or garbled
count is an error, never a 0), and `accept_owed` is the make recipes' verdict: a run whose every finding
is owed is accepted, a finding not owed fails.
"""
from __future__ import annotations

import re
from pathlib import Path

from .errors import InputError

UNMET = Path(__file__).resolve().parents[1] / "UNMET.md"
_FIG = re.compile(r"`([A-Za-z0-9_]+)`")


def rows(path: Path = UNMET) -> dict[str, dict]:
    if not path.is_file():
        raise InputError(f"{path} not found")
    out: dict[str, dict] = {}
    for ln in path.read_text().splitlines():
        cols = [c.strip() for c in ln.strip().strip("|").split("|")] if ln.startswith("|") else []
        if len(cols) < 4 or set(cols[0]) <= set("-: ") or cols[0] == "figure":
            continue
        m = _FIG.search(cols[0])
        if not m:
            raise InputError(f"{path.name}: row without a `figure` name: {ln.strip()}")
        out[m.group(1)] = {"figure": m.group(1), "target": cols[1], "measured": cols[2], "where": cols[3]}
    return out


def _matches(written: str, measured: float) -> bool:
    try:
        value = float(written.split()[0])
    except (ValueError, IndexError):
        return False
    decimals = len(written.split()[0].partition(".")[2])
    return round(measured, decimals) == round(value, decimals)


def judge(figure: str, met: bool, measured: float, path: Path = UNMET) -> tuple[str, str]:
    """Returns (status, message), status one of PASS, OWED, FAIL."""
    row = rows(path).get(figure)
    if met:
        if row:
            return "FAIL", f"{figure} is met ({measured:g}) but UNMET.md still lists it: remove the row"
        return "PASS", f"{figure} met ({measured:g})"
    if row is None:
        return "FAIL", f"{figure} not met ({measured:g}) and not listed in UNMET.md"
    if not _matches(row["measured"], measured):
        return "FAIL", f"{figure}: UNMET.md says {row['measured']}, measured now {measured:g}"
    return "OWED", f"{figure} not met, listed in UNMET.md (target {row['target']}, measured {row['measured']})"


# ---- a check's verdict: the counts every check of the kit states, and what `make` accepts --------------
def counts(check: str, findings: int, owed: int = 0) -> dict:
    """The verdict metrics every check of the kit writes into its JSON report (and the kit into kit.json):
      <check>__findings   every item the check finds over its limit (a fault), whether or not UNMET.md lists it;
      <check>__owed       those of them that are figures UNMET.md lists with the value measured now (a label
                          beside a finding, not a pass);
      <check>__not_owed   the rest.
    The check's exit status is 1 when <check>__findings is not 0."""
    if not (isinstance(findings, int) and isinstance(owed, int) and 0 <= owed <= findings):
        raise ValueError(f"{check}: {owed} owed of {findings} findings")
    return {f"{check}__findings": findings, f"{check}__owed": owed, f"{check}__not_owed": findings - owed}


def read_counts(metrics, check: str) -> tuple[int, int]:
    """(findings, owed) as a report's metrics state them (counts()); InputError naming what is wrong when
    a count is missing, not a whole number >= 0, or the three disagree -- never a 0 in its place."""
    if not isinstance(metrics, dict):
        raise InputError(f"{check}: the report has no metrics")
    vals = {}
    for k in ("findings", "owed", "not_owed"):
        v = metrics.get(f"{check}__{k}")
        if v is None:
            raise InputError(f"{check}: the report states no {check}__{k}")
        if isinstance(v, bool) or not isinstance(v, int) or v < 0:
            raise InputError(f"{check}: {check}__{k} is {v!r}, not a count")
        vals[k] = v
    if vals["owed"] + vals["not_owed"] != vals["findings"]:
        raise InputError(f"{check}: {vals['owed']} owed + {vals['not_owed']} not owed != {vals['findings']} findings")
    return vals["findings"], vals["owed"]


def accept_owed(report, rc) -> int:
    """The verdict of a make recipe on one run of a check or of the kit (mk/kit.mk, mk/balance.mk): 0 when
    the run exited 0 with 0 findings, or exited 1 and every finding is owed (UNMET.md lists it with the
    value measured now); 1 otherwise -- a finding not owed, an exit other than 0/1, a run stopped part-way,
    a report without its counts, or a report that disagrees with the exit status. One line on stderr."""
    import json
    import sys
    report = Path(report)
    try:
        rc = int(rc)
        doc = json.loads(report.read_text())
        check = doc["check"]
        findings, owed = read_counts(doc.get("metrics"), check)
    except (OSError, ValueError, KeyError, TypeError, InputError) as exc:
        print(f"{report}: FAIL: no verdict: {exc}", file=sys.stderr)
        return 1
    m = doc["metrics"]
    said = m.get(f"{check}__exit", rc)
    why = ("the run did not finish" if doc.get("complete") is False else
           f"exit {rc}, its report says exit {said}" if said != rc else
           f"exit {rc} (the check failed)" if rc not in (0, 1) else
           f"exit {rc} with {findings} findings" if (rc == 1) != (findings > 0) else
           f"{m.get(f'{check}__checks_failed')} check(s) failed" if m.get(f"{check}__checks_failed") else
           f"{findings - owed} of {findings} findings not owed (UNMET.md does not list them with the value "
           "measured now)" if findings > owed else "")
    if why:
        print(f"{check}: FAIL: {why}; report {report}", file=sys.stderr)
        return 1
    print(f"{check}: {findings} findings" + (", every one owed (UNMET.md): accepted" if findings else ": clean")
          + f"; report {report}", file=sys.stderr)
    return 0
