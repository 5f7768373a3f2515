from dataclasses import dataclass

from laburnum_gm import devices, tech, well_tie
from laburnum_gm.component import new_component


@dataclass(frozen=True)
class Site:
    device: str                    # "A", "B" or "dummy"
    terminal: str                  # "g", "s" or "d"
    port: object                   # met1 Port of the terminal, in the pair's coordinates
    x: float                       # where a strap may land on it


@dataclass
class AbbaPair:
    component: object
    sites: list                    # one gate, source and drain site for each half and each dummy
    wells: list                    # (device, nwell box) from left to right


def _centre_x(port):
    return tech.snap(port.box.center().x)


def _strip_count(array, terminal):
    return sum(1 for name in array.ports if name.startswith(terminal) and name[1:].isdigit())


def _half_sites(device, ports, gate, source, drain):
    """Gate, source and drain sites of one half, at the gate pad and the strips named by index."""
    return [
        Site(device, "g", ports[gate], _centre_x(ports[gate])),
        Site(device, "s", ports["s"], _centre_x(ports[f"s{source}"])),
        Site(device, "d", ports["d"], _centre_x(ports[f"d{drain}"])),
    ]


DUMMY_FINGERS = 1


def half_segment(fingers, segment=0):
    """Fingers per diffusion of both devices: the segment, or one half, because B's halves get a
    tap column between them so that they match the A halves strip for strip."""
    return segment or fingers // 2


def abba_pair(layout, device, w, l, fingers, segment=0, dummy_fingers=DUMMY_FINGERS, kit=tech.KIT):
    """Two DTMOS devices A and B of W/L with the given fingers each, as dummy A B B A dummy.

    Each A half, the two B halves together and each dummy sit in an n-well of their own, at the
    well-to-well spacing, with every tap column tied to the gate. The right A half and the
    right dummy are the left ones mirrored, so the row is symmetric about the centre of B.
    The B halves are split by a tap column, so every half has the same diffusions. The dummies
    have their gates tied to their wells like the rest, and the cell straps them to a net.
    """
    tech.check_kit(kit)
    if not isinstance(fingers, int) or fingers < 2 or fingers % 2:
        raise ValueError(f"ABBA splits each device into two halves, so it needs an even finger count of 2 "
                         f"or more, not {fingers!r}")
    half = fingers // 2
    if segment and half % segment:
        raise ValueError(f"a segment of {segment} fingers does not divide a half of {half} fingers")
    segment = half_segment(fingers, segment)
    finger_width = devices.Size(w, l, fingers).finger_width
    name = f"abba_{device}_w{w:g}_l{l:g}_f{fingers}".replace(".", "p")
    pair = new_component(layout, name)

    # ARRAYS
    dummy = devices.mos_array(layout, device, tech.snap(finger_width * dummy_fingers), l, dummy_fingers, kit=kit)
    a_half = devices.mos_array(layout, device, tech.snap(w / 2), l, half, segment=segment, kit=kit)
    b_pair = devices.mos_array(layout, device, w, l, fingers, segment=segment, kit=kit)
    for array in (dummy, a_half, b_pair):
        well_tie.tie_every_column(array, array.ports)

    # PLACEMENT, WELL TO WELL
    order = [("dummy", dummy, False), ("A", a_half, False), ("B", b_pair, False), ("A", a_half, True),
             ("dummy", dummy, True)]
    wells = devices.place_in_wells(pair, [(array, mirror) for _, array, mirror in order])
    placed = [(label, array, ports, well) for (label, array, _), (ports, well) in zip(order, wells)]

    # STRAP SITES AT THE INNER ENDS
    a_sources = _strip_count(a_half, "s")
    a_drains = _strip_count(a_half, "d")
    b_sources = _strip_count(b_pair, "s")
    b_drains = _strip_count(b_pair, "d")
    dummy_sources = _strip_count(dummy, "s")
    dummy_drains = _strip_count(dummy, "d")
    # each half is strapped at its end next to the A to B boundary, and each dummy next to A
    sites = []
    for label, array, ports, _ in placed:
        if label == "dummy":
            sites += _half_sites("dummy", ports, "g_right", dummy_sources - 1, dummy_drains - 1)
        elif label == "A":
            sites += _half_sites("A", ports, "g_right", a_sources - 1, a_drains - 1)
        else:
            sites += _half_sites("B", ports, "g", 0, 0)
            sites += _half_sites("B", ports, "g_right", b_sources - 1, b_drains - 1)
    wells = [(label, well) for label, _, _, well in placed]
    return AbbaPair(pair, sites, wells)
