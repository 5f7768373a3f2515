import re
import subprocess
import sys
from pathlib import Path

import pytest

from laburnum_gm import design, netlist, schematic

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "spice" / "vdta.spice"


@pytest.fixture(scope="module")
def text():
    assert NETLIST.is_file(), "build/spice/vdta.spice is missing: run make netlists"
    return NETLIST.read_text()


@pytest.fixture(scope="module")
def core(text):
    return netlist.core_devices(text)


def test_core_has_eighteen_devices_of_the_right_type(core):
    chosen = design.load("vdta")
    assert list(core) == [f"M{number}" for number in range(1, 19)]
    for name, units in core.items():
        number = (int(name[1:]) - 1) % 9 + 1
        expected = chosen["mirror"]["device"] if number in (6, 7, 8, 9) else chosen["source"]["device"]
        if number in (4, 5):
            expected = chosen["pair"]["device"]
        assert {unit.model for unit in units} == {expected}, name


def test_every_dtmos_gate_is_on_its_own_body(core):
    bodies = {}
    for name, units in core.items():
        for unit in units:
            if netlist.is_dtmos(name):
                assert unit.nets["g"] == unit.nets["b"], name
                assert unit.nets["b"] not in ("vdd", "vss"), name
            else:
                assert unit.nets["b"] == "vss", name
        bodies[name] = {unit.nets["b"] for unit in units}
    # M1 and M2 share vb1 and M10 and M11 share vb3; every other DTMOS device has a body net of its own
    owned = {name: bodies[name].pop() for name in ("M3", "M4", "M5", "M12", "M13", "M14")}
    assert owned == {"M3": "vb2", "M4": "vp", "M5": "vn", "M12": "vb4", "M13": "z", "M14": "agnd"}
    assert bodies["M1"] == bodies["M2"] == {"vb1"} and bodies["M10"] == bodies["M11"] == {"vb3"}


def test_every_device_carries_its_junctions(text):
    found = netlist.flatten(netlist.parse(text), "vdta")
    assert len(found) > 18
    for device in found:
        for key in ("as", "ad", "ps", "pd"):
            assert float(device.parameters[key]) > 0, f"{'/'.join(device.path)} {key}"


def test_sizes_are_those_of_the_design(core):
    chosen = design.load("vdta")
    ota, source, pair, mirror = chosen["ota"], chosen["source"], chosen["pair"], chosen["mirror"]
    expected = {
        1: (source, ota["output_units"]), 2: (source, ota["output_units"]), 3: (source, ota["tail_units"]),
        4: (pair, 1), 5: (pair, 1), 6: (mirror, ota["B"]), 7: (mirror, 1), 8: (mirror, 1), 9: (mirror, ota["B"]),
    }
    for name, units in core.items():
        entry, count = expected[(int(name[1:]) - 1) % 9 + 1]
        model, length, width, fingers = netlist.totals(units)
        assert length == pytest.approx(entry["l"]), name
        assert width == pytest.approx(entry["w"] * count), name
        assert fingers == entry.get("fingers", 1) * count, name


def test_cells_join_as_the_architecture_has_them(core):
    def nets(name):
        units = core[name]
        assert len({tuple(unit.nets.items()) for unit in units}) == 1, name
        return units[0].nets

    assert (nets("M4")["g"], nets("M5")["g"], nets("M13")["g"], nets("M14")["g"]) == ("vp", "vn", "z", "agnd")
    assert (nets("M6")["d"], nets("M9")["d"], nets("M15")["d"], nets("M18")["d"]) == ("z", "agnd", "xp", "xn")
    assert (nets("M1")["g"], nets("M3")["g"], nets("M10")["g"], nets("M12")["g"]) == ("vb1", "vb2", "vb3", "vb4")
    assert nets("M1")["d"] == "z" and nets("M2")["d"] == "agnd" and nets("M11")["d"] == "xn"
    assert nets("M7")["g"] == nets("M7")["d"] == nets("M6")["g"] == nets("M4")["d"]
    assert nets("M3")["d"] == nets("M4")["s"] == nets("M5")["s"]


def test_device_table_lists_the_core(text):
    rows = netlist.table(netlist.core_devices(text)).splitlines()
    assert len(rows) == 19
    assert re.match(r"M4\s+pfet_01v8_lvt\s+135\s+4.5\s+12\s+1\s+yes", rows[4])


def test_a_missing_device_fails(text):
    broken = re.sub(r"^XM5 .*\n(\+.*\n)*", "", text, flags=re.M)
    with pytest.raises(ValueError, match=r"vdta has 16 devices, not 18; missing M5, M14"):
        netlist.core_devices(broken)


