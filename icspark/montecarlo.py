import csv
import json
import math
import re
import time
from dataclasses import asdict, dataclass, field, fields, replace
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from icspark.buildfolder import build_lock, replaced, write_text
from icspark.cells import CELLS, cell as cell_named, parse_vector
from icspark.corners import Corner, build_corners, corner_by_name
from icspark.decks import Bench, fill, header_text, number, write_kit_stage
from icspark.kit import Kit, KitError
from icspark.pool import Job, Pool, RunError
from icspark.runinfo import cpu_seconds, git_commit
from icspark.strike import (RUN_FIGURES, SETTINGS, Load, Run, SearchFailed, Settings, Strike, Target, decide,
                            femto, flips, output_move, parse_runs, run_with_reruns, same, state_job, strike_deck,
                            strike_job, struck_pins, targets_from_states)
from icspark.topology import topology
from icspark.wire import Wire, layer_table

SAMPLES = 100
SEED = 1
SIGMA = 0.05
CUT_SIGMAS = 3.0

# the search of each sample: a bracket around the nominal charge, widened by steps until its
# lower end holds and its upper end flips, then bisected far below the spread it measures
BRACKET = 1.02
WIDEN = 1.02
MAX_WIDENINGS = 10
RATIO = 1.0005
MAX_BISECTIONS = 14
PHASE_DONE, PHASE_WIDENED_OUT = 6, 7

# with TFIN a parameter, a sample of BUFx8's net4 crawled at tiny time steps while the circuit
# sat quiet before the strike, where the same values written as numbers ran in 3 s; a looser
# absolute current tolerance lets it through and moved no CI charge
OPTIONS = ".options abstol=1e-11 trtol=0.2"

# time steps of the Monte Carlo decks and their nominal searches. At the search's 5 ps largest
# step the samples' charges lay 0.06 to 0.09 % above a 0.25 ps reference, more than RATIO, and
# 3 ps, the largest step that held 0.05 %, took 1.4 times the CPU. Truncation error control at
# trtol 0.2 (in OPTIONS) with chgtol 1e-21 sets the step where the strike acts, and the largest
# step of 20 ps only the quiet tail, which put the charges within 0.03 % of the reference at
# 1.12 times the CPU of 5 ps. A deck that stops with "timestep too small" reruns with a tighter
# trtol, not with the search's 1. The error control takes about ten points a largest step
# there (1056 points over 2018 ps at most in the CI run), so the point bound counts at the 1 ps
# print step.
INTEGRATION = replace(SETTINGS, max_step=20e-12, chgtol=1e-21, rerun_options=".options trtol=0.05",
                      bound_step=SETTINGS.step)

CORNER = "tt_nominal"
FLAVOUR = "R"
LAYER = "M3"
LENGTH_UM = 100.0


class MonteCarloError(RuntimeError):
    pass


# draws

def kept(draw: float) -> bool:
    """A draw of the relative TFIN change stays when it lies within the cut of 3 sigma."""
    return abs(draw) <= CUT_SIGMAS * SIGMA


def draw_factors(count: int = SAMPLES, seed: int = SEED) -> list[tuple[float, float]]:
    """(nmos, pmos) TFIN factors of each sample, each drawn again while it lies past 3 sigma."""
    return factors_from(np.random.default_rng(seed).normal, count)


def factors_from(normal, count: int) -> list[tuple[float, float]]:
    samples = []
    for _ in range(count):
        pair = []
        for _ in ("nmos", "pmos"):
            draw = float(normal(0.0, SIGMA))
            while not kept(draw):
                draw = float(normal(0.0, SIGMA))
            pair.append(1.0 + draw)
        samples.append((pair[0], pair[1]))
    return samples


# the card with TFIN as a parameter

MODEL = re.compile(r"^\.model\s+(\S+)", re.I | re.M)
TFIN = re.compile(r"(\btfin\s*=\s*)(\S+)", re.I)
PARAMETERS = {"nmos": "tfin_n", "pmos": "tfin_p"}


@dataclass(frozen=True)
class TfinCard:
    text: str
    nominal: dict[str, float]


