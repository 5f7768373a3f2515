import tomllib
from dataclasses import dataclass, field

from laburnum_gm import design, resistor, spice
from laburnum_gm.sizing import GROUND_AMPLIFIERS as AMPLIFIER_TABLES, GROUND_SIZES, LOAD_BODIES, VB_AMPLIFIERS
from laburnum_gm.devices import Size

PATH = design.ROOT / "design" / "bias.toml"
GROUND_AMPLIFIERS = {amplifier: f"bias_{amplifier}" for amplifier in AMPLIFIER_TABLES}
SIZE_TABLES = ("mn1", "mp1", "mp2", "gate_diode", "amp_tail", "amp_pair", "amp_load", "amp_mirror",
               "startup_sense", "startup_detect", "startup_switch",
               *(f"ground_{name}" for name in GROUND_SIZES),
               *(f"ground_{amplifier}_{part}" for amplifier in GROUND_AMPLIFIERS
                 for part in ("tail", "pair", "load", "mirror")),
               "vb_unit", "vb_base_sink", "vb_input", "vb_diode",
               *(f"vb_{amplifier}_{part}" for amplifier, parts in VB_AMPLIFIERS.items() for part in parts))
NUMBERS = {
    "reference": {"K": int, "ib_units": int, "iref_units": int, "iref_nA": float, "ib_nA": float},
    "resistor": {"device": str, "ohms": float, "l": float, "segments": int, "segment_l": float},
    "mn2": {"units": int},
    "amplifier": {"ratio": int},
    "startup": {"kick_side": float},
    "compensation": {"unit_side": float, "d1_units": int, "d2_units": int},
    "tree": {"outputs": int},
    "ground": {"tail_miller_side": float, "pair_miller_side": float, "buffer_side": float, "output_units": int},
    **{f"ground_{amplifier}": {"skew": int, "load_body": str} for amplifier in GROUND_AMPLIFIERS},
    "vb": {"tail_side": float, "output_side": float, "tail_units": int},
    **{f"vb_{amplifier}": {"ratio": int} for amplifier in VB_AMPLIFIERS},
}
SIZE_KEYS = {"device": str, "w": float, "l": float, "fingers": int}
KINDS = {str: "a string", int: "a whole number", float: "a number"}
SUPPLY = "vdd_bias"
VB_PORTS = ("vb1", "vb2", "vb3", "vb4")
CELLS = ("bias_reference", "bias_resistor", "bias_amplifier", "bias_startup", "bias_tree", "bias_compensation",
         "bias_ground_sense", *GROUND_AMPLIFIERS.values(), "bias_ground_buffer", "bias_ground",
         "bias_vb_replica", "bias_vb_tail_amplifier", "bias_vb_output_amplifier", "bias_vb", "vdta_bias")


@dataclass(frozen=True)
class Mos:
    name: str
    device: str
    size: Size
    d: str
    g: str
    s: str
    b: str

    def nets(self):
        return {"d": self.d, "g": self.g, "s": self.s, "b": self.b}


@dataclass(frozen=True)
class Mim:
    name: str
    side: float
    top: str
    bottom: str


@dataclass(frozen=True)
class Resistor:
    name: str
    device: str
    length: float
    r0: str
    r1: str
    sub: str


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    nets: tuple


@dataclass
class Cell:
    name: str
    ports: tuple
    items: list = field(default_factory=list)


