import csv
import math
import statistics
from dataclasses import asdict, dataclass, fields, replace
from pathlib import Path

import numpy as np

from icspark.buildfolder import replaced
from icspark.cells import RECEIVER, cell as cell_named, parse_vector
from icspark.decks import Bench, fill, number, point_bound, struck_copy
from icspark.pool import Job, Outcome, Pool, RunError
from icspark.strike import (SETTINGS, Failure, Record, Settings, Target, input_sources, struck_pins)
from icspark.topology import Topology, topology
from icspark.wire import Layer, Wire, pi_model

EXPECTS = ("sweep_current", "ramp_charge", "done")
MODELLED = ("lumped", "ladder", "pi")
SLOPE_LOADS_FF = (0.0, 1.0, 3.0)


class DriverError(ValueError):
    pass


@dataclass(frozen=True)
class DriverSettings:
    ramp: float = 20e-12
    # the receiver sits at its switching point at VDD/2 and its output settles with a time
    # constant near 100 ps, so the hold must be long for the charge to reach its DC end state
    settle: float = 300e-12
    step: float = 0.1e-12
    max_step: float = 2e-12
    sweep_intervals: int = 25
    # ngspice's DC sweep has printed a single wild point with no warning (-0.385 A among -47 uA on
    # AOI21xp5 SL Y at tt_low), so a sweep that fails its checks runs once more on other voltages
    rerun_intervals: int = 24
    sweep_peak_share: float = 1.5
    # a smooth current falling from VDD/2 to the rail bends by at most half its largest value
    sweep_bend_share: float = 0.5
    # the receiver's input draws only gate leakage, picoamperes, so a microampere is not physical
    receiver_leakage: float = 1e-6
    rail_share: float = 0.10
    peak_points: int = 4001

    @property
    def tstop(self) -> float:
        return self.ramp + self.settle


DRIVER = DriverSettings()


@dataclass(frozen=True)
class Network:
    """Restoring conductance (S) and capacitance (F) of one struck net at one vector, the
    capacitance with the receiver on the output and no load."""
    g: float
    c: float
    key: str = ""


def rail_of(polarity: str, vdd: float) -> float:
    if polarity not in ("n-hit", "p-hit"):
        raise DriverError(f"unknown polarity {polarity!r}")
    return vdd if polarity == "n-hit" else 0.0


def where(target: Target, corner: str) -> str:
    return f"{target.cell} {target.flavour} {corner} {target.vector} {target.net} {target.polarity}"


def check_target(target: Target, vdd: float, corner: str, settings: DriverSettings = DRIVER):
    """A net that the model can describe: struck, resting at its rail, with a conducting path back."""
    if not target.struck:
        raise DriverError(f"{where(target, corner)}: no diffusion of the sensitive polarity on the net")
    if target.floating:
        raise DriverError(f"{where(target, corner)}: no conducting restoring network, every channel "
                          f"on the net is off at the vector")
    rail = rail_of(target.polarity, vdd)
    offset = abs(target.voltage - rail)
    if offset > settings.rail_share * vdd:
        raise DriverError(f"{where(target, corner)}: the net rests at {target.voltage:.4g} V, "
                          f"{100 * offset / vdd:.1f} % of VDD from its rail at {rail:g} V, more than "
                          f"{100 * settings.rail_share:g} %, so a swing from the rail does not describe it")


def control_values(vdd: float, polarity: str, settings: DriverSettings) -> dict:
    rail, half = rail_of(polarity, vdd), vdd / 2
    width = abs(half - rail) / settings.sweep_intervals
    step = width if rail > half else -width
    # the sweep's stop lies half a step past the rail, so that rounding never drops the rail's point
    return dict(rail=number(rail), half=number(half), ramp=number(settings.ramp),
                sweep_stop=number(rail + step / 2), sweep_step=number(step),
                step=number(settings.step), max_step=number(settings.max_step),
                tstop=number(settings.tstop), max_points=point_bound(settings.tstop, settings.max_step))


