import copy
import csv
import itertools
import json
import math
import tomllib
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from evalsigma import kit, liberty
from evalsigma.cells import CELLS
from evalsigma.sensitivity import SensitivityError, point_sigma, read

CASES = Path(__file__).parent / "cases"
RECORD = CASES / "made_up_DFFHQNx1_record.json"
SENSITIVITY = CASES / "made_up_sensitivity_DFFHQNx1.csv"
CELL = "DFFHQNx1_ASAP7_75t_R"
COMMAND = "evalsigma characterize --corner tt --cells DFFHQNx1_ASAP7_75t_R"
ARC = "CLK->QN"


def load_record():
    return json.loads(RECORD.read_text())


def load_description(cell=CELL):
    return tomllib.loads((CELLS / f"{cell}.toml").read_text())


def made_up_header():
    """Values unlike the kit's, so a hard-coded header would show."""
    return kit.Header(
        units={"time_unit": "1ps", "voltage_unit": "1mV", "current_unit": "1uA",
               "leakage_power_unit": "1nW", "pulling_resistance_unit": "1ohm",
               "capacitive_load_unit": (1.0, "pf")},
        thresholds={"input_threshold_pct_rise": 45.0, "input_threshold_pct_fall": 55.0,
                    "output_threshold_pct_rise": 48.0, "output_threshold_pct_fall": 52.0,
                    "slew_lower_threshold_pct_rise": 20.0, "slew_lower_threshold_pct_fall": 30.0,
                    "slew_upper_threshold_pct_rise": 80.0, "slew_upper_threshold_pct_fall": 70.0},
        slew_derate=0.6,
        nom_voltage=0.75,
        nom_temperature=30.0,
        nom_process=1.5,
        voltage_map={"VDD": 0.75, "VSS": 0.0},
        operating_conditions={"name": "made_up_0P75V_30C", "process": 1.5, "temperature": 30.0,
                              "voltage": 0.75},
        delay_index=((5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0),
                     (0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08)),
        constraint_index=((5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0),
                          (5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0)),
    )


def write_library(folder, record, header, description=None):
    fragment = liberty.write_fragment(Path(folder) / "cells" / f"{record['cell']}.lib", record,
                                      description or load_description(), COMMAND)
    return liberty.merge(Path(folder) / "evalsigma_tt.lib", header, [fragment], COMMAND)


def text(value):
    return str(value).strip('"')


def timing_group(library, pin, related, timing_type):
    cell = library.get_groups("cell")[0]
    groups = [group for group in cell.get_groups("pin", pin)[0].get_groups("timing")
              if text(group["related_pin"]) == related and text(group["timing_type"]) == timing_type]
    assert len(groups) == 1, f"expected one {related}->{pin} {timing_type} timing group"
    return groups[0]


@pytest.fixture
def written(tmp_path):
    record = load_record()
    header = made_up_header()
    path = write_library(tmp_path, record, header)
    return record, header, path, parse_liberty(path.read_text())


# LIBRARY GROUP

def test_library_group_comes_from_the_header(written):
    _, header, path, library = written
    assert library.args == ["evalsigma_tt"]
    for key in liberty.UNITS:
        assert text(library[key]) == header.units[key]
    assert library.get_attribute("capacitive_load_unit") == [1, "pf"]
    for key, value in header.thresholds.items():
        assert float(library[key]) == value
    assert float(library["slew_derate_from_library"]) == header.slew_derate
    assert float(library["nom_voltage"]) == header.nom_voltage
    assert float(library["nom_temperature"]) == header.nom_temperature
    assert float(library["nom_process"]) == header.nom_process
    assert {net: float(volts) for net, volts in library.get_attributes("voltage_map")} == header.voltage_map
    assert text(library["delay_model"]) == "table_lookup"

    conditions = library.get_groups("operating_conditions")
    assert len(conditions) == 1 and conditions[0].args == ["made_up_0P75V_30C"]
    for key in ("process", "temperature", "voltage"):
        assert float(conditions[0][key]) == header.operating_conditions[key]
    assert text(library["default_operating_conditions"]) == "made_up_0P75V_30C"
    assert "normalized_driver_waveform" not in path.read_text()

    templates = {group.args[0]: group for group in library.get_groups("lu_table_template")}
    assert set(templates) == {"delay_template_7x7", "constraint_template_7x7"}
    delay = templates["delay_template_7x7"]
    assert text(delay["variable_1"]) == "input_net_transition"
    assert text(delay["variable_2"]) == "total_output_net_capacitance"
    assert np.allclose(delay.get_array("index_2").flatten(), header.delay_index[1])
    constraint = templates["constraint_template_7x7"]
    assert text(constraint["variable_1"]) == "constrained_pin_transition"
    assert text(constraint["variable_2"]) == "related_pin_transition"
    assert np.allclose(constraint.get_array("index_1").flatten(), header.constraint_index[0])


