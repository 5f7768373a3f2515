from collections import Counter, defaultdict

import klayout.db as db
import pytest

from laburnum_gm import build, design, devices, mirror_array, tech
from laburnum_gm.cells import nmos_mirror
from laburnum_gm.component import new_layout
from conftest import connectivity, net_at, read_back, region, um

DEVICE_OF = {("dp", "z"): "M6", ("dp", "dp"): "M7", ("dn", "dn"): "M8", ("dn", "zb"): "M9", ("vss", "vss"): "dummy"}


@pytest.fixture(scope="module")
def mirror_cell(tmp_path_factory):
    chosen = design.load("vdta")
    layout, top = read_back(build.write_gds("nmos_mirror", tmp_path_factory.mktemp("mirror")))
    return chosen["mirror"], chosen["ota"]["B"], layout, top


def fingers_by_device(layout, top):
    """Device of every gate, left to right, from the nets of its poly and of the drain strip beside it."""
    l2n, layers = connectivity(layout, top)
    strips = region(layout, top, "diff") - region(layout, top, "poly")
    found = []
    for polygon in (region(layout, top, "poly") & region(layout, top, "diff")).each():
        gate = polygon.bbox()
        centre = db.DPoint(gate.center().x * layout.dbu, gate.center().y * layout.dbu)
        gate_net = net_at(l2n, layers, "poly", centre)
        beside = []
        for x in (gate.left - 1, gate.right + 1):
            spot = db.Region(db.Box(x - 1, gate.center().y - 1, x + 1, gate.center().y + 1))
            strip = next(strips.interacting(spot).each()).bbox()
            point = db.DPoint(strip.center().x * layout.dbu, strip.center().y * layout.dbu)
            beside.append(net_at(l2n, layers, "li", point))
        drains = [net for net in beside if net != "vss"] or ["vss"]
        found.append((gate.center().x, DEVICE_OF[(gate_net, drains[0])], polygon.area()))
    return sorted(found)


# ROW READ BACK FROM THE GDS

def test_each_device_has_its_fingers_and_dummies_sit_at_the_ends(mirror_cell):
    mirror, ratio, layout, top = mirror_cell
    found = fingers_by_device(layout, top)
    counts = Counter(device for _, device, _ in found)
    unit = mirror["fingers"]
    assert counts == {"M6": ratio * unit, "M7": unit, "M8": unit, "M9": ratio * unit, "dummy": 2}
    assert found[0][1] == "dummy" and found[-1][1] == "dummy"


def test_every_centroid_sits_on_the_diode_centroid(mirror_cell):
    _, _, layout, top = mirror_cell
    sums = defaultdict(lambda: [0.0, 0.0])
    for x, device, area in fingers_by_device(layout, top):
        sums[device][0] += x * area
        sums[device][1] += area
    centroids = {device: moment / area for device, (moment, area) in sums.items()}
    for output, diode in (("M6", "M7"), ("M9", "M8"), ("M8", "M7")):
        assert abs(centroids[output] - centroids[diode]) <= um(tech.GRID), (output, diode)


def test_gate_area_of_each_device_is_its_units_of_w_times_l(mirror_cell):
    mirror, ratio, layout, top = mirror_cell
    areas = Counter()
    for _, device, area in fingers_by_device(layout, top):
        areas[device] += area
    unit = round(mirror["w"] * mirror["l"] / tech.DBU ** 2)
    assert areas["M7"] == unit and areas["M8"] == unit
    assert areas["M6"] == ratio * unit and areas["M9"] == ratio * unit


def test_sources_and_dummies_reach_the_guard_ring(mirror_cell):
    _, _, layout, top = mirror_cell
    l2n, layers = connectivity(layout, top)
    ring = region(layout, top, "tap") & region(layout, top, "psdm")
    assert ring.count() == 1 and next(ring.each()).holes() == 1
    strips = (region(layout, top, "diff") - region(layout, top, "poly")).each()
    ends = sorted(strips, key=lambda polygon: polygon.bbox().left)
    for strip in (ends[0], ends[1], ends[-2], ends[-1]):
        point = strip.bbox().center()
        assert net_at(l2n, layers, "li", db.DPoint(point.x * layout.dbu, point.y * layout.dbu)) == "vss"


def test_ports_are_labelled_on_their_tracks(mirror_cell):
    _, _, layout, top = mirror_cell
    texts = sorted(shape.text.string for shape in top.shapes(tech.layer(layout, "met1_label")).each())
    assert texts == sorted(nmos_mirror.PORTS)


def test_the_guard_ring_taps_every_diffusion_within_the_latchup_reach(mirror_cell):
    _, _, layout, top = mirror_cell
    ndiff = region(layout, top, "diff") & region(layout, top, "nsdm")
    ring = region(layout, top, "tap") & region(layout, top, "psdm")
    assert (ndiff - ring.sized(um(tech.LATCHUP_CONTACT_REACH))).is_empty()


# ORDER AND JUNCTIONS

def branches(*units):
    names = ("A", "B", "C", "D")
    return [mirror_array.Branch(name, "g", name, count) for name, count in zip(names, units)]


