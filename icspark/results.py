import csv
import hashlib
import json
import math
from dataclasses import dataclass
from pathlib import Path

from icspark.buildfolder import write_text
from icspark.cells import CELLS, FLAVOURS, RECEIVER
from icspark.corners import CORNER_NAMES
from icspark.least import POLARITIES, list_table, number, page_path, read_manifest, read_records, receiver_alone
from icspark.montecarlo import CORNER as MONTECARLO_CORNER, FLAVOUR as MONTECARLO_FLAVOUR
from icspark.montecarlo import LAYER as MONTECARLO_LAYER, LENGTH_UM as MONTECARLO_LENGTH_UM
from icspark.montecarlo import SIGMA, SUMMARY_COLUMNS
from icspark.runinfo import ROOT
from icspark.strike import Record

COMMITTED_PAGE = ROOT / "doc" / "results.rst"
PAGE_NAME = "results.rst"
SIGNOFF_REPORT = Path("signoff") / "icspark_full" / "report.json"
LEAST_FIELDS = ("cell", "flavour", "corner", "vdd", "polarity", "charge_fc", "vector", "net", "selection")
PI_FIELDS = ("net", "corner", "pi_model", "charge_ratio", "width_ratio", "rc_model", "rc_sections",
             "rc_charge_ratio", "rc_width_ratio", "selection")
PI_STATES = ("written", "left out")
DRIVER_FIELDS = ("cell", "flavour", "corner", "kind", "configurations", "median_ratio", "worst_ratio",
                 "worst_configuration", "median_predicted_slope", "median_searched_slope")
DRIVER_KINDS = ("output", "internal")
DRIVER_RUN_KEYS = ("configurations", "networks", "cpu_minutes")
WIRE_CORNER = "tt_nominal"
WIRE_FLAVOUR = "R"
WIRE_LENGTHS_UM = (10.0, 30.0, 100.0, 300.0)
WIRE_LAYER = "M3"
LAYER_LENGTH_UM = 100.0
LAYERS = ("M2", "M3", "M4", "M5", "M6", "M7")
ARC_KINDS = ("delay", "slew")
KIT_MEDIAN = "kit_median_error_"
DCALC_ROWS = {"path_delay": "dcalc.path_error_pct", "wire_delay": "dcalc.wire_delay_ratio"}
PATHS_MISS = ("Whole paths timed in OpenSTA as a user times them, through a net's written SPEF and the ramp "
              "library with the side inputs held by ``set_case_analysis``, already miss the specification's 10 % "
              "against ngspice on some nets, with OpenSTA the slower: XOR2xp5 R on 100 um of M3 at tt_nominal with "
              "A falling, inside the library's limits, and INVx1 R and NAND2xp5 R at ss_low, where the receiver's "
              "input slew passes max_transition.")


def order(value: str, names) -> tuple[int, str]:
    names = list(names)
    return (names.index(value), value) if value in names else (len(names), value)


def group_order(group: tuple[str, str, str]) -> tuple:
    cell, flavour, corner = group
    return order(cell, CELLS), order(flavour, FLAVOURS), order(corner, CORNER_NAMES)


# tables

def read_rows(path: Path, columns, what: str) -> list[tuple[int, dict]]:
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{what} missing: {path}")
    rows = []
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        header = reader.fieldnames
        if header is None:
            raise ValueError(f"{path}: empty, no header")
        missing = [column for column in columns if column not in header]
        if missing:
            raise ValueError(f"{path}: line 1 has no column {', '.join(missing)}")
        for row in reader:
            if None in row or None in row.values():
                raise ValueError(f"{path}: line {reader.line_num} does not have {len(header)} fields")
            rows.append((reader.line_num, row))
    if not rows:
        raise ValueError(f"{path}: no rows")
    return rows


def real(path: Path, line: int, row: dict, column: str, empty: bool = False) -> float | None:
    text = row[column]
    if empty and text == "":
        return None
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{path}: line {line} column {column}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{path}: line {line} column {column}: {text!r} is not a finite number")
    return value


def whole(path: Path, line: int, row: dict, column: str) -> int:
    text = row[column]
    if not text.isdigit():
        raise ValueError(f"{path}: line {line} column {column}: {text!r} is not a whole number")
    return int(text)


def one_of(path: Path, line: int, row: dict, column: str, allowed) -> str:
    if row[column] not in allowed:
        raise ValueError(f"{path}: line {line} column {column}: {row[column]!r} is not one of "
                         f"{', '.join(allowed)}")
    return row[column]


