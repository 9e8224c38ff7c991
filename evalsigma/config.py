import tomllib

from .cells import ROOT

GRIDS = ROOT / "config" / "grids.toml"


def grids():
    return tomllib.loads(GRIDS.read_text())


def indexes(header, kind):
    """Table indexes of kind (delay or constraint): the kit header's, with the extra points of config/grids.toml."""
    config = grids()[kind]
    base = header.delay_index if kind == "delay" else header.constraint_index
    first = sorted(set(base[0]) | {float(value) for value in config.get("extra_index_1", [])})
    second = sorted(set(base[1]) | {float(value) for value in config.get("extra_index_2", [])})
    return first, second
