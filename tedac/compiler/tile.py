"""The tile assembler (`tedac tile`): four channels and their bias cores, one tile core.

Floorplan (channels stacked bottom to top, all R0; each channel has its own `bias` core, as the bias
leaf is one core per channel: IB1 -> the channel's IBIAS, IB2 -> its IBSP, 10 uA each):

    bias row (cores 2, 3) over its band
    L columns | channel 3 (two leaf rows around its trunks)  | R columns
    L columns | channel 2                                    | R columns
    L columns | channel 1                                    | R columns
    L columns | channel 0                                    | R columns
    bias row (cores 0, 1; mirrored, pins up) under its band

The columns end at the bands, so each bias row starts at the tile's left edge over them.  Power: the
VDD / VSS (left) and VDDIO (right) met4 spines sit at the ends of their side's columns under met5 straps
that cover the side's signal lines (via4 all along each spine).

The channel cell is referenced whole (its GDS by reference, the tile never looks inside but for the
channel's pin trunks from its records).  The channel's pins sit on met3 at the ends of its trunks /
buses (left: IN TP IBIAS IBSP VDD VSS; right: the rest).  The tile extends them outward on met3
*stubs* at the same height:
  - per-channel nets (IN, SHP, SHN, TOT, TP_EN) run to the tile edge and are tile pins (IN0..IN3 ...);
  - shared nets (VDD VSS TP left, VDDIO RST_N SCLK SLD right) end on a vertical met4 *spine* of their
    net outside the channels (via3 arrays); channel 0's stub goes on to the edge as the pin;
  - IBIAS / IBSP of channel k end on a met4 line of their own left of the channels that runs up to the
    bias rows;
  - the configuration shift registers are daisy-chained: tile SDI -> ch0 SDI, ch k SDO -> ch k+1 SDI
    on short met4 segments (two alternating columns), ch3 SDO -> tile SDO;
  - the bias cores sit in a row under channel 0 and a row over channel 3; their pins escape on met4 drops
    (the channel's escape router, on the bias GDS, clear of every column) into a band between the row and
    the channels: VSS and VDD buses (to the spines), the
    BIAS_EN track (to its spine; the lowest row's runs on to the edge as the pin) and one track per
    bias current (to its line).
Stubs on met3 pass under the spines and lines of other nets (met4) without a via.

Everything geometric lives in the placement Records; the tiler writes the GDS and the netlister the
hierarchical SPICE top (instances of `channel` and `bias`).
"""
from __future__ import annotations

from dataclasses import dataclass, field

from tedac.compiler import channel as CH
from tedac.compiler.records import Instance, Label, Rect, Records, ViaRec, snap
from tedac.errors import TedacError
from tedac.tech import sky130 as T

CELL = "tile"
NCH = 4
BIAS = "bias"
BIAS_CONN = {"EN": "EN", "IB1": "IBIAS", "IB2": "IBSP", "VDD": "VDD", "VSS": "VSS"}   # bias pin -> channel net

PER_CH = ("IN", "SHP", "SHN", "TOT", "TP_EN")          # one tile pin per channel
SHARED_LEFT = ("VDD", "VSS", "TP", "EN")                 # spines left (EN: the bias cores' enable)
SHARED_RIGHT = ("RST_N", "SCLK", "SLD", "VDDIO")         # spines right
POWER = {"VDD", "VSS", "VDDIO"}


def tile_net(k: int, net: str) -> str:
    """The tile net of channel k's channel-level net `net` (a channel pin or the bias EN)."""
    if net in PER_CH or net in ("IBIAS", "IBSP"):
        return f"{net}{k}"
    if net == "EN":
        return "BIAS_EN"
    if net == "SDI":
        return "SDI" if k == 0 else f"sd{k}"
    if net == "SDO":
        return "SDO" if k == NCH - 1 else f"sd{k + 1}"
    return net


PINS = ([f"IN{k}" for k in range(NCH)] + ["TP", "BIAS_EN"] +
        [f"{p}{k}" for p in ("SHP", "SHN", "TOT", "TP_EN") for k in range(NCH)] +
        ["RST_N", "SCLK", "SDI", "SLD", "SDO", "VDD", "VSS", "VDDIO"])