def same_run(path: Path, line: int, selection: str, manifest: dict):
    if selection != manifest.get("selection"):
        raise ValueError(f"{path}: line {line} comes from {selection or 'no selection'} and the run manifest "
                         f"from {manifest.get('selection') or 'no selection'}")


def source(manifest: dict) -> str:
    return f"``{manifest['command']}`` at commit ``{manifest['commit']}``"


def listed(names: list[str]) -> str:
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def literal(text: str) -> str:
    return f"``{text}``"


def heading(text: str) -> list[str]:
    return [text, "-" * len(text), ""]


# least charge of each cell, flavour and corner

@dataclass
class Least:
    cell: str
    flavour: str
    corner: str
    vdd: float
    polarity: str
    charge_fc: float
    vector: str
    net: str


def read_least(path: Path, manifest: dict) -> list[Least]:
    found = []
    for line, row in read_rows(path, LEAST_FIELDS, "least charges"):
        same_run(path, line, row["selection"], manifest)
        one_of(path, line, row, "cell", CELLS)
        one_of(path, line, row, "flavour", FLAVOURS)
        one_of(path, line, row, "corner", CORNER_NAMES)
        one_of(path, line, row, "polarity", POLARITIES)
        charge = real(path, line, row, "charge_fc")
        if not charge > 0:
            raise ValueError(f"{path}: line {line} column charge_fc: {row['charge_fc']!r} is not positive")
        found.append(Least(row["cell"], row["flavour"], row["corner"], real(path, line, row, "vdd"),
                           row["polarity"], charge, row["vector"], row["net"]))
    return found


def least_of_polarities(rows: list[Least]) -> list[Least]:
    best: dict[tuple, Least] = {}
    for row in rows:
        key = (row.cell, row.flavour, row.corner)
        held = best.get(key)
        if held is None or (row.charge_fc, row.polarity) < (held.charge_fc, held.polarity):
            best[key] = row
    return [best[key] for key in sorted(best, key=group_order)]


def least_section(rows: list[Least], manifest: dict) -> list[str]:
    lines = heading("Least critical charge")
    lines += [f"The tables give the least confirmed critical charge (fC) of each cell, flavour and corner on the "
              f"receiver alone, with the {RECEIVER} receiver as the only load and no wire, and the struck net and "
              f"polarity that give it. It is the lesser of the n-hit and p-hit values of ``build/qcrit/least.csv``, "
              f"written by {source(manifest)}. The page Least critical charges gives both polarities with their "
              f"vectors.", ""]
    least = least_of_polarities(rows)
    for flavour in [f for f in FLAVOURS if any(row.flavour == f for row in least)]:
        own = [row for row in least if row.flavour == flavour]
        corners = [corner for corner in CORNER_NAMES if any(row.corner == corner for row in own)]
        found = {(row.cell, row.corner): row for row in own}
        table = []
        for cell in [c for c in CELLS if any(row.cell == c for row in own)]:
            table.append([cell, *(f"{found[(cell, corner)].charge_fc:.3f} ({found[(cell, corner)].net}, "
                                  f"{found[(cell, corner)].polarity})" if (cell, corner) in found else "none"
                                  for corner in corners)])
        lines += [f"{flavour}:", ""]
        lines += list_table(["cell", *corners], table, [12, *[10] * len(corners)])
    return lines


# critical charge against wire length and layer

def wire_columns() -> list[tuple[str, float]]:
    columns = [("", 0.0)] + [(WIRE_LAYER, length) for length in WIRE_LENGTHS_UM]
    return columns + [(layer, LAYER_LENGTH_UM) for layer in LAYERS if layer != WIRE_LAYER]


def wire_place(record: Record) -> tuple[str, float] | None:
    if receiver_alone(record):
        return "", 0.0
    if record.model == "ladder":
        return record.layer, record.length_um
    return None


def flip_order(record: Record) -> tuple:
    return record.charge_fc, record.net, record.vector, record.polarity


def least_by_wire(records: list[Record]) -> dict[str, dict[tuple[str, float], Record | None]]:
    """Per cell, the least confirmed flip at each place of the grid over its vectors, nets and
    polarities; None where the cell has records there but no flip."""
    wanted = set(wire_columns())
    found: dict[str, dict[tuple[str, float], Record | None]] = {}
    for record in records:
        if record.flavour != WIRE_FLAVOUR or record.corner != WIRE_CORNER:
            continue
        place = wire_place(record)
        if place not in wanted:
            continue
        held = found.setdefault(record.cell, {})
        held.setdefault(place, None)
        if record.status == "flip" and record.charge_fc is not None and \
                (held[place] is None or flip_order(record) < flip_order(held[place])):
            held[place] = record
    return found


