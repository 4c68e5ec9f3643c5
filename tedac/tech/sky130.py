"""SKY130 facts in one place: kit paths, layers, GDS numbers, the rules we draw to,
supplies, corners and temperatures.  No other module hard-codes a rule number or a kit path."""
from __future__ import annotations

import os
import shutil
from dataclasses import dataclass
from pathlib import Path

from tedac.errors import TedacError

# ---------------------------------------------------------------- kit location
def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TedacError("PDK_ROOT is not set: export PDK_ROOT=/opt/pdk (the folder that holds sky130A)")
    path = Path(root) / pdk_name()
    if not path.is_dir():
        raise TedacError(f"kit not found: {path} does not exist (check PDK_ROOT and PDK)")
    return Path(root)


def pdk_name() -> str:
    return os.environ.get("PDK", "sky130A")


def kit() -> Path:
    return pdk_root() / pdk_name()


def magicrc() -> Path:
    return _need(kit() / "libs.tech/magic" / f"{pdk_name()}.magicrc")


def netgen_setup() -> Path:
    return _need(kit() / "libs.tech/netgen" / f"{pdk_name()}_setup.tcl")


def klayout_drc_deck() -> Path:
    return _need(kit() / "libs.tech/klayout/drc" / f"{pdk_name()}_mr.drc")


def spice_lib() -> Path:
    return _need(kit() / "libs.tech/combined/sky130.lib.spice")


def corner_extra(corner: str) -> str:
    """Model files a corner's section of the combined library lacks, as deck lines.  Its `mc` section (process
    and mismatch Monte Carlo) leaves out corners/tt.spice's special_nfet_01v8 / special_pfet_01v8_hvt models
    (libs.ref/sky130_fd_pr), the devices inside the kit's standard cells (a channel deck at `mc` stopped on
    "unknown subckt ... sky130_fd_pr__special_nfet_01v8"): they are taken at tt there, so the standard
    cells carry no Monte Carlo variation (they only hold the configuration and gate the ToT)."""
    if corner != "mc":
        return ""
    pr = kit() / "libs.ref/sky130_fd_pr/spice"
    return "\n".join(f".include {_need(pr / f'sky130_fd_pr__{dev}__{part}.spice')}"
                     for dev in ("special_nfet_01v8", "special_pfet_01v8_hvt") for part in ("tt.pm3", "mismatch.corner"))


def spinit() -> Path:
    return _need(kit() / "libs.tech/ngspice/spinit")


def _need(p: Path) -> Path:
    if not p.exists():
        raise TedacError(f"kit file missing: {p} (is {pdk_name()} fully installed under PDK_ROOT?)")
    return p


TOOLS = ("magic", "netgen", "klayout", "ngspice")


def need_tools(*names: str) -> None:
    for n in names or TOOLS:
        if shutil.which(n) is None:
            raise TedacError(f"'{n}' is not on PATH: install it or add its folder to PATH")


# ---------------------------------------------------------------- layers
@dataclass(frozen=True)
class Layer:
    magic: str          # Magic paint type
    gds: tuple[int, int]
    label: tuple[int, int] | None = None
    pin: tuple[int, int] | None = None


LAYERS = {
    "li":   Layer("locali", (67, 20), (67, 5), (67, 16)),
    "met1": Layer("metal1", (68, 20), (68, 5), (68, 16)),
    "met2": Layer("metal2", (69, 20), (69, 5), (69, 16)),
    "met3": Layer("metal3", (70, 20), (70, 5), (70, 16)),
    "met4": Layer("metal4", (71, 20), (71, 5), (71, 16)),
    "met5": Layer("metal5", (72, 20), (72, 5), (72, 16)),
    "poly": Layer("poly", (66, 20)),
    "diff": Layer("diff", (65, 20)),
    "tap":  Layer("tap", (65, 44)),
    "nwell": Layer("nwell", (64, 20)),
    "capm": Layer("mimcap", (89, 44)),
    "psdm": Layer("psdm", (94, 20)),
    "nsdm": Layer("nsdm", (93, 44)),
    "hvi":  Layer("hvi", (75, 20)),
}
METALS = ["li", "met1", "met2", "met3", "met4", "met5"]

