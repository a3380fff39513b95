import gzip
import os
import re
from dataclasses import dataclass
from pathlib import Path

from icspark.cells import FLAVOURS

PROCESSES = ("tt", "ff", "ss")
LIBERTY_FLAVOUR = {"R": "RVT", "L": "LVT", "SL": "SLVT"}
DEVICE_FLAVOUR = {"R": "rvt", "L": "lvt", "SL": "slvt"}
ROOTS = {"PDK_ROOT": ("asap7", "the folder of the process kits"),
         "FLOW_HOME": ("platforms/asap7", "the flow folder of OpenROAD-flow-scripts")}


class KitError(RuntimeError):
    pass


def require(path: Path) -> Path:
    if not path.is_file():
        raise KitError(f"kit file missing: {path}")
    return path


def join_continuations(text: str) -> list[str]:
    lines: list[str] = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] = lines[-1].rstrip() + " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


@dataclass(frozen=True)
class Kit:
    pdk_root: Path
    flow_home: Path

    @classmethod
    def from_environment(cls) -> "Kit":
        roots = {}
        for name, (folder, what) in ROOTS.items():
            value = os.environ.get(name)
            if not value:
                raise KitError(f"{name} is not set; it must name {what}, which holds {folder}")
            if not (Path(value) / folder).is_dir():
                raise KitError(f"{name} is {value}, but {Path(value) / folder} is not a folder; "
                               f"{name} must name {what}, which holds {folder}")
            roots[name] = Path(value)
        return cls(roots["PDK_ROOT"], roots["FLOW_HOME"])

    @property
    def asap7(self) -> Path:
        return self.pdk_root / "asap7"

    @property
    def platform(self) -> Path:
        return self.flow_home / "platforms" / "asap7"

    def netlist_file(self, flavour: str) -> Path:
        if flavour not in FLAVOURS:
            raise KitError(f"unknown flavour {flavour!r}")
        return require(self.asap7 / "netlist" / f"asap7sc7p5t_28_{flavour}.sp")

    def model_card(self, process: str) -> Path:
        if process not in PROCESSES:
            raise KitError(f"unknown process {process!r}")
        return require(self.asap7 / "models" / "ngspice" / f"7nm_{process.upper()}.pm")

    def lef_file(self, flavour: str) -> Path:
        if flavour not in FLAVOURS:
            raise KitError(f"unknown flavour {flavour!r}")
        return require(self.platform / "lef" / f"asap7sc7p5t_28_{flavour}_1x_220121a.lef")

    def osdi(self) -> Path:
        return require(self.asap7 / "models" / "osdi" / "bsimcmg.osdi")

    def liberty_header_file(self, flavour: str, process: str) -> Path:
        folder = self.platform / "lib" / "NLDM"
        pattern = f"asap7sc7p5t_INVBUF_{LIBERTY_FLAVOUR[flavour]}_{process.upper()}_*.lib.gz"
        found = sorted(folder.glob(pattern))
        if len(found) != 1:
            what = "no file" if not found else f"{len(found)} files"
            raise KitError(f"kit Liberty header: {what} matching {folder / pattern}")
        return found[0]

    def cell_block(self, full_name: str, flavour: str) -> str:
        """Text from the cell's '* Design:' comment to the '.ends' of its subcircuit."""
        path = self.netlist_file(flavour)
        text = path.read_text()
        start = re.search(rf"^\* Design:\s+{re.escape(full_name)}\s*$", text, re.M)
        if not start:
            raise KitError(f"{full_name}: no '* Design:' comment in {path}")
        header = re.compile(rf"^\.subckt\s+{re.escape(full_name)}\s", re.M | re.I)
        subckt = header.search(text, start.end())
        if not subckt:
            raise KitError(f"{full_name}: no .subckt after its Design comment in {path}")
        end = re.compile(r"^\.ends\b.*$", re.M | re.I).search(text, subckt.end())
        if not end:
            raise KitError(f"{full_name}: no .ends in {path}")
        return text[start.start():end.end()] + "\n"


def ngspice_block(block: str) -> str:
    """Kit netlist text made fit for ngspice with the OSDI BSIM-CMG model."""
    out = []
    for line in join_continuations(block):
        if re.match(r"^M\w*\s", line, re.I):
            line = "N" + line
            line = re.sub(r"\s[Ww]=\S+", "", line)
        out.append(line)
    return "\n".join(out) + "\n"


