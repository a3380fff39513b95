import csv
import json
import os
import time
from collections import Counter
from dataclasses import dataclass, replace
from datetime import datetime, timezone
from pathlib import Path

from icspark import driver, pi_accuracy
from icspark.buildfolder import build_lock, replaced, writable, write_text
from icspark.cells import FLAVOURS, cell as cell_named
from icspark.coarse import coarse_ladders
from icspark.corners import CORNER_NAMES, build_corners, corner_by_name
from icspark.decks import Bench, write_kit_stage
from icspark.kit import Kit, KitError, ngspice_block
from icspark.least import cell_nets, pulse_entry, write_least_table
from icspark.nets import NetFiles, crx_job, pin_capacitance, wire_net_name, write_net
from icspark.orderings import Ordering, OrderingResult, check_orderings, for_flavour, read_orderings
from icspark.orderings import describe as describe_ordering
from icspark.pool import Pool
from icspark.report import misses, write_histograms, write_misses, write_records
from icspark.runinfo import Selection, SelectionError, cpu_seconds, git_commit, replacement_notice
from icspark.sta import StaNet, check_spefs
from icspark.strike import (Label, Load, Record, Target, label_mismatches, load_inversions,
                            read_labels, search)
from icspark.topology import differences, topology
from icspark.wire import Layer, Wire, layer_table

ROOT = Path(__file__).resolve().parent.parent
LABELS = ROOT / "tests" / "cases" / "labelled.csv"
ORDERINGS = ROOT / "tests" / "cases" / "orderings.csv"


ALL_NETS, OUTPUT, LABELLED = "every net", "Y", "labelled"
WIRE_GRID = (("M3", 10.0), ("M3", 30.0), ("M3", 100.0), ("M3", 300.0), ("M2", 100.0),
             ("M4", 100.0), ("M5", 100.0), ("M6", 100.0), ("M7", 100.0))


@dataclass(frozen=True)
class Part:
    """Loads on the targets that pick names, at the flavours and corners named (all when None).

    pick is every net, Y at every vector, the labelled configurations, or a tuple of
    (cell, vector, net) points. Each wire is struck through its ladder and its pi."""
    pick: str | tuple[tuple[str, str, str], ...]
    lumped_ff: tuple[float, ...] = ()
    wires: tuple[tuple[str, float], ...] = ()
    flavours: tuple[str, ...] = ("R",)
    corners: tuple[str, ...] | None = None

    def holds(self, flavour: str, corner: str, point: tuple[str, str, str], labelled: set[tuple]) -> bool:
        """Whether the part strikes the (cell, vector, net) point at the flavour and corner."""
        cell, _, net = point
        if flavour not in self.flavours:
            return False
        if self.corners is not None and corner not in self.corners:
            return False
        if self.pick == ALL_NETS:
            return True
        if self.pick == OUTPUT:
            return net == cell_named(cell).output
        if self.pick == LABELLED:
            return (flavour, *point) in labelled
        return point in self.pick