def tfin_card(text: str, path: Path | str = "card") -> TfinCard:
    """The card with the tfin of every nmos_* model as {tfin_n} and of every pmos_* model as
    {tfin_p}, and nothing else changed; both kinds must hold one TFIN each."""
    starts = [(match.start(), match.group(1)) for match in MODEL.finditer(text)]
    if not starts:
        raise MonteCarloError(f"{path}: no .model lines")
    pieces, last, found = [], 0, {"nmos": [], "pmos": []}
    for number_, (start, name) in enumerate(starts):
        end = starts[number_ + 1][0] if number_ + 1 < len(starts) else len(text)
        kind = name.lower().split("_")[0]
        block = text[start:end]
        if kind not in PARAMETERS:
            continue
        matches = list(TFIN.finditer(block))
        if len(matches) != 1:
            raise MonteCarloError(f"{path}: model {name} holds {len(matches)} tfin values, not one")
        try:
            value = float(matches[0].group(2))
        except ValueError:
            raise MonteCarloError(f"{path}: model {name} has tfin {matches[0].group(2)!r}, not a number") from None
        if not (math.isfinite(value) and value > 0):
            raise MonteCarloError(f"{path}: model {name} has tfin {value}, not a positive length")
        found[kind].append(value)
        match = matches[0]
        pieces += [text[last:start + match.start(2)], f"{{{PARAMETERS[kind]}}}"]
        last = start + match.end(2)
    pieces.append(text[last:])
    nominal = {}
    for kind, values in found.items():
        if not values:
            raise MonteCarloError(f"{path}: no {kind}_* model with a tfin")
        if len(set(values)) != 1:
            raise MonteCarloError(f"{path}: the {kind} models' tfin values differ: {sorted(set(values))}")
        nominal[kind] = values[0]
    return TfinCard("".join(pieces), nominal)


def sample_header(corner: Corner, kit: Kit, card: Path, tfin_n: float, tfin_p: float, label: str) -> str:
    """The corner's header on the TFIN card, with the sample's values ahead of the card."""
    usual = header_text(corner, kit)
    original = f".include {kit.model_card(corner.process)}\n"
    if original not in usual:
        raise MonteCarloError(f"the corner's header does not include {kit.model_card(corner.process)}")
    body = usual.replace(original, f".include {card}\n")
    return (f"* {label}\n.param tfin_n={number(tfin_n)} tfin_p={number(tfin_p)}\n" + body)


# one sample's search, as the deck's control loop runs it

@dataclass
class BracketSearch:
    """The Monte Carlo search, step by step: validation, the bracket's ends, bisection and
    confirmation. next_amp gives the amplitude of the next run and taken() takes its outcome."""
    top: float
    low: float
    high: float
    confirm_low: float = SETTINGS.confirm_low
    confirm_high: float = SETTINGS.confirm_high
    phase: int = 0
    bisections: int = 0
    widenings: int = 0
    amp: float = 0.0
    moved: bool = True

    def next_amp(self) -> float:
        amps = {0: self.top, 1: self.low, 2: self.high, 3: math.sqrt(self.low * self.high),
                4: self.confirm_low * self.high, 5: self.confirm_high * self.high}
        self.amp = amps[self.phase]
        return self.amp

    @property
    def done(self) -> bool:
        return self.phase >= PHASE_DONE

    def taken(self, flipped: bool, moved: bool = True) -> None:
        phase = self.phase
        if phase == 0:
            self.moved = moved
            phase = 1 if moved and flipped else PHASE_DONE
        elif phase == 1:
            if flipped:
                self.low /= WIDEN
                self.widenings += 1
            else:
                phase = 2
        elif phase == 2:
            if not flipped:
                self.high *= WIDEN
                self.widenings += 1
            else:
                phase = 3
        elif phase == 3:
            if flipped:
                self.high = self.amp
            else:
                self.low = self.amp
            self.bisections += 1
            if self.high <= RATIO * self.low or self.bisections >= MAX_BISECTIONS:
                phase = 4
        elif phase in (4, 5):
            phase += 1
        if self.widenings > MAX_WIDENINGS:
            phase = PHASE_WIDENED_OUT
        self.phase = phase


def bracket_of(nominal_amp: float) -> tuple[float, float]:
    return nominal_amp / BRACKET, nominal_amp * BRACKET


@dataclass
class SampleDecision:
    status: str
    runs: int
    widenings: int
    amp: float | None = None
    charge: float | None = None
    lower_charge: float | None = None
    upper_charge: float | None = None


