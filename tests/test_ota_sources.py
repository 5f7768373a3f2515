import copy
from collections import Counter
from dataclasses import dataclass

import klayout.db as db
import pytest

from laburnum_gm import design, devices, guard_ring, tech, well_tie
from laburnum_gm.cells.ota_sources import DUMMY_LENGTH, PORTS, ota_sources, sources
from laburnum_gm.component import new_layout
from conftest import connectivity, labelled_nets, net_at, region, um

ORDER = ("M1", "M3", "M2")


@dataclass
class Well:
    box: db.Box
    diffusions: int
    gates: list                    # (net, polygon) of poly over diffusion
    strips: list                   # (net, polygon) of diffusion between gates
    taps: list                     # (net, polygon) of n+ tap columns

    @property
    def drain(self):
        """The drain net of the device in this well, or "dummy" where every strip is vdd."""
        return ",".join(sorted({net for net, _ in self.strips} - {"vdd"})) or "dummy"


def centre_of(layout, polygon):
    centre = polygon.bbox().center()
    return db.DPoint(centre.x * layout.dbu, centre.y * layout.dbu)


def square_um(value):
    return round(value / tech.DBU ** 2)


@pytest.fixture(scope="module")
def row(ota_sources_cell):
    """Every well of the cell left to right, with its shapes and the nets they reach."""
    _, (layout, top) = ota_sources_cell
    l2n, layers = connectivity(layout, top)
    diffusion = region(layout, top, "diff")
    gates = region(layout, top, "poly") & diffusion
    strips = diffusion - region(layout, top, "poly")
    taps = region(layout, top, "tap") & region(layout, top, "nsdm")

    def named(shapes, inside, layer):
        return [(net_at(l2n, layers, layer, centre_of(layout, polygon)), polygon)
                for polygon in (shapes & inside).each()]

    wells = []
    for well in sorted(region(layout, top, "nwell").each(), key=lambda polygon: polygon.bbox().left):
        inside = db.Region(well)
        wells.append(Well(well.bbox(), (diffusion & inside).count(), named(gates, inside, "poly"),
                          named(strips, inside, "met1"), named(taps, inside, "met1")))
    return wells


def expected_row(chosen):
    """The Source of each well left to right, None for a dummy."""
    by_name = {item.name: item for item in sources(chosen["ota"])}
    return [None, *(by_name[name] for name in ORDER), None]


# WELLS AND GATES

def test_each_well_holds_the_gates_of_one_net(row):
    assert [{net for net, _ in well.gates} for well in row] == [
        {"vdd"}, {"vb_out"}, {"vb_tail"}, {"vb_out"}, {"vdd"}]


def test_wells_sit_at_the_well_spacing(row):
    gaps = [right.box.left - left.box.right for left, right in zip(row, row[1:])]
    assert gaps == [um(tech.NWELL_SPACE)] * 4


def test_gate_area_of_each_device_is_its_units_times_w_l(ota_sources_cell, row):
    chosen, _ = ota_sources_cell
    source = chosen["source"]
    unit = square_um(source["w"] * source["l"])
    dummy = square_um(source["w"] / source["fingers"] * DUMMY_LENGTH)
    found = [(well.drain, sum(polygon.area() for _, polygon in well.gates)) for well in row]
    expected = [("dummy", dummy) if item is None else (item.drain, item.units * unit)
                for item in expected_row(chosen)]
    assert found == expected


def test_tail_sits_on_the_centre_and_the_outputs_about_it(row):
    sums = {}
    for well in row:
        for _, polygon in well.gates:
            area, centre = polygon.area(), polygon.bbox().center()
            x, y, total = sums.get(well.drain, (0.0, 0.0, 0.0))
            sums[well.drain] = (x + area * centre.x, y + area * centre.y, total + area)
    centroids = {device: (x / total, y / total) for device, (x, y, total) in sums.items()}
    centre = (row[0].box.left + row[-1].box.right) / 2
    assert abs(centroids["s"][0] - centre) <= um(tech.GRID)
    assert centroids["z"][0] < centre < centroids["zb"][0]
    assert abs((centre - centroids["z"][0]) - (centroids["zb"][0] - centre)) <= um(tech.GRID)
    assert abs(centroids["z"][1] - centroids["zb"][1]) <= um(tech.GRID)


def test_every_tap_column_is_tied_to_its_gate(ota_sources_cell, row):
    chosen, _ = ota_sources_cell
    columns = Counter()
    for well in row:
        gate_net = {net for net, _ in well.gates}.pop()
        assert [net for net, _ in well.taps] == [gate_net] * len(well.taps)
        columns[gate_net] += len(well.taps)
    # a column at each side of each unit, two per dummy
    output, tail = chosen["ota"]["output_units"], chosen["ota"]["tail_units"]
    assert columns == {"vb_out": 2 * (output + 1), "vb_tail": tail + 1, "vdd": 4}


# DIFFUSIONS

def test_each_unit_is_one_diffusion_with_one_source_and_one_drain(ota_sources_cell, row):
    chosen, _ = ota_sources_cell
    found = [(well.diffusions, Counter(net for net, _ in well.strips)) for well in row]
    expected = [(1, {"vdd": 2}) if item is None else (item.units, {"vdd": item.units, item.drain: item.units})
                for item in expected_row(chosen)]
    assert found == expected


