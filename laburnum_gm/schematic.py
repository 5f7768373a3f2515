import argparse
from pathlib import Path

from laburnum_gm import bias, design, devices, mirror_array, spice, tech
from laburnum_gm.abba_pair import DUMMY_FINGERS, half_segment
from laburnum_gm.cells import dtmos_nfet, nmos_mirror, ota_sources

HEADER = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
KIT_SYMBOLS = {"pfet_01v8_lvt": "sky130_fd_pr/pfet_01v8_lvt.sym", "nfet_01v8_lvt": "sky130_fd_pr/nfet_01v8_lvt.sym",
               "cap_mim_m3_1": "sky130_fd_pr/cap_mim_m3_1.sym", "xhigh_po_0p35": "sky130_fd_pr/res_xhigh_po_0p35.sym"}
# pin offsets of the kit's MIM (top plate c0 first) and xhigh_po symbols
MIM_PINS = {"c0": (0, -30), "c1": (0, 30)}
RESISTOR_PINS = {"p": (0, -30), "m": (0, 30), "b": (-20, 0)}
# pin offsets of the kit's MOS symbols: d, g, s, b
MOS_PINS = {
    "p": {"d": (20, 30), "g": (-20, 0), "s": (20, -30), "b": (20, 0)},
    "n": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
}
PORTS = ("d", "g", "s", "vss")
INPUT_PAIR_PORTS = ("inp", "inn", "s", "dp", "dn", "vdd", "vss")
VDTA_PORTS = spice.CORE_PORTS
TOP_PORTS = ("vp", "vn", "z", "xp", "xn", "agnd", "vdd", bias.SUPPLY, "vss", "centre")
VDTA_CELLS = {"pair": ("input_pair", INPUT_PAIR_PORTS), "mirror": ("nmos_mirror", nmos_mirror.PORTS),
              "sources": ("ota_sources", ota_sources.PORTS)}
# nets of each OTA by the port names of its cells; the second output of the first OTA returns to agnd
OTA_NETS = {
    1: {"inp": "vp", "inn": "vn", "s": "s1", "dp": "d4", "dn": "d5", "z": "z", "zb": "agnd",
        "vb_out": "vb1", "vb_tail": "vb2"},
    2: {"inp": "z", "inn": "agnd", "s": "s2", "dp": "d13", "dn": "d14", "z": "xp", "zb": "xn",
        "vb_out": "vb3", "vb_tail": "vb4"},
}


def number(value):
    return f"{value:.9g}"


def mos_instance(name, device, size, x, y, nets, junctions=None):
    """One kit MOS symbol for a whole finger row, and a net label on each pin."""
    parameters = devices.instance_parameters(size, junctions)
    attributes = {"name": name, **{key: number(value) for key, value in parameters.items()},
                  "model": device, "spiceprefix": "X"}
    text = " ".join(f"{key}={value}" for key, value in attributes.items())
    lines = [f"C {{{KIT_SYMBOLS[device]}}} {x} {y} 0 0 {{{text}}}"]
    return lines + labels(name, x, y, MOS_PINS[devices.DEVICES[device]["polarity"]], nets)


def labels(name, x, y, pins, nets):
    """A net label on each pin, at the pin's offset from the symbol's origin."""
    return [f"C {{lab_pin.sym}} {x + dx:g} {y + dy:g} 0 0 {{name=l_{name}_{pin} lab={nets[pin]}}}"
            for pin, (dx, dy) in pins.items()]


def subcell_instance(name, cell, nets, x, y):
    """One box symbol of our own cells, with its nets in the cell's port order."""
    pins = {index: pin_offset(index) for index in range(len(nets))}
    return [f"C {{{cell}.sym}} {x} {y} 0 0 {{name={name}}}", *labels(name, x, y, pins, dict(enumerate(nets)))]


def port_pins(ports, x=-200, y=-100, step=40):
    return [f"C {{iopin.sym}} {x} {y + index * step} 0 0 {{name=p{index + 1} lab={port}}}"
            for index, port in enumerate(ports)]


def pin_offset(index, step=40):
    """Where pin index of a box symbol lies, from the symbol's origin."""
    return -20, step / 2 + index * step


def symbol(ports, width=80, step=40):
    """A plain box symbol with every port on the left edge."""
    height = step * len(ports)
    lines = [
        "v {xschem version=3.4.5 file_version=1.2}",
        "G {}",
        'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
        "V {}",
        "S {}",
        "E {}",
        f"L 4 0 0 {width} 0 {{}}",
        f"L 4 {width} 0 {width} {height} {{}}",
        f"L 4 {width} {height} 0 {height} {{}}",
        f"L 4 0 {height} 0 0 {{}}",
        f"T {{@symname}} 0 -30 0 0 0.25 0.25 {{}}",
        f"T {{@name}} 0 -15 0 0 0.2 0.2 {{}}",
    ]
    for index, port in enumerate(ports):
        y = pin_offset(index, step)[1]
        lines.append(f"L 4 -20 {y:g} 0 {y:g} {{}}")
        lines.append(f"B 5 -22.5 {y - 2.5:g} -17.5 {y + 2.5:g} {{name={port} dir=inout}}")
        lines.append(f"T {{{port}}} 5 {y - 6:g} 0 0 0.15 0.15 {{}}")
    return "\n".join(lines) + "\n"


