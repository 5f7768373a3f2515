import argparse
from pathlib import Path

from laburnum_gm import design
from laburnum_gm.cells.dtmos_nfet import dtmos_nfet
from laburnum_gm.cells.dtmos_pfet import dtmos_pfet
from laburnum_gm.cells.input_pair import input_pair
from laburnum_gm.cells.nmos_mirror import nmos_mirror
from laburnum_gm.cells.ota_sources import ota_sources
from laburnum_gm.cells.vdta import vdta
from laburnum_gm.component import new_layout


def draw(layout, name):
    if name == "input_pair":
        return input_pair(layout, name, design.load("vdta")["pair"])
    if name == "nmos_mirror":
        chosen = design.load("vdta")
        return nmos_mirror(layout, name, chosen["mirror"], chosen["ota"]["B"])
    if name == "ota_sources":
        return ota_sources(layout, name, design.load("vdta"))
    if name == "vdta":
        return vdta(layout, name, design.load("vdta"))
    if name == "dtmos_nfet":
        return dtmos_nfet(layout, name, design.load("vdta")["mirror"])
    devices = design.load("devices")
    if name not in devices:
        raise ValueError(f"unknown cell '{name}'; known: {', '.join(design.cell_names())}")
    parameters = devices[name]
    return dtmos_pfet(layout, name, parameters["w"], parameters["l"], parameters.get("fingers", 1),
                      parameters.get("multiplier", 1), parameters["device"])


def write_gds(name, out_dir):
    layout = new_layout()
    draw(layout, name)
    path = Path(out_dir) / f"{name}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path


def main():
    parser = argparse.ArgumentParser(description="Write the GDS of laburnum_gm's cells.")
    parser.add_argument("cells", nargs="*", help="cell names (default: every cell)")
    parser.add_argument("--out", default="build/gds")
    arguments = parser.parse_args()
    for name in arguments.cells or design.cell_names():
        print(write_gds(name, arguments.out))


if __name__ == "__main__":
    main()