# Magic contact types between consecutive metals, their drawn (Magic) size and the
# *extra* metal we add around the Magic contact area so both enclosure rules hold
# (Magic's contact area already carries the minimum enclosure; see NOTES).
@dataclass(frozen=True)
class Via:
    magic: str
    lower: str
    upper: str
    size: int            # nm, Magic contact area edge (min)
    cut_gds: tuple[int, int]
    pad_lower: int       # nm, metal pad edge on the lower layer around one contact
    pad_upper: int


VIAS = {
    ("li", "met1"):   Via("mcon", "li", "met1", 170, (67, 44), 170, 290),
    ("met1", "met2"): Via("via1", "met1", "met2", 260, (68, 44), 320, 320),
    ("met2", "met3"): Via("via2", "met2", "met3", 280, (69, 44), 380, 380),
    ("met3", "met4"): Via("via3", "met3", "met4", 320, (70, 44), 440, 440),
    ("met4", "met5"): Via("via4", "met4", "met5", 1180, (71, 44), 1180, 1180),
}

# Design rules we draw to (nm): width and spacing per routing layer, plus the few
# device-level spacings the placer needs.  Values from the SKY130 rule manual.
RULES = {
    "li.width": 170, "li.space": 170,
    "met1.width": 140, "met1.space": 140, "met1.area": 83000,   # nm2 (met1.6, 0.083 um2)
    "met2.width": 140, "met2.space": 140, "met2.area": 67600,   # met2.6
    "met3.area": 240000, "met4.area": 240000,                   # met3.6, met4.4a
    "met3.width": 300, "met3.space": 300,
    "met4.width": 300, "met4.space": 300,
    "met5.width": 1600, "met5.space": 1600,
    "capm.space": 840,          # capm.2a
    "capm.enc_by_met3": 140,    # capm.3
    "nwell.space": 1270,        # nwell.2a
    "hvnwell.space_lv": 2000,   # margin between 1.8 V and 5 V well domains (nwell.2a + hvi)
    "diff.space": 270,          # difftap.3
    "grid": 5,                  # manufacturing grid
}

# Extra clearance the placer keeps between generated devices, and between
# devices of different well/voltage domains (covers nwell.2a, hvi.2a, diff/hvi).
PLACE = {
    "dev_gap": 600,
    "domain_gap": 3000,
    "rail_height": 2000,
    "track_width": 400,
    "track_pitch": 800,
    "stub_width": 400,
    "stub_pitch": 800,
    "passive_gap": 1600,
    "band_gap": 500,         # between stacked bands (place_bands): a band's top shape to the next rail (met3.space + margin)
    "riser_pitch": 1500,     # met4 risers between bands: 0.4 um wide, >= met4.space + pad margins apart
}

# ---------------------------------------------------------------- devices
FET_MODELS = {
    "nfet_01v8": dict(kind="n", hv=False, lmin=0.15),
    "pfet_01v8": dict(kind="p", hv=False, lmin=0.15),
    "nfet_g5v0d10v5": dict(kind="n", hv=True, lmin=0.5),
    "pfet_g5v0d10v5": dict(kind="p", hv=True, lmin=0.5),
}
MIM = "cap_mim_m3_1"
RES_VARIANTS = ("0p35", "0p69", "1p41", "2p85", "5p73")
MIM_CAP_PER_UM2 = 2.0e-15     # F/um2, area term (NOTES: 2 fF/um2 x (w+0.15)(l+0.15))
MIM_EDGE_GROW = 0.15           # um added to w and l in the capacitance formula
MIM_WL_RANGE = (2.0, 30.0)


def mim_cap(w: float, l: float) -> float:
    return MIM_CAP_PER_UM2 * (w + MIM_EDGE_GROW) * (l + MIM_EDGE_GROW)


def prim(model: str) -> str:
    return f"sky130_fd_pr__{model}"


