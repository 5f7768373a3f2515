import argparse
import csv
import math
import re
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from laburnum_gm import design as design_files
from laburnum_gm import sizing, spice

ROOT = Path(__file__).resolve().parent.parent
SUPPLY = 0.2                       # vdd = +0.2 V and vss = -0.2 V
SWING = 0.025                      # signal each side of agnd
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (0, 27, 60)
POINTS = [f"{process}_{temp}" for process in PROCESSES for temp in TEMPERATURES]
RESISTOR_POINTS = [f"tt_res_{section}_{temp}" for section in ("high", "low") for temp in TEMPERATURES]
RESISTOR_STEP = {"high": 1.15, "low": 0.85}   # the kit's +-300 ohm/sq on 2000 ohm/sq
SWEEP_STEP = 0.0005
SWEEP_POINTS = round(SUPPLY / SWEEP_STEP) + 1
RUN_TIMEOUT = 600                  # a hung run is an error; runs take 2 to 5 s
# Iteration limits tried in turn, since no one set converges at every point of every attempt. At
# the high resistor and 0 C the first stopped in the agnd sweep and the second railed both loops.
# The third raises gmin to 1 pS, which adds up to 0.2 pA per junction, so its body current is high.
# With the 16-finger mirror all three met a singular matrix at a replica's mirror node near the top
# of the agnd sweep at the high resistor and 0 C. The fourth puts 1 POhm from every node to ground,
# which draws at most 0.2 fA.
SOLVERS = ("itl1=500 itl2=500", "itl1=500 itl2=2000 gminsteps=20", "itl1=500 itl2=2000 gmin=1e-12",
           "itl1=500 itl2=2000 rshunt=1e15")


def point_conditions(point):
    """Temperature and resistor factor of a point name such as fs_60 or tt_res_low_0."""
    found = re.fullmatch(r"(tt|ss|ff|sf|fs)(?:_res_(high|low))?_(-?\d+)", point)
    if not found:
        raise ValueError(f"unknown point '{point}'")
    factor = RESISTOR_STEP[found.group(2)] if found.group(2) else 1.0
    return int(found.group(3)), factor


def tail_current(design, temp, resistor_factor=1.0):
    """Ib as the reference gives it, UT ln(K)/R times M, with R flat in temperature as ngspice has it."""
    kelvin = (temp + sizing.KELVIN) / (sizing.NOMINAL_TEMP + sizing.KELVIN)
    return design["ota"]["ib_nA"] * 1e-9 * kelvin / resistor_factor


def replica_loop(name, node, plus, minus):
    """An ideal loop that drives node until v(plus) equals v(minus).

    The gain is 3000 near balance. tanh bounds the output to 0.35 V, because the agnd sweep
    starts with the replica branch off, where an unbounded loop runs far outside the supply.
    """
    return f"b{name} {node} 0 v = 0.35*tanh(3000*(v({plus})-v({minus})))"


def bias_lines(design, rules, ib, ota=1):
    """Study bias of one OTA: the agnd replica branch, the tail vb and the output vb.

    vb of the tail comes from replica tail units that carry Ib, with their drain held at the
    common source of the replica branch. vb of the output sources comes from a replica OTA
    whose z settles at agnd with no load ("null"), or is the tail's ("shared").
    """
    device = design["source"]["device"]
    source = spice.size_of(design["source"])
    tail, output = f"vbt{ota}", f"vbo{ota}"
    lines = [f"* BIAS OF OTA {ota}",
             f"xr{ota} agnd agnd rz{ota} rzb{ota} {output} {tail} vdd vss ota",
             f"vrz{ota} rz{ota} agnd 0", f"vrzb{ota} rzb{ota} agnd 0",
             f"ibias{ota} qt{ota} vss {ib:.6g}",
             replica_loop(f"tail{ota}", tail, f"qt{ota}", f"xr{ota}.cs")]
    lines += [spice.mos_line(f"q{ota}_{unit}", f"qt{ota}", tail, "vdd", tail, device, source)
              for unit in range(design["ota"]["tail_units"])]
    if rules["vb"] == "null":
        lines += [f"xn{ota} agnd agnd nz{ota} nzb{ota} {output} {tail} vdd vss ota",
                  f"vnzb{ota} nzb{ota} agnd 0",
                  replica_loop(f"out{ota}", output, f"nz{ota}", "agnd")]
    elif rules["vb"] == "shared":
        lines.append(f"vshare{ota} {output} {tail} 0")
    else:
        raise ValueError(f"unknown vb rule '{rules['vb']}'")
    return lines