def wire_section(records: list[Record], manifest: dict) -> list[str]:
    found = least_by_wire(records)
    laddered = {cell for cell, places in found.items() if any(place[0] for place in places)}
    shown = [cell for cell in CELLS if cell in laddered]
    left = [cell for cell in CELLS if cell not in laddered]
    columns = [place for place in wire_columns() if any(place in found[cell] for cell in shown)]

    lines = heading("Critical charge against wire length and layer")
    lines += [f"The table gives the least confirmed critical charge of each {WIRE_FLAVOUR} cell at {WIRE_CORNER} "
              f"over its vectors, struck nets and polarities, with the wire as the full RC ladder. The first "
              f"column is the receiver alone (0 fF), and the struck net of each value is named. Where a sample "
              f"strikes some nets only on some wires, a value can lie above that of a longer wire. The records "
              f"are those of ``build/qcrit/qcrit.csv``, written by {source(manifest)}, and only the lengths and "
              f"layers that the table holds appear.", ""]
    if left:
        lines += [f"The table holds no ladder record of {listed(left)} in {WIRE_FLAVOUR} at {WIRE_CORNER}, "
                  f"so {'it is' if len(left) == 1 else 'they are'} left out.", ""]
    if not shown:
        return lines

    def title(place: tuple[str, float]) -> str:
        return "alone (fC)" if not place[0] else f"{number(place[1])} um {place[0]} (fC)"

    def shown_charge(cell: str, place: tuple[str, float]) -> str:
        if place not in found[cell]:
            return "not run"
        record = found[cell][place]
        return "no flip" if record is None else f"{record.charge_fc:.3f} ({record.net})"

    lines += list_table(["cell", *map(title, columns)],
                        [[cell, *(shown_charge(cell, place) for place in columns)] for cell in shown],
                        [12, *[8] * len(columns)])
    return lines


# pi models and coarse ladders

@dataclass
class PiNet:
    net: str
    corner: str
    pi_model: str
    charge: float | None
    width: float | None
    rc_model: str
    rc_sections: int | None
    rc_charge: float | None
    rc_width: float | None


def ratio(path: Path, line: int, row: dict, column: str) -> float | None:
    """A ratio as the nets stage writes it: none where no point gives one."""
    if row[column] == "none":
        return None
    value = real(path, line, row, column)
    if value < 0:
        raise ValueError(f"{path}: line {line} column {column}: {row[column]!r} is negative")
    return value


def read_pi_models(path: Path, manifest: dict) -> list[PiNet]:
    found = []
    for line, row in read_rows(path, PI_FIELDS, "pi model table"):
        same_run(path, line, row["selection"], manifest)
        if not row["net"]:
            raise ValueError(f"{path}: line {line} column net: empty")
        one_of(path, line, row, "corner", CORNER_NAMES)
        one_of(path, line, row, "pi_model", PI_STATES)
        one_of(path, line, row, "rc_model", ("", *PI_STATES))
        coarse = row["rc_model"] != ""
        found.append(PiNet(row["net"], row["corner"], row["pi_model"], ratio(path, line, row, "charge_ratio"),
                           ratio(path, line, row, "width_ratio"), row["rc_model"],
                           whole(path, line, row, "rc_sections") if coarse else None,
                           ratio(path, line, row, "rc_charge_ratio") if coarse else None,
                           ratio(path, line, row, "rc_width_ratio") if coarse else None))
    return found


def greatest(values: list[float | None]) -> float | None:
    present = [value for value in values if value is not None]
    return max(present) if present else None


def shown_ratio(value: float | None) -> str:
    return "none" if value is None else f"{value:.3f}"


def pi_corner_rows(nets: list[PiNet]) -> list[list[str]]:
    rows = []
    for corner in CORNER_NAMES:
        here = [net for net in nets if net.corner == corner]
        if not here:
            continue
        kept = [net for net in here if net.pi_model == "written"]
        coarse = [net for net in here if net.rc_model == "written"]
        rows.append([corner, str(len(here)), str(len(kept)), str(len(here) - len(kept)),
                     shown_ratio(greatest([net.charge for net in kept])),
                     shown_ratio(greatest([net.width for net in kept])), str(len(coarse)),
                     shown_ratio(greatest([net.rc_charge for net in coarse])),
                     shown_ratio(greatest([net.rc_width for net in coarse]))])
    return rows


