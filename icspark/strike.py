import csv
import re
from collections.abc import Callable
from dataclasses import asdict, dataclass, field, replace
from pathlib import Path

from icspark.cells import RECEIVER, Cell, cell as cell_named, parse_vector, vector_text
from icspark.decks import Bench, fill, number, point_bound, struck_copy
from icspark.pool import Job, Outcome, Pool, RunError, stopped_on_points, stopped_on_timestep
from icspark.topology import Topology, candidate_nets, floating, topology
from icspark.wire import Wire, is_section_count, ladder_subckt, pi_model, pi_subckt

STATE_EXPECTS = ("rx_level", "done")
RUN_FIGURES = ("run", "phase", "amp", "charge", "rx_start", "rx_min", "rx_max",
               "net_start", "net_min", "net_max")
WIDTH_FIGURES = ("amp", "start", "cross1", "cross2")
MODELS = ("lumped", "ladder", "pi", "rc")


class SearchFailed(RuntimeError):
    pass


@dataclass(frozen=True)
class Settings:
    tau_f: float = 164e-12
    tau_r: float = 50e-12
    t0: float = 50e-12
    step: float = 1e-12
    max_step: float = 5e-12
    chgtol: float = 1e-17
    top_charge: float = 1000e-15
    floor_charge: float = 0.1e-15
    ratio: float = 1.01
    max_bisections: int = 14
    max_runs: int = 20
    confirm_low: float = 0.98
    confirm_high: float = 1.02
    move_fraction: float = 0.10
    diode_is: float = 1e-17
    width_factor: float = 2.0
    width_factor_reported: float = 1.2
    rerun_options: str = ".options trtol=1"
    width_stops: tuple[int, ...] = (1, 2, 4)
    # the step whose points a transient's point bound counts: the largest step, unless the error
    # control is set to step well below it for most of the run
    bound_step: float | None = None

    @property
    def tstop(self) -> float:
        return self.t0 + 12 * self.tau_f

    def point_bound(self, stop: float) -> int:
        return point_bound(stop, self.bound_step or self.max_step)

    def amplitude(self, charge: float) -> float:
        return charge / (self.tau_f - self.tau_r)


SETTINGS = Settings()


# testbench text

def top_node(port: str, cell: Cell) -> str:
    lowered = port.lower()
    if lowered == "vss":
        return "0"
    if lowered == "vdd":
        return "vdd"
    if port in cell.inputs:
        return f"in_{port.lower()}"
    if port == cell.output:
        return "out"
    raise ValueError(f"{cell.name}: port {port} is neither rail, input nor output")


def input_sources(cell: Cell, vector: dict[str, int]) -> str:
    return "\n".join(f"v_{pin.lower()} in_{pin.lower()} 0 {'{vdd}' if vector[pin] else '0'}"
                     for pin in cell.inputs)


def probe_node(topo: Topology, net: str, cell: Cell) -> str:
    if net in topo.ports:
        return top_node(net, cell)
    nodes = topo.nets[net]
    for device in topo.devices:
        for node in (device.drain, device.source):
            if node in nodes:
                return f"xdut.{node.lower()}"
    return f"xdut.{nodes[0].lower()}"


def state_job(bench: Bench, cell: Cell, vector: dict[str, int], topo: Topology) -> tuple[Job, dict[str, str]]:
    full = cell.full_name(bench.flavour)
    nets = candidate_nets(topo, cell)
    names = {net: f"v_{re.sub(r'[^a-z0-9_]', '_', net.lower())}" for net in nets}
    probes = "\n".join(f"let {names[net]} = v({probe_node(topo, net, cell)})\nprint {names[net]}"
                       for net in nets)
    deck = fill("states.sp",
                title=f"icspark states {full} {vector_text(vector)} {bench.corner.name}",
                header=bench.header.resolve(), netlist=bench.netlist.resolve(),
                inputs=input_sources(cell, vector),
                dut_pins=" ".join(top_node(p, cell) for p in topo.ports[2:]),
                cell=full, output="out", receiver=RECEIVER + full[len(cell.name):],
                probes=probes)
    return Job(deck, STATE_EXPECTS + tuple(names.values()), f"states {full} {vector_text(vector)}"), names


