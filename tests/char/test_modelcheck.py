"""The committed Verilog model against the committed Liberty (overrowlint/char/modelcheck.py): every specparam
of lib/orl12t/orl12t.v (delays, setup, hold; SAL and CMOS cells) equals the tt Liberty entry it comes from.
Reads two committed files, no characterisation and no simulation: CI stage 1 (tests/conftest.py STAGES).

Cases: the shared case c-verilog-from-liberty (one delay halved) and tests/cases/modelcheck/NNN-*/ (a
damage.json applied to a copy of the model or the Liberty, expect.json beside it: the number of findings
and what they name; 009, 010, 017 and 018 lie just inside the printed precision, from above and below,
and must pass; 008, 011, 016 and 019 lie one unit of the last printed digit past it and must fail)."""
from __future__ import annotations

import json
import re
import shutil
from pathlib import Path

import pytest

from conftest import shared_case, stage_of
from overrowlint.char import libfile, modelcheck, verilog
from overrowlint.errors import InputError

ROOT = Path(__file__).resolve().parents[2]
LIBDIR = ROOT / "lib" / "orl12t"
MODEL = LIBDIR / "orl12t.v"
TT = libfile.lib_path(LIBDIR, "tt")
CASES = ROOT / "tests" / "cases" / "modelcheck"
CELLS = ["orl12t__salbuf_1", "orl12t__saland2_1", "orl12t__salxor2_1", "orl12t__inv_1"]


def _names(pins_in: list[str], sal: bool) -> set[str]:
    if not sal:
        return {"t_rise", "t_fall"}
    return ({f"t_{o}_{e}" for o in ("out", "outb") for e in ("rise", "fall")}
            | {f"t_{k}_{p}" for k in ("setup", "hold") for p in pins_in})


def test_runs_in_the_first_stage():
    assert stage_of(Path(__file__)) == 1


def test_committed_model_equals_committed_liberty():
    rows = modelcheck.compare(MODEL, TT)
    assert not modelcheck.findings(rows), "\n".join(modelcheck.findings(rows))
    assert len(rows) == 34 and all(r.ok for r in rows)
    got = {c: {r.name for r in rows if r.cell == c} for c in CELLS}
    assert got == {"orl12t__salbuf_1": _names(["A", "AB"], True),
                   "orl12t__saland2_1": _names(["A", "AB", "B", "BB"], True),
                   "orl12t__salxor2_1": _names(["A", "AB", "B", "BB"], True),
                   "orl12t__inv_1": _names([], False)}
    text = "\n".join(r.text for r in rows)
    # the larger of the two constraint tables, in both orders (A: rise larger, AB: fall larger)
    assert "t_setup_A 1.74972 ns = Liberty 1.74972 ns (the larger of rise_constraint 1.74972 ns and " \
           "fall_constraint 1.69309 ns of A," in text
    assert "t_setup_AB 1.74972 ns = Liberty 1.74972 ns (the larger of rise_constraint 1.69309 ns and " \
           "fall_constraint 1.74972 ns of AB," in text
    assert "orl12t__inv_1 t_rise 0.11556 ns = Liberty 0.11556 ns (cell_rise of Y, related pin A, combinational, " \
           "at A transition 0.1224745 ns and 9.5206 fF, tt)" in text


def test_committed_model_is_what_the_generator_writes(tmp_path):
    """The committed model is verilog.write_model of the committed tt Liberty, byte for byte."""
    out = verilog.write_model(TT, tmp_path / "orl12t.v")
    assert out.read_text() == MODEL.read_text(), "lib/orl12t/orl12t.v differs from `overrowlint char`'s output"


def _copy(tmp_path: Path) -> tuple[Path, Path]:
    d = tmp_path / "lib" / "orl12t"
    d.mkdir(parents=True)
    return Path(shutil.copy(MODEL, d)), Path(shutil.copy(TT, d))


