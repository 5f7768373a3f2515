from dataclasses import dataclass

from laburnum_gm import tech, well_tie
from laburnum_gm.component import new_component
from laburnum_gm.tech import box

DEVICES = {
    "pfet_01v8_lvt": {"polarity": "p", "length_min": tech.PFET_LVT_LENGTH_MIN, "wells": ("own", "shared")},
}
WELL_STYLES = ("own", "shared", "dnw")

SD = tech.SOURCE_DRAIN_LENGTH
TAP_GAP = 0.4                      # tap to diffusion, so that psdm and nsdm abut half-way
WELL_MARGIN = 0.25                 # n-well beyond diffusion and tap
GATE_BAR_GAP = tech.snap(tech.POLY_LICON_SPACE_PDIFF - tech.POLY_ENCLOSE_LICON_END + 0.01)  # 10 nm over licon.14
GATE_BAR_HEIGHT = tech.LICON_SIZE + 2 * tech.POLY_ENCLOSE_LICON_END
GATE_PAD = 0.32                    # met1 pad over the gate mcon, above m1.6
BUS_GAP = 0.3                      # poly bar or diffusion to a met1 bus
BUS_WIDTH = 0.3


@dataclass(frozen=True)
class Size:
    w: float
    l: float
    fingers: int = 1
    multiplier: int = 1

    @property
    def finger_width(self):
        return round(self.w / self.fingers, 6)

    @property
    def total_fingers(self):
        return self.fingers * self.multiplier


def check_size(device, size, well, kit):
    tech.check_kit(kit)
    if device not in DEVICES:
        raise ValueError(f"unknown device '{device}'; known: {', '.join(DEVICES)}")
    if well not in WELL_STYLES:
        raise ValueError(f"unknown well style '{well}'; known: {', '.join(WELL_STYLES)}")
    if well not in DEVICES[device]["wells"]:
        raise ValueError(f"well style '{well}' does not apply to {device}")
    for name in ("fingers", "multiplier"):
        count = getattr(size, name)
        if not isinstance(count, int) or count < 1:
            raise ValueError(f"{name} must be a whole number of 1 or more, not {count!r}")
    for name, value in (("W", size.w), ("L", size.l), ("finger width", size.finger_width)):
        if not tech.on_grid(value):
            raise ValueError(f"{name} = {value} um is off the {tech.GRID} um grid")
    length_min = DEVICES[device]["length_min"]
    if size.l < length_min - 1e-9:
        raise ValueError(f"L = {size.l} um is under {length_min} um, the shortest {device} (poly.1b)")
    if size.finger_width < tech.GATE_WIDTH_MIN - 1e-9:
        raise ValueError(f"finger width {size.finger_width} um is under {tech.GATE_WIDTH_MIN} um (diff/tap.2)")


def junction_geometry(size):
    """AS, AD, PS and PD of all fingers of one row together, as mos_array draws them (um2 and um).

    Even diffusion strips are sources and odd ones drains, each SD long, and perimeters
    include the gate edge, as the kit's models take them.
    """
    count = size.total_fingers
    width = size.finger_width
    sources = count // 2 + 1
    drains = (count + 1) // 2
    strip_area = width * SD
    strip_perimeter = 2 * (width + SD)
    return {
        "as": round(sources * strip_area, 6),
        "ad": round(drains * strip_area, 6),
        "ps": round(sources * strip_perimeter, 6),
        "pd": round(drains * strip_perimeter, 6),
    }


def instance_parameters(size):
    """Kit instance parameters of one finger row: one finger's W with the finger count as mult and m.

    ngspice picks the model bin from the instance width, and Magic extracts one device per
    finger, so one finger's W is what both see. The row's junction geometry is shared out
    evenly over the fingers.
    """
    count = size.total_fingers
    junction = {key: value / count for key, value in junction_geometry(size).items()}
    return {
        "L": size.l,
        "W": size.finger_width,
        "nf": 1,
        "ad": junction["ad"],
        "as": junction["as"],
        "pd": junction["pd"],
        "ps": junction["ps"],
        "nrd": SD / size.finger_width,
        "nrs": SD / size.finger_width,
        "sa": 0,
        "sb": 0,
        "sd": 0,
        "mult": count,
    }


