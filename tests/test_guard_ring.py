import klayout.db as db
import pytest

from laburnum_gm import guard_ring, tech
from laburnum_gm.component import new_component, new_layout
from laburnum_gm.tech import box
from conftest import region, um


def ring_tap(layout, cell):
    return region(layout, cell, "tap") & region(layout, cell, "psdm")


def test_ring_is_one_closed_loop(device_cells):
    for name, (_, (layout, top)) in device_cells.items():
        ring = ring_tap(layout, top)
        assert ring.count() == 1, name
        loop = next(ring.each())
        assert loop.holes() == 1, name
        hole = db.Region(loop.bbox().enlarged(-um(guard_ring.RING_WIDTH), -um(guard_ring.RING_WIDTH)))
        for guarded in ("nwell", "diff", "poly", "npc", "lvtn", "nsdm"):
            assert (region(layout, top, guarded) - hole).is_empty(), (name, guarded)


def test_ring_keeps_clear_of_the_well(device_cells):
    for name, (_, (layout, top)) in device_cells.items():
        ring = ring_tap(layout, top)
        well = region(layout, top, "nwell")
        assert well.separation_check(ring, um(tech.PTAP_SPACE_NWELL)).is_empty(), name


def test_ring_is_contacted_on_li1_and_met1():
    layout = new_layout()
    ring = guard_ring.guard_ring(layout, box(0, 0, 10, 6))
    licons = region(layout, ring.cell, "licon")
    mcons = region(layout, ring.cell, "mcon")
    assert licons.count() > 40 and mcons.count() > 40
    assert region(layout, ring.cell, "li").count() == 1
    assert region(layout, ring.cell, "met1").count() == 1
    assert next(region(layout, ring.cell, "met1").each()).holes() == 1
    assert licons.space_check(um(tech.LICON_SPACE)).is_empty()
    assert mcons.space_check(um(tech.MCON_SPACE)).is_empty()
    # cuts along the bottom side sit at the kit's pitch
    for cuts, pitch in ((licons, tech.LICON_SIZE + tech.LICON_SPACE), (mcons, tech.MCON_SIZE + tech.MCON_SPACE)):
        bottom = sorted(shape.bbox().left for shape in cuts.each() if shape.bbox().bottom < um(-0.2))
        assert len(bottom) > 20
        assert {right - left for left, right in zip(bottom, bottom[1:])} == {um(pitch)}


def test_ring_refuses_a_box_too_small():
    with pytest.raises(ValueError, match="too small"):
        guard_ring.guard_ring(new_layout(), box(0, 0, 0.5, 3))


@pytest.mark.parametrize("width, height, drawn", [(1.265, 4.0, False), (4.0, 1.265, False), (1.27, 4.0, True),
                                                  (4.0, 1.27, True)])
def test_deep_n_well_under_the_least_size_is_refused(width, height, drawn):
    # the n-well ring's hole keeps 1.27 um across (nwell.2a), so the deep n-well is 3.33 um or more
    component = new_component(new_layout(), "deep")
    if drawn:
        guard_ring.deep_nwell_ring(component, box(0, 0, width, height))
        deep = next(region(component.layout, component.cell, "dnwell").each()).bbox()
        assert min(deep.width(), deep.height()) == um(3.33)
        well = region(component.layout, component.cell, "nwell")
        assert well.space_check(um(tech.NWELL_SPACE)).is_empty()
    else:
        with pytest.raises(ValueError, match=r"deep n-well of 3.325 um is under 3.33 um.*nwell.2a.*dnwell.2"):
            guard_ring.deep_nwell_ring(component, box(0, 0, width, height))


def test_n_ring_is_n_plus_in_its_well():
    component = new_component(new_layout(), "deep")
    port = guard_ring.deep_nwell_ring(component, box(0, 0, 4, 3))
    layout, cell = component.layout, component.cell
    ntap = region(layout, cell, "tap") & region(layout, cell, "nsdm")
    assert ntap.count() == 1 and next(ntap.each()).holes() == 1
    assert region(layout, cell, "psdm").is_empty()
    assert (ntap - region(layout, cell, "nwell").sized(-um(tech.NWELL_ENCLOSE_NTAP))).is_empty()
    assert port.name == "nw" and port.layer == "met1"


def test_ring_kind_must_be_n_or_p():
    with pytest.raises(ValueError, match="unknown ring kind 'x'"):
        guard_ring.draw_ring(new_component(new_layout(), "ring"), box(0, 0, 4, 3), "x", "vss")
