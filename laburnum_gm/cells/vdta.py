import math
from dataclasses import dataclass

import klayout.db as db

from laburnum_gm import floorplan, strap_router, tech
from laburnum_gm.cells.input_pair import input_pair
from laburnum_gm.cells.nmos_mirror import nmos_mirror
from laburnum_gm.cells.ota_sources import ota_sources
from laburnum_gm.component import new_component
from laburnum_gm.tech import box

PORTS = ("vp", "vn", "z", "xp", "xn", "agnd", "vdd", "vss", "vb1", "vb2", "vb3", "vb4")
RISER_WIDTH = strap_router.STRAP_WIDTH
COLUMN_WIDTH = 0.4                 # over the via2 landing of met3.4 and the width of met3.1
PAD_WIDTH = tech.snap(tech.VIA2_SIZE + 2 * tech.MET2_ENCLOSE_VIA2)
PAD_HEIGHT = tech.snap(tech.VIA2_SIZE + 2 * tech.MET2_ENCLOSE_VIA2_END)
PIN_LENGTH = 0.5
# Space between wires of different nets that the core draws. To the cells' own metal the wires
# keep the rule spacing.
WIRE_SPACE = 1.0
BRIDGE_WIDTH = 1.0                 # met1 across a channel, joining two guard rings
BRIDGE_INSET = 2.0                 # bridge to the end of the shorter ring


@dataclass(frozen=True)
class Wire:
    net: str
    landings: tuple                # (instance, port) of each track that the wire joins


@dataclass(frozen=True)
class Route:
    """Two vertical wires of one length, placed as a pair about the core's axis.

    A met2 riser lands on its tracks with a via. A met3 column lands with a via and a via2
    stacked on a met2 pad, so it can cross rows whose straps fill met2, and it may run on to
    the top or bottom edge of the core, where it is labelled.
    """
    left: Wire
    right: Wire
    layer: str
    edge: str = ""
    over: tuple = ()               # tracks that both wires cross whole, so that each sees the same ones


def ota_routes(ota):
    """The wires of one OTA, matched nets in pairs."""
    pair, mirror, sources = f"xpair{ota}", f"xmirror{ota}", f"xsources{ota}"
    if ota == 1:
        drains, tail, outputs, inputs, biases = ("d4", "d5"), "s1", ("z", "agnd"), ("vp", "vn"), ("vb1", "vb2")
        edge = "top"
    else:
        drains, tail, outputs, inputs, biases = ("d13", "d14"), "s2", ("xp", "xn"), None, ("vb3", "vb4")
        edge = "bottom"
    # The tracks of each band are not in mirrored order, so the drain risers cross every track of
    # the mirror band and both input tracks, and the tail risers both drain tracks.
    band = ((pair, "inp"), (pair, "inn"), (mirror, "z"), (mirror, "zb"))
    routes = [
        Route(Wire(drains[0], ((pair, "dp"), (mirror, "dp"))), Wire(drains[1], ((pair, "dn"), (mirror, "dn"))),
              "met2", over=band),
    ]
    # z and agnd also drive the inputs of the second pair
    second = ((("xpair2", "inp"),), (("xpair2", "inn"),)) if ota == 1 else ((), ())
    routes.append(Route(Wire(outputs[0], ((mirror, "z"), (sources, "z"), *second[0])),
                        Wire(outputs[1], ((mirror, "zb"), (sources, "zb"), *second[1])), "met3", edge))
    tail_wire = Wire(tail, ((pair, "s"), (sources, "s")))
    routes.append(Route(tail_wire, tail_wire, "met2", over=((pair, "dp"), (pair, "dn"))))
    if inputs:
        routes.append(Route(Wire(inputs[0], ((pair, "inp"),)), Wire(inputs[1], ((pair, "inn"),)), "met3", edge))
    routes.append(Route(Wire(biases[0], ((sources, "vb_out"),)), Wire(biases[1], ((sources, "vb_tail"),)),
                        "met3", edge))
    return routes


def routes():
    supply = Wire("vdd", tuple((instance, "vdd") for instance in ("xsources1", "xpair1", "xpair2", "xsources2")))
    return [*ota_routes(1), *ota_routes(2), Route(supply, supply, "met3", "top")]


# BLOCKED STRETCHES OF X

def merge(intervals):
    merged = []
    for low, high in sorted(intervals):
        if merged and low <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], high)
        else:
            merged.append([low, high])
    return merged


@dataclass
class Obstacle:
    layer: str
    shape: db.DBox
    net: str                       # "" for the cells' own shapes


