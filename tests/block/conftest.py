"""Fixtures of the proof-block tests: the kit (a missing kit FAILS the test, 'nokit: ...'), the
library GDS and LEF regenerated from the current sources, and one run of `overrowlint block` on the
default proof block (block.DEFAULT_TOP, salha4: every logic cell of the library)."""
from __future__ import annotations

import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from overrowlint import block
from overrowlint.errors import NoKitError

ROOT = Path(__file__).resolve().parents[2]
SCRATCH = ROOT / "build" / "block" / "tests"
TOP = block.DEFAULT_TOP


def cli(*args, env=None):
    return subprocess.run([sys.executable, "-m", "overrowlint.cli", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True, env=env)


@pytest.fixture(scope="session")
def block_kit() -> dict:
    try:
        return block.kit()
    except NoKitError as exc:
        pytest.fail(str(exc), pytrace=False)


@pytest.fixture(scope="session")
def scratch() -> Path:
    shutil.rmtree(SCRATCH, ignore_errors=True)
    SCRATCH.mkdir(parents=True)
    return SCRATCH


@pytest.fixture(scope="session")
def library(scratch) -> tuple[Path, Path]:
    """(GDS, LEF) generated now from the sources, so the test sees the current layout."""
    gds, lef = scratch / "orl12t.gds", scratch / "orl12t.lef"
    r = cli("gds", "-o", gds)
    assert r.returncode == 0 and gds.is_file(), f"library GDS not generated: {r.stderr.strip()}"
    r = cli("lef", gds, "-o", lef)
    assert r.returncode == 0 and lef.is_file(), f"library LEF not written: {r.stderr.strip()}"
    return gds, lef


@pytest.fixture(scope="session")
def block_run(block_kit, library, scratch) -> dict:
    """One full run of the flow: {'rc', 'report', 'out', 'stdout', 'stderr', 'design'}."""
    gds, lef = library
    out = scratch / "run"
    js = scratch / "block.json"
    r = cli("block", "--top", TOP, "--gds", gds, "--lef", lef, "-o", out, "--json", js)
    assert js.is_file(), f"no block report: {r.stderr.strip()}"
    return {"rc": r.returncode, "report": json.loads(js.read_text()), "out": out,
            "stdout": r.stdout, "stderr": r.stderr, "design": block.design(TOP)}
