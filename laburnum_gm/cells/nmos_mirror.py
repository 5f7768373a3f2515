from laburnum_gm import guard_ring, mirror_array, strap_router, tech
from laburnum_gm.component import new_component
from laburnum_gm.tech import box

PORTS = ("dp", "dn", "z", "zb", "vss")
# From the row upwards. Each mirror node lies between its own output and the other mirror node,
# so that dp and dn see the same wiring.
TRACKS = ("z", "dp", "dn", "zb")


def check_reach(diffusion, inner):
    """Refuse a row whose diffusion lies beyond the LU.2 reach of both the bottom and the top side
    of the ring, whose contacts run along the middle of each side."""
    bottom = inner.bottom - guard_ring.RING_WIDTH / 2
    top = inner.top + guard_ring.RING_WIDTH / 2
    middle = min(max((bottom + top) / 2, diffusion.bottom), diffusion.top)
    farthest = min(middle - bottom, top - middle)
    if farthest > tech.LATCHUP_CONTACT_REACH + 1e-9:
        raise ValueError(f"diffusion lies {farthest:g} um from the guard ring's contacts, over "
                         f"{tech.LATCHUP_CONTACT_REACH} um (LU.2): give the mirror narrower fingers")
    return farthest


def branches(ratio):
    """M7 mirrored into M6 on z and M8 into M9 on zb, each output ratio units of its diode."""
    return [
        mirror_array.Branch("M6", "dp", "z", ratio),
        mirror_array.Branch("M7", "dp", "dp", 1),
        mirror_array.Branch("M8", "dn", "dn", 1),
        mirror_array.Branch("M9", "dn", "zb", ratio),
    ]


def check_mirror(mirror):
    if mirror.get("well", "shared") != "shared":
        raise ValueError(f"nmos_mirror draws its nfets on the substrate, not in well style '{mirror['well']}'")


def nmos_mirror(layout, name, mirror, ratio, kit=tech.KIT):
    """M6 to M9 of one OTA as one common-centroid mirror row inside a p+ guard ring."""
    check_mirror(mirror)
    top = new_component(layout, name)
    row = mirror_array.mirror_array(layout, mirror["device"], mirror["w"], mirror["l"], mirror["fingers"],
                                    branches(ratio), kit=kit)
    ports = top.place(row.component)

    nets = {branch.name: {"g": branch.gate, "d": branch.drain} for branch in branches(ratio)}
    straps = [strap_router.Strap(nets[site.branch][site.terminal], site.port, site.x) for site in row.sites]
    metal = row.component.cell.dbbox_per_layer(layout.layer(*tech.LAYERS["met1"]))
    route = strap_router.route(top, straps, list(TRACKS), metal.top, equal=TRACKS)

    # RING, WITH THE SOURCE BUS JOINED TO IT
    inner = top.bbox().enlarged(guard_ring.CLEARANCE, guard_ring.CLEARANCE)
    diffusion = row.component.cell.dbbox_per_layer(layout.layer(*tech.LAYERS["diff"]))
    check_reach(diffusion, inner)
    vss = top.place(guard_ring.guard_ring(layout, inner))["vss"]
    bus = ports["s"].box
    top.draw("met1", box(bus.left, vss.box.bottom, bus.right, bus.bottom))

    for net, track in route.tracks.items():
        top.add_pin(net, "met1", track)
    top.add_pin("vss", "met1", vss.box)
    return top
