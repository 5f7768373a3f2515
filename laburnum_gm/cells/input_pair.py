from laburnum_gm import abba_pair, design, guard_ring, strap_router, tech
from laburnum_gm.component import new_component

PORTS = ("inp", "inn", "s", "dp", "dn", "vdd", "vss")
NETS = {
    "A": {"g": "inp", "s": "s", "d": "dp"},
    "B": {"g": "inn", "s": "s", "d": "dn"},
    "dummy": {"g": "vdd", "s": "vdd", "d": "vdd"},
}
# From the row upwards. Each drain lies between its own gate and the source, and vdd shields
# the gates from the drain buses of the row.
TRACKS = ("vdd", "inp", "dp", "s", "dn", "inn")


def input_pair(layout, name, pair, kit=tech.KIT):
    """M4 (A, gate inp, drain dp) and M5 (B, gate inn, drain dn) as an ABBA pair inside a p+ guard ring."""
    design.check_pair(pair)
    top = new_component(layout, name)
    row = abba_pair.abba_pair(layout, pair["device"], pair["w"], pair["l"], pair["fingers"],
                              pair.get("segment", 0), kit=kit)
    top.place(row.component)

    metal = row.component.cell.dbbox_per_layer(layout.layer(*tech.LAYERS["met1"]))
    straps = [strap_router.Strap(NETS[site.device][site.terminal], site.port, site.x) for site in row.sites]
    matched = [net for net in TRACKS if net != "vdd"]
    route = strap_router.route(top, straps, list(TRACKS), metal.top, equal=matched)

    ring = guard_ring.around(layout, top.bbox())
    ports = top.place(ring)
    for net, track in route.tracks.items():
        top.add_pin(net, "met1", track)
    top.add_pin("vss", "met1", ports["vss"].box)
    return top