def decide_sample(runs: list[Run], vdd: float, nominal_amp: float, settings: Settings = INTEGRATION) -> SampleDecision:
    """The sample's outcome, from the printed runs replayed through BracketSearch: every run
    must be the one that the search would have made after the runs before it."""
    if not runs:
        raise SearchFailed("no runs printed")
    low, high = bracket_of(nominal_amp)
    search = BracketSearch(settings.amplitude(settings.top_charge), low, high, settings.confirm_low,
                           settings.confirm_high)
    for run in runs:
        if search.done:
            raise SearchFailed(f"run {run.run} follows the end of the search")
        want = search.next_amp()
        if run.phase != search.phase or not same(run.amp, want):
            raise SearchFailed(f"run {run.run} is phase {run.phase} at {run.amp:.6g} A, the search wants "
                               f"phase {search.phase} at {want:.6g} A")
        search.taken(flips(run, vdd), output_move(run) >= settings.move_fraction * vdd)
    if search.phase == PHASE_WIDENED_OUT:
        raise SearchFailed(f"the bracket was widened {search.widenings} times, past the limit of {MAX_WIDENINGS}")
    if not search.done:
        raise SearchFailed(f"the search stopped in phase {search.phase}")
    if len(runs) == 1:
        status = "masked" if not search.moved else "beyond"
        return SampleDecision(status, 1, 0, lower_charge=runs[0].charge if status == "beyond" else None)

    # the bracket's upper end after the bisection is the result, the confirmation's reference
    searched = runs[1:-2]
    found = [run for run in searched if same(run.amp, search.high) and flips(run, vdd)]
    if not found:
        raise SearchFailed(f"no flipping run at the search's result {search.high:.6g} A")
    result = found[-1]
    # the lower end's charge is its own run's, because under truncation error control the charge
    # per ampere of the validation pulse differs from that near the result by about 0.015 %
    held = [run for run in searched if not flips(run, vdd) and run.amp < result.amp]
    if not held:
        raise SearchFailed("no run below the result held")
    below = max(held, key=lambda run: run.amp)
    lower = below.amp
    low_check, high_check = runs[-2], runs[-1]
    resolved = result.amp <= RATIO * lower * (1 + 1e-9)
    confirmed = not flips(low_check, vdd) and flips(high_check, vdd)
    return SampleDecision("flip" if resolved and confirmed else "unconfirmed", len(runs), search.widenings,
                          amp=result.amp, charge=result.charge, lower_charge=below.charge,
                          upper_charge=result.charge)


def sample_control(strike: Strike, topo, corner: Corner, nominal_amp: float, settings: Settings = INTEGRATION) -> str:
    low, high = bracket_of(nominal_amp)
    return fill("control/montecarlo.sp",
                step=number(settings.step), max_step=number(settings.max_step),
                tstop=number(settings.tstop), max_points=settings.point_bound(settings.tstop),
                vdd=number(corner.vdd), t0=number(settings.t0),
                struck_node=struck_pins(strike.target, topo)[1],
                move_fraction=number(settings.move_fraction),
                top_amp=number(settings.amplitude(settings.top_charge)),
                low_amp=number(low), high_amp=number(high), widen=number(WIDEN),
                max_widenings=MAX_WIDENINGS, ratio=number(RATIO), max_bisections=MAX_BISECTIONS,
                confirm_low=number(settings.confirm_low), confirm_high=number(settings.confirm_high))


# configurations

@dataclass(frozen=True)
class Configuration:
    cell: str
    vector: str
    net: str
    polarity: str

    @property
    def name(self) -> str:
        return f"{self.cell}_{FLAVOUR}_{self.net}_{self.vector.replace(' ', '_').replace('=', '')}"


# the least-charge configuration of each cell in R at tt_nominal, from doc/least_charges.rst
CONFIGURATIONS = {
    "ci": (Configuration("INVx1", "A=0", "Y", "n-hit"), Configuration("NAND2xp5", "A=0 B=1", "net6", "n-hit")),
    "full": (Configuration("INVx1", "A=0", "Y", "n-hit"), Configuration("NAND2xp5", "A=0 B=1", "net6", "n-hit"),
             Configuration("AOI21xp5", "A1=1 A2=0 B=0", "noxref_8", "n-hit"),
             Configuration("XOR2xp5", "A=0 B=1", "noxref_8", "n-hit"),
             Configuration("MAJIxp5", "A=0 B=1 C=0", "net9", "n-hit"),
             Configuration("BUFx8", "A=0", "net4", "n-hit")),
}


