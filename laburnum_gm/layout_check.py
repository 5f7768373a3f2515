import argparse
import sys
from collections import Counter, defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from laburnum_gm import design, netlist, spice, tech

SUPPLIES = {"vdd", "vss", "vdd_bias"}
SUBSTRATE = "vss"                  # the substrate's net, in the layout and in the netlists
KIT_MOS = spice.KIT_PREFIX
DRAWN = ("dnwell", "nwell", "diff", "tap", "poly", "licon", "li", "mcon", "met1", "via", "met2", "via2", "met3",
         "nsdm", "psdm")
STACK = ("licon", "li", "mcon", "met1", "via", "met2", "via2", "met3")


class CheckError(Exception):
    pass


@dataclass
class Report:
    cell: str
    rings: Counter = None          # closed rings around every gate, by implant
    dtmos_wells: int = 0
    tied: int = 0
    ordinary: int = 0
    schematic: int = None
    failures: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.failures

    def fail(self, message):
        if message not in self.failures:
            self.failures.append(message)

    def line(self):
        """Cell, verdict and counts, the verdict first so that a failure reads as 'cell: fail (reason)'."""
        parts = ["pass" if self.passed else "fail (" + ", ".join(self.failures) + ")"]
        if self.rings is not None:
            kinds = ", ".join(f"{kind} {self.rings[kind]}" for kind in ("p+", "n+") if self.rings[kind])
            total = sum(self.rings.values())
            parts.append(plural(total, "guard ring") + (f" ({kinds})" if kinds else ""))
            parts.append(plural(self.dtmos_wells, "DTMOS well"))
            parts.append(plural(self.tied, "DTMOS device") + " tied")
            parts.append(plural(self.ordinary, "ordinary device"))
        if self.schematic is not None:
            parts.append(f"schematic {self.schematic}")
        return f"{self.cell}: " + ", ".join(parts)


def plural(count, noun):
    return f"{count} {noun}" + ("" if count == 1 else "s")


# READING

def read_layout(path):
    """The flattened top cell of a GDS that holds exactly one."""
    if not path.is_file():
        raise CheckError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"cannot read {path} ({str(error).splitlines()[0]})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{path} holds {len(tops)} top cells, not one")
    top = tops[0]
    top.flatten(-1, True)
    return layout, top