def pi_section(nets: list[PiNet], manifest: dict) -> list[str]:
    lines = heading("Pi models and coarse ladders")
    lines += [f"Each net of ``build/nets/pi_models.csv``, written by {source(manifest)}, is a cell, flavour, "
              f"corner and wire. A ratio is the worst error over the net's tested points divided by its bound, "
              f"the larger of 5 % and 0.02 fC for the critical charge and of 5 % and 2 ps for the far-end pulse "
              f"width, so a model within its bounds has ratios of at most 1. The worst ratios are taken over the "
              f"written pi models and over the written coarse ladders.", ""]
    lines += list_table(["corner", "nets", "pi written", "pi left out", "pi charge ratio", "pi width ratio",
                         "coarse written", "coarse charge ratio", "coarse width ratio"],
                        pi_corner_rows(nets), [14, 6, 8, 8, 10, 10, 8, 10, 10])
    left = sorted((net for net in nets if net.pi_model == "left out"),
                  key=lambda net: (order(net.corner, CORNER_NAMES), net.net))
    if not left:
        lines += ["Every pi model is written.", ""]
        return lines
    lines += ["The nets whose pi model is left out are listed below with the coarse ladder that takes its place.",
              ""]

    def coarse_text(net: PiNet) -> str:
        if not net.rc_model:
            return "none tried"
        return f"{net.rc_sections} sections, {net.rc_model}"

    lines += list_table(["net", "pi charge ratio", "pi width ratio", "coarse ladder", "coarse charge ratio",
                         "coarse width ratio"],
                        [[literal(net.net), shown_ratio(net.charge), shown_ratio(net.width), coarse_text(net),
                          shown_ratio(net.rc_charge), shown_ratio(net.rc_width)] for net in left],
                        [30, 10, 10, 14, 10, 10])
    return lines


# Monte Carlo

@dataclass
class Spread:
    configuration: str
    search_fc: float
    nominal_fc: float
    samples: int
    flips: int
    mean_fc: float
    sd_fc: float
    min_fc: float
    max_fc: float
    p5_fc: float
    sensitivity_n: float
    sensitivity_p: float


def read_montecarlo(path: Path) -> list[Spread]:
    found = []
    for line, row in read_rows(path, SUMMARY_COLUMNS, "Monte Carlo summary"):
        if not row["configuration"]:
            raise ValueError(f"{path}: line {line} column configuration: empty")
        values = {column: real(path, line, row, column)
                  for column in ("search_fc", "nominal_fc", "mean_fc", "sd_fc", "min_fc", "max_fc", "p5_fc",
                                 "sensitivity_n_fit", "sensitivity_p_fit")}
        samples, flips = whole(path, line, row, "samples"), whole(path, line, row, "flips")
        if not 0 < flips <= samples:
            raise ValueError(f"{path}: line {line}: {flips} flips of {samples} samples")
        found.append(Spread(row["configuration"], values["search_fc"], values["nominal_fc"], samples, flips,
                            values["mean_fc"], values["sd_fc"], values["min_fc"], values["max_fc"],
                            values["p5_fc"], values["sensitivity_n_fit"], values["sensitivity_p_fit"]))
    return found


def read_run(path: Path, keys: tuple[str, ...]) -> dict | None:
    """A run's manifest with a non-empty text under each key, or None where the run wrote none."""
    if not path.exists():
        return None
    try:
        entry = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: unreadable, {error}") from None
    if not isinstance(entry, dict) or not all(isinstance(entry.get(key), str) and entry[key] for key in keys):
        raise ValueError(f"{path}: no {', '.join(keys)}")
    return entry


def read_montecarlo_run(path: Path) -> dict | None:
    """The Monte Carlo run's command and commit, or None where the run wrote no manifest."""
    return read_run(path, ("command", "commit", "sample"))


