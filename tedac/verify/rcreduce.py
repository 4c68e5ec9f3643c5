"""Reduction of a Magic RC netlist (ext2spice with extresist) to a size a transient can afford.

Magic's resistance extraction splits every net into tiles: the flat channel came out with ~24,000
resistors on its signal nets, most of them milliohms to a few ohms between two taps of one wire (18,000
nodes); reduced (10,500 nodes), a tt case runs in 4x the schematic's time (docs/spec-analysis.md 13g).  The
reduction keeps every device terminal and every named net, and changes the network only where a transient
cannot see it:

1. short: a resistor below `r_short` joins its two nodes (their capacitances add); the channel's choice
   and its reason (time constants and DC drops) are flow/channelflow.R_SHORT's.
2. eliminate: an inner node of a net (a tile corner: no device terminal, no name of its own) with one
   resistor is a dangling stub: the resistor goes, its capacitances move to the neighbour; with two
   resistors it is a series node: one resistor R1 + R2 replaces them and its capacitances are split
   between the two neighbours, R2 / (R1 + R2) to the first and R1 / (R1 + R2) to the second (the split
   that keeps the Elmore delay through the node).  Both are exact at DC.
Coupling capacitors stay coupling capacitors (between the representatives of their ends); a capacitor
whose two ends become one node is dropped (it never carries current), and parallel ones are summed.
"""
from __future__ import annotations

import re
from collections import defaultdict
from dataclasses import dataclass, field

_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
           "a": 1e-18}
_SUB = re.compile(r"^(.*)\.([nt])(\d+)$")      # Magic's RC subnodes: NET.nK (tile corners), NET.tK (terminals)


def value(text: str) -> float:
    m = re.fullmatch(r"([-+0-9.eE]+)(meg|[tgkmunpfa])?", text.strip().lower())
    if not m:
        raise ValueError(f"not a SPICE value: {text!r}")
    return float(m.group(1)) * (_SUFFIX[m.group(2)] if m.group(2) else 1.0)


def net_of(node: str) -> str:
    m = _SUB.match(node)
    return m.group(1) if m else node


@dataclass
class RcNetlist:
    header: list[str]                       # comments, .subckt line(s)
    ports: list[str]
    devices: list[tuple[str, list[str], str]]   # (name, terminals, model and parameters)
    res: list[tuple[str, str, float]]
    caps: list[tuple[str, str, float]]
    footer: list[str] = field(default_factory=list)

    @property
    def nodes(self) -> set[str]:
        out = set(self.ports)
        for _, terms, _ in self.devices:
            out.update(terms)
        for a, b, _ in self.res + self.caps:
            out.update((a, b))
        return out


def parse(text: str) -> RcNetlist:
    """A flat ext2spice netlist: one .subckt of device instances (X, their model name starting with
    sky130_), R and C elements."""
    lines = re.sub(r"\n\+", " ", text).splitlines()
    header, devices, res, caps, footer, ports = [], [], [], [], [], []
    inside = False
    for line in lines:
        f = line.split()
        if not f:
            continue
        head = f[0].lower()
        if head == ".subckt":
            ports = f[2:]
            header.append(line)
            inside = True
        elif head == ".ends":
            footer.append(line)
            inside = False
        elif not inside or head[0] in "*$":      # comments, Magic's "$ **nodeattr" lines (a '*' for ngspice)
            (header if not devices else footer).append("*" + line.lstrip()[1:] if head[0] == "$" else line)
        elif head[0] == "x":
            k = next((i for i, x in enumerate(f) if x.lower().startswith("sky130_")), None)
            if k is None:
                raise ValueError(f"device line without a kit model: {line[:80]}")
            devices.append((f[0], f[1:k], " ".join(f[k:])))
        elif head[0] == "r":
            res.append((f[1], f[2], value(f[3])))
        elif head[0] == "c":
            caps.append((f[1], f[2], value(f[3])))
        else:
            raise ValueError(f"unexpected element in an RC netlist: {line[:80]}")
    return RcNetlist(header, ports, devices, res, caps, footer)


def write(n: RcNetlist) -> str:
    out = list(n.header)
    out += [f"{name} {' '.join(t)} {rest}" for name, t, rest in n.devices]
    out += [f"R{k} {a} {b} {r:.6g}" for k, (a, b, r) in enumerate(n.res)]
    out += [f"C{k} {a} {b} {c * 1e15:.6g}f" for k, (a, b, c) in enumerate(n.caps)]
    return "\n".join(out + n.footer) + "\n"


def _rank(node: str, ports: set[str]) -> tuple:
    """Which name a merged node keeps: a port, then a named net, then a terminal, then a corner."""
    m = _SUB.match(node)
    return (0 if node in ports else 1 if not m else 2 if m.group(2) == "t" else 3, node)


