import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parent.parent / "evalsigma"

# Each module may import only modules before it, so every import points down the chain.
CHAIN = ("kit", "cells", "config", "spice", "measure", "runner", "stimulus", "table", "nominal", "capacitance",
         "criteria", "constraint", "implicit", "variation", "sensitivity", "screening", "montecarlo",
         "control_variate", "constraint_sigma", "second_order", "liberty", "common", "progress", "characterize",
         "study", "check", "control_variate_report", "second_order_report", "constraint_report",
         "sibling_report", "mirror_report", "report", "timed_path", "price", "timestep", "cli")


class LayerError(AssertionError):
    pass


def imported(source, name, top=1):
    """Package modules that the module source imports, at its top or inside a function. top is the relative
    level of the package in the module's own imports: 2 in a sub-package, whose own modules it leaves out."""
    try:
        tree = ast.parse(source, filename=name)
    except SyntaxError as error:
        raise LayerError(f"{name} cannot be parsed: {error}") from error
    found = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.ImportFrom):
            if node.level == top and node.module:
                found.add(node.module.split(".")[0])
            elif node.level == top:
                found.update(alias.name for alias in node.names)
            elif node.module and node.module.split(".")[0] == "evalsigma":
                parts = node.module.split(".")
                found.update([parts[1]] if len(parts) > 1 else [alias.name for alias in node.names])
        elif isinstance(node, ast.Import):
            for alias in node.names:
                parts = alias.name.split(".")
                if parts[0] == "evalsigma" and len(parts) > 1:
                    found.add(parts[1])
    return found


def upward(sources, chain=CHAIN):
    """Every import that does not point down the chain, as 'importer -> imported' lines."""
    unplaced = sorted(set(sources) - set(chain))
    if unplaced:
        raise LayerError(f"modules not placed in the chain: {', '.join(unplaced)}")
    rank = {name: position for position, name in enumerate(chain)}
    lines = []
    for name, source in sorted(sources.items()):
        for target in sorted(imported(source, name, 2 if sub_package(name) else 1)):
            if target not in rank:
                raise LayerError(f"{name} imports {target}, which is not a module of the chain")
            if rank[target] >= rank[name]:
                lines.append(f"{name} -> {target}")
    return lines


def package_sources():
    """Source of every module, a sub-package as one module whose imports are those of its files."""
    sources = {path.stem: path.read_text() for path in PACKAGE.glob("*.py") if path.stem != "__init__"}
    for folder in sorted(path for path in PACKAGE.iterdir() if (path / "__init__.py").is_file()):
        sources[folder.name] = "".join(path.read_text() for path in sorted(folder.glob("*.py")))
    return sources


def sub_package(name):
    return (PACKAGE / name / "__init__.py").is_file()


def test_every_import_points_down_the_chain():
    assert upward(package_sources()) == []


# THE CHECK ITSELF

def test_sub_package_imports_reach_the_package_and_leave_its_own_modules_out():
    source = "from .. import cells\nfrom ..measure import crossings\nfrom .bench import LOAD\nfrom . import push_out\n"
    assert imported(source, "criteria", 2) == {"cells", "measure"}


def test_imports_of_every_form_are_found():
    source = ("import numpy\nfrom . import kit, cells as cellmod\nfrom .measure import crossings\n"
              "from evalsigma import table\nimport evalsigma.runner\nfrom evalsigma.spice import Session\n"
              "def late():\n    from . import nominal\n")
    assert imported(source, "x") == {"kit", "cells", "measure", "table", "runner", "spice", "nominal"}


@pytest.mark.parametrize("first, second", [("kit", "cells"), ("cells", "kit")])
def test_an_upward_import_is_found_in_either_order(first, second):
    chain = (first, second)
    sources = {first: f"from . import {second}\n", second: ""}
    assert upward(sources, chain) == [f"{first} -> {second}"]
    assert upward({first: "", second: f"from . import {first}\n"}, chain) == []


def test_a_circle_is_found():
    sources = {"study": "from . import montecarlo\n", "montecarlo": "def f():\n    from . import study\n"}
    assert upward(sources, ("montecarlo", "study")) == ["montecarlo -> study"]


def test_a_module_importing_itself_is_upward():
    assert upward({"kit": "from . import kit\n"}, ("kit",)) == ["kit -> kit"]


def test_an_unplaced_module_fails():
    with pytest.raises(LayerError, match="not placed in the chain: extra"):
        upward({"kit": "", "extra": ""}, ("kit",))


def test_an_import_of_an_unknown_module_fails():
    with pytest.raises(LayerError, match="kit imports missing"):
        upward({"kit": "from . import missing\n"}, ("kit",))


def test_a_garbled_module_fails():
    with pytest.raises(LayerError, match="cannot be parsed"):
        upward({"kit": "def (:\n"}, ("kit",))
