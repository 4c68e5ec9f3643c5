"""The tiler: write the GDS of a compiled block from its placement records, through klayout.db.

* Instances reference cells.  A cell found in `libs` (a leaf's GDS built in `build/`) is read
  into the block's layout by reference at build time; a cell named in `ghosts` (a kit cell:
  standard cell, pad) becomes a ghost cell, so the GDS only names it and never carries kit
  geometry (Magic loads the kit cell itself; KLayout merges the kit GDS only into `build/`).
* Rects go on their layer's drawing GDS number (tech module).
* ViaRecs are Magic contact areas: the tiler fills each with cuts per `T.CUTS` (size,
  spacing, and the border by which Magic's contact area exceeds the cut).  The metal pads
  around a via are ordinary Rects of the records.
* Labels become a text on the layer's label purpose (xx/5) plus a pin box (xx/16) over the
  drawing, so Magic makes ports after `gds read`.

Labels inside the referenced leaf cells are dropped (`strip_leaf_labels`): the block's ports
are the block's own labels, and 60 copies of a leaf's `TOP` label would name 60 different
nets alike in a flattened extraction.
"""
from __future__ import annotations

from pathlib import Path

from tedac.compiler.records import Records
from tedac.errors import TedacError
from tedac.tech import sky130 as T

ORIENT = {"R0": (0, False), "R90": (1, False), "R180": (2, False), "R270": (3, False),
          "MX": (0, True), "MY": (2, True),
          "M45": (1, True), "M135": (3, True)}     # mirrored about the diagonals (a turned leaf in a mirrored row)


def cut_boxes(lower: str, upper: str, x1: int, y1: int, x2: int, y2: int) -> list[tuple[int, int, int, int]]:
    """The cuts that fill one via area, centred, on the manufacturing grid."""
    c = T.CUTS.get((lower, upper))
    if c is None:
        raise TedacError(f"tiler: no cut rule for a via {lower}->{upper} (add it to T.CUTS)")
    g = T.RULES["grid"]
    ax1, ay1, ax2, ay2 = x1 + c.border, y1 + c.border, x2 - c.border, y2 - c.border
    if ax2 - ax1 < c.size or ay2 - ay1 < c.size:
        raise TedacError(f"tiler: via {lower}->{upper} area {x2 - x1}x{y2 - y1} nm is below one cut")
    out = []
    nx = (ax2 - ax1 - c.size) // (c.size + c.space) + 1
    ny = (ay2 - ay1 - c.size) // (c.size + c.space) + 1
    sx = ax1 + ((ax2 - ax1) - (nx * c.size + (nx - 1) * c.space)) // 2 // g * g
    sy = ay1 + ((ay2 - ay1) - (ny * c.size + (ny - 1) * c.space)) // 2 // g * g
    for i in range(nx):
        for j in range(ny):
            x = sx + i * (c.size + c.space)
            y = sy + j * (c.size + c.space)
            out.append((x, y, x + c.size, y + c.size))
    return out


def _nshapes(cell) -> int:
    ly = cell.layout()
    return sum(cell.shapes(li).size() for li in ly.layer_indexes())


def build_layout(rec: Records, libs: dict[str, Path] | None = None, ghosts: set[str] | frozenset = frozenset(),
                 strip_leaf_labels: bool = True):
    """The klayout.db Layout of the block (dbu 1 nm); the top cell is `rec.cell`."""
    import klayout.db as db

    libs = libs or {}
    ly = db.Layout()
    ly.dbu = 0.001
    # several leaves may carry the same generated device cell (the kit generators name a cell after its
    # parameters): the first copy is kept, later identical ones are skipped (a different one is an error)
    opt = db.LoadLayoutOptions()
    opt.cell_conflict_resolution = db.LoadLayoutOptions.SkipNewCell
    for cell, path in libs.items():
        if not Path(path).exists():
            raise TedacError(f"tiler: the GDS of leaf {cell} is missing: {path} (build the leaf first)")
        if ly.cells():
            other = db.Layout()
            other.read(str(path))
            for c in other.each_cell():
                mine = ly.cell(c.name)
                if mine is not None and not mine.is_ghost_cell() and not c.is_ghost_cell() and \
                        (mine.bbox() != c.bbox() or _nshapes(mine) != _nshapes(c)):
                    raise TedacError(f"tiler: cell {c.name} of {path} differs from the one of an earlier leaf")
        ly.read(str(path), opt)
        if ly.cell(cell) is None:
            raise TedacError(f"tiler: {path} holds no cell {cell}")
    if strip_leaf_labels:
        for info in [ly.get_info(i) for i in ly.layer_indexes()]:
            if info.datatype in (5, 16):
                ly.clear_layer(ly.layer(info))
    for g in ghosts:
        if ly.cell(g) is None:
            c = ly.create_cell(g)
            c.ghost_cell = True
    if ly.cell(rec.cell) is not None:
        raise TedacError(f"tiler: block name {rec.cell} clashes with a leaf cell")
    top = ly.create_cell(rec.cell)
    li = {}

    def layer(key: tuple[int, int]) -> int:
        if key not in li:
            li[key] = ly.layer(*key)
        return li[key]

    for inst in rec.instances:
        c = ly.cell(inst.cell)
        if c is None:
            raise TedacError(f"tiler: instance {inst.name} refers to cell {inst.cell}, which is neither a "
                             "built leaf nor a kit (ghost) cell")
        rot, mirror = ORIENT[inst.orient]
        top.insert(db.CellInstArray(c.cell_index(), db.Trans(rot, mirror, inst.x, inst.y)))
    for r in rec.rects:
        top.shapes(layer(T.LAYERS[r.layer].gds)).insert(db.Box(r.x1, r.y1, r.x2, r.y2))
    for v in rec.vias:
        key = T.CUTS[(v.lower, v.upper)].gds if (v.lower, v.upper) in T.CUTS else None
        for b in cut_boxes(v.lower, v.upper, v.x1, v.y1, v.x2, v.y2):
            top.shapes(layer(key)).insert(db.Box(*b))
    for lab in rec.labels:
        lay = T.LAYERS[lab.rect.layer]
        r = lab.rect
        cx, cy = (r.x1 + r.x2) // 2, (r.y1 + r.y2) // 2
        top.shapes(layer(lay.label)).insert(db.Text(lab.net, db.Trans(cx, cy)))
        top.shapes(layer(lay.pin)).insert(db.Box(r.x1, r.y1, r.x2, r.y2))
        top.shapes(layer(lay.gds)).insert(db.Box(r.x1, r.y1, r.x2, r.y2))
    # only the block and what it references: drop leaf cells nobody instantiates
    keep = {top.cell_index()} | set(top.called_cells())
    for c in [c for c in ly.each_cell() if c.cell_index() not in keep]:
        ly.delete_cell(c.cell_index())
    return ly


def write_gds(rec: Records, gds: Path, libs: dict[str, Path] | None = None,
              ghosts: set[str] | frozenset = frozenset(), strip_leaf_labels: bool = True) -> Path:
    """Write the block's GDS; one top cell (`rec.cell`)."""
    ly = build_layout(rec, libs, ghosts, strip_leaf_labels)
    ly.write(str(gds))
    return gds