# ---------------------------------------------------------------- supplies, corners
VDD = {"min": 1.62, "nom": 1.8, "max": 1.98}
VDDIO = {"min": 3.0, "nom": 3.3, "max": 3.6}
TEMPS = [-40, 27, 85]
CORNERS = ["tt", "ss", "ff", "sf", "fs"]
MC_CORNER = "tt_mm"     # mismatch only; "mc" = process + mismatch


# ---------------------------------------------------------------- compiled blocks (array compiler)
# Appended for the array compiler (tedac/compiler/array.py, tiler.py, verify/layout_rules.py).
LAYERS["licon"] = Layer("licon", (66, 44))


@dataclass(frozen=True)
class Cut:
    """How the tiler fills a via area (a ViaRec, in Magic's contact-area convention)
    with GDS cuts: the area shrinks by `border` (Magic's contact area carries the
    cut's own minimum enclosure), then square cuts of `size` at `space`."""
    gds: tuple[int, int]
    size: int     # nm
    space: int    # nm
    border: int   # nm


CUTS = {
    ("tap", "li"):    Cut((66, 44), 170, 170, 0),     # licon.1, licon.2
    ("li", "met1"):   Cut((67, 44), 170, 190, 0),     # ct.1, ct.2
    ("met1", "met2"): Cut((68, 44), 150, 170, 55),    # via.1a, via.2
    ("met2", "met3"): Cut((69, 44), 200, 200, 40),    # via2.1a, via2.2
    ("met3", "met4"): Cut((70, 44), 200, 200, 60),    # via3.1, via3.2
    ("met4", "met5"): Cut((71, 44), 800, 800, 190),   # via4.1, via4.2
}

RULES.update({
    "capm.width": 1000,           # capm.1
    "capm.botplate_grow": 140,    # the kit deck's met3 bottom plate = capm & met3 sized 0.14
    "capm.botplate_space": 1200,  # capm.2b (bottom plates) and capm.2b_a (bottom plate to other met3)
    "capm.space_met3": 500,       # capm.11 (KLayout kit deck)
    "capm.space_met3_magic": 1340,  # Magic's form of capm.11/2b: capm to any met3 that does not surround it
    "met2.area": 67600,           # met2.6
    "met3.area": 240000,          # met3.6
    "met4.area": 240000,          # met4.4a
    "met5.area": 4000000,         # met5.4
    "via4.enc_met5": 310,         # met5.3
    "tap.enc_psdm": 125,          # psd.5a
    "licon.enc_tap": 120,         # licon.5a/7
})

# Substrate guard ring (p-tap ring tied to VSS) drawn around compiled arrays: every
# layer is a ring of width `w` on the same centre line; licon and mcon cuts run along it.
GUARD = {
    "w": 600,            # tap, li and met1 ring width (nm)
    "psdm_enc": 130,     # >= tap.enc_psdm
    "margin": 1500,      # inner clearance from the guarded content (nm)
    "outside": 1200,     # pins sit this far outside the ring's outer edge
}

# Shields of a delay node: a grounded met5 sheet over the route, grounded met4 lines beside it
# outside the array; `probe` is how far from the route edge the layout check looks for them.
SHIELD = {
    "side_w": 1200,      # >= via4 area (1.18 um) so each side line takes via4 up to the sheet
    "side_gap": 300,     # met4.space
    "probe": 400,        # side_gap + 100 nm
    "sheet_margin": 600,
}

# Array routing grid: bottom-plate tracks (met2, under the units), trunks (met3 collectors
# beside the array), top-plate straps and bus (met4).
ARRAY = {
    "track_w": 300, "track_pitch": 450,       # met2: width >= via2 + 2 x 0.04, space 0.15 >= met2.space
    "trunk_w": 400, "trunk_pitch": 800,       # met3
    "strap_w": 600,                           # met4 top-plate straps, one per column
    "bus_min_w": 500,                         # met4 top-plate bus in a row gap
    "via2_capm_gap": 520,                     # via2's met3 pad to capm: Magic's capm.11 (0.5 um) sees
                                              # a parent's met3 pad as unrelated to a child's capm
}


