import json
import math
import re
import tomllib
from pathlib import Path

from evalsigma import kit
from evalsigma.cells import CELLS


# SMOOTH MADE-UP SURFACES
# The delay tables grow with the square root of slew, so they are not bilinear and a lookup in the
# wrong grid cell gives a different value.

def surface(constant, root, first, second, cross):
    return lambda x, y: constant + root * math.sqrt(x) + first * x + second * y + cross * x * y


def axis(values):
    return [int(value) if value == int(value) else value for value in values]


def grid(function, index_1, index_2):
    return [[round(function(first, second), 4) for second in index_2] for first in index_1]


def sigma(table, floor, fraction):
    return [[round(floor + fraction * value, 4) for value in row] for row in table]


def delay(related, timing_type, timing_sense, surfaces, index):
    tables = {name: grid(function, *index) for name, function in surfaces.items()}
    sigmas = {name: sigma(values, 0.3, 0.03) if name.startswith("cell") else sigma(values, 0.2, 0.02)
              for name, values in tables.items()}
    return {"related": related, "pin": "Q", "timing_type": timing_type, "timing_sense": timing_sense,
            "index_1": axis(index[0]), "index_2": axis(index[1]), "tables": tables, "sigma": sigmas}


def constraint(timing_type, surfaces, index):
    return {"pin": "D", "related": "CLK", "timing_type": timing_type,
            "index_1": axis(index[0]), "index_2": axis(index[1]),
            "tables": {name: grid(function, *index) for name, function in surfaces.items()}}


# RECORDS
# Each record's arcs and timing types are those of the cell's description. Every DLLx1 delay and
# constraint stands 1.8 ps above DHLx1's. At the D to Q point that sta/latch_path.tcl times (28 ps, about
# 8 fF) the made-up delays are about 57 ps rising and 48 ps falling, so there a reading of the other
# latch's table misses by 3 % to 4 %; on the loaded corner of the grid, past 180 ps, the shift is under 1 %.

SHIFTS = {"DHLx1_ASAP7_75t_R": 0.0, "DLLx1_ASAP7_75t_R": 1.8}
located = kit.locate()
header = located.header


def cell_surfaces(shift):
    return {
        "clock_to_output": {
            "cell_rise": surface(27.5 + shift, 2.3, 0.0, 3.95, 0.0011),
            "cell_fall": surface(25.5 + shift, 2.1, 0.0, 3.25, 0.0008),
            "rise_transition": surface(5.4, 0.0, 0.021, 8.62, 0.0004),
            "fall_transition": surface(5.9, 0.0, 0.033, 6.57, 0.0006),
        },
        "data_to_output": {
            "cell_rise": surface(14.5 + shift, 1.5, 0.085, 3.95, 0.0012),
            "cell_fall": surface(13.0 + shift, 1.4, 0.07, 3.2, 0.0009),
            "rise_transition": surface(5.7, 0.0, 0.035, 8.6, 0.0005),
            "fall_transition": surface(6.1, 0.0, 0.045, 6.55, 0.0007),
        },
        "setup": {
            "rise_constraint": surface(16.0 + shift, 0.0, 0.115, -0.048, 0.00008),
            "fall_constraint": surface(19.0 + shift, 0.0, 0.13, -0.052, 0.0001),
        },
        "hold": {
            "rise_constraint": surface(-5.5 + shift, 0.0, -0.028, 0.062, -0.00005),
            "fall_constraint": surface(-3.2 + shift, 0.0, -0.031, 0.058, -0.00004),
        },
    }


def record(cell):
    description = tomllib.loads((CELLS / f"{cell}.toml").read_text())
    tables = cell_surfaces(SHIFTS[cell])
    return {
        "note": f"made up for the latch mapping and timing tests by {Path(__file__).name}; "
                "these numbers are not characterised",
        "cell": cell,
        "corner": located.corner,
        "area": located.area(cell),
        "capacitance": {"CLK": {"rise": 0.49, "fall": 0.47}, "D": {"rise": 0.57, "fall": 0.55}},
        "delay": [delay(arc["related"], arc["timing_type"], arc["timing_sense"], tables[arc["group"]],
                        header.delay_index) for arc in description["delay"]],
        "constraint": [constraint(arc["timing_type"], tables[arc["group"]], header.constraint_index)
                       for arc in description["constraint"]],
        "sigma_method": "full",
        "sigmas": {"DELVTRAND": "25 mV", "U0MULT": "4 %", "L": "0.4 nm", "TFIN": "0.2 nm"},
    }


# WRITING
# Rows of numbers go on one line each, as in made_up_DFFHQNx1_record.json.

for cell in SHIFTS:
    text = json.dumps(record(cell), indent=1)
    text = re.sub(r"\[\s+([-0-9.,\s]+?)\s+\]", lambda found: "[" + re.sub(r",\s+", ", ", found[1]) + "]", text)
    Path(__file__).with_name(f"made_up_{cell.split('_')[0]}_record.json").write_text(text + "\n")
