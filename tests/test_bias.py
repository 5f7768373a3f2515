import importlib.util
import re

import numpy as np
import pytest

from laburnum_gm import bias, resistor, sizing, tech
from conftest import BIAS_CELLS as CELLS, POINTS, once
from test_benches import ROOT, run_bench

LOOP_INSTANCES = {"xreference": "bias_reference", "xamplifier": "bias_amplifier", "xstartup": "bias_startup",
                  "xtree": "bias_tree"}
STEP = 1e-9                        # current step into ao, A
WINDOW = 0.2e-6                    # slope of pg, s; the gate diode's time constant on pg is about 16 us
CAPACITANCES = ("cgg", "cgd", "cgb", "cdg", "cdd", "cbg", "cbb", "css", "capbd", "capbs")
MIM_DENSITY = 2e-15                # F/um2 of cap_mim_m3_1
MIM_GROWTH = 0.15                  # um that the kit's MIM model adds to each side
RAMP = 1e-3                        # supply ramp of the start-up bench, s
BAND = 0.05                        # start-up settling band
BEFORE, RISE, END = 0.99e-3, 1e-3, 6e-3   # loop bench: iref read before vdd_bias rises, the rise, the end, s
CALM = 1e-3                        # loop bench: step settling band
AGND_BAND = 3.0                    # agnd against the bench replicas', mV
GROUND_SETTLE = 5.0                # agnd settles within this many ms of iref
VB_BAND = 3.0                      # vb1 to vb4 against the bench replicas', mV
BLOCK_SETTLE = 15.0                # the whole block settles within this many ms of the ramp
VB_NODES = ("vb1", "vb2", "vb3", "vb4")
VB_LOOPS = ("tail1", "output1", "tail2", "output2")
VB_STEP = 0.1e-9                   # current step into each vb node in the vb bench, A
BODY_SHIFT = 1.0                   # vb with the core's wells on it against vb without them, mV
RAIL = 180.0                       # the bias bench's reach for vb and the nodes its loops sense, mV from the centre
CLAMPED = {"fs_0": None,           # a clamped point and the miss that it is kept as, or None
           "sf_0": "laburnum:miss:agnd_clamp_sf_0 the tail clamp leaves agnd 6.1 mV above the replicas' -134.2 mV",
           "fs_60": "laburnum:miss:agnd_clamp_fs_60 the pair clamp leaves agnd 4.8 mV above the replicas' +110.6 mV"}
SLOW_GROUND = {"tt_0": "laburnum:miss:agnd_settle_tt_0 agnd settles 7.7 ms after the ramp, 7.1 ms after iref",
               "ss_0": "laburnum:miss:agnd_settle_ss_0 agnd settles 7.1 ms after the ramp, 5.9 ms after iref",
               "ss_60": "laburnum:miss:agnd_settle_ss_60 agnd settles 12.1 ms after the ramp, 11.5 ms after iref",
               "ff_60": "laburnum:miss:agnd_settle_ff_60 agnd settles 7.8 ms after the ramp, 7.5 ms after iref",
               "fs_0": "laburnum:miss:agnd_settle_fs_0 agnd settles 9.4 ms after the ramp, 8.6 ms after iref"}


def marked(points, misses):
    """Each point, those listed in misses as a strict expected failure with its miss as the reason."""
    return [pytest.param(point, marks=pytest.mark.xfail(strict=True, reason=misses[point])) if misses.get(point)
            else point for point in points]


@pytest.fixture(scope="module")
def table():
    return bias.load()


def device_names(table):
    """ngspice's name of each MOS of the loop bench, by its lower-case name in the cells (mp1, ma1, ...)."""
    names = {}
    for instance, cell in LOOP_INSTANCES.items():
        for item in bias.cell(cell, table).items:
            if isinstance(item, bias.Mos):
                name = item.name.lower()
                names[name] = f"@m.{instance}.x{name}.msky130_fd_pr__{item.device}"
    return names


def probe_lines(names, devices, quantities):
    """Probe lines that print each quantity of each device as DEVICE_QUANTITY, with names giving each
    device's ngspice name."""
    lines = []
    for device in devices:
        for quantity in quantities:
            key = f"{device}_{quantity}"
            lines += [f"let {key} = {names[device]}[{quantity}]", f"echo {key} = $&{key}"]
    return lines


def device_probes(table, devices, quantities):
    return probe_lines(device_names(table), devices, quantities)


# REFERENCE CURRENT
@pytest.fixture(scope="module")
def bias_tt(tmp_path_factory):
    return once(run_bench("bias", tmp_path_factory.mktemp("bias"), cells=CELLS))


