"""Pictures of the drawn cells for the documents, rendered by KLayout from the built GDS."""

from __future__ import annotations

from pathlib import Path

import klayout.db as db
from PIL import Image, PngImagePlugin

# pixels per um, the same for every cell so that the pictures compare
SCALE = 3.0


class PictureError(ValueError):
    """A GDS that can't be drawn: missing, unreadable or without the one top cell asked for."""


def draw(gds: str | Path, cell: str, path: str | Path, note: str = "") -> tuple[float, float]:
    """A PNG of the cell at SCALE, with note as its comment; returns the cell's width and height in um."""
    import klayout.lay as lay

    gds, path = Path(gds), Path(path)
    if not gds.is_file():
        raise PictureError(f"no GDS file at {gds}")
    view = lay.LayoutView()
    view.set_config("grid-visible", "false")
    try:
        view.load_layout(str(gds), True)
    except RuntimeError as error:
        raise PictureError(f"{gds} can't be read as a layout: {error}") from None
    layout = view.cellview(0).layout()
    tops = [top.name for top in layout.top_cells()]
    if tops != [cell]:
        raise PictureError(f"{gds}: top cells {tops}, not {cell}")
    box = layout.top_cell().dbbox()
    view.max_hier()
    view.zoom_box(db.DBox(box.left, box.bottom, box.right, box.top))
    view.save_image(str(path), max(1, round(box.width() * SCALE)), max(1, round(box.height() * SCALE)))

    # the note goes into the PNG's own text, so that the picture says where it came from
    if note:
        with Image.open(path) as image:
            image.load()
        info = PngImagePlugin.PngInfo()
        info.add_text("Comment", note)
        image.save(path, pnginfo=info, optimize=True)
    return box.width(), box.height()