def agnd_control(rules, temp):
    """Control lines that place agnd from a sweep of the replica branch of OTA 1.

    hi is the agnd at which the replica tail has k UT plus the clamp's extra voltage across
    it, lo the one at which the replica pair has the same. Rule "tail" sets agnd to hi. Rule
    "clamp" takes the centre of the supply unless that leaves the tail or the pair short.
    The sweeps also give the best agnd that any rule could pick, the one at which the least
    of VSD3, VSD4, VSD1 and VDS6 is greatest. agnd is swept from 0 V up to vdd and from 0 V
    down to vss, because an operating point at 0 V converges at every corner and one at a
    rail does not. A limit that no sweep finds is never set, and a sweep that stops early
    gives too few points, so either run fails.
    """
    if rules["agnd"] not in ("tail", "clamp"):
        raise ValueError(f"unknown agnd rule '{rules['agnd']}'")
    margin = rules["k"] * sizing.thermal_voltage(temp) + rules.get("extra_mV", 0.0) * 1e-3
    def crossing(vector, edge):
        return f"vecmin({vector}) < kut" if edge == "fall" else f"vecmax({vector}) > kut"

    lines = [f"let kut = {margin:.6g}"]
    for side, end in (("up", SUPPLY), ("down", -SUPPLY)):
        step = SWEEP_STEP if end > 0 else -SWEEP_STEP
        tail_edge, pair_edge = ("fall", "rise") if end > 0 else ("rise", "fall")
        tail_here, pair_here = ("tail0 >= kut", "pair0 < kut") if end > 0 else ("tail0 < kut", "pair0 >= kut")
        lines += [
            f"dc vagnd 0 {end} {step}",
            f"let vsd_tail = {SUPPLY} - v(xr1.cs)",
            "let vsd_pair = v(xr1.cs) - v(xr1.d4)",
            f"let vsd_out = {SUPPLY} - v(agnd)",
            f"let vds_out = v(agnd) + {SUPPLY}",
            "let least_in = (vsd_tail + vsd_pair - abs(vsd_tail - vsd_pair))/2",
            "let least_out = (vsd_out + vds_out - abs(vsd_out - vds_out))/2",
            "let least = (least_in + least_out - abs(least_in - least_out))/2",
            "let best = vecmax(least)",
            f"echo best_least_{side} = $&best",
            "let sweep_points = length(least)",
            f"echo sweep_points_{side} = $&sweep_points",
            "let tail0 = vsd_tail[0]",
            "let pair0 = vsd_pair[0]",
            f"if {tail_here}",
            f"  if {crossing('vsd_tail', tail_edge)}",
            f"    meas dc hi find v(agnd) when vsd_tail=kut {tail_edge}=1",
            "  else",
            f"    let hi = {end}",
            "  end",
            "  set agnd_hi = $&hi",
            "end",
            f"if {pair_here}",
            f"  if {crossing('vsd_pair', pair_edge)}",
            f"    meas dc lo find v(agnd) when vsd_pair=kut {pair_edge}=1",
            "  else",
            f"    let lo = {end}",
            "  end",
            "  set agnd_lo = $&lo",
            "end",
        ]
    lines += [
        "echo agnd_hi = $agnd_hi",
        "echo agnd_lo = $agnd_lo",
        f"let target = {rules.get('centre', 0.0) if rules['agnd'] == 'clamp' else SUPPLY}",
        "if target > $agnd_hi",
        "  let target = $agnd_hi",
        "end",
        "if target < $agnd_lo",
        "  let target = $agnd_lo",
        "end",
        "alter vagnd $&target",
    ]
    return lines