def test_kit_header_goes_out_unchanged(tmp_path):
    header = kit.locate().header
    library = parse_liberty(write_library(tmp_path, load_record(), header).read_text())
    assert text(library["time_unit"]) == header.units["time_unit"] == "1ps"
    assert library.get_attribute("capacitive_load_unit") == [1, "ff"]
    for key, value in header.thresholds.items():
        assert float(library[key]) == value
    assert text(library["default_operating_conditions"]) == header.operating_conditions["name"]


def test_first_line_names_generator_corner_method_and_sigmas(written):
    first = written[2].read_text().splitlines()[0]
    assert first.startswith("/* Generated by ") and first.endswith(" */")
    for part in (f"`{COMMAND}`", "corner tt", "sigma method full",
                 "DELVTRAND 25 mV", "U0MULT 4 %", "L 0.4 nm", "TFIN 0.2 nm"):
        assert part in first


def test_files_are_deterministic_with_one_trailing_newline(tmp_path):
    first = write_library(tmp_path / "first", load_record(), made_up_header()).read_bytes()
    second = write_library(tmp_path / "second", load_record(), made_up_header()).read_bytes()
    assert first == second
    assert first.endswith(b"}\n") and not first.endswith(b"\n\n")
    fragment = (tmp_path / "first" / "cells" / f"{CELL}.lib").read_bytes()
    assert fragment.startswith(b"/* Generated by ") and fragment.endswith(b"  }\n")


# CELL GROUP

def test_cell_pins_and_storage(written):
    record, _, _, library = written
    cells = library.get_groups("cell")
    assert [group.args[0] for group in cells] == [CELL]
    cell = cells[0]
    assert float(cell["area"]) == record["area"]

    power = {group.args[0]: group for group in cell.get_groups("pg_pin")}
    assert text(power["VDD"]["pg_type"]) == "primary_power"
    assert text(power["VDD"]["voltage_name"]) == "VDD"
    assert text(power["VSS"]["pg_type"]) == "primary_ground"
    assert text(power["VSS"]["voltage_name"]) == "VSS"

    pins = {group.args[0]: group for group in cell.get_groups("pin")}
    assert list(pins) == ["CLK", "D", "QN"]
    for name in ("CLK", "D"):
        capacitance = record["capacitance"][name]
        assert text(pins[name]["direction"]) == "input"
        assert float(pins[name]["rise_capacitance"]) == capacitance["rise"]
        assert float(pins[name]["fall_capacitance"]) == capacitance["fall"]
        assert float(pins[name]["capacitance"]) == pytest.approx((capacitance["rise"] + capacitance["fall"]) / 2)
    assert text(pins["CLK"]["clock"]) == "true"
    assert pins["D"].get_attributes("clock") == []
    assert text(pins["QN"]["direction"]) == "output"
    assert text(pins["QN"]["function"]) == "IQN"
    for pin in pins.values():
        assert text(pin["related_power_pin"]) == "VDD"
        assert text(pin["related_ground_pin"]) == "VSS"

    storage = cell.get_groups("ff")
    assert len(storage) == 1 and storage[0].args == ["IQN", "IQNN"]
    assert text(storage[0]["clocked_on"]) == "CLK"
    assert text(storage[0]["next_state"]) == "!D"


