"""salchain4 proof block: the routed block has 0 DRVs, 0 Magic DRC errors on the merged GDS and
matches its schematic in LVS; the checks themselves see an injected error and a swapped net."""
from __future__ import annotations

import os
import shutil

import klayout.db as kdb
import pytest

from overrowlint import block
from overrowlint import template as T

from .conftest import ROOT, cli


def _problems(run):
    return "\n".join(run["report"]["problems"]) + "\n" + run["stdout"][-3000:]


def test_route_zero_drvs(block_run):
    m = block_run["report"]["metrics"]
    assert m["route__drt__drvs"] == 0, _problems(block_run)


def test_magic_drc_zero(block_run):
    m = block_run["report"]["metrics"]
    assert m["drc__magic__errors"] == 0, block_run["report"]["steps"].get("drc", {}).get("by_rule")


def test_lvs_match(block_run):
    m = block_run["report"]["metrics"]
    lvs = block_run["report"]["steps"]["lvs"]
    assert m["lvs__netgen__match"] is True, lvs.get("result")
    assert m["lvs__netgen__property_errors"] is False
    assert lvs["result"] == "Circuits match uniquely."


def test_block_passes(block_run):
    assert block_run["rc"] == 0 and block_run["report"]["pass"], _problems(block_run)
    assert (block_run["out"] / "salchain4_report.txt").read_text().startswith("salchain4 proof block: PASS")


def test_instances_and_taps(block_run):
    m = block_run["report"]["metrics"]
    assert m[f"design__instance__count__master:{block.LOGIC}"] == 4
    assert m["design__rows__count"] == m["floorplan__rows"] == 4
    assert m["floorplan__rows_without_tap"] == 0
    assert m[f"design__instance__count__master:{block.TAP}"] >= 4
    assert m[f"design__instance__count__master:{block.FILL}"] > 0
    assert m["design__core__height_um"] == pytest.approx(4 * T.ROW_H)


def test_power_clocks_are_signal_nets(block_run):
    """PC0..PC3 are routed nets, not special (supply) nets, and no CTS buffer was added."""
    d = (block_run["out"] / "salchain4.def").read_text()
    special = d[d.index("SPECIALNETS"):d.index("END SPECIALNETS")]
    nets = d[d.index("\nNETS"):d.index("END NETS")]
    for i in range(4):
        assert f"- PC{i} " not in special
        assert f"- PC{i} " in nets
    comps = d[d.index("COMPONENTS"):d.index("END COMPONENTS")]
    masters = {line.split()[2] for line in comps.splitlines() if line.strip().startswith("- ")}
    assert masters == {block.LOGIC, block.TAP, block.FILL}


def _copy_merged(block_run, dest):
    shutil.rmtree(dest, ignore_errors=True)
    dest.mkdir(parents=True)
    shutil.copy(block_run["out"] / "salchain4.gds", dest / "salchain4.gds")


def test_drc_sees_injected_error(block_kit, block_run, scratch):
    """A 0.1 um met1 square added to the merged block must be counted (met1.1 / met1.6)."""
    dest = scratch / "drc_injected"
    _copy_merged(block_run, dest)
    ly = kdb.Layout()
    ly.read(str(dest / "salchain4.gds"))
    top = ly.cell("salchain4")
    top.shapes(ly.layer(*T.L_MET1)).insert(kdb.DBox(1.0, 1.0, 1.1, 1.1))
    ly.write(str(dest / "salchain4.gds"))
    res = block.step_drc(block_kit, dest)
    assert res["errors"] and res["errors"] >= 1, res
    assert any("met1" in why for why in res["by_rule"]), res["by_rule"]


def test_lvs_sees_swapped_net(block_kit, block_run, scratch):
    """The block schematic with stage 1's A/AB swapped must not match the layout."""
    dest = scratch / "lvs_swapped"
    _copy_merged(block_run, dest)
    good = (ROOT / "flows" / "block" / "salchain4.spice").read_text()
    bad = good.replace("Xs1 d0 d0b PC1", "Xs1 d0b d0 PC1")
    assert bad != good
    (dest / "swapped.spice").write_text(bad)
    res = block.step_lvs(block_kit, dest, dest / "swapped.spice")
    assert res["match"] is False, res


@pytest.mark.parametrize("var", ["PDK_ROOT", "FLOW_HOME"])
def test_missing_kit_is_nokit(var, scratch):
    env = {k: v for k, v in os.environ.items() if k != var}
    r = cli("block", "--gds", scratch / "none.gds", "-o", scratch / "nokit", env=env)
    assert r.returncode == 2
    assert "nokit" in r.stderr and var in r.stderr


def test_core_sizing_gives_every_row_a_tap_slot():
    """The core is at least 2 * TAP_PITCH + one tap wide (tapcell leaves the row start empty)."""
    sizes = {block.TAP: (0.46, T.ROW_H), block.FILL: (0.46, T.ROW_H), block.LOGIC: (3.68, T.ROW_H)}
    for rows in (1, 4, 6):
        w = block.core_sites(sizes, rows) * T.SITE_W
        assert w >= 2 * T.TAP_PITCH + 0.46


def test_lef_without_site_is_input_error(tmp_path):
    lef = tmp_path / "x.lef"
    lef.write_text("VERSION 5.7 ;\nEND LIBRARY\n")
    r = cli("block", "--gds", lef, "--lef", lef, "-o", tmp_path / "o")
    assert r.returncode == 2 and ("nokit" in r.stderr or "SITE" in r.stderr)


def test_place_and_route_is_reproducible(block_kit, block_run, library, scratch):
    """A second OpenROAD run on the same inputs writes the same DEF (apart from its date line)."""
    _, lef = library
    dest = scratch / "rerun"
    shutil.rmtree(dest, ignore_errors=True)
    dest.mkdir(parents=True)
    m = block_run["report"]["metrics"]
    res = block.step_openroad(block_kit, lef, dest, m["floorplan__rows"], m["floorplan__core_sites"], 2)
    assert res["rc"] == 0 and res["route__drt__drvs"] == 0

    def body(p):
        return [l for l in p.read_text().splitlines() if not l.startswith("DATE")]
    assert body(dest / "salchain4.def") == body(block_run["out"] / "salchain4.def")
