import hashlib
import tomllib
from dataclasses import dataclass
from pathlib import Path
from string import Template

from . import kit as kitmod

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


# STORED STATE

def state_nodes(cell):
    """Storage nodes of the cell, each with its level (0 or 1) once the data pin has captured 1."""
    nodes = cell.description.get("state_nodes")
    if not isinstance(nodes, dict) or not nodes:
        raise CellError(f"{cell.name}: the description has no [state_nodes] table, so no testbench "
                        f"can set the stored state")
    known = (set(cell.subcircuit.ports) | {node for transistor in cell.transistors
                                           for node in (transistor.drain, transistor.gate, transistor.source)})
    known -= {"VDD", "VSS"}
    for node, level in nodes.items():
        if node not in known:
            raise CellError(f"{cell.name}: state node {node} is neither a signal port nor a transistor "
                            f"terminal of the netlist")
        if type(level) is not int or level not in (0, 1):
            raise CellError(f"{cell.name}: state node {node} has level {level!r}, which is not 0 or 1")
    return dict(nodes)


def initial_state(cell, captured, vdd, instance="xdut", nets=None):
    """.ic card that holds every storage node where a capture of the data value captured leaves it.
    instance names the cell's instance in the deck, and nets maps its ports to the deck's nets."""
    if type(captured) is not int or captured not in (0, 1):
        raise ValueError(f"captured data value {captured!r} is not 0 or 1")
    ports = set(cell.subcircuit.ports)
    nets = nets or {}
    terms = []
    for node, level in state_nodes(cell).items():
        name = nets.get(node, node).lower() if node in ports else f"{instance}.{node.lower()}"
        terms.append(f"v({name})={vdd * (level if captured else 1 - level):g}")
    return ".ic " + " ".join(terms)


# RESISTOR FLOOR

# The kit's extracted netlists hold a few 10 micro-ohm resistors. Raising them to the floor keeps KLU
# well conditioned (SDFHx1 r17 on N_M18_s took about 9 Newton iterations a time point and rejected points).
RESISTOR_FLOOR = 1e-2       # ohm


def floor_resistors(name, text):
    """The subcircuit text with every resistor below RESISTOR_FLOOR raised to it, and the raised resistors
    as (subcircuit, resistor) pairs."""
    lines = []
    raised = []
    subcircuit = name
    for line in text.splitlines():
        tokens = line.split()
        if tokens and tokens[0].lower() == ".subckt":
            subcircuit = tokens[1]
        if tokens and tokens[0][0] in "rR":
            where = f"{name}: resistor '{line}' in {subcircuit}"
            if len(tokens) < 4:
                raise CellError(f"{where} has no value")
            try:
                value = kitmod.parse_value(tokens[3])
            except kitmod.KitError as error:
                raise CellError(f"{where}: {error}") from error
            if value <= 0:
                raise CellError(f"{where} is not a positive resistance")
            if value < RESISTOR_FLOOR:
                tokens[3] = f"{RESISTOR_FLOOR:g}"
                line = " ".join(tokens)
                raised.append((subcircuit, tokens[0]))
        lines.append(line)
    return "\n".join(lines) + "\n", raised


# NETLIST

def _digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()[:16]


def write_netlist(cell, folder, floored=True):
    """The cell's netlist for the testbenches. Unfloored, the extracted resistors keep the kit's values,
    which only the floor comparison of evalsigma.price uses."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell.name}.sp"
    if floored:
        body, raised = floor_resistors(cell.name, cell.subcircuit.text)
        floor = f"{RESISTOR_FLOOR * 1e3:g} milliohm"
        count = len(raised)
        resistors = f"{count} extracted resistor{'' if count == 1 else 's'} below {floor} raised to {floor}"
    else:
        body, resistors = cell.subcircuit.text, "extracted resistors as in the kit"
    text = f"* {cell.name} from the kit's RVT SPICE netlist, M devices as OSDI N instances, {resistors}\n" + body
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