def montecarlo_section(spreads: list[Spread] | None, path: Path, run: dict | None = None) -> list[str]:
    lines = heading("Monte Carlo of fin thickness")
    if spreads is None:
        return lines + [f"This section was not generated, because ``{path}`` does not exist. It is written by "
                        f"``icspark montecarlo``.", ""]
    if run is None:
        made = (f"written by ``icspark montecarlo``. That run wrote no ``montecarlo_run.json``, so its command "
                f"line and commit are not given here")
    else:
        made = f"written by ``{run['command']}`` at commit ``{run['commit']}`` (sample {run['sample']})"
    lines += [f"Each configuration is struck in {MONTECARLO_FLAVOUR} at {MONTECARLO_CORNER} through the ladder of "
              f"{number(MONTECARLO_LENGTH_UM)} um of {MONTECARLO_LAYER}, with the fin thickness of each device "
              f"type drawn with a sigma of {number(100 * SIGMA)} %. The figures are those of ``{path}``, {made}. "
              f"A sensitivity is the relative change of the charge per relative change of the device type's fin "
              f"thickness, fitted over the samples.", ""]
    lines += list_table(
        ["configuration", "search (fC)", "nominal card (fC)", "flips", "mean (fC)", "sd (%)", "least (fC)",
         "5th percentile (fC)", "greatest (fC)", "nmos sensitivity", "pmos sensitivity"],
        [[literal(s.configuration), f"{s.search_fc:.3f}", f"{s.nominal_fc:.3f}", f"{s.flips} of {s.samples}",
          f"{s.mean_fc:.3f}", f"{100 * s.sd_fc / s.mean_fc:.2f}", f"{s.min_fc:.3f}", f"{s.p5_fc:.3f}",
          f"{s.max_fc:.3f}", f"{s.sensitivity_n:+.3f}", f"{s.sensitivity_p:+.3f}"] for s in spreads],
        [22, 8, 8, 8, 8, 6, 8, 8, 8, 8, 8])
    return lines


# driver model

@dataclass
class DriverRow:
    cell: str
    flavour: str
    corner: str
    kind: str
    configurations: int
    median_ratio: float
    worst_ratio: float
    worst_configuration: str
    predicted_slope: float | None
    searched_slope: float | None


def read_driver(path: Path) -> list[DriverRow]:
    found = []
    for line, row in read_rows(path, DRIVER_FIELDS, "driver summary"):
        one_of(path, line, row, "cell", CELLS)
        one_of(path, line, row, "flavour", FLAVOURS)
        one_of(path, line, row, "corner", CORNER_NAMES)
        one_of(path, line, row, "kind", DRIVER_KINDS)
        configurations = whole(path, line, row, "configurations")
        if configurations < 1:
            raise ValueError(f"{path}: line {line} column configurations: no configuration")
        ratios = {}
        for column in ("median_ratio", "worst_ratio"):
            ratios[column] = real(path, line, row, column)
            if not ratios[column] > 0:
                raise ValueError(f"{path}: line {line} column {column}: {row[column]!r} is not positive")
        if not row["worst_configuration"]:
            raise ValueError(f"{path}: line {line} column worst_configuration: empty")
        found.append(DriverRow(row["cell"], row["flavour"], row["corner"], row["kind"], configurations,
                               ratios["median_ratio"], ratios["worst_ratio"], row["worst_configuration"],
                               real(path, line, row, "median_predicted_slope", empty=True),
                               real(path, line, row, "median_searched_slope", empty=True)))
    return found


def farthest_from_one(rows: list[DriverRow]) -> DriverRow:
    """The row whose worst ratio is farthest from 1 in |ln ratio|."""
    return min(rows, key=lambda row: (-abs(math.log(row.worst_ratio)), group_order((row.cell, row.flavour,
                                                                                     row.corner))))


def span(values: list[float | None], digits: int = 3) -> str:
    present = [value for value in values if value is not None]
    if not present:
        return "none"
    least, most = min(present), max(present)
    return f"{least:.{digits}f}" if least == most else f"{least:.{digits}f} to {most:.{digits}f}"


def driver_run(manifest: dict, where: Path) -> dict | None:
    entry = manifest.get("driver")
    if entry is None:
        return None
    if not isinstance(entry, dict):
        raise ValueError(f"{where}: the driver entry is not an object")
    for key in DRIVER_RUN_KEYS:
        value = entry.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value < 0 or \
                (key != "cpu_minutes" and not isinstance(value, int)):
            raise ValueError(f"{where}: the driver entry has no {key}")
    return entry


