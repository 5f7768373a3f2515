import subprocess
import sys
from pathlib import Path

import pytest

from laburnum_gm import sizing, spice

ROOT = Path(__file__).resolve().parent.parent
HEADER = ROOT / "build" / "models" / "tt_27.spice"
TOLERANCE = 0.1                    # prediction against ngspice; a factor of 2 or a swapped sign is far outside

# With the inputs at 0 V, M4 has about 2.7·UT across it at tt, 27 C. Its output conductance
# takes about 12 % off gm and raises the mirror pole, so these two get a wider margin.
GM_TOLERANCE = 0.15
POLE_TOLERANCE = 0.2


def header():
    if not HEADER.is_file():
        pytest.fail(f"{HEADER} is missing: run make models first")
    return spice.read_header(HEADER)


def simulate(folder, name, body, names):
    """Run one deck on the tt, 27 C header and read the quantities it prints."""
    deck = folder / f"{name}.spice"
    deck.write_text(f"{name}\n{header()}\n{body}\n.end\n")
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                             timeout=120)
    assert run.returncode == 0, f"ngspice failed on {deck}, see {log}"
    return sizing.read_op(log, names)


def device(instance, kind):
    return f"@m.{instance}.msky130_fd_pr__{kind}"


def prints(prefix, instance, kind, quantities=("id", "gm", "gmbs")):
    lines = [f"let {prefix}_{quantity} = {device(instance, kind)}[{quantity}]" for quantity in quantities]
    return lines + [f"print {prefix}_{quantity}" for quantity in quantities]


def close(hand, simulated, tolerance=TOLERANCE):
    return abs(hand - simulated) <= tolerance * abs(simulated)


# REFERENCE
@pytest.fixture(scope="module")
def reference(tmp_path_factory):
    choice = sizing.load_sizing()["reference"]
    unit = spice.size_of(choice["mn1"])
    lines = ["vdd vdd 0 0.2", "vss vss 0 -0.2",
             spice.mos_line("MN1", "g", "g", "vss", "vss", "nfet_01v8_lvt", unit)]
    lines += [spice.mos_line(f"MN2_{index}", "d2", "g", "s2", "vss", "nfet_01v8_lvt", unit)
              for index in range(choice["K"])]
    lines += [f"xr s2 vss vss sky130_fd_pr__res_{choice['resistor']} l={choice['resistor_l']}",
              "* the diode branch copies the current of the resistor branch",
              "vsense vdd d2 0", "fcopy vdd g vsense 1", ".nodeset v(g)=-0.05",
              ".control", "set num_threads=1", "op", "let iref = i(vsense)", "print iref"]
    lines += prints("mn1", "xmn1", "nfet_01v8_lvt") + [".endc"]
    op = simulate(tmp_path_factory.mktemp("reference"), "reference", "\n".join(lines),
                  ("iref", "mn1_id", "mn1_gm"))
    return choice, op


def test_reference_current_against_ngspice(reference):
    choice, op = reference
    hand = sizing.reference_current(choice["R_ohm"], choice["K"])
    assert close(hand, op["iref"]), f"Iref {hand * 1e9:.3f} nA predicted, {op['iref'] * 1e9:.3f} nA in ngspice"


def test_reference_with_slope_factor_fails(reference):
    choice, op = reference
    n = sizing.slope_factor(op["mn1_id"], op["mn1_gm"])
    wrong = n * sizing.reference_current(choice["R_ohm"], choice["K"])
    message = f"n·UT·ln(K)/R = {wrong * 1e9:.3f} nA passes against {op['iref'] * 1e9:.3f} nA"
    assert not close(wrong, op["iref"]), message


