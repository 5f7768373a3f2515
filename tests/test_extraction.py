import re
from collections import defaultdict

import pytest

from laburnum_gm import design, devices, mirror_array
from laburnum_gm.cells import dtmos_nfet, nmos_mirror, ota_sources
from conftest import extracted, wiring_capacitance

CELLS = sorted(design.load("devices"))


def junctions_by_net(netlist):
    """Sum AS/PS and AD/PD of every extracted MOS onto the nets of its source and drain."""
    totals = defaultdict(lambda: [0.0, 0.0])
    for line in netlist.splitlines():
        if not line.startswith("X") or "fet_01v8" not in line:
            continue
        fields = line.split()
        drain, source = (re.sub(r"__.*", "", net) for net in (fields[1], fields[3]))
        values = dict(re.findall(r"(\w+)=(\S+)", line))
        totals[drain][0] += float(values["ad"])
        totals[drain][1] += float(values["pd"])
        totals[source][0] += float(values["as"])
        totals[source][1] += float(values["ps"])
    return totals


@pytest.mark.parametrize("cell", CELLS)
def test_magic_extracts_the_junction_geometry_we_simulate(cell, tmp_path):
    totals = junctions_by_net(extracted(cell, tmp_path))

    parameters = design.load("devices")[cell]
    size = devices.Size(parameters["w"], parameters["l"], parameters.get("fingers", 1))
    expected = devices.junction_geometry(size)
    assert set(totals) == {"d", "s"}
    assert totals["s"] == pytest.approx([expected["as"], expected["ps"]], rel=1e-3)
    assert totals["d"] == pytest.approx([expected["ad"], expected["pd"]], rel=1e-3)


@pytest.fixture(scope="module")
def input_pair_netlist(tmp_path_factory):
    return extracted("input_pair", tmp_path_factory.mktemp("extracted"))


def test_magic_extracts_the_input_pair_junctions_we_simulate(input_pair_netlist):
    totals = junctions_by_net(input_pair_netlist)
    pair = design.load("vdta")["pair"]
    half = devices.junction_geometry(devices.Size(pair["w"], pair["l"], pair["fingers"], segment=pair["segment"]))
    assert set(totals) == {"s", "dp", "dn", "vdd"}
    assert totals["s"] == pytest.approx([2 * half["as"], 2 * half["ps"]], rel=1e-3)
    assert totals["dp"] == pytest.approx([half["ad"], half["pd"]], rel=1e-3)
    assert totals["dn"] == pytest.approx([half["ad"], half["pd"]], rel=1e-3)
    # Magic gives a dummy, whose source and drain are one node, that node's strip once, as ad.
    # The dummies' junctions sit at zero bias, so they are not compared.


def test_wiring_of_the_halves_is_matched(input_pair_netlist):
    of_net, between = wiring_capacitance(input_pair_netlist)
    assert of_net["dp"] > 10 and of_net["inp"] > 10
    assert of_net["dp"] == pytest.approx(of_net["dn"], rel=0.05)
    assert of_net["inp"] == pytest.approx(of_net["inn"], rel=0.05)
    assert between[("dp", "inp")] == pytest.approx(between[("dn", "inn")], rel=0.05)
    assert between[("dp", "s")] == pytest.approx(between[("dn", "s")], rel=0.05)
    # a drain couples to the other half's gate only where straps cross, far less than to its own
    assert between[("dp", "inn")] < 0.05 * between[("dp", "inp")]
    assert between[("dn", "inp")] < 0.05 * between[("dn", "inn")]


@pytest.fixture(scope="module")
def mirror_netlist(tmp_path_factory):
    return extracted("nmos_mirror", tmp_path_factory.mktemp("mirror"))


def test_magic_extracts_the_mirror_drains_we_simulate(mirror_netlist):
    totals = junctions_by_net(mirror_netlist)
    chosen = design.load("vdta")
    unit = devices.Size(chosen["mirror"]["w"], chosen["mirror"]["l"], chosen["mirror"]["fingers"])
    assert set(totals) == {"dp", "dn", "z", "zb", "vss"}
    for branch in nmos_mirror.branches(chosen["ota"]["B"]):
        expected = mirror_array.junction_geometry(unit.finger_width, unit.fingers * branch.units)
        assert totals[branch.drain] == pytest.approx([expected["ad"], expected["pd"]], rel=1e-3), branch.name
    # the sources are vss, so their share between neighbouring devices does not bias anything


def test_wiring_of_the_mirror_nodes_is_matched(mirror_netlist):
    of_net, between = wiring_capacitance(mirror_netlist)
    assert of_net["dp"] > 10 and of_net["z"] > 10
    assert of_net["dp"] == pytest.approx(of_net["dn"], rel=0.05)
    assert of_net["z"] == pytest.approx(of_net["zb"], rel=0.1)
    assert between[("dp", "z")] == pytest.approx(between[("dn", "zb")], rel=0.1)