def connections() -> dict[str, dict[str, str]]:
    """instance -> {pin: tile net}."""
    out = {}
    for k in range(NCH):
        out[f"Xch{k}"] = {p: tile_net(k, p) for p in CH.PINS}
        out[f"Xbias{k}"] = {p: tile_net(k, n) for p, n in BIAS_CONN.items()}
    return out


@dataclass
class TileDesign:
    rec: Records
    outline: tuple = (0, 0, 0, 0)
    channel_origin: list = field(default_factory=list)   # (x, y) per channel
    bias_origin: list = field(default_factory=list)
    spines: dict = field(default_factory=dict)           # net -> x of its spine (left/right), chain columns
    notes: list[str] = field(default_factory=list)

    @property
    def size_um(self) -> tuple[float, float]:
        x1, y1, x2, y2 = self.outline
        return (x2 - x1) / 1000, (y2 - y1) / 1000

    @property
    def area_mm2(self) -> float:
        w, h = self.size_um
        return w * h / 1e6


def _pin_rects(d: CH.ChannelDesign) -> dict[str, Rect]:
    return {lab.net: lab.rect for lab in d.rec.labels}


def compile_tile(d: CH.ChannelDesign, bias: CH.LeafGeom) -> TileDesign:
    """Placement and routing of the tile from the channel's design (its records: pins, trunks, outline)
    and the bias leaf's geometry."""
    import klayout.db as db
    C, TL, R = T.CHANNEL, T.TILE, T.RULES
    conns = connections()
    rec = Records(CELL, list(PINS))
    td = TileDesign(rec)
    x_left, y_bot, x_end, row_top = d.outline
    pins = _pin_rects(d)
    missing = set(CH.PINS) - set(pins)
    if missing:
        raise TedacError(f"tile: channel pins without a label in the channel records: {sorted(missing)}")
    for p in ("IBIAS", "IBSP", "VDD", "VSS", "TP", "IN"):
        if pins[p].x1 != x_left:
            raise TedacError(f"tile: channel pin {p} is not on the channel's left edge")
    pitch = snap(row_top - y_bot + TL["channel_space"])
    oys = [k * pitch for k in range(NCH)]
    pad = T.VIAS[("met3", "met4")].pad_lower
    half_pad = T.VIAS[("met3", "met4")].pad_upper // 2
    LL = TL["label_len"]

    # -- channels
    for k, oy in enumerate(oys):
        rec.instances.append(Instance(f"Xch{k}", CH.CELL, 0, oy, "R0", pins=conns[f"Xch{k}"]))
        td.channel_origin.append((0, oy))

    # -- columns left of the channels: the bias current lines (met4, one per channel and current), then
    #    the shared spines; right of them: the chain columns and the shared spines
    def columns(nets, start, direction, extra=None):
        """x of each column from `start` outward; signal lines next to each other `line_space` apart,
        `spine_space` next to a power spine (plus `extra` {net: nm} before a column).  Returns the
        columns and the outer edge + spine_space."""
        xs, x, prev = {}, start, None
        for n in nets:
            w = TL["pwr_spine_w"] if n in POWER else TL["spine_w"]
            if prev is not None:
                x += direction * (TL["spine_space"] if POWER & {n, prev} else TL["line_space"])
            x += direction * (extra or {}).get(n, 0)
            xc = snap(x + direction * w // 2)
            xs[n] = xc
            x = xc + direction * (w // 2)
            prev = n
        return xs, x + direction * TL["spine_space"]

    def strapped(nets, start, direction):
        """columns() with the side's power spines at its ends, under met5 straps that cover the side's
        columns (one strap per power net, `pwr_strap_w` at least, met5.space apart); the outer power
        spine moves out until the straps fit.  Returns the columns, the outer edge and the straps
        {net: (x1, x2)}."""
        pw = [n for n in nets if n in POWER]
        need = len(pw) * TL["pwr_strap_w"] + (len(pw) - 1) * R["met5.space"]
        xs, x_out = columns(nets, start, direction)
        span = abs(x_out - direction * TL["spine_space"] - start)
        if span < need:
            if len(pw) > 1:
                xs, x_out = columns(nets, start, direction, {nets[-1]: need - span})
            else:
                x_out += direction * (need - span)
        lo, hi = sorted((start, x_out - direction * TL["spine_space"]))
        if len(pw) == 1:
            return xs, x_out, {pw[0]: (lo, hi)}
        if len(pw) != 2 or {nets[0], nets[-1]} != set(pw):
            raise TedacError(f"tile: power spines {pw} must sit at the two ends of their side's columns")
        mid = snap((lo + hi) // 2)
        half = snap(R["met5.space"] // 2 + T.RULES["grid"])
        inner, outer = (nets[0], nets[-1])
        a, b = ((mid + half, hi), (lo, mid - half)) if direction < 0 else ((lo, mid - half), (mid + half, hi))
        return xs, x_out, {inner: a, outer: b}
    ib_nets = [tile_net(k, n) for k in range(NCH) for n in ("IBIAS", "IBSP")]
    left = [tile_net(0, "VDD")] + ib_nets + [tile_net(0, n) for n in ("TP", "EN")] + [tile_net(0, "VSS")]
    lcol, x_l, lstrap = strapped(left, x_left - TL["spine_gap"], -1)
    rcol, x_r, rstrap = strapped(("VDDIO", "chain0", "chain1", "RST_N", "SCLK", "SLD"),
                                 x_end + TL["spine_gap"], +1)
    straps = {**lstrap, **rstrap}
    x_edge_l, x_edge_r = snap(x_l - TL["edge"] + TL["spine_space"]), snap(x_r + TL["edge"] - TL["spine_space"])
    td.spines = {**lcol, **rcol}
    width = lambda n: TL["pwr_spine_w"] if n in POWER else TL["spine_w"]

    # -- bias rows: half of the cores in a row under channel 0 (mirrored: pins up), the other half in a
    #    row over channel 3 (pins down), each row beside a band its pins drop into (from the cores toward
    #    the channels: VSS bus, VDD bus, one track per bias net).  The columns end at the bands, so a row
    #    starts at the tile's left edge over them; the cores' drops keep clear of every column.
    per_row = -(-NCH // 2)
    rows = [list(range(NCH))[i:i + per_row] for i in range(0, NCH, per_row)]
    cols4 = db.Region()
    for n, xc in {**lcol, **rcol}.items():
        cols4.insert(db.Box(xc - width(n) // 2, -10 ** 9, xc + width(n) // 2, 10 ** 9))
    block4 = {"signal": cols4, "supply": cols4}
    bands = []          # per row: {net: y of its track / bus}, drops, right end of the row
    y_lo, y_top = y_bot, oys[-1] + row_top
    for r, row in enumerate(rows):
        # the row in its own frame: band from y = 0 up, cores above it (drops down)
        sub = Records(CELL, [])
        nets = ["BIAS_EN"] + [tile_net(k, n) for k in row for n in ("IBIAS", "IBSP")]
        tracks = {n: C["trunk_pitch"] // 2 + i * C["trunk_pitch"] for i, n in enumerate(nets)}
        y = max(tracks.values()) + C["trunk_w"] // 2 + C["bus_gap"]
        tracks["VDD"] = y + C["bus_w"] // 2
        tracks["VSS"] = tracks["VDD"] + C["bus_w"] + C["bus_gap"]
        yb = snap(tracks["VSS"] + C["bus_w"] // 2 + C["channel_gap"])
        below = r == 0 and len(rows) > 1
        # into tile coordinates: over channel 3 as is, under channel 0 mirrored about the band's edge
        y0 = (y_bot - TL["channel_space"]) if below else (oys[-1] + row_top + TL["channel_space"])
        t = db.Trans(0, True, 0, y0) if below else db.Trans(0, False, 0, y0)
        tinv = t.inverted()
        blk = {k: v.transformed(tinv) for k, v in block4.items()}
        x, drops, top = x_edge_l, [], yb
        for k in row:
            bx, by = snap(x - bias.bbox[0]), snap(yb - bias.bbox[1])
            g = bias.transformed(CH._trans("R0", bx, by))
            drops += CH._escape_leaf(sub, g, f"Xbias{k}", {p: tile_net(k, n) for p, n in BIAS_CONN.items()},
                                     None, blk)
            q = t * db.Point(bx, by)
            o = "MX" if below else "R0"
            rec.instances.append(Instance(f"Xbias{k}", BIAS, q.x, q.y, o, pins=conns[f"Xbias{k}"]))
            td.bias_origin.append((q.x, q.y))
            x = g.bbox[2] + C["leaf_gap"]
            top = max(top, g.bbox[3])
        for rr in sub.rects:
            bb = t * db.Box(rr.x1, rr.y1, rr.x2, rr.y2)
            rec.rects.append(Rect(rr.layer, bb.left, bb.bottom, bb.right, bb.top, rr.net))
        for v in sub.vias:
            bb = t * db.Box(v.x1, v.y1, v.x2, v.y2)
            rec.vias.append(ViaRec(v.lower, v.upper, bb.left, bb.bottom, bb.right, bb.top, v.net))
        drops = [CH.Drop(dr.net, dr.inst, dr.pin, dr.x, (t * db.Point(dr.x, dr.y)).y, dr.w) for dr in drops]
        tracks = {n: (t * db.Point(0, yy)).y for n, yy in tracks.items()}
        bands.append((tracks, drops, x - C["leaf_gap"]))
        if below:
            y_lo = (t * db.Point(0, top)).y
        else:
            y_top = (t * db.Point(0, top)).y

    # channel-level net -> (y in channel coords, half height, channel-side x of the stub)
    ends = {}
    for p in CH.PINS:
        r = pins[p]
        left = r.x1 == x_left
        ends[p] = ((r.y1 + r.y2) // 2, (r.y2 - r.y1) // 2, (x_left + LL) if left else (x_end - LL))

    labels: list[tuple[str, Rect]] = []
    spans: dict[str, list[int]] = {}     # column -> y's of its vias

    def label(name, x_edge, y, hw):
        lx = (x_edge, x_edge + LL) if x_edge < x_left else (x_edge - LL, x_edge)
        labels.append((name, Rect("met3", lx[0], y - hw, lx[1], y + hw, name)))

    def hstub(net, y, hw, x0, to_x, name=None):
        a, b = sorted((x0, to_x))
        rec.rects.append(Rect("met3", a, y - hw, b, y + hw, net))
        if name:
            label(name, to_x, y, hw)

    def via(net, col, y, hw):
        x = td.spines[col]
        if net in POWER:
            rec.via_stack("met3", "met4", x, y, w=TL["pwr_spine_w"] - 120, h=2 * hw - 600, net=net)
        else:
            rec.via_stack("met3", "met4", x, y, net=net)
        spans.setdefault(col, []).append(y)

    def to_col(k, net, col):
        """channel k's pin `net` on a met3 stub to the column `col` (left or right of the channel)"""
        y, hw, x0 = ends[net]
        tn = tile_net(k, net)
        x = td.spines[col]
        hstub(tn, y + oys[k], hw, x0, x - width(tn) // 2 if x < x_left else x + width(tn) // 2)
        via(tn, col, y + oys[k], hw)

    for k in range(NCH):
        y_in, hw, x0 = ends["IN"]
        hstub(tile_net(k, "IN"), y_in + oys[k], hw, x0, x_edge_l, tile_net(k, "IN"))
        for net in ("SHP", "SHN", "TOT", "TP_EN"):
            yy, hw, x0 = ends[net]
            hstub(tile_net(k, net), yy + oys[k], hw, x0, x_edge_r, tile_net(k, net))
        for net in ("IBIAS", "IBSP"):
            to_col(k, net, tile_net(k, net))
        for net in ("VDD", "VSS", "TP") + SHARED_RIGHT:
            yy, hw, x0 = ends[net]
            if k == 0:
                hstub(net, yy, hw, x0, x_edge_l if x0 < x_end - LL else x_edge_r, net)
                via(net, net, yy, hw)
            else:
                to_col(k, net, net)
        # the configuration chain
        if k == 0:
            yy, hw, x0 = ends["SDI"]
            hstub("SDI", yy, hw, x0, x_edge_r, "SDI")
        else:
            to_col(k, "SDI", f"chain{(k - 1) % 2}")
        if k == NCH - 1:
            yy, hw, x0 = ends["SDO"]
            hstub("SDO", yy + oys[k], hw, x0, x_edge_r, "SDO")
        else:
            to_col(k, "SDO", f"chain{k % 2}")

    # -- the bias bands: drops to tracks / buses, tracks and buses left to their columns
    hw_t, hw_b = C["trunk_w"] // 2, C["bus_w"] // 2
    for r, (tracks, drops, x_right) in enumerate(bands):
        for dr in drops:
            yt = tracks[dr.net]
            half = max(T.VIAS[("met3", "met4")].pad_upper, dr.w) // 2
            y1, y2 = (yt - half, dr.y) if dr.y > yt else (dr.y, yt + half)
            rec.rects.append(Rect("met4", dr.x - dr.w // 2, y1, dr.x + dr.w // 2, y2, dr.net))
            if dr.net in POWER:
                rec.via_stack("met3", "met4", dr.x, yt, w=dr.w - 120, h=C["bus_w"] - 600, net=dr.net)
            else:
                rec.via_stack("met3", "met4", dr.x, yt, net=dr.net)
        for net, yt in tracks.items():
            hw = hw_b if net in POWER else hw_t
            xs = [dr.x for dr in drops if dr.net == net]
            if not xs:
                raise TedacError(f"tile: bias net {net} has no drop")
            lefts = [dr.x - max(pad, dr.w) // 2 for dr in drops if dr.net == net]
            x2 = x_right if net in POWER else max(xs) + pad // 2
            x1 = min([td.spines[net] - width(net) // 2] + lefts)
            if net == "BIAS_EN" and r == 0:
                x1 = x_edge_l
                label(net, x_edge_l, yt, hw)
            rec.rects.append(Rect("met3", x1, yt - hw, x2, yt + hw, net))
            via(net, net, yt, hw)

    # -- columns (met4), one per shared net and bias current; the chain columns carry one segment per link
    for col, ys in spans.items():
        if col.startswith("chain"):
            continue
        w = width(col)
        hh = max(hw_b if col in POWER else hw_t, half_pad)
        hh = max(hh, snap(-(-R["met4.area"] // w) // 2 + T.RULES["grid"]))    # a one-via column: met4.4a
        x = td.spines[col]
        y1, y2 = min(ys) - hh, max(ys) + hh
        rec.rects.append(Rect("met4", x - w // 2, y1, x + w // 2, y2, col))
        if col in straps:       # the met5 strap over the side's columns, via4 all along the met4 spine
            a, b = straps[col]
            rec.rects.append(Rect("met5", a, y1, b, y2, col))
            ins = TL["strap_via_inset"]
            rec.vias.append(ViaRec("met4", "met5", x - w // 2 + ins, y1 + ins, x + w // 2 - ins, y2 - ins, col))
    for k in range(NCH - 1):
        col = f"chain{k % 2}"
        x = td.spines[col]
        ya = ends["SDO"][0] + oys[k]
        yb = ends["SDI"][0] + oys[k + 1]
        a, b = sorted((ya, yb))
        w = TL["spine_w"]
        rec.rects.append(Rect("met4", x - w // 2, a - half_pad, x + w // 2, b + half_pad, f"sd{k + 1}"))

    # -- pins
    order = {p: i for i, p in enumerate(PINS, 1)}
    for name, r in labels:
        rec.labels.append(Label(name, r, order[name]))
    if sorted(l.net for l in rec.labels) != sorted(PINS):
        raise TedacError(f"tile: pins without a label: {sorted(set(PINS) - {l.net for l in rec.labels})}")

    td.outline = (x_edge_l, y_lo, max([x_edge_r] + [b[2] for b in bands]), y_top)
    td.notes.append(f"{NCH} channels stacked at a {pitch / 1000:.1f} um pitch; {NCH} bias cores in "
                    f"{len(rows)} row(s) (under channel 0, mirrored, and over channel {NCH - 1}) feeding each channel's IBIAS / IBSP on met4 lines left of the channels; "
                    f"{len(SHARED_LEFT) + len(SHARED_RIGHT)} shared-net met4 spines, configuration chain "
                    f"SDI -> ch0 .. ch3 -> SDO")
    return td
