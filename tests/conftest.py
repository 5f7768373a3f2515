import os
import re
import shutil
import subprocess
from collections import defaultdict
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db
import pytest

from laburnum_gm import build, design, tech

ROOT = Path(__file__).resolve().parent.parent
BIAS_CELLS = ROOT / "build" / "spice" / "vdta_bias.spice"
CORE_CELLS = ROOT / "build" / "spice" / "vdta.spice"
POINTS = ["tt_27"] + [f"{process}_{temp}" for process in ("tt", "ss", "ff", "sf", "fs") for temp in (0, 60)]
SLOW_POINTS = ("ss_0", "sf_0")
BIAS_BENCHES = ("bias", "bias_startup", "loop", "ground", "vb")
WITH_CORE = ("ground", "vb")
# one ngspice run a core: sharing cores stretched the slowest bias runs past the run time-out on two
JOBS = max(1, min(4, len(os.sched_getaffinity(0))))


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


# BENCHES AT THE CORNER POINTS
def once(values):
    return {name: printed[0] for name, printed in values.items()}


def at_points(folder, jobs, probes=()):
    """Figures of (point, bench, cells) jobs, JOBS ngspice runs at a time, by point and bench.

    The cold points of the slow pfet, whose operating points take ten times the Newton iterations of
    the others, start first, so that the pool does not end on them alone.
    """
    from test_benches import run_bench

    def run(job):
        point, name, cells = job
        return once(run_bench(name, folder / point / name, point, cells=cells, probes=probes))

    ordered = sorted(jobs, key=lambda job: job[0] not in SLOW_POINTS)
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        results = list(pool.map(run, ordered))
    figures = defaultdict(dict)
    for (point, name, _), values in zip(ordered, results):
        figures[point][name] = values
    return figures


@pytest.fixture(scope="session")
def ground_cells(tmp_path_factory):
    """The core and the bias block in one netlist, for the benches that place both."""
    for path in (CORE_CELLS, BIAS_CELLS):
        assert path.is_file(), f"{path} is missing: run make netlists"
    path = tmp_path_factory.mktemp("cells") / "core_and_bias.spice"
    path.write_text(CORE_CELLS.read_text() + BIAS_CELLS.read_text())
    return path


@pytest.fixture(scope="session")
def corners(tmp_path_factory, ground_cells):
    """The bias block's benches at every point, the core on it where a bench places both."""
    jobs = [(point, name, ground_cells if name in WITH_CORE else BIAS_CELLS) for point in POINTS for name in BIAS_BENCHES]
    return at_points(tmp_path_factory.mktemp("corners"), jobs)


@pytest.fixture(scope="session")
def replicas(tmp_path_factory):
    """The dc bench of the core on the bench replicas at every point, on the schematic."""
    figures = at_points(tmp_path_factory.mktemp("replicas"), [(point, "dc", CORE_CELLS) for point in POINTS])
    return {point: figures[point]["dc"] for point in POINTS}
