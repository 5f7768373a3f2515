from collections import defaultdict

import klayout.db as db
import pytest

from laburnum_gm import design, floorplan, guard_ring, spice, tech
from laburnum_gm.cells import vdta
from laburnum_gm.component import Port, new_layout
from conftest import read_back


@pytest.fixture(scope="module")
def core():
    return vdta.core(new_layout(), "vdta", design.load("vdta"))


def top_level(core, layer):
    """Shapes of one layer drawn in the core's own cell, not in its rows."""
    return [shape.dbbox() for shape in core.top.cell.shapes(tech.layer(core.layout, layer)).each()]


def wires(core):
    """Riser and column boxes of each net, the pads at the landings left out."""
    found = defaultdict(list)
    for obstacle in core.plan.obstacles:
        long = obstacle.shape.height() > 2 * vdta.PAD_HEIGHT
        if obstacle.net and long:
            found[obstacle.net].append((obstacle.layer, obstacle.shape))
    return found


# PORTS AND BOX

def test_ports_are_the_schematic_ports_labelled_once_in_the_top_cell(cell_gds):
    layout, top = read_back(cell_gds / "vdta.gds")
    labels = []
    for metal in ("met1", "met2", "met3"):
        shapes = top.shapes(tech.layer(layout, f"{metal}_label"))
        labels += [shape.text_string for shape in shapes.each() if shape.is_text()]
    assert sorted(labels) == sorted(spice.CORE_PORTS)
    assert sorted(vdta.PORTS) == sorted(spice.CORE_PORTS)


def test_signal_ports_sit_on_the_top_and_bottom_edges(core):
    edges = {}
    for name, port in core.top.ports.items():
        if port.box.top == pytest.approx(core.box.top):
            edges[name] = "top"
        elif port.box.bottom == pytest.approx(core.box.bottom):
            edges[name] = "bottom"
    assert {name for name, edge in edges.items() if edge == "top"} == {"vp", "vn", "z", "agnd", "vb1", "vb2", "vdd"}
    assert {name for name, edge in edges.items() if edge == "bottom"} == {"xp", "xn", "vb3", "vb4"}
    # vss is the bottom side of the bottom row's guard ring, inside the implant's margin
    assert core.top.ports["vss"].box == core.ring_bands("xsources2")[0]
    assert core.top.ports["vss"].box.bottom - core.box.bottom < guard_ring.RING_WIDTH


def test_core_box_is_the_floorplan_inside_the_area_row(core, cell_gds):
    assert core.box.width() == pytest.approx(core.floorplan.width)
    assert core.box.height() == pytest.approx(core.floorplan.height)
    assert core.box.width() * core.box.height() <= floorplan.area_limit()
    assert floorplan.cell_box(cell_gds / "vdta.gds") == (pytest.approx(core.floorplan.width),
                                                         pytest.approx(core.floorplan.height))


def test_rows_are_placed_as_the_floorplan_table_gives_them(core, cell_gds):
    boxes = {cell: floorplan.cell_box(cell_gds / f"{cell}.gds") for cell in floorplan.AXIS_LABELS}
    axes = {cell: floorplan.cell_axis(cell_gds / f"{cell}.gds", label) for cell, label in floorplan.AXIS_LABELS.items()}
    table = floorplan.plan(boxes, axes=axes)
    assert [(item.instance, item.flipped) for item in core.floorplan.placements] == [
        (item.instance, item.flipped) for item in table.placements]
    for drawn, planned in zip(core.floorplan.placements, table.placements):
        assert (drawn.x, drawn.y) == (pytest.approx(planned.x), pytest.approx(planned.y)), drawn.instance


def test_matched_tracks_of_every_row_lie_on_the_axis(core):
    for item in core.floorplan.placements:
        track = core.ports[item.instance][floorplan.AXIS_LABELS[item.cell]].box
        assert track.center().x == pytest.approx(core.axis, abs=tech.GRID / 2 + 1e-9), item.instance


# WIRES BETWEEN THE ROWS

