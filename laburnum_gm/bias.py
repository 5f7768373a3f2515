import tomllib
from dataclasses import dataclass, field

from laburnum_gm import design, resistor, spice
from laburnum_gm.devices import Size

PATH = design.ROOT / "design" / "bias.toml"
SIZE_TABLES = ("mn1", "mp1", "mp2", "gate_diode", "amp_tail", "amp_pair", "amp_load", "amp_mirror",
               "startup_sense", "startup_detect", "startup_switch")
NUMBERS = {
    "reference": {"K": int, "ib_units": int, "iref_units": int, "iref_nA": float, "ib_nA": float},
    "resistor": {"device": str, "ohms": float, "l": float, "segments": int, "segment_l": float},
    "mn2": {"units": int},
    "amplifier": {"ratio": int},
    "startup": {"kick_side": float},
    "compensation": {"unit_side": float, "d1_units": int, "d2_units": int},
    "tree": {"outputs": int},
}
SIZE_KEYS = {"device": str, "w": float, "l": float, "fingers": int}
KINDS = {str: "a string", int: "a whole number", float: "a number"}
SUPPLY = "vdd_bias"
CELLS = ("bias_reference", "bias_resistor", "bias_amplifier", "bias_startup", "bias_tree", "bias_compensation",
         "vdta_bias")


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


def amplifier(table):
    """Symmetric current-mirror OTA with nfet inputs: inp raises the current that out sinks, inn the current
    that it sources. The tail copies MN1 from inp."""
    ratio = table["amplifier"]["ratio"]
    cell = Cell("bias_amplifier", ("inp", "inn", "out", "vdd", "vss"))
    cell.items += [mos("MT", table["amp_tail"], "cs", "inp", "vss", "vss"),
                   mos("MA1", table["amp_pair"], "a1", "inp", "cs", "vss"),
                   mos("MA2", table["amp_pair"], "a2", "inn", "cs", "vss"),
                   mos("ML1", table["amp_load"], "a1", "a1", "vdd", "a1"),
                   mos("ML2", table["amp_load"], "a2", "a2", "vdd", "a2"),
                   mos("MC1", table["amp_load"], "n1", "a1", "vdd", "a1", ratio),
                   mos("MC2", table["amp_load"], "out", "a2", "vdd", "a2", ratio),
                   mos("MD1", table["amp_mirror"], "n1", "n1", "vss", "vss"),
                   mos("MD2", table["amp_mirror"], "out", "n1", "vss", "vss")]
    return cell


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
    cell = Cell("bias_tree", ("pg", *outputs, "vdd", "vss"))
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


def block(table):
    """vdta_bias on its cells, fed from vdd_bias."""
    outputs = tree_ports(table)
    cell = Cell("vdta_bias", (*outputs, SUPPLY, "vss"))
    cell.items += [Instance("xreference", "bias_reference", ("pg", "d1", "d2", "rt", SUPPLY, "vss")),
                   Instance("xresistor", "bias_resistor", ("rt", "vss")),
                   Instance("xamplifier", "bias_amplifier", ("d1", "d2", "pg", SUPPLY, "vss")),
                   Instance("xstartup", "bias_startup", ("pg", "d1", SUPPLY, "vss")),
                   Instance("xtree", "bias_tree", ("pg", *outputs, SUPPLY, "vss")),
                   Instance("xcompensation", "bias_compensation", ("d1", "d2", "vss"))]
    return cell


BUILDERS = {"bias_reference": reference, "bias_resistor": resistor_string, "bias_amplifier": amplifier,
            "bias_startup": startup, "bias_tree": tree, "bias_compensation": compensation, "vdta_bias": block}


def cell(name, table=None):
    if name not in BUILDERS:
        raise ValueError(f"unknown bias cell '{name}'; known: {', '.join(CELLS)}")
    return BUILDERS[name](table if table is not None else load())
