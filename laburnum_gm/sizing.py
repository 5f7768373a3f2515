import argparse
import functools
import math
import os
import re
import tomllib
from pathlib import Path

from scipy import constants

from laburnum_gm import resistor, tech

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "design" / "sizing.toml"
LIMITS = ROOT / "signoff" / "vdta.limits.toml"
COMMAND = "make sizing (.venv/bin/python -m laburnum_gm.sizing)"
NOMINAL_TEMP = 27.0
KELVIN = 273.15
MODEL_NAMES = {"pfet_01v8_lvt": "plowvt_model", "nfet_01v8_lvt": "nlowvt_model"}
SIZE_TABLES = ("source", "pair", "mirror")
WELL_STYLES = ("shared", "dnw")
IB_TOLERANCE = 0.05           # Ib of the reference mirror against Ib of the gm target
OP_LINE = re.compile(r"^([^\s=:]+)\s+=\s*(.*)$")


# BIAS AND TRANSCONDUCTANCE
def thermal_voltage(temp=NOMINAL_TEMP):
    return constants.k * (temp + KELVIN) / constants.e


def slope_factor(current, gm, gmbs=0.0, temp=NOMINAL_TEMP):
    """n of a device as it is used: pass gmbs for a DTMOS device, none for a body at a rail."""
    conductance = gm + gmbs
    if conductance <= 0:
        raise ValueError(f"gm + gmbs = {conductance:g} S gives no slope factor")
    return abs(current) / (conductance * thermal_voltage(temp))


def ota_gm(ib, ratio=3, n=1.18, temp=NOMINAL_TEMP):
    return ratio * ib / (4 * n * thermal_voltage(temp))


def quiescent_current(ib, ratio=3):
    """Both OTAs of the VDTA, bias block excluded."""
    return 2 * (1 + ratio) * ib


def tail_current(gm, ratio=3, n=1.18, temp=NOMINAL_TEMP):
    return 4 * n * thermal_voltage(temp) * gm / ratio


def reference_current(resistance, k=8, temp=NOMINAL_TEMP):
    """ΔVGS/R reference with both nfet bodies at vss, so no slope factor enters."""
    return thermal_voltage(temp) * math.log(k) / resistance


def gm_from_reference(resistance, k=8, mirror=1.0, ratio=3, n=1.18):
    return ratio * mirror * math.log(k) / (4 * n * resistance)


def predict_vgs(vgs, current, new_current, w=1.0, l=1.0, new_w=None, new_l=None, n=1.18, temp=NOMINAL_TEMP):
    """VGS (or VSG) of a device of new_w/new_l at new_current from one at current, in weak inversion."""
    new_w = w if new_w is None else new_w
    new_l = l if new_l is None else new_l
    density = (new_current / current) * (w / l) / (new_w / new_l)
    return vgs + n * thermal_voltage(temp) * math.log(density)


def mirror_pole(gm7, cgg7, cdb4, ratio=3):
    """Pole of the mirror node in Hz.

    ngspice gives the figures of a kit device as @m.xota.xm7.msky130_fd_pr__nfet_01v8_lvt[cgg],
    summed over its m fingers. The drain junction of M4 is its capbd.
    """
    return gm7 / (2 * math.pi * (cgg7 + ratio * cgg7 + cdb4))


# MATCHING
def model_folder(kit=tech.KIT):
    tech.check_kit(kit)
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / kit / "libs.tech" / "combined" / "continuous"


@functools.cache
def device_subckt(device, kit=tech.KIT):
    """Text of the kit's subcircuit of one device in the combined models_fet.spice."""
    if device not in MODEL_NAMES:
        raise ValueError(f"unknown device '{device}'; known: {', '.join(MODEL_NAMES)}")
    path = model_folder(kit) / "models_fet.spice"
    if not path.is_file():
        raise FileNotFoundError(f"kit model file {path} is missing")
    found = re.search(rf"^\.subckt\s+sky130_fd_pr__{device}\s.*?^\.ends", path.read_text(), re.M | re.S)
    if not found:
        raise ValueError(f"{path} holds no subcircuit sky130_fd_pr__{device}")
    return found.group(0)