@dataclass(frozen=True)
class Sample:
    cells: tuple[str, ...]
    parts: tuple[Part, ...]

    @property
    def flavours(self) -> tuple[str, ...]:
        return tuple(f for f in FLAVOURS if any(f in part.flavours for part in self.parts))

    def corners(self, flavour: str, names: list[str]) -> list[str]:
        wanted = set()
        for part in self.parts:
            if flavour in part.flavours:
                wanted |= set(names if part.corners is None else part.corners)
        return [name for name in names if name in wanted]

    def narrowed(self, selection: Selection, name: str) -> "Sample":
        """The part of the sample that the selection keeps; a selection that keeps nothing fails."""
        holder = f"sample {name}"
        cells = selection.keep("cells", holder, self.cells)
        flavours = selection.keep("flavours", holder, self.flavours)
        every = [corner for flavour in self.flavours for corner in self.corners(flavour, list(CORNER_NAMES))]
        corners = selection.keep("corners", holder, dict.fromkeys(sorted(every, key=CORNER_NAMES.index)))
        parts = []
        for part in self.parts:
            kept_flavours = tuple(f for f in part.flavours if f in flavours)
            kept_corners = tuple(c for c in (CORNER_NAMES if part.corners is None else part.corners)
                                 if c in corners)
            if kept_flavours and kept_corners:
                whole_corners = part.corners is None and len(kept_corners) == len(CORNER_NAMES)
                parts.append(replace(part, flavours=kept_flavours,
                                     corners=None if whole_corners else kept_corners))
        if not parts:
            raise SelectionError(f"{selection.describe(name)} keeps no configuration of the sample")
        return Sample(cells, tuple(parts))

    def lumped_at(self, flavour: str, corner: str, point: tuple[str, str, str],
                  labelled: set[tuple] = frozenset()) -> set[float]:
        return {load for part in self.parts if part.holds(flavour, corner, point, labelled)
                for load in part.lumped_ff}

    def loads(self, layers: dict[str, Layer], corner: str, labelled: set[tuple] = frozenset(),
              lumped: bool = True):
        def loads_for(target: Target) -> list[Load]:
            found = []
            point = (target.cell, target.vector, target.net)
            for part in self.parts:
                if not part.holds(target.flavour, corner, point, labelled):
                    continue
                if lumped:
                    found += [Load("lumped", load) for load in part.lumped_ff]
                for layer, length in part.wires:
                    wire = Wire(layers[layer], length)
                    found += [Load("ladder", wire=wire), Load("pi", wire=wire)]
            return list(dict.fromkeys(found))
        return loads_for


# Y of each cell at one vector that holds it high and one that holds it low
WIRE_VECTORS = {
    "INVx1": ("A=0", "A=1"),
    "NAND2xp5": ("A=0 B=1", "A=1 B=1"),
    "XOR2xp5": ("A=0 B=1", "A=0 B=0"),
    "BUFx8": ("A=1", "A=0"),
}
WIRE_POINTS = tuple((cell, vector, "Y") for cell, vectors in WIRE_VECTORS.items() for vector in vectors)
CELLS = ("INVx1", "NAND2xp5", "AOI21xp5", "XOR2xp5", "MAJIxp5", "BUFx8")

# the CI sample keeps the nine corners for Y and the labelled cases, and every net and the
# lumped loads on Y for tt_nominal, to stay inside CI's minutes
SAMPLES = {
    "ci": Sample(CELLS, (
        Part(OUTPUT, (0.0,)),
        Part(LABELLED, (0.0,)),
        Part(ALL_NETS, (0.0,), corners=("tt_nominal",)),
        Part(OUTPUT, (1.0, 3.0), corners=("tt_nominal",)),
        Part(OUTPUT, (0.0,), flavours=("L", "SL"), corners=("tt_nominal",)),
        Part(WIRE_POINTS, wires=(("M3", 100.0),)),
        Part((("INVx1", "A=0", "Y"), ("BUFx8", "A=0", "net4"), ("BUFx8", "A=1", "net4")),
             wires=(("M3", 300.0),)),
        Part((("XOR2xp5", "A=0 B=0", "net5"),), wires=(("M3", 300.0),), corners=("tt_nominal",)),
    )),
    "wires": Sample(CELLS, (
        Part(ALL_NETS, (0.0,), WIRE_GRID, corners=("tt_nominal",)),
    )),
    "full": Sample(CELLS, (
        Part(ALL_NETS, (0.0, 1.0, 3.0), flavours=FLAVOURS),
        Part(ALL_NETS, wires=WIRE_GRID, corners=("tt_nominal",)),
        Part(OUTPUT, wires=(("M3", 100.0), ("M3", 300.0))),
        Part(ALL_NETS, wires=(("M3", 300.0),)),
        Part(OUTPUT, wires=(("M3", 100.0), ("M3", 300.0)), flavours=("L", "SL"), corners=("tt_nominal",)),
    )),
}


def sample_named(name: str) -> Sample:
    if name not in SAMPLES:
        raise KitError(f"unknown sample {name!r}, expected one of {sorted(SAMPLES)}")
    return SAMPLES[name]


