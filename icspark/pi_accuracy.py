import math
from dataclasses import dataclass, field

from icspark.strike import Record
from icspark.wire import is_section_count, wire_name

CHARGE_SHARE = 0.05
CHARGE_FLOOR_FC = 0.02
WIDTH_SHARE = 0.05
WIDTH_FLOOR_PS = 2.0

# section counts of the coarse ladder, tried from the fewest up where a net's pi model misses
RC_SECTIONS = tuple(range(2, 9))


def charge_error(ladder_fc: float, reduced_fc: float) -> float:
    """(Qreduced - Qladder) over max(5 % of Qladder, 0.02 fC), so 1 is the edge of the bound."""
    return (reduced_fc - ladder_fc) / max(CHARGE_SHARE * abs(ladder_fc), CHARGE_FLOOR_FC)


def width_error(ladder_ps: float, reduced_ps: float) -> float:
    """(Wreduced - Wladder) over max(5 % of Wladder, 2 ps)."""
    return (reduced_ps - ladder_ps) / max(WIDTH_SHARE * abs(ladder_ps), WIDTH_FLOOR_PS)


def charge_ratio(ladder_fc: float, pi_fc: float) -> float:
    return abs(charge_error(ladder_fc, pi_fc))


def width_ratio(ladder_ps: float, pi_ps: float) -> float:
    return abs(width_error(ladder_ps, pi_ps))


def net_key(record: Record) -> str:
    """The written net's name, as icspark.nets.wire_net_name gives it."""
    return f"{record.cell}_{record.flavour}_{record.corner}_{wire_name(record.layer, record.length_um)}"


def model_of(record: Record) -> str:
    """lumped, ladder, pi, or rcN for a coarse ladder of N sections."""
    if record.model != "rc":
        return record.model
    if not is_section_count(record.sections):
        raise ValueError(f"coarse-ladder record {record.cell}_{record.flavour} {record.corner} {record.vector} "
                         f"{record.net} has section count {record.sections!r}")
    return f"rc{record.sections}"


@dataclass
class Point:
    """One configuration struck through the ladder and through a reduced model of the same wire:
    the pi, or a coarse ladder (rcN)."""
    net: str
    ladder: Record | None
    reduced: Record | None
    model: str = "pi"
    charge: float | None = None
    width: float | None = None
    problem: str = ""

    @property
    def label(self) -> str:
        record = self.ladder or self.reduced
        return f"{self.net} {record.vector} {record.net} {record.polarity}"

    @property
    def charge_error_pct(self) -> float | None:
        if self.charge is None:
            return None
        return 100 * (self.reduced.charge_fc / self.ladder.charge_fc - 1)

    @property
    def width_error_ps(self) -> float | None:
        if self.width is None:
            return None
        return self.reduced.width_ps - self.ladder.width_ps

    @property
    def width_12_error_ps(self) -> float | None:
        if self.width is None or self.reduced.width_12_ps is None or self.ladder.width_12_ps is None:
            return None
        return self.reduced.width_12_ps - self.ladder.width_12_ps


def compare(ladder: Record | None, reduced: Record | None, net: str, model: str = "pi") -> Point:
    point = Point(net, ladder, reduced, model)
    if ladder is None or reduced is None:
        point.problem = f"no {'ladder' if ladder is None else model} record"
        return point
    if ladder.status != reduced.status:
        point.problem = f"ladder {ladder.status}, {model} {reduced.status}"
        return point
    if ladder.status in ("masked", "beyond", "unstruck"):
        return point
    if ladder.status != "flip":
        point.problem = f"both {ladder.status}"
        return point
    point.charge = charge_ratio(ladder.charge_fc, reduced.charge_fc)
    if ladder.width_ps is None or reduced.width_ps is None:
        point.problem = "no far-end width"
        return point
    point.width = width_ratio(ladder.width_ps, reduced.width_ps)
    return point


def points(records: list[Record], model: str = "pi") -> list[Point]:
    """Each configuration that has a ladder or a model record, paired; records of other models
    are not looked at."""
    pairs: dict[tuple, dict[str, Record]] = {}
    for record in records:
        kind = model_of(record)
        if kind not in ("ladder", model):
            continue
        key = (record.cell, record.flavour, record.corner, record.vector, record.net,
               record.polarity, record.layer, record.length_um)
        models = pairs.setdefault(key, {})
        if kind in models:
            raise ValueError(f"two {kind} records for {' '.join(map(str, key))}")
        models[kind] = record
    found = []
    for models in pairs.values():
        ladder, reduced = models.get("ladder"), models.get(model)
        found.append(compare(ladder, reduced, net_key(ladder or reduced), model))
    return found


