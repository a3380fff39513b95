import csv
import os
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

from icspark import pi_accuracy
from icspark.cells import RECEIVER, cell as cell_named
from icspark.corners import Corner, build_corners, corner_by_name
from icspark.decks import header_text
from icspark.kit import Kit, KitError, ngspice_block
from icspark.nets import NetFiles, crx_job, pin_capacitance, wire_net_name, write_net
from icspark.pool import Pool
from icspark.report import misses, write_histograms, write_misses, write_records
from icspark.sta import StaNet, check_spefs
from icspark.strike import (Bench, Load, Record, Target, label_mismatches, load_inversions,
                            read_labels, search)
from icspark.wire import Layer, Wire, layer_table

ROOT = Path(__file__).resolve().parent.parent
LABELS = ROOT / "tests" / "cases" / "labelled.csv"


@dataclass(frozen=True)
class WireSet:
    """Wires, each struck through its ladder and its pi, at the points named (all when empty)."""
    wires: tuple[tuple[str, float], ...]
    points: tuple[tuple[str, str, str], ...] = ()

    def covers(self, target: Target) -> bool:
        return not self.points or (target.cell, target.vector, target.net) in self.points


@dataclass(frozen=True)
class LumpedSet:
    """Lumped loads on every target, at the corners named (every corner of the sample when None)."""
    loads_ff: tuple[float, ...]
    corners: tuple[str, ...] | None = None


@dataclass(frozen=True)
class Sample:
    cells: tuple[str, ...]
    flavours: tuple[str, ...]
    lumped: tuple[LumpedSet, ...]
    corners: tuple[str, ...] | None = None
    wire_sets: tuple[WireSet, ...] = ()

    def lumped_at(self, corner: str) -> list[float]:
        found = [load for group in self.lumped if group.corners is None or corner in group.corners
                 for load in group.loads_ff]
        return sorted(set(found))

    def loads(self, layers: dict[str, Layer], corner: str, lumped: bool = True):
        loads_ff = self.lumped_at(corner) if lumped else []

        def loads_for(target: Target) -> list[Load]:
            found = [Load("lumped", load) for load in loads_ff]
            for wire_set in self.wire_sets:
                if not wire_set.covers(target):
                    continue
                for layer, length in wire_set.wires:
                    wire = Wire(layers[layer], length)
                    found += [Load("ladder", wire=wire), Load("pi", wire=wire)]
            return found
        return loads_for


# Y of each cell at one vector that holds it high and one that holds it low
WIRE_VECTORS = {
    "INVx1": ("A=0", "A=1"),
    "NAND2xp5": ("A=0 B=1", "A=1 B=1"),
    "XOR2xp5": ("A=0 B=1", "A=0 B=0"),
    "BUFx8": ("A=1", "A=0"),
}
WIRE_CELLS = tuple(WIRE_VECTORS)

# the receiver alone at every corner holds the labelled cases and the least charges; the
# 1 and 3 fF loads run at tt_nominal only to keep CI within its minutes
SAMPLES = {
    "ci": Sample(WIRE_CELLS, ("R",), (LumpedSet((0.0,)), LumpedSet((1.0, 3.0), ("tt_nominal",))), wire_sets=(
        WireSet((("M3", 100.0),),
                tuple((cell, vector, "Y") for cell, vectors in WIRE_VECTORS.items() for vector in vectors)),
        WireSet((("M3", 300.0),),
                (("INVx1", "A=0", "Y"), ("BUFx8", "A=0", "net4"), ("BUFx8", "A=1", "net4"))),
    )),
    "wires": Sample(WIRE_CELLS, ("R",), (LumpedSet((0.0,)),), ("tt_nominal",), wire_sets=(
        WireSet((("M3", 10.0), ("M3", 30.0), ("M3", 100.0), ("M3", 300.0), ("M2", 100.0),
                 ("M4", 100.0), ("M5", 100.0), ("M6", 100.0), ("M7", 100.0))),
    )),
}


def write_kit_stage(kit: Kit, corners: list[Corner], cells: tuple[str, ...], flavour: str,
                    folder: Path) -> list[Bench]:
    names = list(dict.fromkeys((*cells, RECEIVER)))
    netlist = folder / flavour / "cells.spice"
    netlist.parent.mkdir(parents=True, exist_ok=True)
    blocks = [ngspice_block(kit.cell_block(cell_named(name).full_name(flavour), flavour))
              for name in names]
    netlist.write_text(f"* {', '.join(names)} ({flavour}) from {kit.netlist_file(flavour)}\n"
                       + "\n".join(blocks))
    benches = []
    for corner in corners:
        header = folder / corner.name / "header.spice"
        header.parent.mkdir(parents=True, exist_ok=True)
        header.write_text(header_text(corner, kit))
        benches.append(Bench(corner, header, netlist, flavour))
    return benches


def sample_named(name: str) -> Sample:
    if name not in SAMPLES:
        raise KitError(f"unknown sample {name!r}, expected one of {sorted(SAMPLES)}")
    return SAMPLES[name]