def test_one_device_short_fails(text):
    mirror = re.search(r"^\.subckt nmos_mirror .*?^\.ends\n", text, re.M | re.S).group(0)
    short = re.sub(r"^XM9 .*\n(\+.*\n)*", "", mirror.replace("nmos_mirror", "nmos_mirror_short"), flags=re.M)
    broken = text.replace("xp xn vss nmos_mirror\n", "xp xn vss nmos_mirror_short\n") + short
    with pytest.raises(ValueError, match=r"vdta has 17 devices, not 18; missing M18$"):
        netlist.core_devices(broken)


def test_a_device_beyond_the_eighteen_fails(text):
    broken = re.sub(r"^XM9 ", "XM10 ", text, flags=re.M)
    with pytest.raises(ValueError, match=r"missing M9, M18; beyond M18: M19"):
        netlist.core_devices(broken)


@pytest.mark.parametrize("broken, message", [
    ("+ nf=1\n.subckt vdta a\n.ends\n", "begins with a continuation"),
    (".subckt vdta a b\nx1 a b nothing\n.ends\n", "neither a kit device nor a subcircuit"),
    (".subckt vdta a b\nXM1 a b a sky130_fd_pr__pfet_01v8_lvt w=1 l=1\n.ends\n", "has 3 pins, not 4"),
    (".subckt vdta a b\nr1 a b 1k\n.ends\n", "is not a kit device"),
    (".subckt vdta a b\n", "has no .ends"),
    (".subckt other a\n.ends\n", "has no subcircuit vdta"),
    (".subckt vdta a b\nx1 a b half\n.ends\n.subckt half c d\nx2 c d vdta\n.ends\n", "places vdta inside itself"),
])
def test_garbled_netlists_fail(broken, message):
    with pytest.raises(ValueError, match=message):
        netlist.core_devices(broken)


def test_device_table_command_fails_on_a_missing_netlist(tmp_path):
    run = subprocess.run([sys.executable, "-m", "laburnum_gm.netlist", str(tmp_path / "vdta.spice")],
                         capture_output=True, text=True, cwd=ROOT, timeout=60)
    assert run.returncode != 0
    assert "vdta.spice is missing" in run.stderr


def test_missing_design_fails_clearly(tmp_path, monkeypatch):
    monkeypatch.setattr(design, "ROOT", tmp_path)
    with pytest.raises(FileNotFoundError, match=r"design/vdta.toml is missing"):
        schematic.write("vdta", tmp_path / "out")
    with pytest.raises(FileNotFoundError, match=r"design/vdta.toml is missing"):
        schematic.write("ota_sources", tmp_path / "out")


def test_another_kit_fails():
    with pytest.raises(ValueError, match="unknown kit 'nokit'"):
        schematic.vdta_schematic(kit="nokit")


def test_vdta_schematic_places_six_cells_on_their_ports():
    text = schematic.vdta_schematic()
    placed = re.findall(r"^C \{(\w+)\.sym\} \S+ \S+ 0 0 \{name=(\w+)\}", text, re.M)
    assert placed == [("input_pair", "xpair1"), ("nmos_mirror", "xmirror1"), ("ota_sources", "xsources1"),
                      ("input_pair", "xpair2"), ("nmos_mirror", "xmirror2"), ("ota_sources", "xsources2")]
    labels = re.findall(r"name=l_xmirror1_\d+ lab=(\w+)", text)
    assert labels == ["d4", "d5", "z", "agnd", "vss"]
    assert re.findall(r"iopin.sym.*lab=(\w+)", text) == ["vp", "vn", "z", "xp", "xn", "agnd", "vdd", "vss",
                                                          "vb1", "vb2", "vb3", "vb4"]


def test_sources_cell_repeats_its_units():
    chosen = design.load("vdta")
    text = schematic.ota_sources_schematic(chosen)
    pins = dict(re.findall(r"name=l_(\w+?_\w) lab=(\w+)", text))
    names = re.findall(r"name=(M\w+) ", text)
    output, tail = chosen["ota"]["output_units"], chosen["ota"]["tail_units"]
    assert names == ["MD1", *[f"M1_{unit}" for unit in range(output)], *[f"M2_{unit}" for unit in range(output)],
                     *[f"M3_{unit}" for unit in range(tail)], "MD2"]
    assert {key: pins[f"M1_0_{key}"] for key in "dgsb"} == {"d": "z", "g": "vb_out", "s": "vdd", "b": "vb_out"}
    assert {key: pins[f"M3_1_{key}"] for key in "dgsb"} == {"d": "s", "g": "vb_tail", "s": "vdd", "b": "vb_tail"}
    assert {pins[f"MD2_{key}"] for key in "dgsb"} == {"vdd"}
    assert "mult=1 " in text and "mult=2" not in text
