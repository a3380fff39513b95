import re
from dataclasses import dataclass
from pathlib import Path

from icspark.buildfolder import write_text
from icspark.cells import CELLS, Cell

TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_]\w*)|(?P<symbol>\S))")
VERILOG_OPERATORS = {"&": "&", "|": "|", "^": "^"}


class FunctionError(ValueError):
    pass


def tokens(cell: Cell) -> list[str]:
    found = []
    position = 0
    text = cell.function.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        word = match.group("name") or match.group("symbol")
        if match.group("name") and word not in cell.inputs:
            raise FunctionError(f"{cell.name}: function {cell.function!r} names {word!r}, "
                                f"which is not one of its inputs {cell.inputs}")
        if match.group("symbol") and word not in "!()" and word not in VERILOG_OPERATORS:
            raise FunctionError(f"{cell.name}: function {cell.function!r} has the unknown "
                                f"operator {word!r}")
        found.append(word)
        position = match.end()
    return found


def translate(cell: Cell) -> str:
    """The cell's Liberty function as a Verilog expression, parenthesised as written."""
    words = tokens(cell)
    position = 0

    def fail(reason: str):
        raise FunctionError(f"{cell.name}: function {cell.function!r}: {reason}")

    def operand() -> str:
        nonlocal position
        if position == len(words):
            fail("ends where an operand is expected")
        word = words[position]
        position += 1
        if word == "!":
            return "~" + operand()
        if word == "(":
            inner = expression()
            if position == len(words) or words[position] != ")":
                fail("unbalanced parentheses")
            position += 1
            return f"({inner})"
        if word in cell.inputs:
            return word
        fail(f"{word!r} where an operand is expected")

    # Mixed operators without parentheses would bind differently in Verilog, where & is
    # above ^, than in Liberty, where ^ is above &, so they are refused.
    def expression() -> str:
        nonlocal position
        parts = [operand()]
        operators = set()
        while position < len(words) and words[position] in VERILOG_OPERATORS:
            operators.add(words[position])
            parts.append(VERILOG_OPERATORS[words[position]])
            position += 1
            parts.append(operand())
        if len(operators) > 1:
            fail(f"operators {sorted(operators)} mixed without parentheses")
        return " ".join(parts)

    result = expression()
    if position != len(words):
        fail(f"unexpected {words[position]!r}")
    return result


# each specify delay is the library's table entry at these index positions (40 ps, the fourth load)
SPECIFY_ENTRY = (3, 3)


@dataclass(frozen=True)
class PathDelay:
    pin: str
    condition: str | None
    rise: float
    fall: float


def path_delays(text: str, full_name: str, output: str) -> list[PathDelay]:
    """Cell rise and fall of each timing group of the output, at SPECIFY_ENTRY of its tables."""
    import liberty.parser

    try:
        library = liberty.parser.parse_liberty(text)
        cell = library.get_group("cell", full_name)
    except Exception as error:
        raise FunctionError(f"Liberty does not parse or has no cell {full_name}: {error}") from None
    if cell is None:
        raise FunctionError(f"Liberty has no cell {full_name}")
    pins = [pin for pin in cell.get_groups("pin") if str(pin.args[0]).strip('"') == output]
    if len(pins) != 1:
        raise FunctionError(f"{full_name}: {len(pins)} pins named {output} in the Liberty")
    delays = []
    for timing in pins[0].get_groups("timing"):
        entries = []
        for table in ("cell_rise", "cell_fall"):
            group = timing.get_group(table)
            if group is None:
                raise FunctionError(f"{full_name}: a timing group has no {table}")
            values = group.get_array("values")
            row, column = SPECIFY_ENTRY
            if values.shape[0] <= row or values.shape[1] <= column:
                raise FunctionError(f"{full_name}: {table} is {values.shape}, too small for entry {SPECIFY_ENTRY}")
            entries.append(float(values[row][column]))
        condition = timing["sdf_cond"]
        delays.append(PathDelay(str(timing["related_pin"]).strip('"'),
                                None if condition is None else str(condition).strip('"'), *entries))
    if not delays:
        raise FunctionError(f"{full_name}: no timing groups on {output}")
    return delays


def verilog_model(cell: Cell, flavour: str, delays: list[PathDelay]) -> str:
    name = cell.full_name(flavour)
    pins = [*cell.inputs, cell.output]
    unknown = sorted({delay.pin for delay in delays} - set(cell.inputs))
    if unknown:
        raise FunctionError(f"{name}: path delays from {unknown}, which are not inputs")
    paths = []
    for delay in delays:
        path = f"({delay.pin} => {cell.output}) = ({delay.rise:.3f}, {delay.fall:.3f});"
        paths.append(f"    if ({delay.condition}) {path}" if delay.condition else f"    {path}")
    lines = ["// generated by icspark verilog from icspark/cells.py and the tt_nominal Liberty sample",
             "`timescale 1ps/1ps",
             f"module {name} ({', '.join(pins)});",
             *(f"  input {pin};" for pin in cell.inputs),
             f"  output {cell.output};",
             "",
             f"  assign {cell.output} = {translate(cell)};",
             "",
             "  specify",
             *paths,
             "  endspecify",
             "endmodule"]
    return "\n".join(lines) + "\n"


def write_models(folder: Path, liberty: Path, flavour: str = "R") -> list[Path]:
    folder = Path(folder)
    text = Path(liberty).read_text()
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for cell in CELLS.values():
        name = cell.full_name(flavour)
        path = folder / f"{name}.v"
        write_text(path, verilog_model(cell, flavour, path_delays(text, name, cell.output)))
        written.append(path)
    return written