# ONE OTA
@pytest.fixture(scope="module")
def ota(tmp_path_factory):
    design = sizing.vdta_design(sizing.load_sizing())
    netlist = spice.ota_subckt(design).splitlines()

    # The tail devices give way to an ideal current source on the common source
    netlist = [line for line in netlist if not line.startswith("XM3_")]
    netlist.insert(netlist.index("* TAIL") + 1, f"itail vdd cs {design['ota']['ib_nA']}n")

    # vb nulls the DC current of z and is frozen for .ac by the filter. The loop gain stays at
    # 1e10 V/A with a nodeset, because at 1e12 ngspice settled at vb = 610 V, where junction
    # breakdown of M1 balances M6.
    lines = netlist + ["xota vp vn z zb vb vb vdd vss ota", "vdd vdd 0 0.2", "vss vss 0 -0.2",
                       "vp vp 0 dc 0 ac 0.5", "vn vn 0 dc 0 ac 0.5 180", "vz z 0 0", "vzb zb 0 0",
                       "hnull vbx 0 vz 1e10", "rfilter vbx vb 1e9", "cfilter vb 0 1",
                       ".nodeset v(vb)=0.03 v(vbx)=0.03",
                       ".control", "set num_threads=1", "op", "let iq = -i(vdd)", "print iq"]
    lines += prints("m4", "xota.xm4", "pfet_01v8_lvt")
    lines += prints("m7", "xota.xm7", "nfet_01v8_lvt", ("id", "gm", "cgg"))
    lines += prints("m4c", "xota.xm4", "pfet_01v8_lvt", ("capbd",))
    lines += ["ac dec 20 0.1 1e5", "let gain = mag(i(vz))", "let gm = gain[0]", "print gm",
              "let ratio = gain/gain[0]", "meas ac pole when ratio=0.70710678 fall=1", ".endc"]
    op = simulate(tmp_path_factory.mktemp("ota"), "ota", "\n".join(lines),
                  ("iq", "gm", "pole", "m4_id", "m4_gm", "m4_gmbs", "m7_gm", "m7_cgg", "m4c_capbd"))
    return design, op


def test_ota_gm_against_ngspice(ota):
    design, op = ota
    n = sizing.slope_factor(op["m4_id"], op["m4_gm"], op["m4_gmbs"])
    hand = sizing.ota_gm(design["ota"]["ib_nA"] * 1e-9, design["ota"]["B"], n)
    message = f"Gm {hand * 1e9:.2f} nA/V predicted, {op['gm'] * 1e9:.2f} nA/V in ngspice"
    assert close(hand, op["gm"], GM_TOLERANCE), message


def test_ota_iq_against_ngspice(ota):
    design, op = ota
    hand = sizing.quiescent_current(design["ota"]["ib_nA"] * 1e-9, design["ota"]["B"]) / 2
    assert close(hand, op["iq"]), f"Iq of one OTA {hand * 1e9:.2f} nA predicted, {op['iq'] * 1e9:.2f} nA in ngspice"


def test_mirror_pole_against_ngspice(ota):
    design, op = ota
    hand = sizing.mirror_pole(op["m7_gm"], op["m7_cgg"], op["m4c_capbd"], design["ota"]["B"])
    assert close(hand, op["pole"], POLE_TOLERANCE), f"pole {hand:.0f} Hz predicted, {op['pole']:.0f} Hz in ngspice"


# GATE VOLTAGE
@pytest.fixture(scope="module")
def diodes(tmp_path_factory):
    """DTMOS pfet and nfet diodes of the source and mirror units at 1 nA and 3 nA."""
    design = sizing.vdta_design(sizing.load_sizing())
    source, mirror = spice.size_of(design["source"]), spice.size_of(design["mirror"])
    lines = ["vdd vdd 0 0.2", "vss vss 0 -0.2"]
    for current in (1, 3):
        lines += [f"ip{current} p{current} vss {current}n", f"in{current} vdd n{current} {current}n",
                  spice.mos_line(f"MP{current}", f"p{current}", f"p{current}", "vdd", f"p{current}",
                                 design["source"]["device"], source),
                  spice.mos_line(f"MN{current}", f"n{current}", f"n{current}", "vss", "vss",
                                 design["mirror"]["device"], mirror)]
    lines += [".control", "set num_threads=1", "op"]
    for current in (1, 3):
        lines += [f"let vsg{current} = v(vdd) - v(p{current})", f"let vgs{current} = v(n{current}) - v(vss)",
                  f"print vsg{current} vgs{current}"]
    lines += prints("mp1", "xmp1", "pfet_01v8_lvt") + prints("mn1", "xmn1", "nfet_01v8_lvt") + [".endc"]
    op = simulate(tmp_path_factory.mktemp("diodes"), "diodes", "\n".join(lines),
                  ("vsg1", "vsg3", "vgs1", "vgs3", "mp1_id", "mp1_gm", "mp1_gmbs", "mn1_id", "mn1_gm"))
    return design, op


