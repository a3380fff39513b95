import math
from dataclasses import dataclass, field

from icspark.strike import Record
from icspark.wire import wire_name

CHARGE_SHARE = 0.05
CHARGE_FLOOR_FC = 0.02
WIDTH_SHARE = 0.05
WIDTH_FLOOR_PS = 2.0


def charge_error(ladder_fc: float, pi_fc: float) -> float:
    """(Qpi - Qladder) over max(5 % of Qladder, 0.02 fC), so 1 is the edge of the bound."""
    return (pi_fc - ladder_fc) / max(CHARGE_SHARE * abs(ladder_fc), CHARGE_FLOOR_FC)


def width_error(ladder_ps: float, pi_ps: float) -> float:
    """(Wpi - Wladder) over max(5 % of Wladder, 2 ps)."""
    return (pi_ps - ladder_ps) / max(WIDTH_SHARE * abs(ladder_ps), WIDTH_FLOOR_PS)


def charge_ratio(ladder_fc: float, pi_fc: float) -> float:
    return abs(charge_error(ladder_fc, pi_fc))


def width_ratio(ladder_ps: float, pi_ps: float) -> float:
    return abs(width_error(ladder_ps, pi_ps))


def net_key(record: Record) -> str:
    """The written net's name, as icspark.nets.wire_net_name gives it."""
    return f"{record.cell}_{record.flavour}_{record.corner}_{wire_name(record.layer, record.length_um)}"


@dataclass
class Point:
    """One configuration struck through the ladder and through the pi of the same wire."""
    net: str
    ladder: Record | None
    pi: Record | None
    charge: float | None = None
    width: float | None = None
    problem: str = ""

    @property
    def label(self) -> str:
        record = self.ladder or self.pi
        return f"{self.net} {record.vector} {record.net} {record.polarity}"

    @property
    def charge_error_pct(self) -> float | None:
        if self.charge is None:
            return None
        return 100 * (self.pi.charge_fc / self.ladder.charge_fc - 1)

    @property
    def width_error_ps(self) -> float | None:
        if self.width is None:
            return None
        return self.pi.width_ps - self.ladder.width_ps

    @property
    def width_12_error_ps(self) -> float | None:
        if self.width is None or self.pi.width_12_ps is None or self.ladder.width_12_ps is None:
            return None
        return self.pi.width_12_ps - self.ladder.width_12_ps


def compare(ladder: Record | None, pi: Record | None, net: str) -> Point:
    point = Point(net, ladder, pi)
    if ladder is None or pi is None:
        point.problem = f"no {'ladder' if ladder is None else 'pi'} record"
        return point
    if ladder.status != pi.status:
        point.problem = f"ladder {ladder.status}, pi {pi.status}"
        return point
    if ladder.status in ("masked", "beyond", "unstruck"):
        return point
    if ladder.status != "flip":
        point.problem = f"both {ladder.status}"
        return point
    point.charge = charge_ratio(ladder.charge_fc, pi.charge_fc)
    if ladder.width_ps is None or pi.width_ps is None:
        point.problem = "no far-end width"
        return point
    point.width = width_ratio(ladder.width_ps, pi.width_ps)
    return point


def points(records: list[Record]) -> list[Point]:
    pairs: dict[tuple, dict[str, Record]] = {}
    for record in records:
        if record.model == "lumped":
            continue
        key = (record.cell, record.flavour, record.corner, record.vector, record.net,
               record.polarity, record.layer, record.length_um)
        models = pairs.setdefault(key, {})
        if record.model in models:
            raise ValueError(f"two {record.model} records for {' '.join(map(str, key))}")
        models[record.model] = record
    found = []
    for models in pairs.values():
        ladder, pi = models.get("ladder"), models.get("pi")
        found.append(compare(ladder, pi, net_key(ladder or pi)))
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
    """Worst charge and width ratios over the nets whose pi models pass and are written."""
    kept = [result for result in results.values() if result.passes]
    return worst([r.charge for r in kept]), worst([r.width for r in kept])
