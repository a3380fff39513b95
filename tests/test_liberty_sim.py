import subprocess

import numpy as np
import pytest

from icspark.cells import cell
from icspark.liberty import (PIN_RAMP, START_PS, ArcTask, Pace, Point, arc_job, arc_specs, leakage_job,
                             pin_job, point_times, read_leakage, read_points)
from icspark.nets import crx_job, pin_capacitance

pytestmark = pytest.mark.ngspice


def test_pin_capacitance_of_a_plain_capacitor(pool, benches):
    bench = benches["tt_nominal"]
    (outcome,) = pool.run([crx_job(bench, "cpin pin 0 1f", PIN_RAMP)])
    measured = pin_capacitance(outcome, bench.corner.vdd)
    assert measured.rise_ff == pytest.approx(1.0, rel=0.005)
    assert measured.fall_ff == pytest.approx(1.0, rel=0.005)


def test_pin_capacitance_of_a_cell_pin(pool, benches):
    bench = benches["tt_nominal"]
    (outcome,) = pool.run([pin_job(bench, cell("NAND2xp5"), "B", 0.36)])
    measured = pin_capacitance(outcome, bench.corner.vdd)
    assert 0.2 < measured.rise_ff < 1.5 and 0.2 < measured.fall_ff < 1.5


def test_internal_energy_against_the_supply_current(pool, benches, tmp_path):
    bench = benches["tt_nominal"]
    inverter = cell("INVx1")
    task = ArcTask(bench, "INVx1", arc_specs(inverter)[0])
    point, pace = Point(20.0, 2.88), Pace((0.72, 10.0), (46.08, 400.0))
    job = arc_job(task, [point], pace)
    (outcome,) = pool.run([job])
    [measured] = read_points(outcome, [point], pace, task.spec, bench.corner.vdd)
    (leak_outcome,) = pool.run([leakage_job(bench, inverter)])
    leakage = {state.when: state.power for state in read_leakage(leak_outcome, inverter, bench.corner.vdd)}

    # the same deck writes its supply current, which is integrated here
    wave = tmp_path / "supply.txt"
    deck = job.deck.replace("\nmeas tran p0_i1", f"\nwrdata {wave} i(vdd)\nmeas tran p0_i1", 1)
    (tmp_path / "arc.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text((pool.run_root / "worker0" / ".spiceinit").read_text())
    subprocess.run(["ngspice", "-b", "arc.sp"], cwd=tmp_path, capture_output=True, check=True)
    time, current = np.loadtxt(wave, unpack=True)
    times = point_times(point, pace)
    vdd, ps, load = bench.corner.vdd, 1e-12, point.load * 1e-15

    def charge(start, stop):
        inside = (time >= start * ps) & (time <= stop * ps)
        return -np.trapezoid(current[inside], time[inside])

    # inverter: the input's rise drops the output, whose rise then follows the input's fall
    fall = vdd * charge(START_PS, times.t2) - leakage["A"] * 1e-12 * (times.t2 - START_PS) * ps
    rise = vdd * charge(times.t2, times.stop) - leakage["!A"] * 1e-12 * (times.stop - times.t2) * ps
    rise -= load * vdd ** 2

    # ngspice's integral and the trapezoids over its time points differ by 0.3 % of the supply's
    # charge, which is 2 % of the internal energy once the load's C V^2 is taken out
    assert measured.energy("rise", point.load, vdd, leakage["!A"]) == pytest.approx(rise * 1e15, rel=0.03)
    assert measured.energy("fall", point.load, vdd, leakage["A"]) == pytest.approx(fall * 1e15, rel=0.03, abs=2e-3)

    # a swapped edge or a factor of two would show
    assert abs(rise - fall) * 1e15 > 0.1
    assert rise * 1e15 > 0.1