@dataclass
class Prepared:
    configuration: Configuration
    target: Target
    topo: object
    strike: Strike
    nominal: object = None


def prepare(pool: Pool, bench: Bench, wire: Wire, configurations, settings: Settings = INTEGRATION) -> list[Prepared]:
    """Each configuration's target from a states run, then its nominal search at 1 % with the
    time steps and options of the samples' decks."""
    jobs, plans = [], []
    for configuration in configurations:
        cell = cell_named(configuration.cell)
        topo = topology(bench.text(), cell.full_name(bench.flavour))
        vector = parse_vector(configuration.vector)
        job, names = state_job(bench, cell, vector, topo)
        jobs.append(job)
        plans.append((configuration, cell, vector, topo, names))
    prepared = []
    for (configuration, cell, vector, topo, names), outcome in zip(plans, pool.run(jobs, "states")):
        targets = {target.net: target for target in targets_from_states(bench, cell, vector, topo, outcome, names)}
        target = targets.get(configuration.net)
        if target is None or target.polarity != configuration.polarity or not target.struck:
            raise MonteCarloError(f"{configuration.name}: no {configuration.polarity} target on {configuration.net} "
                                  f"(nets {sorted(targets)})")
        prepared.append(Prepared(configuration, target, topo, Strike(target, Load("ladder", wire=wire))))
    def remake(index: int, solver: str, stop: int) -> Job:
        options = "\n".join(line for line in (OPTIONS, solver) if line)
        return strike_job(bench, prepared[index].strike, prepared[index].topo, settings, solver=options)

    outcomes = run_with_reruns(pool, [remake(index, "", 1) for index in range(len(prepared))], remake, settings,
                               progress="nominal searches")
    for item, outcome in zip(prepared, outcomes):
        if not outcome.ok:
            raise MonteCarloError(f"{item.configuration.name}: nominal search failed: {outcome.error} (log {outcome.log})")
        item.nominal = decide(parse_runs(outcome.figures()), bench.corner.vdd, item.target.polarity, settings)
        if item.nominal.status != "flip":
            raise MonteCarloError(f"{item.configuration.name}: the nominal search is {item.nominal.status}, not a "
                                  f"confirmed flip")
    return prepared


# samples

@dataclass
class SampleRecord:
    configuration: str
    sample: int
    factor_n: float
    factor_p: float
    tfin_n_nm: float
    tfin_p_nm: float
    status: str
    charge_fc: float | None
    lower_fc: float | None
    upper_fc: float | None
    widenings: int
    runs: int
    deck_hash: str
    kind: str = "sample"


def write_card(kit: Kit, corner: Corner, folder: Path) -> tuple[Path, TfinCard]:
    original = kit.model_card(corner.process)
    card = tfin_card(original.read_text(), original)
    path = folder / "cards" / f"{original.stem}_tfin{original.suffix}"
    write_text(path, f"* {original} with every tfin as a parameter (icspark montecarlo)\n" + card.text)
    return path, card


def sample_bench(bench: Bench, kit: Kit, card_path: Path, card: TfinCard, folder: Path, label: str,
                 factor_n: float, factor_p: float) -> Bench:
    header = folder / "headers" / f"{label}.spice"
    write_text(header, sample_header(bench.corner, kit, card_path.resolve(), card.nominal["nmos"] * factor_n,
                                     card.nominal["pmos"] * factor_p,
                                     f"{bench.corner.name}, {label}: TFIN times {factor_n:.6f} (nmos) and "
                                     f"{factor_p:.6f} (pmos)"))
    return Bench(bench.corner, header, bench.netlist, bench.flavour)


def sample_job(bench: Bench, item: Prepared, label: str, solver: str = "", settings: Settings = INTEGRATION) -> Job:
    """One sample's search on the bench's card, in one deck; solver adds the options of a rerun."""
    control = sample_control(item.strike, item.topo, bench.corner, item.nominal.amp, settings)
    options = "\n".join(line for line in (OPTIONS, solver) if line)
    deck = strike_deck(bench, item.strike, item.topo, control, settings, solver=options)
    return Job(deck, RUN_FIGURES + ("done",), f"montecarlo {label}")


