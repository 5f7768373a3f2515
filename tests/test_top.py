import re

import numpy as np
import pytest

from conftest import POINTS, at_points, once
from laburnum_gm import design
from test_benches import ROOT, run_bench
from test_bias import last_entry, shifted, startup_band

TOP = ROOT / "build" / "spice" / "vdta_top.spice"
BIAS = ROOT / "build" / "spice" / "vdta_bias.spice"
RAMP = 1e-3                        # supply ramp of the start-up bench, s
BAND = 0.05                        # start-up settling band of the core's current
REPLICA_BAND = 2.0                 # iq, gm1 and gm2 against the bench replicas, %
TRACED_BAND = 0.5                  # iq's difference against the one its vb differences give, percentage points
SOURCE = "@m.xdut.xcore.xsources1.x{unit}.msky130_fd_pr__pfet_01v8_lvt"
REACH = 180.0                      # the top benches' reach for the block's nodes, mV from the centre
OPERATING_READING = "let level = v($node)*1e3"


def source_probes(units=("m1_0", "m3_0")):
    """id, the source junction's current ibs, gm and gmbs of one output unit and one tail unit of the first OTA."""
    lines = []
    for unit in units:
        for quantity in ("id", "ibs", "gm", "gmbs"):
            key = f"{unit}_{quantity}"
            lines += [f"let {key} = {SOURCE.format(unit=unit)}[{quantity}]", f"echo {key} = $&{key}"]
    return lines


def slope(values, unit):
    """Relative change of a DTMOS source unit's current per volt of its gate and well."""
    return (values[f"{unit}_gm"] + values[f"{unit}_gmbs"]) / abs(values[f"{unit}_id"])


# DC AT EVERY POINT
@pytest.fixture(scope="module")
def top(tmp_path_factory):
    assert TOP.is_file(), f"{TOP} is missing: run make netlists"
    folder = tmp_path_factory.mktemp("top")
    figures = at_points(folder, [(point, "top_dc", TOP) for point in POINTS], probes=source_probes())
    return {point: figures[point]["top_dc"] for point in POINTS}


@pytest.mark.parametrize("point", POINTS)
def test_iq_difference_is_that_of_vb(top, replicas, point):
    # vb1 and vb2 of the block differ from the replicas' by up to 1.7 mV, and each source's current
    # follows its vb by the DTMOS slope. The tail carries Ib and the two output sources B·Ib.
    ratio = design.load("vdta")["ota"]["B"]
    generated, replica = top[point], replicas[point]
    measured = 100 * (generated["iq"] / replica["iq"] - 1)
    tail = np.exp(-slope(generated, "m3_0") * (generated["vb2"] - replica["vb2"]) * 1e-3)
    outputs = np.exp(-slope(generated, "m1_0") * (generated["vb1"] - replica["vb1"]) * 1e-3)
    traced = 100 * ((tail + ratio * outputs) / (1 + ratio) - 1)
    assert measured == pytest.approx(traced, abs=TRACED_BAND), \
        f"iq {measured:+.2f} % against the replicas at {point}, {traced:+.2f} % from vb1 and vb2"
    if abs(measured) > REPLICA_BAND:
        print(f"{point}: iq {measured:+.2f} % against the replicas, {traced:+.2f} % from vb1 and vb2")


@pytest.mark.parametrize("point", POINTS)
def test_iq_is_the_core_sources_alone(top, point):
    # vdd feeds the channels and the forward-biased source junctions of both OTAs' output and tail
    # units, and nothing of the bias block; the junctions carry 3 % of iq at sf, 60 C
    ota = design.load("vdta")["ota"]
    values = top[point]
    unit = lambda name: abs(values[f"{name}_id"]) + abs(values[f"{name}_ibs"])
    units = 2 * ota["output_units"] * unit("m1_0") + ota["tail_units"] * unit("m3_0")
    assert values["iq"] == pytest.approx(2 * units * 1e9, rel=0.01), \
        f"iq {values['iq']:.3f} nA, the source units {2 * units * 1e9:.3f} nA at {point}"
    assert values["i_block"] > 0