# LOADING
def check(table, where="design/bias.toml"):
    """The tables that the bias block is drawn from, each key present and of its type."""
    expected = {**NUMBERS, **{name: SIZE_KEYS for name in SIZE_TABLES}}
    for section, keys in expected.items():
        if not isinstance(table.get(section), dict):
            raise ValueError(f"{where} has no [{section}]")
        for key, kind in keys.items():
            if key not in table[section]:
                raise ValueError(f"{where} [{section}] has no {key}")
            value = table[section][key]
            allowed = (int, float) if kind is float else kind
            if isinstance(value, bool) or not isinstance(value, allowed):
                raise ValueError(f"{where} [{section}] {key} = {value!r} is not {KINDS[kind]}")
            if kind is not str and value <= 0:
                raise ValueError(f"{where} [{section}] {key} = {value!r} must be positive")
    for amplifier in GROUND_AMPLIFIERS:
        body = table[f"ground_{amplifier}"]["load_body"]
        if body not in LOAD_BODIES:
            raise ValueError(f"{where} [ground_{amplifier}] load_body = {body!r} is not one of {', '.join(LOAD_BODIES)}")
    if table["tree"]["outputs"] != len(VB_PORTS) // 2:
        raise ValueError(f"{where} [tree] outputs = {table['tree']['outputs']}, but each of the "
                         f"{len(VB_PORTS) // 2} vb sets takes one")
    try:
        drawn = resistor.segment_length(table["resistor"]["l"], table["resistor"]["segments"])
    except ValueError as error:
        raise ValueError(f"{where} [resistor]: {error}") from None
    if abs(drawn - table["resistor"]["segment_l"]) > 1e-6:
        raise ValueError(f"{where} [resistor] segment_l = {table['resistor']['segment_l']} um, but "
                         f"{table['resistor']['segments']} segments of L = {table['resistor']['l']} um are {drawn} um")
    return table


def load(path=PATH):
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except FileNotFoundError:
        raise FileNotFoundError(f"{path} is missing: run make sizing") from None
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path} is not valid TOML: {error}") from None
    return check(table, str(path))


def size(entry, units=1):
    """A size table, or units of it side by side."""
    one = spice.size_of(entry)
    return Size(one.w * units, one.l, one.fingers * units)


def mos(name, entry, d, g, s, b, units=1):
    return Mos(name, entry["device"], size(entry, units), d, g, s, b)


# CELLS
def reference(table):
    """MP1 and MP2 on the loop-driven pfet gate pg, the gate diode, MN1 and MN2 (K units of MN1)."""
    cell = Cell("bias_reference", ("pg", "d1", "d2", "rt", "vdd", "vss"))
    cell.items += [mos("MP1", table["mp1"], "d1", "pg", "vdd", "pg"),
                   mos("MP2", table["mp2"], "d2", "pg", "vdd", "pg"),
                   mos("MDG", table["gate_diode"], "pg", "pg", "vdd", "pg"),
                   mos("MN1", table["mn1"], "d1", "d1", "vss", "vss"),
                   mos("MN2", table["mn1"], "d2", "d1", "rt", "vss", table["mn2"]["units"])]
    return cell


def resistor_string(table):
    """R as equal straight segments in series from r0 to vss, each on the substrate at vss."""
    entry = table["resistor"]
    count = entry["segments"]
    nodes = ["r0", *[f"r{index}" for index in range(1, count)], "vss"]
    cell = Cell("bias_resistor", ("r0", "vss"))
    cell.items += [Resistor(f"R{index + 1}", entry["device"], entry["segment_l"], nodes[index], nodes[index + 1], "vss")
                   for index in range(count)]
    return cell