def driver_section(rows: list[DriverRow] | None, path: Path, manifest: dict, run: dict | None) -> list[str]:
    lines = heading("Driver model")
    if rows is None:
        return lines + [f"This section was not generated, because ``{path}`` does not exist. It is written by "
                        f"the driver stage.", ""]
    lines += ["The linear driver model predicts the critical charge of each configuration, and the ratio is the "
              "predicted over the searched charge. The figures are only compared and gate nothing. An internal "
              "net reaches the receiver through the cell's own stages, so outputs and internal nets are apart. "
              "A worst ratio is the one farthest from 1, a factor too high counting as much as the same factor "
              "too low. The slopes are the medians of critical charge against the lumped load on an output "
              "over the 0, 1 and 3 fF loads, predicted and searched, taken over the configurations whose "
              "searched slope keeps its sign anywhere in the search's brackets. ``doc/driver.rst`` gives the "
              "method.", ""]
    if run is None:
        lines += [f"The figures are those of ``{path}``, which carries neither a command line nor a commit, and "
                  f"the run manifest ``build/qcrit/run.json`` records no driver stage.", ""]
    else:
        lines += [f"The figures are those of ``{path}``. The run manifest ``build/qcrit/run.json`` of "
                  f"{source(manifest)} records the driver stage with {run['configurations']} configurations and "
                  f"{run['networks']} networks in {number(run['cpu_minutes'])} CPU minutes.", ""]

    def pair(own: list[DriverRow], kind: str) -> list[str]:
        found = [row for row in own if row.kind == kind]
        if not found:
            return ["", ""]
        return [f"{found[0].median_ratio:.3f}", f"{found[0].worst_ratio:.3f}"]

    def slope_text(value: float | None) -> str:
        return "" if value is None else f"{value:.3g}"

    # each cell and corner of the first flavour in full, the others as ranges over the corners
    flavours = sorted({row.flavour for row in rows}, key=lambda name: order(name, FLAVOURS))
    first = flavours[0]
    table = []
    for cell, corner in sorted({(row.cell, row.corner) for row in rows if row.flavour == first},
                               key=lambda key: (order(key[0], CELLS), order(key[1], CORNER_NAMES))):
        own = [row for row in rows if (row.cell, row.flavour, row.corner) == (cell, first, corner)]
        outputs = [row for row in own if row.kind == "output"]
        table.append([cell, corner, *pair(own, "output"), *pair(own, "internal"),
                      slope_text(outputs[0].predicted_slope) if outputs else "",
                      slope_text(outputs[0].searched_slope) if outputs else ""])
    lines += [f"Each cell and corner in {first}:", ""]
    lines += list_table(["cell", "corner", "output median", "output worst", "internal median", "internal worst",
                         "predicted slope (fC/fF)", "searched slope (fC/fF)"],
                        table, [12, 12, 10, 10, 10, 10, 12, 12])
    for flavour in flavours[1:]:
        table = []
        for cell in sorted({row.cell for row in rows if row.flavour == flavour}, key=lambda name: order(name, CELLS)):
            for kind in DRIVER_KINDS:
                own = [row for row in rows if (row.cell, row.flavour, row.kind) == (cell, flavour, kind)]
                if not own:
                    continue
                worst = farthest_from_one(own)
                table.append([cell, kind, str(len(own)), span([row.median_ratio for row in own]),
                              f"{worst.worst_ratio:.3f}", f"{literal(worst.worst_configuration)} ({worst.corner})",
                              span([row.predicted_slope for row in own]), span([row.searched_slope for row in own])])
        lines += [f"Each cell in {flavour}, as ranges over its corners:", ""]
        lines += list_table(["cell", "kind", "corners", "median ratio", "worst ratio", "worst configuration",
                             "predicted slope (fC/fF)", "searched slope (fC/fF)"],
                            table, [10, 8, 8, 12, 8, 24, 12, 12])
    return lines


# sign-off report

def read_report(path: Path) -> dict:
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"sign-off report missing: {path}")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not JSON ({error})") from None
    if not isinstance(report, dict) or not isinstance(report.get("checks"), dict) or \
            not isinstance(report.get("figures"), dict):
        raise ValueError(f"{path}: no checks or figures")
    for name, check in report["checks"].items():
        if not isinstance(check, dict) or not isinstance(check.get("status"), str) or \
                not isinstance(check.get("items"), list):
            raise ValueError(f"{path}: check {name} has no status or items")
    arcs = report["checks"].get("arcs")
    if arcs is None:
        raise ValueError(f"{path}: no arcs check")
    if not arcs["items"]:
        raise ValueError(f"{path}: the arcs check has no items")
    return report


@dataclass
class ArcError:
    cell: str
    corner: str
    name: str
    status: str
    error_pct: float | None


def arc_errors(report: dict, path: Path) -> list[ArcError]:
    """Each arcs item, with the table's error against the nearest ngspice value for delays and slews."""
    found = []
    for item in report["checks"]["arcs"]["items"]:
        name = item.get("name") if isinstance(item, dict) else None
        parts = name.split("/") if isinstance(name, str) else []
        if len(parts) < 3 or not isinstance(item.get("status"), str):
            raise ValueError(f"{path}: arcs item {name!r} has no cell, corner, kind or status")
        cell, corner, kind = parts[:3]
        if corner not in CORNER_NAMES:
            raise ValueError(f"{path}: arcs item {name}: {corner!r} is not a corner")
        error = None
        if kind in ARC_KINDS:
            table, ngspice = item.get("table_ps"), item.get("ngspice_ps")
            if not is_number(table) or not isinstance(ngspice, list) or not ngspice or \
                    not all(is_number(value) and value != 0 for value in ngspice):
                raise ValueError(f"{path}: arcs item {name} has no table and ngspice values")
            nearest = min(ngspice, key=lambda value: abs(value - table))
            error = 100 * (table - nearest) / abs(nearest)
        found.append(ArcError(cell.split("_ASAP7")[0], corner, name, item["status"], error))
    return found


