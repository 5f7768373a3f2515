from dataclasses import dataclass

from laburnum_gm import tech
from laburnum_gm.tech import box

TRACK_WIDTH = 0.3
TRACK_SPACE = 0.3
BAND_GAP = 0.3                     # highest terminal metal to the first track
STRAP_WIDTH = tech.snap(tech.VIA_SIZE + 2 * tech.MET2_ENCLOSE_VIA)
VIA_LANDING = tech.VIA_SIZE + 2 * tech.MET1_ENCLOSE_VIA


@dataclass(frozen=True)
class Strap:
    net: str
    terminal: object               # a met1 Port in the routed component's coordinates
    x: float                       # centre of the strap


@dataclass
class Route:
    tracks: dict                   # met1 track box of each net
    straps: list                   # (net, met2 box) in drawing order


def _lands(terminal, x):
    """True when a via at x, centred across the terminal, keeps its met1 enclosures."""
    shape = terminal.box
    if terminal.layer != "met1":
        return False
    across = shape.height() >= VIA_LANDING - 1e-9
    along_left = x - tech.VIA_SIZE / 2 - tech.MET1_ENCLOSE_VIA_END >= shape.left - 1e-9
    along_right = x + tech.VIA_SIZE / 2 + tech.MET1_ENCLOSE_VIA_END <= shape.right + 1e-9
    return across and along_left and along_right


def via(component, x, y):
    half = tech.VIA_SIZE / 2
    return component.draw("via", box(tech.snap(x - half), tech.snap(y - half), tech.snap(x + half), tech.snap(y + half)))


def via2(component, x, y):
    half = tech.VIA2_SIZE / 2
    return component.draw("via2", box(tech.snap(x - half), tech.snap(y - half), tech.snap(x + half), tech.snap(y + half)))


def route(component, straps, nets, bottom, equal=()):
    """Join each strap's terminal to the met1 track of its net, in a band of tracks above bottom.

    Tracks run along x on met1, one per net in the order given from the bottom up, each over
    its own straps. The tracks of the nets in equal all span the straps of those nets
    together, so that matched nets get tracks of one length. Straps run along y on met2 from a via on their terminal to the top of the
    band, whichever track they land on, so that every strap of one kind of terminal is the same
    length. A net that has no track, a terminal that a via cannot land on or that two nets
    land on, and straps closer than the met2 spacing that are not one line of one net are
    refused.
    """
    if len(set(nets)) != len(nets):
        repeated = sorted({net for net in nets if nets.count(net) > 1})
        raise ValueError(f"net {', '.join(repeated)} is given two tracks")
    for strap in straps:
        if strap.net not in nets:
            raise ValueError(f"net '{strap.net}' has no track, so the strap at x = {strap.x:g} um cannot reach it")
        if not _lands(strap.terminal, strap.x):
            raise ValueError(f"the strap of net '{strap.net}' at x = {strap.x:g} um cannot reach its terminal "
                             f"'{strap.terminal.name}': no via fits on it there")
        if strap.terminal.box.top > bottom + 1e-9:
            raise ValueError(f"terminal '{strap.terminal.name}' of net '{strap.net}' reaches into the track band "
                             f"at y = {bottom:g} um")

    # TERMINALS AND STRAP COLUMNS
    for index, first in enumerate(straps):
        for second in straps[index + 1:]:
            if first.net != second.net and first.terminal == second.terminal:
                raise ValueError(f"nets '{first.net}' and '{second.net}' both land on terminal '{first.terminal.name}'")
    pitch = STRAP_WIDTH + tech.MET2_SPACE
    columns = sorted(straps, key=lambda strap: strap.x)
    for first, second in zip(columns, columns[1:]):
        gap = second.x - first.x
        if gap < 1e-9 and first.net == second.net:
            continue
        if gap < pitch - 1e-9:
            if first.net == second.net:
                raise ValueError(f"straps of net '{first.net}' at x = {first.x:g} and {second.x:g} um are under "
                                 f"{pitch:g} um apart without lying on one line")
            raise ValueError(f"nets '{first.net}' and '{second.net}' would share a strap track: their straps at "
                             f"x = {first.x:g} and {second.x:g} um are under {pitch:g} um apart")

    # TRACKS
    tracks = {}
    margin = STRAP_WIDTH / 2 + tech.MET1_ENCLOSE_VIA_END
    shared = [strap.x for strap in straps if strap.net in equal]
    for index, net in enumerate(nets):
        positions = [strap.x for strap in straps if strap.net == net]
        if not positions:
            raise ValueError(f"net '{net}' has a track but no strap")
        if net in equal:
            positions = shared
        left, right = min(positions) - margin, max(positions) + margin
        low = tech.snap(bottom + BAND_GAP + index * (TRACK_WIDTH + TRACK_SPACE))
        tracks[net] = component.draw("met1", box(tech.snap(left), low, tech.snap(right), tech.snap(low + TRACK_WIDTH)))
    strap_top = tech.snap(max(track.center().y for track in tracks.values())
                          + tech.VIA_SIZE / 2 + tech.MET2_ENCLOSE_VIA_END)

    # STRAPS AND VIAS
    drawn = []
    for strap in straps:
        terminal_y = strap.terminal.box.center().y
        track_y = tracks[strap.net].center().y
        strap_box = box(tech.snap(strap.x - STRAP_WIDTH / 2), tech.snap(terminal_y - tech.VIA_SIZE / 2 - tech.MET2_ENCLOSE_VIA_END),
                        tech.snap(strap.x + STRAP_WIDTH / 2), strap_top)
        component.draw("met2", strap_box)
        via(component, strap.x, terminal_y)
        via(component, strap.x, track_y)
        drawn.append((strap.net, strap_box))
    return Route(tracks, drawn)
