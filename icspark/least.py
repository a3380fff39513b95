import csv
import json
import types
from collections.abc import Callable
from dataclasses import fields
from pathlib import Path
from typing import get_type_hints

from icspark.buildfolder import replaced, write_text
from icspark.cells import RECEIVER, cell as cell_named, vector_text
from icspark.kit import Kit, ngspice_block
from icspark.runinfo import ROOT, WHOLE
from icspark.strike import SETTINGS, Record, Settings
from icspark.topology import candidate_nets, topology

MANIFEST_KEYS = ("command", "commit", "date")
STATUSES = ("flip", "masked", "beyond", "unconfirmed", "unstruck")
POLARITIES = ("n-hit", "p-hit")
BOOLS = {"True": True, "False": False}
FULL = "full"
COMMITTED_PAGE = ROOT / "doc" / "least_charges.rst"
PAGE_NAME = "least_charges.rst"
PULSE_KEYS = ("rise_time_constant_ps", "fall_time_constant_ps", "start_ps")
LEAST_COLUMNS = ("cell", "flavour", "corner", "vdd", "temp", "extrapolated", "polarity", "charge_fc",
                 "vector", "net", "covers", "model", "layer", "length_um", "load_ff", "deck_hash",
                 "selection")


def receiver_alone(record: Record) -> bool:
    return record.model == "lumped" and record.load_ff == 0


def group_of(record: Record) -> tuple[str, str, str]:
    return record.cell, record.flavour, record.corner


def least_charges(records: list[Record]) -> list[Record]:
    """The least confirmed flip on the receiver alone of each cell, flavour, corner and polarity."""
    best: dict[tuple, Record] = {}
    for record in records:
        if record.status != "flip" or record.charge_fc is None or not receiver_alone(record):
            continue
        key = (*group_of(record), record.polarity)
        held = best.get(key)
        if held is None or (record.charge_fc, record.vector, record.net) < \
                (held.charge_fc, held.vector, held.net):
            best[key] = record
    return [best[key] for key in sorted(best)]


# nets and vectors that a group's search covered

def cell_nets(kit: Kit, pairs) -> dict[tuple[str, str], tuple[str, ...]]:
    """The nets that a search strikes of each (cell, flavour), from the kit's netlist."""
    nets = {}
    for name, flavour in sorted(set(pairs)):
        cell = cell_named(name)
        full = cell.full_name(flavour)
        found = topology(ngspice_block(kit.cell_block(full, flavour)), full)
        nets[(name, flavour)] = tuple(candidate_nets(found, cell))
    return nets


def coverage(records: list[Record], nets: tuple[str, ...]) -> str:
    """The nets and vectors of one cell, flavour and corner struck on the receiver alone, as
    'every net at every vector', 'Y at every vector', or each net with its vectors."""
    (name,) = {record.cell for record in records}
    cell = cell_named(name)
    vectors = [vector_text(vector) for vector in cell.vectors()]
    struck: dict[str, set[str]] = {}
    for record in records:
        if not receiver_alone(record):
            continue
        where = f"{record.cell}_{record.flavour} {record.corner}"
        if record.net not in nets:
            raise ValueError(f"{where}: net {record.net} is not a net of the kit's cell "
                             f"({', '.join(nets)})")
        if record.vector not in vectors:
            raise ValueError(f"{where}: {record.vector!r} is not a vector of {name}")
        struck.setdefault(record.net, set()).add(record.vector)
    if not struck:
        raise ValueError(f"{name}: no record on the receiver alone")

    if all(len(struck.get(net, ())) == len(vectors) for net in nets):
        return "every net at every vector"
    ordered = [cell.output, *(net for net in nets if net != cell.output)]
    parts = []
    for net in ordered:
        if net not in struck:
            continue
        held = struck[net]
        shown = "every vector" if len(held) == len(vectors) else \
            ", ".join(vector for vector in vectors if vector in held)
        parts.append(f"{net} at {shown}")
    return "; ".join(parts)


def coverages(records: list[Record], nets: dict[tuple[str, str], tuple[str, ...]]) -> dict[tuple, str]:
    groups: dict[tuple, list[Record]] = {}
    for record in records:
        if receiver_alone(record):
            groups.setdefault(group_of(record), []).append(record)
    found = {}
    for group, members in groups.items():
        pair = group[:2]
        if pair not in nets:
            raise ValueError(f"{pair[0]}_{pair[1]}: no net list for its coverage")
        found[group] = coverage(members, nets[pair])
    return found


