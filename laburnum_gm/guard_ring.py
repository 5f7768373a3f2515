from laburnum_gm import tech, well_tie
from laburnum_gm.component import new_component
from laburnum_gm.tech import box

RING_WIDTH = well_tie.TAP_WIDTH
CLEARANCE = 0.5                    # inside edge of the ring to the guarded shapes
CORNER_CUT_END = 0.14              # cuts stay 0.08 inside li1 and 0.06 inside met1 where the ring turns
SIDE_MCON_END = 0.05               # top and bottom: met1 reaches 0.06 past the corner mcon (m1.5)
END_MCON_END = 0.1                 # left and right: 0.19 from the mcons of the top and bottom (ct.2)


def guard_ring(layout, inner, port="vss"):
    """A closed p+ substrate ring, contacted on li1 and met1, whose inside edge is the box inner."""
    if inner.width() < 2 * RING_WIDTH or inner.height() < 2 * RING_WIDTH:
        raise ValueError("the box inside the ring is too small")
    inner = box(tech.snap(inner.left), tech.snap(inner.bottom), tech.snap(inner.right), tech.snap(inner.top))
    outer = inner.enlarged(RING_WIDTH, RING_WIDTH)
    component = new_component(layout, f"pring_{outer.width():g}x{outer.height():g}".replace(".", "p"))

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
            component.draw("psdm", side.enlarged(margin, margin))
            well_tie.contacted_strip(component, side, "x", side.left, side.right,
                                     licon_end=CORNER_CUT_END, mcon_end=SIDE_MCON_END)
        else:
            component.draw("psdm", box(side.left - margin, side.bottom, side.right + margin, side.top))
            well_tie.contacted_strip(component, side, "y", side.bottom, side.top,
                                     licon_end=CORNER_CUT_END, mcon_end=END_MCON_END)

    # CLOSE LI1 AND MET1 AT THE CORNERS
    li_inset = (RING_WIDTH - tech.LICON_SIZE) / 2
    met_inset = li_inset - tech.MET1_ENCLOSE_MCON
    for name, inset in (("li", li_inset), ("met1", met_inset)):
        band = outer.enlarged(-inset, -inset)
        hole = inner.enlarged(inset, inset)
        component.draw(name, box(band.left, band.bottom, band.right, hole.bottom))
        component.draw(name, box(band.left, hole.top, band.right, band.top))
        component.draw(name, box(band.left, hole.bottom, hole.left, hole.top))
        component.draw(name, box(hole.right, hole.bottom, band.right, hole.top))
    band = outer.enlarged(-met_inset, -met_inset)
    hole = inner.enlarged(met_inset, met_inset)
    component.add_port(port, "met1", box(band.left, band.bottom, band.right, hole.bottom))
    return component


def around(layout, shapes_box, port="vss"):
    """A guard ring at the standard clearance around shapes_box."""
    return guard_ring(layout, shapes_box.enlarged(CLEARANCE, CLEARANCE), port)
