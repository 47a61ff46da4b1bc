"""Fixtures shared by the grid / xor (tests/checks) and LEF (tests/lef) tests: the synthetic library
and the kit files (a missing kit file FAILS the test with 'nokit')."""
from __future__ import annotations

import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases"))

from overrowlint import template as T  # noqa: E402


def _need(path: Path) -> Path:
    if not path.is_file():
        pytest.fail(f"nokit: {path} is missing (set PDK_ROOT / FLOW_HOME)", pytrace=False)
    return path


@pytest.fixture
def hd_lef() -> Path:
    return _need(T.kit_path(*T.HD_LEF))


@pytest.fixture
def hd_gds() -> Path:
    return _need(T.kit_path(*T.HD_GDS))


@pytest.fixture
def hd_tech() -> tuple[Path, Path]:
    flow = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "sky130hd"
    return _need(flow / "lef" / "sky130_fd_sc_hd.tlef"), _need(flow / "make_tracks.tcl")


@pytest.fixture
def synth_gds(tmp_path) -> Path:
    import lefgrid_synth
    return lefgrid_synth.build(tmp_path / "synth.gds")
