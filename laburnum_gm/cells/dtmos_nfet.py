from laburnum_gm import devices, guard_ring, well_tie
from laburnum_gm.component import Port, new_component

PORTS = ("d", "g", "s", "vdd", "vss")


def size(unit):
    """The size of a mirror unit, cut into the longest diffusions that the p-tap reach allows."""
    return devices.within_reach(unit["device"], devices.Size(unit["w"], unit["l"], unit["fingers"]))


def dtmos_nfet(layout, name, unit):
    """One DTMOS nfet in an isolated p-well on deep n-well, gate strapped to the p-well taps.

    The n-well ring of the deep n-well is the port vdd, and a p+ guard ring around it all is vss.
    """
    top = new_component(layout, name)
    chosen = size(unit)
    array = devices.mos_array(layout, unit["device"], chosen.w, chosen.l, chosen.fingers, well="dnw",
                              segment=chosen.segment)
    ports = top.place(array)
    well_tie.tie_every_column(top, ports)
    ports["vdd"] = Port("vdd", "met1", ports["nw"].box)

    ring = guard_ring.around(layout, top.bbox())
    ports.update(top.place(ring))
    for terminal in PORTS:
        top.add_port(terminal, ports[terminal].layer, ports[terminal].box)
        top.label(Port(terminal, "met1", ports[terminal].box))
    return top