def network_job(bench: Bench, target: Target, topo: Topology, settings: DriverSettings = DRIVER) -> Job:
    """The struck net held by a source, in the search's testbench with no load on the output."""
    cell = cell_named(target.cell)
    full = cell.full_name(bench.flavour)
    copy_name, copy_text = struck_copy(bench.text(), full, target.node)
    pins, forced = struck_pins(target, topo)
    receiver = cell_named(RECEIVER).full_name(bench.flavour)
    circuit = "\n".join(["* struck cell, receiver and the receiver's load",
                         f"xdut 0 vdd {' '.join(pins)} {copy_name}",
                         f"xrx 0 vdd out rx_out {receiver}",
                         f"xload 0 vdd rx_out load_out {receiver}"])
    deck = fill("driver.sp",
                title=(f"icspark driver {full} {target.vector} {target.net} {target.polarity} "
                       f"{bench.corner.name}"),
                header=bench.header.resolve(), netlist=bench.netlist.resolve(), struck_subckt=copy_text,
                inputs=input_sources(cell, parse_vector(target.vector)), circuit=circuit,
                forced_node=forced, **control_values(bench.corner.vdd, target.polarity, settings))
    return Job(deck, EXPECTS, f"driver {full} {bench.corner.name} {target.vector} {target.net}")


def receiver_job(bench: Bench, polarity: str, settings: DriverSettings = DRIVER) -> Job:
    """The receiver's input alone, held by the same source over the same swing."""
    receiver = cell_named(RECEIVER).full_name(bench.flavour)
    circuit = "\n".join(["* receiver and its load",
                         f"xrx 0 vdd rx_in rx_out {receiver}",
                         f"xload 0 vdd rx_out load_out {receiver}"])
    deck = fill("driver.sp", title=f"icspark driver receiver {receiver} {polarity} {bench.corner.name}",
                header=bench.header.resolve(), netlist=bench.netlist.resolve(), struck_subckt="",
                inputs="* no inputs", circuit=circuit, forced_node="rx_in",
                **control_values(bench.corner.vdd, polarity, settings))
    return Job(deck, EXPECTS, f"driver receiver {receiver} {bench.corner.name} {polarity}")


def small_signal_job(bench: Bench, target: Target, topo: Topology, points: int, receiver: bool = True) -> Job:
    """The same net held at points + 1 voltages from its rail to VDD/2, its small-signal capacitance
    read at each from an AC run at 100 MHz; without the receiver, the cell's own net alone."""
    vdd, rail = bench.corner.vdd, rail_of(target.polarity, bench.corner.vdd)
    deck = network_job(bench, target, topo).deck
    if not receiver:
        deck = "\n".join(line for line in deck.splitlines() if not line.startswith(("xrx ", "xload ")))
    head = deck[:deck.index(".control")].replace(
        f"PWL(0 {number(rail)} {number(DRIVER.ramp)} {number(vdd / 2)})", "AC 1")
    if "AC 1" not in head:
        raise DriverError("the driver deck's source was not found")
    lines = [".control", "set num_threads=1", "set numdgt=9"]
    for index in range(points + 1):
        bias = rail + (vdd / 2 - rail) * index / points
        # the source's current flows in at its positive node, so the stored charge reads negative
        lines += [f"alter vforce dc = {number(bias)}", "ac lin 1 1e8 1e8",
                  f"let cap{index} = -imag(i(vforce))/(2*pi*1e8)", f"print cap{index}", "destroy all"]
    lines += ["let done = 1", "print done", ".endc", ".end", ""]
    expects = tuple(f"cap{index}" for index in range(points + 1)) + ("done",)
    return Job(head + "\n".join(lines), expects, f"driver small signal {target.cell} {target.net}")


def small_signal_capacitance(outcome: Outcome, points: int) -> float:
    """The small-signal capacitances averaged over the swing by the trapezoidal rule."""
    if not outcome.ok:
        raise RunError(outcome.error)
    values = dict(outcome.figures())
    try:
        found = [values[f"cap{index}"] for index in range(points + 1)]
    except KeyError as error:
        raise RunError(f"the small-signal run printed no {error.args[0]}") from None
    return (sum(found) - (found[0] + found[-1]) / 2) / points


class SweepError(RunError):
    """A DC sweep that no restoring network or receiver input can give."""