# finite differences at one sigma of each factor alone, and the nominal card through the same search
POINTS = (("nominal", 1.0, 1.0), ("nmos_plus", 1 + SIGMA, 1.0), ("nmos_minus", 1 - SIGMA, 1.0),
          ("pmos_plus", 1.0, 1 + SIGMA), ("pmos_minus", 1.0, 1 - SIGMA))


def run_samples(pool: Pool, kit: Kit, bench: Bench, prepared: list[Prepared], factors, folder: Path,
                progress: str = "montecarlo", settings: Settings = INTEGRATION) -> list[SampleRecord]:
    """Every sample and point of every configuration, a deck each; a sample that fails fails the stage."""
    card_path, card = write_card(kit, bench.corner, folder)
    plans = []
    for item in prepared:
        name = item.configuration.name
        runs = [(index + 1, "sample", factor_n, factor_p) for index, (factor_n, factor_p) in enumerate(factors)]
        runs += [(0, kind, factor_n, factor_p) for kind, factor_n, factor_p in POINTS]
        for number_, kind, factor_n, factor_p in runs:
            label = f"{name}_{kind}_{number_:03d}" if kind == "sample" else f"{name}_{kind}"
            own = sample_bench(bench, kit, card_path, card, folder, label, factor_n, factor_p)
            plans.append((item, number_, kind, factor_n, factor_p, own, label))

    # a deck that stops on "timestep too small" runs once more, as a search does
    def remake(index: int, solver: str, stop: int) -> Job:
        item, _, _, _, _, own, label = plans[index]
        return sample_job(own, item, label, solver, settings)

    outcomes = run_with_reruns(pool, [remake(index, "", 1) for index in range(len(plans))], remake, settings,
                               progress=progress)
    records, failed = [], []
    for (item, number_, kind, factor_n, factor_p, _, _), outcome in zip(plans, outcomes):
        try:
            if not outcome.ok:
                raise SearchFailed(outcome.error)
            decision = decide_sample(parse_runs(outcome.figures()), bench.corner.vdd, item.nominal.amp, settings)
        except (SearchFailed, RunError) as error:
            failed.append(f"{outcome.job.label}: {error} (log {outcome.log})")
            continue
        records.append(SampleRecord(item.configuration.name, number_, round(factor_n, 9), round(factor_p, 9),
                                    round(card.nominal["nmos"] * factor_n * 1e9, 9),
                                    round(card.nominal["pmos"] * factor_p * 1e9, 9), decision.status,
                                    femto(decision.charge), femto(decision.lower_charge),
                                    femto(decision.upper_charge), decision.widenings, decision.runs,
                                    outcome.key, kind))
    if failed:
        raise MonteCarloError(f"{len(failed)} Monte Carlo decks failed; the first: {failed[0]}")
    return records


# summary

SUMMARY_COLUMNS = ("configuration", "search_fc", "nominal_fc", "samples", "flips", "mean_fc", "sd_fc", "min_fc",
                   "max_fc", "p5_fc", "masked", "beyond", "unconfirmed", "sensitivity_n_fit",
                   "sensitivity_n_difference", "sensitivity_p_fit", "sensitivity_p_difference")


@dataclass
class Summary:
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
    masked: list[int] = field(default_factory=list)
    beyond: list[int] = field(default_factory=list)
    unconfirmed: list[int] = field(default_factory=list)
    sensitivity_n_fit: float = 0.0
    sensitivity_n_difference: float = 0.0
    sensitivity_p_fit: float = 0.0
    sensitivity_p_difference: float = 0.0

    def row(self) -> dict:
        row = asdict(self)
        for key in ("masked", "beyond", "unconfirmed"):
            row[key] = " ".join(str(number_) for number_ in row[key])
        return row


def least_and_most(values: list[float]) -> tuple[float, float]:
    if not values:
        raise MonteCarloError("no charges to summarise")
    least = most = values[0]
    for value in values[1:]:
        if value < least:
            least = value
        if value > most:
            most = value
    return least, most