def mirror_amplifier(name, ports, tail_gate, parts, ratio=1, skew=2, body="gate", mirror_units=(1, 1)):
    """Symmetric current-mirror OTA with nfet inputs: inp raises the current that out sinks, inn the current
    that it sources. MC1 and MC2 are ratio times the loads, MA2 takes skew fingers for every 2 of MA1, and
    MD1 and MD2 are mirror_units of the mirror table."""
    pair = size(parts["pair"])
    wide_pair = Size(pair.w * skew / 2, pair.l, pair.fingers * skew // 2)
    device = parts["pair"]["device"]
    load = lambda name, d, g, units=1: mos(name, parts["load"], d, g, "vdd", g if body == "gate" else "vdd", units)
    cell = Cell(name, ports)
    cell.items += [mos("MT", parts["tail"], "cs", tail_gate, "vss", "vss"),
                   Mos("MA1", device, pair, "a1", "inp", "cs", "vss"),
                   Mos("MA2", device, wide_pair, "a2", "inn", "cs", "vss"),
                   load("ML1", "a1", "a1"), load("ML2", "a2", "a2"),
                   load("MC1", "n1", "a1", ratio), load("MC2", "out", "a2", ratio),
                   mos("MD1", parts["mirror"], "n1", "n1", "vss", "vss", mirror_units[0]),
                   mos("MD2", parts["mirror"], "out", "n1", "vss", "vss", mirror_units[1])]
    return cell


def amplifier(table):
    """The reference's loop amplifier, whose tail copies MN1 from inp."""
    parts = {part: table[f"amp_{part}"] for part in ("tail", "pair", "load", "mirror")}
    return mirror_amplifier("bias_amplifier", ("inp", "inn", "out", "vdd", "vss"), "inp", parts,
                            table["amplifier"]["ratio"])


def startup(table):
    """A copy of MP1 against a copy of MN1 on node x: while the MN1 side lags, x is high and MSU pulls pg
    to vss. CKICK lifts x with the supply ramp."""
    cell = Cell("bias_startup", ("pg", "d1", "vdd", "vss"))
    cell.items += [mos("MSY", table["startup_sense"], "x", "pg", "vdd", "pg"),
                   mos("MSN", table["startup_detect"], "x", "d1", "vss", "vss"),
                   mos("MSU", table["startup_switch"], "pg", "x", "vss", "vss"),
                   Mim("CKICK", table["startup"]["kick_side"], "x", "vdd")]
    return cell


def tree_ports(table):
    return tuple(f"ib{index + 1}" for index in range(table["tree"]["outputs"]))


def tree(table):
    """Ib = ib_units/iref_units of Iref: fingers of MP1 into an nfet diode of MN1's size, copied once for
    each output."""
    units = table["reference"]["ib_units"]
    outputs = tree_ports(table)
    cell = Cell("bias_tree", ("pg", "nb", *outputs, "vdd", "vss"))
    finger = spice.size_of(table["mp1"])
    cell.items.append(Mos("MB", table["mp1"]["device"], Size(finger.finger_width * units, finger.l, units),
                          "nb", "pg", "vdd", "pg"))
    cell.items.append(mos("MNB", table["mn1"], "nb", "nb", "vss", "vss"))
    cell.items += [mos(f"MO{index + 1}", table["mn1"], port, "nb", "vss", "vss")
                   for index, port in enumerate(outputs)]
    return cell


def compensation(table):
    """MIM units from each sensed drain to vss, so that the two drains carry the loop's low poles."""
    entry = table["compensation"]
    cell = Cell("bias_compensation", ("d1", "d2", "vss"))
    for node in ("d1", "d2"):
        cell.items += [Mim(f"C{node[1]}_{index + 1}", entry["unit_side"], node, "vss")
                       for index in range(entry[f"{node}_units"])]
    return cell


def ground_sense(table):
    """Replicas of the core's input branch on sense, and the margins that the clamp holds them to.

    The tail replica MRT feeds MRI and MRM at Ib/2, so p is the core's common source. The self-cascode
    MHB, MHT puts qh a margin below vdd. The second replica carries the self-cascode MSB, MSC on its
    common source p2, which puts q2 a margin below p2, to be held against its M7 drain d2.
    """
    cell = Cell("bias_ground_sense", ("sense", "nb", "vbt", "p", "qh", "d2", "q2", "vdd", "vss"))
    ground = lambda name: table[f"ground_{name}"]
    cell.items += [mos("MVR", ground("source"), "vbr", "vbr", "vdd", "vbr"),
                   mos("MVRS", ground("half_sink"), "vbr", "nb", "vss", "vss"),
                   mos("MVT", ground("source"), "vbt", "vbt", "vdd", "vbt"),
                   mos("MVTS", ground("half_sink"), "vbt", "nb", "vss", "vss")]

    # TAIL REPLICA AND MARGIN
    cell.items += [mos("MRT", ground("source"), "p", "vbr", "vdd", "vbr"),
                   mos("MRI", ground("input"), "d", "sense", "p", "sense"),
                   mos("MRM", ground("diode"), "d", "d", "vss", "vss"),
                   mos("MHD", ground("tail_bottom"), "gh", "gh", "vdd", "gh"),
                   mos("MHS", ground("quarter_sink"), "gh", "nb", "vss", "vss"),
                   mos("MHB", ground("tail_bottom"), "qh", "gh", "vdd", "gh"),
                   mos("MHT", ground("tail_top"), "vss", "gh", "qh", "gh")]

    # PAIR REPLICA AND MARGIN
    source = size(ground("source"))
    quarter = Size(source.w / 4, source.l, 1)
    cell.items += [mos("MST", ground("source"), "p2", "vbt", "vdd", "vbt"),
                   Mos("MSX", ground("source")["device"], quarter, "p2", "vbt", "vdd", "vbt"),
                   mos("MSI", ground("input"), "d2", "sense", "p2", "sense"),
                   mos("MSM", ground("diode"), "d2", "d2", "vss", "vss"),
                   mos("MSD", ground("pair_bottom"), "g2", "g2", "p2", "p2"),
                   mos("MSS", ground("small_sink"), "g2", "nb", "vss", "vss"),
                   mos("MSB", ground("pair_bottom"), "q2", "g2", "p2", "p2"),
                   mos("MSC", ground("pair_top"), "vss", "g2", "q2", "p2")]
    return cell


def ground_amplifier(table, amplifier):
    """A clamp amplifier or the centre follower, its tail on nb. MD2 takes skew fingers for every 2 of MD1."""
    prefix = f"ground_{amplifier}"
    skew = table[prefix]["skew"]
    parts = {part: table[f"{prefix}_{part}"] for part in ("tail", "pair", "load", "mirror")}
    return mirror_amplifier(GROUND_AMPLIFIERS[amplifier], ("inp", "inn", "out", "nb", "vdd", "vss"), "nb", parts,
                            skew=skew, body=table[prefix]["load_body"], mirror_units=(2, skew))


def ground_buffer(table):
    """Two-stage follower of t into out, with its inverting input fb apart so that the loop can be opened.
    The first stage is the core's input branch at half its width, the second a sink against 2·Ib."""
    ground = lambda name: table[f"ground_{name}"]
    cell = Cell("bias_ground_buffer", ("t", "fb", "out", "vbt", "vdd", "vss"))
    cell.items += [mos("MBT", ground("source"), "cb", "vbt", "vdd", "vbt"),
                   mos("MB1", ground("buffer_pair"), "x1", "t", "cb", "t"),
                   mos("MB2", ground("buffer_pair"), "x2", "fb", "cb", "fb"),
                   mos("MBM1", ground("buffer_mirror"), "x2", "x2", "vss", "vss"),
                   mos("MBM2", ground("buffer_mirror"), "x1", "x2", "vss", "vss"),
                   mos("MBO", ground("buffer_sink"), "out", "x1", "vss", "vss"),
                   mos("MBP", ground("source"), "out", "vbt", "vdd", "vbt", table["ground"]["output_units"]),
                   Mim("CC", table["ground"]["buffer_side"], "x1", "out")]
    return cell


def ground(table):
    """agnd: the buffer follows the clamp node t, which the centre follower holds at centre unless a
    clamp amplifier pulls it away to keep a replica's tail or pair at its margin. The replicas' gates
    (sense) and the buffer's inverting input (fb) are ports, which vdta_bias ties to t and agnd, so
    that a bench can open either loop. t is a port too, the vb loops' reference."""
    cell = Cell("bias_ground", ("centre", "agnd", "t", "sense", "fb", "nb", "vdd", "vss"))
    cell.items += [Instance("xsense", "bias_ground_sense", ("sense", "nb", "vbt", "p", "qh", "d2", "q2", "vdd", "vss")),
                   Instance("xtail", "bias_tail_clamp", ("qh", "p", "yh", "nb", "vdd", "vss")),
                   Instance("xpair", "bias_pair_clamp", ("d2", "q2", "yl", "nb", "vdd", "vss")),
                   Instance("xcentre", "bias_centre", ("t", "centre", "t", "nb", "vdd", "vss")),
                   Instance("xbuffer", "bias_ground_buffer", ("t", "fb", "agnd", "vbt", "vdd", "vss")),
                   mos("MH", table["ground_pull_down"], "t", "yh", "vss", "vss"),
                   mos("ML", table["ground_pull_up"], "t", "yl", "vdd", "vdd"),
                   Mim("CH", table["ground"]["tail_miller_side"], "yh", "t"),
                   Mim("CL", table["ground"]["pair_miller_side"], "yl", "t"),
                   Mim("CKH", table["ground"]["tail_miller_side"], "yh", "vss"),
                   Mim("CKL", table["ground"]["pair_miller_side"], "yl", "vdd")]
    return cell


def vb_replica(table):
    """Half of an OTA of the core on ref: tail units at Ib on qt, where the tree's sink draws Ib, and
    one unit of the tail feeding one input device and M7, whose copy meets one output unit at zr."""
    unit, units = table["vb_unit"], table["vb"]["tail_units"]
    cell = Cell("bias_vb_replica", ("ref", "vb_out", "vb_tail", "qt", "p", "zr", "vdd", "vss"))
    cell.items += [mos("MQ", unit, "qt", "vb_tail", "vdd", "vb_tail", units),
                   mos("MRT", unit, "p", "vb_tail", "vdd", "vb_tail"),
                   mos("MRI", table["vb_input"], "d", "ref", "p", "ref"),
                   mos("MRM", table["vb_diode"], "d", "d", "vss", "vss"),
                   mos("MRC", table["vb_diode"], "zr", "d", "vss", "vss"),
                   mos("MRO", unit, "zr", "vb_out", "vdd", "vb_out")]
    return cell


def vb_tail_amplifier(table):
    """The tail loop's amplifier, its tail on nb."""
    parts = {part: table[f"vb_tail_amplifier_{part}"] for part in VB_AMPLIFIERS["tail_amplifier"]}
    return mirror_amplifier("bias_vb_tail_amplifier", ("inp", "inn", "out", "nb", "vdd", "vss"), "nb", parts,
                            table["vb_tail_amplifier"]["ratio"])


def vb_output_amplifier(table):
    """DTMOS pfet pair on a tail unit at vbt, nfet diode loads, and ratio times the inp side's load as a
    sink at out: inp rising lowers that sink."""
    part = lambda name: table[f"vb_output_amplifier_{name}"]
    ratio = table["vb_output_amplifier"]["ratio"]
    cell = Cell("bias_vb_output_amplifier", ("inp", "inn", "out", "vbt", "vdd", "vss"))
    cell.items += [mos("MOT", table["vb_unit"], "co", "vbt", "vdd", "vbt"),
                   mos("MO1", part("pair"), "o1", "inp", "co", "inp"),
                   mos("MO2", part("pair"), "o2", "inn", "co", "inn"),
                   mos("MN1", part("mirror"), "o1", "o1", "vss", "vss"),
                   mos("MN2", part("mirror"), "o2", "o2", "vss", "vss"),
                   mos("MX", part("mirror"), "out", "o1", "vss", "vss", ratio)]
    return cell


def vb(table):
    """vb_tail and vb_out of one OTA, each a diode-connected unit whose current an amplifier sets.

    The tail amplifier holds qt, the drain of the tail units at Ib, at the replica's common source p,
    on top of the base sink MB. The output amplifier holds the replica's output zr at ref. The
    amplifiers' inputs (tail_in, out_in) are ports, which vdta_bias ties to qt and zr, so that a bench
    can open either loop.
    """
    unit, entry = table["vb_unit"], table["vb"]
    cell = Cell("bias_vb", ("ref", "vb_out", "vb_tail", "qt", "tail_in", "zr", "out_in", "nb", "vdd", "vss"))
    cell.items += [Instance("xreplica", "bias_vb_replica", ("ref", "vb_out", "vb_tail", "qt", "p", "zr", "vdd", "vss")),
                   Instance("xtail", "bias_vb_tail_amplifier", ("p", "tail_in", "vb_tail", "nb", "vdd", "vss")),
                   Instance("xoutput", "bias_vb_output_amplifier", ("out_in", "ref", "vb_out", "vb_tail", "vdd", "vss")),
                   mos("MDT", unit, "vb_tail", "vb_tail", "vdd", "vb_tail"),
                   mos("MDO", unit, "vb_out", "vb_out", "vdd", "vb_out"),
                   mos("MB", table["vb_base_sink"], "vb_tail", "nb", "vss", "vss"),
                   Mim("CQ", entry["tail_side"], "qt", "vss"),
                   Mim("CZ", entry["output_side"], "zr", "vss")]
    return cell


def block(table):
    """vdta_bias on its cells, fed from vdd_bias. Each of the tree's outputs draws Ib from the tail
    replica of one vb set.

    The agnd replicas sense t, the node that the vb loops take as their reference. Sensing agnd, they
    let the block latch with the core on agnd at ss and sf, 0 C: the core sank more than the buffer
    sources, agnd sat near vss, the clamps saw room and left t at the centre, and the vb loops, set
    for an input at t, kept the core's sources too weak to lift agnd.
    """
    outputs = tree_ports(table)
    cell = Cell("vdta_bias", (*VB_PORTS, "agnd", "centre", SUPPLY, "vss"))
    cell.items += [Instance("xreference", "bias_reference", ("pg", "d1", "d2", "rt", SUPPLY, "vss")),
                   Instance("xresistor", "bias_resistor", ("rt", "vss")),
                   Instance("xamplifier", "bias_amplifier", ("d1", "d2", "pg", SUPPLY, "vss")),
                   Instance("xstartup", "bias_startup", ("pg", "d1", SUPPLY, "vss")),
                   Instance("xtree", "bias_tree", ("pg", "nb", *outputs, SUPPLY, "vss")),
                   Instance("xcompensation", "bias_compensation", ("d1", "d2", "vss")),
                   Instance("xground", "bias_ground", ("centre", "agnd", "t", "t", "agnd", "nb", SUPPLY, "vss"))]
    for index, output in enumerate(outputs):
        vb_out, vb_tail = VB_PORTS[2 * index:2 * index + 2]
        zr = f"zr{index + 1}"
        cell.items.append(Instance(f"xvb{index + 1}", "bias_vb",
                                   ("t", vb_out, vb_tail, output, output, zr, zr, "nb", SUPPLY, "vss")))
    return cell


BUILDERS = {"bias_reference": reference, "bias_resistor": resistor_string, "bias_amplifier": amplifier,
            "bias_startup": startup, "bias_tree": tree, "bias_compensation": compensation,
            "bias_ground_sense": ground_sense, "bias_ground_buffer": ground_buffer, "bias_ground": ground,
            "bias_vb_replica": vb_replica, "bias_vb_tail_amplifier": vb_tail_amplifier,
            "bias_vb_output_amplifier": vb_output_amplifier, "bias_vb": vb, "vdta_bias": block}
BUILDERS.update({cell: lambda table, amplifier=amplifier: ground_amplifier(table, amplifier)
                 for amplifier, cell in GROUND_AMPLIFIERS.items()})


def cell(name, table=None):
    if name not in BUILDERS:
        raise ValueError(f"unknown bias cell '{name}'; known: {', '.join(CELLS)}")
    return BUILDERS[name](table if table is not None else load())