def netlist_devices(path, cell):
    """(model, d, g, s, b) of every kit MOS in the subcircuit cell of an xschem netlist and in the
    subcircuits below it, with inner nets named by their instance path and the supplies global."""
    if not path.is_file():
        raise CheckError(f"no netlist at {path}")
    try:
        text = path.read_bytes().decode("utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"cannot read {path} as a netlist ({error.__class__.__name__})") from None
    try:
        devices = netlist.flatten(netlist.parse(text), cell, global_nets=SUPPLIES)
    except ValueError as error:
        raise CheckError(f"{path}: {error}") from None
    found = [(KIT_MOS + device.model, *(device.nets[terminal] for terminal in netlist.TERMINALS))
             for device in devices if "fet" in device.model]
    if not found:
        raise CheckError(f"{path} holds no kit MOS in {cell}")
    return found


def is_dtmos(gate_names, body_names):
    """The one rule of both sides: the gate is the body, and the body is no supply."""
    return bool(gate_names & body_names) and not body_names & SUPPLIES


def schematic_dtmos(devices):
    """Count of the merged DTMOS devices of a netlist."""
    merged = {(model, g, b, frozenset((d, s))) for model, d, g, s, b in devices}
    return sum(1 for model, g, b, _ in merged if is_dtmos({g}, {b}))


# GUARD RINGS

def hole_region(polygon, index):
    return db.Region(db.Polygon(list(polygon.each_point_hole(index))))


def sides_around(polygon, frame):
    """How many sides of the box frame the polygon runs along for the whole length of that side."""
    shape = db.Region(polygon)
    outer = polygon.bbox()
    sides = (
        (outer.left < frame.left, db.Box(outer.left, frame.bottom, frame.left, frame.top), "y"),
        (outer.bottom < frame.bottom, db.Box(frame.left, outer.bottom, frame.right, frame.bottom), "x"),
        (outer.right > frame.right, db.Box(frame.right, frame.bottom, outer.right, frame.top), "y"),
        (outer.top > frame.top, db.Box(frame.left, frame.top, frame.right, outer.top), "x"),
    )
    covered = 0
    for beyond, strip, along in sides:
        # db.Box sorts its corners, so a side the polygon does not pass would still give a strip
        if not beyond:
            continue
        # each piece beside the frame casts its extent onto the side
        shadow = db.Region()
        for piece in (shape & db.Region(strip)).each():
            extent = piece.bbox()
            if along == "y":
                shadow.insert(db.Box(strip.left, extent.bottom, strip.right, extent.top))
            else:
                shadow.insert(db.Box(extent.left, strip.bottom, extent.right, strip.top))
        if (db.Region(strip) - shadow).is_empty():
            covered += 1
    return covered


def check_rings(shapes, gates, report):
    """Closed tap loops around gates, by implant. The p+ ones in the substrate are guard rings, and
    every gate must lie inside one of them. A core of several cells has one ring in each.

    Returns the loops, so that their nets can be read once the netlist is extracted.
    """
    kinds = Counter()
    loops = []
    open_rings = 0
    frame = gates.bbox()
    guarded = db.Region()
    for polygon in shapes["tap"].each():
        if polygon.holes():
            holes = db.Region()
            for index in range(polygon.holes()):
                holes += hole_region(polygon, index)
            if not gates.is_empty() and gates.inside(holes).is_empty():
                continue
            ring = db.Region(polygon)
            if (ring - shapes["psdm"]).is_empty() and (ring & shapes["nwell"]).is_empty():
                kinds["p+"] += 1
                loops.append(("p+", polygon))
                guarded += holes
            elif (ring - shapes["nsdm"]).is_empty():
                kinds["n+"] += 1
                loops.append(("n+", polygon))
            else:
                report.fail("guard ring not under one implant")
            if (ring & shapes["licon"]).is_empty():
                report.fail("guard ring without contacts")
        elif not gates.is_empty() and frame.inside(polygon.bbox()) and sides_around(polygon, frame) >= 3:
            open_rings += 1
    report.rings = kinds
    outside = gates.not_inside(guarded).count()
    if open_rings:
        report.fail(f"{plural(open_rings, 'open guard ring')} around the devices")
    elif not kinds["p+"]:
        report.fail("no guard ring")
    elif outside:
        report.fail(f"{plural(outside, 'gate')} outside every guard ring")
    return loops


def isolated_pwells(nwell, dnwell):
    """Parts of deep n-well outside the n-well that an n-well ring closes, and the parts it does not."""
    candidates = dnwell - nwell
    return candidates.inside(nwell.hulls()), candidates.not_inside(nwell.hulls())


# DEVICES AND WELLS

@dataclass(frozen=True)
class Device:
    kind: str
    gate: int                      # cluster ids of the nets
    bulk: int
    channel: frozenset


def extract(layout, top):
    """The netlist of the flat top cell with pfets, nfets on isolated p-wells and nfets on the substrate."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    drawn = {name: l2n.make_polygon_layer(tech.layer(layout, name), name) for name in DRAWN}
    labels = l2n.make_text_layer(tech.layer(layout, "met1_label"), "met1_label")
    poly = drawn["poly"]
    nwell = drawn["nwell"]
    pwell, _ = isolated_pwells(nwell, drawn["dnwell"])
    bulk = l2n.make_layer("bulk")
    ndiff = (drawn["diff"] & drawn["nsdm"]) - nwell
    ptap = drawn["tap"] & drawn["psdm"]
    derived = {
        "pwell": pwell,
        "pdiff": drawn["diff"] & drawn["psdm"] & nwell,
        "ndiff_isolated": ndiff & pwell,
        "ndiff_substrate": ndiff - drawn["dnwell"],
        "ntap": drawn["tap"] & drawn["nsdm"],
        "ptap_isolated": ptap & pwell,
        "ptap_substrate": ptap - drawn["dnwell"] - nwell,
    }
    for name, region in derived.items():
        l2n.register(region, name)

    # DEVICES
    junctions = []
    for kind, diffusion, well in (("pfet", "pdiff", nwell), ("nfet_isolated", "ndiff_isolated", pwell),
                                  ("nfet", "ndiff_substrate", bulk)):
        gates = derived[diffusion] & poly
        junction = derived[diffusion] - gates
        l2n.register(junction, f"{diffusion}_junction")
        l2n.register(gates, f"{diffusion}_gate")
        extractor = db.DeviceExtractorMOS4Transistor(kind)
        l2n.extract_devices(extractor, {"SD": junction, "G": gates, "P": poly, "W": well})
        junctions.append(junction)

    # CONNECTIVITY
    conductors = [drawn[name] for name in ("poly", *STACK, "nwell", "dnwell")]
    conductors += [derived[name] for name in ("pwell", "ntap", "ptap_isolated", "ptap_substrate")] + junctions
    for layer in conductors:
        l2n.connect(layer)
    for lower, upper in zip(STACK, STACK[1:]):
        l2n.connect(drawn[lower], drawn[upper])
    for layer in [poly, derived["ntap"], derived["ptap_isolated"], derived["ptap_substrate"], *junctions]:
        l2n.connect(layer, drawn["licon"])
    l2n.connect(derived["ntap"], nwell)
    l2n.connect(nwell, drawn["dnwell"])
    l2n.connect(derived["ptap_isolated"], pwell)
    l2n.connect(drawn["met1"], labels)
    # the substrate gets a name of its own, so that only a label makes it vss
    l2n.connect_global(derived["ptap_substrate"], "substrate")
    l2n.connect_global(bulk, "substrate")
    l2n.extract_netlist()
    return l2n, derived


def net_names(net):
    return set(net.name.split(",")) if net.name else set()


def flat_shapes(layout, top):
    return {name: db.Region(top.begin_shapes_rec(tech.layer(layout, name))).merged() for name in DRAWN}


def check_gates(shapes, gates, report):
    """Fail gates that no extractor takes, under no implant or both, or in a well of the wrong kind."""
    implants = shapes["psdm"] | shapes["nsdm"]
    checks = (
        (gates - implants, "gate without an implant"),
        (gates & shapes["psdm"] & shapes["nsdm"], "gate under both implants"),
        ((gates & shapes["psdm"]) - shapes["nwell"], "pfet gate outside an n-well"),
        (gates & shapes["nsdm"] & shapes["nwell"], "nfet gate in an n-well"),
    )
    for found, message in checks:
        if not found.is_empty():
            report.fail(message)


def check_ring_nets(l2n, derived, loops, report):
    """A p+ guard ring must be on vss and an n+ ring on a supply, read through their contacts to the labels."""
    for kind, polygon in loops:
        inside = polygon.decompose_trapezoids()[0].bbox().center()
        layer = derived["ptap_substrate"] if kind == "p+" else derived["ntap"]
        net = l2n.probe_net(layer, inside)
        found = net_names(net) if net is not None else set()
        if kind == "p+" and SUBSTRATE not in found:
            report.fail(f"guard ring not tied to {SUBSTRATE}")
        elif kind == "n+" and not found & SUPPLIES:
            report.fail("n+ ring not tied to a supply")


def check_devices(layout, top, shapes, gates, loops, report):
    l2n, derived = extract(layout, top)
    check_ring_nets(l2n, derived, loops, report)
    circuit = next(l2n.netlist().each_circuit_top_down())
    closed, open_wells = isolated_pwells(shapes["nwell"], shapes["dnwell"])
    if not open_wells.is_empty():
        report.fail("deep n-well not closed by an n-well ring")
    wells = {
        "pfet": list(shapes["nwell"].each()),
        "nfet_isolated": list(closed.each()),
    }
    dbu = layout.dbu

    # DEVICES BY WELL
    # A well is one polygon, not one net, because separate wells may be tied to one net.
    members = defaultdict(set)
    bulks = {}
    names = {}
    extracted = 0
    for device in circuit.each_device():
        extracted += 1
        kind = device.device_class().name
        nets = {terminal.name: device.net_for_terminal(terminal.id())
                for terminal in device.device_class().terminal_definitions()}
        for net in nets.values():
            names[net.cluster_id] = net_names(net)
        # parallel devices, and the fingers of one row, become one
        merged = Device(kind, nets["G"].cluster_id, nets["B"].cluster_id,
                        frozenset((nets["S"].cluster_id, nets["D"].cluster_id)))
        if kind == "nfet":
            members["substrate"].add(merged)
            continue
        centre = device.trans.disp
        point = db.Point(round(centre.x / dbu), round(centre.y / dbu))
        owners = [index for index, polygon in enumerate(wells[kind]) if polygon.inside(point)]
        if not owners:
            report.fail("device in no well")
            continue
        members[(kind, owners[0])].add(merged)
        bulks[(kind, owners[0])] = merged.bulk
    if gates.is_empty():
        report.fail("no devices")
    elif extracted != gates.count():
        report.fail(f"{plural(extracted, 'device')} extracted from {plural(gates.count(), 'gate')}")

    # WELLS
    tied = set()
    ordinary = set(members.pop("substrate", ()))
    for well, found in members.items():
        well_net = bulks[well]
        if names[well_net] & SUPPLIES:
            ordinary |= found
        elif len(found) > 1:
            report.fail(f"well shared by {len(found)} DTMOS devices")
        elif {device.gate for device in found} == {well_net}:
            report.dtmos_wells += 1
            tied |= found
        else:
            report.fail("DTMOS device without its tie")
    report.tied = len(tied)
    report.ordinary = len(ordinary)


# CELLS

def check(cell, gds_folder, spice_folder):
    report = Report(cell)
    try:
        layout, top = read_layout(Path(gds_folder) / f"{cell}.gds")
    except CheckError as error:
        report.fail(str(error))
    else:
        shapes = flat_shapes(layout, top)
        gates = (shapes["poly"] & shapes["diff"]).merged()
        loops = check_rings(shapes, gates, report)
        check_gates(shapes, gates, report)
        check_devices(layout, top, shapes, gates, loops, report)

    try:
        report.schematic = schematic_dtmos(netlist_devices(Path(spice_folder) / f"{cell}.spice", cell))
    except CheckError as error:
        report.fail(str(error))
    if report.rings is not None and report.schematic is not None and report.schematic != report.tied:
        report.fail(f"schematic {plural(report.schematic, 'DTMOS device')} against {report.tied} tied")
    return report


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Check the guard rings and DTMOS well ties of laburnum_gm's cells.")
    parser.add_argument("cells", nargs="*", help="cell names (default: every cell)")
    parser.add_argument("--gds", default="build/gds", help="folder of CELL.gds")
    parser.add_argument("--spice", default="build/spice", help="folder of the xschem netlists CELL.spice")
    arguments = parser.parse_args(arguments)
    passed = True
    for cell in arguments.cells or design.cell_names():
        report = check(cell, arguments.gds, arguments.spice)
        print(report.line(), flush=True)
        passed &= report.passed
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