@pytest.mark.parametrize("left, right", [("d4", "d5"), ("d13", "d14"), ("z", "agnd"), ("xp", "xn"), ("vp", "vn"),
                                         ("s1", "s1"), ("s2", "s2"), ("vb1", "vb2"), ("vb3", "vb4"), ("vdd", "vdd")])
def test_wires_of_a_pair_are_one_length_and_mirrored_about_the_axis(core, left, right):
    found = wires(core)
    shapes = {net: [shape for _, shape in found[net]] for net in (left, right)}
    if left == right:
        shapes = {"left": [shape for shape in shapes[left] if shape.center().x < core.axis],
                  "right": [shape for shape in shapes[left] if shape.center().x > core.axis]}
        left, right = "left", "right"
    assert len(shapes[left]) == len(shapes[right]) >= 1
    for first, second in zip(sorted(shapes[left], key=lambda shape: shape.bottom),
                             sorted(shapes[right], key=lambda shape: shape.bottom)):
        assert (first.bottom, first.top) == (pytest.approx(second.bottom), pytest.approx(second.top))
        assert core.axis - first.center().x == pytest.approx(second.center().x - core.axis)
        assert first.width() == pytest.approx(second.width())


def test_drain_risers_cross_every_track_of_both_bands(core):
    found = wires(core)
    for drains, pair, mirror in ((("d4", "d5"), "xpair1", "xmirror1"), (("d13", "d14"), "xpair2", "xmirror2")):
        tracks = [core.ports[pair][name].box for name in ("inp", "dp", "dn", "inn")]
        tracks += [core.ports[mirror][name].box for name in ("z", "dp", "dn", "zb")]
        for net in drains:
            (layer, riser), = found[net]
            assert layer == "met2"
            for track in tracks:
                assert riser.bottom <= track.bottom and riser.top >= track.top, net


def test_wires_of_different_nets_keep_their_space(core):
    drawn = [(obstacle.layer, obstacle.shape, obstacle.net) for obstacle in core.plan.obstacles if obstacle.net]
    for index, (layer, first, net) in enumerate(drawn):
        for other_layer, second, other_net in drawn[index + 1:]:
            if layer != other_layer or net == other_net:
                continue
            apart = max(second.left - first.right, first.left - second.right,
                        second.bottom - first.top, first.bottom - second.top)
            assert apart >= vdta.WIRE_SPACE - 1e-9, (net, other_net)


def test_wires_keep_the_rule_space_to_the_rows(core):
    for layer, space in (("met2", tech.MET2_SPACE),):
        rows = db.Region()
        for instance in core.top.cell.each_inst():
            rows += db.Region(instance.cell.begin_shapes_rec(tech.layer(core.layout, layer))).transformed(instance.trans)
        ours = db.Region(core.top.cell.shapes(tech.layer(core.layout, layer)))
        assert (ours.sized(round(space / tech.DBU) - 1) & rows).is_empty()


def test_every_landing_has_a_via_on_its_track_and_wire(core):
    vias = top_level(core, "via")
    vias2 = top_level(core, "via2")
    metal2 = db.Region(core.top.cell.shapes(tech.layer(core.layout, "met2")))
    metal3 = db.Region(core.top.cell.shapes(tech.layer(core.layout, "met3")))
    landings = [(route, landing) for route in vdta.routes() for wire in (route.left, route.right)
                for landing in wire.landings]
    assert len(vias) == len(landings)
    assert len(vias2) == sum(route.layer == "met3" for route, _ in landings)
    for via in vias:
        cut = db.Region(via.to_itype(core.layout.dbu))
        tracks = {landing for _, landing in landings if core.track(landing).contains(via.center())}
        assert len(tracks) == 1, via
        track = core.track(tracks.pop())
        assert track.contains(via.p1) and track.contains(via.p2)
        assert (cut - metal2).is_empty()
    for via2 in vias2:
        cut = db.Region(via2.to_itype(core.layout.dbu))
        assert any(via.center() == via2.center() for via in vias)
        assert (cut - metal2).is_empty() and (cut - metal3).is_empty()


