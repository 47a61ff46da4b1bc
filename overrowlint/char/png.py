"""A small PNG bar chart of energy per input transition, written with numpy + zlib (no plotting library)."""
from __future__ import annotations

import struct
import zlib
from pathlib import Path

import numpy as np

# 5x7 glyphs, rows top to bottom, 5 bits each (MSB = left column)
_FONT = {
    "0": (14, 17, 19, 21, 25, 17, 14), "1": (4, 12, 4, 4, 4, 4, 14), "2": (14, 17, 1, 2, 4, 8, 31),
    "3": (31, 2, 4, 2, 1, 17, 14), "4": (2, 6, 10, 18, 31, 2, 2), "5": (31, 16, 30, 1, 1, 17, 14),
    "6": (6, 8, 16, 30, 17, 17, 14), "7": (31, 1, 2, 4, 8, 8, 8), "8": (14, 17, 17, 14, 17, 17, 14),
    "9": (14, 17, 17, 15, 1, 2, 12), ".": (0, 0, 0, 0, 0, 12, 12), "-": (0, 0, 0, 31, 0, 0, 0),
    ">": (8, 4, 2, 1, 2, 4, 8), " ": (0,) * 7, ":": (0, 12, 12, 0, 12, 12, 0), "%": (24, 25, 2, 4, 8, 19, 3),
    "=": (0, 0, 31, 0, 31, 0, 0), "/": (0, 1, 2, 4, 8, 16, 0),
    "A": (14, 17, 17, 31, 17, 17, 17), "B": (30, 17, 17, 30, 17, 17, 30), "C": (14, 17, 16, 16, 16, 17, 14),
    "D": (28, 18, 17, 17, 17, 18, 28), "E": (31, 16, 16, 30, 16, 16, 31), "F": (31, 16, 16, 30, 16, 16, 16),
    "H": (17, 17, 17, 31, 17, 17, 17), "I": (14, 4, 4, 4, 4, 4, 14), "J": (7, 2, 2, 2, 2, 18, 12),
    "K": (17, 18, 20, 24, 20, 18, 17), "L": (16, 16, 16, 16, 16, 16, 31), "M": (17, 27, 21, 21, 17, 17, 17),
    "N": (17, 17, 25, 21, 19, 17, 17), "O": (14, 17, 17, 17, 17, 17, 14), "P": (30, 17, 17, 30, 16, 16, 16),
    "R": (30, 17, 17, 30, 20, 18, 17), "S": (15, 16, 16, 14, 1, 1, 30), "T": (31, 4, 4, 4, 4, 4, 4),
    "U": (17, 17, 17, 17, 17, 17, 14), "V": (17, 17, 17, 17, 17, 10, 4), "Z": (31, 1, 2, 4, 8, 16, 31),
    "G": (14, 17, 16, 23, 17, 17, 15), "W": (17, 17, 17, 21, 21, 21, 10), "X": (17, 17, 10, 4, 10, 17, 17),
    "Y": (17, 17, 10, 4, 4, 4, 4), "Q": (14, 17, 17, 17, 21, 18, 13), "(": (2, 4, 8, 8, 8, 4, 2),
    ")": (8, 4, 2, 2, 2, 4, 8), ",": (0, 0, 0, 0, 12, 4, 8),
}


def _text(img, x, y, s, color, scale=2):
    for ch in s.upper():
        g = _FONT.get(ch, _FONT[" "])
        for r, bits in enumerate(g):
            for c in range(5):
                if bits >> (4 - c) & 1:
                    img[y + r * scale:y + (r + 1) * scale, x + c * scale:x + (c + 1) * scale] = color
        x += 6 * scale


def write_png(img: np.ndarray, path: Path) -> Path:
    h, w, _ = img.shape
    raw = b"".join(b"\x00" + img[r].astype(np.uint8).tobytes() for r in range(h))

    def chunk(tag, data):
        return struct.pack(">I", len(data)) + tag + data + struct.pack(">I", zlib.crc32(tag + data) & 0xFFFFFFFF)
    png = (b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", struct.pack(">IIBBBBB", w, h, 8, 2, 0, 0, 0))
           + chunk(b"IDAT", zlib.compress(raw, 9)) + chunk(b"IEND", b""))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_bytes(png)
    return path


def energy_chart(panels: list[tuple[str, dict[str, float], str]], path: Path, ncols: int = 4) -> Path:
    """panels: (title, {transition: energy fJ}, footer), laid out ncols per row. Bars start at the
    panel's smallest value minus 10 % of its range (so that small deviations show); the axis floor is
    written under the title."""
    nbar = max(len(v) for _, v, _ in panels)
    bw = 56
    pw, ph, pad = max(420, 60 + nbar * bw), 330, 20
    ncols = max(1, min(ncols, len(panels)))
    nrows = (len(panels) + ncols - 1) // ncols
    W = pad + ncols * (pw + pad)
    H = pad + nrows * (ph + pad)
    img = np.full((H, W, 3), 255, dtype=np.uint8)
    colors = [(31, 119, 180), (255, 127, 14), (44, 160, 44), (214, 39, 40)]
    for p, (title, vals, foot) in enumerate(panels):
        x0, y0 = pad + (p % ncols) * (pw + pad), pad + (p // ncols) * (ph + pad)
        _text(img, x0, y0, title, (0, 0, 0))
        base = y0 + ph - 60
        top = y0 + 70
        img[top:base + 1, x0 + 30] = (0, 0, 0)
        img[base, x0 + 30:x0 + pw - 10] = (0, 0, 0)
        vmax, vmin = max(vals.values()), min(vals.values())
        floor = vmin - 0.1 * (vmax - vmin) if vmax > vmin else 0.0
        span = (vmax - floor) or 1.0
        for i, (lab, v) in enumerate(vals.items()):
            bx = x0 + 40 + i * bw
            bh = max(1, int((base - top) * (v - floor) / span))
            img[base - bh:base, bx:bx + bw - 10] = colors[i % len(colors)]
            _text(img, bx, base + 8, lab, (0, 0, 0), scale=1)
            _text(img, bx, base - bh - 12, f"{v:.4f}", (0, 0, 0), scale=1)
        _text(img, x0, y0 + 24, f"ENERGY PER CYCLE (FJ), AXIS FROM {floor:.4f}", (80, 80, 80), scale=1)
        _text(img, x0, base + 30, foot, (0, 0, 0), scale=1)
    return write_png(img, path)
