"""The tile assembler (`tedac tile`): four channels and their bias cores, one tile core.

Floorplan (channels stacked bottom to top, all R0; each channel has its own `bias` core, as the bias
leaf is one core per channel: IB1 -> the channel's IBIAS, IB2 -> its IBSP, 10 uA each):

    L spines | bias3 | channel 3 (csp ... ls_1v8_3v3)       | R spines
    L spines | bias2 | channel 2                           | R spines
    L spines | bias1 | channel 1                           | R spines
    L spines | bias0 | channel 0                           | R spines

The channel cell is referenced whole (its GDS by reference, the tile never looks inside but for the
channel's pin trunks from its records).  The channel's pins sit on met3 at the ends of its trunks /
buses (left: IN TP IBIAS IBSP VDD VSS; right: the rest).  The tile extends them outward on met3
*stubs* at the same height:
  - per-channel nets (IN, SHP, SHN, TOT, TP_EN) run to the tile edge and are tile pins (IN0..IN3 ...);
  - shared nets (VDD VSS TP BIAS_EN left, VDDIO RST_N SCLK SLD right) end on a vertical met4 *spine*
    of their net outside the channels (via3 arrays); channel 0's stub goes on to the edge as the pin;
  - the configuration shift registers are daisy-chained: tile SDI -> ch0 SDI, ch k SDO -> ch k+1 SDI
    on short met4 segments (two alternating columns), ch3 SDO -> tile SDO;
  - the bias core sits in the channel's leaf row left of the csp; its pins escape on met4 drops (the
    channel's own escape router, on the bias GDS) down to the IBIAS / IBSP trunks extended left, to the
    channel's VDD / VSS buses extended left, and EN to a track of its own below the trunks (-> BIAS_EN).
Stubs on met3 pass under the spines of other nets (met4) without a via.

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
POWER = ("VDD", "VSS", "VDDIO")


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


def _bias_slice(d: CH.ChannelDesign, bias: CH.LeafGeom):
    """The bias core of one channel and its routing, in channel coordinates with channel-level nets
    (EN, IBIAS, IBSP, VDD, VSS); returns the records, the bias origin, the y of the EN track, the
    right end of the EN stub and the bias outline."""
    C = T.CHANNEL
    x_left = d.outline[0]
    bx = snap(-C["leaf_gap"] - (bias.bbox[2] - bias.bbox[0]) - bias.bbox[0])
    by = snap(-bias.bbox[1])
    g = bias.transformed(CH._trans("R0", bx, by))
    rec = Records("slice", [])
    drops = CH._escape_leaf(rec, g, "Xbias", BIAS_CONN)
    y_en = min(d.tracks.values()) - C["trunk_pitch"]
    if y_en - C["trunk_w"] // 2 < d.outline[1]:
        raise TedacError("tile: no room for the bias EN track below the channel's trunks")
    tracks = {"EN": y_en, **{n: d.tracks[n] for n in ("IBIAS", "IBSP", "VDD", "VSS")}}
    pad = T.VIAS[("met3", "met4")].pad_lower
    xs: dict[str, list[int]] = {}
    for dr in drops:
        yt = tracks[dr.net]
        half = max(T.VIAS[("met3", "met4")].pad_upper, dr.w) // 2
        rec.rects.append(Rect("met4", dr.x - dr.w // 2, yt - half, dr.x + dr.w // 2, dr.y, dr.net))
        if dr.net in POWER:
            rec.via_stack("met3", "met4", dr.x, yt, w=dr.w - 120, h=C["bus_w"] - 600, net=dr.net)
        else:
            rec.via_stack("met3", "met4", dr.x, yt, net=dr.net)
        xs.setdefault(dr.net, []).append(dr.x)
        if dr.x + pad // 2 > x_left:
            raise TedacError(f"tile: bias drop {dr.pin} at x {dr.x} lands inside the channel outline")
    # IBIAS / IBSP: their trunks extended left to the leftmost drop (the channel's trunk starts at x_left)
    for net in ("IBIAS", "IBSP"):
        yt, hw = tracks[net], C["trunk_w"] // 2
        rec.rects.append(Rect("met3", min(xs[net]) - pad // 2, yt - hw, x_left + T.TILE["label_len"], yt + hw, net))
    return rec, (bx, by), y_en, min(xs["EN"]) + pad // 2, g.bbox


def compile_tile(d: CH.ChannelDesign, bias: CH.LeafGeom) -> TileDesign:
    """Placement and routing of the tile from the channel's design (its records: pins, trunks, outline)
    and the bias leaf's geometry."""
    C, TL = T.CHANNEL, T.TILE
    conns = connections()
    rec = Records(CELL, list(PINS))
    td = TileDesign(rec)
    x_left, y_bot, x_end, row_top = d.outline
    pins = _pin_rects(d)
    missing = set(CH.PINS) - set(pins)
    if missing:
        raise TedacError(f"tile: channel pins without a label in the channel records: {sorted(missing)}")
    for p in ("IBIAS", "IBSP"):
        if p not in CH.LEFT:
            raise TedacError(f"tile: channel pin {p} is not on the channel's left edge")

    sl, (bx, by), y_en, x_en_end, bbox_bias = _bias_slice(d, bias)
    top = max(row_top, bbox_bias[3])
    pitch = snap(top - y_bot + TL["channel_space"])
    oys = [k * pitch for k in range(NCH)]

    # -- instances
    for k, oy in enumerate(oys):
        rec.instances.append(Instance(f"Xbias{k}", BIAS, bx, by + oy, "R0", pins=conns[f"Xbias{k}"]))
        rec.instances.append(Instance(f"Xch{k}", CH.CELL, 0, oy, "R0", pins=conns[f"Xch{k}"]))
        td.channel_origin.append((0, oy))
        td.bias_origin.append((bx, by + oy))
        ren = {n: tile_net(k, n) for n in set(BIAS_CONN.values())}
        for r in sl.rects:
            rr = r.moved(0, oy)
            rec.rects.append(Rect(rr.layer, rr.x1, rr.y1, rr.x2, rr.y2, ren.get(r.net, r.net)))
        for v in sl.vias:
            rec.vias.append(ViaRec(v.lower, v.upper, v.x1, v.y1 + oy, v.x2, v.y2 + oy, ren.get(v.net, v.net)))

    # -- spine columns
    def columns(nets, start, direction):
        xs, x = {}, start
        for n in nets:
            w = TL["pwr_spine_w"] if n in POWER else TL["spine_w"]
            xc = snap(x + direction * w // 2)
            xs[n] = xc
            x = xc + direction * (w // 2 + TL["spine_space"])
        return xs, x
    x_bias_left = min(bbox_bias[0], sl.bbox()[0])
    lcol, x_l = columns(SHARED_LEFT, x_bias_left - TL["spine_gap"], -1)
    rcol, x_r = columns(("chain0", "chain1") + SHARED_RIGHT, x_end + TL["spine_gap"], +1)
    x_edge_l, x_edge_r = snap(x_l - TL["edge"] + TL["spine_space"]), snap(x_r + TL["edge"] - TL["spine_space"])
    td.spines = {**lcol, **rcol}

    # channel-level net -> (y in channel coords, half height, channel-side x of the stub, side)
    LL = TL["label_len"]
    ends = {}
    for p in CH.PINS:
        r = pins[p]
        left = r.x1 == x_left
        ends[p] = ((r.y1 + r.y2) // 2, (r.y2 - r.y1) // 2, (x_left + LL) if left else (x_end - LL), left)
    hw_en = C["trunk_w"] // 2
    ends["EN"] = (y_en, hw_en, x_en_end, True)

    labels: list[tuple[str, Rect]] = []
    spans: dict[str, list[int]] = {}     # spine -> y's of its vias

    def stub(k: int, net: str, to_x: int, label: str | None = None):
        y, hw, x0, _ = ends[net]
        y += oys[k]
        a, b = sorted((x0, to_x))
        rec.rects.append(Rect("met3", a, y - hw, b, y + hw, tile_net(k, net)))
        if label:
            lx = (to_x, to_x + LL) if to_x < x0 else (to_x - LL, to_x)
            labels.append((label, Rect("met3", lx[0], y - hw, lx[1], y + hw, label)))

    def via(k: int, net: str, col: str):
        y, hw, _, _ = ends[net]
        y += oys[k]
        x = td.spines[col]
        if net in POWER:
            w = TL["pwr_spine_w"]
            rec.via_stack("met3", "met4", x, y, w=w - 120, h=2 * hw - 600, net=tile_net(k, net))
        else:
            rec.via_stack("met3", "met4", x, y, net=tile_net(k, net))
        spans.setdefault(col, []).append(y)

    for k in range(NCH):
        for net in ("IN",):
            stub(k, net, x_edge_l, tile_net(k, net))
        for net in ("SHP", "SHN", "TOT", "TP_EN"):
            stub(k, net, x_edge_r, tile_net(k, net))
        for net in SHARED_LEFT:
            if k == 0:
                stub(k, net, x_edge_l, tile_net(k, net))
            else:
                w = TL["pwr_spine_w"] if net in POWER else TL["spine_w"]
                stub(k, net, lcol[net] - w // 2)
            via(k, net, net)
        for net in SHARED_RIGHT:
            if k == 0:
                stub(k, net, x_edge_r, tile_net(k, net))
            else:
                w = TL["pwr_spine_w"] if net in POWER else TL["spine_w"]
                stub(k, net, rcol[net] + w // 2)
            via(k, net, net)
        # the configuration chain
        if k == 0:
            stub(k, "SDI", x_edge_r, "SDI")
        else:
            col = f"chain{(k - 1) % 2}"
            stub(k, "SDI", rcol[col] + TL["spine_w"] // 2)
            via(k, "SDI", col)
        if k == NCH - 1:
            stub(k, "SDO", x_edge_r, "SDO")
        else:
            col = f"chain{k % 2}"
            stub(k, "SDO", rcol[col] + TL["spine_w"] // 2)
            via(k, "SDO", col)

    # -- spines (met4), one per shared net; the chain columns carry one segment per link
    half_pad = T.VIAS[("met3", "met4")].pad_upper // 2
    for net in SHARED_LEFT + SHARED_RIGHT:
        w = TL["pwr_spine_w"] if net in POWER else TL["spine_w"]
        ys = spans[net]
        hh = max(ends[net][1], half_pad)
        x = td.spines[net]
        rec.rects.append(Rect("met4", x - w // 2, min(ys) - hh, x + w // 2, max(ys) + hh, tile_net(0, net)))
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

    y1 = y_bot
    y2 = oys[-1] + top
    td.outline = (x_edge_l, y1, x_edge_r, y2)
    td.notes.append(f"{NCH} channels stacked at a {pitch / 1000:.1f} um pitch, one bias core per channel "
                    f"left of its csp; {len(SHARED_LEFT) + len(SHARED_RIGHT)} shared-net met4 spines, "
                    f"configuration chain SDI -> ch0 .. ch3 -> SDO")
    return td
