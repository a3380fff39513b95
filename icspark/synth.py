import itertools
import json
import os
import re
import shutil
import subprocess
import tempfile
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from icspark.buildfolder import write_text
from icspark.decks import TEMPLATES
from icspark.sta import MESSAGE, TclTemplate, tcl_word

TIMEOUT_S = 300
# ABC's default mapper (&nf) stops with "ABC failed with status B" on a library that has no
# buffer, as the CI library has none, so the classic area mapper runs instead
ABC_SCRIPT = "+strash;dch,-f;map,-a;topo"
MAX_INPUTS = 12
TOOL_ENVIRONMENT = {"TMPDIR": "/tmp", "TERM": "xterm"}

LIBERTY_CELL = re.compile(r'^\s*cell\s*\(\s*"?([^"\s)]+)"?\s*\)', re.M)
# ABC's own notes ("ABC: Warning: The network is combinational") are let through, because
# ABC prints them for every combinational design.
YOSYS_WARNING = re.compile(r"^(?:.*?:\d+:\s*)?Warning:|^Warnings: \d+ unique")
IDENTIFIER = re.compile(r"[A-Za-z_]\w*")
STAT_CELLS = re.compile(r"^[ \t]*(\d+)[ \t]+(?:\S+[ \t]+)?cells\n((?:[ \t]*\d+[ \t]+\S.*\n)*)", re.M)
STAT_TYPE = re.compile(r"^[ \t]*(\d+)[ \t]+(?:[0-9.eE+-]+[ \t]+)?(\S+)[ \t]*$", re.M)
INSTANCE = re.compile(r"^\s*(\\?\S+)\s+\\?\S+\s*\($")
ASSIGN = re.compile(r"^\s*assign\s+.*?=\s*(.*?)\s*;\s*$")
PLAIN_ASSIGN = re.compile(r"\\?[\w$\[\]]+|\d+'[bh][01xz]+")
EVAL_RESULT = re.compile(r"^Eval result: \\?(\S+) = 1'(\w)\.$", re.M)
STA_START = re.compile(r"^Startpoint: (\S+)", re.M)
STA_END = re.compile(r"^Endpoint: (\S+)", re.M)
STA_ARRIVAL = re.compile(r"^(-?[0-9.]+)\s+data arrival time$", re.M)
STA_MARKERS = ("icspark-liberty-read", "icspark-linked", "icspark-report", "icspark-end")


class SynthError(RuntimeError):
    pass


@dataclass
class Mapped:
    netlist: Path
    cells: int
    cell_types: dict[str, int]
    log: Path


@dataclass
class Timing:
    startpoint: str
    endpoint: str
    arrival_ps: float
    log: Path


def require_file(what: str, path: Path) -> Path:
    if not Path(path).is_file():
        raise SynthError(f"{what} missing: {path}")
    return Path(path).resolve()


def require_identifier(top: str) -> None:
    if not IDENTIFIER.fullmatch(top):
        raise SynthError(f"top {top!r} is not a plain identifier")


def run_tool(command: list[str], folder: Path, log: Path) -> str:
    try:
        result = subprocess.run(command, cwd=folder, env={**os.environ, **TOOL_ENVIRONMENT},
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                timeout=TIMEOUT_S, check=False)
    except FileNotFoundError:
        raise SynthError(f"{command[0]}: command not found") from None
    except subprocess.TimeoutExpired:
        raise SynthError(f"{command[0]}: no result in {TIMEOUT_S} s running {command[-1]}") from None
    write_text(log, result.stdout)
    if result.returncode != 0:
        errors = [line for line in result.stdout.splitlines() if MESSAGE.search(line)]
        first = f" ({errors[-1].strip()})" if errors else ""
        raise SynthError(f"{command[0]} exited with code {result.returncode}{first}, see {log}")
    return result.stdout


# yosys

def check_log(text: str, log: Path) -> None:
    warnings = [line for line in text.splitlines() if YOSYS_WARNING.match(line)]
    if warnings:
        raise SynthError(f"yosys gave {len(warnings)} warnings, the first {warnings[0]!r}, see {log}")


def run_yosys(script: str, folder: Path, name: str) -> str:
    write_text(folder / f"{name}.ys", script)
    log = folder / f"{name}.log"
    text = run_tool(["yosys", "-s", f"{name}.ys"], folder, log)
    check_log(text, log)
    return text


