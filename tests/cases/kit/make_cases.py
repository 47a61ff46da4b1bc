"""Write the numbered cases of `overrowlint kit` (tests/test_kit.py runs them).

Each case folder holds case.json -- the inputs, as edits to the library generated afresh at test time
(no GDS is committed): "gds" library | missing | truncated | directory, "lef" library | truncated |
edit (a text replacement in salbuf's macro), "liberty" committed | truncated, extra arguments, a stop
after some seconds -- and expected.json: the exit status, a message of a one-line error, the checks'
exit statuses, per-cell findings, the report's header, findings not owed, and whether the make recipe's
verdict (overrowlint/unmet.py accept_owed: every finding owed) accepts the run.
Run: .venv/bin/python tests/cases/kit/make_cases.py (rewrites every case folder it names).
"""
from __future__ import annotations

import json
import shutil
from pathlib import Path

HERE = Path(__file__).resolve().parent
ALL = {"grid": 0, "abut": 0, "wells": 0, "lefgds": 0, "access": 0, "balance": 0}
# salbuf's input pin A (its two li1 rectangles) replaced by one rectangle between the vertical tracks
# 1.15 and 1.61: off the grid, and off the GDS shape of A
PIN_OFF = ["RECT 0.985 0.765 1.525 0.935 ;\n        RECT 1.525 0.425 1.695 0.935 ;", "RECT 1.245 0.425 1.415 0.935 ;"]

CASES = {
    "001-orl12t-as-generated": (
        {"note": "the library as generated now, its committed Liberty and schematics: every check clean but "
                 "balance, whose findings (pairs over 1 %) are each a figure UNMET.md lists with the value measured "
                 "now: counted, labelled owed, exit 1 (issue 22)"},
        {"exit": 1, "checks": {**ALL, "balance": 1}, "header": "complete", "cells": 6, "not_owed": 0, "accepted": True,
         "per_cell": {"orl12t__salbuf_1": {"grid": "0", "abut": "0", "wells": "0", "lefgds": "0", "access": "0",
                                           "balance": "0"},
                      "orl12t__tap_1": {"access": "-", "balance": "-"}},
         "findings_on": {"orl12t__saland2_1": ["balance"]}}),
    "002-pin-off-grid": (
        {"lef": "edit", "edit": PIN_OFF,
         "note": "salbuf's A pin between two tracks in the LEF: grid and lefgds find it on salbuf (findings not "
                 "owed); the checks of the GDS run to the end, clean on salbuf"},
        {"exit": 1, "checks": {"grid": 1, "abut": 0, "wells": 0, "lefgds": 1, "balance": 1}, "header": "complete",
         "accepted": False,
         "per_cell": {"orl12t__salbuf_1": {"abut": "0", "wells": "0", "balance": "0"}},
         "findings_on": {"orl12t__salbuf_1": ["grid", "lefgds"]}}),
    "010-missing-gds": ({"gds": "missing"}, {"exit": 2, "message": "no such GDS file"}),
    "011-truncated-gds": ({"gds": "truncated"}, {"exit": 2, "message": "unreadable GDS"}),
    "012-gds-is-a-directory": ({"gds": "directory"}, {"exit": 2, "message": "is a directory"}),
    "013-truncated-lef": ({"lef": "truncated"}, {"exit": 2, "message": "orl12t.lef"}),
    "014-truncated-liberty": ({"liberty": "truncated"}, {"exit": 2, "message": "truncated"}),
    "015-unknown-site": ({"args": ["--site", "nosuch"]}, {"exit": 2, "message": "unknown site nosuch"}),
    "016-unknown-kit": ({"args": ["--kit", "nokit"]}, {"exit": 2, "message": "unknown kit library nokit"}),
    "017-unknown-check": ({"args": ["--checks", "grid,drc"]}, {"exit": 2, "message": "unknown check drc"}),
    "018-outdir-is-a-file": ({"outdir": "file"}, {"exit": 2, "message": "a file is in the way"}),
    "019-bad-input-keeps-the-earlier-report": (
        {"gds": "truncated", "outdir": "earlier-report",
         "note": "the report folder already holds a kit.md: bad input leaves it as it was"},
        {"exit": 2, "message": "unreadable GDS", "kept": "kit.md"}),
    "020-stopped-part-way": (
        {"stop_after_s": 3.0, "note": "SIGTERM 3 s in, while abut and wells still run: the report says so"},
        {"exit": 130, "header": "STOPPED PART-WAY"}),
}

if __name__ == "__main__":
    for old in HERE.glob("[0-9][0-9][0-9]-*"):
        shutil.rmtree(old)
    for name, (case, exp) in CASES.items():
        d = HERE / name
        d.mkdir()
        (d / "case.json").write_text(json.dumps(case, indent=1) + "\n")
        (d / "expected.json").write_text(json.dumps(exp, indent=1) + "\n")
    print(f"{len(CASES)} cases in {HERE}")
