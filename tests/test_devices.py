import pytest

from laburnum_gm import devices, sizing, tech
from laburnum_gm.component import new_layout
from conftest import region, um


def gates(layout, cell):
    return region(layout, cell, "poly") & region(layout, cell, "diff")


def test_gate_size_read_back_from_gds(device_cells):
    for name, (parameters, (layout, top)) in device_cells.items():
        fingers = parameters.get("fingers", 1) * parameters.get("multiplier", 1)
        boxes = [polygon.bbox() for polygon in gates(layout, top).each()]
        assert len(boxes) == fingers, name
        for gate in boxes:
            assert gate.width() == um(parameters["l"]), name
            assert gate.height() == um(parameters["w"] / parameters.get("fingers", 1)), name


def test_well_encloses_diffusion_and_tap(device_cells):
    for name, (_, (layout, top)) in device_cells.items():
        well = region(layout, top, "nwell")
        pdiff = region(layout, top, "diff") & region(layout, top, "psdm")
        ntap = region(layout, top, "tap") & region(layout, top, "nsdm")
        assert not pdiff.is_empty() and not ntap.is_empty()
        assert (pdiff - well.sized(-um(tech.NWELL_ENCLOSE_PDIFF))).is_empty(), name
        assert (ntap - well.sized(-um(tech.NWELL_ENCLOSE_NTAP))).is_empty(), name
        # one step further in must cut the diffusion, so the margin is the drawn one and no more
        assert (pdiff - well.sized(-um(devices.WELL_MARGIN) - 1)).count() > 0, name


def test_one_well_and_two_taps_per_device(device_cells):
    for name, (_, (layout, top)) in device_cells.items():
        assert region(layout, top, "nwell").count() == 1, name
        ntap = region(layout, top, "tap") & region(layout, top, "nsdm")
        assert ntap.count() == 2, name


def test_no_diffusion_farther_than_latchup_distance_from_a_tap(device_cells):
    for name, (_, (layout, top)) in device_cells.items():
        pdiff = region(layout, top, "diff") & region(layout, top, "psdm")
        ntap = region(layout, top, "tap") & region(layout, top, "nsdm")
        assert (pdiff - ntap.sized(um(15.0))).is_empty(), name


@pytest.mark.parametrize("length, drawn", [(0.345, False), (0.35, True)])
def test_shortest_dtmos_pfet(length, drawn):
    layout = new_layout()
    if drawn:
        devices.mos_array(layout, "pfet_01v8_lvt", 1.0, length)
    else:
        with pytest.raises(ValueError, match="under 0.35 um, the shortest pfet_01v8_lvt"):
            devices.mos_array(layout, "pfet_01v8_lvt", 1.0, length)


@pytest.mark.parametrize("width, drawn", [(0.415, False), (0.42, True)])
def test_narrowest_finger(width, drawn):
    layout = new_layout()
    if drawn:
        devices.mos_array(layout, "pfet_01v8_lvt", width, 1.0)
    else:
        with pytest.raises(ValueError, match="finger width 0.415 um is under 0.42 um"):
            devices.mos_array(layout, "pfet_01v8_lvt", width, 1.0)


@pytest.mark.parametrize("arguments, message", [
    ({"w": 5.002, "l": 2.0}, "W = 5.002 um is off the 0.005 um grid"),
    ({"w": 5.0, "l": 2.001}, "L = 2.001 um is off the 0.005 um grid"),
    ({"w": 5.0, "l": 2.0, "fingers": 3}, "finger width = 1.666667 um is off the 0.005 um grid"),
    ({"w": 5.0, "l": 2.0, "fingers": 0}, "fingers must be a whole number of 1 or more"),
    ({"w": 5.0, "l": 2.0, "multiplier": 1.5}, "multiplier must be a whole number of 1 or more"),
    ({"w": 5.0, "l": 2.0, "well": "twin"}, "unknown well style 'twin'"),
    ({"w": 5.0, "l": 2.0, "well": "dnw"}, "well style 'dnw' does not apply to pfet_01v8_lvt"),
    ({"w": 5.0, "l": 2.0, "kit": "nokit"}, "unknown kit 'nokit'"),
    ({"w": 5.0, "l": 2.0, "device": "pfet_01v8_nokit"}, "unknown device 'pfet_01v8_nokit'"),
])
def test_refused_inputs(arguments, message):
    arguments = dict(arguments)
    device = arguments.pop("device", "pfet_01v8_lvt")
    with pytest.raises(ValueError, match=message):
        devices.mos_array(new_layout(), device, **arguments)