def test_every_table_and_index_round_trips(written):
    record, _, _, library = written
    count = 0
    for arc in record["delay"] + record["constraint"]:
        group = timing_group(library, arc["pin"], arc["related"], arc["timing_type"])
        if "timing_sense" in arc:
            assert text(group["timing_sense"]) == arc["timing_sense"]
        written_sigma = {table.group_name.removeprefix("ocv_sigma_")
                         for table in group.groups if table.group_name.startswith("ocv_sigma_")}
        assert written_sigma == set(arc["sigma"])
        for kind, tables in (("", arc["tables"]), ("ocv_sigma_", arc["sigma"])):
            for name, values in tables.items():
                found = group.get_groups(kind + name)
                assert len(found) == 1, f"{kind}{name} of {arc['timing_type']}"
                table = found[0]
                if kind:
                    assert text(table["sigma_type"]) == "early_and_late"
                assert np.allclose(table.get_array("index_1").flatten(), arc["index_1"], rtol=1e-6)
                assert np.allclose(table.get_array("index_2").flatten(), arc["index_2"], rtol=1e-6)
                assert table.get_array("values").shape == (7, 7)
                assert np.allclose(table.get_array("values"), values, rtol=1e-5, atol=1e-9)
                count += 1
    assert count == 8 + 4 + 3


# MERGE

def renamed(record, description, cell):
    record = copy.deepcopy(record)
    description = copy.deepcopy(description)
    record["cell"] = description["cell"] = cell
    return record, description


def test_merge_keeps_the_given_cell_order(tmp_path):
    record, description = load_record(), load_description()
    other_record, other_description = renamed(record, description, "MADE_UP_SECOND_CELL")
    first = liberty.write_fragment(tmp_path / "first.lib", record, description, COMMAND)
    second = liberty.write_fragment(tmp_path / "second.lib", other_record, other_description, COMMAND)
    path = liberty.merge(tmp_path / "merged.lib", made_up_header(), [second, first], COMMAND)
    library = parse_liberty(path.read_text())
    assert [cell.args[0] for cell in library.get_groups("cell")] == ["MADE_UP_SECOND_CELL", CELL]


def test_merge_refuses_fragments_of_another_corner_or_a_repeated_cell(tmp_path):
    record, description = load_record(), load_description()
    fragment = liberty.fragment(record, description, COMMAND)
    other = copy.deepcopy(record)
    other["corner"] = "ss"
    other["cell"] = description["cell"]
    with pytest.raises(liberty.LibertyError, match="corner ss"):
        liberty.library(made_up_header(), [fragment, liberty.fragment(other, description, COMMAND)], COMMAND)
    with pytest.raises(liberty.LibertyError, match="given twice"):
        liberty.library(made_up_header(), [fragment, fragment], COMMAND)
    with pytest.raises(liberty.LibertyError, match="generated comment"):
        liberty.library(made_up_header(), [fragment.partition("\n")[2]], COMMAND)


# BAD RECORDS

def drop_table(record):
    del record["delay"][0]["tables"]["cell_fall"]


def short_row(record):
    record["delay"][0]["tables"]["rise_transition"][2].pop()


def missing_row(record):
    record["constraint"][0]["tables"]["rise_constraint"].pop()


def nan_value(record):
    record["delay"][0]["tables"]["cell_rise"][3][3] = math.nan


def nan_sigma(record):
    record["delay"][0]["sigma"]["cell_fall"][0][6] = math.nan


def text_value(record):
    record["constraint"][1]["tables"]["fall_constraint"][1][1] = "fast"


def unsorted_index(record):
    index = record["delay"][0]["index_1"]
    index[2], index[3] = index[3], index[2]


def short_index(record):
    record["delay"][0]["index_2"] = record["delay"][0]["index_2"][:6]