def sensitivities(factors: list[tuple[float, float]], charges: list[float], nominal: float) -> tuple[float, float]:
    """Relative change of the charge per relative change of each TFIN, by least squares of
    charge against both factors over the samples."""
    if len(charges) < 3:
        raise MonteCarloError(f"{len(charges)} samples are too few for a fit of two slopes")
    matrix = np.column_stack([np.ones(len(charges)), [f[0] - 1 for f in factors], [f[1] - 1 for f in factors]])
    solution, *_ = np.linalg.lstsq(matrix, np.asarray(charges, float), rcond=None)
    return float(solution[1] / nominal), float(solution[2] / nominal)


def summarise(records: list[SampleRecord], configuration: str, search_fc: float,
              search_bracket: tuple[float, float]) -> Summary:
    """The configuration's samples summed up. The nominal card's charge must lie within the
    1 % search's bracket, to the resolution of the Monte Carlo search."""
    own = [record for record in records if record.configuration == configuration]
    samples = [record for record in own if record.kind == "sample"]
    points = {record.kind: record for record in own if record.kind != "sample"}
    missing = [kind for kind, _, _ in POINTS if kind not in points or points[kind].status != "flip"]
    if missing:
        raise MonteCarloError(f"{configuration}: no confirmed charge at {', '.join(missing)}")
    nominal = points["nominal"].charge_fc
    lower, upper = search_bracket
    if not lower < nominal <= upper * RATIO * (1 + 1e-9):
        raise MonteCarloError(f"{configuration}: the nominal card gives {nominal:.6g} fC, outside the 1 % search's "
                              f"bracket {lower:.6g} to {upper:.6g} fC")
    flipped = [record for record in samples if record.status == "flip"]
    charges = [record.charge_fc for record in flipped]
    least, most = least_and_most(charges)
    fit_n, fit_p = sensitivities([(r.factor_n, r.factor_p) for r in flipped], charges, nominal)

    def difference(kind: str) -> float:
        plus, minus = points[f"{kind}_plus"].charge_fc, points[f"{kind}_minus"].charge_fc
        return (plus - minus) / (2 * SIGMA) / nominal

    return Summary(configuration, search_fc, nominal, len(samples), len(flipped),
                   float(np.mean(charges)), float(np.std(charges, ddof=1)) if len(charges) > 1 else 0.0,
                   least, most, float(np.percentile(charges, 5)),
                   [r.sample for r in samples if r.status == "masked"],
                   [r.sample for r in samples if r.status == "beyond"],
                   [r.sample for r in samples if r.status == "unconfirmed"],
                   fit_n, difference("nmos"), fit_p, difference("pmos"))


def plot_title(configuration: Configuration, corner: str, wire: Wire) -> str:
    return (f"{configuration.cell} {FLAVOUR}, {configuration.vector}, {configuration.net} {configuration.polarity}, "
            f"{corner}\n{number(wire.length_um)} um of {wire.layer.name} as a ladder of {wire.sections} sections, "
            f"TFIN sigma {100 * SIGMA:g} %")


def sample_figure(charges: list[float], summary: Summary, title: str):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.ticker import MaxNLocator

    figure, axes = plt.subplots(figsize=(6, 4))
    axes.hist(charges, bins=20, color="tab:blue")
    axes.axvspan(summary.mean_fc - summary.sd_fc, summary.mean_fc + summary.sd_fc, color="tab:green", alpha=0.15,
                 label=f"mean \u00b1 1 sd, sd {summary.sd_fc:.4f} fC")
    axes.axvline(summary.mean_fc, color="tab:green", label=f"mean {summary.mean_fc:.4f} fC")
    axes.axvline(summary.p5_fc, color="tab:red", linestyle=":", label=f"5th percentile {summary.p5_fc:.4f} fC")
    axes.axvline(summary.nominal_fc, color="black", linestyle="--", label=f"nominal card {summary.nominal_fc:.4f} fC")
    axes.yaxis.set_major_locator(MaxNLocator(integer=True))
    axes.set_xlabel("critical charge (fC)")
    axes.set_ylabel("samples")
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=7)
    figure.tight_layout()
    return figure


