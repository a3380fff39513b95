import hashlib
import math
import re
import string
import subprocess
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from icspark.buildfolder import write_text
from icspark.cells import RECEIVER, cell as cell_named
from icspark.corners import Corner
from icspark.kit import Kit, join_continuations, ngspice_block

TEMPLATES = Path(__file__).resolve().parent.parent / "templates"
INCLUDE = re.compile(r"^\s*\.inc(?:lude)?\s+\"?([^\"\s]+)\"?\s*$", re.I)


class DeckError(RuntimeError):
    pass


def template(name: str) -> string.Template:
    path = TEMPLATES / name
    if not path.is_file():
        raise DeckError(f"deck template missing: {path}")
    return string.Template(path.read_text())


def fill(name: str, **values) -> str:
    try:
        return template(name).substitute(**values)
    except KeyError as error:
        raise DeckError(f"{name}: no value for ${error.args[0]}") from None


def number(value: float) -> str:
    return f"{value:.10g}"


# a transient that needs more than this many times the points of its largest step is stopped by
# ngspice's `stop after`, so that no run is bounded by seconds
POINT_MARGIN = 20


def point_bound(stop: float, largest_step: float) -> int:
    """Time points after which a transient to stop at its largest step is interrupted."""
    if not (stop > 0 and largest_step > 0):
        raise DeckError(f"a transient to {stop:g} s at a largest step of {largest_step:g} s has no point bound")
    return math.ceil(POINT_MARGIN * stop / largest_step)


def header_text(corner: Corner, kit: Kit) -> str:
    return (f"* {corner.name}\n"
            f".include {kit.model_card(corner.process)}\n"
            f".option seed=1\n"
            f".temp {number(corner.temp)}\n"
            f".param vdd={number(corner.vdd)}\n")


def subckt_ports(netlist: str, name: str) -> list[str]:
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", netlist, re.M | re.I)
    if not match:
        raise DeckError(f"subcircuit {name} not found in the netlist")
    return [port for port in match.group(1).split() if "=" not in port]


def subckt_body(netlist: str, name: str) -> list[str]:
    lines = join_continuations(netlist)
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            body = []
            for inner in lines[index + 1:]:
                if inner.lower().startswith(".ends"):
                    return body
                body.append(inner)
            break
    raise DeckError(f"subcircuit {name} not found or not closed in the netlist")


def struck_copy(netlist: str, name: str, node: str) -> tuple[str, str]:
    """A copy of the cell with its struck diffusion node brought out as an extra port."""
    ports = subckt_ports(netlist, name)
    if node.lower() in (port.lower() for port in ports):
        copy_ports = ports
    else:
        copy_ports = ports + [node]
    copy_name = f"{name}__struck"
    body = subckt_body(netlist, name)
    text = "\n".join([f".subckt {copy_name} {' '.join(copy_ports)}", *body, ".ends"]) + "\n"
    return copy_name, text


# cache key: the circuit that is simulated, whatever its files and layout

def strip_comment(line: str) -> str:
    if line.lstrip().startswith("*"):
        return ""
    return re.split(r"\s\$|^\$|;", line, maxsplit=1)[0]


def expand(text: str, folder: Path, depth: int = 0) -> list[str]:
    """Deck lines with includes read in, comments stripped and continuations joined.

    Comments go before joining, as ngspice does, so that a comment ahead of a
    continuation line does not swallow it. The .control block keeps its text."""
    if depth > 8:
        raise DeckError("includes nested deeper than 8 levels")
    physical, in_control = [], False
    for line in text.splitlines():
        word = line.strip().lower()
        if word == ".control":
            in_control = True
        physical.append(line if in_control else strip_comment(line))
        if word == ".endc":
            in_control = False
    lines = []
    for line in join_continuations("\n".join(physical)):
        match = INCLUDE.match(line)
        if match:
            path = Path(match.group(1))
            if not path.is_absolute():
                path = folder / path
            if not path.is_file():
                raise DeckError(f"included file missing: {path}")
            lines.extend(expand(path.read_text(), path.parent, depth + 1))
        else:
            lines.append(line)
    return lines


def clean(line: str) -> str:
    return " ".join(line.lower().split())


def instance_target(line: str) -> str | None:
    words = line.split()
    if not words or not words[0].startswith("x"):
        return None
    names = [word for word in words[1:] if "=" not in word]
    return names[-1] if names else None


def normalise(deck: str, folder: Path) -> str:
    lines = expand(deck, folder)[1:]
    top, subckts, control = [], {}, []
    current = None
    in_control = False
    for raw in lines:
        if raw.lstrip().startswith("*"):
            continue
        if in_control:
            line = " ".join(raw.lower().split())
            if line:
                control.append(line)
            if line == ".endc":
                in_control = False
            continue
        line = clean(raw)
        if not line:
            continue
        if line == ".control":
            in_control = True
            control.append(line)
            continue
        if line.startswith(".subckt"):
            words = line.split()
            current = words[1]
            subckts[current] = [" ".join(words)]
            continue
        if line.startswith(".ends"):
            if current is None:
                raise DeckError(".ends with no open .subckt")
            subckts[current].append(".ends")
            current = None
            continue
        if current is not None:
            subckts[current].append(line)
        else:
            top.append(line)

    # keep only the subcircuits that an instance reaches
    reached, queue = set(), [instance_target(line) for line in top]
    while queue:
        name = queue.pop()
        if name is None or name in reached or name not in subckts:
            continue
        reached.add(name)
        queue.extend(instance_target(line) for line in subckts[name][1:-1])

    out = sorted(line for line in top if line != ".end")
    for name in sorted(reached):
        block = subckts[name]
        out.extend([block[0], *sorted(block[1:-1]), ".ends"])
    out.extend(control)
    return "\n".join(out) + "\n"


@lru_cache(maxsize=None)
def file_digest(path: str) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


@lru_cache(maxsize=None)
def ngspice_version(command: str = "ngspice") -> str:
    try:
        result = subprocess.run([command, "-v"], capture_output=True, text=True, check=False)
    except FileNotFoundError:
        raise DeckError(f"{command} not found on PATH") from None
    for line in result.stdout.splitlines():
        if "ngspice-" in line:
            return line.strip(" *")
    raise DeckError(f"{command} -v printed no version line")


def deck_hash(deck: str, folder: Path, osdi: Path, command: str = "ngspice") -> str:
    digest = hashlib.sha256()
    digest.update(normalise(deck, folder).encode())
    digest.update(file_digest(str(osdi)).encode())
    digest.update(ngspice_version(command).encode())
    return digest.hexdigest()


# benches of the kit stage

@dataclass(frozen=True)
class Bench:
    """One corner's header and netlist, from the kit stage or from signoff."""
    corner: Corner
    header: Path
    netlist: Path
    flavour: str

    def text(self) -> str:
        return self.netlist.read_text()


def write_kit_stage(kit: Kit, corners: list[Corner], cells: tuple[str, ...], flavour: str,
                    folder: Path) -> list[Bench]:
    # renamed into place, because the tests and a run may share the build folder
    names = list(dict.fromkeys((*cells, RECEIVER)))
    netlist = folder / flavour / "cells.spice"
    blocks = [ngspice_block(kit.cell_block(cell_named(name).full_name(flavour), flavour))
              for name in names]
    write_text(netlist, f"* {', '.join(names)} ({flavour}) from {kit.netlist_file(flavour)}\n"
               + "\n".join(blocks))
    benches = []
    for corner in corners:
        header = folder / corner.name / "header.spice"
        write_text(header, header_text(corner, kit))
        benches.append(Bench(corner, header, netlist, flavour))
    return benches
