"""OpenSTA on the proof block (flows/block/salha4.v: salbuf, saland2, salxor2 on four power-clock
phases), with the characterised Liberty."""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from pathlib import Path

from .. import template as T
from ..errors import InputError, NoKitError
from . import bench as B
from . import libfile

INPUT_STAGE = T.cell_name("salbuf", 1)   # the stage that launches the block's primary inputs
ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "flows" / "sta" / "orl12t_chain.tcl"


# The routed proof block is the netlist STA times: the same Verilog OpenROAD places and routes.
BLOCK = ROOT / "flows" / "block" / "salha4.v"
BLOCK_TOP = "salha4"


def run(lib: Path, netlist: Path, top: str, work: Path, quarter_ns: float = B.NOM_RAMP_NS,
        load_pf: float = B.NOM_LOAD_FF / 1000) -> dict:
    exe = shutil.which("sta")
    if not exe:
        raise NoKitError("sta (OpenSTA) not found on PATH")
    for p in (lib, netlist):
        if not Path(p).is_file():
            raise InputError(f"{p}: not found")
    period = 4 * quarter_ns
    tran = (B.SLEW_HI - B.SLEW_LO) * quarter_ns
    i1, i2, vals = libfile.table(lib, "OUT", "cell_rise", cell=INPUT_STAGE)
    i = min(range(len(i1)), key=lambda k: abs(i1[k] - tran))
    j = min(range(len(i2)), key=lambda k: abs(i2[k] - load_pf))
    env = dict(os.environ, ORL_LIB=str(Path(lib).resolve()), ORL_NETLIST=str(Path(netlist).resolve()),
               ORL_TOP=top, ORL_PERIOD=f"{period}", ORL_PC_TRAN=f"{tran}", ORL_LOAD=f"{load_pf}",
               ORL_IN_DELAY=f"{vals[i][j]}")
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    r = subprocess.run([exe, "-no_init", "-no_splash", "-exit", str(SCRIPT)], capture_output=True,
                       text=True, env=env, cwd=work, stdin=subprocess.DEVNULL)
    out = r.stdout + r.stderr
    (work / "sta.log").write_text(out)
    m1 = re.search(r"ORL_WNS_SETUP (\S+)", out)
    m2 = re.search(r"ORL_WNS_HOLD (\S+)", out)
    errs = [ln for ln in out.splitlines() if ln.startswith(("Error", "Warning"))]
    if r.returncode or not (m1 and m2):
        raise InputError(f"sta failed: {(errs or out.strip().splitlines() or ['no output'])[0]}")
    checks = re.findall(r"library (setup|hold) time", out)
    m3 = re.search(r"ORL_OUTPUTS (.*)", out)
    return {"period_ns": period, "pc_transition_ns": tran, "wns_setup_ns": float(m1.group(1)),
            "wns_hold_ns": float(m2.group(1)), "checks_reported": len(checks), "warnings": errs,
            "outputs": m3.group(1).split() if m3 else [], "block": Path(netlist).name, "top": top,
            "log": str(work / "sta.log")}
