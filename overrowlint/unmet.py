"""UNMET.md: the one list of figures the project does not meet yet.

A check of a figure calls `judge`:
  - met and not listed          -> PASS
  - not met, listed with the value measured now (at the precision written in the row) -> OWED
  - not met and not listed, or listed with another value -> FAIL (the list must say the truth)
  - met but still listed        -> FAIL (a stale row hides nothing, but it claims a debt: remove it)
Rows look like: | `figure_metric` what it is | target | measured now | where checked |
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
