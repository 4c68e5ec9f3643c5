"""The two-row placer with a passive row: resistors and MIM columns reach the channel on met4."""
import re

import pytest

from conftest import needs_tools
from tedac.compiler.rowplace import place_rows
from tedac.flow import leafflow
from tedac.leaves.base import Leaf
from tedac.leaves.devices import Fet, Mim, Res


class RcTest(Leaf):
    name = "rctest"
    pins = ["A", "Y", "VDD", "VSS"]
    doc = "inverter, two series resistors, a MIM column to ground and a MIM between nets"

    def devices(self):
        return [Fet("MN", "nfet_01v8", "x", "A", "VSS", "VSS", 1, 0.15, 2),
                Fet("MP", "pfet_01v8", "x", "A", "VDD", "VDD", 2, 0.15, 2),
                Res("R1", "x", "j", "VSS", 10),
                Res("R2", "j", "Y", "VSS", 10),
                Mim("C1", "Y", "VSS", 3.44, 3.44, 3),
                Mim("C2", "x", "Y", 3.44, 3.44, 1)]

    def layout(self, geoms):
        d = self.layout_devices()
        fets = [x for x in d if isinstance(x, Fet)]
        return place_rows(self.name, self.pins, fets, geoms, [("MN", "MP")], ground="VSS",
                          passives=[x for x in d if not isinstance(x, Fet)])


def test_spice_of_passives():
    lines = RcTest().spice().splitlines()
    assert "XR1 x j VSS sky130_fd_pr__res_xhigh_po_0p35 l=10" in lines
    assert "XC1 Y VSS sky130_fd_pr__cap_mim_m3_1 w=3.44 l=3.44 m=3" in lines


@needs_tools
def test_passive_row_is_drc_clean_and_matches(tmp_path):
    r = leafflow.build(RcTest(), tmp_path, benches=False)
    assert r.magic_drc == 0, r.magic_why
    assert r.klayout_drc == 0, r.klayout_why
    assert r.lvs.ok, r.lvs


# ---- folded leaves (place_bands, SignalLeaf.bands)

from tedac.compiler.rowplace import _pack_lanes, place_bands   # noqa: E402
from tedac.errors import TedacError   # noqa: E402
from tedac.leaves.sigleaf import SignalLeaf, band_shares   # noqa: E402


def test_band_shares_keep_the_centroid_in_the_middle():
    assert band_shares(32, 4) == [8, 8, 8, 8]
    for nf, k in ((10, 4), (8, 5), (4, 5), (2, 5), (7, 3)):
        s = band_shares(nf, k)
        assert sum(s) == nf and max(s) - min(s) <= 1
        assert abs(sum(i * v for i, v in enumerate(s)) / nf - (k - 1) / 2) < 0.26, s
    assert band_shares(10, 4) == [3, 2, 2, 3]


def test_track_packing_shares_lanes_only_without_overlap():
    ext = {"a": [0, 5000], "b": [7000, 9000], "c": [4000, 8000], "d": [5800, 6000]}
    lanes = _pack_lanes(["a", "b", "c", "d"], {}, ext)
    lane_of = {n: i for i, ln in enumerate(lanes) for n in ln}
    assert lane_of["a"] == lane_of["b"]                 # 2 um apart: one lane
    assert lane_of["c"] not in (lane_of["a"], lane_of["d"])
    assert lane_of["d"] != lane_of["a"]                 # 0.8 um apart: closer than the 1.2 um margin
    assert _pack_lanes(["a", "b"], {"b": 0}, ext) == [["b"], ["a"]]   # track_order nets keep a lane


def test_a_supply_split_over_two_bands_is_refused():
    fets = [Fet("N1", "nfet_01v8", "x", "A", "VSS", "VSS", 1, 0.15, 1),
            Fet("P1", "pfet_01v8", "x", "A", "VDD", "VDD", 1, 0.15, 1),
            Fet("P2", "pfet_01v8", "y", "x", "VDD", "VDD", 1, 0.15, 1)]
    with pytest.raises(TedacError, match="PMOS supply VDD in bands 0 and 1"):
        place_bands("t", ["A", "VDD", "VSS"], fets, {}, [[("N1", "P1")], [(None, "P2")]], ground="VSS")


class BandTest(SignalLeaf):
    """A mirror DAC folded into three bands: the unit groups split over two, the switches and the
    inverter with the resistor on top."""
    name = "bandtest"
    pins = ["IB", "A", "OUT", "VDD", "VSS"]
    doc = "folded mirror DAC"
    bands = 3

    def devices(self):
        return self._split_units([
            Fet("ND", "nfet_01v8", "IB", "IB", "VSS", "VSS", 1, 2, 4),
            Fet("M1", "nfet_01v8", "n1", "IB", "VSS", "VSS", 1, 2, 6),
            Fet("M2", "nfet_01v8", "n2", "IB", "VSS", "VSS", 1, 2, 3),
            Fet("VN", "nfet_01v8", "ab", "A", "VSS", "VSS", 0.42, 0.15, 1),
            Fet("VP", "pfet_01v8", "ab", "A", "VDD", "VDD", 0.42, 0.15, 1),
            Fet("S1", "nfet_01v8", "n1", "A", "OUT", "VSS", 0.5, 0.15, 1),
            Fet("S2", "nfet_01v8", "n2", "ab", "OUT", "VSS", 0.5, 0.15, 1),
            Res("R", "VDD", "OUT", "VSS", 5)])


def test_fold_splits_the_unit_groups_over_the_lower_bands():
    names = {d.name: d.nf for d in BandTest().devices() if isinstance(d, Fet)}
    assert names["M1_b0"] == names["M1_b1"] == 3 and names["ND_b0"] == names["ND_b1"] == 2
    assert names["M2_b0"] + names["M2_b1"] == 3 and "M1" not in names and names["S1"] == 1


@needs_tools
def test_folded_leaf_is_drc_clean_and_matches(tmp_path):
    leaf = BandTest()
    r = leafflow.build(leaf, tmp_path, benches=False)
    assert r.magic_drc == 0, r.magic_why
    assert r.klayout_drc == 0, r.klayout_why
    assert r.lvs.ok and r.lvs.match, r.lvs
    mag = (tmp_path / "bandtest" / "bandtest.mag").read_text()
    # the middle band is drawn upside down (it shares the ground rail with the top band)
    assert re.search(r"transform 1 0 -?\d+ 0 -1 ", mag)
    assert r.size_um[1] > 3 * 8   # three bands stacked
