"""A PNG picture of a GDS (klayout.db/LayoutView), for reports and datasheets."""
from __future__ import annotations

from pathlib import Path


def png(gds: Path, out: Path, width: int = 1200, height: int = 900, box=None) -> Path:
    import klayout.lay as lay
    import klayout.db as db
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), True)
    view.max_hier()
    colors = {(64, 20): 0xc0c0ff, (65, 20): 0x00cc00, (66, 20): 0xff0000, (67, 20): 0x8080ff,
              (68, 20): 0x0000ff, (69, 20): 0xff00ff, (70, 20): 0x00c0c0, (71, 20): 0xc08000,
              (89, 44): 0x804000, (72, 20): 0x404040}
    it = view.begin_layers()
    while not it.at_end():
        lp = it.current()
        key = (lp.source_layer, lp.source_datatype)
        lp.visible = key in colors
        if key in colors:
            lp.fill_color = lp.frame_color = colors[key]
            lp.dither_pattern = 5
        it.next()
    if box:
        view.zoom_box(db.DBox(*box))
    else:
        view.zoom_fit()
    view.save_image(str(out), width, height)
    return out