def dtmos_pfet_schematic(parameters):
    size = devices.Size(parameters["w"], parameters["l"], parameters.get("fingers", 1),
                        parameters.get("multiplier", 1))
    # gate and body are one net; vss only reaches the guard ring
    nets = {"d": "d", "g": "g", "s": "s", "b": "g"}
    lines = HEADER.splitlines()
    lines += mos_instance("M1", parameters["device"], size, 0, 0, nets)
    lines += port_pins(PORTS)
    return "\n".join(lines) + "\n"


def input_pair_schematic(pair):
    """M4 on inp and dp, M5 on inn and dn, each with its body on its gate, and the two dummies at vdd.

    Each device is drawn as two halves of fingers/2, so its diffusions are cut at least there.
    """
    design.check_pair(pair)
    segment = half_segment(pair["fingers"], pair.get("segment", 0))
    size = devices.Size(pair["w"], pair["l"], pair["fingers"], segment=segment)
    dummy = devices.Size(size.finger_width * DUMMY_FINGERS, pair["l"], DUMMY_FINGERS)
    lines = HEADER.splitlines()
    lines += mos_instance("M4", pair["device"], size, 0, 0, {"d": "dp", "g": "inp", "s": "s", "b": "inp"})
    lines += mos_instance("M5", pair["device"], size, 200, 0, {"d": "dn", "g": "inn", "s": "s", "b": "inn"})
    for index, x in ((1, -200), (2, 400)):
        lines += mos_instance(f"MD{index}", pair["device"], dummy, x, 0, dict.fromkeys("dgsb", "vdd"))
    lines += port_pins(INPUT_PAIR_PORTS)
    return "\n".join(lines) + "\n"


def dtmos_nfet_schematic(mirror):
    """One DTMOS nfet at the size of a mirror unit, body on its gate, cut into diffusions as drawn.

    vdd only reaches the n-well ring of the deep n-well and vss the guard ring.
    """
    lines = HEADER.splitlines()
    lines += mos_instance("M1", mirror["device"], dtmos_nfet.size(mirror), 0, 0, {"d": "d", "g": "g", "s": "s", "b": "g"})
    lines += port_pins(dtmos_nfet.PORTS)
    return "\n".join(lines) + "\n"


def nmos_mirror_schematic(mirror, ratio):
    """M6 to M9 with their bodies at vss, one kit symbol each, and a dummy at each end with every pin at vss."""
    nmos_mirror.check_mirror(mirror)
    unit = devices.Size(mirror["w"], mirror["l"], mirror["fingers"])
    lines = HEADER.splitlines()
    for index, branch in enumerate(nmos_mirror.branches(ratio)):
        size = devices.Size(unit.w * branch.units, unit.l, unit.fingers * branch.units)
        junctions = mirror_array.junction_geometry(size.finger_width, size.total_fingers)
        nets = {"d": branch.drain, "g": branch.gate, "s": "vss", "b": "vss"}
        lines += mos_instance(branch.name, mirror["device"], size, 200 * index, 0, nets, junctions)
    dummy = devices.Size(unit.finger_width, unit.l, 1)
    junctions = mirror_array.dummy_junction_geometry(unit.finger_width)
    for index, x in ((1, -200), (2, 800)):
        lines += mos_instance(f"MD{index}", mirror["device"], dummy, x, 0, dict.fromkeys("dgsb", "vss"), junctions)
    lines += port_pins(nmos_mirror.PORTS)
    return "\n".join(lines) + "\n"


def ota_sources_schematic(chosen):
    """M1, M2 and M3 of one OTA, one kit symbol per unit with its body on its gate, and a dummy finger at
    each end with every pin at vdd. vss only reaches the guard ring."""
    source = spice.size_of(chosen["source"])
    device = chosen["source"]["device"]
    lines = HEADER.splitlines()
    units = [(f"{item.name}_{unit}", source, {"d": item.drain, "g": item.gate, "s": "vdd", "b": item.gate})
             for item in ota_sources.sources(chosen["ota"]) for unit in range(item.units)]
    dummy = ota_sources.dummy_size(chosen["source"])
    units = [("MD1", dummy, dict.fromkeys("dgsb", "vdd")), *units, ("MD2", dummy, dict.fromkeys("dgsb", "vdd"))]
    for index, (name, size, nets) in enumerate(units):
        lines += mos_instance(name, device, size, 200 * index, 0, nets)
    lines += port_pins(ota_sources.PORTS)
    return "\n".join(lines) + "\n"


