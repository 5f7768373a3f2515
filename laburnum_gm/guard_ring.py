from laburnum_gm import tech, well_tie
from laburnum_gm.component import new_component
from laburnum_gm.tech import box

RING_WIDTH = well_tie.TAP_WIDTH
CLEARANCE = 0.5                    # inside edge of the ring to the guarded shapes
CORNER_CUT_END = 0.14              # cuts stay 0.08 inside li1 and 0.06 inside met1 where the ring turns
SIDE_MCON_END = 0.05               # top and bottom: met1 reaches 0.06 past the corner mcon (m1.5)
END_MCON_END = 0.1                 # left and right: 0.19 from the mcons of the top and bottom (ct.2)


def _snapped(inner):
    if inner.width() < 2 * RING_WIDTH or inner.height() < 2 * RING_WIDTH:
        raise ValueError("the box inside the ring is too small")
    return box(tech.snap(inner.left), tech.snap(inner.bottom), tech.snap(inner.right), tech.snap(inner.top))


def guard_ring(layout, inner, port="vss"):
    """A closed p+ substrate ring, contacted on li1 and met1, whose inside edge is the box inner."""
    inner = _snapped(inner)
    outer = inner.enlarged(RING_WIDTH, RING_WIDTH)
    component = new_component(layout, f"pring_{outer.width():g}x{outer.height():g}".replace(".", "p"))
    draw_ring(component, inner, "p", port)
    return component


def draw_ring(component, inner, kind, port):
    """Draw a closed tap ring of kind "p" (p+ in the substrate) or "n" (n+, for a well that the
    caller draws around it) into component, with the met1 band of its bottom side as the port."""
    if kind not in ("n", "p"):
        raise ValueError(f"unknown ring kind '{kind}'")
    inner = _snapped(inner)
    outer = inner.enlarged(RING_WIDTH, RING_WIDTH)
    implant = "psdm" if kind == "p" else "nsdm"

    sides = {
        "bottom": box(outer.left, outer.bottom, outer.right, inner.bottom),
        "top": box(outer.left, inner.top, outer.right, outer.top),
        "left": box(outer.left, inner.bottom, inner.left, inner.top),
        "right": box(inner.right, inner.bottom, outer.right, inner.top),
    }
    margin = tech.IMPLANT_ENCLOSE_DIFF
    for name, side in sides.items():
        component.draw("tap", side)
        if name in ("bottom", "top"):
            component.draw(implant, side.enlarged(margin, margin))
            well_tie.contacted_strip(component, side, "x", side.left, side.right,
                                     licon_end=CORNER_CUT_END, mcon_end=SIDE_MCON_END)
        else:
            component.draw(implant, box(side.left - margin, side.bottom, side.right + margin, side.top))
            well_tie.contacted_strip(component, side, "y", side.bottom, side.top,
                                     licon_end=CORNER_CUT_END, mcon_end=END_MCON_END)

    # CLOSE LI1 AND MET1 AT THE CORNERS
    li_inset = (RING_WIDTH - tech.LICON_SIZE) / 2
    met_inset = li_inset - tech.MET1_ENCLOSE_MCON
    for name, inset in (("li", li_inset), ("met1", met_inset)):
        frame(component, name, outer.enlarged(-inset, -inset), inner.enlarged(inset, inset))
    band = outer.enlarged(-met_inset, -met_inset)
    hole = inner.enlarged(met_inset, met_inset)
    component.add_port(port, "met1", box(band.left, band.bottom, band.right, hole.bottom))
    return component.ports[port]


def frame(component, layer_name, outer, inner):
    """The band between two boxes, drawn as four boxes that meet at the corners."""
    component.draw(layer_name, box(outer.left, outer.bottom, outer.right, inner.bottom))
    component.draw(layer_name, box(outer.left, inner.top, outer.right, outer.top))
    component.draw(layer_name, box(outer.left, inner.bottom, inner.left, inner.top))
    component.draw(layer_name, box(inner.right, inner.bottom, outer.right, inner.top))


# the n-well ring's hole must keep nwell.2a across it, and the deep n-well is larger by the overlap
DNWELL_MIN = max(tech.DNWELL_WIDTH, tech.NWELL_SPACE + 2 * tech.NWELL_OVER_DNWELL_INSIDE)


def deep_nwell_ring(component, hole, port="nw"):
    """A deep n-well under the box hole, closed by an n-well ring with a contacted n+ tap ring.

    The p-well inside hole is isolated from the substrate. The n-well ring overlaps the deep
    n-well edge by the rule amounts on both sides, and its tap sits in the middle of it.
    """
    hole = _snapped(hole)
    deep = hole.enlarged(tech.NWELL_OVER_DNWELL_INSIDE, tech.NWELL_OVER_DNWELL_INSIDE)
    if min(deep.width(), deep.height()) < DNWELL_MIN - 1e-9:
        raise ValueError(f"deep n-well of {min(deep.width(), deep.height()):g} um is under {DNWELL_MIN:g} um, "
                         f"which leaves its n-well ring a hole of {tech.NWELL_SPACE} um (nwell.2a) and is "
                         f"{tech.DNWELL_WIDTH} um or more (dnwell.2)")
    band = tech.NWELL_OVER_DNWELL_INSIDE + tech.NWELL_OVER_DNWELL_OUTSIDE
    component.draw("dnwell", deep)
    frame(component, "nwell", hole.enlarged(band, band), hole)
    tap_inset = tech.snap((band - RING_WIDTH) / 2)
    return draw_ring(component, hole.enlarged(tap_inset, tap_inset), "n", port)


def around(layout, shapes_box, port="vss"):
    """A guard ring at the standard clearance around shapes_box."""
    return guard_ring(layout, shapes_box.enlarged(CLEARANCE, CLEARANCE), port)