@dataclass(frozen=True)
class Target:
    cell: str
    flavour: str
    vector: str
    net: str
    voltage: float
    state: str
    polarity: str
    device: str
    node: str
    floating: bool = False
    states_hash: str = ""

    @property
    def struck(self) -> bool:
        return bool(self.device)


def targets_from_states(bench: Bench, cell: Cell, vector: dict[str, int], topo: Topology,
                        outcome: Outcome, names: dict[str, str]) -> list[Target]:
    if not outcome.ok:
        raise SearchFailed(f"states run failed: {outcome.error} (log {outcome.log})")
    values = dict(outcome.figures())
    half = bench.corner.vdd / 2
    missing = [name for name in (*names.values(), "rx_level") if name not in values]
    if cell.output not in names or missing:
        raise SearchFailed(f"states run printed no {', '.join(missing) or cell.output}")

    # the operating point must agree with the cell's function
    expected = cell.evaluate(vector)
    output = values[names[cell.output]]
    if (output > half) != bool(expected) or (values["rx_level"] > half) == bool(expected):
        raise SearchFailed(f"{cell.full_name(bench.flavour)} {vector_text(vector)}: output at "
                           f"{output:.3f} V and receiver at {values['rx_level']:.3f} V, "
                           f"but the function gives {expected}")

    # gate voltages: the inputs at the rails, every other net at its operating point
    voltages = {net: values[name] for net, name in names.items()}
    voltages.update({pin: bench.corner.vdd if bit else 0.0 for pin, bit in vector.items()})

    targets = []
    for net, name in names.items():
        voltage = values[name]
        state = "high" if voltage > half else "low"
        polarity, kind = ("n-hit", "n") if state == "high" else ("p-hit", "p")
        found = topo.terminal(net, kind)
        device, node = (found[0].name, found[1]) if found else ("", "")
        targets.append(Target(cell.name, bench.flavour, vector_text(vector), net, voltage, state,
                              polarity, device, node, floating(topo, net, voltages, bench.corner.vdd),
                              outcome.key))
    return targets


@dataclass(frozen=True)
class Load:
    """What the struck cell's output drives ahead of the receiver: a capacitor, or a wire as its
    full ladder, its pi model, or a coarse ladder (rc) of a given number of pi sections."""
    model: str = "lumped"
    load_ff: float = 0.0
    wire: Wire | None = None
    sections: int = 0

    def __post_init__(self):
        if self.model not in MODELS:
            raise ValueError(f"unknown net model {self.model!r}, expected one of {MODELS}")
        if self.model == "lumped" and self.wire is not None:
            raise ValueError("a lumped load has no wire")
        if self.model != "lumped" and self.wire is None:
            raise ValueError(f"a {self.model} load needs a wire")
        if self.wire is not None and self.load_ff:
            raise ValueError("a wire load has no lumped capacitor")
        if self.model == "rc":
            if not is_section_count(self.sections):
                raise ValueError(f"a coarse ladder needs a whole number of sections of at least 1, "
                                 f"got {self.sections!r}")
        elif self.sections:
            raise ValueError(f"a {self.model} load has no section count")

    @property
    def ladder(self) -> "Load":
        """The full ladder of the same wire, whose critical amplitude sets the width runs."""
        return replace(self, model="ladder", sections=0)

    @property
    def section_count(self) -> int | None:
        """Pi sections of the ladder or coarse ladder; None for a capacitor or a pi model."""
        if self.model == "ladder":
            return self.wire.sections
        return self.sections if self.model == "rc" else None

    @property
    def layer(self) -> str:
        return self.wire.layer.name if self.wire else ""

    @property
    def length_um(self) -> float:
        return self.wire.length_um if self.wire else 0.0