def mos_array(layout, device, w, l, fingers=1, multiplier=1, well="own", kit=tech.KIT):
    """A row of gate fingers on one diffusion, with ports d, s, g (met1) and b for an own well.

    W is the width of the fingers of one instance together, as in the kit's symbols. The
    multiplier repeats that set of fingers along the same diffusion. Sources are joined by a
    met1 bus below the row, drains by one above it, and the gates by a poly bar above the
    diffusion. A gate pad on met1 (g, g_right) stands over each tap column (b, b_right), at
    both ends of the row, so that no diffusion lies more than half the row from a tap (LU.3).
    """
    size = Size(w, l, fingers, multiplier)
    check_size(device, size, well, kit)
    polarity = DEVICES[device]["polarity"]
    name = f"{device}_w{w:g}_l{l:g}_f{fingers}_m{multiplier}".replace(".", "p")
    component = new_component(layout, name)

    width = size.finger_width
    count = size.total_fingers
    pitch = l + SD
    diff = component.draw("diff", box(0, 0, count * pitch + SD, width))

    # GATES
    bar_bottom = width + GATE_BAR_GAP
    bar_top = bar_bottom + GATE_BAR_HEIGHT
    gate_left = [SD + index * pitch for index in range(count)]
    for left in gate_left:
        component.draw("poly", box(left, -tech.POLY_EXTEND_GATE, left + l, bar_top))
    component.draw("poly", box(gate_left[0], bar_bottom, gate_left[-1] + l, bar_top))
    contact_bottom = bar_bottom + tech.POLY_ENCLOSE_LICON_END
    contact_top = contact_bottom + tech.LICON_SIZE
    gate_licons = []
    for left in gate_left:
        for start in tech.contact_row(left, left + l, tech.LICON_SIZE, tech.LICON_SPACE, tech.POLY_ENCLOSE_LICON):
            gate_licons.append(component.draw("licon", box(start, contact_bottom, start + tech.LICON_SIZE, contact_top)))
    component.draw("npc", box(gate_licons[0].left, contact_bottom, gate_licons[-1].right, contact_top)
                   .enlarged(tech.NPC_ENCLOSE_POLY_LICON, tech.NPC_ENCLOSE_POLY_LICON))

    # GATE PADS OVER THE TAP COLUMNS, ONE EACH SIDE
    tap_lefts = (-(TAP_GAP + well_tie.TAP_WIDTH), diff.right + TAP_GAP)
    tap_centres = [tech.snap(left + well_tie.TAP_WIDTH / 2) for left in tap_lefts]
    half = tech.MCON_SIZE / 2
    component.draw("li", box(tap_centres[0] - half, contact_bottom, tap_centres[1] + half, contact_top))
    for centre, port in zip(tap_centres, ("g", "g_right")):
        component.draw("mcon", box(centre - half, contact_bottom, centre + half, contact_top))
        pad_bottom = tech.snap((contact_bottom + contact_top - GATE_PAD) / 2)
        pad = component.draw("met1", box(centre - GATE_PAD / 2, pad_bottom, centre + GATE_PAD / 2, pad_bottom + GATE_PAD))
        component.add_port(port, "met1", pad)

    # SOURCES AND DRAINS
    source_bus_top = -tech.POLY_EXTEND_GATE - BUS_GAP
    drain_bus_bottom = bar_top + BUS_GAP
    strips = {"s": [], "d": []}
    for index in range(count + 1):
        left = index * pitch
        strip = box(left, 0, left + SD, width)
        metal = well_tie.contacted_strip(component, strip, "y", 0.0, width, licon_end=tech.DIFF_ENCLOSE_LICON_END)
        terminal = "s" if index % 2 == 0 else "d"
        if terminal == "s":
            metal = box(metal.left, source_bus_top, metal.right, metal.top)
        else:
            metal = box(metal.left, metal.bottom, metal.right, drain_bus_bottom)
        strips[terminal].append(component.draw("met1", metal))
    source_bus = box(strips["s"][0].left, source_bus_top - BUS_WIDTH, strips["s"][-1].right, source_bus_top)
    drain_bus = box(strips["d"][0].left, drain_bus_bottom, strips["d"][-1].right, drain_bus_bottom + BUS_WIDTH)
    component.add_port("s", "met1", component.draw("met1", source_bus))
    component.add_port("d", "met1", component.draw("met1", drain_bus))

    # IMPLANTS, THRESHOLD AND WELL
    implant = "psdm" if polarity == "p" else "nsdm"
    component.draw(implant, diff.enlarged(TAP_GAP / 2, TAP_GAP / 2))
    if device.endswith("_lvt"):
        component.draw("lvtn", diff.enlarged(tech.LVTN_ENCLOSE_GATE, tech.LVTN_ENCLOSE_GATE))
    if well == "own":
        for left, port in zip(tap_lefts, ("b", "b_right")):
            tap = well_tie.tap_strip(component, left, 0, width, "n" if polarity == "p" else "p",
                                     implant_margin=TAP_GAP / 2)
            component.add_port(port, "met1", tap)
        well_box = box(tap_lefts[0], 0, tap_lefts[1] + well_tie.TAP_WIDTH, width)
        component.draw("nwell", well_box.enlarged(WELL_MARGIN, WELL_MARGIN))
    return component