@dataclass
class NetResult:
    name: str
    points: list[Point] = field(default_factory=list)

    @property
    def charge(self) -> float | None:
        return worst([p.charge for p in self.points])

    @property
    def width(self) -> float | None:
        return worst([p.width for p in self.points])

    @property
    def problems(self) -> list[str]:
        return [f"{p.label}: {p.problem}" for p in self.points if p.problem]

    @property
    def passes(self) -> bool:
        if self.problems:
            return False
        return all(value is None or value <= 1 for value in (self.charge, self.width))

    def summary(self) -> str:
        parts = [f"charge ratio {fmt(self.charge)}", f"width ratio {fmt(self.width)}"]
        worst_charge = max((p for p in self.points if p.charge is not None),
                           key=lambda p: p.charge, default=None)
        if worst_charge is not None:
            parts.append(f"charge error {worst_charge.charge_error_pct:+.2f} % "
                         f"({worst_charge.label})")
        worst_width = max((p for p in self.points if p.width is not None),
                          key=lambda p: p.width, default=None)
        if worst_width is not None:
            parts.append(f"width error {worst_width.width_error_ps:+.2f} ps of "
                         f"{worst_width.ladder.width_ps:.1f} ps ({worst_width.label})")
        return ", ".join(parts + self.problems)


def fmt(value: float | None) -> str:
    return "none" if value is None else f"{value:.3f}"


def worst(values: list[float | None]) -> float | None:
    """The greatest of the values that exist; None when there are none."""
    present = [value for value in values if value is not None]
    if any(math.isnan(value) for value in present):
        raise ValueError("a ratio is not a number")
    return max(present) if present else None


def nets(found: list[Point]) -> dict[str, NetResult]:
    results: dict[str, NetResult] = {}
    for point in found:
        results.setdefault(point.net, NetResult(point.net)).points.append(point)
    return dict(sorted(results.items()))


def written_ratios(results: dict[str, NetResult]) -> tuple[float | None, float | None]:
    """Worst charge and width ratios over the nets whose models pass and are written."""
    kept = [result for result in results.values() if result.passes]
    return worst([r.charge for r in kept]), worst([r.width for r in kept])


def choose_sections(tried: dict[int, NetResult]) -> int | None:
    """The fewest sections whose coarse ladder passes at every tested point; None when none does."""
    for sections in tried:
        if type(sections) is not int or sections not in RC_SECTIONS:
            raise ValueError(f"coarse ladder of {sections!r} sections tried, expected one of {RC_SECTIONS}")
    return min((sections for sections, result in tried.items() if result.passes), default=None)


@dataclass
class CoarseChoice:
    """The coarse ladders tried on a net whose pi model missed, by section count."""
    name: str
    tried: dict[int, NetResult] = field(default_factory=dict)

    @property
    def sections(self) -> int | None:
        return choose_sections(self.tried)

    @property
    def shown(self) -> int | None:
        """The chosen count, or, when none passes, the most sections tried."""
        if not self.tried:
            return None
        chosen = self.sections
        return chosen if chosen is not None else max(self.tried)

    @property
    def result(self) -> NetResult | None:
        """The result of the shown count."""
        return None if self.shown is None else self.tried[self.shown]

    def summary(self) -> str:
        if not self.tried:
            return "no coarse ladder tried"
        chosen, shown = self.sections, self.shown
        head = (f"{chosen} sections pass" if chosen is not None
                else f"no coarse ladder of {min(self.tried)} to {max(self.tried)} sections passes; "
                     f"{shown} sections")
        missed = [f"{n} sections missed (charge ratio {fmt(r.charge)}, width ratio {fmt(r.width)})"
                  for n, r in sorted(self.tried.items()) if not r.passes and n != shown]
        return "; ".join([f"{head}: {self.tried[shown].summary()}", *missed])


def written_coarse_ratios(choices: dict[str, CoarseChoice]) -> tuple[float | None, float | None]:
    """Worst charge and width ratios over the coarse ladders that pass and are written."""
    kept = [choice.result for choice in choices.values() if choice.sections is not None]
    return worst([r.charge for r in kept]), worst([r.width for r in kept])