def matching_constant(device, kit=tech.KIT):
    """Avt of one device type in V·um, as the combined models apply it per instance."""
    name = f"sw_mm_vth0_sky130_fd_pr__{device}"

    # The formulas below assume the mismatch term scales as 1/sqrt(l*w*mult), so refuse any other form
    term = f"{name}*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)"
    if term not in device_subckt(device, kit).replace(" ", ""):
        raise ValueError(f"the kit's {device} does not apply {name} as Avt/sqrt(l*w*mult)")

    path = model_folder(kit) / "models_global.spice"
    if not path.is_file():
        raise FileNotFoundError(f"kit model file {path} is missing")
    found = re.search(rf"^\+\s*{name}\s*=\s*([-+0-9.eE]+)", path.read_text(), re.M)
    if not found:
        raise ValueError(f"{path} gives no numeric {name}")
    return float(found.group(1))


def threshold_sigma(avt, w, l, units=1):
    return avt / math.sqrt(w * l * units)


def current_mismatch(sigma_vt, n, temp=NOMINAL_TEMP):
    """σ(ΔI/I) in weak inversion.

    A threshold shift acts through the gate alone, so for a DTMOS device pass its gate-only
    slope factor Id/(gm·UT), not the DTMOS one.
    """
    return sigma_vt / (n * thermal_voltage(temp))


def mirror_mismatch(unit, ratio=3):
    """σ of the ratio of B output units to one diode unit."""
    return unit * math.sqrt(1 + 1 / ratio)


def offset_sigma(source, tail, mirror, n=1.18, temp=NOMINAL_TEMP):
    """Input offset σ of one OTA from the current mismatch of M1, M3 and the mirror."""
    return 2 * n * thermal_voltage(temp) * math.sqrt(source ** 2 + tail ** 2 + mirror ** 2)


def offset_range(sigma, mean=0.0):
    return mean - 3 * sigma, mean + 3 * sigma


def ota_offset_sigma(design, n_input=1.18, n_source=1.6, n_mirror=1.2, temp=NOMINAL_TEMP, kit=tech.KIT):
    """σ of one OTA of a vdta design, with gate-only slope factors for the sources and the mirror."""
    ota, source, mirror = design["ota"], design["source"], design["mirror"]
    avt_source = matching_constant(source["device"], kit)
    avt_mirror = matching_constant(mirror["device"], kit)
    output = current_mismatch(threshold_sigma(avt_source, source["w"], source["l"], ota["output_units"]),
                              n_source, temp)
    tail = current_mismatch(threshold_sigma(avt_source, source["w"], source["l"], ota["tail_units"]),
                            n_source, temp)
    unit = current_mismatch(threshold_sigma(avt_mirror, mirror["w"], mirror["l"]), n_mirror, temp)
    return offset_sigma(output, tail, mirror_mismatch(unit, ota["B"]), n_input, temp)


# MODEL BINS
def model_bins(device, kit=tech.KIT):
    """Every bin of one device as a dict of name, lmin, lmax, wmin and wmax in um."""
    text = device_subckt(device, kit) + "\n"
    bins = []
    pattern = rf"^\.model\s+({MODEL_NAMES[device]}\.\d+)\s+[np]mos\s*\n((?:\+.*\n)+)"
    for found in re.finditer(pattern, text, re.M):
        limits = dict(re.findall(r"\b(lmin|lmax|wmin|wmax)\s*=\s*([-+0-9.eE]+)", found.group(2)))
        if set(limits) != {"lmin", "lmax", "wmin", "wmax"}:
            raise ValueError(f"model {found.group(1)} of {device} lacks a bin limit")
        bins.append({"name": found.group(1), **{key: float(value) * 1e6 for key, value in limits.items()}})
    if not bins:
        raise ValueError(f"no model bins of {device} found in the kit's models_fet.spice")
    return bins


