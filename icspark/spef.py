import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from icspark import __version__
from icspark.buildfolder import write_text

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
INNER_NODE = re.compile(r"n([1-9][0-9]*)")
ELMORE = re.compile(r"^//\s*elmore\s+(\S+)\s+->\s+(\S+)\s+(\S+)\s+ps\s*$")
SECTIONS = ("*CONN", "*CAP", "*RES")


class SpefError(ValueError):
    pass


@dataclass(frozen=True)
class Pin:
    instance: str
    pin: str
    cell: str

    @property
    def name(self) -> str:
        return f"{self.instance}:{self.pin}"


def check_name(what: str, name: str) -> None:
    if not NAME.fullmatch(name):
        raise SpefError(f"{what} {name!r} is not a plain identifier")


def value_text(value: float) -> str:
    return f"{value:.12g}"


def node_name(node: str, net: str, driver: Pin, receiver: Pin) -> str:
    if node == "near":
        return driver.name
    if node == "far":
        return receiver.name
    match = INNER_NODE.fullmatch(node)
    if not match:
        raise SpefError(f"ladder node {node!r} is neither near, far nor n<k>")
    return f"{net}:{match.group(1)}"


def write_spef(path: Path, design: str, net: str, driver: Pin, receiver: Pin,
               capacitors: list[tuple[str, float]], resistors: list[tuple[str, str, float]],
               elmore_ps: float, date: str) -> Path:
    """One-net SPEF of a ladder; capacitors in F, resistors in ohm, written in fF and ohm."""
    check_name("design", design)
    check_name("net", net)
    for pin in (driver, receiver):
        check_name("instance", pin.instance)
        check_name("pin", pin.pin)
        check_name("cell", pin.cell)
    if driver.instance == receiver.instance:
        raise SpefError(f"driver and receiver are both instance {driver.instance}")
    if '"' in date or "\n" in date:
        raise SpefError(f"date {date!r} holds a quote or a line break")
    if not math.isfinite(elmore_ps) or elmore_ps < 0:
        raise SpefError(f"Elmore delay must be zero or positive, got {elmore_ps} ps")

    # ladder to SPEF nodes
    cap_lines, caps_ff = [], {}
    for node, farads in capacitors:
        name = node_name(node, net, driver, receiver)
        if name in caps_ff:
            raise SpefError(f"ladder node {node} has two capacitors")
        if not math.isfinite(farads) or farads < 0:
            raise SpefError(f"capacitor at {node} has value {farads} F")
        caps_ff[name] = farads * 1e15
        cap_lines.append(f"{len(cap_lines) + 1} {name} {value_text(caps_ff[name])}")
    for pin in (driver, receiver):
        if pin.name not in caps_ff:
            raise SpefError(f"ladder has no capacitor at {pin.name}")
    res_lines = []
    for a, b, ohms in resistors:
        ends = [node_name(node, net, driver, receiver) for node in (a, b)]
        for node, name in zip((a, b), ends):
            if name not in caps_ff:
                raise SpefError(f"resistor {a} to {b} reaches {node}, which has no capacitor")
        if not math.isfinite(ohms) or ohms < 0:
            raise SpefError(f"resistor {a} to {b} has value {ohms} ohm")
        res_lines.append(f"{len(res_lines) + 1} {ends[0]} {ends[1]} {value_text(ohms)}")
    if not res_lines:
        raise SpefError("ladder has no resistors")

    # header, then the one net
    lines = [
        '*SPEF "IEEE 1481-1998"',
        f'*DESIGN "{design}"',
        f'*DATE "{date}"',
        '*VENDOR "icspark"',
        '*PROGRAM "icspark"',
        f'*VERSION "{__version__}"',
        '*DESIGN_FLOW "PIN_CAP NONE" "MISSING_NETS"',
        "*DIVIDER /",
        "*DELIMITER :",
        "*BUS_DELIMITER [ ]",
        "*T_UNIT 1 PS",
        "*C_UNIT 1 FF",
        "*R_UNIT 1 OHM",
        "*L_UNIT 1 HENRY",
        "",
        "// net elmore delay R (C/2 + Crx), with the receiver's input capacitance Crx, which",
        "// is left out of *CAP because the receiver's Liberty carries it",
        f"// elmore {driver.name} -> {receiver.name} {value_text(elmore_ps)} ps",
        f"*D_NET {net} {value_text(sum(caps_ff.values()))}",
        "*CONN",
        f"*I {driver.name} O *D {driver.cell}",
        f"*I {receiver.name} I *D {receiver.cell}",
        "*CAP",
        *cap_lines,
        "*RES",
        *res_lines,
        "*END",
    ]
    path = Path(path)
    write_text(path, "\n".join(lines) + "\n")
    return path


