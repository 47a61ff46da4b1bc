"""Magic extraction of one cell: LVS netlist <cell>.spice and parasitic netlist <cell>_pex.spice.

`extract_cell` is the pure step (writes only its outputs and its scratch folder);
its command is `overrowlint lvs`, which extracts every cell before comparing.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from ..errors import InputError
from .common import flow_script, magic_cmd, run_tool


def write_cell_gds(src: kdb.Layout, cell: str, path: Path) -> Path:
    """The cell and its subcells alone in a small GDS (Magic reads it much faster)."""
    path.parent.mkdir(parents=True, exist_ok=True)
    opts = kdb.SaveLayoutOptions()
    opts.format = "GDS2"
    opts.select_cell(src.cell(cell).cell_index())
    src.write(str(path), opts)
    return path


def extract_cell(cell_gds: Path, cell: str, schematic: Path | None, out_dir: Path,
                 workdir: Path) -> tuple[Path, Path]:
    """Run flows/magic/extract.tcl; returns (LVS netlist, parasitic netlist)."""
    cmd = magic_cmd(flow_script("magic", "extract.tcl"))
    out_dir.mkdir(parents=True, exist_ok=True)
    wd = workdir / cell
    wd.mkdir(parents=True, exist_ok=True)
    lvs = (out_dir / f"{cell}.spice").resolve()
    pex = (out_dir / f"{cell}_pex.spice").resolve()
    for p in (lvs, pex):
        p.unlink(missing_ok=True)
    if schematic is not None and not schematic.is_file():
        raise InputError(f"schematic {schematic} not found")
    for mode, out in (("lvs", lvs), ("pex", pex)):   # one Magic process each (see extract.tcl)
        log = wd / f"magic_extract_{mode}.log"
        rc = run_tool(cmd, cwd=wd, log=log,
                      env={"ORL_GDS": str(Path(cell_gds).resolve()), "ORL_TOP": cell,
                           "ORL_SCHEM": str(schematic.resolve()) if schematic else "",
                           "ORL_MODE": mode, "ORL_OUT": str(out)})
    for p in (lvs, pex):
        if not p.is_file() or f".subckt {cell}" not in p.read_text():
            raise InputError(f"magic extraction of {cell} wrote no netlist {p.name} (exit {rc}); see {log}")
    return lvs, pex


# Plausibility bound of a parasitic netlist: no net gathers more than this capacitance per um^2 of
# the cell outline (3 fF for the 15 um^2 salbuf). All of li1 and met1 over the whole cell to the
# substrate is 0.063 fF/um^2 (Magic sky130A.tech: 36.99 + 25.78 aF/um^2), about a third of that.
# A Magic session that extracted twice once wrote tens of fF per coupling (~100x).
PEX_FF_PER_UM2 = 0.2


def farads(v: str) -> float:
    """A SPICE capacitance value as written by ext2spice: '1.23f', '45a', '0.1p' or plain farads."""
    scale = {"f": 1e-15, "a": 1e-18, "p": 1e-12}
    return float(v[:-1]) * scale[v[-1]] if v[-1] in scale else float(v)


def pex_nets_over_bound(lines: list[str], area_um2: float, ff_per_um2: float = PEX_FF_PER_UM2) -> dict[str, float]:
    """Nets of a parasitic netlist (its C element lines) whose summed capacitance exceeds
    ff_per_um2 x the cell outline area: {net: fF} (empty = plausible)."""
    per_net: dict[str, float] = {}
    for ln in lines:
        if not ln.startswith("C"):
            continue
        _, a, b, v, *_ = ln.split()
        for n in (a, b):
            per_net[n] = per_net.get(n, 0.0) + farads(v)
    bound = ff_per_um2 * area_um2 * 1e-15
    return {n: round(c * 1e15, 3) for n, c in per_net.items() if c > bound}