def find_bin(device, finger_width, length, kit=tech.KIT):
    """The bin that ngspice takes for one finger; both ends of every bin are accepted."""
    tolerance = 1e-9
    for entry in model_bins(device, kit):
        if (entry["lmin"] - tolerance <= length <= entry["lmax"] + tolerance
                and entry["wmin"] - tolerance <= finger_width <= entry["wmax"] + tolerance):
            return entry["name"]
    bins = model_bins(device, kit)
    widths = min(entry["wmin"] for entry in bins), max(entry["wmax"] for entry in bins)
    lengths = min(entry["lmin"] for entry in bins), max(entry["lmax"] for entry in bins)
    raise ValueError(f"{device} finger of W = {finger_width:g} um and L = {length:g} um falls in no model bin "
                     f"(W {widths[0]:g} to {widths[1]:g} um, L {lengths[0]:g} to {lengths[1]:g} um), "
                     "so ngspice would stop with 'could not find a valid modelname'")


def check_size(entry, kit=tech.KIT):
    """A size table (device, w, l, fingers) on the grid and in a model bin."""
    fingers = entry["fingers"]
    if not isinstance(fingers, int) or fingers < 1:
        raise ValueError(f"fingers must be a whole number of 1 or more, not {fingers!r}")
    finger_width = entry["w"] / fingers
    for name, value in (("W", entry["w"]), ("L", entry["l"]), ("finger width", finger_width)):
        if not tech.on_grid(value):
            raise ValueError(f"{entry['device']} {name} = {value:g} um is off the {tech.GRID} um grid")
    return find_bin(entry["device"], finger_width, entry["l"], kit)


def pick_fingers(device, w, l, finger_max=5.0, kit=tech.KIT):
    """The fewest fingers, each at most finger_max wide, that put one finger on the grid and in a bin."""
    if not tech.on_grid(w):
        raise ValueError(f"W = {w:g} um is off the {tech.GRID} um grid")
    first = max(1, math.ceil(w / finger_max - 1e-9))
    last = int(w / tech.GATE_WIDTH_MIN + 1e-9)
    for count in range(first, last + 1):
        width = w / count
        if not tech.on_grid(width):
            continue
        try:
            find_bin(device, width, l, kit)
        except ValueError:
            continue
        return count
    raise ValueError(f"no finger count puts {device} W = {w:g} um, L = {l:g} um on the grid and in a "
                     f"model bin with fingers of {finger_max:g} um or less")


# CORNER TABLES
def worst(rows, key, least=True):
    """The row with the least (or greatest) value of key."""
    if not rows:
        raise ValueError(f"no rows to pick the worst {key} from")
    for row in rows:
        if key not in row:
            raise KeyError(f"row {row.get('point', row)} has no '{key}'")
    return (min if least else max)(rows, key=lambda row: row[key])


# OPERATING POINTS
def read_op(path, names=()):
    """Quantities printed as `name = value` lines by an ngspice deck.

    Lines whose left side is a single word belong to the op block and must hold one finite
    number. ngspice's own messages have spaces on the left of their '=' and are passed over.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"operating point file {path} is missing")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        found = OP_LINE.match(line.strip())
        if not found:
            continue
        name, text = found.groups()
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"{path}:{number}: garbled line in the op block: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}:{number}: {name} is not a finite number: {text!r}")
        if name in values:
            raise ValueError(f"{path}:{number}: {name} is printed twice")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"{path} lacks {', '.join(missing)}")
    return values


# DESIGN FILES
def load_sizing(path=SIZING):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"sizing input {path} is missing")
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def iq_limit(path=LIMITS):
    """The Iq row of the locked specification, in A."""
    with open(path, "rb") as handle:
        rows = [row for row in tomllib.load(handle)["spec"] if row["name"] == "iq"]
    if len(rows) != 1 or rows[0].get("unit") != "nA" or "max" not in rows[0]:
        raise ValueError(f"{path} has no single iq row with a max in nA")
    return rows[0]["max"] * 1e-9


def size_table(entry, kit=tech.KIT):
    check_size(entry, kit)
    return {key: entry[key] for key in ("device", "w", "l", "fingers", "segment") if key in entry}


# The published VDTA: M1 to M3 5/2, M4 and M5 300/2, M7 and M8 50/5, M6 and M9 100/5 um, at Ib = 3 nA
PUBLISHED = {"ratio": 2, "ib_nA": 3.0, "source": (5.0, 2.0), "pair": (300.0, 2.0), "mirror": (50.0, 5.0)}


def currents_for(gm, ratio, n, limit=None):
    """Ib and Iq of one gm target at tt, 27 C, refused when Iq is over the specification's limit."""
    ib = tail_current(gm, ratio, n, NOMINAL_TEMP)
    iq = quiescent_current(ib, ratio)
    limit = iq_limit() if limit is None else limit
    if iq > limit:
        raise ValueError(f"Gm = {gm * 1e9:g} nA/V with B = {ratio} needs Ib = {ib * 1e9:.3f} nA and "
                         f"Iq = {iq * 1e9:.2f} nA, over the {limit * 1e9:g} nA limit")
    return ib, iq