def test_shared_well_draws_no_well_and_no_tap():
    layout = new_layout()
    array = devices.mos_array(layout, "pfet_01v8_lvt", 5.0, 2.0, well="shared")
    assert region(layout, array.cell, "nwell").is_empty()
    assert region(layout, array.cell, "tap").is_empty()
    named = {name for name in array.ports if not name[-1].isdigit()}
    assert named == {"d", "g", "g_right", "s"}


def test_multiplier_repeats_the_fingers():
    layout = new_layout()
    array = devices.mos_array(layout, "pfet_01v8_lvt", 10.0, 1.0, fingers=2, multiplier=3)
    boxes = [polygon.bbox() for polygon in gates(layout, array.cell).each()]
    assert len(boxes) == 6
    assert {gate.height() for gate in boxes} == {um(5.0)}


def test_junction_geometry_of_one_finger():
    # a 5 um finger with 0.29 um of contacted diffusion each side
    junction = devices.junction_geometry(devices.Size(5.0, 2.0))
    assert junction == {"as": pytest.approx(1.45), "ad": pytest.approx(1.45),
                        "ps": pytest.approx(10.58), "pd": pytest.approx(10.58)}


@pytest.mark.parametrize("fingers, sources, drains", [(1, 1, 1), (2, 2, 1), (3, 2, 2), (4, 3, 2)])
def test_junction_geometry_counts_outer_strips_as_sources(fingers, sources, drains):
    junction = devices.junction_geometry(devices.Size(2.0 * fingers, 1.0, fingers))
    assert junction["as"] == pytest.approx(sources * 2.0 * 0.29)
    assert junction["ad"] == pytest.approx(drains * 2.0 * 0.29)
    assert junction["ps"] == pytest.approx(sources * 2 * (2.0 + 0.29))
    assert junction["pd"] == pytest.approx(drains * 2 * (2.0 + 0.29))


def test_junction_geometry_matches_drawn_diffusion():
    layout = new_layout()
    size = devices.Size(20.0, 8.0, 2)
    array = devices.mos_array(layout, "pfet_01v8_lvt", size.w, size.l, size.fingers)
    diffusion = region(layout, array.cell, "diff") - region(layout, array.cell, "poly")
    junction = devices.junction_geometry(size)
    assert diffusion.area() == um(junction["as"] + junction["ad"]) * 1000


def test_drawn_dimensions_meet_the_rules_they_come_from():
    contact_stack = tech.LICON_SPACE_GATE + tech.LICON_SIZE + tech.DIFF_ENCLOSE_LICON_END
    assert devices.SD >= max(tech.DIFF_EXTEND_GATE, contact_stack)
    assert devices.GATE_BAR_GAP + tech.POLY_ENCLOSE_LICON_END >= tech.POLY_LICON_SPACE_PDIFF
    assert devices.GATE_PAD ** 2 >= tech.MET1_AREA
    assert tech.on_grid(devices.GATE_BAR_GAP)


def test_segments_put_a_tied_tap_column_between_diffusions():
    layout = new_layout()
    size = devices.Size(24.0, 4.5, 6, segment=2)
    array = devices.mos_array(layout, "pfet_01v8_lvt", size.w, size.l, size.fingers, segment=size.segment)
    assert region(layout, array.cell, "diff").count() == 3
    assert region(layout, array.cell, "nwell").count() == 1
    ntap = region(layout, array.cell, "tap") & region(layout, array.cell, "nsdm")
    assert ntap.count() == 4
    assert {"g", "g_1", "g_2", "g_right", "b", "b_1", "b_2", "b_right"} <= set(array.ports)
    # every diffusion begins and ends on a source, so the drains are the odd strips only
    assert sum(name.startswith("s") and name[1:].isdigit() for name in array.ports) == 6
    assert sum(name.startswith("d") and name[1:].isdigit() for name in array.ports) == 3
    diffusion = region(layout, array.cell, "diff") - region(layout, array.cell, "poly")
    junction = devices.junction_geometry(size)
    assert diffusion.area() == um(junction["as"] + junction["ad"]) * 1000