@pytest.mark.parametrize("units", [(1, 3), (3, 1), (1, 3, 1, 3), (2, 1, 5), (5, 1, 2)])
def test_pair_order_puts_every_branch_on_the_centre_in_either_order(units):
    order = mirror_array.pair_order(4, branches(*units))
    assert order == order[::-1]
    centre = (len(order) - 1) / 2
    for branch in branches(*units):
        positions = [index for index, name in enumerate(order) if name == branch.name]
        assert len(positions) == 2 * branch.units
        assert sum(positions) / len(positions) == pytest.approx(centre)


def test_pair_order_spreads_a_branch_over_the_half():
    order = mirror_array.pair_order(4, branches(1, 3))
    left = order[:len(order) // 2]
    assert left == ["B", "A", "B", "B"]


def test_junctions_of_a_branch_count_one_source_strip_per_pair():
    values = mirror_array.junction_geometry(4.375, 16)
    assert values["ad"] == pytest.approx(8 * 4.375 * devices.SD)
    assert values["as"] == values["ad"]
    assert values["pd"] == pytest.approx(8 * 2 * (4.375 + devices.SD))


# REFUSALS

@pytest.mark.parametrize("fingers, units, drawn", [(16, 1, True), (14, 1, False), (14, 2, True), (6, 1, False),
                                                   (6, 2, True)])
def test_fingers_must_split_into_pairs_on_both_sides(fingers, units, drawn):
    chosen = [mirror_array.Branch("M7", "g", "g", units)]
    if drawn:
        mirror_array.pair_order(fingers, chosen)
    else:
        with pytest.raises(ValueError, match="multiple of 4"):
            mirror_array.pair_order(fingers, chosen)


@pytest.mark.parametrize("length, drawn", [(mirror_array.LENGTH_MIN - tech.GRID, False), (mirror_array.LENGTH_MIN, True)])
def test_shortest_mirror_finger(length, drawn):
    arguments = (new_layout(), "nfet_01v8_lvt", 4.0, tech.snap(length), 4, branches(1, 1))
    if drawn:
        mirror_array.mirror_array(*arguments)
    else:
        with pytest.raises(ValueError, match="no room for a gate pad"):
            mirror_array.mirror_array(*arguments)


@pytest.mark.parametrize("arguments, message", [
    ({"device": "pfet_01v8_lvt"}, "draws nfets in the substrate, not pfet_01v8_lvt"),
    ({"kit": "nokit"}, "unknown kit 'nokit'"),
    ({"branches": []}, "at least one branch"),
    ({"branches": [mirror_array.Branch("M7", "g", "g", 1), mirror_array.Branch("M7", "g", "d", 1)]},
     "branch names repeat"),
    ({"branches": [mirror_array.Branch("M7", "g", "g", 0)]}, "whole number of units"),
])
def test_refused_inputs(arguments, message):
    chosen = {"layout": new_layout(), "device": "nfet_01v8_lvt", "w": 16.0, "l": 1.0, "fingers": 4,
              "branches": branches(1, 1), **arguments}
    with pytest.raises(ValueError, match=message):
        mirror_array.mirror_array(**chosen)


# DRAWN SPACINGS AT OTHER SIZES

@pytest.mark.parametrize("w, l, fingers", [(8.0, mirror_array.LENGTH_MIN, 4), (1.68, 1.0, 4), (40.0, 4.0, 8)])
def test_rows_of_other_sizes_keep_their_spacings(w, l, fingers):
    layout = new_layout()
    row = mirror_array.mirror_array(layout, "nfet_01v8_lvt", w, tech.snap(l), fingers, branches(1, 3))
    cell = row.component.cell
    for name, space in (("met1", tech.MET1_SPACE), ("li", 0.17), ("poly", 0.21), ("licon", tech.LICON_SPACE),
                        ("mcon", tech.MCON_SPACE)):
        assert region(layout, cell, name).space_check(um(space)).is_empty(), name
    pads = [site.port.box for site in row.sites]
    assert all(pad.width() * pad.height() >= tech.MET1_AREA - 1e-9 for pad in pads)


def test_shortest_finger_puts_the_gate_pad_at_the_met1_space():
    layout = new_layout()
    row = mirror_array.mirror_array(layout, "nfet_01v8_lvt", 8.0, mirror_array.LENGTH_MIN, 4, branches(1, 1))
    metal = region(layout, row.component.cell, "met1")
    assert metal.space_check(um(tech.MET1_SPACE)).is_empty()
    assert not metal.space_check(um(tech.MET1_SPACE) + 1).is_empty()


@pytest.mark.parametrize("width, drawn", [(24.25, True), (24.3, False)])
def test_mirror_fingers_within_the_rings_reach(width, drawn):
    # fingers of 24.25 um put the farthest diffusion 14.8975 um from the ring's contacts, and of 24.3 um 14.9225 um
    mirror = {"device": "nfet_01v8_lvt", "w": 4 * width, "l": 1.0, "fingers": 4, "well": "shared"}
    if drawn:
        nmos_mirror.nmos_mirror(new_layout(), "cell", mirror, 3)
    else:
        with pytest.raises(ValueError, match=r"over 14.915 um \(LU.2\)"):
            nmos_mirror.nmos_mirror(new_layout(), "cell", mirror, 3)


def test_mirror_in_a_deep_n_well_is_refused():
    mirror = {"device": "nfet_01v8_lvt", "w": 70.0, "l": 1.8, "fingers": 16, "well": "dnw"}
    with pytest.raises(ValueError, match="not in well style 'dnw'"):
        nmos_mirror.nmos_mirror(new_layout(), "cell", mirror, 3)
