import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BLOCK_CELLS = ("input_pair", "nmos_mirror", "ota_sources", "dtmos_nfet", "vdta")   # beyond the stand-alone devices of devices.toml
GENERATED = ("vdta", "bias")                                # written by make sizing
SIZE_KEYS = ("device", "w", "l", "fingers")


def load(name):
    path = ROOT / "design" / f"{name}.toml"
    if not path.is_file():
        remedy = ": run make sizing" if name in GENERATED else ""
        raise FileNotFoundError(f"design/{name}.toml is missing{remedy}")
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def cell_names():
    """Cells with a layout."""
    return [*load("devices"), *BLOCK_CELLS]


def check_keys(table, section, what, keys=SIZE_KEYS):
    missing = [key for key in keys if key not in table]
    if missing:
        raise ValueError(f"{what} has no {', '.join(missing)} in design/vdta.toml [{section}]")


def check_pair(pair):
    check_keys(pair, "pair", "the input pair")


def load_vdta():
    """design/vdta.toml with Ib of the reference mirror (bias.toml), not Ib of the gm target."""
    chosen = load("vdta")
    chosen["ota"]["ib_nA"] = load("bias")["reference"]["ib_nA"]
    return chosen
