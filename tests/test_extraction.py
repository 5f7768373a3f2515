import re
import shutil
import subprocess
from collections import defaultdict
from pathlib import Path

import pytest

from laburnum_gm import design, devices

ROOT = Path(__file__).resolve().parent.parent
CELLS = sorted(design.load("devices"))


def junctions_by_net(netlist):
    """Sum AS/PS and AD/PD of every extracted MOS onto the nets of its source and drain."""
    totals = defaultdict(lambda: [0.0, 0.0])
    for line in netlist.splitlines():
        if not line.startswith("X") or "pfet" not in line:
            continue
        fields = line.split()
        drain, source = (re.sub(r"__.*", "", net) for net in (fields[1], fields[3]))
        values = dict(re.findall(r"(\w+)=(\S+)", line))
        totals[drain][0] += float(values["ad"])
        totals[drain][1] += float(values["pd"])
        totals[source][0] += float(values["as"])
        totals[source][1] += float(values["ps"])
    return totals


@pytest.mark.parametrize("cell", CELLS)
def test_magic_extracts_the_junction_geometry_we_simulate(cell, tmp_path):
    assert shutil.which("signoff"), "signoff is not installed"
    for view in (f"build/gds/{cell}.gds", f"build/spice/{cell}.spice"):
        assert (ROOT / view).exists(), f"{view} is missing: run make first"
    subprocess.run(["signoff", "extract", "signoff/vdta.toml", cell, "--to", str(tmp_path)],
                   cwd=ROOT, check=True, capture_output=True, timeout=300)
    totals = junctions_by_net((tmp_path / f"{cell}.spice").read_text())

    parameters = design.load("devices")[cell]
    size = devices.Size(parameters["w"], parameters["l"], parameters.get("fingers", 1))
    expected = devices.junction_geometry(size)
    assert set(totals) == {"d", "s"}
    assert totals["s"] == pytest.approx([expected["as"], expected["ps"]], rel=1e-3)
    assert totals["d"] == pytest.approx([expected["ad"], expected["pd"]], rel=1e-3)
