from dataclasses import dataclass

from laburnum_gm import design, devices, guard_ring, strap_router, tech, well_tie
from laburnum_gm.component import new_component

PORTS = ("z", "zb", "s", "vb_out", "vb_tail", "vdd", "vss")
# From the row upwards. z and zb each lie between two quiet nets, vdd or a vb, and the tail's
# drain s sits farthest from the outputs. Every track but vdd spans the same stretch, or the
# short vb_tail track would leave zb less wiring than z.
TRACKS = ("vdd", "z", "vb_out", "zb", "vb_tail", "s")
# The dummies keep a finger's edge beside each end device. Their gate is short because a whole
# unit of 16 um would add 28 um to the row and change nothing that the end device sees.
DUMMY_LENGTH = 2.0


@dataclass(frozen=True)
class Source:
    name: str
    drain: str
    gate: str
    units: int


def sources(ota):
    """M1 on z and M2 on zb from vb_out, and the tail M3 on s from vb_tail, in units of one source device.

    Each device is a DTMOS pfet whose well is its gate, so the layout gives every device a well of its own.
    """
    return [
        Source("M1", "z", "vb_out", ota["output_units"]),
        Source("M2", "zb", "vb_out", ota["output_units"]),
        Source("M3", "s", "vb_tail", ota["tail_units"]),
    ]


def check_sources(chosen):
    design.check_keys(chosen.get("source", {}), "source", "the source unit")
    for key in ("output_units", "tail_units"):
        count = chosen.get("ota", {}).get(key)
        if not isinstance(count, int) or isinstance(count, bool) or count < 1:
            raise ValueError(f"{key} must be a whole number of 1 or more in design/vdta.toml [ota], not {count!r}")


def unit_size(source, units):
    """A device of whole units in a row, cut into the longest diffusions within the tap reach."""
    size = devices.Size(source["w"], source["l"], source["fingers"], units)
    return devices.within_reach(source["device"], size)


def dummy_size(source):
    return devices.Size(devices.Size(source["w"], source["l"], source["fingers"]).finger_width, DUMMY_LENGTH)


def _strips(ports, terminal):
    return [port for port in ports if port.startswith(terminal) and port[1:].isdigit()]


def _sites(net_of, ports, gate, source, drain):
    """Straps of one array: its gate pad and one source and one drain strip, each to its net."""
    chosen = (("g", ports[gate], ports[gate]), ("s", ports["s"], ports[source]), ("d", ports["d"], ports[drain]))
    return [strap_router.Strap(net_of[terminal], terminal_port, tech.snap(at.box.center().x))
            for terminal, terminal_port, at in chosen]


def ota_sources(layout, name, chosen, kit=tech.KIT):
    """M1, M3 and M2 of one OTA from left to right, each DTMOS device in an n-well of its own,
    with a dummy in its own well at each end and a p+ guard ring around the row.

    M2 and the right dummy are M1 and the left dummy mirrored, so the outputs z and zb see the
    same row about the tail M3 in the middle.
    """
    tech.check_kit(kit)
    check_sources(chosen)
    source = chosen["source"]
    device = source["device"]
    by_name = {item.name: item for item in sources(chosen["ota"])}
    top = new_component(layout, name)

    # ARRAYS
    def array(size):
        drawn = devices.mos_array(layout, device, size.w, size.l, size.fingers, size.multiplier, well="own",
                                  segment=size.segment, kit=kit)
        well_tie.tie_every_column(drawn, drawn.ports)
        return drawn

    dummy = array(dummy_size(source))
    arrays = {label: array(unit_size(source, by_name[label].units)) for label in ("M1", "M3", "M2")}

    # PLACEMENT, WELL TO WELL
    order = [("dummy", dummy, False), ("M1", arrays["M1"], False), ("M3", arrays["M3"], False),
             ("M2", arrays["M2"], True), ("dummy", dummy, True)]
    wells = devices.place_in_wells(top, [(drawn, mirror) for _, drawn, mirror in order])
    placed = [(label, ports) for (label, _, _), (ports, _) in zip(order, wells)]

    # STRAPS, AT THE END OF EACH OUTPUT DEVICE THAT FACES THE TAIL
    straps = []
    for label, ports in placed:
        source_strips, drain_strips = _strips(ports, "s"), _strips(ports, "d")
        if label == "dummy":
            net_of = dict.fromkeys("gsd", "vdd")
        else:
            item = by_name[label]
            net_of = {"g": item.gate, "s": "vdd", "d": item.drain}
        if label == "M3":
            middle = [port for port in ports if port.startswith("g_") and port != "g_right"]
            gate = middle[len(middle) // 2] if middle else "g_right"
            straps += _sites(net_of, ports, gate, source_strips[-1], drain_strips[0])
        else:
            straps += _sites(net_of, ports, "g_right", source_strips[-1], drain_strips[-1])
    metal = top.cell.dbbox_per_layer(layout.layer(*tech.LAYERS["met1"]))
    route = strap_router.route(top, straps, list(TRACKS), metal.top, equal=[net for net in TRACKS if net != "vdd"])

    ring = top.place(guard_ring.around(layout, top.bbox()))
    for net, track in route.tracks.items():
        top.add_pin(net, "met1", track)
    top.add_pin("vss", "met1", ring["vss"].box)
    return top
