import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BLOCK_CELLS = ("input_pair", "nmos_mirror", "dtmos_nfet")   # cells beyond the stand-alone devices of devices.toml
PAIR_KEYS = ("device", "w", "l", "fingers")


def load(name):
    path = ROOT / "design" / f"{name}.toml"
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def cell_names():
    return [*load("devices"), *BLOCK_CELLS]


def check_pair(pair):
    missing = [key for key in PAIR_KEYS if key not in pair]
    if missing:
        raise ValueError(f"the input pair has no {', '.join(missing)} in design/vdta.toml [pair]")


def load_vdta():
    """design/vdta.toml with Ib of the reference mirror (bias.toml), not Ib of the gm target."""
    chosen = load("vdta")
    chosen["ota"]["ib_nA"] = load("bias")["reference"]["ib_nA"]
    return chosen