def write_least_table(records: list[Record], nets: dict[tuple[str, str], tuple[str, ...]], folder: Path):
    covered = coverages(records, nets)
    with replaced(Path(folder) / "least.csv", newline="") as handle:
        writer = csv.DictWriter(handle, LEAST_COLUMNS, extrasaction="ignore")
        writer.writeheader()
        for record in least_charges(records):
            writer.writerow({**record.row(), "covers": covered[group_of(record)]})


# the strike's pulse, as run.json carries it

def pulse_entry(settings: Settings = SETTINGS) -> dict:
    return {"shape": "double-exponential",
            "rise_time_constant_ps": round(settings.tau_r * 1e12, 6),
            "fall_time_constant_ps": round(settings.tau_f * 1e12, 6),
            "start_ps": round(settings.t0 * 1e12, 6)}


def check_pulse(manifest: dict, where: str) -> dict:
    pulse = manifest.get("pulse")
    if not isinstance(pulse, dict):
        raise ValueError(f"{where}: the run manifest has no pulse")
    if not isinstance(pulse.get("shape"), str) or not pulse["shape"].strip():
        raise ValueError(f"{where}: the pulse has no shape")
    for key in PULSE_KEYS:
        value = pulse.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise ValueError(f"{where}: the pulse has no positive {key}")
    return pulse


# records back from qcrit.csv

def converter(name: str, annotation) -> Callable:
    optional = isinstance(annotation, types.UnionType) and type(None) in annotation.__args__
    if optional:
        (annotation,) = [kind for kind in annotation.__args__ if kind is not type(None)]
    if annotation is bool:
        def plain(text: str):
            if text not in BOOLS:
                raise ValueError(f"{text!r} is neither True nor False")
            return BOOLS[text]
    elif annotation in (str, float, int):
        plain = annotation
    else:
        raise TypeError(f"Record.{name}: no reader for {annotation!r}")
    if not optional:
        return plain
    return lambda text: None if text == "" else plain(text)


def read_records(path: Path) -> list[Record]:
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"records missing: {path}")
    hints = get_type_hints(Record)
    readers = {f.name: converter(f.name, hints[f.name]) for f in fields(Record)}

    records = []
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        header = reader.fieldnames
        if header is None:
            raise ValueError(f"{path}: empty, no header")
        missing = [name for name in readers if name not in header]
        unknown = [name for name in header if name not in readers]
        if missing or unknown or len(header) != len(set(header)):
            raise ValueError(f"{path}: line 1 header does not match Record "
                             f"(missing {missing}, unknown {unknown})")
        for row in reader:
            line = reader.line_num
            if None in row or None in row.values():
                raise ValueError(f"{path}: line {line} does not have {len(header)} fields")
            values = {}
            for name, read in readers.items():
                try:
                    values[name] = read(row[name])
                except ValueError as error:
                    raise ValueError(f"{path}: line {line} column {name}: {error}") from None
            records.append(Record(**values))
    return records


def check_manifest(manifest: dict, where: str) -> dict:
    if not isinstance(manifest, dict):
        raise ValueError(f"{where}: the run manifest is not a JSON object")
    for key in MANIFEST_KEYS:
        value = manifest.get(key)
        if not isinstance(value, str) or not value.strip():
            raise ValueError(f"{where}: the run manifest has no {key}")
    return manifest


def full_run(manifest: dict) -> bool:
    return manifest.get("sample") == FULL and manifest.get("selection") == f"{WHOLE} {FULL}"


def page_path(manifest: dict, out: Path | None, build: Path, committed: Path | None = None,
              name: str = PAGE_NAME) -> Path:
    """Where the page goes: the committed page from the full run's table, build/ otherwise. The
    committed page asked for from any other table is refused."""
    committed = COMMITTED_PAGE if committed is None else Path(committed)
    if out is None:
        return committed if full_run(manifest) else Path(build) / name
    if not full_run(manifest) and Path(out).resolve() == committed.resolve():
        made = manifest.get("selection") or "a run that names no sample"
        raise ValueError(f"{out} is written only from the table of the whole sample full, and "
                         f"{Path(build) / 'qcrit'} holds the {made}; without --out this table's page goes to "
                         f"{Path(build) / name}")
    return Path(out)