def sweep_currents(outcome: Outcome, settings: DriverSettings = DRIVER) -> list[float]:
    """The sweep's currents from VDD/2 to the rail."""
    if not outcome.ok:
        raise RunError(outcome.error)
    figures = outcome.figures()
    missing = [name for name in EXPECTS if name not in {found for found, _ in figures}]
    if missing:
        raise RunError(f"the driver run printed no {', '.join(missing)}")
    currents = [value for name, value in figures if name == "sweep_current"]
    if len(currents) != settings.sweep_intervals + 1:
        raise RunError(f"the driver run printed {len(currents)} sweep currents, expected "
                       f"{settings.sweep_intervals + 1}")
    return currents


def check_sweep(currents: list[float], largest: float, bend: float | None = None):
    """A sweep with no current past the largest that the circuit can carry and, where bend is given,
    no point farther than bend from the middle of its neighbours."""
    peak = max(abs(value) for value in currents)
    if peak > largest:
        raise SweepError(f"the DC sweep reaches {peak:.4g} A, more than {largest:.4g} A "
                         f"({currents[0]:.4g} A at VDD/2, {currents[-1]:.4g} A at the rail)")
    if bend is None:
        return
    for index in range(1, len(currents) - 1):
        off = currents[index] - (currents[index - 1] + currents[index + 1]) / 2
        if abs(off) > bend:
            raise SweepError(f"the DC sweep's point {index} of {len(currents) - 1} lies {off:.4g} A off the "
                             f"middle of its neighbours, more than {bend:.4g} A")


def measured(outcome: Outcome, polarity: str, vdd: float,
             settings: DriverSettings = DRIVER) -> tuple[float, float]:
    """Conductance at VDD/2 and capacitance over the swing from the rail to VDD/2.

    The source carries the restoring current as well as the stored charge, so the DC current at
    each voltage of the ramp and of the hold is taken out of the charge that the ramp drew."""
    currents = sweep_currents(outcome, settings)
    charge = dict(outcome.figures())["ramp_charge"]
    swing = vdd / 2
    sign = 1.0 if rail_of(polarity, vdd) > swing else -1.0
    average = (sum(currents) - (currents[0] + currents[-1]) / 2) / settings.sweep_intervals
    direct = average * settings.ramp + currents[0] * settings.settle
    return sign * currents[0] / swing, sign * (charge - direct) / swing


def network_from(outcome: Outcome, target: Target, vdd: float, corner: str,
                 settings: DriverSettings = DRIVER) -> Network:
    g, c = measured(outcome, target.polarity, vdd, settings)
    # the restoring current grows from nearly nothing at the rail to its value at VDD/2
    half = abs(g) * vdd / 2
    check_sweep(sweep_currents(outcome, settings), settings.sweep_peak_share * half,
                settings.sweep_bend_share * half)
    if g <= 0:
        raise DriverError(f"{where(target, corner)}: no conducting restoring network, the current at "
                          f"VDD/2 is {g * vdd / 2:.3g} A toward the rail")
    if c <= 0:
        raise DriverError(f"{where(target, corner)}: the charge over the swing gives {c:.3g} F")
    return Network(g, c, outcome.key)


def target_of(record: Record) -> Target:
    return Target(record.cell, record.flavour, record.vector, record.net, record.net_voltage, record.state,
                  record.polarity, record.device, record.node, record.floating)


def network_key(record: Record) -> tuple:
    return (record.cell, record.flavour, record.corner, record.vector, record.net)


