import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def load(name):
    path = ROOT / "design" / f"{name}.toml"
    with open(path, "rb") as handle:
        return tomllib.load(handle)
