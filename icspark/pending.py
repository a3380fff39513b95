import csv
import re
import shlex
import tomllib
from pathlib import Path

from icspark.corners import CORNER_NAMES
from icspark.nldm import GridPlan
from icspark.runinfo import WHOLE

# accuracy rows and the bench that ends their stay on the list; pi_left_out counts misses
# and may stand there
ACCURACY_BENCHES = {"pi_qcrit": "wire", "pi_width": "wire", "rc_qcrit": "wire", "rc_width": "wire",
                    "path_delay": "dcalc"}
PI_STATES = ("written", "left out")


def pending_rows(path: Path) -> dict[str, str]:
    """Each row's key and its reason."""
    if not path.is_file():
        raise FileNotFoundError(f"pending list missing: {path}")
    rows = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#")[0].split(maxsplit=1)
        if not words:
            continue
        if len(words) < 2:
            raise ValueError(f"{path}:{number}: row {words[0]} gives no reason")
        if words[0] in rows:
            raise ValueError(f"{path}:{number}: row {words[0]} stands twice")
        rows[words[0]] = words[1].strip()
    return rows


def pending_keys(path: Path) -> list[str]:
    return list(pending_rows(path))


def read_config(config_path: Path) -> dict:
    if not config_path.is_file():
        raise FileNotFoundError(f"signoff configuration missing: {config_path}")
    with config_path.open("rb") as handle:
        try:
            return tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise ValueError(f"{config_path}: {error}") from None


def config_name(config_path: Path) -> str:
    """The NAME of the configuration's pending rows: its name key, else the file's name."""
    return str(read_config(config_path).get("name", config_path.stem))


def wire_sample(config_path: Path) -> str:
    """The sample that the configuration's wire bench runs, from --sample in its command."""
    config = read_config(config_path)
    benches = [bench for bench in config.get("bench", []) if bench.get("name") == "wire"]
    if len(benches) != 1:
        raise ValueError(f"{config_path}: {len(benches)} [[bench]] entries named wire, expected one")
    command = str(benches[0].get("command", ""))
    try:
        words = shlex.split(command)
    except ValueError as error:
        raise ValueError(f"{config_path}: the wire bench's command {command!r} does not read: {error}") from None
    named = [after for word, after in zip(words, words[1:]) if word == "--sample"]
    named += [word.split("=", 1)[1] for word in words if word.startswith("--sample=")]
    if len(named) != 1 or not named[0]:
        raise ValueError(f"{config_path}: the wire bench's command {command!r} must name one sample "
                         f"with --sample")
    return named[0]


def accuracy_problems(config_path: Path, pending_path: Path) -> list[str]:
    """Accuracy rows that stand in the pending list although their bench or library exists."""
    config = read_config(config_path)
    benches = {bench["name"] for bench in config.get("bench", [])}
    liberty = "no_liberty" not in config.get("models", {})
    problems = []
    for key in pending_keys(pending_path):
        parts = key.split(":")
        if len(parts) >= 3 and parts[1] == "spec" and ACCURACY_BENCHES.get(parts[2]) in benches:
            problems.append(f"{key} stands in {pending_path}, but it is an accuracy row and the "
                            f"{ACCURACY_BENCHES[parts[2]]} bench exists; such a row never stands there")
        if len(parts) >= 2 and parts[1] in ("arcs", "reference") and liberty:
            problems.append(f"{key} stands in {pending_path}, but the Liberty is written")
    return problems


