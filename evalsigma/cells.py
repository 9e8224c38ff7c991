import hashlib
import tomllib
from dataclasses import dataclass
from pathlib import Path
from string import Template

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
DECKS = ROOT / "decks"


class CellError(RuntimeError):
    pass


@dataclass
class Cell:
    name: str
    description: dict
    subcircuit: object          # kit.Subcircuit
    area: float

    @property
    def pins(self):
        return self.description["pins"]

    @property
    def transistors(self):
        return self.subcircuit.transistors


def known_cells():
    return sorted(path.stem for path in CELLS.glob("*.toml"))


def load(kit, name):
    path = CELLS / f"{name}.toml"
    if not path.is_file():
        raise CellError(f"cell {name} has no description in {CELLS}; described cells: "
                        f"{', '.join(known_cells()) or 'none'}")
    if name not in kit.cells():
        raise CellError(f"cell {name} is not in the kit's netlist {kit.netlist}")
    description = tomllib.loads(path.read_text())
    if description.get("cell") != name:
        raise CellError(f"{path} describes {description.get('cell')!r}, not {name}")
    subcircuit = kit.subcircuit(name)
    ports = set(subcircuit.ports) - {"VDD", "VSS"}
    if set(description["pins"]) != ports:
        raise CellError(f"{path} names pins {sorted(description['pins'])}, the netlist has {sorted(ports)}")
    return Cell(name=name, description=description, subcircuit=subcircuit, area=kit.area(name))


def _digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()[:16]


def write_netlist(cell, folder):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell.name}.sp"
    text = f"* {cell.name} from the kit's RVT SPICE netlist, M devices as OSDI N instances\n" + cell.subcircuit.text
    if not path.exists() or path.read_text() != text:
        path.write_text(text)
    return path


def render(template, kit, cell, netlist, values):
    """Returns the deck text and its identity (file paths replaced by content digests)."""
    text = (DECKS / template).read_text()
    common = {
        "cell": cell.name,
        "corner": kit.corner,
        "ports": " ".join(cell.subcircuit.ports),
        "temp": f"{kit.header.nom_temperature:g}",
        "vdd": f"{kit.header.nom_voltage:g}",
    }
    fields = {**common, **values}
    deck = Template(text).substitute(fields, models=kit.models, netlist=netlist)
    identity = Template(text).substitute(fields, models=_digest(kit.models), netlist=_digest(netlist))
    return deck, identity
