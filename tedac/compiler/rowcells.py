"""Standard-cell rows: placer and over-the-cell router for sky130_fd_sc_hd gate netlists,
producing placement Records (kit cells as instances, our wires, vias and labels).

Placement
* Rows of height 2.72 um abut; odd rows are flipped (MX) so VPWR and VGND rails are shared.
* Every row starts and ends with a tap cell (tapvpwrvgnd_1) and gets another wherever the
  distance since the last tap would exceed T.ROWS["tap_pitch"]; fill cells close the rows to
  one common width so rails and n-wells run continuous from end to end.
* Cell order: a connectivity-greedy linear order, snaked through the rows, then improved by
  pairwise swaps on half-perimeter wirelength.

Routing (our own maze router, PathFinder-style negotiated congestion)
* Grid: met2 columns at x = 0.23 + 0.46 i (vertical only), levels at y = 0.17 + 0.34 j; met3
  (horizontal only) on every second level.  hd cells carry no met2/met3, so the grid runs over
  the cells; a few levels above and below the rows hold the block's signal pins.
* Pin access: a grid node inside the pin's li1 shape (mcon + met1 pad + via1) or on its met1
  shape (via1), whose met1 pad keeps met1.2 spacing to every other met1 shape of every cell.
* Conflicts: a met2 node used by one net blocks the same column one level up and down for
  other nets (via pads would touch); a met3 node blocks the same level one column left and
  right.  Nets are ripped up and rerouted with growing present/history costs until no
  node is shared.
* Power: met1 rails extended beyond the row ends into met2 straps (VGND left, VPWR right),
  via1 arrays on every rail; the straps carry the VPWR / VGND labels.
"""
from __future__ import annotations

import heapq
import math
from dataclasses import dataclass, field

from tedac.compiler import stdcells as SC
from tedac.compiler.records import Instance, Label, Rect, Records, ViaRec
from tedac.errors import TedacError
from tedac.tech import sky130 as T

RW = T.ROWS
RT = T.ROUTE
POWER_PINS = {"VPWR", "VGND", "VPB", "VNB", "KAPWR"}


# ------------------------------------------------------------------ netlist
@dataclass
class Gate:
    name: str
    cell: str
    pins: dict[str, str]           # every kit pin -> net (power pins included)

    def signal_pins(self, m: SC.Macro) -> dict[str, str]:
        return {p: n for p, n in self.pins.items() if p not in POWER_PINS and p in m.pins}


@dataclass
class Netlist:
    top: str
    ports: list[str]                       # signal ports, in order (VPWR, VGND not included)
    gates: list[Gate]
    aliases: list[tuple[str, str]] = field(default_factory=list)   # (port, net it is the same as)


def read_spice(text: str, top: str | None = None) -> Netlist:
    """A gate netlist as rtl/net2spice.py writes it: one .subckt, X lines of kit cells in the
    kit's pin order, `ralias` 1 mOhm resistors for ports that are the same net."""
    import re
    text = re.sub(r"\n\+", " ", text)
    ports, gates, aliases, name = [], [], [], None
    for line in text.splitlines():
        t = line.split()
        if not t or t[0].startswith("*"):
            continue
        if t[0].lower() == ".subckt":
            name = t[1]
            ports = [p for p in t[2:] if p not in ("VPWR", "VGND")]
        elif t[0][0] in "xX":
            cell = t[-1]
            order = SC.spice_pins(cell)
            if len(order) != len(t) - 2:
                raise TedacError(f"{t[0]}: {cell} takes {len(order)} pins, the netlist gives {len(t) - 2}")
            gates.append(Gate(t[0], cell, dict(zip(order, t[1:-1]))))
        elif t[0].lower().startswith("ralias"):
            aliases.append((t[1], t[2]))
    if name is None or (top and name != top):
        raise TedacError(f"no .subckt {top or ''} in the gate netlist")
    return Netlist(name, ports, gates, aliases)


# ------------------------------------------------------------------ placement
@dataclass
class Placed:
    inst: Instance
    macro: SC.Macro
    row: int
    x: int                   # lower-left x of the cell's footprint
    gate: Gate | None = None

    @property
    def y0(self) -> int:
        return self.row * RW["row_h"]

    def box(self, b: SC.Box) -> SC.Box:
        if self.inst.orient == "R0":
            return SC.transform(b, self.x, self.y0, "R0", self.macro.w, self.macro.h)
        return SC.transform(b, self.x, self.y0 + RW["row_h"], "MX", self.macro.w, self.macro.h)