def measure_networks(pool: Pool, bench: Bench, records: list[Record], settings: DriverSettings = DRIVER,
                     progress: str | None = None) -> tuple[dict, dict, list[Failure]]:
    """G and C of every struck net and vector of the bench's records, once each whatever the loads,
    and the receiver's capacitance over the swing of each polarity.

    A net that the model cannot describe maps to its DriverError; a failed run is a failure."""
    corner = bench.corner
    networks: dict[tuple, Network | DriverError] = {}
    planned: dict[tuple, Target] = {}
    for record in records:
        if record.corner != corner.name or record.flavour != bench.flavour or record.model not in MODELLED:
            continue
        key = network_key(record)
        if key in networks or key in planned or record.status == "unstruck":
            continue
        target = target_of(record)
        try:
            check_target(target, corner.vdd, corner.name, settings)
        except DriverError as error:
            networks[key] = error
            continue
        planned[key] = target

    text, topologies = bench.text(), {}
    for target in planned.values():
        if target.cell not in topologies:
            topologies[target.cell] = topology(text, cell_named(target.cell).full_name(bench.flavour))
    jobs = [network_job(bench, target, topologies[target.cell], settings) for target in planned.values()]
    # the receiver's share is needed only to split an output's capacitance across a wire
    polarities = sorted({record.polarity for record in records
                         if record.corner == corner.name and record.flavour == bench.flavour
                         and record.model in ("ladder", "pi") and record.status != "unstruck"
                         and record.net == cell_named(record.cell).output})
    jobs += [receiver_job(bench, polarity, settings) for polarity in polarities]
    rerun = replace(settings, sweep_intervals=settings.rerun_intervals)
    outcomes = pool.run(jobs, progress) if jobs else []
    failures, receivers, again = [], {}, []
    for (key, target), outcome in zip(planned.items(), outcomes):
        try:
            networks[key] = network_from(outcome, target, corner.vdd, corner.name, settings)
        except DriverError as error:
            networks[key] = error
        except SweepError:
            again.append((key, target))
        except RunError as error:
            networks[key] = DriverError(f"{where(target, corner.name)}: the driver run failed, {error}")
            failures.append(Failure(outcome.job.label, str(error), str(outcome.log or "")))
    for polarity, outcome in zip(polarities, outcomes[len(planned):]):
        found = receiver_capacitance(outcome, polarity, corner.vdd, settings)
        if isinstance(found, SweepError):
            found = receiver_capacitance(pool.run([receiver_job(bench, polarity, rerun)])[0], polarity,
                                         corner.vdd, rerun)
        if isinstance(found, RunError):
            failures.append(Failure(outcome.job.label, str(found), str(outcome.log or "")))
        else:
            receivers[(bench.flavour, corner.name, polarity)] = found

    # a sweep with a bad point runs once more on other voltages, and a second bad one fails
    outcomes = pool.run([network_job(bench, target, topologies[target.cell], rerun) for _, target in again],
                        progress) if again else []
    for (key, target), outcome in zip(again, outcomes):
        try:
            networks[key] = network_from(outcome, target, corner.vdd, corner.name, rerun)
        except DriverError as error:
            networks[key] = error
        except RunError as error:
            networks[key] = DriverError(f"{where(target, corner.name)}: the driver run failed, {error}")
            failures.append(Failure(outcome.job.label, str(error), str(outcome.log or "")))
    return networks, receivers, failures


def receiver_capacitance(outcome: Outcome, polarity: str, vdd: float,
                         settings: DriverSettings = DRIVER) -> float | RunError:
    """The receiver's input capacitance over the swing, or what is wrong with its run."""
    try:
        capacitance = measured(outcome, polarity, vdd, settings)[1]
        check_sweep(sweep_currents(outcome, settings), settings.receiver_leakage)
        if capacitance <= 0:
            raise RunError(f"the receiver's input capacitance over the swing is {capacitance:.3g} F")
    except RunError as error:
        return error
    return capacitance


# the linear network and its response to the strike

@dataclass(frozen=True)
class Linear:
    """Conductance g to the rail at the struck node, which holds c_near; on a wire a resistor r
    leads to the far node, which holds c_far and is the node that the receiver sees."""
    g: float
    c_near: float
    r: float | None = None
    c_far: float | None = None

    def __post_init__(self):
        values = [self.g, self.c_near] + ([] if self.r is None else [self.r, self.c_far])
        if (self.r is None) != (self.c_far is None) or not all(math.isfinite(v) and v > 0 for v in values):
            raise DriverError(f"a linear network needs positive elements, got {self}")

    def matrices(self) -> tuple[np.ndarray, np.ndarray, int]:
        if self.r is None:
            return np.array([[-self.g / self.c_near]]), np.array([1 / self.c_near]), 0
        gr = 1 / self.r
        a = np.array([[-(self.g + gr) / self.c_near, gr / self.c_near],
                      [gr / self.c_far, -gr / self.c_far]])
        return a, np.array([1 / self.c_near, 0.0]), 1

    @property
    def time_constant(self) -> float:
        """The network's slowest time constant (s)."""
        a, _, _ = self.matrices()
        return -1 / max(np.linalg.eigvals(a).real)