def step(entry, n):
    """Predicted VGS step from 1 nA to 3 nA."""
    return sizing.predict_vgs(0.0, 1e-9, 3e-9, entry["w"], entry["l"], n=n)


def test_dtmos_vsg_against_ngspice(diodes):
    design, op = diodes
    n = sizing.slope_factor(op["mp1_id"], op["mp1_gm"], op["mp1_gmbs"])
    hand, simulated = step(design["source"], n), op["vsg3"] - op["vsg1"]
    assert close(hand, simulated), f"VSG step {hand * 1e3:.1f} mV predicted, {simulated * 1e3:.1f} mV in ngspice"


def test_nfet_vgs_against_ngspice(diodes):
    design, op = diodes
    n = sizing.slope_factor(op["mn1_id"], op["mn1_gm"])
    hand, simulated = step(design["mirror"], n), op["vgs3"] - op["vgs1"]
    assert close(hand, simulated), f"VGS step {hand * 1e3:.1f} mV predicted, {simulated * 1e3:.1f} mV in ngspice"


# HAND FORMULAS
def test_thermal_voltage():
    assert sizing.thermal_voltage(27.0) == pytest.approx(25.865e-3, rel=1e-4)
    assert sizing.thermal_voltage(60.0) / sizing.thermal_voltage(0.0) == pytest.approx(333.15 / 273.15)


def test_reference_gm_equals_gm_of_mirrored_tail():
    iref = sizing.reference_current(17.5e6, 8)
    assert sizing.gm_from_reference(17.5e6, 8, 0.7, 3, 1.2) == pytest.approx(sizing.ota_gm(0.7 * iref, 3, 1.2))


def test_tail_current_inverts_gm():
    ib = sizing.tail_current(50e-9, 3, 1.1, 60.0)
    assert sizing.ota_gm(ib, 3, 1.1, 60.0) == pytest.approx(50e-9)


def test_matching_constants_from_kit():
    assert sizing.matching_constant("pfet_01v8_lvt") == pytest.approx(10.89e-3)
    assert sizing.matching_constant("nfet_01v8_lvt") == pytest.approx(5.456e-3)


def test_offset_range_is_three_sigma():
    assert sizing.offset_range(2e-3, -1e-3) == pytest.approx((-7e-3, 5e-3))


# WORST POINT
POINTS = [{"point": "ss_0", "gm": 43.0}, {"point": "fs_60", "gm": 55.1}]


@pytest.mark.parametrize("rows", [POINTS, POINTS[::-1]])
def test_worst_picks_least_and_greatest_in_either_order(rows):
    assert sizing.worst(rows, "gm")["point"] == "ss_0"
    assert sizing.worst(rows, "gm", least=False)["point"] == "fs_60"


def test_worst_refuses_a_row_without_the_key():
    with pytest.raises(KeyError, match="fs_60"):
        sizing.worst([{"point": "ss_0", "gm": 43.0}, {"point": "fs_60"}], "gm")


# OPERATING POINT FILES
def test_read_op_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError, match="missing"):
        sizing.read_op(tmp_path / "ota.log")


def test_read_op_garbled_line(tmp_path):
    log = tmp_path / "ota.log"
    log.write_text("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\ngm = 4.7e-08\nid = 9.98e-1x\n")
    with pytest.raises(ValueError, match=r"ota.log:3: garbled"):
        sizing.read_op(log)


