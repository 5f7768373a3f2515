import math
import re
import subprocess
from pathlib import Path

import pytest

from laburnum_gm import design, sizing, spice
from conftest import wiring_capacitance

ROOT = Path(__file__).resolve().parent.parent
KIT = spice.KIT_PREFIX
PAIR = "@m.xdut.xpair{ota}.xm4.m" + KIT + "pfet_01v8_lvt"
TAIL = "@m.xdut.xsources{ota}.xm3_{unit}.m" + KIT + "pfet_01v8_lvt"
DIODE = "@m.xdut.xmirror{ota}.xm7.m" + KIT + "nfet_01v8_lvt"
VALUE = re.compile(r"^(\w+) ?= ?(\S+)$", re.M)


def operating_point(chosen, sense=False):
    """Probe lines of the bench's own operating point: M4, M3 and M7 of each OTA, and with sense the
    currents of xp and xn for a rise of z at 1 Hz."""
    lines = ["op"]
    for ota in (1, 2):
        pair, diode = PAIR.format(ota=ota), DIODE.format(ota=ota)
        probes = {f"id4_{ota}": f"{pair}[id]", f"gm4_{ota}": f"{pair}[gm]", f"gmbs4_{ota}": f"{pair}[gmbs]",
                  f"cdb4_{ota}": f"{pair}[capbd]", f"gm7_{ota}": f"{diode}[gm]", f"cgg7_{ota}": f"{diode}[cgg]"}
        units = [f"{TAIL.format(ota=ota, unit=unit)}[id]" for unit in range(chosen["ota"]["tail_units"])]
        probes[f"ib_{ota}"] = " + ".join(units)
        probes[f"gds3_{ota}"] = " + ".join(unit.replace("[id]", "[gds]") for unit in units)
        for name, expression in probes.items():
            lines += [f"let {name} = {expression}", f"echo {name} = $&{name}"]
    if sense:
        lines += ["alter @vp[acmag] = 0", "alter @vz[acmag] = 1", "ac lin 1 1 1",
                  "let ixp = real(i(vxp))", "echo ixp = $&ixp", "let ixn = real(i(vxn))", "echo ixn = $&ixn"]
    return lines


def inlined(body):
    """A deck's text with each include of benches/ replaced by that file's text, as signoff places it."""
    def text(match):
        path = ROOT / match.group(1)
        assert path.is_file(), f"{match.group(1)} is missing"
        return inlined(path.read_text())
    return re.sub(r"^\.include (benches/\S+)$", text, body, flags=re.M)


def run_bench(name, folder, point="tt_27", probes=(), change=None, cells=None):
    """One bench deck at one point with the model header of the sizing study and the built netlist
    of the schematic, or the cells given, and probe lines run after its own. Values printed twice
    are kept in order."""
    header = spice.read_header(ROOT / "build" / "models" / f"{point}.spice")
    cells = cells or ROOT / "build" / "spice" / "vdta.spice"
    assert cells.is_file(), f"{cells} is missing: run make netlists"
    body = inlined((ROOT / "benches" / f"{name}.sp").read_text().split("\n", 1)[1])
    body = body.replace(".include build/", f".include {ROOT}/build/")
    if change:
        body = change(body)
    last = body.rindex(".endc")
    body = body[:last] + "\n".join(probes) + "\n" + body[last:]
    folder.mkdir(parents=True, exist_ok=True)
    # the HSPICE compatibility of signoff's runs, without which some operating points take minutes
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    (folder / "run.sp").write_text(f"{name} bench at {point}\n{header}\n.include {cells}\n{body}")
    # a guard against a hung run only; the slowest bias run takes about 6 minutes on a core of its own
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=1800)
    (folder / "run.log").write_text(run.stdout + run.stderr)
    if run.returncode or re.search(r"^Error", run.stdout + run.stderr, re.M):
        raise RuntimeError(f"ngspice failed, see {folder / 'run.log'}")
    values = {}
    for key, value in VALUE.findall(run.stdout):
        values.setdefault(key, []).append(float(value))
    return values