def exponential_term(rate: float, tau: float, times: np.ndarray) -> np.ndarray:
    """y with y' = rate y + exp(-t/tau) and y(0) = 0, written so that rate near -1/tau stays exact."""
    detune = rate + 1 / tau
    if detune == 0:
        return times * np.exp(rate * times)
    if detune > 0:
        return np.exp(rate * times) * -np.expm1(-detune * times) / detune
    return np.exp(-times / tau) * np.expm1(detune * times) / detune


def unit_response(network: Linear, times: np.ndarray, settings: Settings = SETTINGS) -> np.ndarray:
    """Departure of the observed node from its rail (V) under the strike of 1 A amplitude, at
    times after t0."""
    a, b, observed = network.matrices()
    rates, vectors = np.linalg.eig(a)
    weights = np.linalg.solve(vectors, b)
    total = np.zeros_like(times, dtype=float)
    for index, rate in enumerate(rates.real):
        gain = (vectors[observed, index] * weights[index]).real
        total += gain * (exponential_term(rate, settings.tau_f, times)
                         - exponential_term(rate, settings.tau_r, times))
    return total


def peak_response(network: Linear, settings: Settings = SETTINGS,
                  driver: DriverSettings = DRIVER) -> tuple[float, float]:
    """Time after t0 and height of the observed node's largest departure per ampere."""
    times = np.linspace(0.0, settings.tstop - settings.t0, driver.peak_points)
    values = unit_response(network, times, settings)
    index = int(np.argmax(values))
    if index == len(times) - 1 or values[index] <= 0:
        raise DriverError(f"{network}: the response has no peak before the transient's stop")
    low, high = times[max(index - 1, 0)], times[index + 1]
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(80):
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        at = unit_response(network, np.array([left, right]), settings)
        if at[0] < at[1]:
            low = left
        else:
            high = right
    peak = (low + high) / 2
    return peak, float(unit_response(network, np.array([peak]), settings)[0])


def pulse_integral(settings: Settings = SETTINGS) -> float:
    """Charge (C) per ampere of the strike from t0 to the transient's stop, the span over which
    the search integrates the source's current."""
    span = settings.tstop - settings.t0
    return (settings.tau_f * -math.expm1(-span / settings.tau_f)
            - settings.tau_r * -math.expm1(-span / settings.tau_r))


def predicted_charge(network: Linear, vdd: float, settings: Settings = SETTINGS,
                     driver: DriverSettings = DRIVER) -> float:
    """Strike charge (C) at which the observed node first reaches VDD/2."""
    _, height = peak_response(network, settings, driver)
    return vdd / 2 / height * pulse_integral(settings)


# the table

@dataclass
class Row:
    cell: str
    flavour: str
    corner: str
    vdd: float
    vector: str
    net: str
    kind: str
    polarity: str
    model: str
    layer: str
    length_um: float
    load_ff: float
    status: str
    g_us: float | None = None
    c_ff: float | None = None
    c_node_ff: float | None = None
    r_kohm: float | None = None
    c_far_ff: float | None = None
    tau_ps: float | None = None
    predicted_fc: float | None = None
    searched_fc: float | None = None
    searched_lower_fc: float | None = None
    ratio: float | None = None
    predicted_slope: float | None = None
    searched_slope: float | None = None
    searched_slope_low: float | None = None
    searched_slope_high: float | None = None
    reason: str = ""
    driver_hash: str = ""
    selection: str = ""

    @property
    def configuration(self) -> tuple:
        return (self.cell, self.flavour, self.corner, self.vector, self.net, self.polarity)

    def describe(self) -> str:
        load = (f"{self.load_ff:g} fF" if self.model == "lumped"
                else f"{self.layer} {self.length_um:g} um {self.model}")
        return f"{self.vector} {self.net} {self.polarity} {load}"


COLUMNS = tuple(f.name for f in fields(Row))


def rounded(value: float | None, digits: int = 6) -> float | None:
    return None if value is None else float(f"{value:.{digits}g}")