def test_read_op_missing_quantity(tmp_path):
    log = tmp_path / "ota.log"
    log.write_text("gm = 4.7e-08\n")
    assert sizing.read_op(log, ("gm",)) == {"gm": 4.7e-08}
    with pytest.raises(ValueError, match="lacks id"):
        sizing.read_op(log, ("gm", "id"))


# LIMITS
def sizing_with(**targets):
    choice = sizing.load_sizing()
    choice["target"] = {**choice["target"], **targets}
    return choice


def gm_at_iq_limit():
    choice = sizing.load_sizing()
    ratio = choice["ota"]["B"]
    ib = sizing.iq_limit() / (2 * (1 + ratio))
    return sizing.ota_gm(ib, ratio, choice["target"]["n_input"]) * 1e9


def test_gm_just_under_iq_limit_passes():
    design = sizing.vdta_design(sizing_with(gm_nA_per_V=gm_at_iq_limit() * 0.999))
    assert design["ota"]["iq_nA"] < 25


def test_gm_just_over_iq_limit_fails():
    with pytest.raises(ValueError, match="over the 25 nA limit"):
        sizing.vdta_design(sizing_with(gm_nA_per_V=gm_at_iq_limit() * 1.001))


def test_output_units_must_balance_the_mirror():
    choice = sizing.load_sizing()
    choice["ota"]["output_units"] += 1
    with pytest.raises(ValueError, match="B·tail_units/2"):
        sizing.vdta_design(choice)


# MODEL BINS
@pytest.mark.parametrize("device, width, length", [
    ("pfet_01v8_lvt", 0.42, 2.0), ("pfet_01v8_lvt", 1010.0, 2.0),
    ("pfet_01v8_lvt", 5.0, 0.35), ("pfet_01v8_lvt", 5.0, 20.2),
    ("nfet_01v8_lvt", 0.42, 5.0), ("nfet_01v8_lvt", 5.0, 0.15)])
def test_finger_at_bin_edge_passes(device, width, length):
    assert sizing.find_bin(device, width, length)


@pytest.mark.parametrize("device, width, length", [
    ("pfet_01v8_lvt", 0.415, 2.0), ("pfet_01v8_lvt", 1010.005, 2.0),
    ("pfet_01v8_lvt", 5.0, 0.345), ("pfet_01v8_lvt", 5.0, 20.205),
    ("nfet_01v8_lvt", 0.415, 5.0), ("nfet_01v8_lvt", 5.0, 0.145)])
def test_finger_just_past_bin_edge_fails(device, width, length):
    with pytest.raises(ValueError, match="falls in no model bin"):
        sizing.find_bin(device, width, length)


def test_pair_in_no_bin_fails():
    choice = sizing.load_sizing()
    choice["pair"] = {**choice["pair"], "w": 24.9, "fingers": 60}
    with pytest.raises(ValueError, match="falls in no model bin"):
        sizing.vdta_design(choice)


def test_off_grid_finger_fails():
    with pytest.raises(ValueError, match="off the 0.005 um grid"):
        sizing.check_size({"device": "pfet_01v8_lvt", "w": 20.0, "l": 8.0, "fingers": 3})


@pytest.mark.parametrize("device, w, l, finger_max, fingers", [
    ("pfet_01v8_lvt", 300.0, 2.0, 5.0, 60), ("pfet_01v8_lvt", 20.0, 8.0, 10.0, 2),
    ("nfet_01v8_lvt", 50.0, 5.0, 5.0, 10), ("pfet_01v8_lvt", 5.005, 2.0, 5.0, 7)])
def test_pick_fingers(device, w, l, finger_max, fingers):
    assert sizing.pick_fingers(device, w, l, finger_max) == fingers


def test_pick_fingers_refuses_a_width_under_one_finger():
    with pytest.raises(ValueError, match="no finger count"):
        sizing.pick_fingers("pfet_01v8_lvt", 0.415, 2.0)