# read back

@dataclass
class Spef:
    path: Path
    design: str = ""
    net: str = ""
    total_ff: float = math.nan
    conns: dict[str, str] = field(default_factory=dict)
    caps_ff: dict[str, float] = field(default_factory=dict)
    resistors: list[tuple[str, str, float]] = field(default_factory=list)
    elmore: tuple[str, str, float] | None = None

    @property
    def cap_sum_ff(self) -> float:
        return sum(self.caps_ff.values())

    @property
    def resistance_ohm(self) -> float:
        return sum(ohms for _, _, ohms in self.resistors)


def parse_number(text: str, where: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise SpefError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value) or value < 0:
        raise SpefError(f"{where}: {text!r} is not a finite value of zero or more")
    return value


def net_total_ff(path: Path) -> float:
    """The total capacitance on the first *D_NET line, in fF."""
    path = Path(path)
    if not path.is_file():
        raise SpefError(f"SPEF file missing: {path}")
    for line_number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if words and words[0] == "*D_NET":
            if len(words) != 3:
                raise SpefError(f"{path}:{line_number}: expected '*D_NET net total': {line}")
            return parse_number(words[2], f"{path}:{line_number}")
    raise SpefError(f"{path}: no *D_NET")


def read_spef(path: Path) -> Spef:
    """A one-net SPEF as written by write_spef, checked for closure and totals."""
    path = Path(path)
    if not path.is_file():
        raise SpefError(f"SPEF file missing: {path}")
    spef = Spef(path)
    section = None
    ended = False
    for line_number, raw in enumerate(path.read_text().splitlines(), start=1):
        where = f"{path}:{line_number}"
        line = raw.strip()
        if not line:
            continue
        if line.startswith("//"):
            match = ELMORE.match(line)
            if match:
                spef.elmore = (match.group(1), match.group(2), parse_number(match.group(3), where))
            continue
        if ended:
            raise SpefError(f"{where}: text after *END: {line}")
        words = line.split()
        head = words[0]
        if head == "*DESIGN":
            spef.design = line.split(None, 1)[1].strip('"') if len(words) > 1 else ""
        elif head == "*D_NET":
            if spef.net or len(words) != 3:
                raise SpefError(f"{where}: expected one '*D_NET net total': {line}")
            spef.net = words[1]
            spef.total_ff = parse_number(words[2], where)
        elif head in SECTIONS:
            if not spef.net:
                raise SpefError(f"{where}: {head} before *D_NET")
            section = head
        elif head == "*END":
            ended = True
        elif head.startswith("*") and section is None:
            continue
        elif section == "*CONN":
            if len(words) != 5 or head not in ("*I", "*P") or words[3] != "*D":
                raise SpefError(f"{where}: unparsed *CONN line: {line}")
            spef.conns[words[1]] = words[2]
        elif section == "*CAP":
            if len(words) != 3:
                raise SpefError(f"{where}: expected 'index node value' (no coupling): {line}")
            if words[1] in spef.caps_ff:
                raise SpefError(f"{where}: node {words[1]} has a second capacitor")
            spef.caps_ff[words[1]] = parse_number(words[2], where)
        elif section == "*RES":
            if len(words) != 4:
                raise SpefError(f"{where}: expected 'index node node value': {line}")
            for node in words[1:3]:
                if node not in spef.caps_ff and node not in spef.conns:
                    raise SpefError(f"{where}: node {node} is not in the net's *CONN or *CAP")
            spef.resistors.append((words[1], words[2], parse_number(words[3], where)))
        else:
            raise SpefError(f"{where}: unparsed line: {line}")

    # closure and totals
    if not spef.net:
        raise SpefError(f"{path}: no *D_NET")
    if not ended:
        raise SpefError(f"{path}: no *END")
    for node in spef.caps_ff:
        pin = ":" in node and not node.startswith(f"{spef.net}:")
        if pin and node not in spef.conns:
            raise SpefError(f"{path}: capacitor at {node}, which is not in *CONN")
        if not pin and node.split(":")[0] != spef.net:
            raise SpefError(f"{path}: capacitor at {node}, which is not a node of {spef.net}")
    if not math.isclose(spef.total_ff, spef.cap_sum_ff, rel_tol=1e-6):
        raise SpefError(f"{path}: *D_NET total {spef.total_ff} fF is not the sum of *CAP, "
                        f"{spef.cap_sum_ff} fF")
    return spef