def sigma_shape(record):
    record["delay"][0]["sigma"]["rise_transition"] = record["delay"][0]["sigma"]["rise_transition"][:6]


def negative_sigma(record):
    record["constraint"][0]["sigma"]["rise_constraint"][0][0] = -0.1


def misspelt_table(record):
    tables = record["delay"][0]["sigma"]
    tables["cell_rize"] = tables.pop("cell_rise")


def no_capacitance(record):
    del record["capacitance"]["D"]


def no_delay(record):
    del record["delay"]


def unknown_pin(record):
    record["delay"][0]["pin"] = "Q"


@pytest.mark.parametrize("damage, message", [
    (drop_table, "has no cell_fall table"),
    (short_row, r"rise_transition values are not a table"),
    (missing_row, r"rise_constraint values have shape \(6, 7\)"),
    (nan_value, "cell_rise values hold NaN"),
    (nan_sigma, "ocv_sigma_cell_fall values hold NaN"),
    (text_value, "fall_constraint values are not a table"),
    (unsorted_index, "index_1 is not strictly increasing"),
    (short_index, r"values have shape \(7, 7\), the indexes need \(7, 6\)"),
    (sigma_shape, r"ocv_sigma_rise_transition values have shape \(6, 7\)"),
    (negative_sigma, "negative sigma"),
    (misspelt_table, "unknown tables cell_rize"),
    (no_capacitance, "capacitance has no D"),
    (no_delay, "has no delay"),
    (unknown_pin, "pin Q is not a pin of the cell"),
])
def test_missing_or_garbled_record_raises(damage, message):
    record = load_record()
    damage(record)
    with pytest.raises(liberty.LibertyError, match=message):
        liberty.fragment(record, load_description(), COMMAND)


def test_record_of_another_cell_raises():
    record, _ = renamed(load_record(), load_description(), "DHLx1_ASAP7_75t_R")
    with pytest.raises(liberty.LibertyError, match="does not match"):
        liberty.fragment(record, load_description(), COMMAND)


# SIGMA AGAINST A HAND CALCULATION

def hand_sigma(table, slew, load):
    terms = []
    with SENSITIVITY.open(newline="") as handle:
        for row in csv.DictReader(handle):
            if (row["arc"], row["table"], float(row["slew"]), float(row["load"])) == (ARC, table, slew, load):
                terms.append(float(row["coefficient"]) * float(row["sigma"]))
    assert terms, f"no hand rows for {table}"
    return math.sqrt(sum(term * term for term in terms))


def record_with_centre_sigma():
    """The made-up record with the centre of each delay sigma table set from the sensitivity rows."""
    record = load_record()
    rows = read(SENSITIVITY)
    arc = record["delay"][0]
    slew, load = arc["index_1"][3], arc["index_2"][3]
    for table in liberty.DELAY_TABLES:
        arc["sigma"][table][3][3] = point_sigma(rows, ARC, table, slew, load)
    return record


def centre_misses(path):
    """Delay sigma tables whose written centre is more than 0.1 % from the hand value."""
    library = parse_liberty(Path(path).read_text())
    group = timing_group(library, "QN", "CLK", "rising_edge")
    misses = []
    for table in liberty.DELAY_TABLES:
        sigma = group.get_groups(f"ocv_sigma_{table}")[0]
        slew = float(sigma.get_array("index_1").flatten()[3])
        load = float(sigma.get_array("index_2").flatten()[3])
        assert (slew, load) == (40.0, 5.76)
        written = float(sigma.get_array("values")[3][3])
        if abs(written / hand_sigma(table, slew, load) - 1) > 1e-3:
            misses.append(table)
    return misses


def test_hand_values_tell_the_tables_apart():
    values = [hand_sigma(table, 40.0, 5.76) for table in liberty.DELAY_TABLES]
    assert min(abs(first / second - 1) for first, second in itertools.combinations(values, 2)) > 0.05


def test_written_centre_sigma_matches_hand_calculation(tmp_path):
    path = write_library(tmp_path, record_with_centre_sigma(), made_up_header())
    assert centre_misses(path) == []