@dataclass(frozen=True)
class Strike:
    target: Target
    load: Load = Load()


def net_block(load: Load) -> tuple[str, str]:
    """Deck lines of the net between the struck cell's Y and the receiver, and the receiver's node."""
    if load.model == "lumped":
        if load.load_ff > 0:
            return f"cload out 0 {number(load.load_ff)}f", "out"
        return "* no lumped load", "out"
    name = f"wire_{load.wire.name.replace('.', 'p')}_{load.model}"
    if load.model == "ladder":
        text = ladder_subckt(name, load.wire)
    elif load.model == "rc":
        name += str(load.sections)
        text = ladder_subckt(name, load.wire, load.sections)
    else:
        text = pi_subckt(name, pi_model(load.wire))
    return f"{text.rstrip()}\nxwire out far {name}", "far"


def struck_pins(target: Target, topo: Topology) -> tuple[list[str], str]:
    """Top-level nodes of the struck copy's pins, and the node that the strike reaches."""
    cell = cell_named(target.cell)
    pins = [top_node(p, cell) for p in topo.ports[2:]]
    if target.node.lower() in (p.lower() for p in topo.ports):
        return pins, top_node(target.node, cell)
    return pins + ["strike_node"], "strike_node"


def strike_deck(bench: Bench, strike: Strike, topo: Topology, control: str,
                settings: Settings = SETTINGS, solver: str = "") -> str:
    target = strike.target
    cell = cell_named(target.cell)
    full = cell.full_name(bench.flavour)
    copy_name, copy_text = struck_copy(bench.text(), full, target.node)
    pins, struck_node = struck_pins(target, topo)
    if target.polarity == "n-hit":
        sense = (struck_node, "strike_source")
        source = ("strike_source", "0")
        diode = ("0", struck_node)
    else:
        source = ("0", "strike_source")
        sense = ("strike_source", struck_node)
        diode = (struck_node, "vdd")
    net, rx_in = net_block(strike.load)
    corner = bench.corner
    return fill("strike.sp",
                title=(f"icspark strike {full} {target.vector} {target.net} {target.polarity} "
                       f"{describe(strike.load)} {corner.name}"),
                header=bench.header.resolve(), netlist=bench.netlist.resolve(),
                struck_subckt=copy_text,
                inputs=input_sources(cell, parse_vector(target.vector)),
                dut_pins=" ".join(pins), struck_cell=copy_name, net=net, rx_in=rx_in,
                receiver=RECEIVER + full[len(cell.name):],
                source_plus=source[0], source_minus=source[1],
                sense_plus=sense[0], sense_minus=sense[1],
                diode_anode=diode[0], diode_cathode=diode[1], diode_is=number(settings.diode_is),
                t0=number(settings.t0), t0_after=number(settings.t0 + settings.step),
                tau_r=number(settings.tau_r), tau_f=number(settings.tau_f),
                chgtol=number(settings.chgtol), solver=solver, control=control)


def describe(load: Load) -> str:
    if load.model == "lumped":
        return f"{number(load.load_ff)}fF"
    if load.model == "rc":
        return f"{load.wire.name} rc{load.sections}"
    return f"{load.wire.name} {load.model}"


def strike_job(bench: Bench, strike: Strike, topo: Topology, settings: Settings = SETTINGS,
               solver: str = "") -> Job:
    corner = bench.corner
    control = fill("control/search.sp",
                   step=number(settings.step), max_step=number(settings.max_step),
                   tstop=number(settings.tstop), max_points=settings.point_bound(settings.tstop),
                   vdd=number(corner.vdd), t0=number(settings.t0),
                   struck_node=struck_pins(strike.target, topo)[1],
                   move_fraction=number(settings.move_fraction),
                   floor_amp=number(settings.amplitude(settings.floor_charge)),
                   top_amp=number(settings.amplitude(settings.top_charge)),
                   ratio=number(settings.ratio), max_bisections=settings.max_bisections,
                   confirm_low=number(settings.confirm_low), confirm_high=number(settings.confirm_high))
    deck = strike_deck(bench, strike, topo, control, settings, solver)
    target = strike.target
    return Job(deck, RUN_FIGURES + ("done",),
               f"strike {target.cell}_{bench.flavour} {bench.corner.name} {target.vector} {target.net} "
               f"{describe(strike.load)}")