def linear_for(record: Record, network: Network, receivers: dict, layers: dict[str, Layer]) -> Linear:
    """The struck net alone on an internal net; on an output, with the lumped load or with the
    wire's pi between the cell's net and the receiver's input."""
    if record.net != cell_named(record.cell).output:
        return Linear(network.g, network.c)
    if record.model == "lumped":
        return Linear(network.g, network.c + record.load_ff * 1e-15)
    receiver = receivers.get((record.flavour, record.corner, record.polarity))
    if receiver is None:
        raise DriverError(f"no receiver capacitance for {record.flavour} {record.corner} {record.polarity}")
    own = network.c - receiver
    if own <= 0:
        raise DriverError(f"the cell's own net holds {own:.3g} F once the receiver's "
                          f"{receiver:.3g} F is taken out")
    pi = pi_model(Wire(layers[record.layer], record.length_um))
    return Linear(network.g, own + pi.c_near_f, pi.r_ohm, pi.c_far_f + receiver)


def prediction_rows(records: list[Record], networks: dict, receivers: dict, layers: dict[str, Layer],
                    settings: Settings = SETTINGS, driver: DriverSettings = DRIVER) -> list[Row]:
    """One row per struck configuration of the table on a lumped load, a ladder or a pi."""
    rows = []
    for record in records:
        if record.model not in MODELLED or record.status == "unstruck":
            continue
        output = record.net == cell_named(record.cell).output
        row = Row(record.cell, record.flavour, record.corner, record.vdd, record.vector, record.net,
                  "output" if output else "internal", record.polarity, record.model, record.layer,
                  record.length_um, record.load_ff, record.status, selection=record.selection)
        if record.status == "flip":
            row.searched_fc, row.searched_lower_fc = record.charge_fc, record.lower_fc
        network = networks.get(network_key(record))
        if network is None:
            raise DriverError(f"no network measured for {record.cell} {record.flavour} {record.corner} "
                              f"{record.vector} {record.net}")
        if isinstance(network, DriverError):
            row.reason = str(network)
            rows.append(row)
            continue
        row.g_us, row.c_ff, row.driver_hash = rounded(network.g * 1e6), rounded(network.c * 1e15), network.key
        try:
            linear = linear_for(record, network, receivers, layers)
            charge = predicted_charge(linear, record.vdd, settings, driver)
        except DriverError as error:
            row.reason = str(error)
            rows.append(row)
            continue
        row.c_node_ff = rounded(linear.c_near * 1e15)
        if linear.r is not None:
            row.r_kohm, row.c_far_ff = rounded(linear.r * 1e-3), rounded(linear.c_far * 1e15)
        row.tau_ps = rounded(linear.time_constant * 1e12)
        row.predicted_fc = rounded(charge * 1e15)
        if row.searched_fc:
            row.ratio = rounded(row.predicted_fc / row.searched_fc)
        rows.append(row)
    add_slopes(rows)
    return rows


def slope_weights(abscissae: list[float]) -> list[float]:
    """Weights whose sum with the ordinates is the least-squares slope."""
    if len(abscissae) < 2 or len(set(abscissae)) < 2:
        raise ValueError(f"a slope needs two distinct abscissae, got {abscissae}")
    mean = sum(abscissae) / len(abscissae)
    spread = sum((x - mean) ** 2 for x in abscissae)
    return [(x - mean) / spread for x in abscissae]


def slope(points: list[tuple[float, float]]) -> float:
    """Least-squares slope of y against x."""
    weights = slope_weights([x for x, _ in points])
    return sum(weight * y for weight, (_, y) in zip(weights, points))


def slope_range(points: list[tuple[float, float, float]]) -> tuple[float, float]:
    """Least and greatest least-squares slope over ordinates anywhere in their (low, high) brackets."""
    weights = slope_weights([x for x, _, _ in points])
    if any(low > high for _, low, high in points):
        raise ValueError(f"a bracket runs backwards in {points}")
    least = sum(w * (low if w > 0 else high) for w, (_, low, high) in zip(weights, points))
    greatest = sum(w * (high if w > 0 else low) for w, (_, low, high) in zip(weights, points))
    return least, greatest


def resolved(row: "Row") -> bool:
    """Whether the search's brackets fix the sign of the searched slope."""
    return row.searched_slope_low is not None and (row.searched_slope_low > 0 or row.searched_slope_high < 0)


