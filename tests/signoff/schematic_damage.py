"""Damaged copies of a cell's schematic for the LVS tests (deliberate test bugs, written at test time
into the scratch folder; each copy's first line says so), and the kit netgen setup's tolerance."""
from __future__ import annotations

import re
from pathlib import Path

from overrowlint import template as T
from overrowlint.signoff.common import kit_file

BUG = "* DELIBERATE TEST BUG (tests/signoff/schematic_damage.py): {what}. Not a schematic of the library."


def netgen_tolerance(device: str, prop: str) -> float:
    """The relative tolerance of property `prop` of `device` in the kit's netgen setup
    (libs.tech/netgen/sky130A_setup.tcl): the `tolerance {prop x}` of the `foreach dev $devices`
    block whose device list names `device`. Fails when the setup does not give one."""
    text = kit_file(T.NETGEN_SETUP).read_text()
    found = []
    for block in re.split(r"^set devices \{\}", text, flags=re.M)[1:]:
        devices = re.findall(r"^lappend devices (.+)$", block, re.M)
        if device not in {d for ln in devices for d in ln.split()}:
            continue
        for m in re.finditer(r'property "-circuit[12] \$dev" tolerance (.+)$', block, re.M):
            found += [float(v) for k, v in re.findall(r"\{(\w+)\s+([0-9.eE+-]+)\}", m.group(1)) if k == prop]
    assert found and len(set(found)) == 1, f"{T.NETGEN_SETUP}: tolerance of {prop} for {device}: {found}"
    return found[0]


def at_tolerance(nominal: float, tol: float, side: int, fraction: float) -> float:
    """A value `fraction` of the way to netgen's limit on `side` (+1 over, -1 under) of `nominal`.
    netgen calls two values different when 2|a - b| / (a + b) > tol (measured with netgen 1.5.321
    and this setup on orl12t__saland2_1: w = 0.42 x 1.01001 and x 0.9901 match, x 1.0101 and
    x 0.99001 do not), so the limits are nominal x (2 + tol)/(2 - tol) over and x (2 - tol)/(2 + tol)
    under; fraction > 1 is past the limit, < 1 inside it."""
    limit = nominal * ((2 + tol) / (2 - tol) if side > 0 else (2 - tol) / (2 + tol))
    return round(nominal + fraction * (limit - nominal), 9)


def _text(path: Path) -> list[str]:
    return Path(path).read_text().splitlines()


def _write(lines: list[str], what: str, out: Path) -> Path:
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join([BUG.format(what=what)] + lines) + "\n")
    return out


def device_property(src: Path, device: str, prop: str, value: float, out: Path) -> tuple[Path, float]:
    """A copy of `src` with `prop` of element `device` set to `value`; returns (copy, the value
    it had)."""
    lines, old = _text(src), None
    for i, ln in enumerate(lines):
        tok = ln.split()
        if tok and tok[0] == device:
            for j, t in enumerate(tok):
                if t.lower().startswith(prop + "="):
                    old, tok[j] = float(t.split("=", 1)[1]), f"{prop}={value!r}"
            lines[i] = " ".join(tok)
    assert old is not None, f"{src}: no element {device} with {prop}="
    return _write(lines, f"{device} {prop}={value!r} (was {old!r})", out), old


def subckt_ports(src: Path, cell: str, ports_of, what: str, out: Path) -> Path:
    """A copy of `src` whose `.subckt cell` line lists ports_of(its ports) instead (body unchanged)."""
    lines, done = _text(src), False
    for i, ln in enumerate(lines):
        tok = ln.split()
        if len(tok) > 1 and tok[0].lower() == ".subckt" and tok[1] == cell:
            lines[i], done = " ".join(tok[:2] + list(ports_of(tok[2:]))), True
    assert done, f"{src}: no .subckt {cell}"
    return _write(lines, what, out)


def swap_ports(src: Path, cell: str, a: str, b: str, out: Path) -> Path:
    def swapped(ports):
        assert a in ports and b in ports, f"{cell}: {a}/{b} not both in {ports}"
        return [b if p == a else a if p == b else p for p in ports]
    return subckt_ports(src, cell, swapped, f"{a} and {b} exchanged on the .subckt line of {cell}", out)


def drop_port(src: Path, cell: str, port: str, out: Path) -> Path:
    return subckt_ports(src, cell, lambda ports: [p for p in ports if p != port],
                        f"{port} left off the .subckt line of {cell}", out)


def add_port(src: Path, cell: str, port: str, out: Path) -> Path:
    return subckt_ports(src, cell, lambda ports: list(ports) + [port],
                        f"a port {port} added to the .subckt line of {cell}", out)