@pytest.fixture(scope="module")
def ac(tmp_path_factory):
    chosen = design.load("vdta")
    return run_bench("ac", tmp_path_factory.mktemp("ac"), probes=operating_point(chosen, sense=True))


@pytest.fixture(scope="module")
def dc(tmp_path_factory):
    chosen = design.load("vdta")
    return run_bench("dc", tmp_path_factory.mktemp("dc"), probes=operating_point(chosen))


def slope_factor(values, ota):
    """n of the DTMOS input device, whose gate is its body, from its own operating point."""
    return sizing.slope_factor(values[f"id4_{ota}"][0], values[f"gm4_{ota}"][0], values[f"gmbs4_{ota}"][0])


def predicted_gm(values, ota, ratio):
    n = slope_factor(values, ota)
    return ratio * abs(values[f"ib_{ota}"][0]) / (4 * n * sizing.thermal_voltage()) * 1e9


def test_figures_are_printed_in_their_units(ac, dc):
    assert len(ac["gm1"]) == 1 and len(ac["f3db_gm1"]) == 1
    assert len(ac["gm2"]) == 2 and len(ac["f3db_gm2"]) == 2 and len(ac["gm2_dc_error"]) == 2
    assert 40 < ac["gm1"][0] < 75 and 1 < ac["f3db_gm1"][0] < 20 and 10 < dc["iq"][0] < 25


def test_gm_follows_the_tail_current_and_slope_factor(ac):
    ratio = design.load("vdta")["ota"]["B"]
    assert ac["gm1"][0] == pytest.approx(predicted_gm(ac, 1, ratio), rel=0.1)
    for gm2 in ac["gm2"]:
        assert gm2 == pytest.approx(predicted_gm(ac, 2, ratio), rel=0.1)


def test_input_device_carries_half_the_tail(ac):
    for ota in (1, 2):
        assert abs(ac[f"id4_{ota}"][0]) == pytest.approx(abs(ac[f"ib_{ota}"][0]) / 2, rel=0.02)


def test_gm2_sense(ac):
    # z above agnd pushes current out of xp and pulls it into xn
    assert ac["ixp"][0] > 0 > ac["ixn"][0]
    assert all(value > 0 for value in ac["gm2"])


def test_outputs_differ_by_the_tail_conductance(ac):
    # z drives one input of OTA 2, so half of it is common mode. The tail's output conductance turns
    # that into B gds3 / 4 of current out of both xp and xn, which adds to gm2 at xp and takes from it
    # at xn once its sign is turned.
    ratio = design.load("vdta")["ota"]["B"]
    into_xp, into_xn = ac["gm2"]
    assert into_xp > into_xn
    assert into_xp - into_xn == pytest.approx(ratio * ac["gds3_2"][0] / 2 * 1e9, rel=0.25)


def test_bandwidth_is_the_mirror_pole(ac):
    ratio = design.load("vdta")["ota"]["B"]
    for ota, figure in ((1, "f3db_gm1"), (2, "f3db_gm2")):
        pole = sizing.mirror_pole(ac[f"gm7_{ota}"][0], ac[f"cgg7_{ota}"][0], ac[f"cdb4_{ota}"][0], ratio) * 1e-3
        for value in ac[figure]:
            assert 0.8 < value / pole < 1.25, (figure, value, pole)


def gm1_only(body):
    """The ac bench without its gm2 and DC parts."""
    return body[:body.index("* GM2 INTO XP")] + body[body.rindex(".endc"):]


@pytest.fixture(scope="module")
def extracted_ac(tmp_path_factory, vdta_netlist):
    folder = tmp_path_factory.mktemp("extracted_ac")
    (folder / "vdta.spice").write_text(vdta_netlist)
    return run_bench("ac", folder / "run", change=gm1_only, cells=folder / "vdta.spice")


