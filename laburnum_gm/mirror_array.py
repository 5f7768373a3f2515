from dataclasses import dataclass

from laburnum_gm import devices, tech, well_tie
from laburnum_gm.component import Port, new_component
from laburnum_gm.tech import box

SD = devices.SD
DRAIN_PAD = devices.GATE_PAD       # met1 landing for a via at the top of each drain strip
LENGTH_MIN = tech.snap(2 * (devices.GATE_PAD / 2 + tech.MET1_SPACE + well_tie.STRIP_METAL / 2) - SD)


@dataclass(frozen=True)
class Branch:
    name: str
    gate: str                      # net of the gates
    drain: str                     # net of the drains, the gate net for a diode
    units: int                     # units of the mirror's unit size


@dataclass(frozen=True)
class Site:
    branch: str
    terminal: str                  # "g" or "d"
    port: object                   # met1 Port in the array's coordinates
    x: float                       # where a strap may land on it


@dataclass
class MirrorArray:
    component: object
    order: list                    # branch name of each finger pair, left to right
    sites: list                    # gate and drain site of every pair


def check_branches(fingers, branches):
    names = [branch.name for branch in branches]
    if not branches:
        raise ValueError("a mirror array needs at least one branch")
    if len(set(names)) != len(names):
        raise ValueError(f"branch names repeat: {', '.join(names)}")
    for branch in branches:
        if not isinstance(branch.units, int) or branch.units < 1:
            raise ValueError(f"branch {branch.name} needs a whole number of units, not {branch.units!r}")
        count = branch.units * fingers
        if count % 4:
            raise ValueError(f"branch {branch.name} has {count} fingers, which do not split into finger pairs "
                             "evenly on both sides of the centre (a multiple of 4)")


def pair_order(fingers, branches):
    """Branch of each finger pair from left to right, the right half the mirror image of the left.

    Each branch spreads its pairs of the left half evenly over it, so every branch has its
    centroid at the centre of the row and follows the same gradient.
    """
    check_branches(fingers, branches)
    slots = []
    for index, branch in enumerate(branches):
        count = branch.units * fingers // 4
        slots += [((step + 0.5) / count, index, branch.name) for step in range(count)]
    left = [name for _, _, name in sorted(slots)]
    return left + left[::-1]