def liberty_header_group(path: Path):
    """The library group of a Liberty file's header, the text ahead of its first cell."""
    import liberty.parser

    text = liberty_text(path)
    cut = re.search(r"^\s*cell\s*\(", text, re.M)
    if not cut:
        raise KitError(f"{path}: no cell group, so the header has no end")
    try:
        return liberty.parser.parse_liberty(text[:cut.start()] + "}\n")
    except Exception as error:
        raise KitError(f"{path}: Liberty header does not parse: {error}") from error


def read_liberty_header(path: Path) -> dict:
    library = liberty_header_group(path)
    header = {}
    for key in ("nom_voltage", "nom_temperature", "nom_process"):
        value = library[key]
        if value is None:
            raise KitError(f"{path}: header has no {key}")
        try:
            header[key] = float(value)
        except (TypeError, ValueError):
            raise KitError(f"{path}: {key} is not a number: {value!r}") from None
    return header


UNITS = ("time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit")
THRESHOLDS = ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
              "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
              "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall", "slew_derate_from_library")


def read_liberty_conventions(path: Path) -> tuple[dict[str, str], dict[str, float]]:
    """Units and measurement thresholds of the kit's Liberty, from its header."""
    library = liberty_header_group(path)
    units = {}
    for key in UNITS:
        value = library[key]
        if value is None:
            raise KitError(f"{path}: header has no {key}")
        units[key] = str(value).strip('"')
    load_unit = library["capacitive_load_unit"]
    if not isinstance(load_unit, list) or len(load_unit) != 2:
        raise KitError(f"{path}: capacitive_load_unit is {load_unit!r}, not (number, unit)")
    units["capacitive_load_unit"] = f"{load_unit[0]},{load_unit[1]}"
    thresholds = {}
    for key in THRESHOLDS:
        value = library[key]
        try:
            thresholds[key] = float(value)
        except (TypeError, ValueError):
            raise KitError(f"{path}: {key} is {value!r}, not a number") from None
    return units, thresholds


def liberty_text(path: Path) -> str:
    try:
        with gzip.open(path, "rt") if path.suffix == ".gz" else open(path) as handle:
            return handle.read()
    except (OSError, EOFError) as error:
        raise KitError(f"{path}: cannot be read: {error}") from None


def load_index(text: str, full_name: str, path: Path) -> tuple[float, ...]:
    """The load index (index_2) of the cell's first timing table in the kit's Liberty text.

    Only the index is taken; the table values are never read."""
    cell = re.search(rf"^\s*cell\s*\(\s*\"?{re.escape(full_name)}\"?\s*\)", text, re.M)
    if not cell:
        raise KitError(f"{path}: no cell {full_name}")
    following = re.compile(r"^\s*cell\s*\(", re.M).search(text, cell.end())
    body = text[cell.end():following.start() if following else len(text)]
    table = re.search(r"cell_rise\s*\([^)]*\)\s*\{\s*index_1\s*\([^)]*\)\s*;\s*index_2\s*\(\s*\"([^\"]+)\"", body)
    if not table:
        raise KitError(f"{path}: {full_name} has no cell_rise table with index_2")
    try:
        index = tuple(float(word) for word in table.group(1).split(","))
    except ValueError:
        raise KitError(f"{path}: {full_name}: index_2 {table.group(1)!r} is not a list of numbers") from None
    if len(index) < 2 or any(b <= a for a, b in zip(index, index[1:])):
        raise KitError(f"{path}: {full_name}: index_2 {index} is not increasing")
    return index


def lef_area(path: Path, full_name: str) -> float:
    """Width times height of the macro's SIZE in the kit's LEF, in um2."""
    text = require(path).read_text()
    macro = re.search(rf"^MACRO\s+{re.escape(full_name)}\s*$(.*?)^END\s+{re.escape(full_name)}\s*$",
                      text, re.M | re.S)
    if not macro:
        raise KitError(f"{path}: no MACRO {full_name}")
    size = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", macro.group(1), re.M)
    if not size:
        raise KitError(f"{path}: MACRO {full_name} has no SIZE")
    return float(size.group(1)) * float(size.group(2))
