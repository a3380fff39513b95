import csv
import json
from dataclasses import fields
from pathlib import Path

from icspark.strike import Failure, Label, Record, least_charges, load_inversions

LEAST_COLUMNS = ("cell", "flavour", "corner", "vdd", "temp", "extrapolated", "vector", "net",
                 "polarity", "load_ff", "charge_fc", "deck_hash")


def write_records(records: list[Record], folder: Path):
    folder.mkdir(parents=True, exist_ok=True)
    columns = [f.name for f in fields(Record)]
    ordered = sorted(records, key=lambda r: (r.cell, r.flavour, r.corner, r.vector, r.net, r.load_ff))
    with (folder / "qcrit.csv").open("w", newline="") as handle:
        writer = csv.DictWriter(handle, columns)
        writer.writeheader()
        for record in ordered:
            writer.writerow({k: "" if v is None else v for k, v in record.row().items()})
    (folder / "qcrit.json").write_text(json.dumps([r.row() for r in ordered], indent=1) + "\n")
    with (folder / "least.csv").open("w", newline="") as handle:
        writer = csv.DictWriter(handle, LEAST_COLUMNS, extrasaction="ignore")
        writer.writeheader()
        for record in least_charges(records):
            writer.writerow(record.row())


def misses(records: list[Record], failures: list[Failure],
           mismatches: dict[str, list[tuple[Label, str]]]) -> list[str]:
    lines = []
    for failure in failures:
        lines.append(f"failed       {failure.label}: {failure.error} (log {failure.log})")
    for record in sorted(records, key=lambda r: (r.corner, r.cell, r.vector, r.net, r.load_ff)):
        if record.status == "beyond":
            lines.append(f"beyond       {record.cell}_{record.flavour} {record.corner} {record.vector} "
                         f"{record.net} {record.polarity} {record.load_ff:g} fF: no flip at "
                         f"{record.lower_fc:.1f} fC")
        elif record.status == "unconfirmed":
            lines.append(f"unconfirmed  {record.cell}_{record.flavour} {record.corner} {record.vector} "
                         f"{record.net} {record.polarity} {record.load_ff:g} fF: {record.charge_fc:.3f} fC")
    for lighter, heavier in load_inversions(records):
        lines.append(f"inversion    {lighter.cell}_{lighter.flavour} {lighter.corner} {lighter.vector} "
                     f"{lighter.net}: {heavier.load_ff:g} fF at most {heavier.upper_fc:.3f} fC, "
                     f"{lighter.load_ff:g} fF at least {lighter.lower_fc:.3f} fC")
    for corner, found in sorted(mismatches.items()):
        for label, reason in found:
            lines.append(f"label        {label.cell}_{label.flavour} {corner} {label.vector} {label.net}: "
                         f"labelled {label.outcome} {label.polarity}, {reason}")
    return lines


def write_misses(lines: list[str], path: Path):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(line + "\n" for line in lines) if lines else "no misses\n")