def vdta_instances():
    """The pair, mirror and sources cell of each OTA as (instance, cell, nets in the cell's port order)."""
    placed = []
    for ota, nets in OTA_NETS.items():
        wiring = {"vdd": "vdd", "vss": "vss", **nets}
        for role, (cell, ports) in VDTA_CELLS.items():
            placed.append((f"x{role}{ota}", cell, [wiring[port] for port in ports]))
    return placed


def vdta_schematic(kit=tech.KIT):
    """The core: both OTAs as instances of the cells that its layout places, one column per cell."""
    tech.check_kit(kit)
    lines = HEADER.splitlines()
    for index, (name, cell, nets) in enumerate(vdta_instances()):
        lines += subcell_instance(name, cell, nets, 300 * (index % 3), 600 * (index // 3))
    lines += port_pins(VDTA_PORTS)
    return "\n".join(lines) + "\n"


def vdta_top_schematic(kit=tech.KIT):
    """The core on its own bias block, each net named as the ports of both cells name it. vdd feeds the
    core alone and vdd_bias the block, so that iq leaves the block out; each vb set feeds its own OTA."""
    tech.check_kit(kit)
    lines = HEADER.splitlines()
    lines += subcell_instance("xcore", "vdta", list(VDTA_PORTS), 0, 0)
    lines += subcell_instance("xbias", "vdta_bias", list(bias.cell("vdta_bias").ports), 300, 0)
    lines += port_pins(TOP_PORTS)
    return "\n".join(lines) + "\n"


def bias_schematic(cell):
    """One cell of the bias block from its description in bias.py: kit devices and instances of its cells."""
    lines = HEADER.splitlines()
    for index, item in enumerate(cell.items):
        x, y = 200 * (index % 8), 400 * (index // 8)
        if isinstance(item, bias.Mos):
            lines += mos_instance(item.name, item.device, item.size, x, y, item.nets())
        elif isinstance(item, bias.Mim):
            lines.append(f"C {{{KIT_SYMBOLS['cap_mim_m3_1']}}} {x} {y} 0 0 {{name={item.name} model=cap_mim_m3_1 "
                         f"W={number(item.side)} L={number(item.side)} MF=1 spiceprefix=X}}")
            lines += labels(item.name, x, y, MIM_PINS, {"c0": item.top, "c1": item.bottom})
        elif isinstance(item, bias.Resistor):
            lines.append(f"C {{{KIT_SYMBOLS[item.device]}}} {x} {y} 0 0 {{name={item.name} L={number(item.length)} "
                         f"model=res_{item.device} spiceprefix=X mult=1}}")
            lines += labels(item.name, x, y, RESISTOR_PINS, {"m": item.r0, "p": item.r1, "b": item.sub})
        else:
            lines += subcell_instance(item.name, item.cell, item.nets, x, y)
    lines += port_pins(cell.ports)
    return "\n".join(lines) + "\n"


def write(name, out_dir):
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    if name == "input_pair":
        text, ports = input_pair_schematic(design.load("vdta")["pair"]), INPUT_PAIR_PORTS
    elif name == "nmos_mirror":
        chosen = design.load("vdta")
        text, ports = nmos_mirror_schematic(chosen["mirror"], chosen["ota"]["B"]), nmos_mirror.PORTS
    elif name == "dtmos_nfet":
        text, ports = dtmos_nfet_schematic(design.load("vdta")["mirror"]), dtmos_nfet.PORTS
    elif name == "ota_sources":
        text, ports = ota_sources_schematic(design.load("vdta")), ota_sources.PORTS
    elif name == "vdta":
        design.load("vdta")
        text, ports = vdta_schematic(), VDTA_PORTS
    elif name == "vdta_top":
        design.load("vdta")
        text, ports = vdta_top_schematic(), TOP_PORTS
    elif name in bias.CELLS:
        cell = bias.cell(name)
        text, ports = bias_schematic(cell), cell.ports
    else:
        text, ports = dtmos_pfet_schematic(design.load("devices")[name]), PORTS
    (out / f"{name}.sch").write_text(text)
    (out / f"{name}.sym").write_text(symbol(ports))
    return out / f"{name}.sch"


def main():
    parser = argparse.ArgumentParser(description="Write xschem schematics and symbols of laburnum_gm's cells.")
    parser.add_argument("cells", nargs="*", help="cell names (default: every cell)")
    parser.add_argument("--out", default="build/xschem")
    arguments = parser.parse_args()
    for name in arguments.cells or [*design.cell_names(), *bias.CELLS, "vdta_top"]:
        print(write(name, arguments.out))


if __name__ == "__main__":
    main()