def pi_model_states(table: Path, sample: str | None = None) -> dict[str, str]:
    """Each net's pi model state, from a whole sample's table; from the named sample's when given."""
    if not table.is_file():
        wanted = f" of the sample {sample}; run icspark run --sample {sample}" if sample else ""
        raise FileNotFoundError(f"pi model table missing: {table}{wanted}")
    states = {}
    with table.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"net", "pi_model"} <= set(reader.fieldnames):
            raise ValueError(f"{table}: columns must include net and pi_model")
        for number, row in enumerate(reader, 2):
            if row["pi_model"] not in PI_STATES or not row["net"]:
                raise ValueError(f"{table}:{number}: net {row['net']!r} with pi_model {row['pi_model']!r}")
            selection = row.get("selection")
            if sample is not None and selection != f"{WHOLE} {sample}":
                raise ValueError(f"{table}:{number}: written by a run of {selection or 'no stated sample'}, "
                                 f"not of the {WHOLE} {sample}; run icspark run --sample {sample}")
            if selection is not None and not selection.startswith(WHOLE):
                raise ValueError(f"{table}:{number}: written by a run of {selection or 'no stated sample'}; "
                                 f"the rows are judged on a whole sample's table")
            states[row["net"]] = row["pi_model"]
    if not states:
        raise ValueError(f"{table}: no nets")
    return states


def coarse_corner_problems(config_path: Path, table: Path) -> list[str]:
    """Every corner where the table writes a coarse ladder is one that the configuration's
    coarse-ladder rows judge; a row with no corners judges them all."""
    config = read_config(config_path)
    rows = [row for row in config.get("spec", []) if str(row.get("figure", "")).startswith("wire.rc_")]
    if not table.is_file():
        raise FileNotFoundError(f"pi model table missing: {table}")
    written = set()
    with table.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"net", "corner", "rc_model"} <= set(reader.fieldnames):
            raise ValueError(f"{table}: columns must include net, corner and rc_model")
        for number, row in enumerate(reader, 2):
            if row["corner"] not in CORNER_NAMES or row["rc_model"] not in ("", *PI_STATES):
                raise ValueError(f"{table}:{number}: net {row['net']!r} at corner {row['corner']!r} "
                                 f"with rc_model {row['rc_model']!r}")
            if row["rc_model"] == "written":
                written.add(row["corner"])
    if written and not rows:
        return [f"{table} writes coarse ladders, but {config_path} has no wire.rc_ row to judge them"]
    problems = []
    for row in rows:
        judged = set(row.get("corners", CORNER_NAMES))
        unjudged = [corner for corner in CORNER_NAMES if corner in written - judged]
        if unjudged:
            problems.append(f"{config_path}: row {row.get('name')} does not judge {', '.join(unjudged)}, "
                            f"where {table} writes a coarse ladder")
    return problems


def names_net(reason: str, net: str) -> bool:
    """Whether the reason names the net as a word of its own; a name that goes on (NET.x, NETa) is another."""
    return re.search(rf"(?<![\w.]){re.escape(net)}(?!\w|\.\w)", reason) is not None


def wire_row_problems(table: Path, pending_path: Path, sample: str | None = None,
                      name: str | None = None) -> list[str]:
    """Every pi model left out stands as wire:NET, and no such row names a net whose pi passed.
    With the configuration's name, its NAME:spec:pi_left_out row names every net left out and
    no net whose pi model is written.

    A row for a net that the table does not hold (one from another sample) is not judged here."""
    states = pi_model_states(table, sample)
    every = pending_rows(pending_path)
    rows = {key[len("wire:"):] for key in every if key.startswith("wire:")}
    problems = []
    for net, state in sorted(states.items()):
        if state == "left out" and net not in rows:
            problems.append(f"pi model of {net} is left out, but {pending_path} has no wire:{net} row")
        if state == "written" and net in rows:
            problems.append(f"{pending_path} holds wire:{net}, but its pi model passed")
    if name is None:
        return problems
    key = f"{name}:spec:pi_left_out"
    left_out = [net for net, state in sorted(states.items()) if state == "left out"]
    if key not in every:
        if left_out:
            problems.append(f"{len(left_out)} pi models are left out ({', '.join(left_out)}), but "
                            f"{pending_path} has no {key} row naming them")
        return problems
    unnamed = [net for net in left_out if not names_net(every[key], net)]
    if unnamed:
        problems.append(f"{key} in {pending_path} does not name the left-out {', '.join(unnamed)}")
    named = [net for net, state in sorted(states.items()) if state == "written" and names_net(every[key], net)]
    if named:
        problems.append(f"{key} in {pending_path} names {', '.join(named)}, whose pi models are written")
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
