import csv
from dataclasses import dataclass, replace
from pathlib import Path

from icspark.cells import FLAVOURS, cell as cell_named, parse_vector, vector_text
from icspark.strike import Record

COLUMNS = ("cell", "flavour", "net", "polarity", "stronger", "weaker")
POLARITIES = ("n-hit", "p-hit")
HELD, MISSED, NOT_JUDGED = "held", "missed", "not judged"


@dataclass(frozen=True)
class Ordering:
    cell: str
    flavour: str
    net: str
    polarity: str
    stronger: str
    weaker: str


@dataclass(frozen=True)
class OrderingResult:
    ordering: Ordering
    corner: str
    stronger: Record | None
    weaker: Record | None
    outcome: str
    reason: str = ""


# reading the file

def cell_vector(text: str, inputs: tuple[str, ...]) -> str:
    vector = parse_vector(text)
    if len(text.split()) != len(vector) or set(vector) != set(inputs):
        raise ValueError(f"vector {text!r} must set exactly {', '.join(inputs)} once each")
    return vector_text({pin: vector[pin] for pin in inputs})


def ordering_from_row(row: dict[str, str]) -> Ordering:
    cell = cell_named(row["cell"])
    if row["flavour"] not in FLAVOURS:
        raise ValueError(f"unknown flavour {row['flavour']!r}, expected one of {FLAVOURS}")
    if not row["net"]:
        raise ValueError("no net")
    if row["polarity"] not in POLARITIES:
        raise ValueError(f"polarity {row['polarity']!r} is neither n-hit nor p-hit")
    stronger = cell_vector(row["stronger"], cell.inputs)
    weaker = cell_vector(row["weaker"], cell.inputs)
    if stronger == weaker:
        raise ValueError(f"stronger and weaker are the same vector {stronger!r}")
    return Ordering(cell.name, row["flavour"], row["net"], row["polarity"], stronger, weaker)


def read_orderings(path: Path) -> list[Ordering]:
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"orderings missing: {path}")

    # line numbers are kept, so comment lines do not shift the rows named in errors
    lines = [(number, line) for number, line in enumerate(path.read_text().splitlines(), 1)
             if line.strip() and not line.lstrip().startswith("#")]
    if not lines:
        raise ValueError(f"{path}: empty, no header and no orderings")
    header_line, header_text = lines[0]
    header = [name.strip() for name in next(csv.reader([header_text]))]
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise ValueError(f"{path}: line {header_line} lacks columns {missing}")

    orderings, seen = [], {}
    for number, text in lines[1:]:
        values = [value.strip() for value in next(csv.reader([text]))]
        if len(values) != len(header):
            raise ValueError(f"{path}: line {number} has {len(values)} fields, "
                             f"the header has {len(header)}")
        try:
            ordering = ordering_from_row(dict(zip(header, values)))
        except ValueError as error:
            raise ValueError(f"{path}: line {number}: {error}") from None
        if ordering in seen:
            raise ValueError(f"{path}: line {number} repeats line {seen[ordering]}")
        seen[ordering] = number
        orderings.append(ordering)
    if not orderings:
        raise ValueError(f"{path}: no orderings below the header")
    return orderings


def for_flavour(orderings: list[Ordering], flavour: str) -> list[Ordering]:
    if flavour not in FLAVOURS:
        raise ValueError(f"unknown flavour {flavour!r}, expected one of {FLAVOURS}")
    return [replace(ordering, flavour=flavour) for ordering in orderings if ordering.flavour == "R"]


# checking the records

def side_problem(side: str, record: Record | None, ordering: Ordering,
                 found: int) -> str | None:
    vector = getattr(ordering, side)
    if found > 1:
        return f"{side} {vector} has {found} receiver-alone records"
    if record is None:
        return f"no receiver-alone record of {side} {vector}"
    if record.polarity != ordering.polarity:
        return f"{side} struck as {record.polarity}"
    if record.status != "flip":
        return f"{side} {record.status}"
    if record.charge_fc is None:
        return f"{side} flip without a charge"
    return None


def judge(ordering: Ordering, corner: str, alone: dict[tuple, list[Record]]) -> OrderingResult:
    picked, problems = {}, []
    for side in ("stronger", "weaker"):
        found = alone.get((ordering.cell, ordering.flavour, corner, getattr(ordering, side),
                           ordering.net), [])
        picked[side] = found[0] if len(found) == 1 else None
        problem = side_problem(side, picked[side], ordering, len(found))
        if problem:
            problems.append(problem)
    stronger, weaker = picked["stronger"], picked["weaker"]

    # a masked side needs more than the validation pulse, so it outranks any flip
    if problems == ["stronger masked"] and weaker.status == "flip":
        return OrderingResult(ordering, corner, stronger, weaker, HELD, "stronger masked")
    if problems == ["weaker masked"] and stronger.status == "flip":
        return OrderingResult(ordering, corner, stronger, weaker, MISSED, "weaker masked")
    if problems:
        return OrderingResult(ordering, corner, stronger, weaker, NOT_JUDGED, ", ".join(problems))
    outcome = HELD if stronger.charge_fc > weaker.charge_fc else MISSED
    return OrderingResult(ordering, corner, stronger, weaker, outcome)


def check_orderings(records: list[Record], orderings: list[Ordering]) -> list[OrderingResult]:
    corners: dict[tuple[str, str], set[str]] = {}
    alone: dict[tuple, list[Record]] = {}
    for record in records:
        corners.setdefault((record.cell, record.flavour), set()).add(record.corner)
        if record.model == "lumped" and record.load_ff == 0:
            key = (record.cell, record.flavour, record.corner, record.vector, record.net)
            alone.setdefault(key, []).append(record)

    results = []
    for ordering in orderings:
        found = sorted(corners.get((ordering.cell, ordering.flavour), ()))
        if not found:
            results.append(OrderingResult(ordering, "", None, None, NOT_JUDGED,
                                          f"no records of {ordering.cell}_{ordering.flavour}"))
        for corner in found:
            results.append(judge(ordering, corner, alone))
    return sorted(results, key=lambda r: (r.corner, r.ordering.cell, r.ordering.flavour,
                                          r.ordering.net, r.ordering.stronger, r.ordering.weaker,
                                          r.ordering.polarity))


def side_text(vector: str, record: Record | None) -> str:
    if record is None:
        return f"{vector} no record"
    if record.charge_fc is None:
        return f"{vector} {record.status}"
    return f"{vector} {record.charge_fc:.3f} fC ({record.status})"


def describe(result: OrderingResult) -> str:
    ordering = result.ordering
    text = (f"{result.outcome:<11} {ordering.cell}_{ordering.flavour} {result.corner or '-'} "
            f"{ordering.net} {ordering.polarity}: stronger "
            f"{side_text(ordering.stronger, result.stronger)}, weaker "
            f"{side_text(ordering.weaker, result.weaker)}")
    return f"{text}, {result.reason}" if result.reason else text