# ---------------------------------------------------------------- standard-cell rows (digital blocks)
# Appended for the standard-cell row flow (tedac/compiler/stdcells.py, rowcells.py, flow/digitalflow.py).
# Kit cells are referenced from $PDK_ROOT at build time, never copied.
STDLIB = "sky130_fd_sc_hd"
# The storage nodes of the kit's latch cells, as named inside the kit's spice (sky130_fd_sc_hd.spice):
# cell -> (the node at Q's level, the node at its complement).  dlrtp_1: a_560_425# drives the inverter
# X0/X1 whose output a_711_21# drives Q through X6/X15.  A bench that starts from a loaded configuration
# word holds these nodes (.ic / .nodeset) rather than Q, which the output inverter would pull back.
LATCH_STATE = {f"{STDLIB}__dlrtp_1": ("a_560_425#", "a_711_21#")}


def stdcell_dir() -> Path:
    return _need(kit() / "libs.ref" / STDLIB)


def stdcell_lef() -> Path:
    return _need(stdcell_dir() / "lef" / f"{STDLIB}.lef")


def stdcell_gds() -> Path:
    return _need(stdcell_dir() / "gds" / f"{STDLIB}.gds")


def stdcell_spice() -> Path:
    return _need(stdcell_dir() / "spice" / f"{STDLIB}.spice")


def stdcell_mag(cell: str) -> Path:
    return _need(stdcell_dir() / "mag" / f"{cell}.mag")


def stdcell_liberty(corner: str = "tt_025C_1v80") -> Path:
    return _need(stdcell_dir() / "lib" / f"{STDLIB}__{corner}.lib")


ROWS = {
    "site_w": 460, "row_h": 2720,     # unithd site
    # well tap: sky130_fd_sc_hd cells carry no substrate/well taps.  A tap column at every row
    # end and at most `tap_pitch` apart (OpenLane's FP_TAPCELL_DIST for sky130_fd_sc_hd is 13 um;
    # the latch-up rule LU.2 wants every diffusion within 15 um of a tap).
    "tap_cell": f"{STDLIB}__tapvpwrvgnd_1",
    "tap_pitch": 13000,
    # row gaps are closed with fill cells (nwell and rails continuous; netgen's setup ignores them)
    "fill_cells": {8: f"{STDLIB}__fill_8", 4: f"{STDLIB}__fill_4", 2: f"{STDLIB}__fill_2", 1: f"{STDLIB}__fill_1"},
    "rail_half": 240,                 # met1 rails are 0.48 um, centred on the row boundaries
}

# Over-the-cell routing grid of the row router: met2 vertical on columns at the li1/met2 track
# positions (x = 0.23 + 0.46 i), levels at y = 0.17 + 0.34 j (the li1/met1 y tracks; the same grid
# in flipped rows); met3 horizontal on every second level (pitch 0.68 um).  Rule sources: ct.4
# (met1 around mcon 0.03 / 0.06), via.4a/via.5a (met1 around via1 0.055 / 0.085), met2.4/met2.5,
# via2.4/via2.4a (met2 around via2 0.04 / 0.085), met3.4 (met3 around via2 0.065), met1.6 area.
ROUTE = {
    "col_pitch": 460, "col_off": 230,
    "lvl_pitch": 340, "lvl_off": 170,
    "met3_every": 2,
    "pin_met1_pad": (320, 260),       # x, y: mcon + via1 landing on a pin (0.0832 um2 >= met1.6)
    "via1_met2_pad": (260, 320),
    "via2_met2_pad": (280, 370),
    "via2_met3_pad": (330, 330),
    "met2_w": 140,
    "met3_w": 330,                    # wire as wide as the via2 pad: every met3 piece meets met3.6
    "margin_levels": 3,               # routing levels above the top row and below the bottom row
    "strap_w": 1000,                  # met2 VPWR / VGND straps outside the row ends
    "strap_gap": 400,                 # strap to the first column's pads
}
ROUTE["max_pin_jog"] = 230    # a li1 pin off the column gets its mcon up to half a column away, joined by met1