def test_unknown_kit_fails():
    with pytest.raises(ValueError, match="nokit"):
        sizing.model_bins("pfet_01v8_lvt", kit="nokit")


# MODEL HEADER AND DESIGN FILES
def test_missing_header_fails_with_its_cause(monkeypatch, tmp_path):
    monkeypatch.setattr(sys.modules[__name__], "HEADER", tmp_path / "tt_27.spice")
    with pytest.raises(pytest.fail.Exception, match="run make models"):
        header()


def test_header_of_the_older_model_set_fails(tmp_path):
    older = tmp_path / "tt_27.spice"
    older.write_text(".include /opt/pdk/sky130A/libs.tech/ngspice/corners/tt.spice\n.temp 27\n")
    with pytest.raises(ValueError, match="outside the kit's combined set"):
        spice.read_header(older)


def test_header_that_adds_the_older_set_by_lib_fails(tmp_path):
    mixed = tmp_path / "tt_27.spice"
    mixed.write_text(header() + ".lib /opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice tt\n")
    with pytest.raises(ValueError, match="libs.tech/ngspice"):
        spice.read_header(mixed)


def test_generated_files_feed_the_netlister(tmp_path):
    design, bias = sizing.write_designs(folder=tmp_path)
    for name in ("vdta", "bias"):
        first = (tmp_path / f"{name}.toml").read_text().splitlines()[0]
        assert first.startswith("# Generated") and "make sizing" in first
    text = spice.ota_subckt(sizing.load_sizing(tmp_path / "vdta.toml"))
    assert text.count("XM6_") == design["ota"]["B"] and text.count("XM3_") == design["ota"]["tail_units"]
    reference = bias["reference"]
    assert reference["M"] == reference["ib_units"] / reference["iref_units"]
    assert reference["ib_nA"] == pytest.approx(reference["M"] * reference["iref_nA"], rel=1e-3)
    assert abs(reference["ib_nA"] / design["ota"]["ib_nA"] - 1) <= sizing.IB_TOLERANCE


def test_committed_design_files_are_what_make_sizing_writes(tmp_path):
    sizing.write_designs(folder=tmp_path)
    for name in ("vdta", "bias"):
        assert (tmp_path / f"{name}.toml").read_text() == (ROOT / "design" / f"{name}.toml").read_text(), \
            f"design/{name}.toml differs from what make sizing writes now"


def sizing_with_mirror_error(error):
    """Sizing choices whose gm target asks for an Ib off by error from what the reference mirror gives."""
    choice = sizing.load_sizing()
    reference = choice["reference"]
    ratio = reference["mirror"][0] / reference["mirror"][1]
    ib = ratio * sizing.reference_current(reference["R_ohm"], reference["K"]) / (1 + error)
    gm = sizing.ota_gm(ib, choice["ota"]["B"], choice["target"]["n_input"])
    choice["target"]["gm_nA_per_V"] = gm * 1e9
    return choice


@pytest.mark.parametrize("error", [0.049, -0.049])
def test_mirror_inside_ib_tolerance_passes(error):
    choice = sizing_with_mirror_error(error)
    sizing.bias_design(choice, sizing.vdta_design(choice))


@pytest.mark.parametrize("error", [0.051, -0.051])
def test_mirror_past_ib_tolerance_fails(error):
    choice = sizing_with_mirror_error(error)
    with pytest.raises(ValueError, match="from the .* nA of the gm target"):
        sizing.bias_design(choice, sizing.vdta_design(choice))


@pytest.mark.parametrize("units", [[3], [3, 0], [3.0, 4], "3/4"])
def test_garbled_mirror_units_fail(units):
    choice = sizing.load_sizing()
    choice["reference"]["mirror"] = units
    with pytest.raises(ValueError, match="two whole numbers"):
        sizing.bias_design(choice, sizing.vdta_design(choice))