@pytest.mark.parametrize("segment, drawn", [(0, False), (6, True)])
def test_long_row_needs_tap_columns(segment, drawn):
    # 36 fingers of L = 4.5 um make a 173 um diffusion, and 6 fingers stay within reach of a tap
    arguments = ("pfet_01v8_lvt", 135.0, 4.5, 36)
    if drawn:
        array = devices.mos_array(new_layout(), *arguments, segment=segment)
        assert devices.tap_distance(devices.Size(135.0, 4.5, 36, segment=segment)) <= tech.LATCHUP_CONTACT_REACH
        assert array.cell.name.endswith("_s6")
    else:
        with pytest.raises(ValueError, match=r"from a tap contact, over 14.915 um \(LU.3\)"):
            devices.mos_array(new_layout(), *arguments, segment=segment)


@pytest.mark.parametrize("segment, message", [
    (5, "36 fingers do not split into segments of 5"),
    (-1, "segment must be a whole number of fingers"),
    (1.5, "segment must be a whole number of fingers"),
])
def test_refused_segments(segment, message):
    with pytest.raises(ValueError, match=message):
        devices.mos_array(new_layout(), "pfet_01v8_lvt", 135.0, 4.5, 36, segment=segment)


@pytest.mark.parametrize("segment, sources, drains", [(0, 19, 18), (6, 24, 18), (2, 36, 18)])
def test_junction_geometry_of_segments(segment, sources, drains):
    junction = devices.junction_geometry(devices.Size(135.0, 4.5, 36, segment=segment))
    assert junction["as"] == pytest.approx(sources * 3.75 * 0.29)
    assert junction["ad"] == pytest.approx(drains * 3.75 * 0.29)


@pytest.mark.parametrize("length, drawn", [(4.515, False), (4.51, True)])
def test_latchup_reach_of_a_segment(length, drawn):
    # six fingers of L = 4.51 um reach 14.905 um from the contacts and of 4.515 um 14.92 um
    if drawn:
        devices.mos_array(new_layout(), "pfet_01v8_lvt", 22.5, length, 6)
    else:
        with pytest.raises(ValueError, match="LU.3"):
            devices.mos_array(new_layout(), "pfet_01v8_lvt", 22.5, length, 6)


# NFETS

@pytest.mark.parametrize("length, drawn", [(0.145, False), (0.15, True)])
def test_shortest_nfet(length, drawn):
    if drawn:
        devices.mos_array(new_layout(), "nfet_01v8_lvt", 1.0, length, well="shared")
    else:
        with pytest.raises(ValueError, match=r"under 0.15 um, the shortest nfet_01v8_lvt \(poly.1a\)"):
            devices.mos_array(new_layout(), "nfet_01v8_lvt", 1.0, length, well="shared")


@pytest.mark.parametrize("width, drawn", [(0.415, False), (0.42, True)])
def test_narrowest_nfet_finger(width, drawn):
    if drawn:
        devices.mos_array(new_layout(), "nfet_01v8_lvt", width, 1.0, well="dnw")
    else:
        with pytest.raises(ValueError, match="0.415 um is under 0.42 um, the narrowest nfet_01v8_lvt in the kit's models"):
            devices.mos_array(new_layout(), "nfet_01v8_lvt", width, 1.0, well="dnw")


@pytest.mark.parametrize("device", sorted(devices.DEVICES))
def test_narrowest_finger_is_the_models_narrowest_bin(device):
    assert devices.DEVICES[device]["width_min"] == pytest.approx(min(entry["wmin"] for entry in sizing.model_bins(device)))
    assert devices.DEVICES[device]["length_min"] == pytest.approx(min(entry["lmin"] for entry in sizing.model_bins(device)))


def test_nfet_refuses_its_own_n_well():
    with pytest.raises(ValueError, match="well style 'own' does not apply to nfet_01v8_lvt"):
        devices.mos_array(new_layout(), "nfet_01v8_lvt", 5.0, 1.0, well="own")


def test_substrate_nfet_draws_n_diffusion_and_no_well_or_tap():
    layout = new_layout()
    array = devices.mos_array(layout, "nfet_01v8_lvt", 10.0, 1.0, fingers=2, well="shared")
    diffusion = region(layout, array.cell, "diff")
    assert (diffusion - region(layout, array.cell, "nsdm")).is_empty()
    assert region(layout, array.cell, "psdm").is_empty()
    for name in ("nwell", "dnwell", "tap"):
        assert region(layout, array.cell, name).is_empty(), name
    assert (diffusion - region(layout, array.cell, "lvtn").sized(-um(tech.LVTN_ENCLOSE_GATE))).is_empty()