def read_stat(text: str, top: str, log: Path) -> tuple[int, dict[str, int]]:
    """Cell count and count per type of the top module in the last statistics of a log."""
    section = text.split(f"=== {top} ===")[-1] if f"=== {top} ===" in text else ""
    match = STAT_CELLS.search(section.split("===")[0])
    if not match:
        raise SynthError(f"no cell count in the statistics of {top}, see {log}")
    types = Counter()
    for count, name in STAT_TYPE.findall(match.group(2)):
        types[name] += int(count)
    if sum(types.values()) != int(match.group(1)):
        raise SynthError(f"statistics of {top} list {sum(types.values())} cells by type "
                         f"and {match.group(1)} in all, see {log}")
    return int(match.group(1)), dict(types)


def netlist_instances(text: str, library: set[str], netlist: Path) -> dict[str, int]:
    counts = Counter()
    for line in text.splitlines():
        match = ASSIGN.match(line)
        if match and not PLAIN_ASSIGN.fullmatch(match.group(1)):
            raise SynthError(f"{netlist}: logic left in an assign: {line.strip()}")
        match = INSTANCE.match(line)
        if match and match.group(1) != "module":
            if match.group(1) not in library:
                raise SynthError(f"{netlist}: {match.group(1)} is not a cell of the Liberty")
            counts[match.group(1)] += 1
    return dict(counts)


def map_design(verilog: Path, top: str, liberty: Path, folder: Path) -> Mapped:
    verilog = require_file("Verilog", verilog)
    liberty = require_file("Liberty", liberty)
    library = set(LIBERTY_CELL.findall(liberty.read_text()))
    if not library:
        raise SynthError(f"{liberty}: no cell groups found")
    require_identifier(top)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{top}_mapped.v"
    netlist.unlink(missing_ok=True)

    script = "\n".join([f'read_verilog "{verilog}"', f"synth -top {top}",
                        f'abc -liberty "{liberty}" -script {ABC_SCRIPT}', "opt_clean", f'stat -liberty "{liberty}"',
                        f'write_verilog -noattr "{netlist.resolve()}"', ""])
    log = folder / f"{top}_map.log"
    total, types = read_stat(run_yosys(script, folder, f"{top}_map"), top, log)

    # netlist against stat
    counts = netlist_instances(require_file("mapped netlist", netlist).read_text(), library, netlist)
    if counts != types:
        raise SynthError(f"{netlist} holds {counts}, the statistics list {types}, see {log}")
    return Mapped(netlist, total, types, log)


# truth tables

def eval_ports(text: str, top: str, path: Path) -> tuple[list[str], list[str]]:
    try:
        ports = json.loads(text)["modules"][top]["ports"]
    except (KeyError, TypeError, ValueError) as error:
        raise SynthError(f"{path}: no ports of {top}: {error!r}") from None
    for name, port in ports.items():
        if len(port["bits"]) != 1 or not IDENTIFIER.fullmatch(name):
            raise SynthError(f"{top}: port {name} is not a single-bit plain identifier")
    inputs = [name for name, port in ports.items() if port["direction"] == "input"]
    outputs = [name for name, port in ports.items() if port["direction"] == "output"]
    if not inputs or not outputs or len(inputs) + len(outputs) != len(ports):
        raise SynthError(f"{top}: needs inputs, outputs and no inout ports, has {ports}")
    if len(inputs) > MAX_INPUTS:
        raise SynthError(f"{top} has {len(inputs)} inputs, more than the {MAX_INPUTS} "
                         f"that are evaluated exhaustively")
    return inputs, outputs


def read_eval(text: str, top: str, outputs: list[str], width: int, log: Path
              ) -> dict[tuple[int, ...], tuple[int, ...]]:
    """Outputs per input vector from eval results printed in vector order."""
    vectors = list(itertools.product((0, 1), repeat=width))
    results = EVAL_RESULT.findall(text)
    if [name for name, _ in results] != outputs * len(vectors):
        raise SynthError(f"{top}: {len(results)} eval results where {len(outputs) * len(vectors)} "
                         f"were expected in port order, see {log}")
    if any(bit not in "01" for _, bit in results):
        raise SynthError(f"{top}: an output is undefined on some input vector, see {log}")
    bits = [int(bit) for _, bit in results]
    return {vector: tuple(bits[index * len(outputs):(index + 1) * len(outputs)])
            for index, vector in enumerate(vectors)}


