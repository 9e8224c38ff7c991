import os
import re
from dataclasses import dataclass, field
from decimal import Decimal
from functools import lru_cache
from pathlib import Path

KITS = ("asap7",)
CORNER_TAGS = {"tt": "TT", "ff": "FF", "ss": "SS"}


class KitError(RuntimeError):
    pass


@dataclass(frozen=True)
class Transistor:
    name: str           # instance name in the converted netlist (N prefix)
    polarity: str       # "n" or "p"
    drain: str
    gate: str
    source: str
    model: str
    length: float
    nfin: int


@dataclass
class Subcircuit:
    name: str
    ports: list
    text: str
    transistors: list = field(default_factory=list)


@dataclass
class Header:
    units: dict
    thresholds: dict
    slew_derate: float
    nom_voltage: float
    nom_temperature: float
    nom_process: float
    voltage_map: dict
    operating_conditions: dict
    delay_index: tuple
    constraint_index: tuple


@dataclass
class Kit:
    name: str
    corner: str
    netlist: Path
    models: Path
    osdi: Path
    liberty: Path
    lef: Path

    @property
    def header(self):
        return read_header(self.liberty)

    def subcircuit(self, cell):
        return extract_subcircuit(self.netlist, cell)

    def cells(self):
        return subcircuit_names(self.netlist)

    def area(self, cell):
        return cell_area(self.lef, cell)

    def tfin(self, model):
        return model_parameter(self.models, model, "tfin")


def _root(variable):
    value = os.environ.get(variable)
    if not value:
        raise KitError(f"${variable} is not set; it must point at the installed kit")
    return Path(value)


def _need(path, what):
    if not path.is_file():
        raise KitError(f"{what} not found: {path}")
    return path


def locate(name="asap7", corner="tt"):
    if name not in KITS:
        raise KitError(f"unknown kit '{name}'; evalsigma supports {', '.join(KITS)}")
    if corner not in CORNER_TAGS:
        raise KitError(f"unknown corner '{corner}'; expected one of {', '.join(CORNER_TAGS)}")
    tag = CORNER_TAGS[corner]
    pdk = _root("PDK_ROOT") / "asap7"
    flow = _root("FLOW_HOME") / "platforms" / "asap7"
    lib_dir = flow / "lib" / "NLDM"
    libs = sorted(lib_dir.glob(f"asap7sc7p5t_SEQ_RVT_{tag}_nldm_*.lib"))
    if not libs:
        raise KitError(f"SEQ RVT {tag} Liberty not found: {lib_dir}/asap7sc7p5t_SEQ_RVT_{tag}_nldm_*.lib")
    return Kit(
        name=name,
        corner=corner,
        netlist=_need(pdk / "netlist" / "asap7sc7p5t_28_R.sp", "RVT SPICE netlist"),
        models=_need(pdk / "models" / "ngspice" / f"7nm_{tag}.pm", "model card"),
        osdi=_need(pdk / "models" / "osdi" / "bsimcmg.osdi", "BSIM-CMG OSDI model"),
        liberty=libs[-1],
        lef=_need(flow / "lef" / "asap7sc7p5t_28_R_1x_220121a.lef", "RVT cell LEF"),
    )


# NETLIST

def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


@lru_cache(maxsize=4)
def _netlist_lines(path):
    return tuple(_logical_lines(Path(path).read_text()))


@lru_cache(maxsize=4)
def subcircuit_names(path):
    return frozenset(line.split()[1] for line in _netlist_lines(str(path))
                     if line.lower().startswith(".subckt") and not line.split()[1].startswith("PM_"))


SUFFIXES = {"f": -15, "p": -12, "n": -9, "u": -6, "m": -3, "k": 3, "meg": 6, "g": 9, "t": 12}   # power of ten