@dataclass
class Placement:
    rows: list[list[Placed]]
    width: int
    nrows: int

    def all(self) -> list[Placed]:
        return [p for r in self.rows for p in r]


def _nets_of(gates: list[Gate], lib) -> dict[str, list[int]]:
    nets: dict[str, list[int]] = {}
    for k, g in enumerate(gates):
        for p, n in g.signal_pins(lib[g.cell]).items():
            nets.setdefault(n, []).append(k)
    return nets


def linear_order(nl: Netlist, lib) -> list[int]:
    nets = _nets_of(nl.gates, lib)
    adj = [dict() for _ in nl.gates]
    for n, ks in nets.items():
        if len(ks) < 2 or len(ks) > 12:
            continue
        for a in ks:
            for b in ks:
                if a != b:
                    adj[a][b] = adj[a].get(b, 0) + 1.0 / (len(ks) - 1)
    io = {k: sum(1 for p in nl.ports for n in [p] if k in nets.get(n, [])) for k in range(len(nl.gates))}
    left = set(range(len(nl.gates)))
    start = max(left, key=lambda k: (io[k], -k))
    order = [start]
    left.remove(start)
    while left:
        recent = order[-4:]
        best = max(left, key=lambda k: (sum(adj[k].get(r, 0) * (1 + 0.5 * i) for i, r in enumerate(recent)),
                                        sum(adj[k].get(r, 0) for r in order), -k))
        order.append(best)
        left.remove(best)
    return order


def _row_fill(width: int) -> list[str]:
    sites = width // RW["site_w"]
    out = []
    for n in sorted(RW["fill_cells"], reverse=True):
        while sites >= n:
            out.append(RW["fill_cells"][n])
            sites -= n
    return out


def _layout_rows(seq: list[int], nl: Netlist, lib, nrows: int) -> Placement:
    """Cells in `seq` order snaked through `nrows` rows, taps inserted, rows filled."""
    tap = lib[RW["tap_cell"]]
    widths = [lib[nl.gates[k].cell].w for k in seq]
    target = sum(widths) / nrows
    rows_idx: list[list[int]] = [[] for _ in range(nrows)]
    acc, r = 0, 0
    for k, w in zip(seq, widths):
        if r < nrows - 1 and acc + w / 2 > target * (r + 1):
            r += 1
        rows_idx[r].append(k)
        acc += w
    for r in range(1, nrows, 2):
        rows_idx[r].reverse()
    # x positions with taps
    rowcells: list[list[tuple[str, int | None]]] = []   # (cell, gate index or None)
    for idx in rows_idx:
        items: list[tuple[str, int | None]] = [(tap.name, None)]
        since = 0
        for k in idx:
            w = lib[nl.gates[k].cell].w
            if since + w > RW["tap_pitch"] - tap.w:
                items.append((tap.name, None))
                since = 0
            items.append((nl.gates[k].cell, k))
            since += w
        rowcells.append(items)
    width = max(sum(lib[c].w for c, _ in it) for it in rowcells) + tap.w
    rows: list[list[Placed]] = []
    nfill = 0
    for r, items in enumerate(rowcells):
        used = sum(lib[c].w for c, _ in items)
        fills = _row_fill(width - tap.w - used)
        items = items + [(f, None) for f in fills] + [(tap.name, None)]
        orient = "R0" if r % 2 == 0 else "MX"
        x = 0
        placed = []
        for c, k in items:
            m = lib[c]
            y = r * RW["row_h"] + (RW["row_h"] if orient == "MX" else 0)
            if k is None:
                nfill += 1
                name = f"{'tap' if c == tap.name else 'fill'}_{r}_{len(placed)}"
                inst = Instance(name, c, x, y, orient)
                placed.append(Placed(inst, m, r, x))
            else:
                g = nl.gates[k]
                inst = Instance(g.name, c, x, y, orient, pins=dict(g.pins))
                placed.append(Placed(inst, m, r, x, g))
            x += m.w
        rows.append(placed)
    return Placement(rows, width, nrows)