def reduce(n: RcNetlist, r_short: float, exact=()) -> RcNetlist:
    """`exact`: nets whose resistors are never shorted (a supply grid whose IR drop is the question); their
    series and stub nodes still go (exact at DC)."""
    ports = set(n.ports)
    exact = set(exact)
    keep = set(ports)
    for _, terms, _ in n.devices:
        keep.update(terms)
    keep.update(x for x in n.nodes if not _SUB.match(x))      # named nets (labels, Magic's a_X_Y names)

    # 1. short the small resistors (union-find, the best-ranked name represents the group)
    parent: dict[str, str] = {}

    def find(x):
        root = x
        while parent.get(root, root) != root:
            root = parent[root]
        while parent.get(x, x) != root:
            parent[x], x = root, parent[x]
        return root

    for a, b, r in n.res:
        if r < r_short and net_of(a) not in exact:
            ra, rb = find(a), find(b)
            if ra != rb:
                lo, hi = sorted((ra, rb), key=lambda x: _rank(x, ports))
                parent[hi] = lo
    # the resistor graph and the capacitors on the representatives
    g: dict[str, dict[str, float]] = defaultdict(dict)          # node -> neighbour -> conductance
    for a, b, r in n.res:
        a, b = find(a), find(b)
        if a == b:
            continue
        g[a][b] = g[a].get(b, 0.0) + 1.0 / r
        g[b][a] = g[b].get(a, 0.0) + 1.0 / r
    cap: dict[str, dict[str, float]] = defaultdict(dict)
    for a, b, c in n.caps:
        a, b = find(a), find(b)
        if a != b:
            cap[a][b] = cap[a].get(b, 0.0) + c
            cap[b][a] = cap[b].get(a, 0.0) + c
    keep_rep = {find(x) for x in keep}

    def move_caps(x: str, shares: list[tuple[str, float]]) -> None:
        for other, c in list(cap.pop(x, {}).items()):
            del cap[other][x]
            for y, f in shares:
                if y != other and f > 0:
                    cap[y][other] = cap[y].get(other, 0.0) + c * f
                    cap[other][y] = cap[other].get(y, 0.0) + c * f

    # 2. eliminate inner nodes of degree 1 and 2 until none is left
    todo = [x for x in list(g) if x not in keep_rep]
    while todo:
        x = todo.pop()
        if x in keep_rep or x not in g or len(g[x]) > 2:
            continue
        nb = list(g[x].items())
        if len(nb) == 1:
            (y, _), = nb
            del g[y][x]
            move_caps(x, [(y, 1.0)])
            todo.append(y)
        elif len(nb) == 2:
            (y1, g1), (y2, g2) = nb
            r1, r2 = 1 / g1, 1 / g2
            del g[y1][x], g[y2][x]
            gs = 1.0 / (r1 + r2)
            g[y1][y2] = g[y1].get(y2, 0.0) + gs
            g[y2][y1] = g[y2].get(y1, 0.0) + gs
            move_caps(x, [(y1, r2 / (r1 + r2)), (y2, r1 / (r1 + r2))])
            todo += [y1, y2]
        else:
            move_caps(x, [])           # an isolated corner: its capacitors touch nothing else
        g.pop(x, None)

    res = [(a, b, 1.0 / gab) for a in sorted(g) for b, gab in sorted(g[a].items()) if a < b]
    caps = [(a, b, c) for a in sorted(cap) for b, c in sorted(cap[a].items()) if a < b and c > 0]
    devices = [(name, [find(t) for t in terms], rest) for name, terms, rest in n.devices]
    return RcNetlist(n.header, n.ports, devices, res, caps, n.footer)


def stats(n: RcNetlist) -> dict:
    """Size, and which nets carry resistance: a net 'with R' has a resistor between two of its nodes."""
    terms = defaultdict(int)
    for _, t, _ in n.devices:
        for x in t:
            terms[net_of(x)] += 1
    with_r = {net_of(a) for a, b, _ in n.res} | {net_of(b) for a, b, _ in n.res}
    return {"devices": len(n.devices), "res": len(n.res), "caps": len(n.caps), "nodes": len(n.nodes),
            "nets": len(terms), "nets_with_r": len(with_r & set(terms)),
            "nets_without_r": sorted(x for x in terms if x not in with_r)}


def rename(n: RcNetlist, nets: dict[str, str]) -> RcNetlist:
    """Rename nets (and their subnodes NET.nK / NET.tK) by `nets` (old -> new)."""
    def sub(x: str) -> str:
        m = _SUB.match(x)
        base, tail = (m.group(1), x[len(m.group(1)):]) if m else (x, "")
        return nets[base] + tail if base in nets else x
    return RcNetlist(n.header, [sub(p) for p in n.ports],
                     [(name, [sub(t) for t in terms], rest) for name, terms, rest in n.devices],
                     [(sub(a), sub(b), r) for a, b, r in n.res], [(sub(a), sub(b), c) for a, b, c in n.caps],
                     n.footer)
