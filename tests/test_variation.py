import copy
import json
import math
import tomllib

import pytest

from evalsigma import kit as kitmod
from evalsigma import variation
from evalsigma.cells import ROOT
from evalsigma.kit import Transistor
from evalsigma.variation import Perturbation, VariationError, perturbations, read

CELL = "DFFHQNx1_ASAP7_75t_R"
DECLARED = tomllib.loads((ROOT / "config" / "variation.toml").read_text())["parameters"]


def write_config(folder, parameters):
    lines = []
    for name, entry in parameters.items():
        lines.append(f"[parameters.{name}]")
        for key, value in entry.items():
            lines.append(f"{key} = {json.dumps(value) if isinstance(value, str) else repr(value)}")
    path = folder / "variation.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def changed(name, key, value):
    parameters = copy.deepcopy(DECLARED)
    parameters[name][key] = value
    return parameters


class StandIn:
    """Kit with only a model card lookup, which records the models it is asked about."""

    def __init__(self, tfin):
        self.value = tfin
        self.models = []

    def tfin(self, model):
        self.models.append(model)
        return self.value


# READING THE DECLARED SIGMAS

def test_committed_config_reads():
    declared = read()
    assert set(declared) == set(variation.PARAMETERS)
    assert declared["threshold_voltage"]["sigma"] == 0.025
    assert declared["gate_length"]["scaling"] == "none"
    assert declared["fin_thickness"]["nominal"] == "model"


def test_written_copy_reads_the_same(tmp_path):
    assert read(write_config(tmp_path, DECLARED)) == DECLARED


@pytest.mark.parametrize("name", variation.PARAMETERS)
def test_missing_parameter_is_named(tmp_path, name):
    parameters = copy.deepcopy(DECLARED)
    del parameters[name]
    with pytest.raises(VariationError, match=f"declares no sigma for {name}"):
        read(write_config(tmp_path, parameters))


def test_unknown_parameter_is_named(tmp_path):
    parameters = dict(copy.deepcopy(DECLARED), oxide_thickness=dict(DECLARED["gate_length"]))
    with pytest.raises(VariationError, match="unknown parameters oxide_thickness"):
        read(write_config(tmp_path, parameters))


def test_sigma_must_be_positive(tmp_path):
    assert read(write_config(tmp_path, changed("mobility", "sigma", 1e-12)))["mobility"]["sigma"] == 1e-12
    for sigma in (0.0, -1e-12):
        with pytest.raises(VariationError, match="mobility: sigma must be a positive number"):
            read(write_config(tmp_path, changed("mobility", "sigma", sigma)))


@pytest.mark.parametrize("sigma", [math.nan, math.inf, "0.04"])
def test_sigma_that_is_not_a_finite_number_fails(tmp_path, sigma):
    with pytest.raises(VariationError, match="mobility: sigma"):
        read(write_config(tmp_path, changed("mobility", "sigma", sigma)))


def test_missing_sigma_fails(tmp_path):
    parameters = copy.deepcopy(DECLARED)
    del parameters["gate_length"]["sigma"]
    with pytest.raises(VariationError, match="gate_length: sigma"):
        read(write_config(tmp_path, parameters))


@pytest.mark.parametrize("value", ["vth0", "DELVTRAND", ""])
def test_unknown_instance_parameter_fails(tmp_path, value):
    with pytest.raises(VariationError, match="threshold_voltage: unknown BSIM-CMG instance parameter"):
        read(write_config(tmp_path, changed("threshold_voltage", "instance_parameter", value)))


@pytest.mark.parametrize("value", ["sqrt_nfin", "None", 1])
def test_unknown_scaling_fails(tmp_path, value):
    with pytest.raises(VariationError, match="fin_thickness: unknown scaling"):
        read(write_config(tmp_path, changed("fin_thickness", "scaling", value)))