def test_shared_case_halved_delay_fails(tmp_path):
    case = shared_case("c-verilog-from-liberty")
    exp = json.loads((case / "expected.json").read_text())
    assert "orl12t__saland2_1 t_out_rise" in exp["expect"] and "0.43220 ns" in exp["expect"]
    model, lib = _copy(tmp_path)
    shutil.copy(case / "orl12t.v", model)   # in place of the committed model, as the case says
    rows = modelcheck.compare(model, lib)
    assert modelcheck.findings(rows) == [
        "orl12t__saland2_1 t_out_rise 0.21610 ns, Liberty 0.43220 ns (cell_rise of OUT, related pin PC, "
        "rising_edge, at PC transition 2.0 ns and 10 fF, tt)"]
    assert len(rows) == 34   # the one planted delay fails, the other 33 pass


def _span(text: str, head: str, lo: int, hi: int) -> tuple[int, int]:
    """(start, end) of the one group `head ... { ... }` inside text[lo:hi]."""
    hits = [m.start() for m in re.finditer(re.escape(head), text[lo:hi])]
    assert len(hits) == 1, f"damage: {head!r} found {len(hits)} times"
    s = lo + hits[0]
    i, depth = text.index("{", s), 0
    while True:
        depth += {"{": 1, "}": -1}.get(text[i], 0)
        i += 1
        if depth == 0:
            return s, i


def _damage(case: Path, model: Path, lib: Path) -> None:
    """Apply case/damage.json to the copies (a deliberate test damage; see its note)."""
    d = json.loads((case / "damage.json").read_text())
    assert d["note"].startswith("DELIBERATE TEST")
    path = model if d["source"] == "lib/orl12t/orl12t.v" else lib
    assert d["source"] in ("lib/orl12t/orl12t.v", "lib/orl12t/orl12t__tt_025C_1v80.lib")
    text = path.read_text()
    if "cell" in d:                                   # one value of one Liberty table
        c = _span(text, f"cell ({d['cell']})", 0, len(text))
        p = _span(text, f"pin ({d['pin']})", *c)
        s, e = _span(text, f"{d['table']} (", *p)
    elif "module" in d:                               # inside one module of the model
        s = text.index(f"module {d['module']} (")
        e = text.index("endmodule", s) + len("endmodule")
        if d.get("drop"):
            path.write_text(text[:s] + text[e:])
            return
    else:
        s, e = 0, len(text)
    assert text[s:e].count(d["old"]) == 1, f"damage: {d['old']!r} is not once in its span"
    path.write_text(text[:s] + text[s:e].replace(d["old"], d["new"]) + text[e:])


@pytest.mark.parametrize("case", sorted(p.name for p in CASES.iterdir() if p.is_dir()))
def test_case(tmp_path, case):
    exp = json.loads((CASES / case / "expect.json").read_text())
    model, lib = _copy(tmp_path)
    _damage(CASES / case, model, lib)
    assert model.read_text() != MODEL.read_text() or lib.read_text() != TT.read_text()
    found = modelcheck.findings(modelcheck.compare(model, lib))
    assert (not found) == exp["pass"] and len(found) == exp["findings"], "\n".join(found)
    for s in exp["contains"]:
        assert any(s in f for f in found), f"no finding names {s!r}:\n" + "\n".join(found)


def test_empty_model_names_every_cell(tmp_path):
    model, lib = _copy(tmp_path)
    model.write_text("")
    found = modelcheck.findings(modelcheck.compare(model, lib))
    assert found == [f"{c}: Liberty cell with {n} timing entries has no module in orl12t.v"
                     for c, n in zip(CELLS, (8, 12, 12, 2))]


def test_missing_or_malformed_input_is_bad_input(tmp_path):
    model, lib = _copy(tmp_path)
    with pytest.raises(InputError, match="Verilog model not found"):
        modelcheck.compare(tmp_path / "none.v", lib)
    with pytest.raises(InputError, match="Liberty file not found"):
        modelcheck.compare(model, tmp_path / "none.lib")
    lib.write_text(lib.read_text()[:5000])
    with pytest.raises(InputError, match="malformed Liberty"):
        modelcheck.compare(model, lib)