def run(sample_name: str, jobs: int | None, build: Path) -> int:
    sample = sample_named(sample_name)
    kit = Kit.from_environment()
    corners = build_corners(kit)
    if sample.corners is not None:
        corners = [corner_by_name(corners, name) for name in sample.corners]
    layers = layer_table(kit)
    pool = Pool(build, kit.osdi(), jobs)
    labels = read_labels(LABELS)
    records, failures, mismatches, capacitances = [], [], {}, {}
    for flavour in sample.flavours:
        benches = write_kit_stage(kit, corners, sample.cells, flavour, build / "kit")
        for bench in benches:
            found, failed = search(pool, bench, list(sample.cells), sample.loads(layers, bench.corner.name),
                                   progress=f"{bench.corner.name} {flavour}")
            records.extend(found)
            failures.extend(failed)
            if flavour == "R" and 0.0 in sample.lumped_at(bench.corner.name):
                mismatches[bench.corner.name] = label_mismatches(
                    found, [l for l in labels if l.cell in sample.cells], bench.corner.name)
        if sample.wire_sets:
            for bench, outcome in zip(benches, pool.run([crx_job(b) for b in benches])):
                capacitances[(flavour, bench.corner.name)] = pin_capacitance(outcome, bench.corner.vdd)

    write_records(records, build / "qcrit")
    results = pi_accuracy.nets(pi_accuracy.points(records))
    written = write_nets(records, results, capacitances, layers, build / "nets")
    left_out = {name: result for name, result in results.items() if not result.passes}
    spef_problems = read_spefs(kit, written, build / "nets") if written else []
    if results:
        write_histograms(list(p for r in results.values() for p in r.points), build / "plots")

    lines = misses(records, failures, mismatches, left_out, spef_problems)
    write_misses(lines, build / "misses.txt")
    print(f"{len(records)} records, {len(failures)} failed searches, written to {build / 'qcrit'}")
    if results:
        charge, width = pi_accuracy.written_ratios(results)
        print(f"{len(results)} nets, {len(left_out)} pi models left out; worst over the written "
              f"pi models: charge ratio {pi_accuracy.fmt(charge)}, width ratio {pi_accuracy.fmt(width)}")
    print("misses:" if lines else "misses: none")
    for line in lines:
        print(f"  {line}")
    return 1 if failures or spef_problems else 0


def write_nets(records: list[Record], results: dict[str, pi_accuracy.NetResult],
               capacitances: dict, layers: dict[str, Layer], folder: Path) -> list[NetFiles]:
    """Ladder, SPEF and Verilog of every net struck, and the pi of each net whose pi passes."""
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
        write_net(folder, net, results[name].passes, date)
    folder.mkdir(parents=True, exist_ok=True)
    with (folder / "pi_models.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["net", "pi_model", "charge_ratio", "width_ratio", "errors"])
        for name, result in results.items():
            writer.writerow([name, "written" if result.passes else "left out",
                             pi_accuracy.fmt(result.charge), pi_accuracy.fmt(result.width),
                             result.summary()])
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
    pool = Pool(build, kit.osdi(), jobs, run_root=Path(environment["SIGNOFF_DIR"]) / "runs")
    return kit, bench, pool


def bench_qcrit(jobs: int | None, build: Path) -> int:
    kit, bench, pool = signoff_bench(jobs, build)
    sample = SAMPLES["ci"]
    records, failures = search(pool, bench, list(sample.cells),
                               sample.loads(layer_table(kit), bench.corner.name))
    labels = [l for l in read_labels(LABELS) if l.cell in sample.cells]
    mismatched = label_mismatches(records, labels, bench.corner.name)
    for line in misses(records, failures, {bench.corner.name: mismatched}):
        print(f"# {line}")
    if failures:
        return 1
    print(f"unconfirmed = {sum(r.status == 'unconfirmed' for r in records)}")
    print(f"label_mismatch = {len(mismatched)}")
    print(f"load_inversions = {len(load_inversions(records))}")
    return 0


def bench_wire(jobs: int | None, build: Path) -> int:
    kit, bench, pool = signoff_bench(jobs, build)
    sample = SAMPLES["ci"]
    records, failures = search(pool, bench, list(sample.cells),
                               sample.loads(layer_table(kit), bench.corner.name, lumped=False))
    for line in misses(records, failures, {}):
        print(f"# {line}")
    if failures:
        return 1
    results = pi_accuracy.nets(pi_accuracy.points(records))
    for name, result in results.items():
        print(f"# {'written ' if result.passes else 'left out'} {name}: {result.summary()}")
    charge, width = pi_accuracy.written_ratios(results)

    # with every pi model left out there is no ratio to print, and signoff fails the row
    if charge is not None:
        print(f"pi_qcrit_ratio = {charge:.6g}")
    if width is not None:
        print(f"pi_width_ratio = {width:.6g}")
    print(f"pi_nets_left_out = {sum(not r.passes for r in results.values())}")
    return 0