def rescale_published(gm, ratio=3, n=1.18, limit=None):
    """The published sizes with each W scaled to its device's new current, so that every device
    keeps its published current density (and so its VGS) at the Ib that gm and B ask for."""
    ib, iq = currents_for(gm, ratio, n, limit)
    scale = ib / (PUBLISHED["ib_nA"] * 1e-9)
    output_scale = scale * ratio / PUBLISHED["ratio"]
    (source_w, source_l), (pair_w, pair_l) = PUBLISHED["source"], PUBLISHED["pair"]
    mirror_w, mirror_l = PUBLISHED["mirror"]
    return {"ib_nA": ib * 1e9, "iq_nA": iq * 1e9,
            "M3": (source_w * scale, source_l), "M1": (source_w * output_scale, source_l),
            "M4": (pair_w * scale, pair_l), "M7": (mirror_w * scale, mirror_l),
            "M6": (mirror_w * scale * ratio, mirror_l)}


def vdta_design(choices, limit=None, kit=tech.KIT):
    """Tables of design/vdta.toml from the targets and choices of design/sizing.toml."""
    target, choice = choices["target"], choices["ota"]
    ratio = choice["B"]
    if 2 * choice["output_units"] != ratio * choice["tail_units"]:
        raise ValueError(f"output_units = {choice['output_units']} must be B·tail_units/2 = "
                         f"{ratio * choice['tail_units'] / 2:g}, so that M1 carries B·Ib/2")
    gm = target["gm_nA_per_V"] * 1e-9
    ib, iq = currents_for(gm, ratio, target["n_input"], limit)

    design = {"ota": {"B": ratio, "tail_units": choice["tail_units"], "output_units": choice["output_units"],
                      "ib_nA": round(ib * 1e9, 4), "gm_nA_per_V": target["gm_nA_per_V"],
                      "iq_nA": round(iq * 1e9, 4)}}
    for name in SIZE_TABLES:
        design[name] = size_table(choices[name], kit)
    well = choices["mirror"].get("well", "shared")
    if well not in WELL_STYLES:
        raise ValueError(f"mirror well '{well}' is not one of {', '.join(WELL_STYLES)}")
    design["mirror"]["well"] = well
    if "rules" in choices:
        design["rules"] = dict(choices["rules"])
    return design


