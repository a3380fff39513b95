import math
import re
from dataclasses import dataclass
from pathlib import Path

from icspark.decks import number
from icspark.kit import Kit, KitError

# M1 is left out: its capacitance in the RC file is a 1e-10 placeholder, not a fitted value
WIRE_LAYERS = ("M2", "M3", "M4", "M5", "M6", "M7")
UM_PER_SECTION = 3.0
MIN_SECTIONS = 10
RC_SETTING = re.compile(r"^\s*(?:export\s+)?SET_RC_TCL\s*[:?]?=\s*(\S.*?)\s*$")
PLATFORM_DIR = re.compile(r"\$[({]PLATFORM_DIR[)}]")


# layer table

@dataclass(frozen=True)
class Layer:
    name: str
    r_kohm_per_um: float
    c_ff_per_um: float


def rc_file(kit: Kit) -> Path:
    config = kit.platform / "config.mk"
    if not config.is_file():
        raise KitError(f"platform config missing: {config}")
    found = [match.group(1) for line in config.read_text().splitlines()
             if (match := RC_SETTING.match(line))]
    if len(found) != 1:
        what = "no SET_RC_TCL line" if not found else f"{len(found)} SET_RC_TCL lines"
        raise KitError(f"{config}: {what}")
    value = PLATFORM_DIR.sub(lambda _: str(kit.platform), found[0])
    if "$" in value:
        raise KitError(f"{config}: SET_RC_TCL names a variable other than PLATFORM_DIR: {found[0]}")
    path = Path(value)
    if not path.is_file():
        raise KitError(f"RC file named by SET_RC_TCL in {config} is missing: {path}")
    return path


def parse_layer_line(words: list[str]) -> Layer:
    options = dict(zip(words[1::2], words[2::2]))
    if len(words) % 2 == 0 or len(options) != (len(words) - 1) // 2:
        raise ValueError("options do not pair up")
    if set(options) != {"-layer", "-resistance", "-capacitance"}:
        raise ValueError("needs exactly -layer, -resistance and -capacitance")
    values = []
    for key in ("-resistance", "-capacitance"):
        try:
            value = float(options[key])
        except ValueError:
            raise ValueError(f"{key} is not a number") from None
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{key} is not positive")
        values.append(value)
    return Layer(options["-layer"], *values)


def read_layers(path: Path) -> dict[str, Layer]:
    if not path.is_file():
        raise KitError(f"RC file missing: {path}")
    layers: dict[str, Layer] = {}
    for line_number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if len(words) < 2 or words[0] != "set_layer_rc" or words[1] != "-layer":
            continue
        try:
            layer = parse_layer_line(words)
        except ValueError as error:
            raise KitError(f"{path}:{line_number}: {error}: {line.strip()}") from None
        if layer.name in layers:
            raise KitError(f"{path}:{line_number}: layer {layer.name} given twice: {line.strip()}")
        layers[layer.name] = layer
    missing = [name for name in WIRE_LAYERS if name not in layers]
    if missing:
        raise KitError(f"{path}: no set_layer_rc line for {', '.join(missing)}")
    return {name: layers[name] for name in WIRE_LAYERS}


def layer_table(kit: Kit) -> dict[str, Layer]:
    return read_layers(rc_file(kit))


# wire and ladder

def wire_name(layer: str, length_um: float) -> str:
    return f"{layer}_{number(length_um)}um"


@dataclass(frozen=True)
class Wire:
    layer: Layer
    length_um: float

    def __post_init__(self):
        if not (math.isfinite(self.length_um) and self.length_um > 0):
            raise ValueError(f"wire length must be positive, got {self.length_um} um")

    @property
    def resistance_ohm(self) -> float:
        return self.layer.r_kohm_per_um * 1e3 * self.length_um

    @property
    def capacitance_ff(self) -> float:
        return self.layer.c_ff_per_um * self.length_um

    @property
    def sections(self) -> int:
        return max(MIN_SECTIONS, math.ceil(self.length_um / UM_PER_SECTION))

    @property
    def name(self) -> str:
        return wire_name(self.layer.name, self.length_um)


Capacitors = list[tuple[str, float]]
Resistors = list[tuple[str, str, float]]


def is_section_count(value) -> bool:
    """A whole number of pi sections, at least 1 (a bool is not one)."""
    return type(value) is int and value >= 1


def ladder_elements(wire: Wire, sections: int | None = None) -> tuple[Capacitors, Resistors]:
    count = wire.sections if sections is None else sections
    if not is_section_count(count):
        raise ValueError(f"section count must be a whole number of at least 1, got {count!r}")
    nodes = ["near", *(f"n{k}" for k in range(1, count)), "far"]
    section_r = wire.resistance_ohm / count
    half_c = wire.capacitance_ff * 1e-15 / (2 * count)
    capacitors = [(node, half_c if node in ("near", "far") else 2 * half_c) for node in nodes]
    resistors = [(nodes[k], nodes[k + 1], section_r) for k in range(count)]
    return capacitors, resistors