def port_table(verilog_files: list[Path], top: str, folder: Path | None = None
               ) -> tuple[list[str], list[str], dict[tuple[int, ...], tuple[int, ...]]]:
    files = [require_file("Verilog", path) for path in verilog_files]
    if not files:
        raise SynthError("no Verilog files to evaluate")
    require_identifier(top)

    # a scratch folder is removed only after success, to keep a failing log
    where = Path(folder) if folder else Path(tempfile.mkdtemp(prefix="icspark-eval-", dir="/tmp"))
    where.mkdir(parents=True, exist_ok=True)
    prelude = [*(f'read_verilog "{path}"' for path in files),
               f"hierarchy -check -top {top}", "proc", "flatten", "opt_clean"]

    ports_json = where / f"{top}_ports.json"
    run_yosys("\n".join([*prelude, f'write_json "{ports_json.resolve()}"', ""]), where, f"{top}_ports")
    inputs, outputs = eval_ports(require_file("port list", ports_json).read_text(), top, ports_json)

    show = " ".join(f"-show {name}" for name in outputs)
    commands = []
    for vector in itertools.product((0, 1), repeat=len(inputs)):
        sets = " ".join(f"-set {name} {bit}" for name, bit in zip(inputs, vector))
        commands.append(f"eval {sets} {show}")
    text = run_yosys("\n".join([*prelude, *commands, ""]), where, f"{top}_eval")
    table = read_eval(text, top, outputs, len(inputs), where / f"{top}_eval.log")

    if not folder:
        shutil.rmtree(where)
    return inputs, outputs, table


def truth_table(verilog_files: list[Path], top: str, folder: Path | None = None
                ) -> dict[tuple[int, ...], tuple[int, ...]]:
    return port_table(verilog_files, top, folder)[2]


def same_function(original: Path, mapped: Path, cell_models: list[Path], top: str,
                  folder: Path | None = None) -> list[tuple[int, ...]]:
    """Input vectors, in port order, on which the mapped netlist differs from the original."""
    inputs, outputs, expected = port_table([original], top, folder and Path(folder) / "original")
    mapped_inputs, mapped_outputs, found = port_table([mapped, *cell_models], top,
                                                      folder and Path(folder) / "mapped")
    if (inputs, outputs) != (mapped_inputs, mapped_outputs):
        raise SynthError(f"{top}: ports {inputs} -> {outputs} of {original} against "
                         f"{mapped_inputs} -> {mapped_outputs} of {mapped}")
    return [vector for vector in sorted(expected) if expected[vector] != found[vector]]


# timing

def read_timing(text: str, log: Path) -> Timing:
    lines = [line.strip() for line in text.splitlines()]
    missing = [marker for marker in STA_MARKERS if marker not in lines]
    if missing:
        raise SynthError(f"sta: marker {missing[0]} missing, see {log}")
    messages = [line for line in lines if MESSAGE.search(line)]
    if messages:
        raise SynthError(f"sta: {messages[0]}, see {log}")

    report = "\n".join(lines[lines.index("icspark-report"):lines.index("icspark-end")])
    starts, ends = STA_START.findall(report), STA_END.findall(report)
    arrivals = STA_ARRIVAL.findall(report)
    if len(starts) != 1 or len(ends) != 1 or not arrivals:
        raise SynthError(f"sta: expected one path and its arrival, found {len(starts)} start "
                         f"points, {len(ends)} end points and {len(arrivals)} arrivals, see {log}")
    return Timing(starts[0], ends[0], float(arrivals[0]), log)


def time_design(netlist: Path, top: str, liberty: Path, folder: Path) -> Timing:
    netlist = require_file("netlist", netlist)
    liberty = require_file("Liberty", liberty)
    template = require_file("Tcl template", TEMPLATES / "sta" / "c17.tcl")
    require_identifier(top)
    try:
        script = TclTemplate(template.read_text()).substitute(
            liberty=tcl_word(str(liberty)), netlist=tcl_word(str(netlist)), top=top)
    except (KeyError, ValueError) as error:
        raise SynthError(f"{template}: cannot be filled: {error}") from None

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_text(folder / f"{top}_sta.tcl", script)
    log = folder / f"{top}_sta.log"
    text = run_tool(["sta", "-no_init", "-no_splash", "-exit", f"{top}_sta.tcl"], folder, log)
    return read_timing(text, log)
