import re
from pathlib import Path

from laburnum_gm import devices, mirror_array

KIT_PREFIX = "sky130_fd_pr__"
COMBINED = "libs.tech/combined/"
POLARITY = {"pfet_01v8_lvt": "p", "nfet_01v8_lvt": "n"}
OTA_PORTS = ("vp", "vn", "z", "zb", "vb1", "vb3", "vdd", "vss")
CORE_PORTS = ("vp", "vn", "z", "xp", "xn", "agnd", "vdd", "vss", "vb1", "vb2", "vb3", "vb4")


def number(value):
    return f"{value:.9g}"


def mos_line(name, drain, gate, source, body, device, size, junctions=None):
    """One kit device line for a whole finger row, as the schematic netlists it."""
    if device not in POLARITY:
        raise ValueError(f"unknown device '{device}'; known: {', '.join(POLARITY)}")
    parameters = devices.instance_parameters(size, junctions)
    parameters["m"] = parameters["mult"]
    text = " ".join(f"{key}={number(value)}" for key, value in parameters.items())
    return f"X{name} {drain} {gate} {source} {body} {KIT_PREFIX}{device} {text}"


def size_of(entry):
    return devices.Size(entry["w"], entry["l"], entry.get("fingers", 1), segment=entry.get("segment", 0))


def ota_subckt(design, name="ota"):
    """One nine-transistor OTA: M1 and M2 from vb1, M3 from vb3, M4 on vp and M5 on vn.

    M1 to M3 are repeated units of one source device, so that their ratio is exact. The
    mirror outputs M6 and M9 are B repeated units of the diodes M7 and M8. With the mirror
    in its own p-well on deep n-well (mirror well "dnw") the mirror bodies join their gates.
    """
    source = size_of(design["source"])
    pair = size_of(design["pair"])
    mirror = size_of(design["mirror"])
    ratio = design["ota"]["B"]
    dtmos_mirror = design["mirror"].get("well", "shared") == "dnw"
    body4 = "d4" if dtmos_mirror else "vss"
    body5 = "d5" if dtmos_mirror else "vss"
    p, n = design["source"]["device"], design["mirror"]["device"]
    # the substrate mirror row draws its fingers in pairs that share their sources, and a deep
    # n-well mirror would be finger rows cut within the p-tap reach
    if dtmos_mirror:
        mirror_junctions = devices.junction_geometry(devices.within_reach(n, mirror))
    else:
        mirror_junctions = mirror_array.junction_geometry(mirror.finger_width, mirror.total_fingers)

    lines = [f".subckt {name} {' '.join(OTA_PORTS)}", "* TAIL"]
    lines += [mos_line(f"M3_{unit}", "cs", "vb3", "vdd", "vb3", p, source)
              for unit in range(design["ota"]["tail_units"])]
    lines.append("* INPUT PAIR")
    lines.append(mos_line("M4", "d4", "vp", "cs", "vp", design["pair"]["device"], pair))
    lines.append(mos_line("M5", "d5", "vn", "cs", "vn", design["pair"]["device"], pair))
    lines.append("* MIRRORS")
    lines.append(mos_line("M7", "d4", "d4", "vss", body4, n, mirror, mirror_junctions))
    lines.append(mos_line("M8", "d5", "d5", "vss", body5, n, mirror, mirror_junctions))
    lines += [mos_line(f"M6_{unit}", "z", "d4", "vss", body4, n, mirror, mirror_junctions) for unit in range(ratio)]
    lines += [mos_line(f"M9_{unit}", "zb", "d5", "vss", body5, n, mirror, mirror_junctions) for unit in range(ratio)]
    lines.append("* OUTPUT SOURCES")
    for unit in range(design["ota"]["output_units"]):
        lines.append(mos_line(f"M1_{unit}", "z", "vb1", "vdd", "vb1", p, source))
        lines.append(mos_line(f"M2_{unit}", "zb", "vb1", "vdd", "vb1", p, source))
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def core_subckt(design, name="vdta_core"):
    """Both OTAs in cascade. The second output of the first OTA returns to agnd."""
    lines = [ota_subckt(design),
             f".subckt {name} {' '.join(CORE_PORTS)}",
             "xota1 vp vn z agnd vb1 vb2 vdd vss ota",
             "xota2 z agnd xp xn vb3 vb4 vdd vss ota",
             f".ends {name}"]
    return "\n".join(lines) + "\n"


def read_header(path):
    """A model header written by a signoff sim run, refused unless every include is the combined set."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"model header {path} is missing: run make models")
    text = path.read_text()
    includes = re.findall(r"^\.(?:include|inc|lib)\s+(\S+)", text, re.M | re.I)
    if not includes:
        raise ValueError(f"model header {path} includes no model file")
    for include in includes:
        if COMBINED not in include:
            raise ValueError(f"model header {path} includes {include}, outside the kit's combined set")
    return text