def same_topologies(kit: Kit, cells: tuple[str, ...], flavour: str) -> set[str]:
    """Cells whose topology at the flavour has the same devices and nets as in R."""
    same = set()
    for name in cells:
        full = {f: cell_named(name).full_name(f) for f in ("R", flavour)}
        found = {f: topology(ngspice_block(kit.cell_block(full[f], f)), full[f]) for f in full}
        if not differences(found["R"], found[flavour]):
            same.add(name)
    return same


def labels_for(labels: list[Label], flavour: str, same: set[str]) -> list[Label]:
    """The flavour's own labels, and the R labels of every cell whose topology matches R's."""
    own = [label for label in labels if label.flavour == flavour]
    if flavour == "R":
        return own
    taken = {(label.cell, label.vector, label.net) for label in own}
    return own + [replace(label, flavour=flavour) for label in labels
                  if label.flavour == "R" and label.cell in same
                  and (label.cell, label.vector, label.net) not in taken]


@dataclass
class Checks:
    """Labels and orderings of each flavour, as the sample holds them."""
    labels: dict[str, list[Label]]
    orderings: dict[str, list[Ordering]]

    @classmethod
    def read(cls, kit: Kit, sample: Sample) -> "Checks":
        labels, orderings = read_labels(LABELS), read_orderings(ORDERINGS)
        found = cls({}, {})
        for flavour in sample.flavours:
            same = same_topologies(kit, sample.cells, flavour) if flavour != "R" else set(sample.cells)
            found.labels[flavour] = [l for l in labels_for(labels, flavour, same) if l.cell in sample.cells]
            own = [o for o in orderings if o.flavour == flavour]
            if flavour != "R":
                own += [o for o in for_flavour(orderings, flavour) if o.cell in same]
            found.orderings[flavour] = [o for o in own if o.cell in sample.cells]
        return found

    def labelled(self) -> set[tuple]:
        return {(l.flavour, l.cell, l.vector, l.net) for found in self.labels.values() for l in found}

    def labels_held(self, sample: Sample, flavour: str, corner: str) -> list[Label]:
        """Labels whose configuration the sample strikes on the receiver alone."""
        labelled = self.labelled()
        return [l for l in self.labels.get(flavour, [])
                if 0.0 in sample.lumped_at(flavour, corner, (l.cell, l.vector, l.net), labelled)]

    def ordering_results(self, sample: Sample, records: list[Record]) -> list[OrderingResult]:
        held, labelled = [], self.labelled()
        for result in check_orderings(records, [o for found in self.orderings.values() for o in found]):
            ordering = result.ordering
            points = [(ordering.cell, vector, ordering.net) for vector in (ordering.stronger, ordering.weaker)]
            if all(0.0 in sample.lumped_at(ordering.flavour, result.corner, point, labelled)
                   for point in points):
                held.append(result)
        return held


def run(sample_name: str, jobs: int | None, build: Path, command: str = "",
        selection: Selection = Selection()) -> int:
    sample = sample_named(sample_name).narrowed(selection, sample_name)
    command = command or f"icspark run --sample {sample_name}"
    with build_lock(build, command):
        return run_sample(sample, sample_name, selection, jobs, build, command)


