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