def read_manifest(path: Path) -> dict:
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"run manifest missing: {path}")
    try:
        manifest = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not JSON ({error})") from None
    return check_manifest(manifest, str(path))


# the page

def list_table(header: list[str], rows: list[list[str]], widths: list[int]) -> list[str]:
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {value}" for value in row[1:])
    return lines + [""]


def number(value: float) -> str:
    return f"{value:g}"


def write_least_rst(records: list[Record], manifest: dict, nets: dict[tuple[str, str], tuple[str, ...]],
                    path: Path):
    check_manifest(manifest, "least critical charges")
    pulse = check_pulse(manifest, "least critical charges")
    if not records:
        raise ValueError("least critical charges: no records")
    made = {record.selection for record in records}
    if made != {manifest.get("selection")}:
        raise ValueError(f"least critical charges: the records come from {', '.join(sorted(made))} "
                         f"and the run manifest from {manifest.get('selection') or 'no selection'}")
    least = {(*group_of(record), record.polarity): record for record in least_charges(records)}
    covered = coverages(records, nets)

    # receiver-alone records by status, for the polarities with no flip
    counts: dict[tuple, dict[str, int]] = {}
    for record in records:
        if receiver_alone(record):
            tally = counts.setdefault((*group_of(record), record.polarity), {})
            tally[record.status] = tally.get(record.status, 0) + 1
    won = sorted({key[:3] for key in least})
    empty = sorted(key for key in counts if key not in least)
    statuses = [*STATUSES, *sorted({s for key in empty for s in counts[key]} - set(STATUSES))]
    vdd = {group_of(record): record.vdd for record in records}

    title = "Least critical charges"
    lines = [title, "=" * len(title), "",
             f"The table gives the least confirmed critical charge of each cell, flavour and corner "
             f"on the receiver alone, with the {RECEIVER} receiver as the only load and no wire, "
             f"once for n-hits and once for p-hits. It is taken from the records of one run, "
             f"``{manifest['command']}`` at commit ``{manifest['commit']}`` on {manifest['date']}.", "",
             f"The strike is a {pulse['shape']} current that starts "
             f"{number(pulse['start_ps'])} ps into the transient, with a rise time constant of "
             f"{number(pulse['rise_time_constant_ps'])} ps and a fall time constant of "
             f"{number(pulse['fall_time_constant_ps'])} ps.", "",
             "Each net is struck at each vector in the polarity of its state, as an n-hit where it is "
             "high and as a p-hit where it is low, so a polarity's least charge is taken over the "
             "points of the coverage where the net has that state. The coverage names the nets and "
             "vectors that the run struck in the cell, flavour and corner. It is every net at every "
             "vector, Y at every vector, or Y with the other nets and the vectors at which they "
             "were struck.", ""]
    if won:
        rows = []
        for group in won:
            row = [*group, number(vdd[group]), covered[group]]
            for polarity in POLARITIES:
                record = least.get((*group, polarity))
                row += ["no flip", "", ""] if record is None else \
                    [f"{record.charge_fc:.3f}", record.vector, record.net]
            rows.append(row)
        lines += list_table(
            ["cell", "flavour", "corner", "VDD (V)", "coverage", "n-hit (fC)", "n-hit vector", "n-hit net",
             "p-hit (fC)", "p-hit vector", "p-hit net"],
            rows, [10, 6, 10, 6, 18, 7, 10, 7, 7, 10, 7])
    else:
        lines += ["No cell, flavour and corner has a confirmed flip on the receiver alone.", ""]

    if empty:
        heading = "No confirmed flip"
        lines += [heading, "-" * len(heading), "",
                  "These cells, flavours, corners and polarities have records but no confirmed flip "
                  "on the receiver alone. The counts are of their receiver-alone records by status.", ""]
        lines += list_table(
            ["cell", "flavour", "corner", "polarity", *statuses],
            [[*key, *(str(counts[key].get(s, 0)) for s in statuses)] for key in empty],
            [12, 8, 14, 8, *[8] * len(statuses)])

    lines += ["This page is generated by ``icspark least`` from ``build/qcrit/qcrit.csv`` and "
              "``build/qcrit/run.json``, and the coverage from the kit's netlists.", ""]
    write_text(Path(path), "\n".join(lines))
