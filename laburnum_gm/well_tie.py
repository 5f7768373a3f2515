import math

from laburnum_gm import tech
from laburnum_gm.tech import box

TAP_WIDTH = tech.LICON_SIZE + 2 * tech.DIFF_ENCLOSE_LICON_END
STRIP_METAL = tech.LICON_SIZE + 2 * tech.MET1_ENCLOSE_MCON   # met1 across a contacted strip


def contacted_strip(component, rect, along, cut_start, cut_stop, licon_end=tech.TAP_ENCLOSE_LICON_END, mcon_end=0.0):
    """Licon, li1, mcon and met1 over one straight strip of tap or diffusion.

    The cuts sit in a single column centred across the strip, between cut_start and cut_stop
    along it. Returns the met1 box.
    """
    if along == "y":
        across0, across1 = rect.left, rect.right
    else:
        across0, across1 = rect.bottom, rect.top
    centre = tech.snap((across0 + across1) / 2)
    half = tech.LICON_SIZE / 2

    licons = tech.contact_row(cut_start, cut_stop, tech.LICON_SIZE, tech.LICON_SPACE, licon_end)
    if not licons:
        raise ValueError(f"strip of {cut_stop - cut_start:.3f} um is too short for one contact")
    li0 = licons[0] - tech.LI_ENCLOSE_LICON_END
    li1 = licons[-1] + tech.LICON_SIZE + tech.LI_ENCLOSE_LICON_END
    mcons = tech.contact_row(li0, li1, tech.MCON_SIZE, tech.MCON_SPACE, mcon_end)
    met0 = mcons[0] - tech.MET1_ENCLOSE_MCON_END
    met1 = mcons[-1] + tech.MCON_SIZE + tech.MET1_ENCLOSE_MCON_END
    met_half = STRIP_METAL / 2
    # a short strip gets its met1 lengthened about the cuts to the least area of m1.6
    shortfall = tech.MET1_AREA / (2 * met_half) - (met1 - met0)
    if shortfall > 0:
        step = math.ceil(shortfall / 2 / tech.GRID - 1e-6) * tech.GRID
        met0, met1 = round(met0 - step, 6), round(met1 + step, 6)

    def oriented(a0, a1, c0, c1):
        return box(c0, a0, c1, a1) if along == "y" else box(a0, c0, a1, c1)

    for start in licons:
        component.draw("licon", oriented(start, start + tech.LICON_SIZE, centre - half, centre + half))
    component.draw("li", oriented(li0, li1, centre - half, centre + half))
    for start in mcons:
        component.draw("mcon", oriented(start, start + tech.MCON_SIZE, centre - half, centre + half))
    return component.draw("met1", oriented(met0, met1, centre - met_half, centre + met_half))


def tap_strip(component, x, y, length, kind, implant_margin=tech.IMPLANT_ENCLOSE_DIFF):
    """Draw a vertical, contacted tap of the given length into component, from (x, y) upwards.

    kind "n" is an n+ tap for an n-well, which the caller draws around it in the same cell,
    so that Magic sees the tap inside its well. kind "p" is a p+ substrate tap. Returns the
    met1 box.
    """
    if kind not in ("n", "p"):
        raise ValueError(f"unknown tap kind '{kind}'")
    if implant_margin < tech.IMPLANT_ENCLOSE_DIFF:
        raise ValueError(f"implant margin {implant_margin} um is under {tech.IMPLANT_ENCLOSE_DIFF} um (nsd.5b, psd.5b)")
    tap = component.draw("tap", box(x, y, x + TAP_WIDTH, y + length))
    component.draw("nsdm" if kind == "n" else "psdm", tap.enlarged(implant_margin, implant_margin))
    return contacted_strip(component, tap, "y", y, y + length)


def gate_body_tie(component, gate, body):
    """Strap a DTMOS gate pad to its own well tap on met1; both ports lie in component's coordinates."""
    if gate.layer != "met1" or body.layer != "met1":
        raise ValueError("the gate-to-body tie joins two met1 ports")
    lower, upper = sorted((gate.box, body.box), key=lambda shape: shape.bottom)
    left = max(lower.left, upper.left)
    right = min(lower.right, upper.right)
    if right - left < tech.MET1_WIDTH - 1e-9:
        raise ValueError("gate and body ports do not line up for a straight strap")
    return component.draw("met1", box(left, lower.top, right, upper.bottom))


def tie_every_column(component, ports):
    """Tie the gate pad of each tap column to its tap, for every column of a DTMOS array."""
    columns = [name[1:] for name in ports if name == "b" or name.startswith("b_")]
    if not columns:
        raise ValueError("the array has no tap column to tie")
    for suffix in columns:
        gate_body_tie(component, ports[f"g{suffix}"], ports[f"b{suffix}"])
    return len(columns)
