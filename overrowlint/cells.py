"""The orl12t cells by function: what each library cell computes and which ports it has.

This is the one table the characterisation, the Verilog model, the LEF pin types and the tests read
to know a cell. The schematic (cells/<cell>/<cell>.spice) stays the LVS truth; `ports` must equal
its .subckt port order (a test compares them).

A SAL cell has dual-rail inputs: logical input X is the pair (X, XB) -- A with AB, B with BB -- with
the code 10 = 1, 01 = 0. Its outputs are the pair (OUT, OUTB), OUT = f(inputs), OUTB = not f.
"""
from __future__ import annotations

from dataclasses import dataclass
from typing import Callable

from . import template as T

SUPPLY_PORTS = ("VGND", "VNB", "VPB", "VPWR")
CMOS_OUTPUTS = ("Y",)                   # a static CMOS cell: single-rail inputs, output Y


@dataclass(frozen=True)
class Cell:
    name: str
    kind: str                           # "sal" (power-clocked dual rail), "cmos" (rail-powered), "tap", "fill"
    inputs: tuple[str, ...] = ()        # logical inputs, in port order: ("A",), ("A", "B")
    function: str = ""                  # name of f: "buf", "and", "xor"
    what: str = ""

    @property
    def pairs(self) -> tuple[tuple[str, str], ...]:
        """Dual-rail input pairs: (("A", "AB"), ("B", "BB"))."""
        return tuple((x, x + "B") for x in self.inputs)

    @property
    def ports(self) -> tuple[str, ...]:
        if self.kind == "cmos":
            return self.inputs + CMOS_OUTPUTS + SUPPLY_PORTS
        if self.kind != "sal":
            return SUPPLY_PORTS
        return tuple(p for pair in self.pairs for p in pair) + ("PC", "OUT", "OUTB") + SUPPLY_PORTS

    def evaluate(self, bits: tuple[int, ...]) -> int:
        """f of the logical input bits (in `inputs` order)."""
        return FUNCTIONS[self.function][1](bits)

    @property
    def expression(self) -> str:
        """f as a Verilog expression of the input names."""
        return FUNCTIONS[self.function][0].format(*self.inputs)


# function name -> (Verilog expression template, Python function of the input bits)
FUNCTIONS: dict[str, tuple[str, Callable[[tuple[int, ...]], int]]] = {
    "buf": ("{0}", lambda b: b[0]),
    "and": ("{0} & {1}", lambda b: b[0] & b[1]),
    "xor": ("{0} ^ {1}", lambda b: b[0] ^ b[1]),
    "inv": ("~{0}", lambda b: 1 - b[0]),
}

CELLS: dict[str, Cell] = {c.name: c for c in (
    Cell(T.cell_name("tap"), "tap", what="well tap"),
    Cell(T.cell_name("fill"), "fill", what="filler"),
    Cell(T.cell_name("salbuf"), "sal", ("A",), "buf", "SAL NOT/BUF: OUT = A, OUTB = not A"),
    Cell(T.cell_name("saland2"), "sal", ("A", "B"), "and", "SAL AND/NAND: OUT = A and B, OUTB = nand"),
    Cell(T.cell_name("salxor2"), "sal", ("A", "B"), "xor", "SAL XOR/XNOR: OUT = A xor B, OUTB = xnor"),
    Cell(T.cell_name("inv"), "cmos", ("A",), "inv", "static CMOS inverter: Y = not A"),
)}

SAL_CELLS = tuple(n for n, c in CELLS.items() if c.kind == "sal")
CMOS_CELLS = tuple(n for n, c in CELLS.items() if c.kind == "cmos")
LOGIC_CELLS = SAL_CELLS + CMOS_CELLS


def get(name: str) -> Cell:
    from .errors import InputError
    try:
        return CELLS[name]
    except KeyError:
        raise InputError(f"unknown cell {name} (known: {', '.join(CELLS)})") from None
