"""A small, strict LEF reader: sites, layers (type, direction, pitch, offset, width), macros (class, size,
site), pins (direction, use, shapes per layer), obstructions.

Only what the kit needs is kept; every other statement is parsed far enough to be skipped
(simple statements up to their `;`, named blocks up to their `END name`). Anything that does
not fit the LEF grammar (a missing `;`, a number that is not a number, a block without its END,
an END with the wrong name, a file that stops before its `END LIBRARY`) raises
overrowlint.errors.InputError with a one-line message `FILE:LINE: what is wrong`. `END LIBRARY` is
optional in the LEF grammar, but every kit and project LEF writes it; a file without it is taken as
truncated (e.g. cut right after a MACRO's END), never as a complete library (require_end=False reads
such a fragment on purpose).

Coordinates are kept in LEF microns as floats and, for exact geometry, as integer database
units (template.DBU, 1 nm) via Rect.nm().
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from . import template
from .errors import InputError

_TOKEN = re.compile(r'"(?:[^"\\\n]|\\.)*"|#[^\n]*|[^\s]+|\n')


def to_nm(v: float) -> int:
    return int(round(v / template.DBU))


@dataclass(frozen=True)
class Rect:
    x1: float
    y1: float
    x2: float
    y2: float

    def nm(self) -> tuple[int, int, int, int]:
        return (to_nm(self.x1), to_nm(self.y1), to_nm(self.x2), to_nm(self.y2))


@dataclass
class Site:
    name: str
    cls: str = ""
    symmetry: tuple[str, ...] = ()
    width: float = 0.0
    height: float = 0.0
    source: str = ""          # the file that defines it


@dataclass
class Layer:
    """A LAYER of a tech LEF: what the grid check needs (other statements are skipped).
    pitch / offset: (x, y) as written (one value given: both the same); None when not stated."""
    name: str
    type: str = ""            # ROUTING, CUT, MASTERSLICE, ...
    direction: str = ""       # HORIZONTAL / VERTICAL (routing layers)
    pitch: tuple[float, float] | None = None
    offset: tuple[float, float] | None = None
    width: float | None = None
    source: str = ""
    # the minimum spacing (um): the smallest plain `SPACING s ;` (no RANGE / other options), or a
    # SPACINGTABLE's first WIDTH row's first value (narrow wires at the shortest parallel run); None
    # when the layer states neither (read for `overrowlint access`)
    spacing: float | None = None


@dataclass
class Via:
    """A fixed VIA of a tech LEF: its rectangles per layer (a VIARULE-generated via: its CUTSIZE, centred,
    on its cut layer). Read for the cut sizes of cut layers that state no WIDTH."""
    name: str
    rects: dict[str, list[Rect]] = field(default_factory=dict)
    source: str = ""
    default: bool = False     # VIA name DEFAULT (a via the router may use)


@dataclass
class Pin:
    name: str
    direction: str = ""
    use: str = "SIGNAL"
    shape: str = ""
    rects: dict[str, list[Rect]] = field(default_factory=dict)        # layer -> rects
    polygons: dict[str, list[list[tuple[float, float]]]] = field(default_factory=dict)

    def layers(self) -> list[str]:
        return sorted(set(self.rects) | set(self.polygons))


@dataclass
class Macro:
    name: str
    cls: str = ""
    foreign: str = ""
    origin: tuple[float, float] = (0.0, 0.0)
    width: float | None = None
    height: float | None = None
    symmetry: tuple[str, ...] = ()
    site: str = ""
    pins: dict[str, Pin] = field(default_factory=dict)
    obs: dict[str, list[Rect]] = field(default_factory=dict)
    source: str = ""


@dataclass
class Library:
    sites: dict[str, Site] = field(default_factory=dict)
    macros: dict[str, Macro] = field(default_factory=dict)
    files: list[str] = field(default_factory=list)
    layers: dict[str, Layer] = field(default_factory=dict)    # in file order (bottom of the stack first)
    vias: dict[str, Via] = field(default_factory=dict)
    manufacturing_grid: float | None = None                   # MANUFACTURINGGRID (um), when stated


class _Tokens:
    def __init__(self, text: str, path: str):
        self.path = path
        self.toks: list[tuple[str, int]] = []
        line = 1
        for m in _TOKEN.finditer(text):
            t = m.group(0)
            if t == "\n":
                line += 1
                continue
            if t.startswith("#"):
                continue
            # tolerate a ';' glued to the previous word ("0.46;")
            if t.endswith(";") and len(t) > 1 and not t.startswith('"'):
                self.toks.append((t[:-1], line))
                self.toks.append((";", line))
            else:
                self.toks.append((t, line))
            line += t.count("\n")
        self.i = 0

    def line(self) -> int:
        if self.i < len(self.toks):
            return self.toks[self.i][1]
        return self.toks[-1][1] if self.toks else 1

    def fail(self, msg: str):
        raise InputError(f"{self.path}:{self.line()}: malformed LEF: {msg}")

    def eof(self) -> bool:
        return self.i >= len(self.toks)

    def peek(self) -> str | None:
        return None if self.eof() else self.toks[self.i][0]

    def next(self, what: str) -> str:
        if self.eof():
            self.fail(f"unexpected end of file, expected {what}")
        t = self.toks[self.i][0]
        self.i += 1
        return t

    def keyword(self, name: str, kind: str, ctx: str) -> str | None:
        """Next keyword (upper case) inside the block `name` (kind: 'pin', 'macro', 'site'), or
        None once 'END name' closed it; 'END' followed by another name, or a MACRO opening inside
        the block (its END is missing), is an error."""
        u = self.next(f"'END {name}' closing {ctx}").upper()
        if u == "MACRO":
            self.i -= 1
            self.fail(f"MACRO inside {ctx} (missing END {name})")
        if u != "END":
            return u
        end = self.next(f"{kind} name after END in {ctx}")
        if end != name:
            self.i -= 1
            self.fail(f"'END {end}' does not close {ctx}")
        return None

    def expect(self, word: str, ctx: str):
        t = self.next(f"'{word}' {ctx}")
        if t.upper() != word.upper():
            self.i -= 1
            self.fail(f"expected '{word}' {ctx}, found '{t}'")

    def number(self, ctx: str) -> float:
        t = self.next(f"a number {ctx}")
        try:
            v = float(t)
        except ValueError:
            self.i -= 1
            self.fail(f"expected a number {ctx}, found '{t}'")
        if v != v or v in (float("inf"), float("-inf")):
            self.i -= 1
            self.fail(f"expected a finite number {ctx}, found '{t}'")
        return v

    def statement(self, ctx: str) -> list[str]:
        """Words up to the next ';' (consumed)."""
        words = []
        while True:
            t = self.next(f"';' ending a statement {ctx}")
            if t == ";":
                return words
            if t.upper() == "END" and not words:
                self.i -= 1
                self.fail(f"expected ';' before END {ctx}")
            words.append(t)

    def skip_block(self, name: str, ctx: str):
        """Skip to `END name` (the name may be a keyword such as UNITS)."""
        while True:
            t = self.next(f"'END {name}' {ctx}")
            if t.upper() == "END" and self.peek() is not None and self.peek() == name:
                self.i += 1
                return


def _rect(tk: _Tokens, ctx: str) -> Rect:
    if tk.peek() and tk.peek().upper() == "MASK":
        tk.next("MASK")
        tk.number("after MASK")
    vals = [tk.number(f"in RECT {ctx}") for _ in range(4)]
    tk.expect(";", f"after RECT {ctx}")
    x1, y1, x2, y2 = vals
    return Rect(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def _polygon(tk: _Tokens, ctx: str) -> list[tuple[float, float]]:
    words = tk.statement(f"in POLYGON {ctx}")
    if words and words[0].upper() == "MASK":
        words = words[2:]
    if len(words) < 6 or len(words) % 2:
        tk.fail(f"POLYGON needs at least 3 x y pairs {ctx}")
    try:
        vals = [float(w) for w in words]
    except ValueError:
        tk.fail(f"non-numeric POLYGON coordinate {ctx}")
    return [(vals[k], vals[k + 1]) for k in range(0, len(vals), 2)]


def _geometry(tk: _Tokens, ctx: str, rects: dict, polys: dict | None):
    """Body of PORT or OBS, up to (and including) its END."""
    layer = None
    while True:
        t = tk.next(f"END of {ctx}")
        u = t.upper()
        if u == "END":
            return
        if u == "LAYER":
            layer = tk.next(f"a layer name in {ctx}")
            if layer == ";":
                tk.i -= 1
                tk.fail(f"LAYER without a name in {ctx}")
            tk.statement(f"after LAYER {layer} in {ctx}")
        elif u == "RECT":
            if layer is None:
                tk.fail(f"RECT before any LAYER in {ctx}")
            rects.setdefault(layer, []).append(_rect(tk, ctx))
        elif u == "POLYGON":
            if layer is None:
                tk.fail(f"POLYGON before any LAYER in {ctx}")
            pts = _polygon(tk, ctx)
            if polys is not None:
                polys.setdefault(layer, []).append(pts)
        elif u in ("PATH", "VIA", "CLASS", "WIDTH", "DESIGNRULEWIDTH", "SPACING"):
            tk.statement(f"in {ctx}")
        elif u == "ITERATE" or u.startswith("ITERATE"):
            tk.fail(f"ITERATE is not supported in {ctx}")
        else:
            tk.i -= 1
            tk.fail(f"unexpected '{t}' in {ctx}")


def _pin(tk: _Tokens, name: str, macro: str) -> Pin:
    pin = Pin(name)
    ctx = f"PIN {name} of MACRO {macro}"
    while (u := tk.keyword(name, "pin", ctx)) is not None:
        if u == "PORT":
            _geometry(tk, f"PORT of {ctx}", pin.rects, pin.polygons)
        elif u == "DIRECTION":
            w = tk.statement(ctx)
            pin.direction = " ".join(w).upper()
        elif u == "USE":
            w = tk.statement(ctx)
            pin.use = " ".join(w).upper()
        elif u == "SHAPE":
            pin.shape = " ".join(tk.statement(ctx)).upper()
        else:
            tk.statement(ctx)
    return pin


def _macro(tk: _Tokens, name: str, path: str) -> Macro:
    m = Macro(name, source=path)
    ctx = f"MACRO {name}"
    while (u := tk.keyword(name, "macro", ctx)) is not None:
        if u == "CLASS":
            m.cls = " ".join(tk.statement(ctx)).upper()
        elif u == "FOREIGN":
            w = tk.statement(ctx)
            m.foreign = w[0] if w else ""
        elif u == "ORIGIN":
            m.origin = (tk.number(f"in ORIGIN of {ctx}"), tk.number(f"in ORIGIN of {ctx}"))
            tk.expect(";", f"after ORIGIN of {ctx}")
        elif u == "SIZE":
            m.width = tk.number(f"in SIZE of {ctx}")
            tk.expect("BY", f"in SIZE of {ctx}")
            m.height = tk.number(f"in SIZE of {ctx}")
            tk.expect(";", f"after SIZE of {ctx}")
        elif u == "SYMMETRY":
            m.symmetry = tuple(w.upper() for w in tk.statement(ctx))
        elif u == "SITE":
            w = tk.statement(ctx)
            if not w:
                tk.fail(f"SITE without a name in {ctx}")
            m.site = w[0]
        elif u == "PIN":
            pname = tk.next(f"a pin name in {ctx}")
            if pname == ";":
                tk.i -= 1
                tk.fail(f"PIN without a name in {ctx}")
            if pname in m.pins:
                tk.fail(f"PIN {pname} defined twice in {ctx}")
            m.pins[pname] = _pin(tk, pname, name)
        elif u == "OBS":
            _geometry(tk, f"OBS of {ctx}", m.obs, None)
        else:
            tk.statement(ctx)
    return m


def _site(tk: _Tokens, name: str, path: str = "") -> Site:
    s = Site(name, source=path)
    ctx = f"SITE {name}"
    while (u := tk.keyword(name, "site", ctx)) is not None:
        if u == "CLASS":
            s.cls = " ".join(tk.statement(ctx)).upper()
        elif u == "SYMMETRY":
            s.symmetry = tuple(w.upper() for w in tk.statement(ctx))
        elif u == "SIZE":
            s.width = tk.number(f"in SIZE of {ctx}")
            tk.expect("BY", f"in SIZE of {ctx}")
            s.height = tk.number(f"in SIZE of {ctx}")
            tk.expect(";", f"after SIZE of {ctx}")
        else:
            tk.statement(ctx)
    if s.width <= 0 or s.height <= 0:
        tk.fail(f"{ctx} has no positive SIZE")
    return s


def _block_statements(tk: _Tokens, kind: str, name: str) -> list[tuple[str, int, list[str]]]:
    """The statements of a named block up to `END name` (found as skip_block does), each as
    (KEYWORD, line, words after it)."""
    start = tk.i
    tk.skip_block(name, f"closing {kind} {name}")
    body = tk.toks[start: tk.i - 2]
    while body and body[0][0].upper() in ("DEFAULT", "GENERATE", "TOPOFSTACKONLY"):
        body = body[1:]
    out, stmt = [], []
    for tok in body:
        if tok[0] != ";":
            stmt.append(tok)
            continue
        if stmt:
            out.append((stmt[0][0].upper(), stmt[0][1], [w for w, _l in stmt[1:]]))
        stmt = []
    return out


def _numbers(words: list[str]) -> list[float] | None:
    try:
        vals = [float(w) for w in words]
    except ValueError:
        return None
    if any(v != v or v in (float("inf"), float("-inf")) for v in vals):
        return None
    return vals


def _via(tk: _Tokens, name: str, path: str) -> Via:
    """A VIA block: RECTs per LAYER (MASK prefixes dropped), or a generated via's CUTSIZE on the
    middle layer of its LAYERS."""
    via = Via(name, source=path, default=tk.peek() is not None and tk.peek().upper() == "DEFAULT")
    layer = None
    cutsize = cutlayer = None
    for key, line, words in _block_statements(tk, "VIA", name):
        if key == "LAYER" and words:
            layer = words[0]
        elif key == "RECT":
            if words[:1] and words[0].upper() == "MASK":
                words = words[2:]
            vals = _numbers(words)
            if layer is None or vals is None or len(vals) != 4:
                raise InputError(f"{tk.path}:{line}: malformed LEF: RECT of VIA {name} needs a LAYER and 4 numbers")
            x1, y1, x2, y2 = vals
            via.rects.setdefault(layer, []).append(Rect(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))
        elif key == "CUTSIZE":
            vals = _numbers(words)
            if vals is None or len(vals) != 2:
                raise InputError(f"{tk.path}:{line}: malformed LEF: CUTSIZE of VIA {name} needs 2 numbers")
            cutsize = vals
        elif key == "LAYERS" and len(words) == 3:
            cutlayer = words[1]
    if cutsize and cutlayer:
        cx, cy = cutsize
        via.rects.setdefault(cutlayer, []).append(Rect(-cx / 2, -cy / 2, cx / 2, cy / 2))
    return via


def _layer(tk: _Tokens, name: str, path: str) -> Layer:
    """A LAYER block: every statement up to `END name` is read (as skip_block does); TYPE, DIRECTION,
    PITCH, OFFSET and WIDTH are kept, each checked to be numbers where numbers are due."""
    ly = Layer(name, source=path)
    ctx = f"LAYER {name}"
    for key, line, words in _block_statements(tk, "LAYER", name):
        if key == "TYPE" and words:
            ly.type = words[0].upper()
        elif key == "DIRECTION" and words:
            ly.direction = words[0].upper()
        elif key in ("PITCH", "OFFSET", "WIDTH"):
            vals = _numbers(words) or []
            want = (1,) if key == "WIDTH" else (1, 2)
            if len(vals) not in want:
                raise InputError(f"{tk.path}:{line}: malformed LEF: {key} of {ctx} needs "
                                 f"{'a number' if key == 'WIDTH' else 'one or two numbers'}, found '{' '.join(words)}'")
            if key == "WIDTH":
                ly.width = vals[0]
            elif key == "PITCH":
                ly.pitch = (vals[0], vals[-1])
            else:
                ly.offset = (vals[0], vals[-1])
        elif key == "SPACING":
            vals = _numbers(words)
            if vals is not None and len(vals) == 1:
                ly.spacing = vals[0] if ly.spacing is None else min(ly.spacing, vals[0])
        elif key == "SPACINGTABLE":
            up = [w.upper() for w in words]
            if "WIDTH" in up:
                k = up.index("WIDTH")
                vals = _numbers(words[k + 1:k + 3]) or []
                if len(vals) != 2:
                    raise InputError(f"{tk.path}:{line}: malformed LEF: SPACINGTABLE of {ctx}: WIDTH needs a width "
                                     f"and a spacing, found '{' '.join(words[k + 1:k + 3])}'")
                ly.spacing = vals[1] if ly.spacing is None else min(ly.spacing, vals[1])
    return ly


_NAMED_BLOCKS = {"LAYER", "VIA", "VIARULE", "NONDEFAULTRULE"}
_KEYWORD_BLOCKS = {"UNITS", "PROPERTYDEFINITIONS", "SPACING", "ARRAY", "IRDROP", "NOISETABLE",
                   "CORRECTIONTABLE", "MAXVIASTACK_BLOCK"}


def parse_lef(text: str, path: str = "<lef>", lib: Library | None = None, require_end: bool = True) -> Library:
    lib = lib if lib is not None else Library()
    lib.files.append(path)
    tk = _Tokens(text, path)
    if not tk.toks:
        raise InputError(f"{path}: malformed LEF: file is empty")
    seen_statement = False
    ended = False
    last = "its first statement"
    while not tk.eof():
        t = tk.next("a statement")
        u = t.upper()
        if u == "END":
            w = tk.next("LIBRARY after END")
            if w.upper() != "LIBRARY":
                tk.i -= 1
                tk.fail(f"unexpected 'END {w}' at top level")
            ended = True
            break
        if u in ("MACRO", "SITE", "LAYER", "VIA", "VIARULE", "NONDEFAULTRULE"):
            last = f"the END of {u} {tk.peek()}"
        else:
            last = f"a {t} statement"
        if u == "MACRO":
            name = tk.next("a macro name")
            if name == ";":
                tk.i -= 1
                tk.fail("MACRO without a name")
            if name in lib.macros:
                tk.fail(f"MACRO {name} defined twice")
            lib.macros[name] = _macro(tk, name, path)
        elif u == "SITE":
            name = tk.next("a site name")
            s = _site(tk, name, path)
            lib.sites[name] = s
        elif u == "LAYER":
            name = tk.next("a name after LAYER")
            lib.layers[name] = _layer(tk, name, path)
        elif u == "VIA":
            name = tk.next("a name after VIA")
            lib.vias[name] = _via(tk, name, path)
        elif u in _NAMED_BLOCKS:
            name = tk.next(f"a name after {u}")
            tk.skip_block(name, f"closing {u} {name}")
        elif u in _KEYWORD_BLOCKS:
            tk.skip_block(t, f"closing {u}")
        elif u == "BEGINEXT":
            while tk.next("ENDEXT").upper() != "ENDEXT":
                pass
        elif u == "MANUFACTURINGGRID":
            w = tk.statement("after MANUFACTURINGGRID")
            vals = _numbers(w)
            if vals is None or len(vals) != 1 or vals[0] <= 0:
                tk.i -= 1
                tk.fail("MANUFACTURINGGRID needs one positive number")
            lib.manufacturing_grid = vals[0]
        elif u in ("VERSION", "BUSBITCHARS", "DIVIDERCHAR", "NAMESCASESENSITIVE", "NOWIREEXTENSIONATPIN",
                   "CLEARANCEMEASURE", "USEMINSPACING", "FIXEDMASK",
                   "MAXVIASTACK", "ANTENNAINPUTGATEAREA", "ANTENNAINOUTDIFFAREA", "ANTENNAOUTPUTDIFFAREA",
                   "INPUTPINANTENNASIZE", "OUTPUTPINANTENNASIZE", "INOUTPINANTENNASIZE", "PROPERTY"):
            tk.statement(f"after {u}")
        else:
            tk.i -= 1
            tk.fail(f"unknown top-level statement '{t}'")
        seen_statement = True
    if not seen_statement:
        raise InputError(f"{path}: malformed LEF: no statements")
    if require_end and not ended:
        raise InputError(f"{path}:{tk.line()}: truncated LEF: the file ends after {last} without END LIBRARY")
    return lib


def read_lef(*paths: str | Path, require_end: bool = True) -> Library:
    """Read one or more LEF files (tech LEF first) into one Library."""
    lib = Library()
    for p in paths:
        p = Path(p)
        if p.is_dir():
            raise InputError(f"{p}: is a directory, not a LEF file")
        if not p.is_file():
            raise InputError(f"{p}: no such LEF file")
        try:
            text = p.read_text(encoding="utf-8")
        except UnicodeDecodeError:
            raise InputError(f"{p}: malformed LEF: not a text file") from None
        except OSError as exc:
            raise InputError(f"{p}: cannot read: {exc.strerror}") from None
        parse_lef(text, str(p), lib, require_end)
    return lib