def junction_geometry(finger_width, fingers):
    """AS, AD, PS and PD of a branch of fingers in pairs (um2 and um).

    Each pair has a drain strip of its own and shares its two source strips with its
    neighbours, so a pair counts one source strip. Perimeters include the gate edge, as
    devices.junction_geometry takes them.
    """
    if fingers % 2:
        raise ValueError(f"a branch of {fingers} fingers does not split into finger pairs")
    return _strips(finger_width, fingers // 2, fingers // 2)


def dummy_junction_geometry(finger_width):
    """A dummy finger at a row end: its outer strip as drain and half of the source strip it
    shares with the first pair."""
    return _strips(finger_width, 0.5, 1)


def _strips(finger_width, sources, drains):
    area = finger_width * SD
    perimeter = 2 * (finger_width + SD)
    return {"as": round(sources * area, 6), "ad": round(drains * area, 6),
            "ps": round(sources * perimeter, 6), "pd": round(drains * perimeter, 6)}


def mirror_array(layout, device, w, l, fingers, branches, kit=tech.KIT):
    """A row of nfet finger pairs on one diffusion, with a dummy finger at both ends.

    w, l and fingers describe one unit, and each branch is a whole number of units. Every pair
    has its two gates joined by a poly bar with a met1 pad over the left finger and its drain
    strip carried up to a met1 pad above the bar. Sources, the dummies' gates and their outer
    strips join the met1 bus s below the row.
    """
    size = devices.Size(w, l, fingers)
    devices.check_size(device, size, "shared", kit)
    if devices.DEVICES[device]["polarity"] != "n":
        raise ValueError(f"the mirror array draws nfets in the substrate, not {device}")
    if l < LENGTH_MIN - 1e-9:
        raise ValueError(f"L = {l:g} um leaves no room for a gate pad beside the drain strip; "
                         f"the mirror array needs {LENGTH_MIN:g} um or more")
    order = pair_order(fingers, branches)
    name = f"mirror_{device}_w{w:g}_l{l:g}_f{fingers}_".replace(".", "p") + "_".join(
        f"{branch.name}x{branch.units}" for branch in branches)
    component = new_component(layout, name)

    width = size.finger_width
    pitch = l + SD
    finger_count = 2 * len(order) + 2
    length = finger_count * pitch + SD
    diffusion = component.draw("diff", box(0, 0, length, width))
    levels = devices.Levels(width)

    # GATES, ONE BAR PER PAIR AND PER DUMMY
    finger_left = [SD + index * pitch for index in range(finger_count)]
    groups = [[0]] + [[1 + 2 * index, 2 + 2 * index] for index in range(len(order))] + [[finger_count - 1]]
    licons = []
    gate_pads = []
    for group in groups:
        group_licons = devices.draw_gates(component, [finger_left[index] for index in group], l, levels)
        component.draw("li", box(group_licons[0].left - tech.LI_ENCLOSE_LICON_END, levels.contact_bottom,
                                 group_licons[-1].right + tech.LI_ENCLOSE_LICON_END, levels.contact_top))
        gate_pads.append(devices.draw_gate_pad(component, tech.snap(finger_left[group[0]] + l / 2), levels))
        licons += group_licons
    component.draw("npc", box(licons[0].left, levels.contact_bottom, licons[-1].right, levels.contact_top)
                   .enlarged(tech.NPC_ENCLOSE_POLY_LICON, tech.NPC_ENCLOSE_POLY_LICON))

    # STRIPS
    drain_pad_bottom = tech.snap(levels.bar_top + devices.BUS_GAP)
    drain_pads = []
    source_columns = []
    for index in range(finger_count + 1):
        strip = box(index * pitch, 0, index * pitch + SD, width)
        metal = well_tie.contacted_strip(component, strip, "y", 0.0, width, licon_end=tech.DIFF_ENCLOSE_LICON_END)
        if index % 2 == 0 and 0 < index < finger_count:
            centre = tech.snap(strip.center().x)
            pad = box(centre - DRAIN_PAD / 2, drain_pad_bottom, centre + DRAIN_PAD / 2, drain_pad_bottom + DRAIN_PAD)
            component.draw("met1", box(metal.left, metal.bottom, metal.right, pad.bottom))
            drain_pads.append(component.draw("met1", pad))
        else:
            source_columns.append(component.draw("met1", box(metal.left, levels.source_bus_top, metal.right,
                                                             metal.top)))
    bus = box(source_columns[0].left, levels.source_bus_top - devices.BUS_WIDTH, source_columns[-1].right,
              levels.source_bus_top)
    component.add_port("s", "met1", component.draw("met1", bus))

    # DUMMIES TIED TO THE BUS THROUGH THEIR OUTER STRIPS
    for column, pad in ((source_columns[0], gate_pads[0]), (source_columns[-1], gate_pads[-1])):
        component.draw("met1", box(column.left, column.top, column.right, pad.top))
        component.draw("met1", box(min(column.left, pad.left), pad.bottom, max(column.right, pad.right), pad.top))

    devices.draw_implants(component, device, diffusion, tech.IMPLANT_ENCLOSE_DIFF)

    # STRAP SITES
    sites = []
    for index, branch_name in enumerate(order):
        gate = gate_pads[1 + index]
        drain = drain_pads[index]
        sites.append(Site(branch_name, "g", Port(f"g{index}", "met1", gate), tech.snap(gate.center().x)))
        sites.append(Site(branch_name, "d", Port(f"d{index}", "met1", drain), tech.snap(drain.center().x)))
        component.add_port(f"g{index}", "met1", gate)
        component.add_port(f"d{index}", "met1", drain)
    return MirrorArray(component, order, sites)