def load_study():
    path = ROOT / "studies" / "reference" / "run.py"
    spec = importlib.util.spec_from_file_location("reference_study", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_iref_is_ut_ln_k_over_r(table, bias_tt):
    estimate = sizing.reference_current(table["resistor"]["ohms"], table["reference"]["K"]) * 1e9
    assert bias_tt["iref"] == pytest.approx(estimate, rel=0.1), f"{bias_tt['iref']:.3f} nA against {estimate:.3f} nA"


def test_iref_is_that_of_the_ideal_loop(table, bias_tt, tmp_path):
    study = load_study()
    text = study.deck(bias.size(table["mp1"]), bias.size(table["mn1"]), table["reference"]["K"],
                      table["resistor"]["l"])
    ideal = study.simulate("tt_27", tmp_path, text)["iref"] * 1e9
    assert bias_tt["iref"] == pytest.approx(ideal, rel=0.02), f"{bias_tt['iref']:.3f} nA against {ideal:.3f} nA"


# LOOP GAIN
@pytest.fixture(scope="module")
def loop_tt(tmp_path_factory, table):
    # meas keeps its results in the plot of the second ac run, and the op of the bench is gone by now
    probes = ["let gain_1hz = ac2.loop_gain_1hz", "echo gain_1hz = $&gain_1hz", "op"]
    devices = ("mp1", "mp2", "mdg", "mn1", "mn2", "mt", "ma1", "ma2", "mc2", "md2", "msu")
    probes += device_probes(table, devices, ("id", "gm", "gmbs", "gds"))
    probes += device_probes(table, devices + ("msy", "mb", "msn"), CAPACITANCES)
    return once(run_bench("loop", tmp_path_factory.mktemp("loop"), cells=CELLS, probes=probes))


def plant_gain(op, resistance):
    """d(v(d2) - v(d1))/d(v(pg)) at dc, with gate and body of the DTMOS pfets moving together."""
    pfet = op["mp2_gm"] + op["mp2_gmbs"]
    diode = op["mn1_gm"] + op["mn1_gds"] + op["mp1_gds"]
    degeneration = 1 + (op["mn2_gm"] + op["mn2_gmbs"] + op["mn2_gds"]) * resistance
    sink = op["mn2_gm"] / degeneration
    drain = op["mp2_gds"] + op["mn2_gds"] / degeneration
    return -pfet * (1 - sink / diode) / drain + pfet / diode


def amplifier_gm(op, ratio):
    """Current into ao per volt of v(d2) - v(d1).

    The amplifier sinks the gate diode's current, so MA1 carries almost twice the current of MA2.
    The common source then moves with a differential input, and each half is weighted by the
    gm + gmbs of the other.
    """
    gm1, gm2 = op["ma1_gm"], op["ma2_gm"]
    source1, source2 = gm1 + op["ma1_gmbs"], gm2 + op["ma2_gmbs"]
    return ratio * (gm1 * source2 + gm2 * source1) / (source1 + source2)


def gate_conductance(op):
    """Conductance of pg and ao with the loop open: the gate diode and the drains on them."""
    diode = op["mdg_gm"] + op["mdg_gmbs"] + op["mdg_gds"]
    return diode + op["mc2_gds"] + op["md2_gds"] + op["msu_gds"]


def test_plant_feeds_back_negatively(loop_tt, table):
    # a rise of pg lowers d2 against d1, and the amplifier turns that into a fall of ao
    assert plant_gain(loop_tt, table["resistor"]["ohms"]) < 0 < amplifier_gm(loop_tt, table["amplifier"]["ratio"])


def test_loop_gain_is_amplifier_times_plant(loop_tt, table):
    plant = plant_gain(loop_tt, table["resistor"]["ohms"])
    estimate = amplifier_gm(loop_tt, table["amplifier"]["ratio"]) * abs(plant) / gate_conductance(loop_tt)
    simulated = loop_tt["gain_1hz"]
    assert 1 / 1.5 < estimate / simulated < 1.5, \
        f"loop gain {estimate:.1f} from the small-signal gains, {simulated:.1f} in ngspice"


# SLEW OF THE GATE NODE
def current_step(body):
    """The loop bench's circuit with iinj stepping by STEP at 1 us, and none of its analyses."""
    body, count = re.subn(r"^iinj 0 ao .*$", f"iinj 0 ao dc 0 pulse(0 {STEP} 1u 1n 1n 1 2)", body, flags=re.M)
    assert count == 1, "the loop bench has no iinj into ao"
    return body[:body.index(".control")] + ".control\n.endc\n.end\n"


@pytest.fixture(scope="module")
def step_tt(tmp_path_factory, table):
    probes = ["op"]
    probes += device_probes(table, ("mp1", "mp2", "msy", "mb"), ("cgg", "cgb", "cbg", "cbb", "capbs", "capbd"))
    probes += device_probes(table, ("mdg",), ("css", "capbs"))
    probes += device_probes(table, ("mc2", "md2", "msu"), ("cdd", "capbd"))
    end = 1e-6 + WINDOW
    probes += [f"tran 1n {end}", "meas tran before find v(pg) at=1u", f"meas tran after find v(pg) at={end}",
               f"let slope = (after - before)/{WINDOW}", "echo slope = $&slope"]
    return once(run_bench("loop", tmp_path_factory.mktemp("step"), cells=CELLS, change=current_step,
                          probes=probes))


def gate_capacitance(op):
    """Capacitance of pg with d1, d2, the rails and the amplifier's inner nodes held."""
    total = 0.0

    # DTMOS pfets, gate and body on pg
    for device in ("mp1", "mp2", "msy", "mb"):
        total += sum(op[f"{device}_{name}"] for name in ("cgg", "cgb", "cbg", "cbb", "capbs", "capbd"))

    # gate diode, everything but its source on pg
    total += op["mdg_css"] + op["mdg_capbs"]

    # drains on pg and ao
    for device in ("mc2", "md2", "msu"):
        total += op[f"{device}_cdd"] + op[f"{device}_capbd"]
    return total


def test_gate_slews_at_current_over_capacitance(step_tt):
    # In weak inversion the gate of a DTMOS device images its charge in the body under it, so
    # cgg alone would count about five times the capacitance that the node has.
    estimate = STEP / gate_capacitance(step_tt)
    simulated = step_tt["slope"]
    assert 1 / 1.5 < estimate / simulated < 1.5, \
        f"pg slews at {estimate * 1e-3:.3f} mV/us as step over capacitance, {simulated * 1e-3:.3f} mV/us in ngspice"


# SMALL-SIGNAL LOOP
def amplifier_weights(op, ratio):
    """Current into ao per volt of d2 and per volt of d1.

    MT's gate is d1, and the tail current that it adds splits by the gm + gmbs of each half. MA1 takes
    the larger share and sinks it at ao, so d1 weighs more than d2.
    """
    gm1, gm2 = op["ma1_gm"], op["ma2_gm"]
    source1, source2 = gm1 + op["ma1_gmbs"], gm2 + op["ma2_gmbs"]
    both = source1 + source2
    into_d2 = ratio * 2 * gm2 * source1 / both
    into_d1 = -ratio * (2 * gm1 * source2 + op["mt_gm"] * (source1 - source2)) / both
    return into_d2, into_d1


def drain_capacitances(op, table):
    entry = table["compensation"]
    unit = MIM_DENSITY * (entry["unit_side"] + MIM_GROWTH) ** 2

    # d1: MIM units, the diode MN1, the gates of MN2, MA1, MT and MSN, the drain of MP1
    diode = sum(op[f"mn1_{name}"] for name in ("cgg", "cgd", "cdg", "cdd", "capbd"))
    gates = sum(op[f"{device}_cgg"] for device in ("mn2", "ma1", "mt", "msn"))
    d1 = entry["d1_units"] * unit + diode + gates + op["mp1_cdd"] + op["mp1_capbd"]

    # d2: MIM units, the gate of MA2, the drains of MP2 and MN2
    drains = sum(op[f"{device}_cdd"] + op[f"{device}_capbd"] for device in ("mp2", "mn2"))
    d2 = entry["d2_units"] * unit + op["ma2_cgg"] + drains
    return d1, d2


def loop_gain(op, table, frequency):
    """Loop gain at pg from the operating point, at each frequency in Hz.

    d1 and d2 are single nodes on their capacitance, MN2 is degenerated by R, the amplifier is the two
    transconductances of amplifier_weights, and pg is the gate diode on the gate capacitance. The
    amplifier's inner nodes, whose poles lie between 60 and 130 kHz, are left out.
    """
    s = 2j * np.pi * frequency
    c1, c2 = drain_capacitances(op, table)
    degeneration = 1 + (op["mn2_gm"] + op["mn2_gmbs"] + op["mn2_gds"]) * table["resistor"]["ohms"]

    # volts of d1 and d2 per volt of pg
    d1 = -(op["mp1_gm"] + op["mp1_gmbs"]) / (op["mn1_gm"] + op["mn1_gds"] + op["mp1_gds"] + s * c1)
    d2 = -(op["mp2_gm"] + op["mp2_gmbs"] + op["mn2_gm"] / degeneration * d1) \
        / (op["mp2_gds"] + op["mn2_gds"] / degeneration + s * c2)

    into_d2, into_d1 = amplifier_weights(op, table["amplifier"]["ratio"])
    return -(into_d2 * d2 + into_d1 * d1) / (gate_conductance(op) + s * gate_capacitance(op))


def unity_crossing(frequency, gain):
    """Frequency at which |gain| first falls through 1, and the phase margin there."""
    magnitude = np.abs(gain)
    index = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    fraction = np.log(magnitude[index]) / np.log(magnitude[index] / magnitude[index + 1])
    crossing = frequency[index] * (frequency[index + 1] / frequency[index]) ** fraction
    phase = np.interp(fraction, (0, 1), np.unwrap(np.angle(gain))[index:index + 2])
    return crossing, 180 + np.degrees(phase)


def test_loop_crosses_unity_as_its_small_signal_model(loop_tt, table):
    frequency = np.logspace(1, 5, 4001)
    crossing, margin = unity_crossing(frequency, loop_gain(loop_tt, table, frequency))
    simulated = loop_tt["ugf_khz"] * 1e3
    assert 1 / 1.5 < crossing / simulated < 1.5, \
        f"unity gain at {crossing * 1e-3:.2f} kHz in the model, {simulated * 1e-3:.2f} kHz in ngspice"
    assert margin == pytest.approx(loop_tt["phase_margin"], abs=15), \
        f"phase margin {margin:.1f} degrees in the model, {loop_tt['phase_margin']:.1f} in ngspice"


# IREF AGAINST TIME
def transient(name, folder, change=None):
    """Figures of one bench at tt_27, and its iref against time."""
    values = once(run_bench(name, folder, cells=CELLS, change=change, probes=["wrdata iref.txt iref"]))
    time, current = np.loadtxt(folder / "iref.txt", unpack=True)
    return values, time, current


def settling(time, current, target, band):
    """Time after which current stays within band of target, interpolated past the last sample outside."""
    return last_entry(time, np.abs(current / target - 1) - band)


def last_entry(time, excess):
    """Time at which excess last falls through 0, between the last sample outside and the next."""
    last = np.flatnonzero(excess > 0)[-1]
    assert last + 1 < len(time), "the waveform ends outside the band"
    return time[last] + (time[last + 1] - time[last]) * excess[last] / (excess[last] - excess[last + 1])


def startup_band(fraction):
    """The start-up bench with its settling band changed to fraction."""
    def change(body):
        for test in ("error gt 0.05", "< 0.05"):
            assert body.count(test) == 1, f"the start-up bench has no single '{test}'"
            body = body.replace(test, test.replace("0.05", f"{fraction:g}"))
        return body
    return change


@pytest.fixture(scope="module")
def startup_tt(tmp_path_factory):
    return transient("bias_startup", tmp_path_factory.mktemp("startup"))


@pytest.fixture(scope="module")
def supply_step_tt(tmp_path_factory):
    return transient("loop", tmp_path_factory.mktemp("supply_step"))


def test_start_up_settles_when_iref_last_enters_the_band(startup_tt):
    # The bench takes the last sample outside the band, up to one 20 us step before the crossing.
    values, time, current = startup_tt
    settled = (settling(time, current, values["iref_op"] * 1e-9, BAND) - RAMP) * 1e3
    assert settled == pytest.approx(values["iref_settle"], abs=0.02), \
        f"settles {settled:.3f} ms after the ramp from the waveform, {values['iref_settle']:.3f} ms in the bench"


def test_narrower_band_settles_later(startup_tt, tmp_path):
    values, time, current = startup_tt
    narrow = once(run_bench("bias_startup", tmp_path, cells=CELLS, change=startup_band(BAND / 10)))
    settled = (settling(time, current, values["iref_op"] * 1e-9, BAND / 10) - RAMP) * 1e3
    assert narrow["iref_settle"] > values["iref_settle"]
    assert settled == pytest.approx(narrow["iref_settle"], abs=0.02)


def test_run_that_ends_outside_the_band_prints_no_settling(tmp_path):
    # a band far under the solver's tolerance, which the last point of the run cannot meet
    values = once(run_bench("bias_startup", tmp_path, cells=CELLS, change=startup_band(1e-9)))
    assert "iref_end_na" in values and "iref_settle" not in values
    assert "agnd_settle" in values and "block_settle" not in values


def test_iref_rises_with_vdd_bias(supply_step_tt):
    values, time, current = supply_step_tt
    before, after = np.interp((BEFORE, END), time, current)
    step = 100 * (after - before) / before
    assert step > 0
    assert step == pytest.approx(values["iref_step_pct"], rel=0.01), \
        f"iref steps {step:.4f} % in the waveform, {values['iref_step_pct']:.4f} % in the bench"


def test_supply_step_settles_when_iref_last_enters_the_band(supply_step_tt):
    values, time, current = supply_step_tt
    final = np.interp(END, time, current)
    settled = (settling(time, current, final, CALM) - RISE) * 1e3
    assert settled == pytest.approx(values["step_settle_ms"], abs=0.02), \
        f"settles {settled:.3f} ms after the step from the waveform, {values['step_settle_ms']:.3f} ms in the bench"


@pytest.mark.parametrize("point", POINTS)
def test_phase_margin(corners, point):
    assert corners[point]["loop"]["phase_margin"] >= 45


@pytest.mark.parametrize("point", POINTS)
def test_startup_settles(corners, point):
    values = corners[point]["bias_startup"]
    assert "iref_settle" in values, f"iref ends outside the 5 % band at {point}"
    assert values["iref_settle"] <= 5
    assert values["iref_end_na"] == pytest.approx(values["iref_op"], rel=1e-3)


@pytest.mark.parametrize("point", POINTS)
def test_startup_switch_leaks_under_one_percent(corners, point):
    values = corners[point]["bias"]
    assert values["startup_leak_pa"] < 0.01 * values["iref"] * 1e3


@pytest.mark.parametrize("point", POINTS)
def test_ground_loops_have_45_degrees(corners, point):
    values = corners[point]["ground"]
    assert values["buffer_pm"] >= 45
    if values["clamp_gain_1hz"] > 1:
        assert values["clamp_pm"] >= 45
    else:
        assert "clamp_pm" not in values


@pytest.mark.parametrize("point", marked(POINTS, SLOW_GROUND))
def test_agnd_settles_after_iref(corners, point):
    values = corners[point]["bias_startup"]
    assert "agnd_settle" in values, f"agnd ends {values['agnd_end_mv'] - values['agnd_op']:.2f} mV off at {point}"
    assert values["agnd_settle"] <= values["iref_settle"] + GROUND_SETTLE


# CORNER POINTS AND THE REPLICAS
@pytest.mark.parametrize("point", marked(["tt_27", *CLAMPED], CLAMPED))
def test_agnd_is_the_replicas_clamp(corners, replicas, point):
    replica = replicas[point]["analog_ground"]
    generated = corners[point]["bias"]["agnd"]
    assert generated == pytest.approx(replica, abs=AGND_BAND), \
        f"agnd {generated:.2f} mV from the generator, {replica:.2f} mV from the bench replicas at {point}"


@pytest.mark.parametrize("point", POINTS)
def test_vb_is_the_replicas(corners, replicas, point):
    for node in VB_NODES:
        generated, replica = corners[point]["bias"][node], replicas[point][node]
        assert generated == pytest.approx(replica, abs=VB_BAND), \
            f"{node} {generated:.2f} mV from its loop, {replica:.2f} mV from the bench replicas at {point}"


# VB LOOPS
@pytest.mark.parametrize("point", POINTS)
def test_vb_loops_have_45_degrees(corners, point):
    values = corners[point]["vb"]
    for loop in VB_LOOPS:
        assert values[f"{loop}_gain_1hz"] > 1, f"the {loop} loop has no gain at {point}"
        assert values[f"{loop}_pm"] >= 45, f"the {loop} loop keeps {values[f'{loop}_pm']:.1f} degrees at {point}"


@pytest.mark.parametrize("point", POINTS)
def test_vb_nodes_sink_the_core_body_current(corners, point):
    # the vb bench has the core's wells on vb1 to vb4 and the bias bench has none
    for node in VB_NODES:
        loaded, bare = corners[point]["vb"][node], corners[point]["bias"][node]
        assert loaded == pytest.approx(bare, abs=BODY_SHIFT), \
            f"{node} moves {loaded - bare:+.2f} mV with the core's body current on it at {point}"


@pytest.mark.parametrize("point", POINTS)
def test_block_settles_within_15_ms(corners, point):
    # agnd is the last to settle at tt, 0 C and vb1 at fs, 0 C, so the bench's greatest is taken both ways
    values = corners[point]["bias_startup"]
    for node in VB_NODES:
        assert f"{node}_settle" in values, f"{node} ends outside 1 mV of its operating point at {point}"
    assert values["block_settle"] <= BLOCK_SETTLE
    last = max(values[name] for name in ("iref_settle", "agnd_settle", *(f"{node}_settle" for node in VB_NODES)))
    assert values["block_settle"] == pytest.approx(last, abs=1e-4)


# CLAMP LOOP GAIN
def clamp_transconductance(op, skew):
    """Current of the tail clamp's output per volt of its inverting input p.

    MA2, on p, carries skew/2 of MA1's fingers, and its current reaches the output once through MC2
    and, as MA1's loss, skew/2 times through MD2.
    """
    gm1, gm2 = op["ma1_gm"], op["ma2_gm"]
    source1, source2 = gm1 + op["ma1_gmbs"], gm2 + op["ma2_gmbs"]
    return (1 + skew / 2) * gm2 * source1 / (source1 + source2)


@pytest.fixture(scope="module")
def clamp_sf_0(tmp_path_factory, ground_cells):
    probes = ["op"]
    for device, kind in (("ma1", "nfet"), ("ma2", "nfet")):
        for quantity in ("gm", "gmbs"):
            probes += [f"let {device}_{quantity} = @m.xground.xtail.x{device}.msky130_fd_pr__{kind}_01v8_lvt[{quantity}]",
                       f"echo {device}_{quantity} = $&{device}_{quantity}"]
    return once(run_bench("ground", tmp_path_factory.mktemp("clamp"), "sf_0", cells=ground_cells, probes=probes))


def test_clamp_loop_gain_is_transconductance_over_miller_capacitor(clamp_sf_0, table):
    # Above the loop's dominant pole the clamp amplifier's current integrates on CH, and the buffer and
    # the replica follow t with a gain of about 1.
    capacitance = MIM_DENSITY * (table["ground"]["tail_miller_side"] + MIM_GROWTH) ** 2
    estimate = clamp_transconductance(clamp_sf_0, table["ground_tail_clamp"]["skew"]) / (2 * np.pi * capacitance)
    simulated = clamp_sf_0["clamp_gain_1hz"]
    assert 1 / 1.5 < estimate / simulated < 1.5, \
        f"clamp loop gain {estimate:.1f} at 1 Hz as Gm over 2 pi f CH, {simulated:.1f} in ngspice"


# OPENED LOOP
def opened_clamp(tmp_path):
    """The block's netlist with the replicas' gates on vdd_bias in place of t, which opens the clamp's loop."""
    return rewired_block(tmp_path, r"^xground centre agnd t t agnd ", "xground centre agnd t vdd_bias agnd ",
                         "xground on t")


def rewired_block(tmp_path, pattern, replacement, what):
    """The block's netlist with the one line that pattern matches rewired, written into tmp_path."""
    text, count = re.subn(pattern, replacement, CELLS.read_text(), flags=re.M)
    assert count == 1, f"vdta_bias has no single {what}"
    path = tmp_path / "opened.spice"
    path.write_text(text)
    return path


def voided_bias_log(tmp_path, **options):
    """The log of a bias bench run that must void itself."""
    with pytest.raises(RuntimeError, match="ngspice failed"):
        run_bench("bias", tmp_path, **options)
    return (tmp_path / "run.log").read_text()


def test_opened_clamp_loop_throws_agnd_out_and_voids_the_bench(tmp_path):
    log = voided_bias_log(tmp_path / "run", cells=opened_clamp(tmp_path))
    assert re.search(r"^agnd: at -?\d.* a loop of the agnd generator is open", log, re.M), \
        "the bench does not say that a loop is open"
    assert not re.search(r"^agnd = ", log, re.M), "the bench prints agnd past the clamp's reach"


def shifted(line, offset):
    """A bench with offset mV added to the reading of line before its reach is judged."""
    def change(body):
        assert body.count(line) == 1, f"the bench has no single '{line}'"
        return body.replace(line, f"{line} + {offset}")
    return change


GROUND_READING = "let agnd_mv = v(agnd)*1e3"
VB_READING = "let level = v($node)*1e3"


@pytest.mark.parametrize("reading, voided", [(150.5, True), (149.5, False), (-150.5, True), (-149.5, False)])
def test_agnd_past_150_mv_voids_the_bench(bias_tt, tmp_path, reading, voided):
    # agnd sits a fraction of a mV off the centre at tt, 27 C; the offset puts the reading just past
    # or just inside the reach on either side
    offset = reading - bias_tt["agnd"]
    change = shifted(GROUND_READING, offset)
    if voided:
        assert "a loop of the agnd generator is open" in voided_bias_log(tmp_path, cells=CELLS, change=change)
    else:
        values = once(run_bench("bias", tmp_path, cells=CELLS, change=change))
        assert values["agnd"] == pytest.approx(reading, abs=1e-3)


# AGND AGAINST TIME AND LOAD
@pytest.fixture(scope="module")
def ground_startup_tt(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ground_startup")
    values = once(run_bench("bias_startup", folder, cells=CELLS, probes=["wrdata agnd.txt v(agnd)", "wrdata vb1.txt v(vb1)"]))
    time, ground = np.loadtxt(folder / "agnd.txt", unpack=True)
    return values, time, ground, np.loadtxt(folder / "vb1.txt", unpack=True)


def test_agnd_settles_when_it_last_enters_1_mv(ground_startup_tt):
    values, time, ground, _ = ground_startup_tt
    settled = (last_entry(time, np.abs(ground - values["agnd_op"] * 1e-3) - 1e-3) - RAMP) * 1e3
    assert settled == pytest.approx(values["agnd_settle"], abs=0.02), \
        f"agnd settles {settled:.3f} ms after the ramp from the waveform, {values['agnd_settle']:.3f} ms in the bench"


def test_output_impedance_is_the_dc_shift_per_current(corners):
    # the ground bench's small-signal Z at 1 Hz with the core, against 2 nA drawn at dc without it
    impedance = corners["tt_27"]["ground"]["z_1hz_mohm"]
    shift = corners["tt_27"]["bias_startup"]["sink_2na_mv"] / 2
    assert 1 / 1.5 < impedance / shift < 1.5, f"{impedance:.3f} MOhm at 1 Hz, {shift:.3f} mV/nA at dc"


# DESIGN FILE
def garbled(tmp_path, pattern, replacement):
    """design/bias.toml with the one match of pattern replaced, written into tmp_path."""
    text, count = re.subn(pattern, replacement, bias.PATH.read_text(), flags=re.M)
    assert count == 1, f"{pattern!r} matches design/bias.toml {count} times"
    path = tmp_path / "bias.toml"
    path.write_text(text)
    return path


def test_design_file_loads(table):
    assert table["resistor"]["segment_l"] * table["resistor"]["segments"] == pytest.approx(table["resistor"]["l"])


@pytest.mark.parametrize("pattern, replacement, message", [
    (r"^\[resistor\]$", "[resistor", r"bias.toml is not valid TOML"),
    (r"^\[amplifier\]\n[^\[]*", "", r"bias.toml has no \[amplifier\]"),
    (r"^ohms = .*\n", "", r"bias.toml \[resistor\] has no ohms"),
    (r"^ohms = .*$", 'ohms = "19.02 MOhm"', r"bias.toml \[resistor\] ohms = '19.02 MOhm' is not a number"),
    (r"^K = .*$", "K = 8.0", r"bias.toml \[reference\] K = 8.0 is not a whole number"),
    (r"^ohms = .*$", "ohms = 0.0", r"bias.toml \[resistor\] ohms = 0.0 must be positive"),
    (r"^segments = .*$", "segments = 16", r"bias.toml \[resistor\]: L = 2579 um does not split into 16 segments"),
    (r'^load_body = "vdd"$', 'load_body = "well"',
     r"bias.toml \[ground_pair_clamp\] load_body = 'well' is not one of gate, vdd"),
    (r"^tail_miller_side = .*\n", "", r"bias.toml \[ground\] has no tail_miller_side"),
    (r"^\[vb\]\n[^\[]*", "", r"bias.toml has no \[vb\]"),
    (r"^\[vb_output_amplifier\]\nratio = 2$", "[vb_output_amplifier]\nratio = 0",
     r"bias.toml \[vb_output_amplifier\] ratio = 0 must be positive"),
    (r"^outputs = 2$", "outputs = 3", r"bias.toml \[tree\] outputs = 3, but each of the 2 vb sets takes one"),
])
def test_garbled_design_file_fails(tmp_path, pattern, replacement, message):
    with pytest.raises(ValueError, match=message):
        bias.load(garbled(tmp_path, pattern, replacement))


def test_section_given_as_a_value_fails(tmp_path):
    # a top-level key in place of the table, before the first table header
    path = garbled(tmp_path, r"^\[tree\]\noutputs = 2\n", "")
    path.write_text("tree = 2\n" + path.read_text())
    with pytest.raises(ValueError, match=r"bias.toml has no \[tree\]"):
        bias.load(path)


def test_segment_length_one_grid_step_off_fails(tmp_path, table):
    segment, count = table["resistor"]["segment_l"] + tech.GRID, table["resistor"]["segments"]
    path = garbled(tmp_path, r"^segment_l = .*$", f"segment_l = {segment}")
    with pytest.raises(ValueError, match=rf"bias.toml \[resistor\] segment_l = {segment} um, but {count} segments"):
        bias.load(path)


def test_missing_design_file_names_its_cause(tmp_path):
    with pytest.raises(FileNotFoundError, match="run make sizing"):
        bias.load(tmp_path / "bias.toml")


# RESISTOR SEGMENTS
@pytest.mark.parametrize("length, segments, piece", [(2579.0, 20, 128.95), (10.0, 20, 0.5), (0.5, 1, 0.5)])
def test_segment_length_passes(length, segments, piece):
    assert resistor.segment_length(length, segments) == piece


@pytest.mark.parametrize("length, segments, message", [
    (2579.0, 16, "does not split into 16 segments"),
    (20 * (128.95 + tech.GRID / 2), 20, "does not split into 20 segments"),
    (2579.0, 0, "whole number"),
    (2579.0, 2.5, "whole number"),
    (2579.0, True, "whole number"),
    (0.0, 20, "positive number"),
    (9.9, 20, "0.495 um are shorter than the 0.5 um"),
])
def test_segment_length_refuses(length, segments, message):
    with pytest.raises(ValueError, match=message):
        resistor.segment_length(length, segments)


# VB LOOPS FROM THE OPERATING POINT
VB_DEVICES = {"ma1": "xvb1.xtail.xma1", "ma2": "xvb1.xtail.xma2", "mc2": "xvb1.xtail.xmc2",
              "md2": "xvb1.xtail.xmd2", "mdt": "xvb1.xmdt", "mb": "xvb1.xmb", "mq": "xvb1.xreplica.xmq",
              "mrt": "xvb1.xreplica.xmrt", "mri": "xvb1.xreplica.xmri", "mo1": "xtree.xmo1",
              "mo1a": "xvb1.xoutput.xmo1", "mo2a": "xvb1.xoutput.xmo2", "mx": "xvb1.xoutput.xmx",
              "mdo": "xvb1.xmdo", "mro": "xvb1.xreplica.xmro", "mrc": "xvb1.xreplica.xmrc"}
NFETS = ("ma1", "ma2", "md2", "mb", "mo1", "mx", "mrc")


def vb_probes(devices, quantities, bench_devices=VB_DEVICES):
    names = {device: f"@m.{path}.msky130_fd_pr__{'nfet' if device in NFETS else 'pfet'}_01v8_lvt"
             for device, path in bench_devices.items()}
    return probe_lines(names, devices, quantities)


@pytest.fixture(scope="module")
def vb_tt(tmp_path_factory, ground_cells):
    probes = ["op", *vb_probes(VB_DEVICES, ("gm", "gmbs", "gds"))]
    return once(run_bench("vb", tmp_path_factory.mktemp("vb"), cells=ground_cells, probes=probes))


def source_weighted(gm, own, other):
    """Drain current of one half of a pair per volt on its gate, with its common source free and the
    tail fixed: own and other are the source conductances of the two halves."""
    return gm * other / (own + other)


def pair_sources(op):
    """Source conductances of MA1 and MA2 of the tail amplifier."""
    return tuple(op[f"{half}_gm"] + op[f"{half}_gmbs"] + op[f"{half}_gds"] for half in ("ma1", "ma2"))


def tail_node_conductance(op, ratio):
    """Conductance of vb_tail with tail_in held: the diode MDT and the drains on the node, less the
    positive path through the replica's common source p into MA1."""
    diode = op["mdt_gm"] + op["mdt_gmbs"] + op["mdt_gds"]
    drains = op["mc2_gds"] + op["md2_gds"] + op["mb_gds"]
    source1, source2 = pair_sources(op)
    follower = (op["mrt_gm"] + op["mrt_gmbs"]) / (op["mri_gm"] + op["mri_gmbs"] + op["mri_gds"] + op["mrt_gds"])
    return diode + drains - 2 * ratio * source_weighted(op["ma1_gm"], source1, source2) * follower


def tail_loop_gain(op, ratio):
    """Return ratio of the tail loop at dc: MA2's current per volt of qt, twice through the mirrors,
    into vb_tail, then the tail units' current into qt over its conductance."""
    source1, source2 = pair_sources(op)
    amplifier = 2 * ratio * source_weighted(op["ma2_gm"], source2, source1)
    plant = (op["mq_gm"] + op["mq_gmbs"]) / (op["mq_gds"] + op["mo1_gds"])
    return amplifier / tail_node_conductance(op, ratio) * plant


def output_loop_gain(op, ratio):
    """Return ratio of the output loop at dc: MO1's current per volt of zr, with gate and well together,
    copied ratio times into vb_out, then the output unit's current into zr over its conductance."""
    half1, half2 = (op[f"{half}_gm"] + op[f"{half}_gmbs"] for half in ("mo1a", "mo2a"))
    amplifier = ratio * half1 * half2 / (half1 + half2)
    node = op["mdo_gm"] + op["mdo_gmbs"] + op["mdo_gds"] + op["mx_gds"]
    plant = (op["mro_gm"] + op["mro_gmbs"]) / (op["mro_gds"] + op["mrc_gds"])
    return amplifier / node * plant


def test_tail_loop_gain_is_amplifier_times_plant(vb_tt, table):
    estimate = tail_loop_gain(vb_tt, table["vb_tail_amplifier"]["ratio"])
    simulated = vb_tt["tail1_gain_1hz"]
    assert 1 / 1.5 < estimate / simulated < 1.5, \
        f"tail loop gain {estimate:.1f} from the small-signal gains, {simulated:.1f} in ngspice"


def test_output_loop_gain_is_amplifier_times_plant(vb_tt, table):
    estimate = output_loop_gain(vb_tt, table["vb_output_amplifier"]["ratio"])
    simulated = vb_tt["output1_gain_1hz"]
    assert 1 / 1.5 < estimate / simulated < 1.5, \
        f"output loop gain {estimate:.1f} from the small-signal gains, {simulated:.1f} in ngspice"


def test_vb_loops_cross_unity_at_transconductance_over_the_sensed_capacitor(vb_tt, table):
    # Above the sensed node's pole the loop gain is its dc gain times that node's conductance over
    # j·2π·f·C, and CQ and CZ are most of the capacitance of qt and zr.
    for loop, side, gain, sense in (
            ("tail1", "tail_side", tail_loop_gain(vb_tt, table["vb_tail_amplifier"]["ratio"]),
             vb_tt["mq_gds"] + vb_tt["mo1_gds"]),
            ("output1", "output_side", output_loop_gain(vb_tt, table["vb_output_amplifier"]["ratio"]),
             vb_tt["mro_gds"] + vb_tt["mrc_gds"])):
        capacitance = MIM_DENSITY * (table["vb"][side] + MIM_GROWTH) ** 2
        estimate = gain * sense / (2 * np.pi * capacitance)
        simulated = vb_tt[f"{loop}_ugf_hz"]
        assert 1 / 1.5 < estimate / simulated < 1.5, \
            f"the {loop} loop crosses unity at {estimate:.0f} Hz from the operating point, {simulated:.0f} Hz in ngspice"


def test_tail_step_moves_vb_tail_by_step_over_its_conductance(vb_tt, table):
    # the diode takes the step at once, and the loop pulls vb_tail back over about a millisecond
    estimate = VB_STEP / tail_node_conductance(vb_tt, table["vb_tail_amplifier"]["ratio"]) * 1e3
    simulated = vb_tt["vb2_step_peak_mv"]
    assert 1 / 1.5 < estimate / simulated < 1.5, \
        f"vb2 moves {estimate:.2f} mV as step over conductance, {simulated:.2f} mV in ngspice"


# SLEW OF VB_TAIL
SLEW_DEVICES = {"mq": "xdut.xvb1.xreplica.xmq", "mrt": "xdut.xvb1.xreplica.xmrt", "mdt": "xdut.xvb1.xmdt",
                "mot": "xdut.xvb1.xoutput.xmot", "mc2": "xdut.xvb1.xtail.xmc2", "md2": "xdut.xvb1.xtail.xmd2",
                "mb": "xdut.xvb1.xmb"}


def vb_tail_step(body):
    """The bias bench's circuit with STEP into vb2 from 1 us, and none of its analyses."""
    body = body.replace("* DEVICE UNDER TEST", f"istep 0 vb2 dc 0 pulse(0 {STEP} 1u 1n 1n 1 2)\n\n* DEVICE UNDER TEST")
    return body[:body.index(".control")] + ".control\n.endc\n.end\n"


@pytest.fixture(scope="module")
def vb_slew_tt(tmp_path_factory):
    probes = ["op"]
    probes += vb_probes(("mq", "mrt", "mot"), ("cgg", "cgb", "cbg", "cbb", "capbs", "capbd"), SLEW_DEVICES)
    probes += vb_probes(("mdt",), ("css", "capbs"), SLEW_DEVICES)
    probes += vb_probes(("mc2", "md2", "mb"), ("cdd", "capbd"), SLEW_DEVICES)
    end = 1e-6 + WINDOW
    probes += [f"tran 1n {end}", "meas tran before find v(vb2) at=1u", f"meas tran after find v(vb2) at={end}",
               f"let slope = (after - before)/{WINDOW}", "echo slope = $&slope"]
    return once(run_bench("bias", tmp_path_factory.mktemp("vb_slew"), cells=CELLS, change=vb_tail_step,
                          probes=probes))


def vb_tail_capacitance(op):
    """Capacitance of vb_tail with qt, p, co and the supplies held: the DTMOS units whose gate and well
    are on it, the diode but for its source, and the drains of the amplifier and the base sink."""
    total = sum(op[f"{device}_{name}"] for device in ("mq", "mrt", "mot")
                for name in ("cgg", "cgb", "cbg", "cbb", "capbs", "capbd"))
    total += op["mdt_css"] + op["mdt_capbs"]
    total += sum(op[f"{device}_cdd"] + op[f"{device}_capbd"] for device in ("mc2", "md2", "mb"))
    return total


def test_vb_tail_slews_at_current_over_capacitance(vb_slew_tt):
    estimate = STEP / vb_tail_capacitance(vb_slew_tt)
    simulated = vb_slew_tt["slope"]
    assert 1 / 1.5 < estimate / simulated < 1.5, \
        f"vb2 slews at {estimate * 1e-3:.3f} mV/us as step over capacitance, {simulated * 1e-3:.3f} mV/us in ngspice"


def test_vb1_settles_when_it_last_enters_1_mv(ground_startup_tt):
    values, _, _, (time, level) = ground_startup_tt
    settled = (last_entry(time, np.abs(level - values["vb1_op"] * 1e-3) - 1e-3) - RAMP) * 1e3
    assert settled == pytest.approx(values["vb1_settle"], abs=0.02), \
        f"vb1 settles {settled:.3f} ms after the ramp from the waveform, {values['vb1_settle']:.3f} ms in the bench"


# OPENED VB LOOP
def opened_tail_loop(tmp_path):
    """The block's netlist with the first tail amplifier's input on vdd_bias in place of qt.

    The amplifier then sources all it can into vb_tail against the base sink, whose diode keeps vb2 in
    the supply, so the node that rails is qt, pulled to vss by the tree's sink.
    """
    return rewired_block(tmp_path, r"^xvb1 t vb1 vb2 ib1 ib1 ", "xvb1 t vb1 vb2 ib1 vdd_bias ",
                         "xvb1 with its tail input on ib1")


def test_opened_vb_loop_rails_its_node_and_voids_the_bench(tmp_path):
    log = voided_bias_log(tmp_path / "run", cells=opened_tail_loop(tmp_path))
    assert re.search(r"^xdut.ib1: at -\d.* mV against a rail so a vb loop is open", log, re.M), \
        "the bench does not say that the loop of qt is open"
    assert not re.search(r"^vb1 = ", log, re.M), "the bench prints vb with a loop open"


@pytest.mark.parametrize("reading, voided", [(RAIL + 0.5, True), (RAIL - 0.5, False), (-RAIL - 0.5, True),
                                             (-RAIL + 0.5, False)])
def test_vb_past_180_mv_voids_the_bench(bias_tt, tmp_path, reading, voided):
    # the offset puts the node that sits farthest out on the side of the reading just past or just
    # inside the reach, and every other node inside it
    offset = reading - (bias_tt["vb_highest_mv"] if reading > 0 else bias_tt["vb_lowest_mv"])
    change = shifted(VB_READING, offset)
    if voided:
        assert "against a rail so a vb loop is open" in voided_bias_log(tmp_path, cells=CELLS, change=change)
    else:
        values = once(run_bench("bias", tmp_path, cells=CELLS, change=change))
        assert all(node in values for node in VB_NODES)