def test_iq_is_both_otas_at_one_plus_b_tails(top, tmp_path):
    # Ib from the tree of the bias bench at the same point, into each OTA's tail
    ratio = design.load("vdta")["ota"]["B"]
    ib = once(run_bench("bias", tmp_path, cells=BIAS))["ib1"]
    estimate = 2 * (1 + ratio) * ib
    assert top["tt_27"]["iq"] == pytest.approx(estimate, rel=0.1), \
        f"iq {top['tt_27']['iq']:.3f} nA, 2 (1 + B) Ib = {estimate:.3f} nA"


# AC AT TT, 27 C
@pytest.fixture(scope="module")
def ac_pair(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ac")
    return run_bench("top_ac", folder / "top", cells=TOP), run_bench("ac", folder / "replicas")


@pytest.mark.parametrize("figure, index", [("gm1", 0), ("gm2", 0), ("gm2", 1)])
def test_gm_is_that_of_the_replicas(ac_pair, figure, index):
    generated, replica = (values[figure][index] for values in ac_pair)
    assert generated == pytest.approx(replica, rel=REPLICA_BAND / 100), \
        f"{figure} {generated:.3f} nA/V on the block, {replica:.3f} nA/V on the replicas"


# SUPPLY DROP
def supply_steps(body):
    """The dc bench with vdd_bias 1 mV above and then below vdd after its own operating point."""
    lines = ["let iq_equal = -i(vdd)", "let vb1_equal = v(xdut.vb1)", "set iq_equal = $&iq_equal",
             "set vb1_equal = $&vb1_equal"]
    for name, step in (("above", 1e-3), ("below", -1e-3)):
        lines += [f"alter vbias dc = {0.2 + step:.4f}", "op",
                  f"let iq_{name} = -i(vdd)/$iq_equal", f"echo iq_{name} = $&iq_{name}",
                  f"let vb1_{name} = (v(xdut.vb1) - $vb1_equal)*1e3", f"echo vb1_{name}_mv = $&vb1_{name}"]
    last = body.rindex(".endc")
    return body[:last] + "\n".join(lines) + "\n" + body[last:]


@pytest.fixture(scope="module")
def supply_tt(tmp_path_factory):
    return once(run_bench("top_dc", tmp_path_factory.mktemp("supply"), cells=TOP, change=supply_steps,
                          probes=source_probes()))


def test_vb_follows_vdd_bias(supply_tt):
    # the vb loops hold their replicas against vdd_bias, so each vb moves with it
    assert supply_tt["vb1_above_mv"] == pytest.approx(1, abs=0.1)
    assert supply_tt["vb1_below_mv"] == pytest.approx(-1, abs=0.1)


def test_supply_drop_moves_iq_by_the_source_slope(supply_tt):
    # vdd_bias above vdd lifts vb against the sources, whose current falls by the DTMOS slope
    sensitivity = 100 * (supply_tt["iq_above"] - supply_tt["iq_below"]) / 2
    estimate = -100 * 1e-3 * slope(supply_tt, "m3_0")
    assert sensitivity < 0
    assert sensitivity == pytest.approx(estimate, rel=0.15), \
        f"iq moves {sensitivity:+.2f} %/mV, the source slope gives {estimate:+.2f} %/mV"
    print(f"iq moves {sensitivity:+.3f} % per mV of vdd_bias above vdd, {estimate:+.3f} % by the slope")


# FALSE OPERATING POINT
@pytest.fixture(scope="module")
def nodes_tt(tmp_path_factory):
    """The block's nodes that the top benches read against their reach, at tt, 27 C, in mV."""
    names = ("xdut.xbias.pg", "xdut.xbias.d1", "xdut.xbias.d2", "agnd", "xdut.xbias.t",
             "xdut.vb1", "xdut.vb2", "xdut.vb3", "xdut.vb4")
    probes = [f"let node_{index} = v({name})*1e3" for index, name in enumerate(names)]
    probes += [f"echo node_{index} = $&node_{index}" for index in range(len(names))]
    values = once(run_bench("top_dc", tmp_path_factory.mktemp("nodes"), cells=TOP, probes=probes))
    return [values[f"node_{index}"] for index in range(len(names))]


@pytest.mark.parametrize("reading, voided", [(REACH + 0.5, True), (REACH - 0.5, False), (-REACH - 0.5, True),
                                             (-REACH + 0.5, False)])
def test_node_past_180_mv_voids_the_bench(nodes_tt, tmp_path, reading, voided):
    # the offset puts the node that sits farthest out on the side of the reading just past or just
    # inside the reach, and every other node inside it
    offset = reading - (max(nodes_tt) if reading > 0 else min(nodes_tt))
    if voided:
        with pytest.raises(RuntimeError, match="ngspice failed"):
            run_bench("top_dc", tmp_path, cells=TOP, change=shifted(OPERATING_READING, offset))
        assert "so the operating point is false" in (tmp_path / "run.log").read_text()
    else:
        assert "iq" in once(run_bench("top_dc", tmp_path, cells=TOP, change=shifted(OPERATING_READING, offset)))


# START-UP
IREF = "@m.xdut.xbias.xreference.xmn2.msky130_fd_pr__nfet_01v8_lvt[id]"


def with_iref(body):
    """The start-up bench saving iref beside the core's current."""
    assert body.count("save i(vdd) v(agnd)") == 1, "the start-up bench has no single save line"
    return body.replace("save i(vdd) v(agnd)", f"save i(vdd) v(agnd) {IREF}")


@pytest.fixture(scope="module")
def startup_tt(tmp_path_factory):
    """The start-up bench's figures, with time, the core's current and iref from its transient."""
    folder = tmp_path_factory.mktemp("startup")
    probes = [f"wrdata waves.txt iq {IREF}", *source_probes()]
    values = once(run_bench("startup", folder, cells=TOP, change=with_iref, probes=probes))
    time, current, _, iref = np.loadtxt(folder / "waves.txt", unpack=True)
    return values, time, current, iref


def test_settle_is_when_iq_last_enters_the_band(startup_tt):
    # the bench takes the last sample outside the band, up to one 20 us step before the crossing
    values, time, current, _ = startup_tt
    settled = (last_entry(time, np.abs(current / (values["iq_op"] * 1e-9) - 1) - BAND) - RAMP) * 1e3
    assert settled == pytest.approx(values["settle"], abs=0.02), \
        f"settles {settled:.3f} ms after the ramp from the waveform, {values['settle']:.3f} ms in the bench"
    assert values["iq_end_na"] == pytest.approx(values["iq_op"], rel=1e-3)


def test_narrower_band_settles_later(startup_tt, tmp_path):
    values = startup_tt[0]
    narrow = once(run_bench("startup", tmp_path, cells=TOP, change=startup_band(BAND / 10)))
    assert narrow["settle"] > values["settle"]


def test_run_that_ends_outside_the_band_prints_no_settle(tmp_path):
    # a band far under the solver's tolerance, which the last point of the run cannot meet
    values = once(run_bench("startup", tmp_path, cells=TOP, change=startup_band(1e-9)))
    assert "iq_end_na" in values and "settle" not in values


def test_settle_is_the_reference_then_the_vb_loops(startup_tt, corners):
    # The core's current is within 5 % once vb1 to vb4 are within n UT ln(1.05) of their operating
    # points. After the reference has started, the slower vb loop closes that from at most half the
    # supply at its own time constant.
    values, time, _, iref = startup_tt
    started = last_entry(time, np.abs(iref / iref[-1] - 1) - BAND) - RAMP
    loops = corners["tt_27"]["vb"]
    constant = 1 / (2 * np.pi * min(loops["tail1_ugf_hz"], loops["output1_ugf_hz"]))
    band = np.log(1 + BAND) / slope(values, "m3_0")
    estimate = (started + constant * np.log(0.2 / band)) * 1e3
    assert 0.5 < values["settle"] / estimate < 2, \
        f"settles {values['settle']:.2f} ms after the ramp, {estimate:.2f} ms by the reference and the vb loops"


def test_core_stays_off_without_the_start_up_switch(tmp_path):
    text, count = re.subn(r"^XMSU .*\n(\+ .*\n)*", "", TOP.read_text(), flags=re.M)
    assert count == 1, "vdta_top has no single start-up switch"
    cells = tmp_path / "no_switch.spice"
    cells.write_text(text)
    values = once(run_bench("startup", tmp_path / "run", cells=cells))
    # junction leakage alone leaves the reference at tens of pA and the sources nearly off
    assert "settle" not in values
    assert values["iq_end_na"] < 0.1 * values["iq_op"], \
        f"the core draws {values['iq_end_na']:.3f} nA after the ramp without the switch"
    print(f"without the switch the core draws {values['iq_end_na']:.3f} nA of {values['iq_op']:.3f} nA")
