import argparse
import csv
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from laburnum_gm import design as design_files
from laburnum_gm import devices, sizing, spice, window

ROOT = Path(__file__).resolve().parent.parent
MODELS = ROOT / "build" / "models"
OUT = ROOT / "build" / "mc"
DESIGN = ROOT / "design" / "vdta.toml"
WINDOW = ROOT / "build" / "window" / "design_core" / "table.csv"

CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPS = (0, 60)
LIMIT = 15.0                     # mV, offset row of the specification
SEED_STRIDE = 100_000            # ngspice seeds of one run: seed * stride + 1 .. + samples, the same at every point
VDD = 0.2
VSS = -0.2

SAMPLE_LINE = re.compile(r"^mc_sample (\d+) (\S*) (\S*)\s*$", re.M)


class MonteCarloError(RuntimeError):
    pass


@dataclass(frozen=True)
class Stats:
    count: int
    mean: float
    sigma: float

    @property
    def low(self):
        return self.mean - 3 * self.sigma

    @property
    def high(self):
        return self.mean + 3 * self.sigma

    @property
    def extreme(self):
        return max(abs(self.low), abs(self.high))

    def within(self, limit=LIMIT):
        return -limit <= self.low and self.high <= limit


# STATISTICS
def statistics(values):
    """Mean and sample standard deviation (n - 1) of the offsets in mV."""
    values = list(values)
    if len(values) < 2:
        raise MonteCarloError(f"{len(values)} offset samples, at least 2 are needed")
    for value in values:
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MonteCarloError(f"offset sample {value!r} is not a finite number")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return Stats(len(values), mean, sigma)


def worst(results):
    """The point whose mean - 3 sigma or mean + 3 sigma lies furthest from zero."""
    if not results:
        raise MonteCarloError("no Monte Carlo points to compare")
    return max(results, key=lambda point: results[point].extreme)


# DESIGN AND MODELS
def window_bias(point, table=WINDOW):
    """agnd and the two vb of one point, in V, from the window study of the core at the design sizes."""
    if not Path(table).is_file():
        raise MonteCarloError(f"{table} is missing: run make window first")
    with open(table, newline="") as handle:
        rows = {row["point"]: row for row in csv.DictReader(handle)}
    if point not in rows:
        raise MonteCarloError(f"{table} has no row for {point}")
    try:
        return {name: float(rows[point][name]) * 1e-3 for name in ("agnd", "vb_tail", "vb_out")}
    except (KeyError, TypeError, ValueError):
        raise MonteCarloError(f"{table} has no readable agnd, vb_tail and vb_out for {point}") from None


def points(corners=CORNERS, temps=TEMPS):
    return [f"{corner}_{temp}" for corner in corners for temp in temps]


def mismatch_header(path):
    """The nominal header with mismatch switched on and its seed line dropped, and its temperature.

    The seed line goes because reset re-reads the options: with .option seed left in, every
    sample after setseed is drawn again from that one seed and all samples come out equal.
    """
    text = spice.read_header(path)
    if not re.search(r"^\.param MC_MM_SWITCH=0\s*$", text, re.M):
        raise MonteCarloError(f"model header {path} has no '.param MC_MM_SWITCH=0' line")
    text = re.sub(r"^\.param MC_MM_SWITCH=0\s*$", ".param MC_MM_SWITCH=1", text, flags=re.M)
    text = re.sub(r"^\.option\s+seed\s*=.*\n?", "", text, flags=re.M | re.I)
    found = re.search(r"^\.temp\s+(\S+)", text, re.M)
    if not found:
        raise MonteCarloError(f"model header {path} has no .temp line")
    return text, float(found.group(1))


def sample_seeds(seed, samples):
    if not 1 <= samples < SEED_STRIDE:
        raise MonteCarloError(f"samples must lie between 1 and {SEED_STRIDE - 1}, not {samples}")
    if not 1 <= seed <= (2**31 - 1) // SEED_STRIDE - 1:
        raise MonteCarloError(f"seed {seed} is out of range")
    return [seed * SEED_STRIDE + sample for sample in range(1, samples + 1)]


# BENCH
def bias_lines(bias):
    """agnd and vb1 to vb4 as fixed sources at the voltages that the window study's replicas set.

    The replicas have no mismatch here. In the bias block the replica OTA that nulls vb1
    adds its own mismatch, which this run does not hold.
    """
    out, tail = spice.number(bias["vb_out"]), spice.number(bias["vb_tail"])
    return "\n".join(["* BIAS", f"vagnd agnd 0 {spice.number(bias['agnd'])}",
                      f"vvb1 vb1 0 {out}", f"vvb2 vb2 0 {tail}", f"vvb3 vb3 0 {out}", f"vvb4 vb4 0 {tail}"]) + "\n"


