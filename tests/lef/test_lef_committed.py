"""lib/orl12t/orl12t.lef is what `overrowlint lef` writes from the generated GDS, byte for byte; it passes the grid check."""
from __future__ import annotations

import subprocess
import sys
from pathlib import Path

from overrowlint.checks import grid
from overrowlint.gen.library import GENERATORS
from overrowlint.lefread import read_lef

ROOT = Path(__file__).resolve().parents[2]
COMMITTED = ROOT / "lib" / "orl12t" / "orl12t.lef"


def _orl(*args, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", "overrowlint.cli", *args], cwd=cwd, capture_output=True, text=True)


def test_regenerated_lef_equals_committed(tmp_path):
    gds, lef = tmp_path / "orl12t.gds", tmp_path / "orl12t.lef"
    p = _orl("gds", "-o", str(gds))
    assert p.returncode == 0 and gds.is_file(), f"overrowlint gds failed: {p.stderr.strip()[-300:]}"
    p = _orl("lef", str(gds), "-o", str(lef))
    assert p.returncode == 0, p.stderr
    assert COMMITTED.is_file(), f"{COMMITTED} is not committed"
    assert lef.read_bytes() == COMMITTED.read_bytes(), "regenerate lib/orl12t/orl12t.lef with `make lef`"


def test_committed_lef_passes_grid():
    lib = read_lef(COMMITTED)
    res = grid.check(lib)
    assert sorted(res) == sorted(GENERATORS)        # every cell the library generator draws
    bad = {c: r["findings"] for c, r in res.items() if r["findings"]}
    assert not bad, bad