def parse_value(token):
    """A SPICE number with an optional scale suffix. Any other trailing letter is refused, because SPICE
    would drop it and read a garbled value as a plausible one."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?", token, re.I)
    if not match:
        raise KitError(f"cannot read the number '{token}'")
    # Decimal keeps a suffixed value such as 10m exactly equal to 0.01
    return float(Decimal(match.group(1)).scaleb(SUFFIXES.get((match.group(2) or "").lower(), 0)))


def extract_subcircuit(path, cell):
    """The cell and its PM_ parasitic subcircuits, with M devices made OSDI N instances."""
    lines = _netlist_lines(str(path))
    wanted = {cell} | {f"PM_{cell}%"}
    out = []
    keep = False
    ports = None
    transistors = []
    for line in lines:
        low = line.lower()
        if low.startswith(".subckt"):
            name = line.split()[1]
            keep = name == cell or name.startswith(f"PM_{cell}%")
            if name == cell:
                ports = line.split()[2:]
        if not keep:
            continue
        line = re.sub(r"\s*\$\S+", "", line)
        if line[:1] in ("M", "m"):
            tokens = line.split()
            device, drain, gate, source, bulk, model = tokens[:6]
            params = {}
            for token in tokens[6:]:
                key, _, value = token.partition("=")
                params[key.lower()] = value
            params.pop("w", None)
            name = "N" + device
            transistors.append(Transistor(
                name=name, polarity="n" if model.startswith("n") else "p",
                drain=drain, gate=gate, source=source, model=model,
                length=parse_value(params["l"]), nfin=int(params["nfin"])))
            rest = " ".join(f"{key.upper() if key == 'l' else key}={value}" for key, value in params.items())
            line = f"{name} {drain} {gate} {source} {bulk} {model} {rest}"
        out.append(line)
        if low.startswith(".ends"):
            keep = False
    if ports is None:
        raise KitError(f"cell {cell} is not in the kit's netlist {path}")
    del wanted
    return Subcircuit(name=cell, ports=ports, text="\n".join(out) + "\n", transistors=transistors)


@lru_cache(maxsize=8)
def model_parameter(path, model, parameter):
    text = Path(path).read_text().lower()
    start = text.find(f".model {model.lower()} ")
    if start < 0:
        raise KitError(f"model {model} not found in {path}")
    end = text.find(".model", start + 6)
    card = text[start:end if end > 0 else None]
    match = re.search(rf"\b{parameter.lower()}\s*=\s*([-+0-9.e]+)", card)
    if not match:
        raise KitError(f"parameter {parameter} of model {model} not found in {path}")
    return float(match.group(1))


@lru_cache(maxsize=64)
def cell_area(path, cell):
    text = Path(path).read_text()
    match = re.search(rf"^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}", text, re.M | re.S)
    if match is None:
        raise KitError(f"cell {cell} is not in the kit's LEF {path}")
    size = re.search(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", match.group(1))
    if size is None:
        raise KitError(f"cell {cell} has no SIZE in {path}")
    return round(float(size.group(1)) * float(size.group(2)), 6)


# LIBERTY HEADER

def _header_text(path):
    text = Path(path).read_text()
    cut = re.search(r"^\s*cell\s*\(", text, re.M)
    if cut is None:
        raise KitError(f"no cell group in {path}")
    return text[:cut.start()] + "}\n"


def _index(group, name):
    for template in group.get_groups("lu_table_template"):
        if template.args and str(template.args[0]) == name:
            first = [float(x) for x in template.get_array("index_1").flatten()]
            second = [float(x) for x in template.get_array("index_2").flatten()]
            return tuple(first), tuple(second)
    raise KitError(f"lu_table_template {name} not found in the kit's Liberty")


@lru_cache(maxsize=4)
def read_header(path):
    from liberty.parser import parse_liberty

    library = parse_liberty(_header_text(path))

    def attribute(name):
        value = library.get_attribute(name)
        if value is None:
            raise KitError(f"the kit's Liberty header has no {name}")
        return value

    def text(name):
        return str(attribute(name)).strip('"')

    units = {
        "time_unit": text("time_unit"),
        "voltage_unit": text("voltage_unit"),
        "current_unit": text("current_unit"),
        "leakage_power_unit": text("leakage_power_unit"),
        "pulling_resistance_unit": text("pulling_resistance_unit"),
        "capacitive_load_unit": tuple(attribute("capacitive_load_unit")),
    }
    thresholds = {}
    for name in ("input_threshold_pct_rise", "input_threshold_pct_fall",
                 "output_threshold_pct_rise", "output_threshold_pct_fall",
                 "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
                 "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall"):
        thresholds[name] = float(attribute(name))
    voltage_map = {}
    for item in library.get_attributes("voltage_map"):
        net, volts = item
        voltage_map[str(net)] = float(volts)
    conditions = library.get_groups("operating_conditions")
    if not conditions:
        raise KitError("the kit's Liberty header has no operating_conditions")
    condition = conditions[0]
    operating = {
        "name": str(condition.args[0]),
        "process": float(condition["process"]),
        "temperature": float(condition["temperature"]),
        "voltage": float(condition["voltage"]),
    }
    return Header(
        units=units,
        thresholds=thresholds,
        slew_derate=float(attribute("slew_derate_from_library")),
        nom_voltage=float(attribute("nom_voltage")),
        nom_temperature=float(attribute("nom_temperature")),
        nom_process=float(attribute("nom_process")),
        voltage_map=voltage_map,
        operating_conditions=operating,
        delay_index=_index(library, "delay_template_7x7"),
        constraint_index=_index(library, "constraint_template_7x7"),
    )