def deck(design, rules, header, point, core=False, solver=0):
    """One ngspice deck of one point: one OTA, or both OTAs as the core netlist."""
    temp, factor = point_conditions(point)
    ib = tail_current(design, temp, factor)
    ut = sizing.thermal_voltage(temp)
    lines = [f"Window study, {'core' if core else 'one OTA'} at {point}",
             "* MODELS", f".include {header}",
             f".option gmin=1e-15 abstol=1e-16 reltol=1e-5 {SOLVERS[solver]}",
             "* NETLIST", (spice.core_subckt(design) if core else spice.ota_subckt(design)).rstrip(),
             "* SOURCES", f"vdd vdd 0 {SUPPLY}", f"vss vss 0 {-SUPPLY}", f"vddc vddc 0 {SUPPLY}",
             "vagnd agnd 0 0"]
    lines += bias_lines(design, rules, ib, 1)
    if core:
        lines += bias_lines(design, rules, ib, 2)
    lines += ["* DEVICE UNDER TEST", "vbo1c vbo1c vbo1 0", "vbt1c vbt1c vbt1 0",
              "vp vp agnd dc 0 ac 1", "vn vn agnd 0", "vz z agnd dc 0 ac 0"]
    if core:
        lines += ["vbo2c vbo2c vbo2 0", "vbt2c vbt2c vbt2 0", "vxp xp agnd 0", "vxn xn agnd 0",
                  "xdut vp vn z xp xn agnd vddc vss vbo1c vbt1c vbo2c vbt2c vdta_core"]
        inner = "xdut.xota1"
    else:
        lines += ["vzb zb agnd 0", "xdut vp vn z zb vbo1c vbt1c vddc vss ota"]
        inner = "xdut"
    body = "i(vbo1c)+i(vbt1c)" + ("+i(vbo2c)+i(vbt2c)" if core else "")
    lines += ["* CONTROL", ".control", "set num_threads=1"]
    lines += agnd_control(rules, temp)
    lines += ["op",
              f"echo ut = {ut:.6g}",
              f"echo ib = {ib:.6g}",
              "echo agnd = $&v(agnd)",
              f"let cs = v({inner}.cs)", "echo cs = $&cs",
              f"let d4 = v({inner}.d4)", "echo d4 = $&d4",
              "echo vb_tail = $&v(vbt1)", "echo vb_out = $&v(vbo1)",
              "let iq = -i(vddc)", "echo iq = $&iq",
              f"let body = {body}-i(vp)-i(vn)", "echo body = $&body",
              "let iout1 = i(vz)", "echo iout1 = $&iout1",
              "let vsd_replica = v(vdd) - v(qt1)", "echo vsd_replica = $&vsd_replica"]
    mirror = f"@m.{inner}.xm7.m{spice.KIT_PREFIX}{design['mirror']['device']}"
    pair = f"@m.{inner}.xm4.m{spice.KIT_PREFIX}{design['pair']['device']}"
    lines += [f"let m7_gm = {mirror}[gm]", "echo m7_gm = $&m7_gm",
              f"let m7_cgg = {mirror}[cgg]", "echo m7_cgg = $&m7_cgg",
              f"let m4_cdb = {pair}[capbd]", "echo m4_cdb = $&m4_cdb"]
    if core:
        lines += ["let iout2 = i(vxp)", "echo iout2 = $&iout2",
                  "let cs2 = v(xdut.xota2.cs)", "echo cs2 = $&cs2",
                  "let d42 = v(xdut.xota2.d4)", "echo d42 = $&d42"]
    lines += ["ac dec 20 1 1e5",
              "let gm = abs(i(vz))",
              "meas ac gm1 find gm at=1",
              "let gm_edge = gm1/sqrt(2)",
              "meas ac f3db1 when gm=gm_edge fall=1"]
    if core:
        lines += ["alter @vp[acmag] = 0", "alter @vz[acmag] = 1",
                  "ac dec 20 1 1e5",
                  "let gmx = abs(i(vxp))",
                  "meas ac gm2 find gmx at=1",
                  "let gmx_edge = gm2/sqrt(2)",
                  "meas ac f3db2 when gmx=gmx_edge fall=1"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


VALUE = re.compile(r"^(\w+)\s*=\s*(\S+)", re.M)


def parse(text, core=False):
    """Figures of one run; a missing or unreadable figure is an error."""
    wanted = ["ut", "ib", "best_least_up", "best_least_down", "agnd_hi", "agnd_lo", "agnd", "cs", "d4",
              "vb_tail", "vb_out", "iq", "body", "iout1", "vsd_replica", "m7_gm", "m7_cgg", "m4_cdb",
              "gm1", "f3db1"]
    if core:
        wanted += ["iout2", "cs2", "d42", "gm2", "f3db2"]
    found = {}
    for name, value in VALUE.findall(text):
        try:
            number = float(value)
        except ValueError:
            continue
        if math.isfinite(number):
            found[name] = number
    missing = [name for name in wanted + ["sweep_points_up", "sweep_points_down"] if name not in found]
    if missing:
        raise ValueError(f"run gave no {', '.join(missing)}")
    for side in ("up", "down"):
        if found[f"sweep_points_{side}"] != SWEEP_POINTS:
            raise ValueError(f"agnd sweep {side} stopped after {found[f'sweep_points_{side}']:g} "
                             f"of {SWEEP_POINTS} points")
    # A loop railed at its tanh bound gives an operating point with no settled bias, which can
    # draw hundreds of microamps, so a vb outside the supply is refused.
    for name in ("vb_tail", "vb_out"):
        if abs(found[name]) > SUPPLY + 1e-9:
            raise ValueError(f"{name} = {found[name]:g} V lies outside the supply, so its replica loop did not settle")
    return {name: found[name] for name in wanted}


def figures(point, values, core=False, ratio=3):
    """The window table's row of one point, in mV, nA, nA/V and kHz. pole is the mirror pole
    predicted from the operating point of M7 and M4, f3db1 the gm -3 dB frequency of the ac run."""
    ut3 = 3 * values["ut"]
    agnd, cs, d4 = values["agnd"], values["cs"], values["d4"]
    gm1 = values["gm1"]
    row = {
        "point": point,
        "agnd": agnd * 1e3, "cs": cs * 1e3, "d4": d4 * 1e3,
        "ut3": ut3 * 1e3,
        "vsd3": (SUPPLY - cs) * 1e3, "vsd4": (cs - d4) * 1e3,
        "vsd1": (SUPPLY - agnd) * 1e3, "vds6": (agnd + SUPPLY) * 1e3, "vds7": (d4 + SUPPLY) * 1e3,
        "vsd_replica": values["vsd_replica"] * 1e3,
        "vb_tail": values["vb_tail"] * 1e3, "vb_out": values["vb_out"] * 1e3,
        "ib": values["ib"] * 1e9, "iq": values["iq"] * 1e9 * (1 if core else 2),
        "gm1": gm1 * 1e9, "f3db1": values["f3db1"] * 1e-3,
        "pole": sizing.mirror_pole(values["m7_gm"], values["m7_cgg"], values["m4_cdb"], ratio) * 1e-3,
        "body": values["body"] * 1e12, "offset1": -values["iout1"] / gm1 * 1e3,
    }
    row["body_share"] = row["body"] * 1e-3 / row["iq"] * 100 * (1 if core else 2)
    if core:
        row["gm2"] = values["gm2"] * 1e9
        row["f3db2"] = values["f3db2"] * 1e-3
        row["offset2"] = -values["iout2"] / values["gm2"] * 1e3
    # worst margin of a device against 3 UT with the signal on the nodes it sees
    swing = SWING * 1e3
    margins = {"M3": row["vsd3"] - swing, "M4": row["vsd4"] - swing, "M1": row["vsd1"] - swing,
               "M6": row["vds6"] - swing, "M7": row["vds7"]}
    if core:
        # OTA 2 has its own tail (M12) and input pair, and its outputs also sit at agnd
        cs2, d42 = values["cs2"], values["d42"]
        margins.update({"M12": (SUPPLY - cs2) * 1e3 - swing, "OTA 2 pair": (cs2 - d42) * 1e3 - swing,
                        "OTA 2 diode": (d42 + SUPPLY) * 1e3})
    device = min(margins, key=margins.get)
    row["worst_device"] = device
    row["worst_margin"] = margins[device] - row["ut3"]
    best = max(values["best_least_up"], values["best_least_down"])
    row["best_margin"] = best * 1e3 - swing - row["ut3"]
    return row


def run_point(text, folder, core=False):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.spice").write_text(text)
    try:
        run = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, capture_output=True, text=True,
                             timeout=RUN_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"{folder}: ngspice ran past {RUN_TIMEOUT} s") from None
    (folder / "run.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise ValueError(f"{folder}: ngspice exited with {run.returncode}")
    try:
        return parse(run.stdout, core)
    except ValueError as error:
        raise ValueError(f"{folder}: {error}") from None


def run(design, rules, points, out, core=False, jobs=4, models=ROOT / "build" / "models"):
    """Rows of every point. A point whose run gives no figures with the first solver set is run
    with the next, and the row names the set that gave it. A point that fails with all, or a run
    that hangs, is an error."""
    def one(point):
        header = models / f"{point}.spice"
        spice.read_header(header)
        failures = []
        for solver in range(len(SOLVERS)):
            try:
                text = deck(design, rules, header, point, core, solver)
                values = run_point(text, out / point / f"solver{solver}", core)
            except ValueError as error:
                failures.append(str(error))
                continue
            return {**figures(point, values, core, design["ota"]["B"]), "solver": solver}
        raise ValueError("; ".join(failures))

    with ThreadPoolExecutor(jobs) as pool:
        return list(pool.map(one, points))


def write_csv(rows, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.4g}" if isinstance(value, float) else value)
                             for key, value in row.items()})