def write_outputs(records: list[SampleRecord], summaries: list[Summary], build: Path,
                  titles: dict[str, str]) -> None:
    columns = [item.name for item in fields(SampleRecord)]
    with replaced(build / "models" / "montecarlo.csv", newline="") as handle:
        writer = csv.DictWriter(handle, columns)
        writer.writeheader()
        for record in records:
            writer.writerow({key: "" if value is None else value for key, value in asdict(record).items()})
    with replaced(build / "models" / "montecarlo_summary.csv", newline="") as handle:
        writer = csv.DictWriter(handle, SUMMARY_COLUMNS)
        writer.writeheader()
        for summary in summaries:
            writer.writerow(summary.row())
    write_plots(records, summaries, build / "plots", titles)


def write_plots(records: list[SampleRecord], summaries: list[Summary], folder: Path, titles: dict[str, str]) -> None:
    import matplotlib.pyplot as plt

    for summary in summaries:
        charges = [r.charge_fc for r in records
                   if r.configuration == summary.configuration and r.kind == "sample" and r.status == "flip"]
        figure = sample_figure(charges, summary, titles[summary.configuration])
        try:
            with replaced(folder / f"montecarlo_{summary.configuration}.png", mode="wb") as handle:
                figure.savefig(handle, format="png", dpi=120)
        finally:
            plt.close(figure)


def summary_lines(summaries: list[Summary]) -> list[str]:
    lines = []
    for s in summaries:
        lines.append(f"{s.configuration}: search {s.search_fc:.4f} fC, nominal card {s.nominal_fc:.4f} fC, "
                     f"{s.flips} of {s.samples} samples flip: mean {s.mean_fc:.4f}, sd {s.sd_fc:.4f} "
                     f"({100 * s.sd_fc / s.mean_fc:.3f} %), min {s.min_fc:.4f}, max {s.max_fc:.4f}, "
                     f"5th percentile {s.p5_fc:.4f} fC; masked {s.masked or 'none'}, beyond {s.beyond or 'none'}, "
                     f"unconfirmed {s.unconfirmed or 'none'}")
        lines.append(f"  sensitivity to TFIN (charge change per TFIN change): nmos fit {s.sensitivity_n_fit:+.4f}, "
                     f"difference at 1 sigma {s.sensitivity_n_difference:+.4f}; pmos fit {s.sensitivity_p_fit:+.4f}, "
                     f"difference {s.sensitivity_p_difference:+.4f}")
    return lines


def run_montecarlo(sample: str, jobs: int | None, build: Path, command: str) -> int:

    if sample not in CONFIGURATIONS:
        raise KitError(f"unknown Monte Carlo sample {sample!r}, expected one of {sorted(CONFIGURATIONS)}")
    started = time.time()
    kit = Kit.from_environment()
    corner = corner_by_name(build_corners(kit), CORNER)
    with build_lock(build, command):
        bench = write_kit_stage(kit, [corner], tuple(CELLS), FLAVOUR, build / "kit")[0]
        wire = Wire(layer_table(kit)[LAYER], LENGTH_UM)
        pool = Pool(build, kit.osdi(), jobs)
        prepared = prepare(pool, bench, wire, CONFIGURATIONS[sample])
        factors = draw_factors()
        records = run_samples(pool, kit, bench, prepared, factors, build / "montecarlo")
        summaries = [summarise(records, item.configuration.name, femto(item.nominal.charge),
                               (femto(item.nominal.lower_charge), femto(item.nominal.upper_charge)))
                     for item in prepared]
        titles = {item.configuration.name: plot_title(item.configuration, corner.name, wire) for item in prepared}
        write_outputs(records, summaries, build, titles)
        manifest = {"command": command, "commit": git_commit(), "sample": sample,
                    "date": datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC"), "decks": len(records),
                    "wall_minutes": round((time.time() - started) / 60, 1),
                    "cpu_minutes": round(cpu_seconds() / 60, 1)}
        write_text(build / "models" / "montecarlo_run.json", json.dumps(manifest, indent=1) + "\n")
    for line in summary_lines(summaries):
        print(line)
    print(f"{len(records)} Monte Carlo decks of the sample {sample} in {(time.time() - started) / 60:.1f} minutes, "
          f"{cpu_seconds() / 60:.1f} CPU minutes; build/models/montecarlo.csv and montecarlo_summary.csv written")
    return 0