def bias_design(choices, design, kit=tech.KIT):
    """Tables of design/bias.toml: the reference, its resistor and devices, and the mirror from Iref to Ib.

    The mirror is a ratio of whole units, so the Ib that it gives differs from the Ib of the
    gm target. More than IB_TOLERANCE apart is an error.
    """
    reference = choices["reference"]
    k, resistance = reference["K"], reference["R_ohm"]
    if not isinstance(k, int) or k < 2:
        raise ValueError(f"K must be a whole number of 2 or more, not {k!r}")
    units = reference["mirror"]
    if len(units) != 2 or not all(isinstance(unit, int) and unit >= 1 for unit in units):
        raise ValueError(f"mirror must be two whole numbers of units (Ib, Iref), not {units!r}")
    iref = reference_current(resistance, k, NOMINAL_TEMP)
    ratio = units[0] / units[1]
    ib, target = ratio * iref, design["ota"]["ib_nA"] * 1e-9
    if abs(ib / target - 1) > IB_TOLERANCE:
        raise ValueError(f"the mirror {units[0]}/{units[1]} gives Ib = {ib * 1e9:.3f} nA, more than "
                         f"{IB_TOLERANCE:.0%} from the {target * 1e9:.3f} nA of the gm target")
    bias = {"reference": {"iref_nA": round(iref * 1e9, 4), "K": k, "M": round(ratio, 4),
                          "ib_units": units[0], "iref_units": units[1], "ib_nA": round(ib * 1e9, 4)},
            "resistor": {"device": reference["resistor"], "ohms": float(resistance), "l": reference["resistor_l"]}}
    bias["resistor"]["segments"] = reference["resistor_segments"]
    bias["resistor"]["segment_l"] = resistor.segment_length(reference["resistor_l"], reference["resistor_segments"])
    bias["mn1"] = size_table(reference["mn1"], kit)
    bias["mn2"] = {**bias["mn1"], "units": k}
    for name in ("mp1", "mp2", "gate_diode"):
        bias[name] = size_table(reference[name], kit)
    if bias["mp1"]["fingers"] != units[1]:
        raise ValueError(f"MP1 has {bias['mp1']['fingers']} fingers, but the mirror counts Iref as {units[1]} "
                         "units; one unit of the tree is one finger of MP1")

    amplifier, startup = choices["amplifier"], choices["startup"]
    bias["amplifier"] = {"ratio": whole(amplifier["ratio"], "amplifier ratio")}
    for name in ("tail", "pair", "load", "mirror"):
        bias[f"amp_{name}"] = size_table(amplifier[name], kit)
    bias["startup"] = {"kick_side": float(startup["kick_side"])}
    for name in ("sense", "detect", "switch"):
        bias[f"startup_{name}"] = size_table(startup[name], kit)
    compensation = choices["compensation"]
    bias["compensation"] = {"unit_side": float(compensation["unit_side"]),
                            "d1_units": whole(compensation["d1_units"], "d1_units"),
                            "d2_units": whole(compensation["d2_units"], "d2_units")}
    bias["tree"] = {"outputs": whole(choices["tree"]["outputs"], "tree outputs")}
    bias.update(ground_design(choices["ground"], kit))
    bias.update(vb_design(choices["vb"], design, kit))
    return bias


def ground_design(ground, kit=tech.KIT):
    """Tables of the agnd generator: ground_* sizes, and for each amplifier its skew, load body and sizes."""
    tables = {"ground": {"tail_miller_side": float(ground["tail_miller_side"]),
                         "pair_miller_side": float(ground["pair_miller_side"]), "buffer_side": float(ground["buffer_side"]),
                         "output_units": whole(ground["output_units"], "ground output_units")}}
    for name in GROUND_SIZES:
        tables[f"ground_{name}"] = size_table(ground[name], kit)
    for amplifier in GROUND_AMPLIFIERS:
        entry = ground[amplifier]
        skew = whole(entry["skew"], f"{amplifier} skew")
        if entry["load_body"] not in LOAD_BODIES:
            raise ValueError(f"{amplifier} load_body must be one of {', '.join(LOAD_BODIES)}, not {entry['load_body']!r}")
        if entry["pair"]["fingers"] * skew % 2:
            raise ValueError(f"{amplifier}: {entry['pair']['fingers']} pair fingers times skew {skew} is odd, "
                             "so MA2 cannot take skew/2 of MA1's fingers")
        tables[f"ground_{amplifier}"] = {"skew": skew, "load_body": entry["load_body"]}
        for part in ("tail", "pair", "load", "mirror"):
            tables[f"ground_{amplifier}_{part}"] = size_table(entry[part], kit)
    return tables


