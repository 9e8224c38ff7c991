import pytest

from evalsigma import cells, common, kit
from evalsigma.cli import main

CELL = "DFFHQNx1_ASAP7_75t_R"


def test_converted_flip_flop_has_its_transistors_and_ports():
    subcircuit = kit.locate().subcircuit(CELL)
    assert subcircuit.ports == ["VSS", "VDD", "CLK", "D", "QN"]
    assert len(subcircuit.transistors) == 24
    assert all(transistor.name.startswith("NM") for transistor in subcircuit.transistors)
    assert {transistor.polarity for transistor in subcircuit.transistors} == {"n", "p"}
    assert "$" not in subcircuit.text
    assert " W=" not in subcircuit.text and " w=" not in subcircuit.text
    assert f".subckt PM_{CELL}%CLK" in subcircuit.text


def test_unknown_kit_is_refused():
    with pytest.raises(kit.KitError, match="unknown kit 'nokit'"):
        kit.locate("nokit")


def test_missing_kit_file_is_named(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="asap7sc7p5t_28_R.sp"):
        kit.locate()


def test_unset_kit_root_is_named(monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(kit.KitError, match="FLOW_HOME"):
        kit.locate()


def test_header_comes_from_the_kit_liberty():
    header = kit.locate().header
    assert header.units["time_unit"] == "1ps"
    assert header.thresholds["slew_lower_threshold_pct_rise"] == 10
    assert header.thresholds["slew_upper_threshold_pct_fall"] == 90
    assert header.delay_index[0] == (5, 10, 20, 40, 80, 160, 320)
    assert header.delay_index[1][-1] == pytest.approx(46.08)
    assert header.nom_voltage == pytest.approx(0.7)


def test_fin_thickness_nominal_is_read_from_the_model_card():
    assert kit.locate().tfin("nmos_rvt") == pytest.approx(6.5e-9)
    with pytest.raises(kit.KitError, match="nokit_model"):
        kit.locate().tfin("nokit_model")


def test_cell_the_kit_lacks_is_named(capsys):
    assert main(["characterize", "--corner", "tt", "--cells", "NOCELLx1_ASAP7_75t_R"]) == 2
    assert "NOCELLx1_ASAP7_75t_R is not in the kit" in capsys.readouterr().err


def test_kit_cell_without_description_is_named():
    with pytest.raises(common.StudyError, match="DFFHQNx3_ASAP7_75t_R .*no description"):
        common.cell_names(kit.locate(), "DFFHQNx3_ASAP7_75t_R")


def test_cell_description_must_match_the_netlist_ports(tmp_path, monkeypatch):
    (tmp_path / f"{CELL}.toml").write_text(f'cell = "{CELL}"\n[pins.CLK]\ndirection = "input"\n')
    monkeypatch.setattr(cells, "CELLS", tmp_path)
    with pytest.raises(cells.CellError, match="pins"):
        cells.load(kit.locate(), CELL)