class Plan:
    """The shapes drawn so far, by layer, and where a new vertical wire may go."""

    SPACE = {"met2": tech.MET2_SPACE, "met3": tech.MET3_SPACE}

    def __init__(self, cell_shapes):
        self.obstacles = [Obstacle(layer, shape, "") for layer, shapes in cell_shapes.items() for shape in shapes]

    def blocked(self, net, pieces):
        """x stretches where a wire of net may not put its centre, for pieces of (layer, half width, low, high)."""
        stretches = []
        for layer, half, low, high in pieces:
            for obstacle in self.obstacles:
                if obstacle.layer != layer or obstacle.net == net:
                    continue
                space = WIRE_SPACE if obstacle.net else self.SPACE[layer]
                if obstacle.shape.bottom >= high + space - 1e-9 or obstacle.shape.top <= low - space + 1e-9:
                    continue
                stretches.append((obstacle.shape.left - space - half, obstacle.shape.right + space + half))
        return merge(stretches)

    def add(self, layer, shape, net):
        self.obstacles.append(Obstacle(layer, shape, net))


def free(x, blocked):
    return all(not low + 1e-9 < x < high - 1e-9 for low, high in blocked)


# THE CORE

class Core:
    """The rows placed by the floorplan, with the wires drawn so far."""

    def __init__(self, layout, name, chosen, kit):
        self.layout = layout
        parts = {
            "input_pair": input_pair(layout, "input_pair", chosen["pair"], kit=kit),
            "nmos_mirror": nmos_mirror(layout, "nmos_mirror", chosen["mirror"], chosen["ota"]["B"], kit=kit),
            "ota_sources": ota_sources(layout, "ota_sources", chosen, kit=kit),
        }
        boxes, axes = {}, {}
        for cell, part in parts.items():
            frame = part.bbox()
            boxes[cell] = (round(frame.width(), 6), round(frame.height(), 6))
            axes[cell] = round(part.ports[floorplan.AXIS_LABELS[cell]].box.center().x - frame.left, 6)
        self.floorplan = floorplan.plan(boxes, axes=axes)
        self.axis = self.floorplan.axis
        self.top = new_component(layout, name)

        # ROWS
        self.ports, self.frames = {}, {}
        for item in self.floorplan.placements:
            part = parts[item.cell]
            frame = part.bbox()
            y = item.y + frame.top if item.flipped else item.y - frame.bottom
            self.ports[item.instance] = self.top.place(part, tech.snap(item.x - frame.left), tech.snap(y),
                                                       flip=item.flipped)
            self.frames[item.instance] = box(item.x, item.y, item.right, item.top)
        self.box = self.top.bbox()

        shapes = {}
        for layer in ("met2", "met3"):
            region = db.Region(self.top.cell.begin_shapes_rec(tech.layer(layout, layer))).merged()
            shapes[layer] = [polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()]
        self.plan = Plan(shapes)
        self.metal = db.Region(self.top.cell.begin_shapes_rec(tech.layer(layout, "met1")))

    def track(self, landing):
        instance, port = landing
        found = self.ports[instance][port]
        if found.layer != "met1":
            raise ValueError(f"{instance}.{port} is no met1 track")
        return found.box

    # PLACING A ROUTE

    def span(self, route):
        crossed = [*route.left.landings, *route.right.landings, *route.over]
        heights = [self.track(landing).center().y for landing in crossed]
        end = (tech.VIA_SIZE / 2 + tech.MET2_ENCLOSE_VIA_END if route.layer == "met2"
               else tech.VIA2_SIZE / 2 + tech.MET3_ENCLOSE_VIA2)
        low, high = tech.snap(min(heights) - end), tech.snap(max(heights) + end)
        if route.edge == "top":
            high = tech.snap(self.box.top)
        elif route.edge == "bottom":
            low = tech.snap(self.box.bottom)
        elif route.edge:
            raise ValueError(f"unknown edge '{route.edge}'")
        return low, high

    def pieces(self, route, wire, low, high):
        if route.layer == "met2":
            return [("met2", RISER_WIDTH / 2, low, high)]
        if route.layer != "met3":
            raise ValueError(f"routes run on met2 or met3, not {route.layer}")
        pads = [("met2", PAD_WIDTH / 2, self.track(landing).center().y - PAD_HEIGHT / 2,
                 self.track(landing).center().y + PAD_HEIGHT / 2) for landing in wire.landings]
        return [("met3", COLUMN_WIDTH / 2, low, high), *pads]

    def landing_room(self, wire):
        """x stretch where a via lands on every track of the wire."""
        margin = tech.VIA_SIZE / 2 + tech.MET1_ENCLOSE_VIA_END
        tracks = [self.track(landing) for landing in wire.landings]
        return max(track.left for track in tracks) + margin, min(track.right for track in tracks) - margin

    def offset(self, route, low, high):
        """The least offset from the axis at which both wires are clear and land."""
        width = RISER_WIDTH if route.layer == "met2" else COLUMN_WIDTH
        apart = 0.0 if route.left.net == route.right.net else (width + WIRE_SPACE) / 2
        least = round(math.ceil(apart / tech.GRID - 1e-9) * tech.GRID, 6)
        sides = []
        for wire, sign in ((route.left, -1), (route.right, 1)):
            blocked = self.plan.blocked(wire.net, self.pieces(route, wire, low, high))
            room = self.landing_room(wire)
            sides.append((sign, blocked, room))

        # candidates: the least offset, and every edge of a blocked stretch or of the landing room
        candidates = {least}
        for sign, blocked, room in sides:
            for edge in [*(x for stretch in blocked for x in stretch), *room]:
                offset = sign * (edge - self.axis)
                candidates |= {tech.snap(offset), tech.snap(offset + tech.GRID)}
        for offset in sorted(candidates):
            if offset < least - 1e-9:
                continue
            xs = [tech.snap(self.axis + sign * offset) for sign, _, _ in sides]
            if all(free(x, blocked) and room[0] - 1e-9 <= x <= room[1] + 1e-9
                   for x, (_, blocked, room) in zip(xs, sides)):
                return offset
        raise ValueError(f"no room for the wires of {route.left.net} and {route.right.net} on {route.layer}")

    def draw(self, route):
        low, high = self.span(route)
        offset = self.offset(route, low, high)
        for wire, sign in ((route.left, -1), (route.right, 1)):
            x = tech.snap(self.axis + sign * offset)
            for layer, half, bottom, top in self.pieces(route, wire, low, high):
                shape = self.top.draw(layer, box(tech.snap(x - half), tech.snap(bottom), tech.snap(x + half),
                                                 tech.snap(top)))
                self.plan.add(layer, shape, wire.net)
            for landing in wire.landings:
                y = self.track(landing).center().y
                strap_router.via(self.top, x, y)
                if route.layer == "met3":
                    strap_router.via2(self.top, x, y)
            if route.edge and (sign < 0 or wire.net != route.left.net):
                self.pin(wire.net, x, route.edge)

    def pin(self, net, x, edge):
        half = COLUMN_WIDTH / 2
        if edge == "top":
            shape = box(tech.snap(x - half), tech.snap(self.box.top - PIN_LENGTH), tech.snap(x + half), self.box.top)
        else:
            shape = box(tech.snap(x - half), self.box.bottom, tech.snap(x + half),
                        tech.snap(self.box.bottom + PIN_LENGTH))
        self.top.add_pin(net, "met3", shape)

    # GUARD RINGS

    def ring_bands(self, instance):
        """The met1 bands of the lower and upper side of an instance's guard ring, in the core."""
        frame = self.frames[instance]
        band = self.ports[instance]["vss"].box
        # the ring is symmetric, so its other side lies as far inside the opposite edge
        mirrored = box(band.left, frame.top + frame.bottom - band.top, band.right, frame.top + frame.bottom - band.bottom)
        side = db.Region(mirrored.to_itype(self.layout.dbu))
        if not (side - self.metal).is_empty():
            raise ValueError(f"the guard ring of {instance} has no met1 where its vss band mirrored would lie")
        return (band, mirrored) if band.center().y < frame.center().y else (mirrored, band)

    def bridges(self):
        """Join the guard rings of neighbouring rows with met1 across each channel, at both ends."""
        rows = sorted(self.floorplan.placements, key=lambda item: item.y)
        for below, above in zip(rows, rows[1:]):
            _, upper = self.ring_bands(below.instance)
            lower, _ = self.ring_bands(above.instance)
            reach = min(self.axis - upper.left, upper.right - self.axis, self.axis - lower.left, lower.right - self.axis)
            offset = reach - BRIDGE_INSET - BRIDGE_WIDTH / 2
            if offset < BRIDGE_WIDTH:
                raise ValueError(f"the rings of {below.instance} and {above.instance} are too short to bridge twice")
            for sign in (-1, 1):
                x = self.axis + sign * offset
                left, right = tech.snap(x - BRIDGE_WIDTH / 2), tech.snap(x + BRIDGE_WIDTH / 2)
                self.top.draw("met1", box(left, upper.bottom, right, lower.top))


def core(layout, name, chosen, kit=tech.KIT):
    """Both OTAs of the core from the pair, mirror and sources cells as the floorplan places them,
    joined by met2 risers and met3 columns placed in pairs about the rows' common axis."""
    tech.check_kit(kit)
    drawn = Core(layout, name, chosen, kit)
    for route in routes():
        drawn.draw(route)
    drawn.bridges()
    bottom = min(drawn.floorplan.placements, key=lambda item: item.y).instance
    drawn.top.add_pin("vss", "met1", drawn.ring_bands(bottom)[0])
    if set(drawn.top.ports) != set(PORTS):
        raise ValueError(f"the core's pins {sorted(drawn.top.ports)} are not its ports {sorted(PORTS)}")
    return drawn


def vdta(layout, name, chosen, kit=tech.KIT):
    return core(layout, name, chosen, kit).top
