"""Coarse ladders of the nets whose pi model misses.

For such a net the coarse ladder of N pi sections is struck at every tested point of the net,
N from the fewest up, until one passes the pi model's bounds at all of them."""
from icspark.decks import Bench
from icspark.pi_accuracy import RC_SECTIONS, CoarseChoice, net_key, nets, points
from icspark.pool import Pool
from icspark.strike import SETTINGS, Failure, Load, Record, Settings, Target, search
from icspark.wire import Layer, Wire


def coarse_ladders(pool: Pool, bench: Bench, records: list[Record], layers: dict[str, Layer],
                   settings: Settings = SETTINGS, progress: str | None = None
                   ) -> tuple[list[Record], list[Failure], dict[str, CoarseChoice]]:
    """Coarse-ladder records, failed searches and the choice of sections of every net of the
    records (one corner's) whose pi model misses at a tested point.

    Each round strikes the nets still open through the ladder of one more section, with their
    full ladders again, whose critical amplitudes set the width runs; those come from the cache."""
    missed = {name: result for name, result in nets(points(records)).items() if not result.passes}
    choices = {name: CoarseChoice(name) for name in missed}
    wires, tested, cells, ladders = {}, {}, {}, {}
    for name, result in missed.items():
        first = (result.points[0].ladder or result.points[0].reduced)
        wires[name] = Wire(layers[first.layer], first.length_um)
        cells[name] = first.cell
        ladders[name] = [r for r in records if r.model == "ladder" and net_key(r) == name]
        # (vector, struck net, polarity) of every tested point of the net
        tested[name] = {(r.vector, r.net, r.polarity) for r in ladders[name]}
    found_all: list[Record] = []
    failures: list[Failure] = []
    for sections in RC_SECTIONS:
        still = [name for name in choices if choices[name].sections is None]
        if not still:
            break

        def loads(target: Target, still=still, sections=sections) -> list[Load]:
            chosen = []
            for name in still:
                if cells[name] == target.cell and (target.vector, target.net, target.polarity) in tested[name]:
                    chosen += [Load("ladder", wire=wires[name]), Load("rc", wire=wires[name], sections=sections)]
            return list(dict.fromkeys(chosen))

        wanted = sorted({cells[name] for name in still})
        found, failed = search(pool, bench, wanted, loads, settings,
                               progress=f"{progress} rc{sections}" if progress else None)
        failures += failed
        coarse = [record for record in found if record.model == "rc"]
        found_all += coarse
        for name in still:
            own = [r for r in coarse if net_key(r) == name]
            result = nets(points(ladders[name] + own, f"rc{sections}")).get(name)
            if result is None:
                raise ValueError(f"{name}: no ladder record to compare the coarse ladder with")
            choices[name].tried[sections] = result
    return found_all, failures, choices