def hpwl(pl: Placement, nl: Netlist, lib) -> float:
    pos = {}
    for p in pl.all():
        if p.gate:
            pos[p.gate.name] = (p.x + p.macro.w / 2, p.y0 + RW["row_h"] / 2)
    total = 0.0
    for n, ks in _nets_of(nl.gates, lib).items():
        pts = [pos[nl.gates[k].name] for k in ks]
        if n in nl.ports:
            pts.append((pl.width / 2, pl.nrows * RW["row_h"]))
        if len(pts) > 1:
            xs, ys = zip(*pts)
            total += max(xs) - min(xs) + max(ys) - min(ys)
    return total


def place(nl: Netlist, nrows: int | None = None, improve: bool = True) -> Placement:
    lib = SC.library()
    for g in nl.gates:
        if g.cell not in lib:
            raise TedacError(f"{g.name}: {g.cell} is not in the kit LEF")
    if nrows is None:
        total = sum(lib[g.cell].w for g in nl.gates)
        nrows = max(1, round(math.sqrt(total / RW["row_h"] / 1.5)))
    seq = linear_order(nl, lib)
    best = _layout_rows(seq, nl, lib, nrows)
    if improve:
        cost = hpwl(best, nl, lib)
        for _ in range(3):
            better = False
            for i in range(len(seq)):
                for j in range(i + 1, len(seq)):
                    s2 = seq[:]
                    s2[i], s2[j] = s2[j], s2[i]
                    pl = _layout_rows(s2, nl, lib, nrows)
                    c = hpwl(pl, nl, lib)
                    if pl.width <= best.width and c < cost - 1:
                        seq, best, cost, better = s2, pl, c, True
            if not better:
                break
    return best


# ------------------------------------------------------------------ routing grid
def col_x(i: int) -> int:
    return RT["col_off"] + RT["col_pitch"] * i


def lvl_y(j: int) -> int:
    return RT["lvl_off"] + RT["lvl_pitch"] * j


def _is_m3(j: int) -> bool:
    return j % RT["met3_every"] == 0