def test_guard_rings_are_joined_across_every_channel(cell_gds):
    layout, top = read_back(cell_gds / "vdta.gds")
    metal = db.Region(top.begin_shapes_rec(tech.layer(layout, "met1"))).merged()
    tap = db.Region(top.begin_shapes_rec(tech.layer(layout, "tap")))
    rings = [polygon for polygon in tap.merged().each() if polygon.holes()]
    assert len(rings) == 6
    joined = metal.interacting(db.Region(rings[0]))
    for ring in rings[1:]:
        assert not (joined & db.Region(ring)).is_empty()


# REFUSALS

def test_wrong_kit_fails():
    with pytest.raises(ValueError, match="unknown kit 'nokit'"):
        vdta.vdta(new_layout(), "vdta", design.load("vdta"), kit="nokit")


def test_route_on_another_layer_or_edge_fails(core):
    wire = vdta.Wire("vp", (("xpair1", "inp"),))
    with pytest.raises(ValueError, match="met2 or met3, not met1"):
        core.draw(vdta.Route(wire, wire, "met1"))
    with pytest.raises(ValueError, match="unknown edge 'left'"):
        core.draw(vdta.Route(wire, wire, "met3", "left"))


def test_route_without_room_fails():
    drawn = vdta.core(new_layout(), "vdta", design.load("vdta"))
    # two tracks of one wire that do not overlap leave no x where a via lands on both
    drawn.ports["xtest"] = {"a": Port("a", "met1", db.DBox(1.0, 50.0, 3.0, 50.3)),
                            "b": Port("b", "met1", db.DBox(150.0, 50.0, 152.0, 50.3)),
                            "c": Port("c", "met2", db.DBox(1.0, 51.0, 3.0, 51.3))}
    wire = vdta.Wire("vp", (("xtest", "a"), ("xtest", "b")))
    with pytest.raises(ValueError, match="no room for the wires of vp and vp on met2"):
        drawn.draw(vdta.Route(wire, wire, "met2"))
    with pytest.raises(ValueError, match="xtest.c is no met1 track"):
        drawn.track(("xtest", "c"))


# THE PLANNER'S SPACING

def blocked_at(obstacle_net, net, layer="met2"):
    plan = vdta.Plan({})
    plan.add("met2", db.DBox(0.0, 0.0, 1.0, 10.0), obstacle_net)
    return plan.blocked(net, [(layer, 0.13, 0.0, 10.0)])


def test_wire_just_past_the_wire_space_is_free_and_one_grid_step_closer_is_not():
    stretches = blocked_at("z", "agnd")
    edge = 1.0 + vdta.WIRE_SPACE + 0.13
    assert vdta.free(round(edge, 6), stretches)
    assert not vdta.free(round(edge - tech.GRID, 6), stretches)
    assert not vdta.free(round(-vdta.WIRE_SPACE - 0.13 + tech.GRID, 6), stretches)


def test_cell_shapes_block_by_the_rule_space_only():
    plan = vdta.Plan({"met2": [db.DBox(0.0, 0.0, 1.0, 10.0)]})
    stretches = plan.blocked("z", [("met2", 0.13, 0.0, 10.0)])
    assert vdta.free(round(1.0 + tech.MET2_SPACE + 0.13, 6), stretches)
    assert not vdta.free(round(1.0 + tech.MET2_SPACE + 0.13 - tech.GRID, 6), stretches)


def test_same_net_other_layer_or_far_rows_do_not_block():
    assert blocked_at("z", "z") == []
    assert blocked_at("z", "agnd", layer="met3") == []
    plan = vdta.Plan({})
    plan.add("met2", db.DBox(0.0, 0.0, 1.0, 10.0), "z")
    assert plan.blocked("agnd", [("met2", 0.13, 10.0 + vdta.WIRE_SPACE, 20.0)]) == []
    assert plan.blocked("agnd", [("met2", 0.13, 10.0 + vdta.WIRE_SPACE - tech.GRID, 20.0)]) != []


