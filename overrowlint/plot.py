"""Small PNG drawer shared by the checks (grid pictures, DRC marker pictures): named layers of
boxes, regions and texts in a scratch klayout.db layout, each with its own style, rendered
head-less by klayout.lay onto a white background.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path


@dataclass(frozen=True)
class Style:
    frame: str                 # "#rrggbb" outline colour (also the text colour of the layer)
    fill: str                  # "#rrggbb" fill colour
    dither: int = 0            # KLayout stipple index (0 solid, 1 hollow, 2.. hatched)
    width: int = 1             # outline width in pixels


class Canvas:
    """Layers are drawn in the order they are declared (later on top)."""

    def __init__(self, name: str, layers: list[tuple[str, Style]], dbu: float = 0.001):
        import klayout.db as db
        self.db = db
        self.layout = db.Layout()
        self.layout.dbu = dbu
        self.top = self.layout.create_cell(name)
        self.layers = list(layers)
        self.index = {n: self.layout.layer(i + 1, 0) for i, (n, _s) in enumerate(self.layers)}

    def shapes(self, layer: str):
        return self.top.shapes(self.index[layer])

    def add(self, layer: str, shape) -> None:
        """A Box / Polygon / Region / Text (DBU), or a DBox / DPolygon / DText (um)."""
        self.shapes(layer).insert(shape)

    def text(self, layer: str, s: str, x: float, y: float) -> None:
        """A label with its lower-left corner at (x, y) um."""
        self.shapes(layer).insert(self.db.DText(s, self.db.DTrans(x, y)))

    def save(self, path: str | Path, view, width: int, height: int,
             text_color: str | None = "#000000", text_size: float = 0.1, scale: float = 1.0) -> None:
        """Render the view box `view` (DBox, um) into a `width` x `height` PNG. `scale` > 1
        draws lines and fonts that many times thicker / larger. text_color None: each text in
        its layer's frame colour."""
        import klayout.lay as lay
        view_ = lay.LayoutView()
        view_.set_config("background-color", "#ffffff")
        view_.set_config("grid-visible", "false")
        if text_color is not None:
            view_.set_config("text-color", text_color)
        view_.set_config("default-text-size", str(text_size))
        idx = view_.show_layout(self.layout, False)
        view_.clear_layers()
        for i, (name, st) in enumerate(self.layers):
            lp = lay.LayerPropertiesNode()
            lp.source = f"{i + 1}/0@{idx + 1}"
            lp.name = name
            lp.frame_color = int(st.frame[1:], 16)
            lp.fill_color = int(st.fill[1:], 16)
            lp.dither_pattern = st.dither
            lp.width = st.width
            view_.insert_layer(view_.end_layers(), lp)
        view_.max_hier()
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        if scale == 1.0:
            view_.zoom_box(view)
            view_.save_image(str(path), width, height)
        else:
            view_.save_image_with_options(str(path), width, height, scale, 1, 1.0 / scale, view, False)
