from dataclasses import dataclass

from laburnum_gm import guard_ring, tech, well_tie
from laburnum_gm.component import new_component
from laburnum_gm.tech import box

# width_min is the narrowest finger of the kit's model bins, which diff/tap.2 also sets, and
# reach_rule the latch-up rule of the body taps that an own well or a deep n-well gives
DEVICES = {
    "pfet_01v8_lvt": {"polarity": "p", "length_min": tech.PFET_LVT_LENGTH_MIN, "length_rule": "poly.1b",
                      "width_min": tech.GATE_WIDTH_MIN, "wells": ("own", "shared"), "reach_rule": "LU.3"},
    "nfet_01v8_lvt": {"polarity": "n", "length_min": tech.NFET_LENGTH_MIN, "length_rule": "poly.1a",
                      "width_min": tech.GATE_WIDTH_MIN, "wells": ("shared", "dnw"), "reach_rule": "LU.2.1"},
}
WELL_STYLES = ("own", "shared", "dnw")

SD = tech.SOURCE_DRAIN_LENGTH
TAP_GAP = 0.3                      # tap to diffusion, so that psdm and nsdm abut half-way
WELL_MARGIN = 0.25                 # n-well beyond diffusion and tap
GATE_BAR_GAP = tech.snap(tech.POLY_LICON_SPACE_PDIFF - tech.POLY_ENCLOSE_LICON_END + 0.01)  # 10 nm over licon.14
GATE_BAR_HEIGHT = tech.LICON_SIZE + 2 * tech.POLY_ENCLOSE_LICON_END
GATE_PAD = 0.32                    # met1 pad over the gate mcon, above m1.6
BUS_GAP = 0.3                      # poly bar or diffusion to a met1 bus
BUS_WIDTH = 0.3
BUS_END = tech.VIA_SIZE / 2 + tech.MET1_ENCLOSE_VIA_END   # bus past the centre of its end strips, for a via there
SEGMENT_GAP = 2 * TAP_GAP + well_tie.TAP_WIDTH   # diffusion to diffusion across a tap column
DNW_CLEARANCE = tech.NDIFF_SPACE_NWELL             # every shape of the array to the n-well ring
CONTACT_HEAD = tech.LICON_SIZE + 2 * tech.POLY_ENCLOSE_LICON   # poly that holds one contact