@pytest.fixture(scope="module")
def sources_netlist(tmp_path_factory):
    return extracted("ota_sources", tmp_path_factory.mktemp("sources"))


def schematic_junctions(chosen):
    """AS and PS, or AD and PD, that the schematic of ota_sources carries on each net, summed."""
    unit = devices.junction_geometry(devices.Size(chosen["source"]["w"], chosen["source"]["l"],
                                                  chosen["source"]["fingers"]))
    dummy = devices.junction_geometry(ota_sources.dummy_size(chosen["source"]))
    totals = defaultdict(lambda: [0.0, 0.0])
    for item in ota_sources.sources(chosen["ota"]):
        totals[item.drain][0] += item.units * unit["ad"]
        totals[item.drain][1] += item.units * unit["pd"]
        totals["vdd"][0] += item.units * unit["as"]
        totals["vdd"][1] += item.units * unit["ps"]
    # a dummy's source and drain are both vdd
    totals["vdd"][0] += 2 * (dummy["as"] + dummy["ad"])
    totals["vdd"][1] += 2 * (dummy["ps"] + dummy["pd"])
    return totals


def test_magic_extracts_the_source_drains_we_simulate(sources_netlist):
    totals = junctions_by_net(sources_netlist)
    expected = schematic_junctions(design.load("vdta"))
    assert set(totals) == {"z", "zb", "s", "vdd"}
    for net in ("z", "zb", "s"):
        assert totals[net] == pytest.approx(expected[net], rel=1e-3), net


@pytest.mark.xfail(strict=True, reason="laburnum:miss:ota_sources_dummy_junctions the schematic gives each dummy "
                   "AS and AD on vdd, and Magic gives its one node once, as AD")
def test_magic_extracts_the_vdd_junctions_we_simulate(sources_netlist):
    totals = junctions_by_net(sources_netlist)
    expected = schematic_junctions(design.load("vdta"))
    assert totals["vdd"] == pytest.approx(expected["vdd"], rel=1e-3)


def test_wiring_of_the_outputs_is_matched(sources_netlist):
    of_net, _ = wiring_capacitance(sources_netlist)
    assert of_net["z"] > 10 and of_net["zb"] > 10
    assert of_net["z"] == pytest.approx(of_net["zb"], rel=0.05)


def test_magic_extracts_the_dtmos_nfet_with_its_body_on_the_gate(tmp_path):
    netlist = extracted("dtmos_nfet", tmp_path)
    fingers = [line.split() for line in netlist.splitlines() if line.startswith("X") and "nfet_01v8_lvt" in line]
    mirror = design.load("vdta")["mirror"]
    assert len(fingers) == mirror["fingers"]
    for fields in fingers:
        assert re.sub(r"__.*", "", fields[2]) == "g" and re.sub(r"__.*", "", fields[4]) == "g"
    expected = devices.junction_geometry(dtmos_nfet.size(mirror))
    totals = junctions_by_net(netlist)
    assert totals["s"] == pytest.approx([expected["as"], expected["ps"]], rel=1e-3)
    assert totals["d"] == pytest.approx([expected["ad"], expected["pd"]], rel=1e-3)


def test_wiring_capacitance_needs_capacitors():
    with pytest.raises(ValueError, match="no capacitance"):
        wiring_capacitance("XM1 d g s b sky130_fd_pr__pfet_01v8_lvt w=1 l=1\n")


# THE CORE

@pytest.mark.parametrize("first, second", [("d4", "d5"), ("d13", "d14"), ("z", "agnd"), ("xp", "xn"), ("vp", "vn")])
def test_wiring_of_matched_nets_between_the_rows_is_matched(vdta_netlist, first, second):
    of_net, _ = wiring_capacitance(vdta_netlist)
    assert of_net[first] > 10 and of_net[second] > 10
    assert of_net[first] == pytest.approx(of_net[second], rel=0.05)


def test_wiring_between_the_rows_adds_little_to_the_mirror_nodes(vdta_netlist, input_pair_netlist, mirror_netlist):
    core, _ = wiring_capacitance(vdta_netlist)
    pair, _ = wiring_capacitance(input_pair_netlist)
    mirror, _ = wiring_capacitance(mirror_netlist)
    for nets, cell in ((("d4", "d13"), "dp"), (("d5", "d14"), "dn")):
        rows = pair[cell] + mirror[cell]
        for net in nets:
            assert 0 < core[net] - rows < 0.05 * rows, net
