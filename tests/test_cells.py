import klayout.db as db

from laburnum_gm import tech
from laburnum_gm.cells.dtmos_pfet import PORTS
from conftest import region


def test_ports_are_labelled_on_met1_in_the_top_cell(device_cells):
    for name, (_, (layout, top)) in device_cells.items():
        texts = [shape.text for shape in top.shapes(tech.layer(layout, "met1_label")).each() if shape.is_text()]
        assert sorted(text.string for text in texts) == sorted(PORTS), name
        metal = region(layout, top, "met1")
        pins = db.Region(top.shapes(tech.layer(layout, "met1_pin")))
        for text in texts:
            point = text.trans.disp
            spot = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            assert not (metal & spot).is_empty(), (name, text.string)
            assert not (pins & spot).is_empty(), (name, text.string)


def test_ports_are_distinct_nets_on_met1(device_cells):
    for name, (_, (layout, top)) in device_cells.items():
        metal = region(layout, top, "met1")
        texts = [shape.text for shape in top.shapes(tech.layer(layout, "met1_label")).each() if shape.is_text()]
        owners = []
        for text in texts:
            point = text.trans.disp
            spot = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            owners.append(next(metal.interacting(spot).each()).bbox())
        assert len(set(owners)) == len(PORTS), name


def test_cell_names_match_design(device_cells):
    for name, (_, (layout, top)) in device_cells.items():
        assert top.name == name
