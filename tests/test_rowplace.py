"""The two-row placer with a passive row: resistors and MIM columns reach the channel on met4."""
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