def run_sample(sample: Sample, sample_name: str, selection: Selection, jobs: int | None, build: Path,
               command: str) -> int:
    started = time.time()
    date = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    chosen = selection.describe(sample_name)
    notice = replacement_notice(build / "qcrit" / "run.json", selection, chosen, "tables")
    if notice:
        print(notice)
    kit = Kit.from_environment()
    every_corner = build_corners(kit)
    layers = layer_table(kit)
    pool = Pool(build, kit.osdi(), jobs)
    checks = Checks.read(kit, sample)
    labelled = checks.labelled()
    records, failures, mismatches, capacitances, coarse = [], [], {}, {}, {}
    networks, receivers, driver_cpu = {}, {}, 0.0
    for flavour in sample.flavours:
        corners = [corner_by_name(every_corner, name)
                   for name in sample.corners(flavour, [c.name for c in every_corner])]
        # the kit stage keeps every cell whatever the selection, so that both stages share its netlist
        benches = write_kit_stage(kit, corners, CELLS, flavour, build / "kit")
        for bench in benches:
            found, failed = search(pool, bench, list(sample.cells),
                                   sample.loads(layers, bench.corner.name, labelled),
                                   progress=f"{bench.corner.name} {flavour}")
            ladders, failed_ladders, choices = coarse_ladders(pool, bench, found, layers,
                                                              progress=f"{bench.corner.name} {flavour}")
            records.extend(found + ladders)
            failures.extend(failed + failed_ladders)
            spent = cpu_seconds()
            found_networks, found_receivers, failed_networks = driver.measure_networks(
                pool, bench, found, progress=f"{bench.corner.name} {flavour} driver")
            driver_cpu += cpu_seconds() - spent
            networks.update(found_networks)
            receivers.update(found_receivers)
            failures.extend(failed_networks)
            coarse.update(choices)
            held = checks.labels_held(sample, flavour, bench.corner.name)
            mismatches.setdefault(bench.corner.name, []).extend(
                label_mismatches(found, held, bench.corner.name))
        # the receiver's input capacitance only where a wire net is written
        wired = [b for b in benches if any(r.model != "lumped" and r.flavour == flavour
                                           and r.corner == b.corner.name for r in records)]
        for bench, outcome in zip(wired, pool.run([crx_job(b) for b in wired])):
            capacitances[(flavour, bench.corner.name)] = pin_capacitance(outcome, bench.corner.vdd)

    for record in records:
        record.selection = chosen
    write_records(records, build / "qcrit")
    # least charges per polarity, with each row's coverage against the kit's nets
    write_least_table(records, cell_nets(kit, {(r.cell, r.flavour) for r in records}), build / "qcrit")
    results = pi_accuracy.nets(pi_accuracy.points(records))
    written = write_nets(records, results, coarse, capacitances, layers, build / "nets", chosen)
    left_out = {name: result for name, result in results.items() if not result.passes}
    spef_problems = read_spefs(kit, written, build / "nets") if written else []
    if results:
        write_histograms([p for r in results.values() for p in r.points],
                         [p for choice in coarse.values() if choice.result for p in choice.result.points],
                         build / "plots")
    orderings = checks.ordering_results(sample, records)

    # the driver model is compared with the search and never gated
    rows = driver.prediction_rows(records, networks, receivers, layers)
    driver_summary = driver.summary(rows)
    driver.write_rows(rows, build / "models" / "driver.csv")
    driver.write_summary(driver_summary, build / "models" / "driver_summary.csv")
    driver.write_plots(rows, driver.load_curves(rows, networks), build / "plots")

    lines = misses(records, failures, mismatches, left_out, spef_problems, coarse)
    lines += [f"ordering     {describe_ordering(result)}" for result in orderings if result.outcome != "held"]
    write_misses(lines, build / "misses.txt")
    counts = Counter(record.status for record in records)
    manifest = {
        "command": command,
        "commit": git_commit(),
        "date": date,
        "sample": sample_name,
        "selection": chosen,
        "selected": selection.as_dict(),
        "pulse": pulse_entry(),
        "wall_minutes": round((time.time() - started) / 60, 1),
        "cpu_minutes": round(cpu_seconds() / 60, 1),
        "records": len(records),
        "statuses": dict(sorted(counts.items())),
        "failed": len(failures),
        "runs": sum(record.runs for record in records),
        "orderings": dict(sorted(Counter(result.outcome for result in orderings).items())),
        "driver": {
            "configurations": len(rows),
            "predicted": sum(row.predicted_fc is not None for row in rows),
            "networks": sum(isinstance(found, driver.Network) for found in networks.values()),
            "not_modelled": sum(isinstance(found, driver.DriverError) for found in networks.values()),
            "cpu_minutes": round(driver_cpu / 60, 2),
        },
    }
    write_text(build / "qcrit" / "run.json", json.dumps(manifest, indent=1) + "\n")

    print(f"{len(records)} records of the {chosen}, {len(failures)} failed runs, "
          f"written to {build / 'qcrit'}")
    print("statuses: " + ", ".join(f"{count} {status}" for status, count in sorted(counts.items())))
    print("orderings: " + (", ".join(f"{count} {outcome}" for outcome, count in
                                     manifest["orderings"].items()) or "none in the sample"))
    if results:
        charge, width = pi_accuracy.written_ratios(results)
        print(f"{len(results)} nets, {len(left_out)} pi models left out; worst over the written "
              f"pi models: charge ratio {pi_accuracy.fmt(charge)}, width ratio {pi_accuracy.fmt(width)}")
    if coarse:
        charge, width = pi_accuracy.written_coarse_ratios(coarse)
        kept = sum(choice.sections is not None for choice in coarse.values())
        print(f"{kept} of {len(coarse)} coarse ladders written; worst over them: charge ratio "
              f"{pi_accuracy.fmt(charge)}, width ratio {pi_accuracy.fmt(width)}")
    entry = manifest["driver"]
    print(f"driver model: {entry['predicted']} of {entry['configurations']} configurations predicted from "
          f"{entry['networks']} networks ({entry['not_modelled']} nets not modelled), "
          f"{entry['cpu_minutes']} CPU minutes; predicted over searched charge, compared and never gated:")
    for line in driver.summary_lines(driver_summary):
        print(f"  {line}")
    print("misses:" if lines else "misses: none")
    for line in lines:
        print(f"  {line}")
    return 1 if failures or spef_problems else 0


