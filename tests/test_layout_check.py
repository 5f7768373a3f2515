import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from laburnum_gm import design, devices, guard_ring, layout_check, tech, well_tie
from laburnum_gm.cells.dtmos_pfet import dtmos_pfet
from laburnum_gm.component import Port, new_component, new_layout
from conftest import read_back, region, um

ROOT = Path(__file__).resolve().parent.parent
NETLISTS = ROOT / "build" / "spice"
DEVICE = ("pfet_01v8_lvt", 5.0, 2.0)
MODEL = "sky130_fd_pr__pfet_01v8_lvt"
DTMOS = f"XM1 d g s g {MODEL} L=2 W=5 nf=1 mult=1\n+ m=1"
UNTIED = "schematic 1 DTMOS device against 0 tied"
EXPECTED = {
    "dtmos_pfet_w5_l2": "1 guard ring (p+ 1), 1 DTMOS well, 1 DTMOS device tied, 0 ordinary devices, schematic 1",
    "dtmos_pfet_w20_l8": "1 guard ring (p+ 1), 1 DTMOS well, 1 DTMOS device tied, 0 ordinary devices, schematic 1",
    "input_pair": "1 guard ring (p+ 1), 3 DTMOS wells, 2 DTMOS devices tied, 1 ordinary device, schematic 2",
    "nmos_mirror": "1 guard ring (p+ 1), 0 DTMOS wells, 0 DTMOS devices tied, 5 ordinary devices, schematic 0",
    "ota_sources": "1 guard ring (p+ 1), 3 DTMOS wells, 3 DTMOS devices tied, 1 ordinary device, schematic 3",
    "dtmos_nfet": "2 guard rings (p+ 1, n+ 1), 1 DTMOS well, 1 DTMOS device tied, 0 ordinary devices, schematic 1",
    "vdta": "6 guard rings (p+ 6), 12 DTMOS wells, 10 DTMOS devices tied, 10 ordinary devices, schematic 10",
}


def write_netlist(folder, *lines):
    body = "\n".join(lines)
    (folder / "cell.spice").write_text(f"** sch_path: cell.sch\n.subckt cell d g s vss\n{body}\n.ends\n")


def write_views(folder, layout, *lines):
    layout.write(str(folder / "cell.gds"))
    write_netlist(folder, *lines)
    return layout_check.check("cell", folder, folder)


def label(top, ports, names):
    for name in names:
        top.label(Port(name, "met1", ports[name].box))


def array_cell(tie=True, ring=True, arrays=1, body=None):
    """W5/L2 DTMOS arrays in a row, their wells overlapping, with or without their ties and a ring."""
    layout = new_layout()
    top = new_component(layout, "cell")
    array = devices.mos_array(layout, *DEVICE)
    well = array.cell.dbbox_per_layer(tech.layer(layout, "nwell"))
    for index in range(arrays):
        ports = top.place(array, tech.snap(index * (well.width() - devices.WELL_MARGIN)))
        if tie:
            well_tie.tie_every_column(top, ports)
    if body:
        top.label(Port(body, "met1", ports["b"].box))
    label(top, ports, ("d", "g", "s"))
    if ring:
        top.label(top.place(guard_ring.around(layout, top.bbox()))["vss"])
    return layout


def flat_dtmos_pfet():
    layout = new_layout()
    top = dtmos_pfet(layout, "cell", *DEVICE[1:], device=DEVICE[0]).cell
    top.flatten(-1, True)
    return layout, top


def replace(layout, top, name, kept):
    shapes = top.shapes(tech.layer(layout, name))
    shapes.clear()
    shapes.insert(kept)


