import argparse
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from laburnum_gm import design, layout_check, tech

LIMITS = design.ROOT / "signoff" / "vdta.limits.toml"
WIRING_SHARE_MIN = 0.10            # of the core's box, left free of cells for the wiring between them
CHANNEL = 1.5                      # between the guard rings of neighbouring rows, in um
# Rows from the top of the core. OTA 2 is OTA 1 mirrored about the middle, so the two pairs meet
# there. Flipped rows are mirrored top to bottom: the track bands of each mirror and its pair
# face each other, so dp and dn are the shortest nets between cells, and each sources row's
# band faces its mirror for z and zb.
# Every row is centred on its matched tracks, whose label sits at their middle, so that wires
# placed in pairs about that axis see mirrored neighbours in every row.
AXIS_LABELS = {"input_pair": "dp", "nmos_mirror": "dp", "ota_sources": "z"}
ROWS = (
    ("xsources1", "ota_sources", True),
    ("xmirror1", "nmos_mirror", True),
    ("xpair1", "input_pair", False),
    ("xpair2", "input_pair", True),
    ("xmirror2", "nmos_mirror", False),
    ("xsources2", "ota_sources", False),
)


@dataclass(frozen=True)
class Placement:
    instance: str
    cell: str
    x: float                       # lower left corner of the cell's box in the core, in um
    y: float
    width: float
    height: float
    flipped: bool

    @property
    def area(self):
        return self.width * self.height

    @property
    def right(self):
        return self.x + self.width

    @property
    def top(self):
        return self.y + self.height


@dataclass
class Floorplan:
    placements: list
    axis: float = 0.0              # x of the rows' common axis

    @property
    def width(self):
        return max(item.right for item in self.placements) - min(item.x for item in self.placements)

    @property
    def height(self):
        return max(item.top for item in self.placements) - min(item.y for item in self.placements)

    @property
    def area(self):
        return self.width * self.height

    @property
    def cell_area(self):
        return sum(item.area for item in self.placements)

    @property
    def wiring_share(self):
        return 1 - self.cell_area / self.area


def cell_box(path):
    """Width and height of the one top cell of a GDS, in um."""
    _, top = layout_check.read_layout(Path(path))
    box = top.dbbox()
    if box.empty():
        raise ValueError(f"{path} draws nothing")
    return round(box.width(), 6), round(box.height(), 6)


def cell_axis(path, text):
    """Distance of the met1 label text from the left edge of the cell's box, in um."""
    layout, top = layout_check.read_layout(Path(path))
    labels = top.shapes(layout.layer(*tech.LAYERS["met1_label"]))
    found = [shape.dtext.x for shape in labels.each() if shape.is_text() and shape.text_string == text]
    if len(found) != 1:
        raise ValueError(f"{path} has {len(found)} met1 labels '{text}', not one")
    return round(found[0] - top.dbbox().left, 6)


def check_overlaps(placements):
    for index, first in enumerate(placements):
        for second in placements[index + 1:]:
            apart = (first.right <= second.x + 1e-9 or second.right <= first.x + 1e-9
                     or first.top <= second.y + 1e-9 or second.top <= first.y + 1e-9)
            if not apart:
                raise ValueError(f"{first.instance} and {second.instance} overlap")


def plan(boxes, rows=ROWS, channel=CHANNEL, axes=None):
    """Stack the rows, the first on top, on one vertical axis, with a channel between neighbours.

    boxes maps each cell to its (width, height) in um, and axes to the distance of its axis from
    the left edge of its box. A cell without an axis is centred.
    """
    missing = sorted({cell for _, cell, _ in rows} - set(boxes))
    if missing:
        raise ValueError(f"no box for cell {', '.join(missing)}")
    axes = axes or {}
    unknown = sorted(set(axes) - {cell for _, cell, _ in rows})
    if unknown:
        raise ValueError(f"an axis for {', '.join(unknown)}, which no row holds")
    for cell in {cell for _, cell, _ in rows}:
        width, height = boxes[cell]
        if width <= 0 or height <= 0:
            raise ValueError(f"cell {cell} has an empty box of {width:g} x {height:g} um")
        if not 0 <= axes.get(cell, 0) <= width:
            raise ValueError(f"the axis of cell {cell} lies {axes[cell]:g} um from its left edge, outside its box")
    # on the grid, so that a cell whose axis falls between two grid points is placed the same
    # from its drawn ports and from its labels in the GDS
    offsets = {cell: tech.snap(axes.get(cell, boxes[cell][0] / 2)) for _, cell, _ in rows}
    axis = max(offsets.values())

    placements = []
    y = 0.0
    for instance, cell, flipped in reversed(rows):
        width, height = boxes[cell]
        x = round(axis - offsets[cell], 6)
        placements.insert(0, Placement(instance, cell, x, y, width, height, flipped))
        y = round(y + height + channel, 6)
    check_overlaps(placements)
    return Floorplan(placements, axis)


def area_limit(path=LIMITS):
    """The maximum of the specification's area row, in um2."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no specification at {path}")
    with open(path, "rb") as handle:
        limits = tomllib.load(handle)
    rows = [row for row in limits.get("spec", []) if row.get("name") == "area"]
    if len(rows) != 1 or not isinstance(rows[0].get("max"), (int, float)):
        raise ValueError(f"{path} has no single area row with a maximum")
    return float(rows[0]["max"])


def failures(floorplan, limit):
    found = []
    if floorplan.area > limit:
        found.append(f"core area {floorplan.area:.1f} um2 is over the area row's {limit:g} um2")
    if floorplan.wiring_share < WIRING_SHARE_MIN:
        found.append(f"wiring share {100 * floorplan.wiring_share:.2f} % is under {100 * WIRING_SHARE_MIN:g} %")
    return found


def report(floorplan, limit):
    lines = ["instance,cell,x_um,y_um,width_um,height_um,area_um2,flipped"]
    for item in floorplan.placements:
        lines.append(f"{item.instance},{item.cell},{item.x:.3f},{item.y:.3f},{item.width:.3f},{item.height:.3f},"
                     f"{item.area:.1f},{'yes' if item.flipped else 'no'}")
    lines.append(f"core,vdta,0.000,0.000,{floorplan.width:.3f},{floorplan.height:.3f},{floorplan.area:.1f},")
    lines.append(f"# cells {floorplan.cell_area:.1f} um2, wiring share {100 * floorplan.wiring_share:.1f} %, "
                 f"area row {limit:g} um2, core at {100 * floorplan.area / limit:.1f} % of it")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Place the cells of the VDTA core by their drawn boxes.")
    parser.add_argument("--gds", default="build/gds", help="folder of the cells' GDS")
    parser.add_argument("--out", help="write the table here as well")
    arguments = parser.parse_args()
    cells = sorted({cell for _, cell, _ in ROWS})
    paths = {cell: Path(arguments.gds) / f"{cell}.gds" for cell in cells}
    boxes = {cell: cell_box(paths[cell]) for cell in cells}
    axes = {cell: cell_axis(paths[cell], AXIS_LABELS[cell]) for cell in cells}
    limit = area_limit()
    floorplan = plan(boxes, axes=axes)
    text = report(floorplan, limit)
    print(text, end="")
    if arguments.out:
        Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
        Path(arguments.out).write_text(text)
    found = failures(floorplan, limit)
    for message in found:
        print(f"floorplan: {message}", file=sys.stderr)
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
