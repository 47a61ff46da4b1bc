"""Reading a GDS for every command: one reader, one set of one-line errors (InputError).

A directory, a missing or empty file, a file KLayout cannot read (truncated, not a GDS), a layout with
no cell, and (when asked) a database unit other than the library's: each a one-line error naming the
file. KLayout reads binary GDS and its GDS2 text form alike.
"""
from __future__ import annotations

from pathlib import Path

from .errors import InputError


def read_gds(path: str | Path, dbu: float | None = None):
    """The klayout.db.Layout of the GDS at `path`; `dbu`: the database unit (um) it must use."""
    import klayout.db as db
    p = Path(path)
    if p.is_dir():
        raise InputError(f"{p}: is a directory, not a GDS file")
    if not p.is_file():
        raise InputError(f"{p}: no such GDS file (not found)")
    if p.stat().st_size == 0:
        raise InputError(f"{p}: the GDS file is empty")
    ly = db.Layout()
    try:
        ly.read(str(p))
    except Exception as exc:  # klayout raises RuntimeError with a multi-line text
        first = (str(exc).strip().splitlines() or [type(exc).__name__])[0]
        raise InputError(f"{p}: unreadable GDS (malformed, cannot read GDS): {first}") from None
    if ly.cells() == 0:
        raise InputError(f"{p}: the GDS holds no cell")
    if dbu is not None and abs(ly.dbu - dbu) > 1e-12:
        raise InputError(f"{p}: database unit {ly.dbu} um, expected {dbu} um")
    return ly