@dataclass(frozen=True)
class Size:
    w: float
    l: float
    fingers: int = 1
    multiplier: int = 1
    segment: int = 0               # fingers per diffusion, 0 for one diffusion

    @property
    def finger_width(self):
        return round(self.w / self.fingers, 6)

    @property
    def total_fingers(self):
        return self.fingers * self.multiplier

    @property
    def segments(self):
        """Finger count of each diffusion, left to right."""
        step = self.segment or self.total_fingers
        if self.total_fingers % step:
            raise ValueError(f"{self.total_fingers} fingers do not split into segments of {step}")
        return [step] * (self.total_fingers // step)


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
    if not isinstance(size.segment, int) or size.segment < 0:
        raise ValueError(f"segment must be a whole number of fingers, or 0 for one diffusion, not {size.segment!r}")
    size.segments                  # refuses a segment that does not divide the fingers
    for name, value in (("W", size.w), ("L", size.l), ("finger width", size.finger_width)):
        if not tech.on_grid(value):
            raise ValueError(f"{name} = {value} um is off the {tech.GRID} um grid")
    length_min = DEVICES[device]["length_min"]
    if size.l < length_min - 1e-9:
        raise ValueError(f"L = {size.l} um is under {length_min} um, the shortest {device} "
                         f"({DEVICES[device]['length_rule']})")
    width_min = DEVICES[device]["width_min"]
    if size.finger_width < width_min - 1e-9:
        raise ValueError(f"finger width {size.finger_width} um is under {width_min} um, the narrowest {device} "
                         "in the kit's models (diff/tap.2)")


def tap_distance(size):
    """Farthest point of any diffusion from the contacts of the tap columns at its ends, in um."""
    longest = max(size.segments) * (size.l + SD) + SD
    return round(longest / 2 + TAP_GAP + (well_tie.TAP_WIDTH - tech.LICON_SIZE) / 2, 6)


def within_reach(device, size):
    """The size cut into the longest diffusions, in fingers that divide the row, whose every point
    lies within the tap reach of LU.2.1 and LU.3; segment 0 when the whole row fits on one."""
    for segment in range(size.total_fingers, 0, -1):
        if size.total_fingers % segment:
            continue
        trial = Size(size.w, size.l, size.fingers, size.multiplier, segment)
        if tap_distance(trial) <= tech.LATCHUP_CONTACT_REACH + 1e-9:
            return Size(size.w, size.l, size.fingers, size.multiplier, 0 if segment == size.total_fingers else segment)
    raise ValueError(f"one finger of {device} at L = {size.l:g} um lies beyond the tap reach")


def junction_geometry(size):
    """AS, AD, PS and PD of all fingers of one row together, as mos_array draws them (um2 and um).

    On each diffusion the even strips are sources and the odd ones drains, each SD long, and
    perimeters include the gate edge, as the kit's models take them.
    """
    width = size.finger_width
    sources = sum(count // 2 + 1 for count in size.segments)
    drains = sum((count + 1) // 2 for count in size.segments)
    strip_area = width * SD
    strip_perimeter = 2 * (width + SD)
    return {
        "as": round(sources * strip_area, 6),
        "ad": round(drains * strip_area, 6),
        "ps": round(sources * strip_perimeter, 6),
        "pd": round(drains * strip_perimeter, 6),
    }


def instance_parameters(size, junctions=None):
    """Kit instance parameters of one finger row: one finger's W with the finger count as mult and m.

    ngspice picks the model bin from the instance width, and Magic extracts one device per
    finger, so one finger's W is what both see. The row's junction geometry, mos_array's
    unless another drawing gives its own, is shared out evenly over the fingers.
    """
    count = size.total_fingers
    junctions = junctions or junction_geometry(size)
    junction = {key: value / count for key, value in junctions.items()}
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


def mos_array(layout, device, w, l, fingers=1, multiplier=1, well="own", segment=0, kit=tech.KIT):
    """A row of gate fingers with ports d, s (met1 buses), g and b (over the end tap columns).

    Well styles: "own" draws an n-well around a pfet with n+ tap columns, "dnw" puts an nfet in
    an isolated p-well with p+ tap columns, on a deep n-well closed by an n-well ring whose
    met1 is the port nw, and "shared" draws neither taps nor well, so the body is the well or
    substrate that the caller provides.

    W is the width of the fingers of one instance together, as in the kit's symbols. The
    multiplier repeats that set of fingers along the row. Sources are joined by a met1 bus
    below the row, drains by one above it, and the gates by a poly bar above the diffusion.
    With segment > 0 the row is cut into diffusions of that many fingers with a tap column
    between them. A gate pad on met1 stands over each tap column: g and b at the left end,
    g_right and b_right at the right end, g_1 and b_1 and so on between. The strips are
    ports too, s0, s1, ... and d0, d1, ... from the left.
    """
    size = Size(w, l, fingers, multiplier, segment)
    check_size(device, size, well, kit)
    polarity = DEVICES[device]["polarity"]
    if well != "shared" and tap_distance(size) > tech.LATCHUP_CONTACT_REACH + 1e-9:
        raise ValueError(f"diffusion lies {tap_distance(size):g} um from a tap contact, over "
                         f"{tech.LATCHUP_CONTACT_REACH} um ({DEVICES[device]['reach_rule']}): "
                         "give a segment of fewer fingers")
    name = f"{device}_w{w:g}_l{l:g}_f{fingers}_m{multiplier}".replace(".", "p")
    if segment:
        name += f"_s{segment}"
    component = new_component(layout, name)

    width = size.finger_width
    pitch = l + SD
    diffusions = []
    left = 0.0
    for count in size.segments:
        diffusions.append((left, count))
        left = tech.snap(left + count * pitch + SD + SEGMENT_GAP)
    for left, count in diffusions:
        component.draw("diff", box(left, 0, left + count * pitch + SD, width))
    row_right = diffusions[-1][0] + diffusions[-1][1] * pitch + SD

    # GATES
    levels = Levels(width)
    gate_left = [left + SD + index * pitch for left, count in diffusions for index in range(count)]
    gate_licons = draw_gates(component, gate_left, l, levels)
    component.draw("npc", box(gate_licons[0].left, levels.contact_bottom, gate_licons[-1].right, levels.contact_top)
                   .enlarged(tech.NPC_ENCLOSE_POLY_LICON, tech.NPC_ENCLOSE_POLY_LICON))

    # GATE PADS OVER THE TAP COLUMNS
    tap_lefts = [-(TAP_GAP + well_tie.TAP_WIDTH)]
    tap_lefts += [left - TAP_GAP - well_tie.TAP_WIDTH for left, _ in diffusions[1:]]
    tap_lefts.append(row_right + TAP_GAP)
    suffixes = [""] + [f"_{index}" for index in range(1, len(tap_lefts) - 1)] + ["_right"]
    tap_centres = [tech.snap(left + well_tie.TAP_WIDTH / 2) for left in tap_lefts]
    half = tech.MCON_SIZE / 2
    component.draw("li", box(tap_centres[0] - half, levels.contact_bottom, tap_centres[-1] + half, levels.contact_top))
    for centre, suffix in zip(tap_centres, suffixes):
        component.add_port(f"g{suffix}", "met1", draw_gate_pad(component, centre, levels))

    # SOURCES AND DRAINS
    source_bus_top = levels.source_bus_top
    drain_bus_bottom = levels.bar_top + BUS_GAP
    strips = {"s": [], "d": []}
    for left, count in diffusions:
        for index in range(count + 1):
            strip = box(left + index * pitch, 0, left + index * pitch + SD, width)
            metal = well_tie.contacted_strip(component, strip, "y", 0.0, width, licon_end=tech.DIFF_ENCLOSE_LICON_END)
            terminal = "s" if index % 2 == 0 else "d"
            if terminal == "s":
                metal = box(metal.left, source_bus_top, metal.right, metal.top)
            else:
                metal = box(metal.left, metal.bottom, metal.right, drain_bus_bottom)
            component.add_port(f"{terminal}{len(strips[terminal])}", "met1", metal)
            strips[terminal].append(component.draw("met1", metal))
    ends = {terminal: (min(found[0].left, tech.snap(found[0].center().x - BUS_END)),
                       max(found[-1].right, tech.snap(found[-1].center().x + BUS_END)))
            for terminal, found in strips.items()}
    source_bus = box(ends["s"][0], source_bus_top - BUS_WIDTH, ends["s"][1], source_bus_top)
    drain_bus = box(ends["d"][0], drain_bus_bottom, ends["d"][1], drain_bus_bottom + BUS_WIDTH)
    component.add_port("s", "met1", component.draw("met1", source_bus))
    component.add_port("d", "met1", component.draw("met1", drain_bus))

    # IMPLANTS, THRESHOLD AND WELL
    for left, count in diffusions:
        draw_implants(component, device, box(left, 0, left + count * pitch + SD, width), TAP_GAP / 2)
    if well != "shared":
        for left, suffix in zip(tap_lefts, suffixes):
            tap = well_tie.tap_strip(component, left, 0, width, "n" if polarity == "p" else "p",
                                     implant_margin=TAP_GAP / 2)
            component.add_port(f"b{suffix}", "met1", tap)
    if well == "own":
        well_box = box(tap_lefts[0], 0, tap_lefts[-1] + well_tie.TAP_WIDTH, width)
        component.draw("nwell", well_box.enlarged(WELL_MARGIN, WELL_MARGIN))
    elif well == "dnw":
        guard_ring.deep_nwell_ring(component, component.bbox().enlarged(DNW_CLEARANCE, DNW_CLEARANCE))
    return component


def well_box(array):
    return array.cell.dbbox_per_layer(array.layout.layer(*tech.LAYERS["nwell"]))


def place_in_wells(component, order):
    """Place arrays of own n-wells from left to right, each given as (array, mirrored), with
    neighbouring wells at the well spacing. Returns the ports and the well box of each."""
    placed = []
    right = None
    for array, mirror in order:
        well = well_box(array)
        left_edge = -well.right if mirror else well.left
        x = 0.0 if right is None else tech.snap(right + tech.NWELL_SPACE - left_edge)
        ports = component.place(array, x, mirror=mirror)
        if mirror:
            placed_well = box(x - well.right, well.bottom, x - well.left, well.top)
        else:
            placed_well = well.moved(x, 0)
        right = placed_well.right
        placed.append((ports, placed_well))
    return placed


# GATE ROW PIECES, SHARED WITH THE MIRROR ROW

@dataclass(frozen=True)
class Levels:
    """Heights of the poly bar, its contacts, the gate pads and the source bus over a diffusion of width."""
    width: float

    @property
    def bar_bottom(self):
        return self.width + GATE_BAR_GAP

    @property
    def bar_top(self):
        return self.bar_bottom + GATE_BAR_HEIGHT

    @property
    def contact_bottom(self):
        return self.bar_bottom + tech.POLY_ENCLOSE_LICON_END

    @property
    def contact_top(self):
        return self.contact_bottom + tech.LICON_SIZE

    @property
    def pad_bottom(self):
        return tech.snap((self.contact_bottom + self.contact_top - GATE_PAD) / 2)

    @property
    def source_bus_top(self):
        return -tech.POLY_EXTEND_GATE - BUS_GAP


def draw_gates(component, gate_left, l, levels):
    """Gate fingers of length l, a poly bar across them and licons on the bar; returns the licons.

    A finger too short for a poly contact gets a head on the bar just wide enough for one.
    """
    for left in gate_left:
        component.draw("poly", box(left, -tech.POLY_EXTEND_GATE, left + l, levels.bar_top))
    head = max(l, CONTACT_HEAD)
    heads = [tech.snap_down(left + (l - head) / 2) for left in gate_left]
    component.draw("poly", box(min(gate_left[0], heads[0]), levels.bar_bottom,
                               max(gate_left[-1] + l, heads[-1] + head), levels.bar_top))
    licons = []
    for left in heads:
        for start in tech.contact_row(left, left + head, tech.LICON_SIZE, tech.LICON_SPACE, tech.POLY_ENCLOSE_LICON):
            licons.append(component.draw("licon", box(start, levels.contact_bottom, start + tech.LICON_SIZE,
                                                      levels.contact_top)))
    return licons


def draw_gate_pad(component, centre, levels):
    """An mcon on the bar's li1 at x = centre, under a met1 pad; returns the pad."""
    half = tech.MCON_SIZE / 2
    component.draw("mcon", box(centre - half, levels.contact_bottom, centre + half, levels.contact_top))
    return component.draw("met1", box(centre - GATE_PAD / 2, levels.pad_bottom, centre + GATE_PAD / 2,
                                      levels.pad_bottom + GATE_PAD))


def draw_implants(component, device, diffusion, margin):
    """Source and drain implant of the device's polarity around one diffusion, and lvtn for an lvt device."""
    component.draw("psdm" if DEVICES[device]["polarity"] == "p" else "nsdm", diffusion.enlarged(margin, margin))
    if device.endswith("_lvt"):
        component.draw("lvtn", diffusion.enlarged(tech.LVTN_ENCLOSE_GATE, tech.LVTN_ENCLOSE_GATE))
