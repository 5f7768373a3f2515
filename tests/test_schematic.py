import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from laburnum_gm import schematic

ROOT = Path(__file__).resolve().parent.parent
W5_L2 = {"device": "pfet_01v8_lvt", "w": 5.0, "l": 2.0, "fingers": 1}


def attributes(line):
    return dict(re.findall(r"(\w+)=(\S+)", line.split("{", 2)[2]))


def test_device_carries_junction_geometry():
    text = schematic.dtmos_pfet_schematic(W5_L2)
    devices = [line for line in text.splitlines() if "pfet_01v8_lvt.sym" in line]
    assert len(devices) == 1
    values = attributes(devices[0])
    assert values["W"] == "5" and values["L"] == "2" and values["nf"] == "1"
    for key, expected in (("as", 1.45), ("ad", 1.45), ("ps", 10.58), ("pd", 10.58)):
        assert float(values[key]) == pytest.approx(expected), key


def test_body_is_tied_to_gate_and_vss_is_a_port():
    text = schematic.dtmos_pfet_schematic(W5_L2)
    labels = dict(re.findall(r"name=l_M1_(\w) lab=(\w+)", text))
    assert labels == {"d": "d", "g": "g", "s": "s", "b": "g"}
    ports = re.findall(r"iopin.sym.*lab=(\w+)", text)
    assert ports == ["d", "g", "s", "vss"]


def test_symbol_has_one_pin_per_port():
    pins = re.findall(r"^B 5 .*name=(\w+) dir=inout", schematic.symbol(schematic.PORTS), re.M)
    assert pins == ["d", "g", "s", "vss"]


def test_xschem_netlist_keeps_junction_geometry(tmp_path):
    assert shutil.which("xschem"), "xschem is not installed"
    sheets = tmp_path / "xschem"
    sheets.mkdir()
    (sheets / "cell.sch").write_text(schematic.dtmos_pfet_schematic({**W5_L2, "w": 20.0, "l": 8.0, "fingers": 2}))
    (sheets / "cell.sym").write_text(schematic.symbol(schematic.PORTS))
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    environment = {**os.environ, "HOME": str(home), "PDK": os.environ.get("PDK", "sky130A")}
    subprocess.run(["xschem", "--rcfile", str(ROOT / "xschem" / "xschemrc"), "-n", "-s", "-q", "-x",
                    "--tcl", "set undo_type memory", "-o", str(tmp_path), "-N", "cell.spice",
                    str(sheets / "cell.sch")], check=True, env=environment, capture_output=True, timeout=60)
    netlist = (tmp_path / "cell.spice").read_text()
    assert re.search(r"^\.subckt cell d g s vss$", netlist, re.M)
    device = re.search(r"^XM1 d g s g sky130_fd_pr__pfet_01v8_lvt (.*\n(\+.*\n)*)", netlist, re.M)
    assert device
    values = dict(re.findall(r"(\w+)=(\S+)", device.group(1)))
    assert values["W"] == "10" and values["L"] == "8" and values["nf"] == "1" and values["m"] == "2"
    # two fingers share three strips: sources 5.8 um2 and 41.16 um, drain 2.9 um2 and 20.58 um
    assert float(values["as"]) == pytest.approx(2.9) and float(values["ps"]) == pytest.approx(20.58)
    assert float(values["ad"]) == pytest.approx(1.45) and float(values["pd"]) == pytest.approx(10.29)


def test_row_of_fingers_is_one_symbol_with_a_multiplier():
    text = schematic.dtmos_pfet_schematic({"device": "pfet_01v8_lvt", "w": 20.0, "l": 8.0, "fingers": 2,
                                            "multiplier": 3})
    values = attributes([line for line in text.splitlines() if "pfet_01v8_lvt.sym" in line][0])
    assert (values["W"], values["nf"], values["mult"]) == ("10", "1", "6")
    # six fingers on one diffusion: four source strips and three drain strips of 10 x 0.29 um
    assert float(values["as"]) * 6 == pytest.approx(4 * 2.9)
    assert float(values["ad"]) * 6 == pytest.approx(3 * 2.9)


PAIR = {"device": "pfet_01v8_lvt", "w": 135.0, "l": 4.5, "fingers": 36, "segment": 6}


def test_input_pair_devices_and_nets():
    text = schematic.input_pair_schematic(PAIR)
    pins = dict(re.findall(r"name=l_(\w+?_\w) lab=(\w+)", text))
    assert {key: pins[f"M4_{key}"] for key in "dgsb"} == {"d": "dp", "g": "inp", "s": "s", "b": "inp"}
    assert {key: pins[f"M5_{key}"] for key in "dgsb"} == {"d": "dn", "g": "inn", "s": "s", "b": "inn"}
    for dummy in ("MD1", "MD2"):
        assert {pins[f"{dummy}_{key}"] for key in "dgsb"} == {"vdd"}
    ports = re.findall(r"iopin.sym.*lab=(\w+)", text)
    assert ports == ["inp", "inn", "s", "dp", "dn", "vdd", "vss"]


def test_input_pair_halves_carry_the_drawn_junctions():
    text = schematic.input_pair_schematic(PAIR)
    lines = {re.search(r"name=(\w+)", line).group(1): attributes(line)
             for line in text.splitlines() if "pfet_01v8_lvt.sym" in line}
    assert lines["M4"] == lines["M5"] | {"name": "M4"}
    values = lines["M4"]
    assert (values["W"], values["L"], values["mult"]) == ("3.75", "4.5", "36")
    # six diffusions of six fingers give 24 source and 18 drain strips of 3.75 x 0.29 um
    assert float(values["as"]) * 36 == pytest.approx(24 * 3.75 * 0.29)
    assert float(values["ad"]) * 36 == pytest.approx(18 * 3.75 * 0.29)


