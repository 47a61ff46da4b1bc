"""The Makefile's cell lists are overrowlint/cells.py's: CELLS every cell, SAL_CELLS the secure
adiabatic logic cells, CMOS_CELLS the rail-powered ones, LOGIC_CELLS both."""
from __future__ import annotations

import os
import subprocess
from pathlib import Path

from overrowlint import cells as C

ROOT = Path(__file__).resolve().parents[1]


def make_var(name: str) -> list[str]:
    env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    r = subprocess.run(["make", "-s", "--no-print-directory", "--eval", "print-%: ; @echo $($*)", f"print-{name}"],
                       cwd=ROOT, capture_output=True, text=True, env=env)
    assert r.returncode == 0, r.stderr
    return r.stdout.split()


def test_cell_lists_follow_cells_py():
    assert make_var("CELLS") == list(C.CELLS)
    assert make_var("SAL_CELLS") == list(C.SAL_CELLS)
    assert make_var("CMOS_CELLS") == list(C.CMOS_CELLS)
    assert make_var("LOGIC_CELLS") == list(C.LOGIC_CELLS)
    assert set(C.SAL_CELLS) == {"orl12t__salbuf_1", "orl12t__saland2_1", "orl12t__salxor2_1"}
    assert set(C.CMOS_CELLS) == {"orl12t__inv_1"}