def open_ring(layout, top, side):
    """Cut the ring's tap and implant across one side, one grid step wide, midway between two contacts."""
    width = um(guard_ring.RING_WIDTH)
    margin = um(0.2)
    outer = region(layout, top, "tap").bbox()
    strips = {
        "left": db.Box(outer.left, outer.bottom + width, outer.left + width, outer.top - width),
        "right": db.Box(outer.right - width, outer.bottom + width, outer.right, outer.top - width),
        "bottom": db.Box(outer.left + width, outer.bottom, outer.right - width, outer.bottom + width),
        "top": db.Box(outer.left + width, outer.top - width, outer.right - width, outer.top),
    }
    strip = strips[side]
    contacts = [polygon.bbox() for polygon in (region(layout, top, "licon") & db.Region(strip)).each()]
    middle = len(contacts) // 2
    step = um(tech.GRID)
    if side in ("left", "right"):
        contacts.sort(key=lambda contact: contact.bottom)
        start = (contacts[middle - 1].top + contacts[middle].bottom) // 2
        cut = db.Box(strip.left - margin, start, strip.right + margin, start + step)
    else:
        contacts.sort(key=lambda contact: contact.left)
        start = (contacts[middle - 1].right + contacts[middle].left) // 2
        cut = db.Box(start, strip.bottom - margin, start + step, strip.top + margin)
    assert start % step == 0
    for name in ("tap", "psdm"):
        replace(layout, top, name, region(layout, top, name) - db.Region(cut))


# CLEAN CELLS

@pytest.mark.parametrize("cell", design.cell_names())
def test_clean_cell_passes_with_its_counts(cell, cell_gds):
    assert (NETLISTS / f"{cell}.spice").exists(), f"build/spice/{cell}.spice is missing: run make first"
    report = layout_check.check(cell, cell_gds, NETLISTS)
    assert report.line() == f"{cell}: pass, {EXPECTED[cell]}"


def test_command_prints_one_line_per_cell_and_exits_by_the_worst(cell_gds, tmp_path):
    cells = ["dtmos_pfet_w5_l2", "input_pair"]
    command = [sys.executable, "-m", "laburnum_gm.layout_check", *cells, "--gds", str(cell_gds),
               "--spice", str(NETLISTS)]
    clean = subprocess.run(command, capture_output=True, text=True, cwd=ROOT, timeout=60)
    assert clean.returncode == 0, clean.stdout + clean.stderr
    assert [line.split(":")[0] for line in clean.stdout.splitlines()] == cells

    # one cell missing from its folder fails the run
    (tmp_path / "dtmos_pfet_w5_l2.gds").write_bytes((cell_gds / "dtmos_pfet_w5_l2.gds").read_bytes())
    command[command.index("--gds") + 1] = str(tmp_path)
    failed = subprocess.run(command, capture_output=True, text=True, cwd=ROOT, timeout=60)
    assert failed.returncode == 1
    lines = failed.stdout.splitlines()
    assert lines[0].startswith("dtmos_pfet_w5_l2: pass, ")
    assert lines[1].startswith("input_pair: fail (no GDS at")


# GUARD RINGS

def test_cell_without_its_ring_fails(tmp_path):
    report = write_views(tmp_path, array_cell(ring=False), DTMOS)
    assert report.failures == ["no guard ring"]
    assert report.line().startswith("cell: fail (no guard ring), 0 guard rings, 1 DTMOS well, ")


@pytest.mark.parametrize("sides, failures", [
    (["left"], ["1 open guard ring around the devices"]),
    (["bottom"], ["1 open guard ring around the devices"]),
    (["right"], ["1 open guard ring around the devices"]),
    (["top"], ["1 open guard ring around the devices"]),
    # two pieces, neither along three sides
    (["left", "bottom"], ["no guard ring"]),
])
def test_ring_opened_by_one_grid_step_fails(sides, failures, tmp_path):
    layout, top = flat_dtmos_pfet()
    for side in sides:
        open_ring(layout, top, side)
    assert not any(polygon.holes() for polygon in region(layout, top, "tap").each())
    assert write_views(tmp_path, layout, DTMOS).failures == failures


def test_ring_of_mixed_implants_fails(tmp_path):
    layout, top = flat_dtmos_pfet()
    outer = next(polygon for polygon in region(layout, top, "tap").each() if polygon.holes()).bbox()
    corner = db.Region(db.Box(outer.left, outer.bottom, outer.left + um(1.0), outer.bottom + um(1.0)))
    replace(layout, top, "psdm", region(layout, top, "psdm") - corner)
    replace(layout, top, "nsdm", region(layout, top, "nsdm") + (corner & region(layout, top, "tap")))
    report = write_views(tmp_path, layout, DTMOS)
    assert report.failures == ["guard ring not under one implant", "no guard ring"]


