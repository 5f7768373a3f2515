import argparse
import csv
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from laburnum_gm.devices import Size
from laburnum_gm.spice import mos_line, read_header

ROOT = Path(__file__).resolve().parents[2]
STUDY = ROOT / "studies" / "reference"
MODELS = ROOT / "build" / "models"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (0, 27, 60)
POINTS = ([f"{process}_{temp}" for process in PROCESSES for temp in TEMPERATURES]
          + [f"tt_res_{corner}_{temp}" for corner in ("high", "low") for temp in TEMPERATURES])
JOBS = 3
SUPPLY = 0.4
GATE_MARGIN = 0.02                 # pfet gate to either rail

DEFAULTS = {"pfet": "20/14/4", "nfet": "10/4/2", "ratio": 8, "length": 2579.0}

DECK = """\
Weak-inversion reference with an ideal mirror loop

* MODELS
.include header.spice

* PARAMETERS
.param supply_half=0.2
.param ratio={ratio}
.param length={length}
.param loop_gain=1e5

* The default gmin of 1 pS across every junction adds a few pA, as much as the
* body currents at 0 and 27 °C, so it is lowered.
.option gmin=1e-15

* SOURCES
vdd vdd 0 {{supply_half}}
vss vss 0 {{-supply_half}}

* DEVICE UNDER TEST
* Zero-volt sources sense the pfet drains, the pfet bodies and the resistor
vdrain1 drain_p1 drain1 0
vdrain2 drain_p2 drain2 0
vbody1 bias_p body1 0
vbody2 bias_p body2 0
vresistor source2 resistor_top 0

{pfets}
{nfets}
xresistor resistor_top vss vss sky130_fd_pr__res_xhigh_po_0p35 l={{length}}

* Ideal element: holds drain2 at drain1 by driving the shared pfet gate.
* Its output is limited to 0.3 V either side of ground, because an unlimited source
* lets the operating point settle with the gate at megavolts.
bloop bias_p 0 v=0.3*tanh({{loop_gain}}*v(drain2, drain1)/0.3)
.nodeset v(bias_p)=0.05 v(drain1)=-0.05 v(drain2)=-0.05

* Thermal voltage and ln K for the control block
bthermal thermal 0 v=1.380649e-23*(temper+273.15)/1.602176634e-19
blog log_ratio 0 v=ln({{ratio}})

* CONTROL
.control
set num_threads=1
op

let ut = v(thermal)
let iref = i(vresistor)
let resistance = v(source2, vss)/iref
let ideal = ut*v(log_ratio)/resistance
let ideal_ratio = iref/ideal
let i_mn1 = i(vdrain1)
let i_mn2 = i(vdrain2)
let vgs_mn1 = v(drain1, vss)
let vgs_mn2 = v(drain1, source2)
let vds_mn2 = v(drain2, source2)
let v_r = v(source2, vss)
let vsd_mp1 = v(vdd, drain1)
let vsd_mp2 = v(vdd, drain2)
let v_gate = v(bias_p)
let loop_error = v(drain2, drain1)
let ibody_mp1 = -i(vbody1)
let ibody_mp2 = -i(vbody2)
let i_supply = -i(vdd)
let i_loop = -i(bloop)

echo ut = $&ut
echo iref = $&iref
echo resistance = $&resistance
echo ideal = $&ideal
echo ideal_ratio = $&ideal_ratio
echo i_mn1 = $&i_mn1
echo i_mn2 = $&i_mn2
echo vgs_mn1 = $&vgs_mn1
echo vgs_mn2 = $&vgs_mn2
echo vds_mn2 = $&vds_mn2
echo v_r = $&v_r
echo vsd_mp1 = $&vsd_mp1
echo vsd_mp2 = $&vsd_mp2
echo v_gate = $&v_gate
echo loop_error = $&loop_error
echo ibody_mp1 = $&ibody_mp1
echo ibody_mp2 = $&ibody_mp2
echo i_supply = $&i_supply
echo i_loop = $&i_loop
.endc

.end
"""


def parse_size(text):
    width, length, fingers = text.split("/")
    return Size(float(width), float(length), int(fingers))


def deck(pfet, nfet, ratio, length):
    wide = Size(nfet.w * ratio, nfet.l, nfet.fingers * ratio)
    pfets = "\n".join([
        mos_line("MP1", "drain_p1", "body1", "vdd", "body1", "pfet_01v8_lvt", pfet),
        mos_line("MP2", "drain_p2", "body2", "vdd", "body2", "pfet_01v8_lvt", pfet)])
    nfets = "\n".join([
        mos_line("MN1", "drain1", "drain1", "vss", "vss", "nfet_01v8_lvt", nfet),
        mos_line("MN2", "drain2", "drain1", "source2", "vss", "nfet_01v8_lvt", wide)])
    return DECK.format(ratio=ratio, length=f"{length:g}", pfets=pfets, nfets=nfets)


