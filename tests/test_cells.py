import klayout.db as db
import pytest

from laburnum_gm import build, tech
from laburnum_gm.cells import dtmos_nfet, nmos_mirror
from laburnum_gm.cells.dtmos_pfet import PORTS
from conftest import read_back, region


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


def label_owners(layout, top):
    """The met1 shape under each label of the top cell."""
    metal = region(layout, top, "met1")
    owners = []
    for shape in top.shapes(tech.layer(layout, "met1_label")).each():
        point = shape.text.trans.disp
        spot = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        owners.append(next(metal.interacting(spot).each()).bbox())
    return owners


def test_ports_are_distinct_nets_on_met1(device_cells):
    for name, (_, (layout, top)) in device_cells.items():
        assert len(set(label_owners(layout, top))) == len(PORTS), name


def test_cell_names_match_design(device_cells):
    for name, (_, (layout, top)) in device_cells.items():
        assert top.name == name


@pytest.mark.parametrize("name, ports", [("nmos_mirror", nmos_mirror.PORTS), ("dtmos_nfet", dtmos_nfet.PORTS)])
def test_block_cells_label_each_port_once_on_its_own_met1(name, ports, tmp_path):
    layout, top = read_back(build.write_gds(name, tmp_path))
    assert top.name == name
    texts = [shape.text for shape in top.shapes(tech.layer(layout, "met1_label")).each() if shape.is_text()]
    assert sorted(text.string for text in texts) == sorted(ports)
    assert len(set(label_owners(layout, top))) == len(ports), name


def test_dtmos_nfet_vdd_is_the_n_well_ring(tmp_path):
    layout, top = read_back(build.write_gds("dtmos_nfet", tmp_path))
    ring = region(layout, top, "tap") & region(layout, top, "nsdm")
    label = next(shape.text for shape in top.shapes(tech.layer(layout, "met1_label")).each()
                 if shape.is_text() and shape.text.string == "vdd")
    spot = db.Region(db.Box(label.trans.disp.x - 1, label.trans.disp.y - 1, label.trans.disp.x + 1,
                            label.trans.disp.y + 1))
    assert not (ring.sized(100) & spot).is_empty()
