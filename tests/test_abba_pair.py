from collections import Counter, defaultdict

import klayout.db as db
import pytest

from laburnum_gm import abba_pair, devices, tech
from laburnum_gm.cells.input_pair import PORTS, input_pair
from laburnum_gm.component import new_layout
from conftest import connectivity, labelled_nets, net_at, region, um

PAIR = {"device": "pfet_01v8_lvt", "w": 135.0, "l": 4.5, "fingers": 36, "segment": 6}


def gate_nets(layout, top):
    """(net, gate polygon) of every poly-over-diffusion region, the net read through the contacts."""
    l2n, layers = connectivity(layout, top)
    gates = region(layout, top, "poly") & region(layout, top, "diff")
    found = []
    for polygon in gates.each():
        centre = polygon.bbox().center()
        found.append((net_at(l2n, layers, "poly", db.DPoint(centre.x * layout.dbu, centre.y * layout.dbu)), polygon))
    return found


def wells_left_to_right(layout, top):
    return sorted(region(layout, top, "nwell").each(), key=lambda polygon: polygon.bbox().left)


# CENTROID, WELLS AND DUMMIES

def test_centroids_of_the_halves_coincide(input_pair_cell):
    _, (layout, top) = input_pair_cell
    sums = defaultdict(lambda: [0.0, 0.0, 0.0])
    for net, polygon in gate_nets(layout, top):
        area = polygon.area()
        centre = polygon.bbox().center()
        sums[net][0] += area * centre.x
        sums[net][1] += area * centre.y
        sums[net][2] += area
    centroids = {net: (x / area, y / area) for net, (x, y, area) in sums.items()}
    assert set(centroids) == {"inp", "inn", "vdd"}
    assert abs(centroids["inp"][0] - centroids["inn"][0]) <= um(tech.GRID)
    assert abs(centroids["inp"][1] - centroids["inn"][1]) <= um(tech.GRID)


def test_each_well_holds_one_device_and_dummies_sit_at_the_ends(input_pair_cell):
    _, (layout, top) = input_pair_cell
    found = gate_nets(layout, top)
    owners = []
    for well in wells_left_to_right(layout, top):
        inside = db.Region(well)
        nets = {net for net, polygon in found if not (db.Region(polygon) & inside).is_empty()}
        owners.append(nets)
    assert owners == [{"vdd"}, {"inp"}, {"inn"}, {"inp"}, {"vdd"}]


def test_wells_sit_at_the_well_spacing(input_pair_cell):
    _, (layout, top) = input_pair_cell
    wells = [polygon.bbox() for polygon in wells_left_to_right(layout, top)]
    gaps = [right.left - left.right for left, right in zip(wells, wells[1:])]
    assert gaps == [um(tech.NWELL_SPACE)] * 4


