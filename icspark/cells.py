import itertools
import re
from dataclasses import dataclass

FLAVOURS = ("R", "L", "SL")


@dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple[str, ...]
    function: str
    output: str = "Y"

    def full_name(self, flavour: str) -> str:
        if flavour not in FLAVOURS:
            raise ValueError(f"unknown flavour {flavour!r}, expected one of {FLAVOURS}")
        return f"{self.name}_ASAP7_75t_{flavour}"

    def evaluate(self, vector: dict[str, int]) -> int:
        missing = set(self.inputs) - set(vector)
        if missing:
            raise ValueError(f"{self.name}: no value for {sorted(missing)}")
        expression = self.function.replace("!", "1^")
        for pin in sorted(self.inputs, key=len, reverse=True):
            expression = re.sub(rf"\b{pin}\b", str(int(vector[pin])), expression)
        return int(eval(expression, {"__builtins__": {}}, {})) & 1

    def vectors(self) -> list[dict[str, int]]:
        return [dict(zip(self.inputs, bits))
                for bits in itertools.product((0, 1), repeat=len(self.inputs))]


# functions in Liberty syntax; Verilog models and expected states derive from these
CELLS = {cell.name: cell for cell in (
    Cell("INVx1", ("A",), "!A"),
    Cell("NAND2xp5", ("A", "B"), "!(A&B)"),
    Cell("AOI21xp5", ("A1", "A2", "B"), "!((A1&A2)|B)"),
    Cell("XOR2xp5", ("A", "B"), "(A^B)"),
    Cell("MAJIxp5", ("A", "B", "C"), "!((A&B)|(A&C)|(B&C))"),
    Cell("BUFx8", ("A",), "A"),
)}

RECEIVER = "INVx1"


def cell(name: str) -> Cell:
    try:
        return CELLS[name]
    except KeyError:
        raise ValueError(f"unknown cell {name!r}, expected one of {sorted(CELLS)}") from None


def split_full_name(full_name: str) -> tuple[Cell, str]:
    match = re.fullmatch(r"(\w+?)_ASAP7_75t_(R|L|SL)", full_name)
    if not match:
        raise ValueError(f"not an ASAP7 7.5-track cell name: {full_name!r}")
    return cell(match.group(1)), match.group(2)


def vector_text(vector: dict[str, int]) -> str:
    return " ".join(f"{pin}={bit}" for pin, bit in vector.items())


def parse_vector(text: str) -> dict[str, int]:
    vector = {}
    for item in text.split():
        pin, _, bit = item.partition("=")
        if bit not in ("0", "1") or not pin:
            raise ValueError(f"bad input vector {text!r}")
        vector[pin] = int(bit)
    if not vector:
        raise ValueError("empty input vector")
    return vector
