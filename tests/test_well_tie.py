import klayout.db as db
import pytest

from laburnum_gm import tech, well_tie
from laburnum_gm.component import Port, new_component, new_layout
from laburnum_gm.tech import box
from conftest import region


def test_tap_strip_needs_room_for_one_contact():
    component = new_component(new_layout(), "strip")
    with pytest.raises(ValueError, match="too short for one contact"):
        well_tie.tap_strip(component, 0, 0, 0.4, "n")
    well_tie.tap_strip(component, 0, 0, 0.41, "n")


@pytest.mark.parametrize("margin, drawn", [(0.12, False), (0.125, True)])
def test_tap_implant_margin(margin, drawn):
    component = new_component(new_layout(), "strip")
    if drawn:
        well_tie.tap_strip(component, 0, 0, 2.0, "p", implant_margin=margin)
    else:
        with pytest.raises(ValueError, match="under 0.125 um"):
            well_tie.tap_strip(component, 0, 0, 2.0, "p", implant_margin=margin)


def test_unknown_tap_kind():
    with pytest.raises(ValueError, match="unknown tap kind 'x'"):
        well_tie.tap_strip(new_component(new_layout(), "strip"), 0, 0, 2.0, "x")


@pytest.mark.parametrize("gate_above", [True, False])
def test_tie_joins_gate_and_body_on_met1(gate_above):
    component = new_component(new_layout(), "tie")
    upper = box(0, 3.0, 0.32, 3.32)
    lower = box(0.045, 0, 0.275, 2.7)
    gate_box, body_box = (upper, lower) if gate_above else (lower, upper)
    gate = Port("g", "met1", component.draw("met1", gate_box))
    body = Port("b", "met1", component.draw("met1", body_box))
    strap = well_tie.gate_body_tie(component, gate, body)
    assert strap == box(0.045, 2.7, 0.275, 3.0)
    assert region(component.layout, component.cell, "met1").count() == 1


@pytest.mark.parametrize("body_left", [0.2, -0.11])
def test_tie_refuses_ports_that_do_not_line_up(body_left):
    # an overlap of 0.12 um is under the met1 width, to either side
    component = new_component(new_layout(), "tie")
    gate = Port("g", "met1", box(0, 3.0, 0.32, 3.32))
    body = Port("b", "met1", box(body_left, 0, body_left + 0.23, 2.7))
    with pytest.raises(ValueError, match="do not line up"):
        well_tie.gate_body_tie(component, gate, body)


def test_tie_takes_an_overlap_of_one_met1_width():
    component = new_component(new_layout(), "tie")
    gate = Port("g", "met1", box(0, 3.0, 0.32, 3.32))
    body = Port("b", "met1", box(0.18, 0, 0.41, 2.7))
    assert well_tie.gate_body_tie(component, gate, body) == box(0.18, 2.7, 0.32, 3.0)


def test_tie_refuses_other_layers():
    component = new_component(new_layout(), "tie")
    with pytest.raises(ValueError, match="two met1 ports"):
        well_tie.gate_body_tie(component, Port("g", "li", box(0, 3, 0.3, 3.3)), Port("b", "met1", box(0, 0, 0.3, 2)))


def test_each_well_tap_is_strapped_to_the_gate_on_met1(device_cells):
    for name, (_, (layout, top)) in device_cells.items():
        ntap = region(layout, top, "tap") & region(layout, top, "nsdm")
        mcons = region(layout, top, "mcon")
        gate_li = region(layout, top, "li").interacting(region(layout, top, "licon") & region(layout, top, "poly"))
        gate_mcons = mcons.inside(gate_li) - mcons.inside(ntap)
        tap_metal = region(layout, top, "met1").interacting(mcons.inside(ntap))
        assert tap_metal.count() == 2, name
        for polygon in tap_metal.each():
            assert not (db.Region(polygon) & gate_mcons).is_empty(), name

        labels = [shape.text for shape in top.shapes(tech.layer(layout, "met1_label")).each() if shape.is_text()]
        gate = [text for text in labels if text.string == "g"][0].trans.disp
        assert tap_metal.interacting(db.Region(db.Box(gate.x - 1, gate.y - 1, gate.x + 1, gate.y + 1))).count() == 1


@pytest.mark.parametrize("length, lengthened", [(0.41, True), (0.5, True), (0.75, False)])
def test_short_strip_keeps_the_least_met1_area(length, lengthened):
    component = new_component(new_layout(), "strip")
    metal = well_tie.tap_strip(component, 0, 0, length, "p")
    assert metal.width() * metal.height() >= tech.MET1_AREA - 1e-9
    assert all(tech.on_grid(value) for value in (metal.bottom, metal.top))
    if lengthened:
        # one grid step shorter at each end would fall under it, so the strip grows no more than it must
        assert metal.width() * (metal.height() - 2 * tech.GRID) < tech.MET1_AREA


def test_long_strip_met1_is_not_lengthened():
    # 2 um of tap holds cuts whose met1 covers far more than the least area
    component = new_component(new_layout(), "strip")
    metal = well_tie.tap_strip(component, 0, 0, 2.0, "p")
    mcons = region(component.layout, component.cell, "mcon")
    assert metal.bottom == pytest.approx(mcons.bbox().bottom * tech.DBU - tech.MET1_ENCLOSE_MCON_END)
