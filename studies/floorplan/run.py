import sys

from laburnum_gm import design, floorplan
from laburnum_gm.cells.input_pair import input_pair
from laburnum_gm.cells.nmos_mirror import nmos_mirror
from laburnum_gm.cells.ota_sources import ota_sources
from laburnum_gm.component import new_layout

PAIR_SPLITS = ((36, 6), (18, 3), (12, 6), (8, 4))     # fingers and segment of 135/4.5 um
MIRROR_SPLITS = (16, 8, 4)                            # fingers of a 70/1.8 um unit


def box(component):
    drawn = component.bbox()
    return round(drawn.width(), 3), round(drawn.height(), 3)


def main():
    chosen = design.load("vdta")
    limit = floorplan.area_limit()
    sources = box(ota_sources(new_layout(), "ota_sources", chosen))
    print("pair fingers,pair box (um),mirror fingers,mirror box (um),core (um),core area (um2),wiring share (%),fits")
    for fingers, segment in PAIR_SPLITS:
        pair = box(input_pair(new_layout(), "input_pair", {**chosen["pair"], "fingers": fingers, "segment": segment}))
        for mirror_fingers in MIRROR_SPLITS:
            mirror = box(nmos_mirror(new_layout(), "nmos_mirror", {**chosen["mirror"], "fingers": mirror_fingers},
                                     chosen["ota"]["B"]))
            plan = floorplan.plan({"ota_sources": sources, "input_pair": pair, "nmos_mirror": mirror})
            fits = "yes" if not floorplan.failures(plan, limit) else "no"
            print(f"{fingers},{pair[0]:g} x {pair[1]:g},{mirror_fingers},{mirror[0]:g} x {mirror[1]:g},"
                  f"{plan.width:.2f} x {plan.height:.2f},{plan.area:.0f},{100 * plan.wiring_share:.1f},{fits}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
