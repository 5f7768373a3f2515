import subprocess
import sys

import klayout.db as db
import pytest

from laburnum_gm import build, floorplan, layout_check
from laburnum_gm.component import new_layout

BOXES = {"ota_sources": (10.0, 2.0), "nmos_mirror": (8.0, 1.0), "input_pair": (9.0, 3.0)}


def placement(name, x, y, width=2.0, height=1.0):
    return floorplan.Placement(name, "cell", x, y, width, height, False)


# A SMALL CORE

def test_small_core_matches_the_boxes_summed_by_hand():
    plan = floorplan.plan(BOXES, channel=0.5)

    # two rows of each cell and five channels of 0.5 um, as wide as the widest row
    assert plan.width == pytest.approx(10.0)
    assert plan.height == pytest.approx(2 * (2.0 + 1.0 + 3.0) + 5 * 0.5)
    assert plan.area == pytest.approx(10.0 * 14.5)
    assert plan.cell_area == pytest.approx(2 * (20.0 + 8.0 + 27.0))
    assert plan.wiring_share == pytest.approx(1 - 110.0 / 145.0)


def test_rows_run_from_the_top_in_order_with_the_pairs_in_the_middle():
    plan = floorplan.plan(BOXES, channel=0.5)
    names = [item.instance for item in sorted(plan.placements, key=lambda item: -item.y)]
    assert names == ["xsources1", "xmirror1", "xpair1", "xpair2", "xmirror2", "xsources2"]
    assert min(item.y for item in plan.placements) == 0.0
    pair1, pair2 = (next(item for item in plan.placements if item.instance == name) for name in ("xpair1", "xpair2"))
    assert pair1.y - pair2.top == pytest.approx(0.5)
    assert (pair1.flipped, pair2.flipped) == (False, True)


@pytest.mark.parametrize("widest", ["ota_sources", "input_pair"])
def test_core_is_as_wide_as_its_widest_row_wherever_it_lies(widest):
    boxes = {cell: (5.0, 1.0) for cell in BOXES}
    boxes[widest] = (7.0, 1.0)
    assert floorplan.plan(boxes, channel=0.0).width == pytest.approx(7.0)


def test_rows_without_an_axis_are_centred():
    plan = floorplan.plan(BOXES, channel=0.5)
    assert plan.axis == pytest.approx(5.0)
    for item in plan.placements:
        assert item.x + item.width / 2 == pytest.approx(5.0), item.instance


def test_rows_share_their_axis_and_the_core_grows_by_the_offset():
    # the mirror's axis 1 um left of its centre puts its box 1 um further right than centring would
    axes = {"ota_sources": 5.0, "nmos_mirror": 3.0, "input_pair": 4.5}
    plan = floorplan.plan(BOXES, channel=0.5, axes=axes)
    by_cell = {item.cell: item for item in plan.placements}
    assert plan.axis == pytest.approx(5.0)
    assert by_cell["nmos_mirror"].x == pytest.approx(2.0)
    assert by_cell["input_pair"].x == pytest.approx(0.5)
    assert plan.width == pytest.approx(10.0)
    # an axis far to the right of a narrow row makes the core wider than its widest row
    plan = floorplan.plan(BOXES, channel=0.5, axes={**axes, "nmos_mirror": 7.5})
    assert plan.axis == pytest.approx(7.5)
    assert plan.width == pytest.approx(12.5)


def test_axis_between_grid_points_is_placed_on_the_grid():
    plan = floorplan.plan(BOXES, channel=0.5, axes={"nmos_mirror": 4.0025, "ota_sources": 5.0, "input_pair": 4.5})
    mirror = next(item for item in plan.placements if item.cell == "nmos_mirror")
    assert abs(mirror.x - 0.9975) <= 0.0025 + 1e-9
    assert round(mirror.x / 0.005, 6) == round(mirror.x / 0.005)


# REFUSALS

def test_a_missing_cell_fails():
    boxes = {cell: box for cell, box in BOXES.items() if cell != "nmos_mirror"}
    with pytest.raises(ValueError, match="no box for cell nmos_mirror"):
        floorplan.plan(boxes)


def test_an_empty_box_fails():
    with pytest.raises(ValueError, match="empty box"):
        floorplan.plan({**BOXES, "input_pair": (9.0, 0.0)})


def test_an_axis_for_a_cell_in_no_row_fails():
    with pytest.raises(ValueError, match="an axis for dtmos_nfet, which no row holds"):
        floorplan.plan(BOXES, axes={"dtmos_nfet": 1.0})


@pytest.mark.parametrize("axis", [-0.005, 8.005])
def test_an_axis_outside_its_box_fails(axis):
    with pytest.raises(ValueError, match="axis of cell nmos_mirror lies"):
        floorplan.plan(BOXES, axes={"nmos_mirror": axis})


def test_overlapping_rows_fail():
    with pytest.raises(ValueError, match="xsources1 and xmirror1 overlap"):
        floorplan.plan(BOXES, channel=-0.01)


def test_touching_boxes_pass_and_one_grid_step_of_overlap_fails():
    floorplan.check_overlaps([placement("a", 0.0, 0.0), placement("b", 2.0, 0.0), placement("c", 0.0, 1.0)])
    with pytest.raises(ValueError, match="a and b overlap"):
        floorplan.check_overlaps([placement("a", 0.0, 0.0), placement("b", 1.995, 0.0)])
    with pytest.raises(ValueError, match="b and a overlap"):
        floorplan.check_overlaps([placement("b", 0.0, 0.995), placement("a", 0.0, 0.0)])