def is_number(value) -> bool:
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def worst_error(errors: list[ArcError]) -> ArcError | None:
    """The delay or slew error farthest from 0."""
    timed = [error for error in errors if error.error_pct is not None]
    return min(timed, key=lambda error: (-abs(error.error_pct), error.name), default=None)


def kit_medians(report: dict, path: Path) -> dict[tuple[str, str], float]:
    medians = {}
    for key, value in report["figures"].items():
        if not key.startswith(KIT_MEDIAN):
            continue
        rest = key[len(KIT_MEDIAN):]
        corner = next((name for name in CORNER_NAMES if rest.startswith(f"{name}_")), None)
        if corner is None or not rest.endswith("_pct") or not is_number(value):
            raise ValueError(f"{path}: figure {key} = {value!r} is not a corner's median in %")
        medians[(corner, rest[len(corner) + 1:-len("_pct")])] = value
    if not medians:
        raise ValueError(f"{path}: no kit median figure")
    return medians


def library_run(build: Path, report: dict, report_path: Path) -> dict | None:
    """The Liberty run that wrote build/lib, where its report is there, with every library that
    sign-off read checked against the digest that sign-off recorded."""
    entry = read_run(build / "lib" / "report.json", ("command", "commit"))
    if entry is None:
        return None
    inputs = report.get("inputs") if isinstance(report.get("inputs"), dict) else {}
    libraries = {name: digest for name, digest in inputs.items() if name.endswith(".lib")}
    for name, digest in libraries.items():
        library = build / "lib" / Path(name).name
        if not library.is_file() or hashlib.sha256(library.read_bytes()).hexdigest() != digest:
            raise ValueError(f"{library}: not the library that sign-off read for {report_path}")
    return {**entry, "checked": len(libraries)}


def made_by(libraries: dict | None) -> str:
    if libraries is None:
        return "``build/lib/report.json`` is absent, so the run that wrote the libraries is not named."
    return (f"The libraries were written by ``{libraries['command']}`` at commit ``{libraries['commit']}``, and "
            f"{libraries['checked']} of them match the digests that sign-off recorded.")


def liberty_section(report: dict, path: Path, libraries: dict | None = None) -> list[str]:
    errors = arc_errors(report, path)
    medians = kit_medians(report, path)
    variants = sorted({variant for _, variant in medians})
    checks = report["checks"]

    lines = heading("Liberty against ngspice")
    lines += [f"The figures are those of sign-off's report ``{path}`` of the configuration "
              f"``{report.get('name') or 'unnamed'}`` (sign-off {report.get('version') or 'of no stated version'}), "
              f"whose verdict is {report.get('verdict') or 'not stated'}. The report carries neither the command "
              f"line nor a commit. {made_by(libraries)} The statuses and item counts of its checks are these.", ""]
    lines += list_table(["check", "status", "items"],
                        [[name, check["status"], str(len(check["items"]))] for name, check in checks.items()],
                        [16, 8, 8])

    lines += ["The arcs check compares the library's tables with fresh ngspice runs. An error is the table's "
              "delay or transition less the ngspice value, as a share of that value, and where sign-off gives a "
              "range of ngspice values the value nearest the table is taken. The kit median is sign-off's own "
              "figure, the median error of the library against the kit's Liberty, and a corner with none was "
              "not compared. The kit's cell netlists are extracted, so the specification bounds the median at "
              "10 %, while sign-off names them plain and judges them against 25 %.", ""]
    rows = []
    for corner in CORNER_NAMES:
        here = [error for error in errors if error.corner == corner]
        if not here:
            continue
        worst = worst_error(here)
        passed = sum(error.status == "pass" for error in here)
        rows.append([corner, str(len(here)), str(passed), str(len(here) - passed),
                     "none" if worst is None else f"{worst.error_pct:+.2f}",
                     "" if worst is None else literal(worst.name),
                     *(f"{medians[(corner, variant)]:.2f}" if (corner, variant) in medians else "not compared"
                       for variant in variants)])
    lines += list_table(["corner", "arc items", "passed", "not passed", "worst error (%)", "worst item",
                         *(f"kit median, {variant} (%)" for variant in variants)],
                        rows, [14, 6, 6, 6, 8, 36, *[8] * len(variants)])

    corners = [corner for corner in CORNER_NAMES if any(error.corner == corner for error in errors)]
    cells = sorted({error.cell for error in errors}, key=lambda name: order(name, CELLS))
    table = []
    for cell in cells:
        row = [cell]
        for corner in corners:
            worst = worst_error([e for e in errors if e.cell == cell and e.corner == corner])
            row.append("none" if worst is None else f"{worst.error_pct:+.2f}")
        table.append(row)
    lines += ["The worst delay or transition error of each cell and corner, in %, is given below.", ""]
    lines += list_table(["cell", *corners], table, [12, *[8] * len(corners)])
    return lines