def test_garbled_or_missing_file_fails(tmp_path):
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[parameters.threshold_voltage\nsigma = 0.025\n")
    with pytest.raises(VariationError, match="cannot read the declared sigmas"):
        read(garbled)
    with pytest.raises(VariationError, match="cannot read the declared sigmas"):
        read(tmp_path / "absent.toml")
    empty = tmp_path / "empty.toml"
    empty.write_text("")
    with pytest.raises(VariationError, match="cannot read the declared sigmas"):
        read(empty)


def test_entry_that_is_not_a_table_fails(tmp_path):
    path = tmp_path / "flat.toml"
    path.write_text("[parameters]\n" + "".join(f"{name} = 0.025\n" for name in variation.PARAMETERS))
    with pytest.raises(VariationError):
        read(path)


# PERTURBATIONS

FOUR_FINS = Transistor("NMM0", "n", "D", "G", "S", "nmos_rvt", 20e-9, 4)
ONE_FIN = Transistor("NMM1", "p", "D", "G", "S", "pmos_rvt", 21e-9, 1)


def test_four_fins_halve_every_sigma_but_gate_length():
    stand_in = StandIn(6.5e-9)
    pairs = perturbations(stand_in, [FOUR_FINS], DECLARED)
    expected = [
        Perturbation("NMM0", "threshold_voltage", "delvtrand", 0.0, 0.0125),
        Perturbation("NMM0", "mobility", "u0mult", 1.0, 0.02),
        Perturbation("NMM0", "gate_length", "l", 20e-9, 0.4e-9),
        Perturbation("NMM0", "fin_thickness", "tfin", 6.5e-9, 0.1e-9),
    ]
    assert [(pair.transistor, pair.parameter, pair.instance_parameter) for pair in pairs] == \
        [(pair.transistor, pair.parameter, pair.instance_parameter) for pair in expected]
    for pair, hand in zip(pairs, expected):
        assert pair.nominal == pytest.approx(hand.nominal, rel=1e-12)
        assert pair.sigma == pytest.approx(hand.sigma, rel=1e-12)
    assert stand_in.models == ["nmos_rvt"]


@pytest.mark.parametrize("order", [[FOUR_FINS, ONE_FIN], [ONE_FIN, FOUR_FINS]])
def test_each_transistor_keeps_its_own_sigma(order):
    pairs = perturbations(StandIn(6.5e-9), order, DECLARED)
    sigmas = {(pair.transistor, pair.parameter): pair.sigma for pair in pairs}
    nominals = {(pair.transistor, pair.parameter): pair.nominal for pair in pairs}
    assert len(pairs) == 8
    assert sigmas[("NMM0", "threshold_voltage")] == pytest.approx(0.0125)
    assert sigmas[("NMM1", "threshold_voltage")] == pytest.approx(0.025)
    assert sigmas[("NMM0", "gate_length")] == sigmas[("NMM1", "gate_length")] == pytest.approx(0.4e-9)
    assert nominals[("NMM0", "gate_length")] == 20e-9
    assert nominals[("NMM1", "gate_length")] == 21e-9


def test_fin_thickness_nominal_comes_from_the_stand_in_card():
    pairs = perturbations(StandIn(7.25e-9), [ONE_FIN], DECLARED)
    assert [pair.nominal for pair in pairs if pair.parameter == "fin_thickness"] == [7.25e-9]


def test_unknown_nominal_fails():
    with pytest.raises(VariationError, match="unknown nominal 'card'"):
        perturbations(StandIn(6.5e-9), [ONE_FIN], changed("fin_thickness", "nominal", "card"))


def test_fin_thickness_nominal_from_the_real_kit():
    kit = kitmod.locate()
    transistors = kit.subcircuit(CELL).transistors
    pairs = perturbations(kit, transistors)
    assert len(pairs) == 4 * len(transistors)
    fins = [pair for pair in pairs if pair.parameter == "fin_thickness"]
    assert {pair.nominal for pair in fins} == {6.5e-9}
    for transistor, pair in zip(transistors, fins):
        assert pair.sigma == pytest.approx(0.2e-9 / math.sqrt(transistor.nfin))


def test_description_for_the_header():
    assert variation.describe(DECLARED) == {
        "DELVTRAND": "25 mV / sqrt(nfin)",
        "U0MULT": "4 % / sqrt(nfin)",
        "L": "0.4 nm",
        "TFIN": "0.2 nm / sqrt(nfin)",
    }