def load_attempts(path=ROOT / "studies" / "window" / "attempts.toml"):
    with open(path, "rb") as handle:
        return {attempt["name"]: attempt for attempt in tomllib.load(handle)["attempt"]}


def main():
    parser = argparse.ArgumentParser(description="Run the window study of the VDTA at every point.")
    parser.add_argument("--attempt", help="a named attempt of studies/window/attempts.toml (default: design/)")
    parser.add_argument("--core", action="store_true", help="both OTAs as the core netlist")
    parser.add_argument("--resistor", action="store_true", help="the resistor's corners with tt transistors")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", default=str(ROOT / "build" / "window"))
    arguments = parser.parse_args()

    if arguments.attempt:
        attempt = load_attempts()[arguments.attempt]
        design, rules, name = attempt["design"], attempt["rules"], arguments.attempt
    else:
        design = design_files.load_vdta()
        rules, name = design["rules"], "design"
    points = RESISTOR_POINTS if arguments.resistor else POINTS
    label = f"{name}_{'core' if arguments.core else 'ota'}{'_resistor' if arguments.resistor else ''}"
    out = Path(arguments.out) / label
    rows = run(design, rules, points, out, arguments.core, arguments.jobs)
    write_csv(rows, out / "table.csv")
    for row in rows:
        print(" ".join(f"{key}={value:.4g}" if isinstance(value, float) else f"{key}={value}"
                       for key, value in row.items()))


if __name__ == "__main__":
    main()