def add_slopes(rows: list[Row]):
    """Predicted and searched slope of critical charge against the lumped load on an output,
    where the configuration flips at each of 0, 1 and 3 fF."""
    groups: dict[tuple, list[Row]] = {}
    for row in rows:
        if row.kind == "output" and row.model == "lumped":
            groups.setdefault(row.configuration, []).append(row)
    for members in groups.values():
        chosen = {row.load_ff: row for row in members if row.load_ff in SLOPE_LOADS_FF}
        if len(chosen) != len(SLOPE_LOADS_FF) or any(
                row.searched_fc is None or row.searched_lower_fc is None or row.predicted_fc is None
                for row in chosen.values()):
            continue
        predicted = rounded(slope([(load, row.predicted_fc) for load, row in chosen.items()]))
        searched = rounded(slope([(load, row.searched_fc) for load, row in chosen.items()]))
        # each searched charge lies between the highest amplitude that held and the least that flipped
        low, high = (rounded(end) for end in slope_range(
            [(load, row.searched_lower_fc, row.searched_fc) for load, row in chosen.items()]))
        for row in members:
            row.predicted_slope, row.searched_slope = predicted, searched
            row.searched_slope_low, row.searched_slope_high = low, high


def write_rows(rows: list[Row], path: Path):
    with replaced(path, newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: "" if value is None else value for key, value in asdict(row).items()})


# the summary per cell, flavour, corner and kind

def worst(ratios: list[float]) -> float:
    """The ratio farthest from 1, a factor of 2 too high counting as much as one too low."""
    if not ratios or any(not (math.isfinite(r) and r > 0) for r in ratios):
        raise ValueError(f"ratios must be positive and finite, got {ratios}")
    # on an exact tie the prediction that is too low, the unsafe side, is named
    return max(ratios, key=lambda r: (abs(math.log(r)), r < 1))


def median(values: list[float]) -> float:
    if not values:
        raise ValueError("a median needs at least one value")
    return statistics.median(values)


SUMMARY_COLUMNS = ("cell", "flavour", "corner", "kind", "configurations", "median_ratio", "worst_ratio",
                   "worst_configuration", "median_predicted_slope", "median_searched_slope", "slopes",
                   "resolved_slopes")


def summary(rows: list[Row]) -> list[dict]:
    groups: dict[tuple, list[Row]] = {}
    for row in rows:
        if row.ratio is not None:
            groups.setdefault((row.cell, row.flavour, row.corner, row.kind), []).append(row)
    found = []
    for (cell, flavour, corner, kind), members in groups.items():
        ratios = [row.ratio for row in members]
        far = worst(ratios)
        worst_row = next(row for row in members if row.ratio == far)
        sloped = {row.configuration: row for row in members if row.searched_slope is not None}
        settled = {key: row for key, row in sloped.items() if resolved(row)}
        found.append({
            "cell": cell, "flavour": flavour, "corner": corner, "kind": kind,
            "configurations": len(members),
            "median_ratio": rounded(median(ratios), 4), "worst_ratio": far,
            "worst_configuration": worst_row.describe(),
            "median_predicted_slope": rounded(median([r.predicted_slope for r in settled.values()]), 4)
            if settled else None,
            "median_searched_slope": rounded(median([r.searched_slope for r in settled.values()]), 4)
            if settled else None,
            "slopes": len(sloped), "resolved_slopes": len(settled),
        })
    return found


def write_summary(found: list[dict], path: Path):
    with replaced(path, newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=SUMMARY_COLUMNS)
        writer.writeheader()
        for entry in found:
            writer.writerow({key: "" if entry[key] is None else entry[key] for key in SUMMARY_COLUMNS})


# plots

def load_curves(rows: list[Row], networks: dict, settings: Settings = SETTINGS,
                driver: DriverSettings = DRIVER, corner: str = "tt_nominal", flavour: str = "R") -> list[dict]:
    """Critical charge against the lumped load for the least-charge vector of each cell's output at
    one corner: the searched points and the model's line over the same loads."""
    chosen: dict[str, Row] = {}
    for row in rows:
        if (row.corner, row.flavour, row.kind, row.model, row.load_ff) != (corner, flavour, "output", "lumped", 0.0):
            continue
        if row.searched_slope is None:
            continue
        if row.cell not in chosen or row.searched_fc < chosen[row.cell].searched_fc:
            chosen[row.cell] = row
    curves = []
    for cell, first in chosen.items():
        network = networks[(first.cell, first.flavour, first.corner, first.vector, first.net)]
        loads = [index * 0.25 for index in range(13)]
        line = [predicted_charge(Linear(network.g, network.c + load * 1e-15), first.vdd, settings, driver) * 1e15
                for load in loads]
        points = sorted((row.load_ff, row.searched_fc) for row in rows
                        if row.configuration == first.configuration and row.model == "lumped"
                        and row.searched_fc is not None)
        curves.append({"label": f"{cell} {first.vector} {first.polarity}", "loads": loads, "line": line,
                       "points": points})
    return curves