# ---------------------------------------------------------------- channel assembly (compiler/channel.py)
# Appended for the channel assembler: leaves in one row above a routing channel; met4 drops from the
# leaf pins (escape columns found clear of the leaf's own met2/met3/met4/capm), met3 trunks in the
# channel, met3 power buses.  Widths/spacings from the rules above (met3.space/met4.space 0.3 um).
CHANNEL = {
    "leaf_gap": 6000,         # between leaves (>= nwell.2a + the leaves' own edge margins)
    "hv_gap": 10000,          # before the 3.3 V level shifter (VDDIO domain; >= domain_gap + hvnwell margin)
    "drop_w": 400,            # met4 signal drop (>= met4.width 0.3)
    "pwr_drop_w": 1000,       # met4 power drop
    "pwr_drops": 2,           # power drops per supply pin of a leaf
    "trunk_w": 400,           # met3 signal trunk
    "trunk_pitch": 800,       # via3 pad 0.44 + met3.space 0.3 -> >= 0.74
    "bus_w": 3000,            # met3 VDD / VSS / VDDIO bus
    "bus_gap": 1000,
    "channel_gap": 2000,      # leaf bottom edge to the first bus
    "capm_keep": 1340,        # = capm.space_met3_magic: our met3/via pads to any leaf capm
    "edge": 3000,             # channel outline margin (pins at the ends of the trunks)
    "step": 50,               # escape-column search grid (nm)
    # two-row floorplan (leaf rows above and below one routing channel, leaves stacked in columns):
    # every leaf is closed by its met3 outline with its wells >= 0.75 um inside, so 3 um between leaves
    # covers nwell.2a (1.27) and met3.space; the escape via stacks 1 um below an upper stacked leaf keep
    # met3.space to the leaf below.
    "col_gap": 3000,          # between columns of one row
    "stack_gap": 3000,        # between leaves stacked in one column
}


# ---------------------------------------------------------------- tile assembly (compiler/tile.py)
# Four channels stacked, their bias cores in a row under channel 0 and a row over channel 3; shared nets on
# vertical met4 spines outside the channels' ends (power spines under met5 straps), joined to the channels'
# met3 pin trunks / buses by via3 arrays.
TILE = {
    "channel_space": 3000,    # between a channel's leaf row and the next channel's bottom edge (= CHANNEL stack_gap: met3-closed leaves)
    "spine_gap": 1000,        # channel edge to the first spine (the channel's own 3 um edge margin is outside its leaves)
    "spine_w": 400,           # met4 signal spine (>= met4.width 0.3; via3 pad 0.44)
    "pwr_spine_w": 2800,      # met4 VDD / VSS / VDDIO spine (the stubs' via3 landing; via4 up to its met5 strap; <= 3 um: no met4.5 wide spacing)
    "pwr_strap_w": 8000,      # met5 VDD / VSS / VDDIO strap over the columns (>= met5.width), via4 along its met4 spine
    "strap_via_inset": 500,   # via4 area inside the met4 spine (>= via4.enc_met5 0.31; 1.8 um of via4 area across a 2.8 um spine)
    "spine_space": 800,       # next to a power spine (>= met4.space 0.3; the spines are <= 3 um: no met4.5 wide spacing)
    "line_space": 800,        # between two signal lines (via3 pad 0.44 on one, 0.4 line beside: 0.68 > met4.space 0.3)
    "edge": 1500,             # last spine to the tile edge (pins at the ends of the stubs, label_len long)
    "label_len": 1000,        # pin label rectangle length at the tile edge
}
IO_LIB = "sky130_fd_io"
IO_PAD = "sky130_fd_io__top_gpiov2"    # the pad the pad-ring estimate counts per tile pin


def io_lef() -> Path:
    return _need(kit() / "libs.ref" / IO_LIB / "lef" / f"{IO_LIB}.lef")
