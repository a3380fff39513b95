import argparse
from dataclasses import replace
from pathlib import Path

from icspark import driver
from icspark.cells import cell as cell_named, parse_vector
from icspark.corners import build_corners, corner_by_name
from icspark.decks import write_kit_stage
from icspark.kit import Kit
from icspark.pool import Pool
from icspark.strike import state_job, targets_from_states
from icspark.topology import topology

# nets whose C the settings are judged on, at tt_nominal in R
NETS = (("INVx1", "A=0", "Y"), ("BUFx8", "A=0", "net4"), ("XOR2xp5", "A=0 B=0", "net5"),
        ("MAJIxp5", "A=0 B=0 C=1", "Y"))
VARIANTS = (("product", driver.DRIVER),
            ("hold 20 ps", replace(driver.DRIVER, settle=20e-12)),
            ("hold 100 ps", replace(driver.DRIVER, settle=100e-12)),
            ("hold 1000 ps", replace(driver.DRIVER, settle=1000e-12)),
            ("fine", replace(driver.DRIVER, max_step=0.25e-12, step=0.02e-12, sweep_intervals=100)))


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m icspark.driverstudy",
                                     description="the driver model's C against its hold, its step and the "
                                                 "small-signal capacitance integrated over the swing")
    parser.add_argument("--build", type=Path, default=Path("build/driverstudy"))
    parser.add_argument("--jobs", type=int, default=None)
    parser.add_argument("--points", type=int, default=280, help="small-signal points over the swing")
    parser.add_argument("--net", action="append", default=[], help="only CELL:NET (repeatable)")
    args = parser.parse_args(argv)
    known = {f"{cell}:{net}" for cell, _, net in NETS}
    if set(args.net) - known:
        parser.error(f"unknown nets {sorted(set(args.net) - known)}, expected some of {sorted(known)}")

    kit = Kit.from_environment()
    corner = corner_by_name(build_corners(kit), "tt_nominal")
    (bench,) = write_kit_stage(kit, [corner], tuple(dict.fromkeys(cell for cell, _, _ in NETS)), "R",
                               args.build / "kit")
    pool = Pool(args.build, kit.osdi(), args.jobs)
    print("C in fF over the swing from the rail to VDD/2, R at tt_nominal")
    print(f"{'net':<26}" + "".join(f"{name:>14}" for name, _ in VARIANTS) + f"{'small signal':>14}")
    for cell_name, vector, net in NETS:
        if args.net and f"{cell_name}:{net}" not in args.net:
            continue
        cell = cell_named(cell_name)
        topo = topology(bench.text(), cell.full_name("R"))
        job, names = state_job(bench, cell, parse_vector(vector), topo)
        (states,) = pool.run([job])
        (target,) = [t for t in targets_from_states(bench, cell, parse_vector(vector), topo, states, names)
                     if t.net == net]
        outcomes = pool.run([driver.network_job(bench, target, topo, settings) for _, settings in VARIANTS]
                            + [driver.small_signal_job(bench, target, topo, args.points)])
        values = [driver.network_from(outcome, target, corner.vdd, corner.name, settings).c
                  for outcome, (_, settings) in zip(outcomes, VARIANTS)]
        values.append(driver.small_signal_capacitance(outcomes[-1], args.points))
        print(f"{f'{cell_name} {vector} {net}':<26}" + "".join(f"{value * 1e15:>14.4f}" for value in values))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