# LIMITS

def test_core_just_over_the_area_row_fails_and_at_it_passes():
    plan = floorplan.plan(BOXES, channel=0.5)
    assert floorplan.failures(plan, plan.area) == []
    assert floorplan.failures(plan, plan.area - 0.01) == [
        f"core area {plan.area:.1f} um2 is over the area row's {plan.area - 0.01:g} um2"]


def test_wiring_share_just_under_ten_percent_fails():
    # two rows 10 um and about 8 um wide leave about 2 of 20 um2 beside the shorter one
    rows = (("xtop", "ota_sources", False), ("xbottom", "input_pair", False))
    under = floorplan.plan({"ota_sources": (10.0, 1.0), "input_pair": (8.01, 1.0)}, rows, channel=0.0)
    inside = floorplan.plan({"ota_sources": (10.0, 1.0), "input_pair": (7.99, 1.0)}, rows, channel=0.0)
    assert floorplan.failures(under, 1e6) == ["wiring share 9.95 % is under 10 %"]
    assert floorplan.failures(inside, 1e6) == []


def test_area_row_is_read_from_the_specification(tmp_path):
    assert floorplan.area_limit() > 0
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "area"\nmax = 123\n')
    assert floorplan.area_limit(path) == 123.0


@pytest.mark.parametrize("text", ['[[spec]]\nname = "iq"\nmax = 25\n', '[[spec]]\nname = "area"\nmin = 1\n',
                                  '[[spec]]\nname = "area"\nmax = "big"\n'])
def test_a_specification_without_one_area_maximum_fails(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(ValueError, match="no single area row"):
        floorplan.area_limit(path)


def test_a_garbled_or_missing_specification_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[spec]\nname = area\n")
    with pytest.raises(Exception):
        floorplan.area_limit(path)
    with pytest.raises(FileNotFoundError):
        floorplan.area_limit(tmp_path / "none.toml")


# BOXES FROM GDS

def test_cell_box_is_the_drawn_box(cell_gds):
    layout = new_layout()
    drawn = build.draw(layout, "ota_sources").bbox()
    assert floorplan.cell_box(cell_gds / "ota_sources.gds") == (pytest.approx(drawn.width()),
                                                               pytest.approx(drawn.height()))


def test_cell_axis_is_the_middle_of_its_matched_tracks(cell_gds):
    layout = new_layout()
    drawn = build.draw(layout, "nmos_mirror")
    middle = drawn.ports["dp"].box.center().x - drawn.bbox().left
    assert floorplan.cell_axis(cell_gds / "nmos_mirror.gds", "dp") == pytest.approx(middle, abs=0.001)


@pytest.mark.parametrize("text, found", [("dp", 0), ("vss", 2)])
def test_cell_axis_needs_one_label(tmp_path, text, found):
    layout = new_layout()
    top = layout.create_cell("cell")
    top.shapes(layout.layer(68, 20)).insert(db.DBox(0, 0, 4, 1))
    labels = top.shapes(layout.layer(68, 5))
    labels.insert(db.DText("vss", 1, 0.5))
    labels.insert(db.DText("vss", 3, 0.5))
    layout.write(str(tmp_path / "cell.gds"))
    with pytest.raises(ValueError, match=f"has {found} met1 labels '{text}', not one"):
        floorplan.cell_axis(tmp_path / "cell.gds", text)


def test_missing_garbled_or_empty_gds_fails(tmp_path):
    with pytest.raises(layout_check.CheckError, match="no GDS"):
        floorplan.cell_box(tmp_path / "none.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream")
    with pytest.raises(layout_check.CheckError, match="cannot read"):
        floorplan.cell_box(garbled)
    layout = new_layout()
    layout.create_cell("one")
    layout.create_cell("two")
    layout.write(str(tmp_path / "two.gds"))
    with pytest.raises(layout_check.CheckError, match="2 top cells"):
        floorplan.cell_box(tmp_path / "two.gds")
    layout = new_layout()
    layout.create_cell("empty").shapes(layout.layer(68, 20))
    layout.write(str(tmp_path / "empty.gds"))
    with pytest.raises(ValueError, match="draws nothing"):
        floorplan.cell_box(tmp_path / "empty.gds")


# THE CORE OF THE DESIGN

def test_core_of_the_design_fits_the_area_row_with_room_for_wiring(cell_gds, tmp_path):
    out = tmp_path / "floorplan.csv"
    done = subprocess.run([sys.executable, "-m", "laburnum_gm.floorplan", "--gds", str(cell_gds), "--out", str(out)],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    rows = out.read_text().splitlines()
    assert rows[0].startswith("instance,cell,x_um")
    assert [row.split(",")[0] for row in rows[1:8]] == ["xsources1", "xmirror1", "xpair1", "xpair2", "xmirror2",
                                                       "xsources2", "core"]
    assert "wiring share" in rows[-1]


def test_command_fails_without_a_cell(cell_gds, tmp_path):
    for name in ("input_pair", "nmos_mirror"):
        (tmp_path / f"{name}.gds").write_bytes((cell_gds / f"{name}.gds").read_bytes())
    done = subprocess.run([sys.executable, "-m", "laburnum_gm.floorplan", "--gds", str(tmp_path)],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode != 0
    assert "ota_sources.gds" in done.stderr