@pytest.fixture(scope="module")
def dnw_array():
    layout = new_layout()
    return layout, devices.mos_array(layout, "nfet_01v8_lvt", 70.0, 1.8, 16, well="dnw", segment=8)


def test_dnw_nfet_sits_in_an_isolated_p_well_with_p_taps(dnw_array):
    layout, array = dnw_array
    cell = array.cell
    deep = region(layout, cell, "dnwell")
    well = region(layout, cell, "nwell")
    assert deep.count() == 1 and well.count() == 1 and next(well.each()).holes() == 1
    pwell = deep - well
    ndiff = region(layout, cell, "diff") & region(layout, cell, "nsdm")
    ptap = region(layout, cell, "tap") & region(layout, cell, "psdm")
    assert ptap.count() == 3
    assert (ndiff - pwell).is_empty() and (ptap - pwell).is_empty()
    assert well.separation_check(ndiff, um(tech.NDIFF_SPACE_NWELL)).is_empty()
    assert well.separation_check(ptap, um(tech.PTAP_SPACE_NWELL)).is_empty()
    assert (ndiff - ptap.sized(um(tech.LATCHUP_CONTACT_REACH))).is_empty()


def test_n_well_ring_overlaps_the_deep_n_well_edge_by_the_rule(dnw_array):
    layout, array = dnw_array
    cell = array.cell
    deep = region(layout, cell, "dnwell")
    well = region(layout, cell, "nwell")
    edge_band = deep.sized(um(tech.NWELL_OVER_DNWELL_OUTSIDE)) - deep.sized(-um(tech.NWELL_OVER_DNWELL_INSIDE))
    assert (edge_band - well).is_empty()
    # one step further out or in leaves the band uncovered, so the ring is no wider than the rule
    outside = deep.sized(um(tech.NWELL_OVER_DNWELL_OUTSIDE) + 1) - deep.sized(um(tech.NWELL_OVER_DNWELL_OUTSIDE))
    inside = deep.sized(-um(tech.NWELL_OVER_DNWELL_INSIDE)) - deep.sized(-um(tech.NWELL_OVER_DNWELL_INSIDE) - 1)
    assert (outside & well).is_empty()
    assert (inside & well).is_empty()
    ntap = region(layout, cell, "tap") & region(layout, cell, "nsdm")
    assert ntap.count() == 1 and next(ntap.each()).holes() == 1
    assert (ntap - well.sized(-um(tech.NWELL_ENCLOSE_NTAP))).is_empty()
    assert {"nw", "b", "b_1", "b_right", "g", "g_1", "g_right"} <= set(array.ports)


@pytest.mark.parametrize("fingers, segment", [(16, 8), (6, 0), (36, 6)])
def test_within_reach_cuts_the_longest_diffusion_in_reach(fingers, segment):
    size = devices.Size(4.375 * fingers, 1.8 if fingers != 36 else 4.5, fingers)
    assert devices.within_reach("nfet_01v8_lvt", size) == devices.Size(size.w, size.l, fingers, segment=segment)


@pytest.mark.parametrize("length", [0.15, 0.265, 0.27, 0.5])
def test_short_fingers_get_a_poly_head_that_holds_a_contact(length):
    layout = new_layout()
    array = devices.mos_array(layout, "nfet_01v8_lvt", 8.0, length, 4, well="shared")
    poly = region(layout, array.cell, "poly")
    licons = region(layout, array.cell, "licon") - region(layout, array.cell, "diff").sized(um(0.1))
    assert licons.count() >= 4
    # licon.8 across the bar and licon.8a along the finger
    across = poly.sized(-um(tech.POLY_ENCLOSE_LICON), 0, 2)
    along = poly.sized(0, -um(tech.POLY_ENCLOSE_LICON_END), 2)
    assert (licons - across).is_empty() and (licons - along).is_empty()
    assert licons.space_check(um(tech.LICON_SPACE)).is_empty()
    assert (licons - region(layout, array.cell, "npc").sized(-um(tech.NPC_ENCLOSE_POLY_LICON))).is_empty()