@pytest.mark.parametrize("stretches", [[(0.0, 2.0), (1.0, 3.0), (5.0, 6.0)], [(5.0, 6.0), (1.0, 3.0), (0.0, 2.0)]])
def test_blocked_stretches_merge_in_either_order(stretches):
    assert vdta.merge(stretches) == [[0.0, 3.0], [5.0, 6.0]]


def test_core_that_leaves_a_port_unlabelled_fails(monkeypatch):
    drawn = vdta.routes
    monkeypatch.setattr(vdta, "routes", lambda: drawn()[:-1])
    with pytest.raises(ValueError, match="are not its ports"):
        vdta.core(new_layout(), "vdta", design.load("vdta"))


# THE ROUTER'S CHOICES

def bare_core(obstacles=(), tracks=None):
    """A core without rows: an axis at x = 10 um, met1 tracks of instance x and met2 obstacles."""
    drawn = vdta.Core.__new__(vdta.Core)
    drawn.axis = 10.0
    drawn.plan = vdta.Plan({"met2": list(obstacles)})
    tracks = tracks or {"a": (0.0, 20.0), "b": (0.0, 20.0)}
    drawn.ports = {"x": {name: Port(name, "met1", db.DBox(left, 5.0, right, 5.3)) for name, (left, right) in
                         tracks.items()}}
    return drawn


def pair_route():
    return vdta.Route(vdta.Wire("vp", (("x", "a"),)), vdta.Wire("vn", (("x", "b"),)), "met2")


@pytest.mark.parametrize("obstacle", [db.DBox(10.5, 0.0, 11.0, 10.0), db.DBox(9.0, 0.0, 9.5, 10.0)])
def test_offset_clears_an_obstacle_on_either_side_alike(obstacle):
    # a riser 0.26 um wide keeps 0.14 um from the cell's strap, so its centre lies 0.27 um beyond it
    drawn = bare_core([obstacle])
    assert drawn.offset(pair_route(), 4.0, 6.0) == pytest.approx(1.27)


def test_offset_keeps_the_wire_space_between_the_two_wires():
    assert bare_core().offset(pair_route(), 4.0, 6.0) == pytest.approx((vdta.RISER_WIDTH + vdta.WIRE_SPACE) / 2)


@pytest.mark.parametrize("tracks", [{"a": (0.0, 12.0), "b": (2.0, 20.0)}, {"a": (2.0, 20.0), "b": (0.0, 12.0)}])
def test_landing_room_is_where_both_tracks_overlap_in_either_order(tracks):
    drawn = bare_core(tracks=tracks)
    wire = vdta.Wire("vp", (("x", "a"), ("x", "b")))
    margin = tech.VIA_SIZE / 2 + tech.MET1_ENCLOSE_VIA_END
    assert drawn.landing_room(wire) == (pytest.approx(2.0 + margin), pytest.approx(12.0 - margin))


def test_route_whose_track_lies_wholly_on_the_other_side_fails():
    drawn = bare_core(tracks={"a": (12.0, 20.0), "b": (0.0, 20.0)})
    with pytest.raises(ValueError, match="no room for the wires of vp and vn"):
        drawn.offset(pair_route(), 4.0, 6.0)


def test_rings_too_short_to_bridge_twice_fail(core):
    drawn = vdta.Core.__new__(vdta.Core)
    drawn.__dict__.update(core.__dict__)
    item = core.floorplan.placements[-2]
    drawn.ring_bands = lambda instance: (db.DBox(core.axis - 1.0, 0.0, core.axis + 1.0, 0.2),) * 2
    with pytest.raises(ValueError, match=f"the rings of xsources2 and {item.instance} are too short to bridge twice"):
        drawn.bridges()


def test_ring_whose_other_side_is_not_where_symmetry_puts_it_fails(core):
    drawn = vdta.Core.__new__(vdta.Core)
    drawn.__dict__.update(core.__dict__)
    drawn.metal = core.metal - db.Region(core.ring_bands("xpair1")[1].to_itype(core.layout.dbu))
    with pytest.raises(ValueError, match="the guard ring of xpair1 has no met1 where its vss band mirrored would lie"):
        drawn.ring_bands("xpair1")