def width_control(amps: list[tuple[str, float]], node: str, vdd: float,
                  settings: Settings = SETTINGS, stop: int = 1) -> str:
    """Single transients at fixed amplitudes, each printing the two crossings of VDD/2 at node.

    stop multiplies the strike's transient stop, for an input that is still beyond VDD/2 there."""
    tstop = settings.t0 + stop * (settings.tstop - settings.t0)
    runs = [fill("control/width_run.sp", tag=tag, amp=number(amp), node=node,
                 half=number(vdd / 2), t0=number(settings.t0), step=number(settings.step),
                 max_step=number(settings.max_step), tstop=number(tstop),
                 max_points=settings.point_bound(tstop)).rstrip()
            for tag, amp in amps]
    return fill("control/width.sp", runs="\n".join(runs))


def width_amplitudes(ladder_amp: float, settings: Settings = SETTINGS) -> list[tuple[str, float]]:
    return [("gated", settings.width_factor * ladder_amp),
            ("reported", settings.width_factor_reported * ladder_amp)]


def width_job(bench: Bench, strike: Strike, topo: Topology, ladder_amp: float,
              settings: Settings = SETTINGS, solver: str = "", stop: int = 1) -> Job:
    amps = width_amplitudes(ladder_amp, settings)
    _, rx_in = net_block(strike.load)
    control = width_control(amps, rx_in, bench.corner.vdd, settings, stop)
    deck = strike_deck(bench, strike, topo, control, settings, solver)
    expects = tuple(f"{tag}_{name}" for tag, _ in amps for name in WIDTH_FIGURES) + ("done",)
    target = strike.target
    return Job(deck, expects,
               f"width {target.cell}_{bench.flavour} {bench.corner.name} {target.vector} {target.net} "
               f"{describe(strike.load)}")


def pulse_width(figures: list[tuple[str, float]], tag: str, amp: float,
                settings: Settings = SETTINGS) -> float:
    """Time in seconds that the receiver's input spends beyond VDD/2 in the run tagged tag."""
    values = dict(figures)
    missing = [f"{tag}_{name}" for name in WIDTH_FIGURES if f"{tag}_{name}" not in values]
    if missing:
        raise SearchFailed(f"width run printed no {', '.join(missing)}: the input did not cross VDD/2 twice")
    if not same(values[f"{tag}_amp"], amp):
        raise SearchFailed(f"width run {tag} at {values[f'{tag}_amp']:g} A, expected {amp:g} A")
    first, second = values[f"{tag}_cross1"], values[f"{tag}_cross2"]
    if not settings.t0 <= first < second:
        raise SearchFailed(f"width run {tag}: crossings at {first:g} s and {second:g} s are out of order")
    return second - first


# decisions, made again from the printed lines on every run

@dataclass(frozen=True)
class Run:
    run: int
    phase: int
    amp: float
    charge: float
    rx_start: float
    rx_min: float
    rx_max: float
    net_start: float
    net_min: float
    net_max: float


def parse_runs(figures: list[tuple[str, float]]) -> list[Run]:
    runs, current, done = [], {}, None
    for name, value in figures:
        if name == "done":
            done = value
            continue
        if name not in RUN_FIGURES:
            raise SearchFailed(f"unexpected figure {name}")
        if name == "run" and current:
            raise SearchFailed(f"run {int(value)} starts before run {current.get('run')} is complete")
        current[name] = value
        if len(current) == len(RUN_FIGURES):
            current["run"], current["phase"] = int(current["run"]), int(current["phase"])
            runs.append(Run(**current))
            current = {}
    if current:
        raise SearchFailed(f"run {current.get('run')} is missing {sorted(set(RUN_FIGURES) - set(current))}")
    if done is None:
        raise SearchFailed("the search printed no end line")
    if int(done) != len(runs) or [r.run for r in runs] != list(range(1, len(runs) + 1)):
        raise SearchFailed(f"search printed {len(runs)} runs, its end line says {done:g}")
    return runs


