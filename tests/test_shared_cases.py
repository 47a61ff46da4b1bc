"""Every case of ../shared/cases (the issues' cases) is run by some test: its folder name appears in a
shared_case("...") call under tests/. A case no test names would never run in CI."""
from __future__ import annotations

import re
from pathlib import Path

from conftest import ROOT, SHARED_CASES


def test_every_shared_case_has_a_test():
    assert SHARED_CASES.is_dir(), f"{SHARED_CASES} is missing (../shared beside the clone)"
    cases = sorted(d.name for d in SHARED_CASES.iterdir() if d.is_dir())
    assert cases, f"no case folder in {SHARED_CASES}"
    named = set()
    for f in (ROOT / "tests").rglob("*.py"):
        named.update(re.findall(r'shared_case\(\s*["\']([^"\']+)["\']', f.read_text()))
    missing = [c for c in cases if c not in named]
    assert not missing, f"shared cases no test runs (shared_case(...)): {missing}"
