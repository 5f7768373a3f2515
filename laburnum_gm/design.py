import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def load(name):
    path = ROOT / "design" / f"{name}.toml"
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def load_vdta():
    """design/vdta.toml with Ib of the reference mirror (bias.toml), not Ib of the gm target."""
    chosen = load("vdta")
    chosen["ota"]["ib_nA"] = load("bias")["reference"]["ib_nA"]
    return chosen