PI_COLUMNS = ("net", "corner", "pi_model", "charge_ratio", "width_ratio", "errors", "rc_model", "rc_sections",
              "rc_charge_ratio", "rc_width_ratio", "rc_errors", "selection")


def write_nets(records: list[Record], results: dict[str, pi_accuracy.NetResult],
               coarse: dict[str, pi_accuracy.CoarseChoice], capacitances: dict,
               layers: dict[str, Layer], folder: Path, selection: str = "") -> list[NetFiles]:
    """Ladder, SPEF and Verilog of every net struck, the pi of each net whose pi passes, and the
    coarse ladder with the fewest sections that passes where the pi does not."""
    date = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M:%S UTC")
    nets = {}
    for record in records:
        if record.model == "lumped":
            continue
        wire = Wire(layers[record.layer], record.length_um)
        name = wire_net_name(record.cell, record.flavour, record.corner, wire)
        if name not in nets:
            nets[name] = NetFiles(name, record.cell, record.flavour, record.corner, record.process,
                                  wire, capacitances[(record.flavour, record.corner)])
    for name, net in sorted(nets.items()):
        choice = coarse.get(name)
        write_net(folder, net, results[name].passes, date, choice.sections if choice else None)
    with replaced(folder / "pi_models.csv", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(PI_COLUMNS)
        for name, result in results.items():
            row = [name, nets[name].corner, "written" if result.passes else "left out",
                   pi_accuracy.fmt(result.charge), pi_accuracy.fmt(result.width), result.summary()]
            choice = coarse.get(name)
            if choice is None or choice.result is None:
                row += ["", "", "", "", ""]
            else:
                row += ["written" if choice.sections is not None else "left out", choice.shown,
                        pi_accuracy.fmt(choice.result.charge), pi_accuracy.fmt(choice.result.width),
                        choice.summary()]
            writer.writerow(row + [selection])
    return list(nets.values())


def read_spefs(kit: Kit, nets: list[NetFiles], folder: Path) -> list[str]:
    """OpenSTA reads every written SPEF with its netlist; whatever it objects to is a problem."""
    problems = []
    groups: dict[tuple[str, str], list[NetFiles]] = {}
    for net in nets:
        groups.setdefault((net.flavour, net.process), []).append(net)
    for (flavour, process), members in sorted(groups.items()):
        items = [StaNet(net.name, "wire_net", folder / f"{net.name}.v", folder / f"{net.name}.spef")
                 for net in members]
        check = check_spefs(kit, flavour, process, items, folder / f"sta_{flavour}_{process}")
        problems += check.problems
        if not check.passed and not check.problems:
            problems.append(f"sta: no net annotated for {flavour} {process}, see {check.log}")
    return problems


def signoff_bench(jobs: int | None, build: Path) -> tuple[Kit, Bench, Pool]:
    """One corner's bench on signoff's header and netlist."""
    environment = {}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD",
                 "SIGNOFF_TEMP", "SIGNOFF_DIR"):
        if not os.environ.get(name):
            raise KitError(f"{name} is not set; the bench runs under signoff")
        environment[name] = os.environ[name]
    kit = Kit.from_environment()
    corner = corner_by_name(build_corners(kit), environment["SIGNOFF_CORNER"])
    if abs(corner.vdd - float(environment["SIGNOFF_VDD"])) > 1e-9 or \
            abs(corner.temp - float(environment["SIGNOFF_TEMP"])) > 1e-9:
        raise KitError(f"{corner.name}: signoff runs {environment['SIGNOFF_VDD']} V "
                       f"{environment['SIGNOFF_TEMP']} C, the kit's headers give "
                       f"{corner.vdd} V {corner.temp} C")
    bench = Bench(corner, Path(environment["SIGNOFF_HEADER"]), Path(environment["SIGNOFF_NETLIST"]), "R")
    writable(build)
    pool = Pool(build, kit.osdi(), jobs, run_root=Path(environment["SIGNOFF_DIR"]) / "runs")
    return kit, bench, pool