def flips(run: Run, vdd: float) -> bool:
    half = vdd / 2
    if run.rx_start > half:
        return run.rx_min < half
    return run.rx_max > half


def output_move(run: Run) -> float:
    return max(run.rx_max - run.rx_start, run.rx_start - run.rx_min)


def same(a: float, b: float, tolerance: float = 1e-5) -> bool:
    return abs(a - b) <= tolerance * max(abs(a), abs(b))


@dataclass
class Decision:
    status: str
    runs: int
    amp: float | None = None
    charge: float | None = None
    lower_charge: float | None = None
    upper_charge: float | None = None
    net_extreme: float | None = None
    trace: list[Run] = field(default_factory=list)


def decide(runs: list[Run], vdd: float, polarity: str, settings: Settings = SETTINGS) -> Decision:
    if not runs:
        raise SearchFailed("no runs printed")
    if len(runs) > settings.max_runs:
        raise SearchFailed(f"{len(runs)} runs, more than the limit of {settings.max_runs}")
    extreme = (lambda r: r.net_min) if polarity == "n-hit" else (lambda r: r.net_max)
    top = settings.amplitude(settings.top_charge)
    floor = settings.amplitude(settings.floor_charge)
    first = runs[0]
    if first.phase != 0 or not same(first.amp, top):
        raise SearchFailed(f"first run is not the validation pulse (phase {first.phase}, amp {first.amp:g})")

    per_amp = first.charge / first.amp
    if output_move(first) < settings.move_fraction * vdd or not flips(first, vdd):
        if len(runs) != 1:
            raise SearchFailed("runs follow a validation pulse that ends the search")
        status = "masked" if output_move(first) < settings.move_fraction * vdd else "beyond"
        bound = first.charge if status == "beyond" else None
        return Decision(status, 1, lower_charge=bound, net_extreme=extreme(first), trace=runs)

    phases = [run.phase for run in runs]
    bisections = [run for run in runs if run.phase == 1]
    if phases != [0] + [1] * len(bisections) + [2, 3]:
        raise SearchFailed(f"phases out of order: {phases}")
    if len(bisections) > settings.max_bisections:
        raise SearchFailed(f"{len(bisections)} bisections, more than {settings.max_bisections}")

    flipped = [run for run in runs[:-2] if flips(run, vdd)]
    result = min(flipped, key=lambda run: run.amp)
    held = [run.amp for run in bisections if not flips(run, vdd) and run.amp < result.amp]
    lower = max(held) if held else floor
    low_check, high_check = runs[-2], runs[-1]
    if not same(low_check.amp, settings.confirm_low * result.amp) or \
            not same(high_check.amp, settings.confirm_high * result.amp):
        raise SearchFailed("confirmation runs are not at 0.98x and 1.02x of the result")
    resolved = result.amp <= settings.ratio * lower
    confirmed = not flips(low_check, vdd) and flips(high_check, vdd)
    status = "flip" if resolved and confirmed else "unconfirmed"
    return Decision(status, len(runs), amp=result.amp, charge=result.charge,
                    lower_charge=lower * per_amp, upper_charge=result.charge,
                    net_extreme=extreme(result), trace=runs)


# records

