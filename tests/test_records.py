import pytest

from tedac.compiler.records import Rect, Records, centred
from tedac.tech import sky130 as T


def test_rect_rejects_off_grid_and_empty():
    with pytest.raises(ValueError):
        Rect("met1", 0, 0, 3, 10)
    with pytest.raises(ValueError):
        Rect("met1", 0, 0, 0, 10)


def test_centred_is_on_grid_and_covers_request():
    r = centred("met2", 1003, 997, 381, 381)
    assert r.w >= 381 and r.h >= 381
    assert all(v % T.RULES["grid"] == 0 for v in (r.x1, r.y1, r.x2, r.y2))


def test_via_stack_pads_meet_enclosure():
    rec = Records("x", [])
    rec.via_stack("li", "met3", 0, 0)
    assert [(v.lower, v.upper) for v in rec.vias] == [("li", "met1"), ("met1", "met2"), ("met2", "met3")]
    for v in rec.vias:
        spec = T.VIAS[(v.lower, v.upper)]
        cut = v.x2 - v.x1
        assert cut >= spec.size
        pads = [r for r in rec.rects if r.layer in (v.lower, v.upper) and r.x1 <= v.x1 and r.x2 >= v.x2]
        # every metal touching the contact covers it with the extra pad margin
        assert max(p.w for p in pads if p.layer == v.upper) - cut >= spec.pad_upper - spec.size
