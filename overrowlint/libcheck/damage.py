"""Damaged copies of a Liberty file (tests/cases/libcheck/NNN-*/damage.json), made on the text.

Operations (every one names a cell; the copy holds that cell only):
  scale_table      pin, timing_type, table, factor      every value of the table multiplied
  swap_tables      pin, timing_type, tables [a, b]      the values of two tables of one arc swapped
  set_timing_type  pin, timing_type, value              the arc's timing_type replaced
  swap_pin_timing  pins [p, q]                          the timing groups of two pins swapped
  copy_tables      pin, from, to                        the values of arc `from` written into arc `to`
  set_attr         pin, attr, value                     a simple attribute of the pin replaced
  leakage_min      -                                    cell_leakage_power replaced by the smallest
                                                        leakage_power state of the cell (a min for a max)
"""
from __future__ import annotations

import json
import re
from pathlib import Path

from ..errors import InputError


def _block(text: str, start: int) -> int:
    """Index just past the '}' closing the group whose '{' is the first at or after start."""
    i = text.index("{", start)
    depth = 0
    while i < len(text):
        if text[i] == "{":
            depth += 1
        elif text[i] == "}":
            depth -= 1
            if depth == 0:
                return i + 1
        i += 1
    raise InputError("unbalanced Liberty text")


def _groups(text: str, kind: str, lo: int = 0, hi: int | None = None) -> list[tuple[str, int, int]]:
    """(argument, start, end) of every `kind (arg) {...}` directly or deeper inside text[lo:hi]."""
    hi = len(text) if hi is None else hi
    out = []
    for m in re.finditer(rf"\b{kind}\s*\(([^)]*)\)\s*\{{", text[lo:hi]):
        s = lo + m.start()
        out.append((m.group(1).strip().strip('"'), s, _block(text, s)))
    return out


def _one(lst, what):
    if len(lst) != 1:
        raise InputError(f"damage: {what}: found {len(lst)}")
    return lst[0]


def keep_cell(text: str, cell: str) -> str:
    cells = _groups(text, "cell")
    _one([c for c in cells if c[0] == cell], f"cell {cell}")
    for name, s, e in reversed(cells):
        if name != cell:
            text = text[:s] + text[e:]
    return text


def _pin(text, cell, pin):
    c = _one([g for g in _groups(text, "cell") if g[0] == cell], f"cell {cell}")
    return _one([g for g in _groups(text, "pin", c[1], c[2]) if g[0] == pin], f"pin {pin}")


def _arc(text, cell, pin, ttype):
    p = _pin(text, cell, pin)
    arcs = [g for g in _groups(text, "timing", p[1], p[2])
            if re.search(rf"timing_type\s*:\s*{ttype}\s*;", text[g[1]:g[2]])]
    return _one(arcs, f"{pin} arc {ttype}")


def _values(text, lo, hi, table):
    t = _one(_groups(text, table, lo, hi), f"table {table}")
    m = re.search(r"values\s*\((.*?)\)\s*;", text[t[1]:t[2]], re.S)
    return t[1] + m.start(1), t[1] + m.end(1)


def apply(text: str, d: dict) -> str:
    op, cell = d["op"], d["cell"]
    text = keep_cell(text, cell)
    if op == "scale_table":
        a = _arc(text, cell, d["pin"], d["timing_type"])
        s, e = _values(text, a[1], a[2], d["table"])
        new = re.sub(r"-?\d+\.\d+", lambda m: f"{float(m.group()) * d['factor']:.5f}", text[s:e])
        return text[:s] + new + text[e:]
    if op == "swap_tables":
        a = _arc(text, cell, d["pin"], d["timing_type"])
        (s1, e1), (s2, e2) = sorted(_values(text, a[1], a[2], t) for t in d["tables"])
        v1, v2 = text[s1:e1], text[s2:e2]
        return text[:s1] + v2 + text[e1:s2] + v1 + text[e2:]
    if op == "set_timing_type":
        a = _arc(text, cell, d["pin"], d["timing_type"])
        body = re.sub(r"timing_type\s*:\s*\w+\s*;", f"timing_type : {d['value']};", text[a[1]:a[2]], count=1)
        return text[:a[1]] + body + text[a[2]:]
    if op == "swap_pin_timing":
        spans = []
        for pin in d["pins"]:
            p = _pin(text, cell, pin)
            ts = _groups(text, "timing", p[1], p[2])
            spans.append((ts[0][1], ts[-1][2]))
        (s1, e1), (s2, e2) = sorted(spans)
        v1, v2 = text[s1:e1], text[s2:e2]
        return text[:s1] + v2 + text[e1:s2] + v1 + text[e2:]
    if op == "copy_tables":
        src = _arc(text, cell, d["pin"], d["from"])
        for t in ("rise_constraint", "fall_constraint"):
            vs, ve = _values(text, src[1], src[2], t)
            val = text[vs:ve]
            dst = _arc(text, cell, d["pin"], d["to"])
            s, e = _values(text, dst[1], dst[2], t)
            text = text[:s] + val + text[e:]
        return text
    if op == "set_attr":
        p = _pin(text, cell, d["pin"])
        body, n = re.subn(rf"\b{d['attr']}\s*:\s*[^;]*;", f"{d['attr']} : {d['value']};", text[p[1]:p[2]], count=1)
        if n != 1:
            raise InputError(f"damage: no {d['attr']} on pin {d['pin']}")
        return text[:p[1]] + body + text[p[2]:]
    if op == "leakage_min":
        c = _one([g for g in _groups(text, "cell") if g[0] == cell], f"cell {cell}")
        body = text[c[1]:c[2]]
        states = [float(x) for x in re.findall(r"leakage_power\s*\(\s*\)\s*\{[^}]*?\bvalue\s*:\s*([-+0-9.eE]+)", body)]
        if not states:
            raise InputError(f"damage: {cell} has no leakage_power state")
        body, n = re.subn(r"\bcell_leakage_power\s*:\s*[^;]*;", f"cell_leakage_power : {min(states):g};", body, count=1)
        if n != 1:
            raise InputError(f"damage: {cell} has no cell_leakage_power")
        return text[:c[1]] + body + text[c[2]:]
    raise InputError(f"damage: unknown op {op}")


def write_case(case: Path, libdir: Path, out: Path, lib_for=None) -> Path:
    """Apply case/damage.json to the Liberty of its corner in libdir; returns the damaged copy."""
    d = json.loads((case / "damage.json").read_text())
    src = lib_for(d["lib"]) if lib_for else next(Path(libdir).glob(f"*__{d['lib']}_*.lib"))
    out.mkdir(parents=True, exist_ok=True)
    dst = out / Path(src).name
    dst.write_text(apply(Path(src).read_text(), d))
    return dst