@dataclass
class Record:
    cell: str
    flavour: str
    corner: str
    process: str
    vdd: float
    temp: float
    extrapolated: bool
    vector: str
    net: str
    state: str
    net_voltage: float
    device: str
    node: str
    polarity: str
    layer: str
    length_um: float
    model: str
    load_ff: float
    status: str
    charge_fc: float | None
    amplitude_ua: float | None
    lower_fc: float | None
    upper_fc: float | None
    net_extreme_v: float | None
    runs: int
    deck_hash: str
    width_ps: float | None = None
    width_12_ps: float | None = None
    width_hash: str = ""
    floating: bool = False
    selection: str = ""
    sections: int | None = None

    def row(self) -> dict:
        return asdict(self)


def femto(value: float | None) -> float | None:
    return None if value is None else float(f"{value * 1e15:.7g}")


def make_record(bench: Bench, strike: Strike, decision: Decision, key: str) -> Record:
    target, corner = strike.target, bench.corner
    return Record(target.cell, target.flavour, corner.name, corner.process, corner.vdd, corner.temp,
                  corner.extrapolated, target.vector, target.net, target.state, target.voltage,
                  target.device, target.node, target.polarity, strike.load.layer,
                  strike.load.length_um, strike.load.model, strike.load.load_ff,
                  decision.status, femto(decision.charge),
                  None if decision.amp is None else float(f"{decision.amp * 1e6:.7g}"),
                  femto(decision.lower_charge), femto(decision.upper_charge),
                  decision.net_extreme, decision.runs, key, floating=target.floating,
                  sections=strike.load.section_count)


def unstruck_record(bench: Bench, strike: Strike) -> Record:
    """A net with no diffusion of the sensitive polarity, decided from its states run alone."""
    if strike.target.struck:
        raise ValueError(f"{strike.target.net} has a {strike.target.polarity} terminal")
    return make_record(bench, strike, Decision("unstruck", 0), strike.target.states_hash)


@dataclass
class Failure:
    label: str
    error: str
    log: str


def lumped(loads_ff: list[float], only: set[tuple[str, str, str]] | None = None) -> Callable:
    """Every target on each lumped load, or only the (cell, vector, net) triples named."""
    def loads(target: Target) -> list[Load]:
        if only is not None and (target.cell, target.vector, target.net) not in only:
            return []
        return [Load("lumped", load) for load in loads_ff]
    return loads


def unfinished_width(outcome: Outcome) -> bool:
    """A width run whose input crossed VDD/2 once and was still beyond it at the stop.

    ngspice prints none of a run's figures when one measure fails, so the log tells which."""
    if outcome.ok or outcome.log is None or not (outcome.error or "").startswith("expected figures"):
        return False
    try:
        text = Path(outcome.log).read_text(errors="replace")
    except OSError:
        return False
    failed = re.findall(r"measure\s+(\w+?)_(cross[12])\s.*out of interval", text)
    return bool(failed) and all(which == "cross2" for _, which in failed)


def run_with_reruns(pool: Pool, jobs: list[Job], remake: Callable[[int, str, int], Job],
                    settings: Settings = SETTINGS, progress: str | None = None) -> list[Outcome]:
    """Runs the jobs, then reruns a job that stopped with "timestep too small", or at its point
    bound, once with tighter truncation error control, and a width job whose input had not come
    back by the stop with a later stop, up to the last of settings.width_stops."""
    outcomes = pool.run(jobs, progress)
    chosen = {index: ("", settings.width_stops[0]) for index in range(len(jobs))}
    for _ in range(len(settings.width_stops)):
        again = {}
        for index, outcome in enumerate(outcomes):
            solver, stop = chosen[index]
            if (stopped_on_timestep(outcome) or stopped_on_points(outcome)) and not solver:
                again[index] = (settings.rerun_options, stop)
            elif unfinished_width(outcome) and stop != settings.width_stops[-1]:
                again[index] = (solver, settings.width_stops[settings.width_stops.index(stop) + 1])
        if not again:
            break
        rerun = pool.run([remake(index, *choice) for index, choice in again.items()], progress)
        for (index, choice), outcome in zip(again.items(), rerun):
            chosen[index] = choice
            outcomes[index] = outcome
    return outcomes