# TIES AND WELLS

def test_dtmos_array_without_its_tie_fails(tmp_path):
    report = write_views(tmp_path, array_cell(tie=False), DTMOS)
    assert report.failures == ["DTMOS device without its tie", UNTIED]


@pytest.mark.parametrize("arrays", [2, 3])
def test_well_shared_by_dtmos_devices_fails(arrays, tmp_path):
    lines = [f"XM{index} d{index} g{index} s{index} g{index} {MODEL} L=2 W=5" for index in range(arrays)]
    report = write_views(tmp_path, array_cell(arrays=arrays), *lines)
    assert report.failures == [f"well shared by {arrays} DTMOS devices",
                               f"schematic {arrays} DTMOS devices against 0 tied"]


@pytest.mark.parametrize("supply", sorted(layout_check.SUPPLIES))
def test_well_at_a_supply_holds_ordinary_devices(supply, tmp_path):
    report = write_views(tmp_path, array_cell(tie=False, body=supply), f"XM1 d g s {supply} {MODEL} L=2 W=5")
    assert report.line() == "cell: pass, 1 guard ring (p+ 1), 0 DTMOS wells, 0 DTMOS devices tied, " \
                            "1 ordinary device, schematic 0"


def test_dtmos_well_tied_to_a_supply_is_ordinary_on_both_sides(tmp_path):
    # gate and well both on vdd, as the input pair's dummies are
    report = write_views(tmp_path, array_cell(body="vdd"), f"XM1 d vdd s vdd {MODEL} L=2 W=5")
    assert report.passed and report.tied == 0 and report.ordinary == 1


def test_well_tied_to_a_net_that_is_no_supply_fails(tmp_path):
    report = write_views(tmp_path, array_cell(tie=False, body="bias"), f"XM1 d g s bias {MODEL} L=2 W=5")
    assert report.failures == ["DTMOS device without its tie"]


@pytest.mark.parametrize("tie", [True, False])
def test_nfet_in_an_isolated_p_well_is_dtmos_when_tied(tie, tmp_path):
    layout = new_layout()
    top = new_component(layout, "cell")
    ports = top.place(devices.mos_array(layout, "nfet_01v8_lvt", 5.0, 1.0, well="dnw"))
    if tie:
        well_tie.tie_every_column(top, ports)
    top.label(Port("vdd", "met1", ports["nw"].box))
    label(top, ports, ("d", "g", "s"))
    top.label(top.place(guard_ring.around(layout, top.bbox()))["vss"])
    report = write_views(tmp_path, layout, "XM1 d g s g sky130_fd_pr__nfet_01v8_lvt L=1 W=5")
    counts = ", 2 guard rings (p+ 1, n+ 1), " + ("1 DTMOS well, 1 DTMOS device tied" if tie else
                                                  "0 DTMOS wells, 0 DTMOS devices tied")
    assert counts in report.line()
    assert report.failures == ([] if tie else ["DTMOS device without its tie", UNTIED])


# CELLS IT CANNOT CLASSIFY

def without_implant(layout, top):
    replace(layout, top, "psdm", region(layout, top, "psdm") - region(layout, top, "psdm").interacting(
        region(layout, top, "diff")))


def without_well(layout, top):
    replace(layout, top, "nwell", db.Region())


def without_devices(layout, top):
    for name in ("poly", "diff"):
        replace(layout, top, name, db.Region())


def with_both_implants(layout, top):
    replace(layout, top, "nsdm", region(layout, top, "nsdm") + region(layout, top, "diff"))


@pytest.mark.parametrize("change, failures", [
    (without_implant, ["gate without an implant", "0 devices extracted from 1 gate", UNTIED]),
    (with_both_implants, ["gate under both implants", "nfet gate in an n-well"]),
    (without_well, ["pfet gate outside an n-well", "0 devices extracted from 1 gate", UNTIED]),
    (without_devices, ["no devices", UNTIED]),
])
def test_cell_it_cannot_classify_fails(change, failures, tmp_path):
    layout, top = flat_dtmos_pfet()
    change(layout, top)
    assert write_views(tmp_path, layout, DTMOS).failures == failures