def vb_design(vb, design, kit=tech.KIT):
    """Tables of the vb loops: the core's source unit, input device and M7 for the replica, with the
    capacitors and the two amplifiers of sizing.toml."""
    tables = {"vb": {"tail_side": float(vb["tail_side"]), "output_side": float(vb["output_side"]),
                     "tail_units": whole(design["ota"]["tail_units"], "ota tail_units")},
              "vb_unit": size_table(design["source"], kit), "vb_base_sink": size_table(vb["base_sink"], kit)}
    tables["vb_input"] = {key: design["pair"][key] for key in SIZE_KEYS}
    tables["vb_diode"] = {key: design["mirror"][key] for key in SIZE_KEYS}
    for amplifier, parts in VB_AMPLIFIERS.items():
        entry = vb[amplifier]
        tables[f"vb_{amplifier}"] = {"ratio": whole(entry["ratio"], f"vb {amplifier} ratio")}
        for part in parts:
            tables[f"vb_{amplifier}_{part}"] = size_table(entry[part], kit)
    return tables


# tables of the agnd generator, which bias.py reads back from design/bias.toml
GROUND_SIZES = ("source", "half_sink", "quarter_sink", "small_sink", "input", "diode", "tail_bottom", "tail_top",
                "pair_bottom", "pair_top", "pull_down", "pull_up", "buffer_pair", "buffer_mirror", "buffer_sink")
GROUND_AMPLIFIERS = ("tail_clamp", "pair_clamp", "centre")
LOAD_BODIES = ("gate", "vdd")

# tables of the vb loops
VB_AMPLIFIERS = {"tail_amplifier": ("tail", "pair", "load", "mirror"), "output_amplifier": ("pair", "mirror")}
SIZE_KEYS = ("device", "w", "l", "fingers")


def whole(value, what):
    if not isinstance(value, int) or isinstance(value, bool) or value < 1:
        raise ValueError(f"{what} must be a whole number of 1 or more, not {value!r}")
    return value


def toml_value(value):
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, bool):
        return "true" if value else "false"
    if not isinstance(value, (int, float)):
        raise ValueError(f"{value!r} is neither a string nor a number")
    return repr(value)


def toml_text(tables, title):
    lines = [f"# Generated from design/sizing.toml by {COMMAND}. {title}"]
    for name, table in tables.items():
        lines += ["", f"[{name}]"]
        lines += [f"{key} = {toml_value(value)}" for key, value in table.items()]
    return "\n".join(lines) + "\n"


def write_designs(sizing_path=SIZING, folder=ROOT / "design", limit=None, kit=tech.KIT):
    choices = load_sizing(sizing_path)
    design = vdta_design(choices, limit, kit)
    bias = bias_design(choices, design, kit)
    folder = Path(folder)
    (folder / "vdta.toml").write_text(toml_text(design, "Sizes of one OTA, used for both."))
    (folder / "bias.toml").write_text(toml_text(bias, "Bias block: the reference, its ratio to Ib, the agnd generator and the vb loops."))
    return design, bias


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write design/vdta.toml and design/bias.toml from sizing.toml")
    parser.add_argument("--sizing", default=SIZING, type=Path)
    parser.add_argument("--out", default=ROOT / "design", type=Path)
    arguments = parser.parse_args(argv)
    try:
        design, bias = write_designs(arguments.sizing, arguments.out)
    except KeyError as error:
        raise SystemExit(f"sizing: {arguments.sizing} has no entry {error}") from None
    except (OSError, ValueError) as error:
        raise SystemExit(f"sizing: {error}") from None

    ota, reference = design["ota"], bias["reference"]
    print(f"Ib = {ota['ib_nA']:.3f} nA, Iq = {ota['iq_nA']:.2f} nA for Gm = {ota['gm_nA_per_V']:g} nA/V at tt, 27 C")
    print(f"Iref = {reference['iref_nA']:.3f} nA, M = {reference['M']:.4f}")
    target = load_sizing(arguments.sizing)["target"]
    start = rescale_published(target["gm_nA_per_V"] * 1e-9, ota["B"], target["n_input"])
    sizes = ", ".join(f"{name} {start[name][0]:.3g}/{start[name][1]:g}" for name in ("M3", "M1", "M4", "M7", "M6"))
    print(f"published sizes at this Ib, for comparison: {sizes} um")


if __name__ == "__main__":
    main()