def bench_qcrit(jobs: int | None, build: Path) -> int:
    kit, bench, pool = signoff_bench(jobs, build)
    sample = SAMPLES["ci"]
    checks = Checks.read(kit, sample)
    records, failures = search(pool, bench, list(sample.cells),
                               sample.loads(layer_table(kit), bench.corner.name, checks.labelled()))
    mismatched = label_mismatches(records, checks.labels_held(sample, "R", bench.corner.name),
                                  bench.corner.name)
    for line in misses(records, failures, {bench.corner.name: mismatched}):
        print(f"# {line}")
    if failures:
        return 1
    print(f"unconfirmed = {sum(r.status == 'unconfirmed' for r in records)}")
    print(f"label_mismatch = {len(mismatched)}")
    print(f"load_inversions = {len(load_inversions(records))}")
    return 0


def bench_wire(jobs: int | None, build: Path, sample_name: str) -> int:
    """The wire nets of the named sample at signoff's corner: ladder, pi, and the coarse ladder
    where the pi misses."""
    sample = sample_named(sample_name)
    kit, bench, pool = signoff_bench(jobs, build)
    layers = layer_table(kit)
    records, failures = search(pool, bench, list(sample.cells),
                               sample.loads(layers, bench.corner.name, lumped=False))
    ladders, failed_ladders, coarse = coarse_ladders(pool, bench, records, layers)
    failures += failed_ladders
    for line in misses(records + ladders, failures, {}, coarse=coarse):
        print(f"# {line}")
    if failures:
        return 1
    results = pi_accuracy.nets(pi_accuracy.points(records))
    print(f"# sample {sample_name}, {len(results)} nets at {bench.corner.name}")
    for name, result in results.items():
        print(f"# {'written ' if result.passes else 'left out'} {name}: {result.summary()}")
    for name, choice in coarse.items():
        print(f"# coarse ladder {name}: {choice.summary()}")
    charge, width = pi_accuracy.written_ratios(results)

    # with every pi model left out there is no ratio to print, and signoff fails the row
    if charge is not None:
        print(f"pi_qcrit_ratio = {charge:.6g}")
    if width is not None:
        print(f"pi_width_ratio = {width:.6g}")
    print(f"pi_nets_left_out = {sum(not r.passes for r in results.values())}")

    # the coarse ladders' figures exist only where one is written; a configuration's rows
    # name the corners where its sample writes one, and signoff fails a row that gets no figure
    charge, width = pi_accuracy.written_coarse_ratios(coarse)
    if charge is not None:
        print(f"rc_qcrit_ratio = {charge:.6g}")
    if width is not None:
        print(f"rc_width_ratio = {width:.6g}")
    if charge is None and width is None:
        print(f"# no coarse ladder is written at {bench.corner.name}")
    return 0