# UNREADABLE VIEWS

def test_missing_gds_fails(tmp_path):
    write_netlist(tmp_path, DTMOS)
    report = layout_check.check("cell", tmp_path, tmp_path)
    assert report.line() == f"cell: fail (no GDS at {tmp_path / 'cell.gds'}), schematic 1"


def test_garbled_gds_fails(tmp_path):
    (tmp_path / "cell.gds").write_bytes(random.Random(1).randbytes(4096))
    write_netlist(tmp_path, DTMOS)
    report = layout_check.check("cell", tmp_path, tmp_path)
    assert len(report.failures) == 1
    assert report.failures[0].startswith(f"cannot read {tmp_path / 'cell.gds'} (")


def test_gds_with_two_top_cells_fails(tmp_path):
    layout = new_layout()
    dtmos_pfet(layout, "cell", *DEVICE[1:], device=DEVICE[0])
    guard_ring.guard_ring(layout, tech.box(0, 0, 4, 4))
    report = write_views(tmp_path, layout, DTMOS)
    assert report.failures == [f"{tmp_path / 'cell.gds'} holds 2 top cells, not one"]


def test_missing_netlist_fails(tmp_path):
    layout, _ = flat_dtmos_pfet()
    layout.write(str(tmp_path / "cell.gds"))
    report = layout_check.check("cell", tmp_path, tmp_path)
    assert report.failures == [f"no netlist at {tmp_path / 'cell.spice'}"]
    assert report.line().startswith(f"cell: fail (no netlist at {tmp_path / 'cell.spice'}), 1 guard ring (p+ 1), "
                                    "1 DTMOS well, 1 DTMOS device tied, ")


@pytest.mark.parametrize("text, message", [
    (random.Random(2).randbytes(4096), "cannot read {path} as a netlist (UnicodeDecodeError)"),
    (f".subckt cell d g s vss\n{DTMOS}\n".encode(), "{path}: subcircuit cell has no .ends"),
    (f".subckt other d g s vss\n{DTMOS}\n.ends\n".encode(), "{path}: the netlist has no subcircuit cell"),
    (f".subckt cell d g s vss\nXM1 d g s {MODEL} L=2 W=5\n.ends\n".encode(), "{path}: XM1 in cell has 3 pins, not 4"),
    (b".subckt cell d g s vss\nR1 d s 1k\n.ends\n", "{path}: element R1 in cell is not a kit device or a subcircuit"),
    (b".subckt cell d g s vss\n.ends\n", "{path} holds no kit MOS in cell"),
])
def test_garbled_netlist_fails(text, message, tmp_path):
    layout, _ = flat_dtmos_pfet()
    layout.write(str(tmp_path / "cell.gds"))
    (tmp_path / "cell.spice").write_bytes(text)
    report = layout_check.check("cell", tmp_path, tmp_path)
    assert report.failures == [message.format(path=tmp_path / "cell.spice")]


# SCHEMATIC COUNTS

@pytest.mark.parametrize("lines, count", [
    ([f"XM1 d g s vdd {MODEL}"], 0),
    ([f"XM1 d g s g {MODEL}", f"XM2 d h s h {MODEL}"], 2),
])
def test_schematic_count_that_differs_from_the_layout_fails(lines, count, tmp_path):
    layout, _ = flat_dtmos_pfet()
    report = write_views(tmp_path, layout, *lines)
    assert report.failures == [f"schematic {layout_check.plural(count, 'DTMOS device')} against 1 tied"]


@pytest.mark.parametrize("lines, count", [
    (["d g s g pfet"], 1),
    (["vss vss vss vss nfet"], 0),
    (["d g s vss nfet"], 0),
    (["d g s g pfet", "s g d g pfet"], 1),
    (["d g s g pfet", "e g s g pfet"], 2),
    (["d g s g pfet", "d g s g nfet"], 2),
    (["x x x x pfet", "x x x x pfet"], 1),
    (["vdd vdd vdd vdd pfet", "vdd vdd vdd vdd pfet"], 0),
    (["d vdd_bias s vdd_bias pfet"], 0),
    (["d vss s vss nfet", "d g s g nfet"], 1),
    (["d g s g nfet", "d vss s vss nfet"], 1),
])
def test_netlist_dtmos_devices_are_merged_in_parallel(lines, count):
    found = [(f"{layout_check.KIT_MOS}{fields[4]}_01v8_lvt", *fields[:4]) for fields in map(str.split, lines)]
    assert layout_check.schematic_dtmos(found) == count