def test_extracted_bandwidth_is_the_mirror_pole_with_its_wiring(ac, extracted_ac, vdta_netlist):
    # The devices load the mirror node with (1 + B) Cgg7 and the drain junction of M4, and the
    # extraction adds the wiring of d4. The schematic's bandwidth scaled by the ratio of the two
    # loads predicts the extracted one, and the pole of gm7 over the loaded node bounds it as on the schematic.
    ratio = design.load("vdta")["ota"]["B"]
    wiring, _ = wiring_capacitance(vdta_netlist)
    devices_only = (1 + ratio) * ac["cgg7_1"][0] + ac["cdb4_1"][0]
    loaded = devices_only + wiring["d4"] * 1e-15
    predicted = ac["f3db_gm1"][0] * devices_only / loaded
    assert extracted_ac["f3db_gm1"][0] == pytest.approx(predicted, rel=0.03)
    pole = sizing.mirror_pole(ac["gm7_1"][0], ac["cgg7_1"][0], ac["cdb4_1"][0], ratio) * devices_only / loaded
    assert 0.8 < extracted_ac["f3db_gm1"][0] / (pole * 1e-3) < 1.25
    assert extracted_ac["gm1"][0] == pytest.approx(ac["gm1"][0], rel=0.01)


def test_dc_error_is_the_curvature_of_the_pair(ac):
    # a DTMOS pair in weak inversion gives tanh(v/(2 n UT)), so a chord over +-5 mV falls short by
    # 1 - tanh(x)/x of the small-signal gm
    for ota, figure in ((1, "gm1_dc_error"), (2, "gm2_dc_error")):
        x = 0.005 / (2 * slope_factor(ac, ota) * sizing.thermal_voltage())
        expected = 100 * (1 - math.tanh(x) / x)
        for value in ac[figure]:
            assert value == pytest.approx(expected, rel=0.25)


def test_iq_is_both_otas_at_one_plus_b_tails(dc):
    ratio = design.load("vdta")["ota"]["B"]
    tails = sum(abs(dc[f"ib_{ota}"][0]) for ota in (1, 2)) * 1e9
    assert dc["iq"][0] == pytest.approx((1 + ratio) * tails, rel=0.03)


def test_bench_bias_uses_the_design_values():
    text = (ROOT / "benches" / "replica_bias.inc").read_text()
    values = dict(re.findall(r"^\.param (\w+) = (\S+)$", text, re.M))
    rules, bias = design.load("vdta")["rules"], design.load("bias")["reference"]
    assert values["ib_nominal"] == f"{bias['ib_nA']:g}n"
    assert float(values["clamp_k"]) == rules["k"]
    assert float(values["clamp_extra"]) == pytest.approx(rules["extra_mV"] * 1e-3)
    assert float(values["clamp_centre"]) == rules["centre"]
    assert rules["agnd"] == "clamp" and rules["vb"] == "null"


MARGINS = ["let tail_vsd = v(vdd) - v(xbias1.xr.cs)", "echo tail_vsd = $&tail_vsd",
           "let pair_vsd = v(xbias1.xr.cs) - v(xbias1.xr.d4)", "echo pair_vsd = $&pair_vsd"]


@pytest.mark.parametrize("point, temp, held", [("sf_0", 0, "tail_vsd"), ("fs_60", 60, "pair_vsd"),
                                               ("tt_27", 27, None)])
def test_agnd_clamp_gives_the_margin(tmp_path, point, temp, held):
    values = run_bench("dc", tmp_path, point, probes=["op", *MARGINS])
    margin = 3 * sizing.thermal_voltage(temp) + 0.025
    if held is None:
        assert values["analog_ground"][0] == 0
        assert min(values["tail_vsd"][0], values["pair_vsd"][0]) > margin
    else:
        assert values[held][0] == pytest.approx(margin, abs=1e-5)
        other = "pair_vsd" if held == "tail_vsd" else "tail_vsd"
        assert values[other][0] > margin
        # sf moves agnd down from the centre and fs up
        assert (values["analog_ground"][0] < -50) if held == "tail_vsd" else (values["analog_ground"][0] > 50)


def test_agnd_that_does_not_settle_voids_the_run(tmp_path):
    # a copy of the bench with one Newton step per limit, which cannot reach the limit at sf, 0 C
    with pytest.raises(RuntimeError, match="ngspice failed"):
        run_bench("dc", tmp_path, "sf_0", change=lambda body: body.replace("repeat 20", "repeat 1"))
    assert "the tail limit did not settle" in (tmp_path / "run.log").read_text()