def test_input_pair_without_segment_splits_at_the_halves():
    values = [attributes(line) for line in schematic.input_pair_schematic({**PAIR, "fingers": 4, "w": 15.0,
                                                                            "segment": 0}).splitlines()
              if "name=M4 " in line][0]
    # two halves of two fingers, each S D S
    assert float(values["as"]) * 4 == pytest.approx(4 * 3.75 * 0.29)
    assert float(values["ad"]) * 4 == pytest.approx(2 * 3.75 * 0.29)


def test_input_pair_needs_its_size():
    with pytest.raises(ValueError, match="the input pair has no l, fingers"):
        schematic.input_pair_schematic({"device": "pfet_01v8_lvt", "w": 135.0})


MIRROR = {"device": "nfet_01v8_lvt", "w": 70.0, "l": 1.8, "fingers": 16, "well": "shared"}


def test_nmos_mirror_devices_and_nets():
    text = schematic.nmos_mirror_schematic(MIRROR, 3)
    pins = dict(re.findall(r"name=l_(\w+?_\w) lab=(\w+)", text))
    expected = {"M6": ("z", "dp"), "M7": ("dp", "dp"), "M8": ("dn", "dn"), "M9": ("zb", "dn")}
    for device, (drain, gate) in expected.items():
        assert {key: pins[f"{device}_{key}"] for key in "dgsb"} == {"d": drain, "g": gate, "s": "vss", "b": "vss"}
    for dummy in ("MD1", "MD2"):
        assert {pins[f"{dummy}_{key}"] for key in "dgsb"} == {"vss"}
    assert re.findall(r"iopin.sym.*lab=(\w+)", text) == ["dp", "dn", "z", "zb", "vss"]


def test_nmos_mirror_outputs_are_ratio_units_of_the_diode_in_pairs():
    text = schematic.nmos_mirror_schematic(MIRROR, 3)
    lines = {re.search(r"name=(\w+)", line).group(1): attributes(line)
             for line in text.splitlines() if "nfet_01v8_lvt.sym" in line}
    assert {name: lines[name]["mult"] for name in ("M6", "M7", "M8", "M9")} == {"M6": "48", "M7": "16", "M8": "16",
                                                                               "M9": "48"}
    for name in ("M6", "M7"):
        values = lines[name]
        assert (values["W"], values["L"]) == ("4.375", "1.8")
        # each pair of fingers has a drain strip of its own and one source strip's worth
        assert float(values["ad"]) == pytest.approx(4.375 * 0.29 / 2)
        assert float(values["as"]) == pytest.approx(4.375 * 0.29 / 2)


def test_dtmos_nfet_body_is_its_gate_and_its_rings_are_ports():
    text = schematic.dtmos_nfet_schematic(MIRROR)
    assert "nfet_01v8_lvt.sym" in text
    labels = dict(re.findall(r"name=l_M1_(\w) lab=(\w+)", text))
    assert labels == {"d": "d", "g": "g", "s": "s", "b": "g"}
    assert re.findall(r"iopin.sym.*lab=(\w+)", text) == ["d", "g", "s", "vdd", "vss"]
    values = attributes([line for line in text.splitlines() if "nfet_01v8_lvt.sym" in line][0])
    # two diffusions of eight fingers: ten source strips and eight drain strips
    assert float(values["as"]) * 16 == pytest.approx(10 * 4.375 * 0.29)
    assert float(values["ad"]) * 16 == pytest.approx(8 * 4.375 * 0.29)


@pytest.mark.parametrize("polarity, device", [("n", "nfet_01v8_lvt"), ("p", "pfet_01v8_lvt")])
def test_pins_sit_where_the_kit_symbol_has_them(polarity, device):
    symbol = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
              / f"libs.tech/xschem/sky130_fd_pr/{device}.sym").read_text()
    for pin, (x, y) in schematic.MOS_PINS[polarity].items():
        found = re.search(rf"^B 5 (\S+) (\S+) (\S+) (\S+) \{{name={pin.upper()} ", symbol, re.M)
        assert found, pin
        left, bottom, right, top = (float(value) for value in found.groups())
        assert left <= x <= right and bottom <= y <= top, pin


def test_vdta_top_joins_the_core_to_its_bias_block():
    netlist = (ROOT / "build" / "spice" / "vdta_top.spice").read_text()
    top = re.search(r"^\.subckt vdta_top ([^\n]*)\n(.*?)^\.ends", netlist, re.M | re.S)
    assert top, "build/spice/vdta_top.spice has no vdta_top: run make netlists"
    assert top.group(1).split() == list(schematic.TOP_PORTS)
    instances = {line.split()[0]: line.split()[1:] for line in top.group(2).splitlines() if line.startswith("x")}
    assert instances == {
        "xcore": ["vp", "vn", "z", "xp", "xn", "agnd", "vdd", "vss", "vb1", "vb2", "vb3", "vb4", "vdta"],
        "xbias": ["vb1", "vb2", "vb3", "vb4", "agnd", "centre", "vdd_bias", "vss", "vdta_bias"]}


def test_vdta_top_symbol_has_its_ports():
    pins = re.findall(r"^B 5 .*name=(\w+) dir=inout", (ROOT / "build" / "xschem" / "vdta_top.sym").read_text(), re.M)
    assert pins == list(schematic.TOP_PORTS)
