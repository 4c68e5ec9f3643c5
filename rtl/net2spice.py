#!/usr/bin/env python3
"""Yosys JSON gate netlist -> SPICE subcircuit of sky130_fd_sc_hd kit cells.

yosys `write_spice` knows nothing about the kit cells' power pins and orders
pins by its own port list, so this converter is used for the simulated DUT:
the pin order of every instance is read from the kit's own
sky130_fd_sc_hd.spice (referenced from $PDK_ROOT, never copied), the body
pins VPB/VNB are tied to VPWR/VGND, and the subcircuit gets the module ports
followed by VPWR VGND.

usage: net2spice.py NETLIST.json KIT_CELLS.spice OUT.spice [--top NAME]
"""
import argparse
import json
import re
import sys

POWER = {"VPWR": "VPWR", "VPB": "VPWR", "VGND": "VGND", "VNB": "VGND",
         "KAPWR": "VPWR"}


def kit_pins(kit_spice, wanted):
    pins, cur = {}, None
    with open(kit_spice) as fh:
        for line in fh:
            if line.startswith("+") and cur is not None:
                pins[cur] += line[1:].split()
                continue
            cur = None
            m = re.match(r"\.subckt\s+(\S+)\s+(.*)", line, re.I)
            if m and m.group(1) in wanted:
                cur = m.group(1)
                pins[cur] = m.group(2).split()
    missing = set(wanted) - set(pins)
    if missing:
        sys.exit(f"net2spice: cells not in kit spice: {sorted(missing)}")
    return pins


def convert(js, kit_spice, top=None):
    mods = js["modules"]
    if top is None:
        top = next(n for n, m in mods.items()
                   if m.get("attributes", {}).get("top")) if any(
            m.get("attributes", {}).get("top") for m in mods.values()) else next(iter(mods))
    mod = mods[top]
    # bit -> name: ports first, then public names, then anything
    names, ports, aliases = {}, [], []
    for pname, p in mod["ports"].items():
        for i, b in enumerate(p["bits"]):
            pn = pname if len(p["bits"]) == 1 else f"{pname}_{i}"
            ports.append(pn)
            if b in names:           # two ports on one net (e.g. cfg and a field)
                aliases.append((pn, names[b]))
            elif b in ("0", "1"):
                aliases.append((pn, "VGND" if b == "0" else "VPWR"))
            else:
                names[b] = pn
    for nname, n in sorted(mod["netnames"].items(), key=lambda kv: kv[1].get("hide_name", 0)):
        for i, b in enumerate(n["bits"]):
            if isinstance(b, int) and b not in names:
                base = "n_" + re.sub(r"[^A-Za-z0-9_]", "_", nname.lstrip("\\$"))
                names[b] = base if len(n["bits"]) == 1 else f"{base}_{i}"

    def net(b, inst, pin):
        if b == "0":
            return "VGND"
        if b == "1":
            return "VPWR"
        if b in ("x", "z"):
            return f"nc_{inst}_{pin}"
        return names.get(b, f"n{b}")

    cells = mod["cells"]
    pins = kit_pins(kit_spice, {c["type"] for c in cells.values()})
    out = [f"* {top}: sky130_fd_sc_hd gate netlist from yosys, by rtl/net2spice.py",
           f".subckt {top} {' '.join(ports)} VPWR VGND"]
    for k, (cname, c) in enumerate(sorted(cells.items())):
        inst = f"x{k}"
        conn = []
        for pin in pins[c["type"]]:
            if pin in POWER:
                conn.append(POWER[pin])
            elif pin in c["connections"]:
                bits = c["connections"][pin]
                conn.append(net(bits[0], inst, pin))
            else:
                conn.append(f"nc_{inst}_{pin}")
        out.append(f"{inst} {' '.join(conn)} {c['type']}")
    for k, (a, b) in enumerate(aliases):
        out.append(f"ralias{k} {a} {b} 1m")
    out.append(f".ends {top}")
    return "\n".join(out) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("json")
    ap.add_argument("kit_spice")
    ap.add_argument("out")
    ap.add_argument("--top")
    a = ap.parse_args(argv)
    with open(a.json) as fh:
        js = json.load(fh)
    text = convert(js, a.kit_spice, a.top)
    with open(a.out, "w") as fh:
        fh.write(text)


if __name__ == "__main__":
    main()