def simulate(point, folder, text):
    run_folder = folder / point
    run_folder.mkdir(parents=True, exist_ok=True)
    header = MODELS / f"{point}.spice"
    read_header(header)
    shutil.copyfile(header, run_folder / "header.spice")
    (run_folder / "reference.spice").write_text(text)

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    run = subprocess.run(["ngspice", "-b", "reference.spice"], cwd=run_folder, env=environment,
                         capture_output=True, text=True, timeout=600)
    (run_folder / "ngspice.log").write_text(run.stdout + run.stderr)
    figures = {name: float(value) for name, value in
               re.findall(r"^(\w+) = (\S+)$", run.stdout, re.M)}
    if run.returncode != 0 or "iref" not in figures:
        raise RuntimeError(f"{point}: ngspice gave no figures, see {run_folder / 'ngspice.log'}")
    return figures


def limits(point, figures):
    ut = figures["ut"]
    top = SUPPLY - 3 * ut
    row = {"point": point}
    row.update({
        "iref_na": figures["iref"] * 1e9,
        "ideal_na": figures["ideal"] * 1e9,
        "branch_na": figures["i_mn2"] * 1e9,
        "ratio": figures["ideal_ratio"],
        "r_mohm": figures["resistance"] * 1e-6,
        "three_ut_mv": 3e3 * ut,
        "vgs_mn1_mv": figures["vgs_mn1"] * 1e3,
        "vds_mn1_mv": figures["vgs_mn1"] * 1e3,
        "vds_mn2_mv": figures["vds_mn2"] * 1e3,
        "v_r_mv": figures["v_r"] * 1e3,
        "vsd_mp1_mv": figures["vsd_mp1"] * 1e3,
        "vsd_mp2_mv": figures["vsd_mp2"] * 1e3,
        "v_gate_mv": figures["v_gate"] * 1e3,
        "ibody_mp1_pa": figures["ibody_mp1"] * 1e12,
        "ibody_mp2_pa": figures["ibody_mp2"] * 1e12,
        "i_supply_na": figures["i_supply"] * 1e9,
        "loop_error_uv": figures["loop_error"] * 1e6,
    })
    margins = {
        "margin_vgs_mn1_mv": (top - figures["vgs_mn1"]) * 1e3,
        "margin_vds_mn1_mv": (figures["vgs_mn1"] - 3 * ut) * 1e3,
        "margin_vds_mn2_mv": (figures["vds_mn2"] - 3 * ut) * 1e3,
        "margin_stack_mv": (top - figures["v_r"] - figures["vgs_mn2"]) * 1e3,
        "margin_vsd_mp1_mv": (figures["vsd_mp1"] - 3 * ut) * 1e3,
        "margin_vsd_mp2_mv": (figures["vsd_mp2"] - 3 * ut) * 1e3,
        "margin_gate_vdd_mv": (SUPPLY / 2 - figures["v_gate"] - GATE_MARGIN) * 1e3,
        "margin_gate_vss_mv": (figures["v_gate"] + SUPPLY / 2 - GATE_MARGIN) * 1e3,
    }
    row.update(margins)
    row["pass"] = "pass" if min(margins.values()) >= 0 else "fail"
    return row


def main():
    parser = argparse.ArgumentParser(description="Reference branch limits at every corner point")
    parser.add_argument("--pfet", default=DEFAULTS["pfet"], help="MP1 and MP2 as W/L/fingers in um")
    parser.add_argument("--nfet", default=DEFAULTS["nfet"], help="MN1 as W/L/fingers in um, MN2 is K of it")
    parser.add_argument("--ratio", type=int, default=DEFAULTS["ratio"], help="K")
    parser.add_argument("--length", type=float, default=DEFAULTS["length"], help="resistor L in um")
    parser.add_argument("--out", default="build/reference")
    args = parser.parse_args()

    text = deck(parse_size(args.pfet), parse_size(args.nfet), args.ratio, args.length)
    folder = ROOT / args.out
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "reference.spice").write_text(text)
    chosen = all(getattr(args, key) == value for key, value in DEFAULTS.items())
    if chosen:
        (STUDY / "reference.spice").write_text(text)

    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        results = list(pool.map(lambda point: simulate(point, folder, text), POINTS))
    rows = [limits(point, figures) for point, figures in zip(POINTS, results)]

    with open(folder / "table.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.4g}" if isinstance(value, float) else value
                             for key, value in row.items()})

    columns = list(rows[0])
    widths = [max(len(column), 8) for column in columns]
    print("  ".join(column.rjust(width) for column, width in zip(columns, widths)))
    for row in rows:
        cells = [f"{row[column]:.4g}" if isinstance(row[column], float) else row[column] for column in columns]
        print("  ".join(cell.rjust(width) for cell, width in zip(cells, widths)))
    failing = [row["point"] for row in rows if row["pass"] == "fail"]
    print(f"failing points: {', '.join(failing) if failing else 'none'}")


if __name__ == "__main__":
    sys.exit(main())
