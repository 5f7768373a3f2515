import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from laburnum_gm import spice

TERMINALS = ("d", "g", "s", "b")
DEVICES_PER_OTA = 9
OTAS = 2
DTMOS = (1, 2, 3, 4, 5)             # device numbers of one OTA whose gate is their body
DEVICE_NAME = re.compile(r"XM(\d+)(?:_\d+)?")
DUMMY_NAME = re.compile(r"XMD\d+")


@dataclass(frozen=True)
class Device:
    path: tuple                    # instance names from the top cell down
    model: str                     # kit device without its prefix
    nets: dict                     # d, g, s, b
    parameters: dict


@dataclass
class Subckt:
    ports: list
    lines: list


def logical_lines(text):
    """Lines with comments dropped and continuations joined."""
    joined = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise ValueError("the netlist begins with a continuation line")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def parse(text):
    """Every subcircuit of a SPICE netlist by name."""
    subckts, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise ValueError(f"subcircuit {current} has no .ends before {words[1]}")
            if len(words) < 2:
                raise ValueError(f"unreadable line '{line}'")
            current = words[1]
            subckts[current] = Subckt([word for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            if current is None:
                raise ValueError("a .ends without its .subckt")
            current = None
        elif keyword.startswith(".") or current is None:
            continue
        else:
            subckts[current].lines.append(words)
    if current is not None:
        raise ValueError(f"subcircuit {current} has no .ends")
    return subckts


def flatten(subckts, top, global_nets=()):
    """Every kit device below top, with its nets named from the top cell down ("xpair1/s" inside).

    A net of global_nets keeps its name in every subcircuit, port or not.
    """
    if top not in subckts:
        raise ValueError(f"the netlist has no subcircuit {top}")
    found = []

    def walk(name, nets, path, within):
        for words in subckts[name].lines:
            if not words[0].upper().startswith("X"):
                raise ValueError(f"element {words[0]} in {name} is not a kit device or a subcircuit")
            positional = [word for word in words[1:] if "=" not in word]
            parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            if not positional:
                raise ValueError(f"unreadable line '{' '.join(words)}' in {name}")
            *pins, model = positional
            local = [nets.get(pin, pin if pin in global_nets else "/".join([*path, pin])) for pin in pins]
            if model.startswith(spice.KIT_PREFIX):
                if len(local) != len(TERMINALS):
                    raise ValueError(f"{words[0]} in {name} has {len(local)} pins, not {len(TERMINALS)}")
                found.append(Device((*path, words[0]), model[len(spice.KIT_PREFIX):], dict(zip(TERMINALS, local)),
                                    {key.lower(): value for key, value in parameters.items()}))
            elif model in subckts:
                ports = subckts[model].ports
                if len(ports) != len(local):
                    raise ValueError(f"{words[0]} in {name} has {len(local)} pins, but {model} has {len(ports)} ports")
                if model in within:
                    raise ValueError(f"{words[0]} in {name} places {model} inside itself")
                walk(model, dict(zip(ports, local)), (*path, words[0]), (*within, model))
            else:
                raise ValueError(f"{words[0]} in {name} instantiates {model}, which is neither a kit device "
                                 "nor a subcircuit of the netlist")

    walk(top, {port: port for port in subckts[top].ports}, (), (top,))
    return found


def core_devices(text, top="vdta"):
    """M1 to M18 of the core, each as the list of its units or finger rows; dummies are left out.

    The OTA of a device is the digit that ends its top-level instance, and OTA 2 numbers its
    devices from M10, as the paper does.
    """
    grouped = {}
    for device in flatten(parse(text), top):
        if DUMMY_NAME.fullmatch(device.path[-1]):
            continue
        name = DEVICE_NAME.fullmatch(device.path[-1])
        ota = re.search(r"(\d+)$", device.path[0]) if len(device.path) > 1 else None
        if not name or not ota or not 1 <= int(ota.group(1)) <= OTAS:
            raise ValueError(f"device {'/'.join(device.path)} has no OTA and device number")
        number = int(name.group(1)) + DEVICES_PER_OTA * (int(ota.group(1)) - 1)
        grouped.setdefault(number, []).append(device)
    expected = set(range(1, DEVICES_PER_OTA * OTAS + 1))
    if set(grouped) != expected:
        extra = sorted(set(grouped) - expected)
        missing = sorted(expected - set(grouped))
        raise ValueError(f"{top} has {len(grouped)} devices, not {len(expected)}"
                         + (f"; missing {', '.join(f'M{n}' for n in missing)}" if missing else "")
                         + (f"; beyond M18: {', '.join(f'M{n}' for n in extra)}" if extra else ""))
    return {f"M{number}": grouped[number] for number in sorted(grouped)}


def is_dtmos(name):
    return (int(name[1:]) - 1) % DEVICES_PER_OTA + 1 in DTMOS


def totals(units):
    """Model, L, total W and finger count of one device over all its units."""
    models = {unit.model for unit in units}
    lengths = {float(unit.parameters["l"]) for unit in units}
    if len(models) != 1 or len(lengths) != 1:
        raise ValueError(f"{units[0].path[-1]} mixes models {sorted(models)} or lengths {sorted(lengths)}")
    fingers = sum(int(float(unit.parameters.get("nf", 1))) * int(float(unit.parameters.get("m", 1))) for unit in units)
    width = sum(float(unit.parameters["w"]) * int(float(unit.parameters.get("m", 1))) for unit in units)
    return models.pop(), lengths.pop(), round(width, 6), fingers


def table(grouped):
    rows = ["device  model          W (um)  L (um)  fingers  units  DTMOS"]
    for name, units in grouped.items():
        model, length, width, fingers = totals(units)
        rows.append(f"{name:<7} {model:<14} {width:>6g}  {length:>6g}  {fingers:>7}  {len(units):>5}  "
                    f"{'yes' if is_dtmos(name) else 'no'}")
    return "\n".join(rows) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Print M1 to M18 of the core from its xschem netlist.")
    parser.add_argument("netlist", help="the netlist of vdta")
    arguments = parser.parse_args()
    path = Path(arguments.netlist)
    if not path.is_file():
        sys.exit(f"{path} is missing: run make netlists")
    try:
        print(table(core_devices(path.read_text())), end="")
    except ValueError as error:
        sys.exit(f"{path}: {error}")


if __name__ == "__main__":
    main()