def _centred(layer, cx, cy, w, h, net=None) -> Rect:
    return Rect(layer, cx - w // 2, cy - h // 2, cx + w // 2, cy + h // 2, net)


def _gap(a: SC.Box, b: SC.Box) -> float:
    dx = max(b[0] - a[2], a[0] - b[2], 0)
    dy = max(b[1] - a[3], a[1] - b[3], 0)
    return math.hypot(dx, dy) if dx and dy else max(dx, dy)


def _inside(a: SC.Box, b: SC.Box) -> bool:
    return b[0] <= a[0] and b[1] <= a[1] and a[2] <= b[2] and a[3] <= b[3]


@dataclass
class Terminal:
    key: str                         # "inst/pin" or "PIN name"
    net: str
    nodes: list[tuple[int, int]]     # candidate met2 nodes (i, j)
    layer: str                       # li | met1 | io
    mcon_x: int | None = None        # li pins: x of the mcon when it sits off the column (met1 jog)
    pad: SC.Box | None = None        # the met1 pad (mcon + via1 landing)


def pin_terminals(pl: Placement) -> tuple[list[Terminal], list[tuple[str, SC.Box]]]:
    """Access candidates of every connected signal pin, and every met1 shape of the placement
    (net or None, box) for spacing checks."""
    pw, ph = RT["pin_met1_pad"]
    m1: list[tuple[str | None, SC.Box]] = []
    for p in pl.all():
        for pin, b in p.macro.shapes("met1"):
            net = None
            if pin in ("VPWR", "VGND"):
                net = pin
            elif pin and p.gate:
                net = p.gate.pins.get(pin)
            m1.append((net if net else f"?{p.inst.name}/{pin}", p.box(b)))
    # spatial buckets for met1
    B = 3000
    buckets: dict[tuple[int, int], list[int]] = {}
    for k, (_, b) in enumerate(m1):
        for bx in range(b[0] // B, b[2] // B + 1):
            for by in range(b[1] // B, b[3] // B + 1):
                buckets.setdefault((bx, by), []).append(k)

    def m1_ok(pad: SC.Box, own: set[int]) -> bool:
        seen = set()
        for bx in range((pad[0] - 200) // B, (pad[2] + 200) // B + 1):
            for by in range((pad[1] - 200) // B, (pad[3] + 200) // B + 1):
                for k in buckets.get((bx, by), []):
                    if k in seen or k in own:
                        continue
                    seen.add(k)
                    if _gap(pad, m1[k][1]) < T.RULES["met1.space"]:
                        return False
        return True

    # every access candidate: (pin index, column, level, mcon x or None for a met1 pin, met1 pad)
    pins = []
    ci = RT["col_pitch"]
    for p in pl.all():
        if not p.gate:
            continue
        for pin, net in p.gate.signal_pins(p.macro).items():
            shapes = [(l, p.box(b)) for (l, b) in p.macro.pins[pin]]
            own = {k for k, (n, b) in enumerate(m1) if any(l == "met1" and b == s for l, s in shapes)}
            cands = []
            for i in range((p.x - RT["col_off"]) // ci, (p.x + p.macro.w) // ci + 2):
                x = col_x(i)
                if not (p.x < x < p.x + p.macro.w):
                    continue
                for j in range((p.y0 - RT["lvl_off"]) // RT["lvl_pitch"], (p.y0 + RW["row_h"]) // RT["lvl_pitch"] + 2):
                    y = lvl_y(j)
                    best = None
                    for l, s in shapes:
                        if l == "met1" and s[0] <= x - 75 and x + 75 <= s[2] and s[1] <= y <= s[3]:
                            best = (0, None)
                        if l == "li" and s[1] + 85 <= y <= s[3] - 85 and s[2] - s[0] >= 170:
                            xp = min(max(x, s[0] + 85), s[2] - 85)
                            xp = xp // T.RULES["grid"] * T.RULES["grid"] if xp < x else -(-xp // T.RULES["grid"]) * T.RULES["grid"]
                            if abs(xp - x) <= RT["max_pin_jog"] and (best is None or abs(xp - x) < best[0]):
                                best = (abs(xp - x), xp)
                    if best is None:
                        continue
                    xp = best[1]
                    lo, hi = (x, x) if xp is None else (min(x, xp), max(x, xp))
                    pad = (lo - pw // 2, y - ph // 2, hi + pw // 2, y + ph // 2)
                    if m1_ok(pad, own):
                        cands.append((best[0], abs(y - (p.y0 + RW["row_h"] // 2)), i, j, xp, pad))
            lay = "met1" if any(l == "met1" for l, _ in shapes) else "li"
            if not cands:
                raise TedacError(f"{p.inst.name}/{pin} ({p.inst.cell}): no routing-grid access point")
            pins.append((f"{p.inst.name}/{pin}", net, lay, sorted(cands)))
    # one access point per pin, chosen so that no two pins of different nets clash (met1 pads
    # at met1 spacing; met2 nodes outside each other's halo); pins with fewest choices first
    chosen: list[tuple[str, int, int, SC.Box]] = []
    terms = []
    for key, net, lay, cands in sorted(pins, key=lambda t: (len(t[3]), t[0])):
        for off, _, i, j, xp, pad in cands:
            if all(n == net or (_gap(pad, b) >= T.RULES["met1.space"] and not (ci2 == i and abs(j2 - j) <= 1))
                   for n, ci2, j2, b in chosen):
                chosen.append((net, i, j, pad))
                terms.append(Terminal(key, net, [(i, j)], lay, xp, pad))
                break
        else:
            raise TedacError(f"{key}: every access point clashes with another pin's")
    return terms, m1


class Grid:
    """Nodes (layer, i, j): layer 2 = met2 (vertical moves), 3 = met3 (horizontal moves)."""

    def __init__(self, ncols: int, jmin: int, jmax: int):
        self.ncols, self.jmin, self.jmax = ncols, jmin, jmax

    def neighbours(self, n):
        L, i, j = n
        if L == 2:
            if j > self.jmin:
                yield (2, i, j - 1), RT["lvl_pitch"]
            if j < self.jmax:
                yield (2, i, j + 1), RT["lvl_pitch"]
            if _is_m3(j):
                yield (3, i, j), 600
        else:
            if i > 0:
                yield (3, i - 1, j), RT["col_pitch"]
            if i < self.ncols - 1:
                yield (3, i + 1, j), RT["col_pitch"]
            yield (2, i, j), 600

    @staticmethod
    def halo(n):
        """Nodes another net may not use when this one is used."""
        L, i, j = n
        yield n
        if L == 2:
            yield (2, i, j - 1)
            yield (2, i, j + 1)
        else:
            yield (3, i - 1, j)
            yield (3, i + 1, j)


@dataclass
class RoutedNet:
    net: str
    nodes: set = field(default_factory=set)
    edges: set = field(default_factory=set)
    access: dict = field(default_factory=dict)      # terminal key -> (i, j)


class Router:
    def __init__(self, grid: Grid, terms: dict[str, list[Terminal]], blocked: set):
        self.g = grid
        self.terms = terms
        self.blocked = blocked               # nodes nobody may use
        self.claims: dict[tuple, dict[str, int]] = {}
        self.hist: dict[tuple, float] = {}
        self.routes: dict[str, RoutedNet] = {}
        self.pres = 0.5
        # pin access nodes and their halo are reserved for their own net
        self.pin_nodes: dict[tuple, set[str]] = {}
        for net, ts in terms.items():
            for t in ts:
                for (i, j) in t.nodes:
                    for h in Grid.halo((2, i, j)):
                        self.pin_nodes.setdefault(h, set()).add(net)

    def _claim(self, rn: RoutedNet, sign: int):
        for n in rn.nodes:
            for h in Grid.halo(n):
                d = self.claims.setdefault(h, {})
                d[rn.net] = d.get(rn.net, 0) + sign
                if d[rn.net] <= 0:
                    del d[rn.net]

    def cost(self, n, net: str) -> float:
        if n in self.blocked:
            return math.inf
        if n in self.pin_nodes and self.pin_nodes[n] - {net}:
            return math.inf
        others = sum(1 for k in self.claims.get(n, {}) if k != net)
        c = 1.0 + self.hist.get(n, 0.0)
        return c * (1 + self.pres * others * 10) if others else c

    def route_net(self, net: str) -> RoutedNet:
        ts = self.terms[net]
        rn = RoutedNet(net)
        # start from the terminal with the fewest candidates
        order = sorted(ts, key=lambda t: len(t.nodes))
        first = order[0]
        todo = {t.key: t for t in order[1:]}
        # choose the first terminal's node during the first search: multi-source
        sources = {(2, i, j) for (i, j) in first.nodes}
        tree: set = set()
        while todo:
            targets = {}
            for t in todo.values():
                for (i, j) in t.nodes:
                    targets[(2, i, j)] = t.key
            path = self._search(sources | tree, targets, net)
            if path is None:
                raise TedacError(f"router: net {net} cannot reach {sorted(todo)}")
            if not tree:
                rn.access[first.key] = (path[0][1], path[0][2])
            end = path[-1]
            key = targets[end]
            rn.access[key] = (end[1], end[2])
            del todo[key]
            for a, b in zip(path, path[1:]):
                rn.edges.add((a, b) if a < b else (b, a))
            tree |= set(path)
            sources = set()
        if not ts[1:]:
            i, j = first.nodes[0]
            tree = {(2, i, j)}
            rn.access[first.key] = (i, j)
        rn.nodes = tree
        return rn

    def _search(self, sources: set, targets: dict, net: str):
        tx = [t[1] for t in targets]
        ty = [t[2] for t in targets]
        bx1, bx2, by1, by2 = min(tx), max(tx), min(ty), max(ty)

        def h(n):
            dx = max(bx1 - n[1], 0, n[1] - bx2) * RT["col_pitch"]
            dy = max(by1 - n[2], 0, n[2] - by2) * RT["lvl_pitch"]
            return dx + dy

        dist = {}
        prev = {}
        pq = []
        for s in sources:
            dist[s] = 0.0
            heapq.heappush(pq, (h(s), 0.0, s))
        while pq:
            f, d, n = heapq.heappop(pq)
            if d > dist.get(n, math.inf):
                continue
            if n in targets:
                path = [n]
                while path[-1] in prev:
                    path.append(prev[path[-1]])
                return path[::-1]
            for m, step in self.g.neighbours(n):
                c = self.cost(m, net)
                if c == math.inf:
                    continue
                nd = d + step * c
                if nd < dist.get(m, math.inf):
                    dist[m] = nd
                    prev[m] = n
                    heapq.heappush(pq, (nd + h(m), nd, m))
        return None

    def conflicts(self) -> set:
        bad = set()
        for rn in self.routes.values():
            for n in rn.nodes:
                if any(k != rn.net for k in self.claims.get(n, {})):
                    bad.add(n)
        return bad

    def run(self, iterations: int = 40) -> dict[str, RoutedNet]:
        nets = sorted(self.terms, key=lambda n: -len(self.terms[n]))
        for it in range(iterations):
            for net in nets:
                if it > 0 and net in self.routes:
                    rn = self.routes[net]
                    if not any(any(k != net for k in self.claims.get(n, {})) for n in rn.nodes):
                        continue
                    self._claim(rn, -1)
                rn = self.route_net(net)
                self.routes[net] = rn
                self._claim(rn, +1)
            bad = self.conflicts()
            if not bad:
                return self.routes
            for n in bad:
                self.hist[n] = self.hist.get(n, 0.0) + 1.0
            self.pres *= 1.6
        raise TedacError(f"router: {len(self.conflicts())} grid nodes still shared after {iterations} "
                         "rounds (add rows or routing margin)")


# ------------------------------------------------------------------ the block
@dataclass
class RowBlock:
    rec: Records
    placement: Placement
    routes: dict[str, RoutedNet]
    terminals: list[Terminal]
    io_nodes: dict[str, tuple[int, int]]
    cells: int                   # logic cells
    taps: int
    fills: int
    wire_um: float = 0.0
    notes: list[str] = field(default_factory=list)


def io_columns(nl: Netlist, pl: Placement, terms: list[Terminal], ncols: int) -> dict[str, int]:
    """One column per signal port on the top edge, near the mean x of its net's pins."""
    want = {}
    for p in nl.ports:
        xs = [i for t in terms if t.net == p for (i, _) in t.nodes]
        want[p] = (sum(xs) / len(xs)) if xs else ncols / 2
    cols: dict[str, int] = {}
    used: set[int] = set()
    for p in sorted(want, key=lambda p: want[p]):
        c = min(max(int(round(want[p])), 1), ncols - 2)
        cands = sorted(range(1, ncols - 1), key=lambda k: (abs(k - c), k))
        for k in cands:
            if all(abs(k - u) >= 2 for u in used):
                cols[p] = k
                used.add(k)
                break
        else:
            raise TedacError(f"{nl.top}: no room for pin {p} on the top edge ({ncols} columns)")
    return cols


def build(nl: Netlist, nrows: int | None = None, cell: str | None = None) -> RowBlock:
    pl = place(nl, nrows)
    lib = SC.library()
    ncols = pl.width // RT["col_pitch"]
    mlev = RT["margin_levels"]
    jmin = -mlev
    jmax = pl.nrows * RW["row_h"] // RT["lvl_pitch"] - 1 + mlev
    terms, m1 = pin_terminals(pl)
    aliased = {a for a, _ in nl.aliases}
    ports = [p for p in nl.ports if p not in aliased]
    nl_ports = Netlist(nl.top, ports, nl.gates, nl.aliases)
    cols = io_columns(nl_ports, pl, terms, ncols)
    jtop = jmax if _is_m3(jmax) else jmax - 1
    io_nodes = {}
    for p, c in cols.items():
        io_nodes[p] = (c, jtop)
        terms.append(Terminal(f"PIN {p}", p, [(c, jtop)], "io"))
    by_net: dict[str, list[Terminal]] = {}
    for t in terms:
        by_net.setdefault(t.net, []).append(t)
    # nets with one terminal need no wire (a cell output nobody reads); a port still needs its pin
    routed = {n: ts for n, ts in by_net.items() if len(ts) > 1 or n in cols}
    # cells' own met2/met3 (none in sky130_fd_sc_hd, but a cell that has some blocks the grid there)
    blocked: set = set()
    for p in pl.all():
        for L, lay, (pw, ph) in ((2, "met2", RT["via2_met2_pad"]), (3, "met3", RT["via2_met3_pad"])):
            sp = T.RULES[f"{lay}.space"]
            for _, b in p.macro.shapes(lay):
                b = p.box(b)
                for i in range(max(0, (b[0] - pw - sp) // RT["col_pitch"] - 1), min(ncols, b[2] // RT["col_pitch"] + 2)):
                    for j in range(jmin, jmax + 1):
                        x, y = col_x(i), lvl_y(j)
                        if _gap((x - pw // 2, y - ph // 2, x + pw // 2, y + ph // 2), b) < sp:
                            blocked.add((L, i, j))
    grid = Grid(ncols, jmin, jmax)
    router = Router(grid, routed, blocked)
    routes = router.run()

    rec = Records(cell or nl.top, ports + ["VPWR", "VGND"])
    for p in pl.all():
        rec.instances.append(p.inst)
    wire = 0
    tkeys = {t.key: t for t in terms}
    for net, rn in routes.items():
        for (a, b) in rn.edges:
            L = a[0]
            if a[0] != b[0]:
                continue            # a via2, drawn below
            if L == 2:
                x = col_x(a[1])
                y1, y2 = sorted((lvl_y(a[2]), lvl_y(b[2])))
                rec.rects.append(Rect("met2", x - RT["met2_w"] // 2, y1, x + RT["met2_w"] // 2, y2, net))
                wire += y2 - y1
            else:
                y = lvl_y(a[2])
                x1, x2 = sorted((col_x(a[1]), col_x(b[1])))
                rec.rects.append(Rect("met3", x1, y - RT["met3_w"] // 2, x2, y + RT["met3_w"] // 2, net))
                wire += x2 - x1
        for (a, b) in rn.edges:
            if a[0] != b[0]:
                x, y = col_x(a[1]), lvl_y(a[2])
                rec.vias.append(ViaRec("met2", "met3", x - 140, y - 140, x + 140, y + 140, net))
                rec.rects.append(_centred("met2", x, y, *RT["via2_met2_pad"], net))
                rec.rects.append(_centred("met3", x, y, *RT["via2_met3_pad"], net))
        for key, (i, j) in rn.access.items():
            t = tkeys[key]
            x, y = col_x(i), lvl_y(j)
            if t.layer == "io":
                r = _centred("met2", x, y, *RT["via2_met2_pad"], net)
                rec.rects.append(r)
                rec.labels.append(Label(net, r, rec.pins.index(net) + 1))
                rec.named[f"pin:{net}"] = r
                continue
            if t.layer == "li":
                xm = x if t.mcon_x is None else t.mcon_x
                rec.vias.append(ViaRec("li", "met1", xm - 85, y - 85, xm + 85, y + 85, net))
            rec.rects.append(Rect("met1", *t.pad, net))
            rec.vias.append(ViaRec("met1", "met2", x - 130, y - 130, x + 130, y + 130, net))
            rec.rects.append(_centred("met2", x, y, *RT["via1_met2_pad"], net))
            rec.named[f"access:{key}"] = _centred("met2", x, y, *RT["via1_met2_pad"], net)
    _power(rec, pl)
    cells = sum(1 for p in pl.all() if p.gate)
    taps = sum(1 for p in pl.all() if p.inst.cell == RW["tap_cell"])
    blk = RowBlock(rec, pl, routes, terms, io_nodes, cells, taps, len(pl.all()) - cells - taps, wire / 1000)
    if nl.aliases:
        blk.notes.append("ports that are the same net as another port get no pin of their own: "
                         + ", ".join(f"{a} = {b}" for a, b in nl.aliases))
    return blk


def _power(rec: Records, pl: Placement) -> None:
    W = pl.width
    sw, gap, rh = RT["strap_w"], RT["strap_gap"], RW["rail_half"]
    left = (-gap - sw, -gap)
    right = (W + gap, W + gap + sw)
    ys = {"VGND": [], "VPWR": []}
    for b in range(pl.nrows + 1):
        ys["VGND" if b % 2 == 0 else "VPWR"].append(b * RW["row_h"])
    for net, (x1, x2) in (("VGND", left), ("VPWR", right)):
        for y in ys[net]:
            ex1, ex2 = (x1, 0) if net == "VGND" else (W, x2)
            rec.rects.append(Rect("met1", ex1, y - rh, ex2, y + rh, net))
            rec.vias.append(ViaRec("met1", "met2", x1 + 100, y - 130, x2 - 100, y + 130, net))
        s = Rect("met2", x1, min(ys[net]) - rh, x2, max(ys[net]) + rh, net)
        rec.rects.append(s)
        y0 = ys[net][0]
        lab = Rect("met2", x1, y0 - rh, x2, y0 + rh, net)
        rec.labels.append(Label(net, lab, rec.pins.index(net) + 1))
        rec.named[f"strap:{net}"] = s