def search(pool: Pool, bench: Bench, cells: list[str], loads: Callable[[Target], list[Load]],
           settings: Settings = SETTINGS, progress: str | None = None) -> tuple[list[Record], list[Failure]]:
    """Every vector and struck net of the cells at one corner, on the loads that loads(target) gives.

    A wire load is followed by its width runs at fixed multiples of the ladder's critical
    amplitude, so a pi or coarse-ladder strike needs the ladder strike of the same target and wire."""
    text = bench.text()
    failures: list[Failure] = []
    state_jobs, plans = [], []
    for name in cells:
        cell = cell_named(name)
        topo = topology(text, cell.full_name(bench.flavour))
        for vector in cell.vectors():
            job, names = state_job(bench, cell, vector, topo)
            state_jobs.append(job)
            plans.append((cell, vector, topo, names))

    strikes, strike_jobs, topologies, unstruck = [], [], {}, []
    for (cell, vector, topo, names), outcome in zip(plans, pool.run(state_jobs, progress)):
        topologies[cell.name] = topo
        try:
            targets = targets_from_states(bench, cell, vector, topo, outcome, names)
        except (SearchFailed, RunError) as error:
            failures.append(Failure(outcome.job.label, str(error), str(outcome.log or "")))
            continue
        for target in targets:
            for load in loads(target):
                strike = Strike(target, load)
                if not target.struck:
                    unstruck.append(unstruck_record(bench, strike))
                    continue
                strikes.append(strike)
                strike_jobs.append(strike_job(bench, strike, topo, settings))
    planned = set(strikes)
    for strike in planned:
        if strike.load.model in ("pi", "rc") and Strike(strike.target, strike.load.ladder) not in planned:
            raise ValueError(f"{strike.target.cell} {strike.target.vector} {strike.target.net} "
                             f"{describe(strike.load)} is planned without its ladder")

    def remake_strike(index: int, solver: str, stop: int) -> Job:
        strike = strikes[index]
        return strike_job(bench, strike, topologies[strike.target.cell], settings, solver)

    found: dict[Strike, Record] = {}
    amps: dict[Strike, float] = {}
    outcomes = run_with_reruns(pool, strike_jobs, remake_strike, settings, progress)
    for strike, outcome in zip(strikes, outcomes):
        try:
            if not outcome.ok:
                raise SearchFailed(outcome.error)
            decision = decide(parse_runs(outcome.figures()), bench.corner.vdd,
                              strike.target.polarity, settings)
        except (SearchFailed, RunError) as error:
            failures.append(Failure(outcome.job.label, str(error), str(outcome.log or "")))
            continue
        found[strike] = make_record(bench, strike, decision, outcome.key)
        if decision.status == "flip":
            amps[strike] = decision.amp

    # widths of both models at multiples of the ladder's critical amplitude
    width_strikes, width_jobs = [], []
    for strike in found:
        if strike.load.wire is None or strike not in amps:
            continue
        ladder = Strike(strike.target, strike.load.ladder)
        if ladder not in amps:
            continue
        width_strikes.append((strike, amps[ladder]))
        width_jobs.append(width_job(bench, strike, topologies[strike.target.cell], amps[ladder], settings))
    def remake_width(index: int, solver: str, stop: int) -> Job:
        strike, ladder_amp = width_strikes[index]
        return width_job(bench, strike, topologies[strike.target.cell], ladder_amp, settings, solver, stop)

    outcomes = run_with_reruns(pool, width_jobs, remake_width, settings, progress)
    for (strike, ladder_amp), outcome in zip(width_strikes, outcomes):
        try:
            if not outcome.ok:
                raise SearchFailed(outcome.error)
            figures = outcome.figures()
            gated, reported = (pulse_width(figures, tag, amp, settings)
                               for tag, amp in width_amplitudes(ladder_amp, settings))
        except (SearchFailed, RunError) as error:
            failures.append(Failure(outcome.job.label, str(error), str(outcome.log or "")))
            continue
        record = found[strike]
        record.width_ps = round(gated * 1e12, 4)
        record.width_12_ps = round(reported * 1e12, 4)
        record.width_hash = outcome.key
    return list(found.values()) + unstruck, failures