def write_plots(rows: list[Row], curves: list[dict], folder: Path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    corners = list(dict.fromkeys(row.corner for row in rows if row.ratio is not None))
    if corners:
        figure, panels = grid(len(corners), 3.6, 3.4)
        for corner, panel in zip(corners, panels):
            for kind, marker, colour in (("output", "o", "tab:blue"), ("internal", "x", "tab:orange")):
                found = [row for row in rows if row.corner == corner and row.kind == kind and row.ratio is not None]
                panel.scatter([row.searched_fc for row in found], [row.predicted_fc for row in found], s=10,
                              marker=marker, color=colour, label=f"{kind}, {len(found)}")
            everything = [v for row in rows if row.corner == corner and row.ratio is not None
                          for v in (row.searched_fc, row.predicted_fc)]
            low, high = min(everything) / 1.3, max(everything) * 1.3
            panel.plot([low, high], [low, high], color="grey", linewidth=0.8)
            panel.set_xscale("log")
            panel.set_yscale("log")
            panel.set_title(corner, fontsize=9)
            panel.set_xlabel("searched (fC)", fontsize=8)
            panel.set_ylabel("predicted (fC)", fontsize=8)
            panel.legend(fontsize=7)
        figure.suptitle("linear driver model against the search, every flavour", fontsize=10)
        figure.tight_layout()
        save(figure, folder / "driver_charge.png")

    if curves:
        figure, panels = grid(len(curves), 3.4, 2.9)
        for curve, panel in zip(curves, panels):
            panel.plot(curve["loads"], curve["line"], color="tab:blue", label="predicted")
            panel.scatter([x for x, _ in curve["points"]], [y for _, y in curve["points"]], color="tab:red",
                          s=14, label="searched")
            panel.set_title(curve["label"], fontsize=8)
            panel.set_xlabel("lumped load on Y (fF)", fontsize=8)
            panel.set_ylabel("critical charge (fC)", fontsize=8)
            panel.legend(fontsize=7)
        figure.suptitle("critical charge against load, R at tt_nominal", fontsize=10)
        figure.tight_layout()
        save(figure, folder / "driver_load.png")


def grid(count: int, width: float, height: float):
    """A figure of count panels, three to a row, with the spare places blank."""
    import matplotlib.pyplot as plt

    columns = min(3, count)
    lines = math.ceil(count / columns)
    figure, axes = plt.subplots(lines, columns, figsize=(width * columns, height * lines), squeeze=False)
    panels = [axes[index // columns][index % columns] for index in range(lines * columns)]
    for spare in panels[count:]:
        spare.axis("off")
    return figure, panels[:count]


def save(figure, path: Path):
    import matplotlib.pyplot as plt

    try:
        with replaced(path, mode="wb") as handle:
            figure.savefig(handle, format="png", dpi=120)
    finally:
        plt.close(figure)


def summary_lines(found: list[dict]) -> list[str]:
    """One line per cell, flavour and corner, outputs and internal nets apart."""
    keyed = {(e["cell"], e["flavour"], e["corner"], e["kind"]): e for e in found}
    lines = []
    for cell, flavour, corner in dict.fromkeys((e["cell"], e["flavour"], e["corner"]) for e in found):
        parts = []
        for kind in ("output", "internal"):
            entry = keyed.get((cell, flavour, corner, kind))
            parts.append(f"{kind} " + (f"median {entry['median_ratio']:.3f} worst {entry['worst_ratio']:.3f} "
                                       f"of {entry['configurations']}" if entry else "none"))
        lines.append(f"{cell:<9} {flavour:<2} {corner:<11} " + ", ".join(parts))
    return lines