def dcalc_section(report: dict, path: Path) -> list[str]:
    lines = heading("Delay calculation against ngspice")
    items = {item.get("name"): item for item in report["checks"].get("spec", {}).get("items", [])
             if isinstance(item, dict)}
    shown = [(row, value) for row in DCALC_ROWS for key, value in report["figures"].items()
             if key == f"spec.{row}" or key.startswith(f"spec.{row}.")]
    if not shown:
        figures = " and ".join(f"``{figure}``" for figure in DCALC_ROWS.values())
        return lines + [f"The dcalc bench, OpenSTA against ngspice on the wire nets, does not exist yet, so "
                        f"``{path}`` holds none of its figures, which will be {figures} of the spec rows "
                        f"{' and '.join(DCALC_ROWS)}. {PATHS_MISS}", ""]
    rows = []
    for row, value in shown:
        if not is_number(value):
            raise ValueError(f"{path}: figure spec.{row} = {value!r} is not a number")
        item = items.get(row, {})
        rows.append([row, DCALC_ROWS[row], f"{value:.4g}", str(item.get("status", "not stated")),
                     str(item.get("text", ""))])
    lines += [f"The figures are the dcalc bench's, as ``{path}`` gives them under its spec rows.", ""]
    lines += list_table(["spec row", "figure", "value", "status", "sign-off's text"], rows, [12, 20, 8, 8, 40])
    return lines


# the page

def optional(path: Path, read):
    return read(path) if path.exists() else None


def write_results(build: Path, out: Path | None, signoff: Path | None) -> tuple[Path, dict]:
    build = Path(build)
    manifest = read_manifest(build / "qcrit" / "run.json")
    path = page_path(manifest, out, build, COMMITTED_PAGE, PAGE_NAME)
    run = driver_run(manifest, build / "qcrit" / "run.json")
    report_path = build / SIGNOFF_REPORT if signoff is None else Path(signoff)

    least = read_least(build / "qcrit" / "least.csv", manifest)
    records_path = build / "qcrit" / "qcrit.csv"
    records = read_records(records_path)
    if not records:
        raise ValueError(f"{records_path}: no rows")
    for line, record in enumerate(records, 2):
        same_run(records_path, line, record.selection, manifest)
    nets = read_pi_models(build / "nets" / "pi_models.csv", manifest)
    montecarlo_path = build / "models" / "montecarlo_summary.csv"
    spreads = optional(montecarlo_path, read_montecarlo)
    driver_path = build / "models" / "driver_summary.csv"
    # every run that records a driver stage writes its summary, so then the summary must be there
    drivers = read_driver(driver_path) if run is not None else optional(driver_path, read_driver)
    montecarlo_run = read_montecarlo_run(build / "models" / "montecarlo_run.json")
    report = read_report(report_path)

    title = "Results"
    lines = [title, "=" * len(title), "",
             f"This page is generated by ``icspark results`` from the tables that {source(manifest)} wrote on "
             f"{manifest['date']}, from the Monte Carlo and driver summaries, and from sign-off's report of "
             f"its full configuration. It gives summaries only, and the records stay in the build folder.", ""]
    lines += least_section(least, manifest)
    lines += wire_section(records, manifest)
    lines += pi_section(nets, manifest)
    lines += montecarlo_section(spreads, Path("build") / "models" / montecarlo_path.name, montecarlo_run)
    lines += driver_section(drivers, Path("build") / "models" / driver_path.name, manifest, run)
    lines += liberty_section(report, report_path, library_run(build, report, report_path))
    lines += dcalc_section(report, report_path)
    write_text(path, "\n".join(lines))
    return path, manifest
