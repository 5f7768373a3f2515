import klayout.db as db
import pytest

from laburnum_gm import build, design, tech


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