def test_z_and_zb_drains_are_alike(row):
    drains = {"z": [], "zb": []}
    for well in row:
        for net, polygon in well.strips:
            if net in drains:
                drains[net].append(polygon.area())
    assert len(drains["z"]) == len(drains["zb"]) > 0
    assert sum(drains["z"]) == sum(drains["zb"])


# TRACKS AND PORTS

def track_under(layout, top, text):
    point = db.Point(text.x, text.y)
    found = [polygon for polygon in region(layout, top, "met1").each() if polygon.inside(point)]
    assert len(found) == 1, text.string
    return found[0]


def label_texts(layout, top):
    return {shape.text.string: shape.text for shape in top.shapes(tech.layer(layout, "met1_label")).each()}


def test_tracks_are_labelled_with_the_ports(ota_sources_cell):
    _, (layout, top) = ota_sources_cell
    labels, names = labelled_nets(layout, top)
    assert labels == sorted(PORTS)
    assert names == set(PORTS)

    # vss is the closed ring around every well
    ring = region(layout, top, "tap") & region(layout, top, "psdm")
    vss = track_under(layout, top, label_texts(layout, top)["vss"])
    assert ring.count() == 1 and vss.holes() == 1
    assert not (db.Region(vss) & ring).is_empty()
    assert region(layout, top, "nwell").bbox().inside(vss.bbox())


def test_z_and_zb_tracks_have_equal_length(ota_sources_cell):
    _, (layout, top) = ota_sources_cell
    texts = label_texts(layout, top)
    z, zb = (track_under(layout, top, texts[net]).bbox() for net in ("z", "zb"))
    assert z.width() == zb.width() > 0
    assert (z.left, z.right) == (zb.left, zb.right)


# WIDTH

def well_width(units, fingers, length):
    """An own well around units diffusions of fingers each, with a tap column at each side of each."""
    diffusion = fingers * (length + tech.SOURCE_DRAIN_LENGTH) + tech.SOURCE_DRAIN_LENGTH
    return (units * (diffusion + 2 * devices.TAP_GAP) + (units + 1) * well_tie.TAP_WIDTH
            + 2 * devices.WELL_MARGIN)


def test_width_is_the_wells_their_spacing_and_the_ring(ota_sources_cell):
    chosen, (layout, top) = ota_sources_cell
    source, ota = chosen["source"], chosen["ota"]
    wells = (2 * well_width(1, 1, DUMMY_LENGTH)
             + 2 * well_width(ota["output_units"], source["fingers"], source["l"])
             + well_width(ota["tail_units"], source["fingers"], source["l"]))
    ring = guard_ring.CLEARANCE + guard_ring.RING_WIDTH + tech.IMPLANT_ENCLOSE_DIFF
    assert top.bbox().width() == um(wells + 4 * tech.NWELL_SPACE + 2 * ring)


# REFUSED INPUTS

def changed(changes):
    """design/vdta.toml with each (section, key) set to its value, or left out where the value is None."""
    chosen = copy.deepcopy(design.load("vdta"))
    for (section, key), value in changes.items():
        if value is None:
            del chosen[section][key]
        else:
            chosen[section][key] = value
    return chosen


def longest_unit_within_reach():
    """L of the longest one-finger diffusion whose centre lies within the tap reach, on the grid."""
    tap_to_contact = devices.TAP_GAP + (well_tie.TAP_WIDTH - tech.LICON_SIZE) / 2
    return tech.snap_down(2 * (tech.LATCHUP_CONTACT_REACH - tap_to_contact) - 2 * tech.SOURCE_DRAIN_LENGTH)


REACH = longest_unit_within_reach()


@pytest.mark.parametrize("changes, kit, message", [
    ({}, "nokit", "unknown kit 'nokit'"),
    ({("source", "w"): None}, tech.KIT, r"has no w in design/vdta.toml \[source\]"),
    ({("ota", "output_units"): 0}, tech.KIT, "output_units must be a whole number of 1 or more .*, not 0"),
    ({("ota", "tail_units"): 0}, tech.KIT, "tail_units must be a whole number of 1 or more .*, not 0"),
    ({("ota", "tail_units"): 1.5}, tech.KIT, "tail_units must be a whole number of 1 or more .*, not 1.5"),
    ({("source", "l"): tech.snap(REACH + tech.GRID)}, tech.KIT,
     f"one finger of pfet_01v8_lvt at L = {tech.snap(REACH + tech.GRID):g} um lies beyond the tap reach"),
])
def test_refused_sources(changes, kit, message):
    with pytest.raises(ValueError, match=message):
        ota_sources(new_layout(), "ota_sources", changed(changes), kit=kit)


@pytest.mark.parametrize("changes", [
    {("ota", "output_units"): 1, ("ota", "tail_units"): 1},
    {("source", "l"): REACH},
])
def test_sources_at_the_limits_are_drawn(changes):
    layout = new_layout()
    top = ota_sources(layout, "ota_sources", changed(changes))
    assert region(layout, top.cell, "nwell").count() == 5
