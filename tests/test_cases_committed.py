"""Every input a test reads from tests/cases and tests/fixtures is committed: none is hidden by
.gitignore (a case file named *.log once passed here and was missing on CI's clean clone)."""
from __future__ import annotations

import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_no_case_file_is_ignored():
    assert shutil.which("git"), "git not found on PATH"
    r = subprocess.run(["git", "ls-files", "--others", "--ignored", "--exclude-standard", "--",
                        "tests/cases", "tests/fixtures"], cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    hidden = [p for p in r.stdout.split() if "__pycache__" not in p]
    assert not hidden, f"ignored by .gitignore, so never committed: {hidden}"
