"""Fixtures of the sign-off tests: the kit (a missing kit FAILS the test, 'nokit: ...'),
the library GDS (generated afresh into the scratch folder) and a scratch folder under
build/signoff/tests."""
from __future__ import annotations

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from overrowlint import template as T
from overrowlint.errors import NoKitError
from overrowlint.signoff.common import FILL_CELL, TAP_CELL, kit_file, load_gds, tool

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "signoff"


def require_kit(*parts, tools=()):
    try:
        for p in parts:
            kit_file(p)
        for t in tools:
            tool(t)
    except NoKitError as exc:
        pytest.fail(str(exc), pytrace=False)


@pytest.fixture(scope="session")
def library_gds(scratch) -> Path:
    """The library GDS generated now from the working tree (never a stale build/gds copy)."""
    gds = scratch / "orl12t.gds"
    r = subprocess.run([sys.executable, "-m", "overrowlint.cli", "gds", "-o", str(gds)],
                       cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0 and gds.is_file(), f"library GDS not generated: {r.stderr.strip()}"
    return gds


@pytest.fixture(scope="session")
def library_cells(library_gds) -> list[str]:
    layout = load_gds(library_gds)
    return sorted(c.name for c in layout.top_cells())


@pytest.fixture(scope="session")
def logic_cells(library_cells) -> list[str]:
    cells = [c for c in library_cells if c not in (TAP_CELL, FILL_CELL)]
    assert cells, "no logic cell in the library"
    return cells


@pytest.fixture(scope="session")
def scratch() -> Path:
    p = ROOT / "build" / "signoff" / "tests"
    shutil.rmtree(p, ignore_errors=True)
    p.mkdir(parents=True)
    return p


def drc_kit():
    """Call first in a DRC test: a missing kit fails the test itself ('nokit: ...')."""
    require_kit(T.MAGICRC, T.KLAYOUT_DRC, tools=("magic", "klayout"))


def lvs_kit():
    """Call first in an LVS test: a missing kit fails the test itself ('nokit: ...')."""
    require_kit(T.MAGICRC, T.NETGEN_SETUP, tools=("magic", "netgen"))
