import csv
import tomllib
from pathlib import Path

from icspark.nldm import GridPlan
from icspark.runinfo import WHOLE

# accuracy rows and the bench that ends their stay on the list
ACCURACY_BENCHES = {"pi_qcrit": "wire", "pi_width": "wire", "path_delay": "dcalc"}
PI_STATES = ("written", "left out")


def pending_keys(path: Path) -> list[str]:
    if not path.is_file():
        raise FileNotFoundError(f"pending list missing: {path}")
    keys = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        if len(words) < 2:
            raise ValueError(f"{path}:{number}: row {words[0]} gives no reason")
        keys.append(words[0])
    return keys


def accuracy_problems(config_path: Path, pending_path: Path) -> list[str]:
    """Accuracy rows that stand in the pending list although their bench or library exists."""
    with config_path.open("rb") as handle:
        config = tomllib.load(handle)
    benches = {bench["name"] for bench in config.get("bench", [])}
    liberty = "no_liberty" not in config.get("models", {})
    problems = []
    for key in pending_keys(pending_path):
        parts = key.split(":")
        if len(parts) >= 3 and parts[1] == "spec" and ACCURACY_BENCHES.get(parts[2]) in benches:
            problems.append(f"{key} stands in {pending_path}, but the {ACCURACY_BENCHES[parts[2]]} "
                            f"bench exists")
        if len(parts) >= 2 and parts[1] in ("arcs", "reference") and liberty:
            problems.append(f"{key} stands in {pending_path}, but the Liberty is written")
    return problems


def pi_model_states(table: Path) -> dict[str, str]:
    if not table.is_file():
        raise FileNotFoundError(f"pi model table missing: {table}")
    states = {}
    with table.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"net", "pi_model"} <= set(reader.fieldnames):
            raise ValueError(f"{table}: columns must include net and pi_model")
        for number, row in enumerate(reader, 2):
            if row["pi_model"] not in PI_STATES or not row["net"]:
                raise ValueError(f"{table}:{number}: net {row['net']!r} with pi_model {row['pi_model']!r}")
            selection = row.get("selection")
            if selection is not None and not selection.startswith(WHOLE):
                raise ValueError(f"{table}:{number}: written by a run of {selection or 'no stated sample'}; "
                                 f"the rows are judged on a whole sample's table")
            states[row["net"]] = row["pi_model"]
    if not states:
        raise ValueError(f"{table}: no nets")
    return states


def wire_row_problems(table: Path, pending_path: Path) -> list[str]:
    """Every pi model left out stands as wire:NET, and no such row names a net whose pi passed.

    A row for a net that the table does not hold (one from the wire study) is not judged here."""
    states = pi_model_states(table)
    rows = {key[len("wire:"):] for key in pending_keys(pending_path) if key.startswith("wire:")}
    problems = []
    for name, state in sorted(states.items()):
        if state == "left out" and name not in rows:
            problems.append(f"pi model of {name} is left out, but {pending_path} has no wire:{name} row")
        if state == "written" and name in rows:
            problems.append(f"{pending_path} holds wire:{name}, but its pi model passed")
    return problems


def arc_row(cell: str, corner: str, arc: str) -> str:
    return f"arc:{cell}/{corner}/{arc.replace(' ', ',')}"


def liberty_row_problems(plan_path: Path, pending_path: Path) -> list[str]:
    """Every arc that the grid plan leaves out stands as arc:CELL/CORNER/ARC, and every such row
    names an arc that the plan leaves out."""
    plan = GridPlan.read(plan_path)
    left_out = {arc_row(*key) for key in plan.left_out}
    planned = {arc_row(*key) for key in plan.indices}
    rows = {key for key in pending_keys(pending_path) if key.startswith("arc:")}
    problems = [f"{key} is left out of the library, but {pending_path} has no such row"
                for key in sorted(left_out - rows)]
    problems += [f"{pending_path} holds {key}, but the grid plan writes that arc" if key in planned
                 else f"{pending_path} holds {key}, which the grid plan does not name"
                 for key in sorted(rows - left_out)]
    return problems
