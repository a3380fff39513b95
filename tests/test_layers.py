import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parent.parent / "icspark"

# bottom to top; a module may import its own layer and the layers below it
LAYERS = (
    ("facts", {"__init__", "cells", "kit", "corners", "runinfo", "buildfolder"}),
    ("decks", {"decks", "topology", "wire", "spef"}),
    ("pool", {"pool"}),
    ("tools", {"sta", "nldm", "verilog", "synth"}),
    ("nets", {"nets", "waveform"}),
    ("search", {"strike", "least", "orderings", "pi_accuracy", "coarse", "montecarlo", "driver"}),
    ("library", {"liberty"}),
    ("report", {"report", "pending", "results"}),
    ("command", {"flow", "cli", "receiver", "arcstep", "driverstudy", "__main__"}),
)


def layer_of(module: str) -> int:
    for rank, (_, members) in enumerate(LAYERS):
        if module in members:
            return rank
    raise KeyError(module)


def imports_of(path: Path) -> set[str]:
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.ImportFrom) and node.module:
            if node.module == "icspark":
                found.update(alias.name for alias in node.names)
            elif node.module.startswith("icspark."):
                found.add(node.module.split(".")[1])
        elif isinstance(node, ast.Import):
            found.update(alias.name.split(".")[1] for alias in node.names if alias.name.startswith("icspark."))
    return found


def upward_imports(package: Path) -> list[str]:
    problems = []
    for path in sorted(package.glob("*.py")):
        module = path.stem
        try:
            own = layer_of(module)
        except KeyError:
            problems.append(f"{module} belongs to no layer")
            continue
        for target in sorted(imports_of(path)):
            if target == "__version__":
                target = "__init__"
            try:
                above = layer_of(target) > own
            except KeyError:
                problems.append(f"{module} imports {target}, which belongs to no layer")
                continue
            if above:
                problems.append(f"{module} ({LAYERS[own][0]}) imports {target} ({LAYERS[layer_of(target)][0]})")
    return problems


def test_every_stage_imports_only_stages_below_it():
    assert upward_imports(PACKAGE) == []


@pytest.mark.parametrize("text, problem", [
    ("from icspark.flow import git_commit\n", "liberty (library) imports flow (command)"),
    ("from icspark.strike import Bench\n", "nets (nets) imports strike (search)"),
    ("from icspark.nowhere import thing\n", "imports nowhere, which belongs to no layer"),
])
def test_an_upward_or_unknown_import_is_found(tmp_path, text, problem):
    module = "nets" if "strike" in text else "liberty"
    (tmp_path / f"{module}.py").write_text("import json\n" + text)
    (found,) = upward_imports(tmp_path)
    assert problem in found


def test_a_module_outside_the_layers_is_found(tmp_path):
    (tmp_path / "dashboard.py").write_text("x = 1\n")
    assert upward_imports(tmp_path) == ["dashboard belongs to no layer"]