def replica_bias_lines(design, bias, temp):
    """agnd fixed as in bias_lines, and vb1 to vb4 from the window study's replica circuits, one set
    per OTA. Their devices draw mismatch as the core's do, so the offset holds the replicas' own."""
    ib = window.tail_current(design, temp)
    lines = ["* BIAS FROM REPLICAS", f"vagnd agnd 0 {spice.number(bias['agnd'])}"]
    for ota in (1, 2):
        lines += window.bias_lines(design, design["rules"], ib, ota)
    lines += ["vvb1 vb1 vbo1 0", "vvb2 vb2 vbt1 0", "vvb3 vb3 vbo2 0", "vvb4 vb4 vbt2 0"]
    return "\n".join(lines) + "\n"


def deck(design, header, bias, temp, seeds, second=True, replicas=False):
    """One process for all samples of a point: setseed, then reset draws every AGAUSS term anew."""
    bias_text = replica_bias_lines(design, bias, temp) if replicas else bias_lines(bias)
    lines = [f"offset Monte Carlo of vdta_core at {temp:g} C", header.rstrip(),
             spice.core_subckt(design).rstrip(),
             "* SUPPLIES", f"vdd vdd 0 {VDD}", f"vss vss 0 {VSS}",
             bias_text.rstrip(),
             "* FIRST OTA AS A FOLLOWER",
             "xcore agnd z z xp xn agnd vdd vss vb1 vb2 vb3 vb4 vdta_core",
             "vxp xp agnd 0",
             "vxn xn agnd 0"]
    offset_z = "0"
    if second:
        lines += ["* SECOND OTA ALONE, xn FED BACK TO ITS INPUT",
                  "xsecond zs agnd xps zs vb3 vb4 vdd vss ota",
                  "vxps xps agnd 0"]
        offset_z = "(v(zs) - v(agnd)) * 1000"
    lines += [".control", "set num_threads=1"]
    for sample, value in enumerate(seeds, 1):
        lines += [f"setseed {value}", "reset", "destroy all", "op",
                  "let offset = (v(z) - v(agnd)) * 1000",
                  f"let offset_z = {offset_z}",
                  f"echo mc_sample {sample} $&offset $&offset_z"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(output, count):
    """Offsets of the first and second OTA in mV, one pair per sample, or an error naming the sample."""
    found = {}
    for match in SAMPLE_LINE.finditer(output):
        sample = int(match.group(1))
        try:
            values = (float(match.group(2)), float(match.group(3)))
        except ValueError:
            raise MonteCarloError(f"sample {sample} gave no offset: '{match.group(0).strip()}'") from None
        if not all(math.isfinite(value) for value in values):
            raise MonteCarloError(f"sample {sample} gave a non-finite offset: '{match.group(0).strip()}'")
        if sample in found:
            raise MonteCarloError(f"sample {sample} reported twice")
        found[sample] = values
    missing = [sample for sample in range(1, count + 1) if sample not in found]
    if missing:
        listed = ", ".join(str(sample) for sample in missing[:10])
        raise MonteCarloError(f"{len(missing)} of {count} samples gave no offset (samples {listed})")
    extra = sorted(set(found) - set(range(1, count + 1)))
    if extra:
        raise MonteCarloError(f"unexpected sample numbers {extra}")
    return [found[sample] for sample in range(1, count + 1)]


def run_deck(text, path):
    path.write_text(text)
    run = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, capture_output=True, text=True)
    path.with_suffix(".log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise MonteCarloError(f"ngspice stopped with code {run.returncode} on {path.name}")
    return run.stdout


def run_point(point, design, seeds, bias, out=OUT, models=MODELS, second=True, replicas=False):
    """Run every sample of one corner point in its own ngspice process and folder."""
    header, temp = mismatch_header(models / f"{point}.spice")
    folder = out / point
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "offset.spice"
    try:
        samples = parse(run_deck(deck(design, header, bias, temp, seeds, second, replicas), path), len(seeds))
    except MonteCarloError as error:
        raise MonteCarloError(f"{point}: {error}; see {path.with_suffix('.log')}") from None
    with open(folder / "samples.csv", "w") as handle:
        handle.write("sample,ngspice_seed,offset_mv,offset_z_mv\n")
        for sample, (value, (offset, offset_z)) in enumerate(zip(seeds, samples), 1):
            handle.write(f"{sample},{value},{offset:.4f},{offset_z:.4f}\n" if second
                         else f"{sample},{value},{offset:.4f},\n")
    first = statistics(offset for offset, _ in samples)
    z = statistics(offset_z for _, offset_z in samples) if second else None
    return first, z


# SEED CHECK
PAIR_SIZE = devices.Size(5.0, 2.0)
PAIR_DEVICES = {
    "pfet": ("pfet_01v8_lvt", "vdd", "vss"),
    "nfet": ("nfet_01v8_lvt", "vss", "vdd"),
}


def pair_deck(header, kind, seeds, option_seed=None):
    """Two equal diodes at 1 nA each (DTMOS for the pfet), printing 1000 * (v(a) - v(b)) per seed."""
    device, rail, other = PAIR_DEVICES[kind]
    dtmos = kind == "pfet"
    lines = [f"{kind} pair at 1 nA", header.rstrip()]
    if option_seed is not None:
        lines.append(f".option seed={option_seed}")
    lines += [f"vdd vdd 0 {VDD}", f"vss vss 0 {VSS}"]
    for name in ("a", "b"):
        lines.append(spice.mos_line(name.upper(), name, name, rail, name if dtmos else rail, device, PAIR_SIZE))
        lines.append(f"i{name} {name} {other} 1n" if dtmos else f"i{name} {other} {name} 1n")
    lines += [".control", "set num_threads=1"]
    for sample, value in enumerate(seeds, 1):
        if option_seed is None:
            lines += [f"setseed {value}", "reset"]
        lines += ["destroy all", "op", "let difference = (v(a) - v(b)) * 1000",
                  f"echo mc_sample {sample} $&difference 0"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def pair_step(nominal, kind, path):
    """Shift of v(a) in mV for 1 mV of delvto on device A, without mismatch."""
    device = f"@m.xa.m{spice.KIT_PREFIX}{PAIR_DEVICES[kind][0]}[delvto]"
    text = pair_deck(nominal, kind, [1]).replace(
        "echo mc_sample 1 $&difference 0",
        f"let before = v(a)\nalter {device} = 0.001\nop\nlet step = abs(v(a) - op1.before) * 1000\necho mc_step $&step")
    found = re.search(r"^mc_step (\S+)", run_deck(text, path), re.M)
    if not found:
        raise MonteCarloError(f"the delvto step gave no result; see {path.with_suffix('.log')}")
    return float(found.group(1))


def pair_study(samples, kind="pfet", point="tt_27", jobs=3, out=OUT / "seed_check", models=MODELS):
    """Spread of a matched pair drawn in one looped process against one process per seed, and Pelgrom."""
    out.mkdir(parents=True, exist_ok=True)
    header, _ = mismatch_header(models / f"{point}.spice")
    nominal = spice.read_header(models / f"{point}.spice")
    looped_seeds = sample_seeds(1, samples)
    separate_seeds = sample_seeds(2, samples)

    looped = [value for value, _ in parse(run_deck(pair_deck(header, kind, looped_seeds), out / f"{kind}_looped.spice"), samples)]
    with ThreadPoolExecutor(free_cores(jobs)) as pool:
        outputs = pool.map(lambda seed: run_deck(pair_deck(header, kind, [seed], seed), out / f"{kind}_{seed}.spice"),
                           separate_seeds + looped_seeds[:3])
        separate = [parse(output, 1)[0][0] for output in outputs]
    identical = separate[samples:] == looped[:3]
    separate = separate[:samples]

    step = pair_step(nominal, kind, out / f"{kind}_step.spice")
    avt = sizing.matching_constant(PAIR_DEVICES[kind][0]) * 1000
    pelgrom = math.sqrt(2) * avt / math.sqrt(PAIR_SIZE.w * PAIR_SIZE.l) * step

    for name, values in (("looped, one process", looped), ("one process per seed", separate)):
        result = statistics(values)
        print(f"{name:<22} N = {result.count}  mean {result.mean:6.3f} mV  sigma {result.sigma:.3f} mV"
              f"  scatter of sigma {result.sigma / math.sqrt(2 * result.count):.3f} mV")
    print(f"Pelgrom: sqrt(2) * {avt:.3f} mV um / sqrt({PAIR_SIZE.w:g} * {PAIR_SIZE.l:g} um2) * {step:.3f} = {pelgrom:.3f} mV")
    print(f"first three looped samples equal their own processes with .option seed: {'yes' if identical else 'no'}")


# REPORT
def free_cores(limit):
    load = os.getloadavg()[0]
    return max(1, min(limit, (os.cpu_count() or 1) - int(round(load))))


def write_csv(path, results, seed, samples):
    columns = ["point", "corner", "temp_c", "seed", "samples", "mean_mv", "sigma_mv", "low_mv", "high_mv",
               "within_limit", "z_mean_mv", "z_sigma_mv", "z_low_mv", "z_high_mv"]
    with open(path, "w") as handle:
        handle.write(",".join(columns) + "\n")
        for point, (first, z) in results.items():
            corner, temp = point.rsplit("_", 1)
            row = [point, corner, temp, seed, samples, f"{first.mean:.3f}", f"{first.sigma:.3f}",
                   f"{first.low:.3f}", f"{first.high:.3f}", "yes" if first.within() else "no"]
            row += [f"{z.mean:.3f}", f"{z.sigma:.3f}", f"{z.low:.3f}", f"{z.high:.3f}"] if z else ["", "", "", ""]
            handle.write(",".join(str(value) for value in row) + "\n")


def table(results):
    lines = [f"{'point':<8} {'mean':>8} {'sigma':>7} {'-3sigma':>8} {'+3sigma':>8}  "
             f"{'z mean':>8} {'z sigma':>7} {'z -3s':>8} {'z +3s':>8}"]
    for point, (first, z) in results.items():
        line = f"{point:<8} {first.mean:8.2f} {first.sigma:7.2f} {first.low:8.2f} {first.high:8.2f}"
        if z:
            line += f"  {z.mean:8.2f} {z.sigma:7.2f} {z.low:8.2f} {z.high:8.2f}"
        lines.append(line)
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Offset Monte Carlo of the VDTA core at every corner point.")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--samples", type=int, default=300)
    parser.add_argument("--jobs", type=int, default=3, help="most ngspice processes at once")
    parser.add_argument("--points", nargs="*", default=points())
    parser.add_argument("--no-second", dest="second", action="store_false", help="skip offset_z")
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--replicas", action="store_true",
                        help="vb1 to vb4 from replica circuits with their own mismatch, not fixed sources")
    parser.add_argument("--seed-check", type=int, metavar="N", default=0,
                        help="instead, compare N looped pair samples with N separate processes")
    parser.add_argument("--seed-check-device", choices=sorted(PAIR_DEVICES), default="pfet")
    args = parser.parse_args(argv)

    if args.seed_check:
        pair_study(args.seed_check, args.seed_check_device, jobs=args.jobs, out=args.out / "seed_check")
        return

    design = design_files.load_vdta()
    try:
        biases = {point: window_bias(point) for point in args.points}
    except MonteCarloError as error:
        sys.exit(str(error))
    seeds = sample_seeds(args.seed, args.samples)
    args.out.mkdir(parents=True, exist_ok=True)
    jobs = free_cores(args.jobs)
    bias = "replica circuits with mismatch" if args.replicas else "fixed sources"
    print(f"offset Monte Carlo of {DESIGN.relative_to(ROOT)}, vb from {bias}: seed {args.seed}, "
          f"{args.samples} samples, {len(args.points)} points on {jobs} cores")

    start = time.monotonic()
    with ThreadPoolExecutor(jobs) as pool:
        futures = {point: pool.submit(run_point, point, design, seeds, biases[point], args.out, MODELS, args.second,
                                           args.replicas)
                   for point in args.points}
        failures = []
        results = {}
        for point, future in futures.items():
            try:
                results[point] = future.result()
            except (MonteCarloError, FileNotFoundError, ValueError) as error:
                failures.append(str(error))
    elapsed = time.monotonic() - start
    if failures:
        sys.exit("\n".join(failures))

    write_csv(args.out / "offset.csv", results, args.seed, args.samples)
    print(table(results))
    point = worst({name: first for name, (first, _) in results.items()})
    first = results[point][0]
    verdict = "within" if first.within() else "outside"
    print(f"worst point {point}: {first.low:.2f} to {first.high:.2f} mV, {verdict} +-{LIMIT:g} mV")
    print(f"wall time {elapsed:.1f} s, written to {args.out / 'offset.csv'}")


if __name__ == "__main__":
    main()