def check_name(name: str) -> None:
    if not name or len(name.split()) != 1:
        raise ValueError(f"subcircuit name must be one word, got {name!r}")


def ladder_subckt(name: str, wire: Wire, sections: int | None = None) -> str:
    check_name(name)
    capacitors, resistors = ladder_elements(wire, sections)
    lines = [f".subckt {name} near far"]
    lines += [f"r{k} {a} {b} {number(ohms)}" for k, (a, b, ohms) in enumerate(resistors, 1)]
    lines += [f"c{k} {node} 0 {number(farads)}" for k, (node, farads) in enumerate(capacitors, 1)]
    lines.append(".ends")
    return "\n".join(lines) + "\n"


# chain analysis

def chain(capacitors: Capacitors, resistors: Resistors) -> tuple[list[float], list[float]]:
    """Node capacitances and series resistances of a near-to-far chain, in order."""
    if not resistors:
        raise ValueError("no resistors: not a chain from near to far")
    nodes = ["near"]
    ohms = []
    for index, (a, b, value) in enumerate(resistors):
        if a != nodes[-1] or b in nodes:
            raise ValueError(f"resistor {index + 1} ({a} to {b}) does not continue the chain from {nodes[-1]}")
        if not (math.isfinite(value) and value >= 0):
            raise ValueError(f"resistor {index + 1} ({a} to {b}) has value {value}")
        nodes.append(b)
        ohms.append(value)
    if nodes[-1] != "far":
        raise ValueError(f"chain ends at {nodes[-1]}, not far")
    position = {node: k for k, node in enumerate(nodes)}
    farads = [0.0] * len(nodes)
    for node, value in capacitors:
        if node not in position:
            raise ValueError(f"capacitor at {node}, which is not on the chain")
        if not (math.isfinite(value) and value >= 0):
            raise ValueError(f"capacitor at {node} has value {value}")
        farads[position[node]] += value
    return farads, ohms


def admittance_moments(capacitors: Capacitors, resistors: Resistors) -> tuple[float, float, float]:
    farads, ohms = chain(capacitors, resistors)
    y1 = y2 = y3 = 0.0
    for k in range(len(ohms), 0, -1):
        y1 += farads[k]
        r = ohms[k - 1]
        y2, y3 = y2 - r * y1 ** 2, y3 - 2 * r * y1 * y2 + r ** 2 * y1 ** 3
    return y1 + farads[0], y2, y3


def elmore_s(capacitors: Capacitors, resistors: Resistors, load_f: float = 0.0) -> float:
    if not (math.isfinite(load_f) and load_f >= 0):
        raise ValueError(f"far-end load must be zero or positive, got {load_f} F")
    farads, ohms = chain(capacitors, resistors)
    farads[-1] += load_f
    delay, beyond = 0.0, 0.0
    for k in range(len(ohms), 0, -1):
        beyond += farads[k]
        delay += ohms[k - 1] * beyond
    return delay


def net_elmore_ps(wire: Wire, crx_ff: float, sections: int | None = None) -> float:
    capacitors, resistors = ladder_elements(wire, sections)
    return elmore_s(capacitors, resistors, crx_ff * 1e-15) * 1e12


# reduced pi

@dataclass(frozen=True)
class PiModel:
    c_near_f: float
    r_ohm: float
    c_far_f: float


def pi_from_moments(y1: float, y2: float, y3: float) -> PiModel:
    if not all(math.isfinite(y) for y in (y1, y2, y3)):
        raise ValueError(f"moments are not all finite: {y1}, {y2}, {y3}")
    if y2 == 0 and y3 == 0:
        if y1 < 0:
            raise ValueError(f"moments give a negative capacitance: y1 = {y1}")
        return PiModel(y1, 0.0, 0.0)
    if y2 == 0 or y3 == 0:
        raise ValueError(f"only one of y2 = {y2} and y3 = {y3} is zero")
    c_far = y2 ** 2 / y3
    pi = PiModel(y1 - c_far, -y3 ** 2 / y2 ** 3, c_far)
    if min(pi.c_near_f, pi.r_ohm, pi.c_far_f) < 0:
        raise ValueError(f"moments y1 = {y1}, y2 = {y2}, y3 = {y3} give a negative element: {pi}")
    return pi


def pi_model(wire: Wire) -> PiModel:
    return pi_from_moments(*admittance_moments(*ladder_elements(wire)))


def pi_subckt(name: str, pi: PiModel) -> str:
    check_name(name)
    return (f".subckt {name} near far\n"
            f"cnear near 0 {number(pi.c_near_f)}\n"
            f"rpi near far {number(pi.r_ohm)}\n"
            f"cfar far 0 {number(pi.c_far_f)}\n"
            f".ends\n")
