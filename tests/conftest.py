import re
import shutil
import subprocess
from collections import defaultdict
from pathlib import Path

import klayout.db as db
import pytest

from laburnum_gm import build, design, tech

ROOT = Path(__file__).resolve().parent.parent


def region(layout, cell, name):
    return db.Region(layout.begin_shapes(cell, tech.layer(layout, name))).merged()


def um(value):
    return round(value / tech.DBU)


def read_back(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


@pytest.fixture(scope="session")
def device_cells(tmp_path_factory):
    """Every cell of design/devices.toml written to GDS by make's own writer and read back."""
    folder = tmp_path_factory.mktemp("gds")
    return {name: (parameters, read_back(build.write_gds(name, folder)))
            for name, parameters in design.load("devices").items()}


@pytest.fixture(scope="session")
def input_pair_cell(tmp_path_factory):
    """input_pair written to GDS by make's own writer and read back, with its design parameters."""
    folder = tmp_path_factory.mktemp("pair")
    return design.load("vdta")["pair"], read_back(build.write_gds("input_pair", folder))


@pytest.fixture(scope="session")
def ota_sources_cell(tmp_path_factory):
    """ota_sources written to GDS by make's own writer and read back, with the design it was drawn from."""
    folder = tmp_path_factory.mktemp("sources")
    return design.load("vdta"), read_back(build.write_gds("ota_sources", folder))


def connectivity(layout, top):
    """Nets of poly, li1, met1 and met2 joined through their contacts and named by the met1 labels.

    Diffusion is left out, because without its gates cut out it would join every source to
    every drain.
    """
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    names = ("poly", "licon", "li", "mcon", "met1", "via", "met2")
    layers = {name: l2n.make_layer(tech.layer(layout, name), name) for name in names}
    labels = l2n.make_text_layer(tech.layer(layout, "met1_label"), "met1_label")
    for name in names:
        l2n.connect(layers[name])
    for lower, upper in zip(names, names[1:]):
        l2n.connect(layers[lower], layers[upper])
    l2n.connect(layers["met1"], labels)
    l2n.extract_netlist()
    return l2n, layers


def net_at(l2n, layers, name, point):
    """Name of the net of layer name at a point in um, or None where nothing or no label is found."""
    net = l2n.probe_net(layers[name], db.DPoint(point.x, point.y))
    return net.name if net is not None and net.name else None


def labelled_nets(layout, top):
    """The met1 labels of a cell and the names of the nets they sit on, which read "a,b" where two
    labels share one net."""
    texts = [shape.text for shape in top.shapes(tech.layer(layout, "met1_label")).each() if shape.is_text()]
    l2n, layers = connectivity(layout, top)
    names = {net_at(l2n, layers, "met1", db.DPoint(text.x * layout.dbu, text.y * layout.dbu)) for text in texts}
    return sorted(text.string for text in texts), names


@pytest.fixture(scope="session")
def cell_gds(tmp_path_factory):
    """Folder of every cell of design.cell_names() written to GDS by make's own writer."""
    folder = tmp_path_factory.mktemp("cells")
    for name in design.cell_names():
        build.write_gds(name, folder)
    return folder


# EXTRACTION

def extracted(cell, folder):
    """The netlist that signoff extracts from the built GDS of cell."""
    assert shutil.which("signoff"), "signoff is not installed"
    for view in (f"build/gds/{cell}.gds", f"build/spice/{cell}.spice"):
        assert (ROOT / view).exists(), f"{view} is missing: run make first"
    subprocess.run(["signoff", "extract", "signoff/vdta.toml", cell, "--to", str(folder)],
                   cwd=ROOT, check=True, capture_output=True, timeout=300)
    return (folder / f"{cell}.spice").read_text()


def wiring_capacitance(netlist):
    """Extracted wiring capacitance of each net and of each pair of nets, in fF."""
    of_net = defaultdict(float)
    between = defaultdict(float)
    for line in netlist.splitlines():
        if not line.startswith("C"):
            continue
        fields = line.split()
        first, second = (re.sub(r"__.*", "", net) for net in fields[1:3])
        value = float(fields[3]) * 1e15
        of_net[first] += value
        of_net[second] += value
        between[tuple(sorted((first, second)))] += value
    if not of_net:
        raise ValueError("the extracted netlist holds no capacitance")
    return of_net, between


@pytest.fixture(scope="session")
def vdta_netlist(tmp_path_factory):
    """The core as signoff extracts it, with the wiring between its rows."""
    return extracted("vdta", tmp_path_factory.mktemp("vdta"))