def swap_edges(record):
    sigma = record["delay"][0]["sigma"]
    sigma["cell_rise"], sigma["cell_fall"] = sigma["cell_fall"], sigma["cell_rise"]
    sigma["rise_transition"], sigma["fall_transition"] = sigma["fall_transition"], sigma["rise_transition"]


def double(record):
    sigma = record["delay"][0]["sigma"]
    for table in sigma:
        sigma[table] = [[2 * value for value in row] for row in sigma[table]]


@pytest.mark.parametrize("fault", [swap_edges, double])
def test_swapped_or_doubled_sigma_misses_hand_calculation(tmp_path, fault):
    record = record_with_centre_sigma()
    fault(record)
    path = write_library(tmp_path, record, made_up_header())
    assert centre_misses(path) == list(liberty.DELAY_TABLES)


def test_point_sigma_refuses_absent_or_repeated_rows():
    rows = read(SENSITIVITY)
    with pytest.raises(SensitivityError, match="no sensitivity rows"):
        point_sigma(rows, ARC, "cell_rise", 28.0, 8.0)
    with pytest.raises(SensitivityError, match="appears twice"):
        point_sigma(rows + rows[:1], ARC, "cell_rise", 40.0, 5.76)


def test_garbled_sensitivity_table_fails(tmp_path):
    garbled = tmp_path / "garbled.csv"
    lines = SENSITIVITY.read_text().splitlines()
    garbled.write_text("\n".join([lines[0], lines[1].replace("-31.5", "nan")]) + "\n")
    with pytest.raises(SensitivityError, match="non-finite"):
        read(garbled)
    garbled.write_text("arc,edge,C\nCLK->QN,cell_rise,1\n")
    with pytest.raises(SensitivityError, match="columns"):
        read(garbled)
    with pytest.raises(SensitivityError, match="not found"):
        read(tmp_path / "absent.csv")


# LATCH

LATCH = "DHLx1_ASAP7_75t_R"


def latch_record():
    """The made-up flip-flop record as DHLx1: the CLK arc on Q, a D to Q arc whose tables are the CLK arc's
    less 10 ps, and the constraints at the falling edge."""
    record = load_record()
    clock = dict(record["delay"][0], pin="Q")
    data = dict(clock, related="D", timing_type="combinational", timing_sense="positive_unate")
    data["tables"] = {name: [[value - 10.0 for value in row] for row in rows]
                      for name, rows in clock["tables"].items()}
    constraints = [dict(entry, timing_type=entry["timing_type"].replace("rising", "falling"))
                   for entry in record["constraint"]]
    return dict(record, cell=LATCH, delay=[clock, data], constraint=constraints)


def test_latch_group_and_its_arcs(tmp_path):
    record = latch_record()
    path = write_library(tmp_path, record, made_up_header(), load_description(LATCH))
    library = parse_liberty(path.read_text())
    cell = library.get_groups("cell")[0]
    storage = cell.get_groups("latch")
    assert cell.get_groups("ff") == [] and len(storage) == 1 and storage[0].args == ["IQ", "IQN"]
    assert text(storage[0]["enable"]) == "CLK" and text(storage[0]["data_in"]) == "D"
    pins = {group.args[0]: group for group in cell.get_groups("pin")}
    assert text(pins["Q"]["function"]) == "IQ"

    clock = timing_group(library, "Q", "CLK", "rising_edge")
    data = timing_group(library, "Q", "D", "combinational")
    assert text(clock["timing_sense"]) == "non_unate" and text(data["timing_sense"]) == "positive_unate"
    written = data.get_groups("cell_rise")[0].get_array("values")
    assert written[3][3] == pytest.approx(record["delay"][0]["tables"]["cell_rise"][3][3] - 10.0)
    for timing_type in ("setup_falling", "hold_falling"):
        assert timing_group(library, "D", "CLK", timing_type).get_groups("rise_constraint")
