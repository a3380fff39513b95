import csv
import json
import types
from collections.abc import Callable
from dataclasses import fields
from pathlib import Path
from typing import get_type_hints

from icspark.buildfolder import write_text
from icspark.cells import RECEIVER
from icspark.strike import Record

MANIFEST_KEYS = ("command", "commit", "date")
STATUSES = ("flip", "masked", "beyond", "unconfirmed", "unstruck")
BOOLS = {"True": True, "False": False}


def receiver_alone(record: Record) -> bool:
    return record.model == "lumped" and record.load_ff == 0


def group_of(record: Record) -> tuple[str, str, str]:
    return record.cell, record.flavour, record.corner


def least_charges(records: list[Record]) -> list[Record]:
    best: dict[tuple, Record] = {}
    for record in records:
        if record.status != "flip" or record.charge_fc is None or not receiver_alone(record):
            continue
        group = group_of(record)
        held = best.get(group)
        rank = (record.charge_fc, record.vector, record.net, record.polarity)
        if held is None or rank < (held.charge_fc, held.vector, held.net, held.polarity):
            best[group] = record
    return [best[group] for group in sorted(best)]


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


def write_least_rst(records: list[Record], manifest: dict, path: Path):
    check_manifest(manifest, "least critical charges")
    if not records:
        raise ValueError("least critical charges: no records")
    least = least_charges(records)

    # groups with no flip on the receiver alone
    counts: dict[tuple, dict[str, int]] = {}
    for record in records:
        counts.setdefault(group_of(record), {})
        if receiver_alone(record):
            tally = counts[group_of(record)]
            tally[record.status] = tally.get(record.status, 0) + 1
    won = {group_of(record) for record in least}
    empty = sorted(group for group in counts if group not in won)
    statuses = [*STATUSES, *sorted({s for g in empty for s in counts[g]} - set(STATUSES))]

    title = "Least critical charges"
    lines = [title, "=" * len(title), "",
             f"The table gives the least confirmed critical charge of each cell, flavour and corner "
             f"on the receiver alone, with the {RECEIVER} receiver as the only load and no wire. "
             f"It is taken from the records of one run, ``{manifest['command']}`` at commit "
             f"``{manifest['commit']}`` on {manifest['date']}.", ""]
    if least:
        lines += list_table(
            ["cell", "flavour", "corner", "VDD (V)", "vector", "net", "polarity", "charge (fC)"],
            [[r.cell, r.flavour, r.corner, f"{r.vdd:g}", r.vector, r.net, r.polarity,
              f"{r.charge_fc:.3f}"] for r in least],
            [12, 8, 14, 8, 16, 10, 10, 10])
    else:
        lines += ["No cell, flavour and corner has a confirmed flip on the receiver alone.", ""]

    if empty:
        heading = "No confirmed flip"
        lines += [heading, "-" * len(heading), "",
                  "These cells, flavours and corners have records but no confirmed flip on the "
                  "receiver alone. The counts are of their receiver-alone records by status.", ""]
        lines += list_table(
            ["cell", "flavour", "corner", *statuses],
            [[*group, *(str(counts[group].get(s, 0)) for s in statuses)] for group in empty],
            [12, 8, 14, *[8] * len(statuses)])

    lines += ["This page is generated by ``icspark least`` from ``build/qcrit/qcrit.csv`` and "
              "``build/qcrit/run.json``.", ""]
    write_text(Path(path), "\n".join(lines))