def test_resistor_segments_off_the_grid_fail():
    choice = sizing.load_sizing()
    choice["reference"]["resistor_segments"] = 16
    with pytest.raises(ValueError, match="does not split into 16 segments"):
        sizing.bias_design(choice, sizing.vdta_design(choice))


@pytest.mark.parametrize("fingers", [2, 5])
def test_mp1_fingers_other_than_iref_units_fail(fingers):
    choice = sizing.load_sizing()
    units = choice["reference"]["mirror"][1]
    choice["reference"]["mp1"]["fingers"] = fingers
    with pytest.raises(ValueError, match=f"MP1 has {fingers} fingers, but the mirror counts Iref as {units} units"):
        sizing.bias_design(choice, sizing.vdta_design(choice))


# RESCALING THE PUBLISHED SIZES
def test_rescale_at_the_published_ib_gives_the_published_sizes():
    gm = sizing.ota_gm(3e-9, 2, 1.18)
    start = sizing.rescale_published(gm, 2, 1.18)
    assert start["ib_nA"] == pytest.approx(3.0)
    assert start["M3"] == pytest.approx((5.0, 2.0)) and start["M1"] == pytest.approx((5.0, 2.0))
    assert start["M4"] == pytest.approx((300.0, 2.0))
    assert start["M7"] == pytest.approx((50.0, 5.0)) and start["M6"] == pytest.approx((100.0, 5.0))


def test_rescale_keeps_current_density_at_b_3():
    start = sizing.rescale_published(55e-9, 3, 1.108)
    ib = sizing.tail_current(55e-9, 3, 1.108) * 1e9
    assert start["M3"][0] / start["M1"][0] == pytest.approx(2 / 3)
    assert start["M6"][0] == pytest.approx(3 * start["M7"][0])
    assert start["M4"][0] / 300.0 == pytest.approx(ib / 3.0)


def test_rescale_past_the_iq_limit_fails():
    gm = gm_at_iq_limit()
    n = sizing.load_sizing()["target"]["n_input"]
    sizing.rescale_published(gm * 0.999e-9, 3, n)
    with pytest.raises(ValueError, match="over the 25 nA limit"):
        sizing.rescale_published(gm * 1.001e-9, 3, n)


def test_skew_that_splits_no_pair_finger_fails():
    # the tail clamp's 2 pair fingers at skew 3 give MA2 3 fingers; 1 finger at skew 3 gives it 1.5
    choice = sizing.load_sizing()
    choice["ground"]["tail_clamp"]["pair"].update(w=1.0, fingers=1)
    with pytest.raises(ValueError, match="tail_clamp: 1 pair fingers times skew 3 is odd"):
        sizing.bias_design(choice, sizing.vdta_design(choice))


@pytest.mark.parametrize("body", ["well", "", "Gate"])
def test_unknown_load_body_fails(body):
    choice = sizing.load_sizing()
    choice["ground"]["centre"]["load_body"] = body
    with pytest.raises(ValueError, match="centre load_body must be one of gate, vdd"):
        sizing.bias_design(choice, sizing.vdta_design(choice))


@pytest.mark.parametrize("ratio", [0, 1.5, True])
def test_vb_amplifier_ratio_that_is_no_whole_number_fails(ratio):
    choice = sizing.load_sizing()
    choice["vb"]["tail_amplifier"]["ratio"] = ratio
    with pytest.raises(ValueError, match="vb tail_amplifier ratio must be a whole number"):
        sizing.bias_design(choice, sizing.vdta_design(choice))


def test_vb_replica_takes_the_core_units():
    choice = sizing.load_sizing()
    design = sizing.vdta_design(choice)
    bias = sizing.bias_design(choice, design)
    assert bias["vb_unit"] == design["source"]
    assert bias["vb_input"] == {key: design["pair"][key] for key in ("device", "w", "l", "fingers")}
    assert bias["vb_diode"] == {key: design["mirror"][key] for key in ("device", "w", "l", "fingers")}
    assert bias["vb"]["tail_units"] == design["ota"]["tail_units"]