def test_netlist_lines_continue_on_plus_lines(tmp_path):
    write_netlist(tmp_path, f"XM1 d g\n+ s g\n+ {MODEL} L=2\n+ W=5", f"XM2 d h s h {MODEL}")
    assert layout_check.netlist_devices(tmp_path / "cell.spice", "cell") == [
        (MODEL, "d", "g", "s", "g"), (MODEL, "d", "h", "s", "h")]


# RINGS OF THE DEEP N-WELL NFET

def flat_cell(cell_gds, name):
    layout, top = read_back(cell_gds / f"{name}.gds")
    top.flatten(-1, True)
    return layout, top


def dtmos_nfet_views(tmp_path, cell_gds, layout):
    layout.write(str(tmp_path / "dtmos_nfet.gds"))
    (tmp_path / "dtmos_nfet.spice").write_text((NETLISTS / "dtmos_nfet.spice").read_text())
    return layout_check.check("dtmos_nfet", tmp_path, tmp_path)


def p_ring(layout, top):
    ring = region(layout, top, "tap") & region(layout, top, "psdm")
    return next(polygon for polygon in ring.each() if polygon.holes())


def test_dtmos_nfet_without_its_p_ring_fails_though_its_n_ring_is_closed(tmp_path, cell_gds):
    layout, top = flat_cell(cell_gds, "dtmos_nfet")
    ring = db.Region(p_ring(layout, top))
    replace(layout, top, "tap", region(layout, top, "tap") - ring)
    report = dtmos_nfet_views(tmp_path, cell_gds, layout)
    assert report.rings == {"n+": 1}
    assert "no guard ring" in report.failures


@pytest.mark.parametrize("cut", ["removed", "opened"])
def test_deep_n_well_without_a_closed_n_well_ring_fails(cut, tmp_path, cell_gds):
    layout, top = flat_cell(cell_gds, "dtmos_nfet")
    well = region(layout, top, "nwell")
    if cut == "removed":
        replace(layout, top, "nwell", db.Region())
    else:
        outer = well.bbox()
        gap = db.Region(db.Box(outer.center().x, outer.bottom, outer.center().x + um(tech.GRID), outer.top))
        replace(layout, top, "nwell", well - gap)
    report = dtmos_nfet_views(tmp_path, cell_gds, layout)
    assert "deep n-well not closed by an n-well ring" in report.failures


def test_guard_ring_without_contacts_fails(tmp_path, cell_gds):
    layout, top = flat_cell(cell_gds, "dtmos_nfet")
    ring = db.Region(p_ring(layout, top))
    replace(layout, top, "licon", region(layout, top, "licon") - ring)
    report = dtmos_nfet_views(tmp_path, cell_gds, layout)
    assert "guard ring without contacts" in report.failures
    assert "guard ring not tied to vss" in report.failures


def test_guard_ring_without_its_vss_label_fails(tmp_path, cell_gds):
    layout, top = flat_cell(cell_gds, "dtmos_nfet")
    texts = top.shapes(tech.layer(layout, "met1_label"))
    kept = [shape.text for shape in texts.each() if shape.text.string != "vss"]
    texts.clear()
    for text in kept:
        texts.insert(text)
    report = dtmos_nfet_views(tmp_path, cell_gds, layout)
    assert report.failures == ["guard ring not tied to vss"]


def test_ring_around_one_of_two_arrays_leaves_the_other_outside(tmp_path):
    layout = new_layout()
    top = new_component(layout, "cell")
    array = devices.mos_array(layout, *DEVICE)
    ports = top.place(array)
    well_tie.tie_every_column(top, ports)
    label(top, ports, ("d", "g", "s"))
    top.label(top.place(guard_ring.around(layout, top.bbox()))["vss"])
    outside = top.place(array, tech.snap(top.bbox().right + 5.0))
    well_tie.tie_every_column(top, outside)
    report = write_views(tmp_path, layout, DTMOS)
    assert "1 gate outside every guard ring" in report.failures