def test_gate_area_of_each_half_is_w_times_l(input_pair_cell):
    pair, (layout, top) = input_pair_cell
    areas = Counter()
    for net, polygon in gate_nets(layout, top):
        areas[net] += polygon.area()
    expected = round(pair["w"] * pair["l"] / tech.DBU ** 2)
    assert areas["inp"] == expected
    assert areas["inn"] == expected
    # and each A half holds half of it
    gates = region(layout, top, "poly") & region(layout, top, "diff")
    per_well = [(gates & db.Region(well)).area() for well in wells_left_to_right(layout, top)]
    assert per_well[1:4] == [expected // 2, expected, expected // 2]


def strip_nets_by_well(layout, top):
    """Counter of the nets of the source and drain strips in each well, left to right."""
    l2n, layers = connectivity(layout, top)
    strips = region(layout, top, "diff") - region(layout, top, "poly")
    found = []
    for well in wells_left_to_right(layout, top):
        counts = Counter()
        for polygon in (strips & db.Region(well)).each():
            centre = polygon.bbox().center()
            counts[net_at(l2n, layers, "met1", db.DPoint(centre.x * layout.dbu, centre.y * layout.dbu))] += 1
        found.append(counts)
    return found


def test_halves_have_equal_diffusions(input_pair_cell):
    # equal source and drain strips on both devices, so equal junctions on dp and dn
    pair, (layout, top) = input_pair_cell
    size = devices.Size(pair["w"] / 2, pair["l"], pair["fingers"] // 2, segment=pair["segment"])
    sources = sum(count // 2 + 1 for count in size.segments)
    drains = sum((count + 1) // 2 for count in size.segments)
    half = {"s": sources, "dp": drains}
    assert strip_nets_by_well(layout, top) == [
        {"vdd": 2}, half, {"s": 2 * sources, "dn": 2 * drains}, half, {"vdd": 2}]


def test_every_tap_column_is_tied_to_its_gate(input_pair_cell):
    pair, (layout, top) = input_pair_cell
    l2n, layers = connectivity(layout, top)
    found = gate_nets(layout, top)
    taps = region(layout, top, "tap") & region(layout, top, "nsdm")
    columns = Counter()
    for well in wells_left_to_right(layout, top):
        gate_net = {net for net, polygon in found if not (db.Region(polygon) & db.Region(well)).is_empty()}.pop()
        for tap in (taps & db.Region(well)).each():
            centre = tap.bbox().center()
            assert net_at(l2n, layers, "met1", db.DPoint(centre.x * layout.dbu, centre.y * layout.dbu)) == gate_net
            columns[gate_net] += 1
    # one column more than diffusions in each A half and in B, two per dummy
    diffusions = pair["fingers"] // pair["segment"]
    assert columns == {"inp": diffusions + 2, "inn": diffusions + 1, "vdd": 4}


# STRAPS AND PORTS

def test_every_port_is_one_labelled_net(input_pair_cell):
    _, (layout, top) = input_pair_cell
    labels, names = labelled_nets(layout, top)
    assert labels == sorted(PORTS)
    # two labels on one net would name it "a,b"
    assert names == set(PORTS)


def test_every_strap_reaches_its_net(input_pair_cell):
    _, (layout, top) = input_pair_cell
    l2n, layers = connectivity(layout, top)
    straps = region(layout, top, "met2")
    assert straps.count() > 0
    for polygon in straps.each():
        centre = polygon.bbox().center()
        net = net_at(l2n, layers, "met2", db.DPoint(centre.x * layout.dbu, centre.y * layout.dbu))
        assert net in PORTS, polygon
        # one via on its terminal and one on its track
        vias = region(layout, top, "via") & db.Region(polygon)
        assert vias.count() == 2, polygon


def test_straps_mirror_about_the_centre(input_pair_cell):
    _, (layout, top) = input_pair_cell
    l2n, layers = connectivity(layout, top)
    wells = [polygon.bbox() for polygon in wells_left_to_right(layout, top)]
    centre = wells[2].center().x
    straps = set()
    for polygon in region(layout, top, "met2").each():
        middle = polygon.bbox().center()
        net = net_at(l2n, layers, "met2", db.DPoint(middle.x * layout.dbu, middle.y * layout.dbu))
        straps.add((net, middle.x - centre))
    assert straps == {(net, -offset) for net, offset in straps}


def test_a_and_b_straps_are_alike(input_pair_cell):
    _, (layout, top) = input_pair_cell
    l2n, layers = connectivity(layout, top)
    shapes = defaultdict(list)
    for polygon in region(layout, top, "met2").each():
        centre = polygon.bbox().center()
        net = net_at(l2n, layers, "met2", db.DPoint(centre.x * layout.dbu, centre.y * layout.dbu))
        shapes[net].append((polygon.bbox().width(), polygon.bbox().height()))
    assert sorted(shapes["inp"]) == sorted(shapes["inn"])
    assert sorted(shapes["dp"]) == sorted(shapes["dn"])
    assert len(shapes["s"]) == 4


# REFUSED INPUTS

@pytest.mark.parametrize("change, kit, message", [
    ({"fingers": 27}, tech.KIT, "needs an even finger count of 2 or more, not 27"),
    ({"segment": 4}, tech.KIT, "a segment of 4 fingers does not divide a half of 18 fingers"),
    ({"w": None}, tech.KIT, "the input pair has no w"),
    ({}, "nokit", "unknown kit 'nokit'"),
])
def test_refused_pairs(change, kit, message):
    pair = {key: value for key, value in {**PAIR, **change}.items() if value is not None}
    with pytest.raises(ValueError, match=message):
        input_pair(new_layout(), "input_pair", pair, kit=kit)


def test_two_finger_pair_is_drawn():
    layout = new_layout()
    row = abba_pair.abba_pair(layout, "pfet_01v8_lvt", 2.0, 0.5, 2)
    assert [label for label, _ in row.wells] == ["dummy", "A", "B", "A", "dummy"]
    assert Counter(site.device for site in row.sites) == {"dummy": 6, "A": 6, "B": 6}
