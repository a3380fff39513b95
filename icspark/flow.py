import os
from dataclasses import dataclass
from pathlib import Path

from icspark.cells import RECEIVER, cell as cell_named
from icspark.corners import Corner, build_corners, corner_by_name
from icspark.decks import header_text
from icspark.kit import Kit, KitError, ngspice_block
from icspark.pool import Pool
from icspark.report import misses, write_misses, write_records
from icspark.strike import Bench, label_mismatches, load_inversions, read_labels, search

ROOT = Path(__file__).resolve().parent.parent
LABELS = ROOT / "tests" / "cases" / "labelled.csv"


@dataclass(frozen=True)
class Sample:
    cells: tuple[str, ...]
    flavours: tuple[str, ...]
    loads_ff: tuple[float, ...]


SAMPLES = {
    "ci": Sample(("INVx1", "NAND2xp5", "XOR2xp5"), ("R",), (0.0, 1.0, 3.0)),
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


def run(sample_name: str, jobs: int | None, build: Path) -> int:
    if sample_name not in SAMPLES:
        raise KitError(f"unknown sample {sample_name!r}, expected one of {sorted(SAMPLES)}")
    sample = SAMPLES[sample_name]
    kit = Kit.from_environment()
    corners = build_corners(kit)
    pool = Pool(build, kit.osdi(), jobs)
    labels = read_labels(LABELS)
    records, failures, mismatches = [], [], {}
    for flavour in sample.flavours:
        benches = write_kit_stage(kit, corners, sample.cells, flavour, build / "kit")
        for bench in benches:
            found, failed = search(pool, bench, list(sample.cells), list(sample.loads_ff),
                                   progress=f"{bench.corner.name} {flavour}")
            records.extend(found)
            failures.extend(failed)
            if flavour == "R":
                mismatches[bench.corner.name] = label_mismatches(
                    found, [l for l in labels if l.cell in sample.cells], bench.corner.name)
    write_records(records, build / "qcrit")
    lines = misses(records, failures, mismatches)
    write_misses(lines, build / "misses.txt")
    print(f"{len(records)} records, {len(failures)} failed searches, written to {build / 'qcrit'}")
    print("misses:" if lines else "misses: none")
    for line in lines:
        print(f"  {line}")
    return 1 if failures else 0


def bench_qcrit(jobs: int | None, build: Path) -> int:
    """The qcrit bench of signoff: one corner, on signoff's header and netlist."""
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
    sample = SAMPLES["ci"]
    bench = Bench(corner, Path(environment["SIGNOFF_HEADER"]), Path(environment["SIGNOFF_NETLIST"]), "R")
    pool = Pool(build, kit.osdi(), jobs, run_root=Path(environment["SIGNOFF_DIR"]) / "runs")
    records, failures = search(pool, bench, list(sample.cells), list(sample.loads_ff))
    labels = [l for l in read_labels(LABELS) if l.cell in sample.cells]
    mismatched = label_mismatches(records, labels, corner.name)
    lines = misses(records, failures, {corner.name: mismatched})
    for line in lines:
        print(f"# {line}")
    if failures:
        return 1
    print(f"unconfirmed = {sum(r.status == 'unconfirmed' for r in records)}")
    print(f"label_mismatch = {len(mismatched)}")
    print(f"load_inversions = {len(load_inversions(records))}")
    return 0
