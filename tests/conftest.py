import klayout.db as db
import pytest

from laburnum_gm import design, tech
from laburnum_gm.cells.dtmos_pfet import dtmos_pfet
from laburnum_gm.component import new_layout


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
    """Every cell of design/devices.toml written to GDS and read back."""
    folder = tmp_path_factory.mktemp("gds")
    cells = {}
    for name, parameters in design.load("devices").items():
        layout = new_layout()
        dtmos_pfet(layout, name, parameters["w"], parameters["l"], parameters.get("fingers", 1),
                   parameters.get("multiplier", 1), parameters["device"])
        path = folder / f"{name}.gds"
        layout.write(str(path))
        cells[name] = (parameters, read_back(path))
    return cells
