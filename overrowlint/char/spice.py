"""ngspice plumbing for characterisation: kit look-up, deck run, binary raw-file reader.

One ngspice process per deck, one thread each (`.spiceinit`: num_threads=1), as the signoff notes say.
"""
from __future__ import annotations

import os
import shutil
import subprocess
from pathlib import Path

import numpy as np

from .. import template as T
from ..errors import InputError, NoKitError

SPICEINIT_FILE = Path(__file__).resolve().parents[2] / "flows" / "ngspice" / "spiceinit"


def kit_lib() -> Path:
    """The kit's combined SPICE library (fast to load), or NoKitError."""
    p = T.kit_path(*T.SPICE_LIB)
    if not p.is_file():
        raise NoKitError(f"{p} not found (set PDK_ROOT to the folder holding {T.PDK})")
    return p


def ngspice_exe() -> str:
    exe = shutil.which("ngspice")
    if not exe:
        raise NoKitError("ngspice not found on PATH")
    return exe


def start(deck: Path) -> subprocess.Popen:
    """Start `ngspice -b deck` in the deck's folder (where its .spiceinit lies); log beside the deck."""
    deck = Path(deck)
    init, text = deck.parent / ".spiceinit", SPICEINIT_FILE.read_text()
    if not init.is_file() or init.read_text() != text:   # decks start side by side: write it once
        init.write_text(text)
    log = open(deck.with_suffix(".log"), "w")
    env = dict(os.environ, OMP_NUM_THREADS="1")
    return subprocess.Popen([ngspice_exe(), "-b", deck.name], cwd=deck.parent, stdout=log,
                            stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=env)


def finish(proc: subprocess.Popen, deck: Path, raw: Path) -> None:
    rc = proc.wait()
    log = Path(deck).with_suffix(".log")
    text = log.read_text(errors="replace") if log.exists() else ""
    bad = [ln for ln in text.splitlines()
           if ln.lower().startswith(("error", "fatal")) or "no simulations run" in ln.lower()
           or "timestep too small" in ln.lower()]
    if rc != 0 or bad or not Path(raw).is_file():
        first = bad[0] if bad else f"exit status {rc}"
        raise InputError(f"ngspice failed on {deck}: {first.strip()} (log {log})")


# ngspice processes side by side (one thread each): one per core this process may use (2 on the
# 2-core CI machine; more where there are more, so the run is not held to 2 on a larger machine)
JOBS = len(os.sched_getaffinity(0)) or 2


def run(decks: list[Path], raws: list[Path], jobs: int = JOBS) -> None:
    """Run decks, at most `jobs` ngspice processes at once (one thread each), started in the order
    given (put the longest first); wait for all of them. The first failure is raised at the end."""
    from concurrent.futures import ThreadPoolExecutor

    def one(dr):
        d, r = dr
        try:
            finish(start(d), d, r)
        except InputError as exc:
            return exc
        return None
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        errors = [e for e in pool.map(one, zip(decks, raws)) if e is not None]
    if errors:
        raise errors[0]


def run_queue(items: list[tuple], jobs: int = JOBS, on_done=None) -> None:
    """Run decks from a priority queue, at most `jobs` ngspice processes at once (one thread each).
    items: (priority, deck, raw, key), the smallest priority first (then in the order given).
    on_done(key), called as each deck finishes, may return more items (a deck that depends on the
    one just run): they join the queue. The first failure is raised when every started deck is done."""
    import heapq
    import itertools
    import threading
    heap: list = []
    order = itertools.count()
    for pr, d, r, key in items:
        heapq.heappush(heap, (pr, next(order), d, r, key))
    cv = threading.Condition()
    state = {"running": 0, "errors": []}

    def worker():
        while True:
            with cv:
                while not heap and state["running"] and not state["errors"]:
                    cv.wait()
                if not heap or state["errors"]:
                    cv.notify_all()
                    return
                _, _, d, r, key = heapq.heappop(heap)
                state["running"] += 1
            new, err = [], None
            try:
                finish(start(d), d, r)
                new = (on_done(key) if on_done else None) or []
            except Exception as exc:   # re-raised below, in the caller's thread
                err = exc
            with cv:
                state["running"] -= 1
                if err is not None:
                    state["errors"].append(err)
                for pr, d2, r2, k2 in new:
                    heapq.heappush(heap, (pr, next(order), d2, r2, k2))
                cv.notify_all()
    threads = [threading.Thread(target=worker, daemon=True) for _ in range(max(1, jobs))]
    for t in threads:
        t.start()
    for t in threads:
        t.join()
    if state["errors"]:
        raise state["errors"][0]


def read_raw(path: str | Path) -> dict[str, np.ndarray]:
    """Read an ngspice raw file (binary or ascii, real): {lower-case vector name: array}."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: raw file not found")
    data = path.read_bytes()
    names: list[str] = []
    npts = nvars = None
    pos = 0
    while True:
        end = data.index(b"\n", pos)
        line = data[pos:end].decode("latin-1")
        pos = end + 1
        key = line.split(":", 1)[0].strip().lower()
        if key == "flags" and "complex" in line.lower():
            raise InputError(f"{path}: complex raw data not supported")
        if key == "no. variables":
            nvars = int(line.split(":", 1)[1])
        elif key == "no. points":
            npts = int(line.split(":", 1)[1])
        elif key == "variables":
            for _ in range(nvars or 0):
                end = data.index(b"\n", pos)
                f = data[pos:end].decode("latin-1").split()
                pos = end + 1
                names.append(f[1].lower())
        elif key == "binary":
            arr = np.frombuffer(data, dtype="<f8", count=npts * nvars, offset=pos)
            arr = arr.reshape(npts, nvars)
            break
        elif key == "values":
            vals = data[pos:].decode("latin-1").split()
            rows = []
            i = 0
            for _ in range(npts):
                i += 1  # point index
                rows.append([float(v) for v in vals[i:i + nvars]])
                i += nvars
            arr = np.array(rows)
            break
    return {n: arr[:, k].copy() for k, n in enumerate(names)}