# summaries

def load_chains(records: list[Record]) -> list[list[Record]]:
    """Chains of rising load: the lumped loads of a configuration, and the wire lengths of one
    layer and model headed by the configuration's receiver-alone record. The two never mix,
    because a wire hides part of its capacitance behind its resistance."""
    configurations: dict[tuple, list[Record]] = {}
    for record in records:
        key = (record.cell, record.flavour, record.corner, record.vector, record.net, record.polarity)
        configurations.setdefault(key, []).append(record)
    chains = []
    for members in configurations.values():
        plain = sorted((r for r in members if r.model == "lumped"), key=lambda r: r.load_ff)
        if len(plain) > 1:
            chains.append(plain)
        bare = [r for r in plain if r.load_ff == 0]
        wires: dict[tuple, list[Record]] = {}
        for record in members:
            if record.model != "lumped":
                # a coarse ladder's chain is that of one section count; the full ladder's
                # count grows with the length, so its chain runs over every count
                count = record.sections if record.model == "rc" else None
                wires.setdefault((record.layer, record.model, count), []).append(record)
        for group in wires.values():
            chain = bare + sorted(group, key=lambda r: r.length_um)
            if len(chain) > 1:
                chains.append(chain)
    return chains


def load_inversions(records: list[Record]) -> list[tuple[Record, Record]]:
    inversions = []
    for chain in load_chains(records):
        for lighter, heavier in zip(chain, chain[1:]):
            if lighter.status != "flip" or heavier.status != "flip":
                continue
            if heavier.upper_fc < lighter.lower_fc:
                inversions.append((lighter, heavier))
    return inversions


@dataclass(frozen=True)
class Label:
    cell: str
    flavour: str
    vector: str
    net: str
    polarity: str
    outcome: str


def read_labels(path: Path) -> list[Label]:
    if not path.is_file():
        raise FileNotFoundError(f"labelled cases missing: {path}")
    labels = []
    with path.open(newline="") as handle:
        reader = csv.DictReader(row for row in handle if not row.startswith("#"))
        wanted = {"cell", "flavour", "vector", "net", "polarity", "outcome"}
        if reader.fieldnames is None or not wanted <= set(reader.fieldnames):
            raise ValueError(f"{path}: columns must include {sorted(wanted)}")
        for number_, row in enumerate(reader, 2):
            if row["outcome"] not in ("masked", "flips") or row["polarity"] not in ("n-hit", "p-hit"):
                raise ValueError(f"{path}: row {number_} has outcome {row['outcome']!r} "
                                 f"and polarity {row['polarity']!r}")
            parse_vector(row["vector"])
            labels.append(Label(row["cell"], row["flavour"], row["vector"], row["net"],
                                row["polarity"], row["outcome"]))
    if not labels:
        raise ValueError(f"{path}: no labelled cases")
    return labels


def label_mismatches(records: list[Record], labels: list[Label], corner: str,
                     load_ff: float = 0.0) -> list[tuple[Label, str]]:
    found = {(r.cell, r.flavour, r.vector, r.net): r for r in records
             if r.corner == corner and r.load_ff == load_ff and r.model == "lumped"}
    misses = []
    for label in labels:
        record = found.get((label.cell, label.flavour, label.vector, label.net))
        if record is None:
            misses.append((label, "no configuration was made for it"))
        elif record.polarity != label.polarity:
            misses.append((label, f"struck as {record.polarity}"))
        elif label.outcome == "masked" and record.status != "masked":
            misses.append((label, f"status {record.status}"))
        elif label.outcome == "flips" and record.status != "flip":
            misses.append((label, f"status {record.status}"))
    return misses
