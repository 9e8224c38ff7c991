import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .cells import ROOT

PARAMETERS = ("threshold_voltage", "mobility", "gate_length", "fin_thickness")
INSTANCE_PARAMETERS = {"delvtrand", "u0mult", "l", "tfin"}
SCALINGS = {"inverse_sqrt_nfin", "none"}


class VariationError(ValueError):
    pass


@dataclass(frozen=True)
class Perturbation:
    transistor: str
    parameter: str          # name in config/variation.toml
    instance_parameter: str
    nominal: float
    sigma: float


def read(path=ROOT / "config" / "variation.toml"):
    try:
        declared = tomllib.loads(Path(path).read_text())["parameters"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise VariationError(f"cannot read the declared sigmas in {path}: {error}") from error
    if not isinstance(declared, dict):
        raise VariationError(f"{path}: parameters must be a table")
    missing = [name for name in PARAMETERS if name not in declared]
    if missing:
        raise VariationError(f"{path} declares no sigma for {', '.join(missing)}")
    unknown = sorted(set(declared) - set(PARAMETERS))
    if unknown:
        raise VariationError(f"{path} declares unknown parameters {', '.join(unknown)}")
    for name, entry in declared.items():
        if not isinstance(entry, dict):
            raise VariationError(f"{path}: {name} must be a table with instance_parameter, nominal and sigma")
        if entry.get("instance_parameter") not in INSTANCE_PARAMETERS:
            raise VariationError(f"{name}: unknown BSIM-CMG instance parameter "
                                 f"{entry.get('instance_parameter')!r}")
        sigma = entry.get("sigma")
        # Central differences step by one sigma, so a sigma of zero cannot switch a parameter off.
        if isinstance(sigma, bool) or not isinstance(sigma, (int, float)) or not math.isfinite(sigma) or sigma <= 0:
            raise VariationError(f"{name}: sigma must be a positive number, not {sigma!r}")
        if entry.get("scaling") not in SCALINGS:
            raise VariationError(f"{name}: unknown scaling {entry.get('scaling')!r}")
    return declared


def _nominal(entry, transistor, kit):
    value = entry["nominal"]
    if value == "netlist":
        return transistor.length
    if value == "model":
        return kit.tfin(transistor.model)
    if isinstance(value, (int, float)):
        return float(value)
    raise VariationError(f"unknown nominal {value!r}")


def perturbations(kit, transistors, declared=None):
    """Every (transistor, parameter) pair with its nominal value and its own sigma."""
    declared = declared or read()
    pairs = []
    for transistor in transistors:
        for name in PARAMETERS:
            entry = declared[name]
            sigma = float(entry["sigma"])
            if entry["scaling"] == "inverse_sqrt_nfin":
                sigma /= math.sqrt(transistor.nfin)
            pairs.append(Perturbation(transistor.name, name, entry["instance_parameter"],
                                      _nominal(entry, transistor, kit), sigma))
    return pairs


def describe(declared=None):
    """Declared one-fin sigmas as text for the Liberty header and the report."""
    declared = declared or read()
    words = {}
    for name in PARAMETERS:
        entry = declared[name]
        sigma = entry["sigma"]
        if entry["unit"] == "V":
            text = f"{sigma * 1e3:g} mV"
        elif entry["unit"] == "m":
            text = f"{sigma * 1e9:g} nm"
        else:
            text = f"{sigma * 100:g} %"
        scaling = " / sqrt(nfin)" if entry["scaling"] == "inverse_sqrt_nfin" else ""
        words[entry["instance_parameter"].upper()] = f"{text}{scaling}"
    return words