def test_arrays_in_rings_of_their_own_pass(tmp_path):
    layout = new_layout()
    top = new_component(layout, "cell")
    array = devices.mos_array(layout, *DEVICE)
    for index, gate in enumerate(("g", "h")):
        guarded = new_component(layout, f"guarded{index}")
        ports = guarded.place(array)
        well_tie.tie_every_column(guarded, ports)
        guarded.label(Port(gate, "met1", ports["g"].box))
        guarded.label(guarded.place(guard_ring.around(layout, guarded.bbox()))["vss"])
        top.place(guarded, index * tech.snap(guarded.bbox().width() + 1.0))
    report = write_views(tmp_path, layout, DTMOS, f"XM2 e h s h {MODEL}")
    assert report.failures == []
    assert "2 guard rings (p+ 2), 2 DTMOS wells, 2 DTMOS devices tied" in report.line()


# HIERARCHICAL NETLISTS

def test_netlist_devices_of_subcircuits_are_read_with_their_instance_path(tmp_path):
    (tmp_path / "cell.spice").write_text(
        ".subckt cell d g s vss\nX1 d g n half\nX2 n g s half\n.ends\n"
        f".subckt half a b c\nXM1 a b m b {MODEL} L=2 W=5\nXM2 m b c b {MODEL} L=2 W=5\n.ends\n")
    assert layout_check.netlist_devices(tmp_path / "cell.spice", "cell") == [
        (MODEL, "d", "g", "X1/m", "g"), (MODEL, "X1/m", "g", "n", "g"),
        (MODEL, "n", "g", "X2/m", "g"), (MODEL, "X2/m", "g", "s", "g")]


@pytest.mark.parametrize("text, message", [
    (f".subckt cell d g s vss\nX1 d g s vss cell\nXM1 d g s g {MODEL}\n.ends\n", "X1 in cell places cell inside itself"),
    (f".subckt cell d g s vss\nX1 d g half\n.ends\n.subckt half a b c\nXM1 a b c b {MODEL}\n.ends\n",
     "X1 in cell has 2 pins, but half has 3 ports"),
    (f".subckt cell d g s vss\nX1 d g s other\nXM1 d g s g {MODEL}\n.ends\n",
     "X1 in cell instantiates other, which is neither a kit device nor a subcircuit"),
])
def test_garbled_hierarchy_fails(tmp_path, text, message):
    (tmp_path / "cell.spice").write_text(text)
    with pytest.raises(layout_check.CheckError, match=message):
        layout_check.netlist_devices(tmp_path / "cell.spice", "cell")


def test_supplies_inside_a_subcircuit_keep_their_names(tmp_path):
    (tmp_path / "cell.spice").write_text(
        f".subckt cell d g s vss\nX1 d g half\n.ends\n.subckt half a b\nXM1 a b vdd vdd {MODEL}\n.ends\n")
    assert layout_check.netlist_devices(tmp_path / "cell.spice", "cell") == [(MODEL, "d", "g", "vdd", "vdd")]
    assert layout_check.schematic_dtmos(layout_check.netlist_devices(tmp_path / "cell.spice", "cell")) == 0


def test_core_with_one_row_ring_opened_fails(tmp_path, cell_gds):
    layout, top = flat_cell(cell_gds, "vdta")
    tap = region(layout, top, "tap")
    rings = sorted((polygon for polygon in tap.each() if polygon.holes()), key=lambda polygon: polygon.bbox().bottom)
    assert len(rings) == 6
    outer = rings[0].bbox()
    middle = (outer.bottom + outer.top) // 2
    cut = db.Region(db.Box(outer.left - um(0.2), middle, outer.left + um(1.0), middle + um(tech.GRID)))
    for name in ("tap", "psdm"):
        replace(layout, top, name, region(layout, top, name) - cut)
    layout.write(str(tmp_path / "vdta.gds"))
    report = layout_check.check("vdta", tmp_path, NETLISTS)
    assert report.rings == {"p+": 5}
    assert any(failure.endswith("gates outside every guard ring") for failure in report.failures)
