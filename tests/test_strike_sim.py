import dataclasses
from pathlib import Path

import pytest

from icspark import decks

from icspark.cells import cell
from icspark.strike import (SETTINGS, Strike, decide, lumped, parse_runs, search, strike_job,
                            targets_from_states, state_job, topology)

PER_AMP = SETTINGS.tau_f - SETTINGS.tau_r
# 0.1 % resolution, so that effects of a few tenths of a percent can be seen
FINE = dataclasses.replace(SETTINGS, ratio=1.001)
FINER = dataclasses.replace(SETTINGS, ratio=1.0005, floor_charge=1e-15)


def one_target(pool, bench, cell_name, vector, net):
    c = cell(cell_name)
    topo = topology(bench.text(), c.full_name("R"))
    vector_map = dict(zip(c.inputs, (int(b) for b in vector)))
    job, names = state_job(bench, c, vector_map, topo)
    (outcome,) = pool.run([job])
    targets = targets_from_states(bench, c, vector_map, topo, outcome, names)
    (target,) = [t for t in targets if t.net == net]
    return target, topo


def searched(pool, bench, job, polarity, settings):
    (outcome,) = pool.run([job])
    assert outcome.ok, outcome.error
    return decide(parse_runs(outcome.figures()), bench.corner.vdd, polarity, settings)


def test_xor2_masked_on_net5_at_every_corner(pool, benches):
    only = {("XOR2xp5", "A=1 B=1", "net5")}
    for name, bench in benches.items():
        records, failures = search(pool, bench, ["XOR2xp5"], lumped([0.0], only))
        assert failures == []
        (record,) = records
        assert (record.polarity, record.status) == ("p-hit", "masked"), name
        assert record.charge_fc is None


def test_junction_diode_moves_inv_charge_less_than_half_a_percent(pool, benches):
    bench = benches["tt_nominal"]
    target, topo = one_target(pool, bench, "INVx1", "0", "Y")
    assert target.polarity == "n-hit"
    job = strike_job(bench, Strike(target), topo, FINE)
    without = dataclasses.replace(job, deck="\n".join(
        line for line in job.deck.splitlines() if not line.startswith("djunction")) + "\n")
    assert without.deck != job.deck
    with_diode = searched(pool, bench, job, "n-hit", FINE)
    bare = searched(pool, bench, without, "n-hit", FINE)
    assert with_diode.status == bare.status == "flip"
    assert abs(with_diode.charge / bare.charge - 1) < 0.005


@pytest.mark.parametrize("cell_name, vector, net", [("INVx1", "0", "Y"), ("NAND2xp5", "01", "net6")])
def test_five_and_one_picosecond_steps_agree(pool, benches, cell_name, vector, net):
    bench = benches["tt_nominal"]
    target, topo = one_target(pool, bench, cell_name, vector, net)
    coarse = searched(pool, bench, strike_job(bench, Strike(target), topo, FINER),
                      target.polarity, FINER)
    fine_step = dataclasses.replace(FINER, max_step=1e-12)
    fine = searched(pool, bench, strike_job(bench, Strike(target), topo, fine_step),
                    target.polarity, fine_step)
    assert coarse.status == fine.status == "flip"
    assert abs(coarse.charge / fine.charge - 1) < 0.002


def test_charge_integral_against_hand_value(pool, benches):
    records, _ = search(pool, benches["tt_nominal"], ["INVx1"], lumped([0.0], {("INVx1", "A=0", "Y")}))
    (record,) = records
    hand_fc = record.amplitude_ua * 1e-6 * PER_AMP * 1e15
    assert record.charge_fc == pytest.approx(hand_fc, rel=1e-3)
    assert record.upper_fc / record.lower_fc <= 1.01
    assert record.lower_fc < record.charge_fc <= record.upper_fc


def test_struck_net_moves_toward_the_opposite_rail(pool, benches):
    bench = benches["tt_nominal"]
    records, failures = search(pool, bench, ["INVx1", "NAND2xp5", "XOR2xp5", "BUFx8"], lumped([0.0]))
    assert failures == []
    half = bench.corner.vdd / 2
    flipped = [r for r in records if r.status == "flip"]
    assert flipped
    for r in flipped:
        if r.polarity == "n-hit":
            assert r.net_extreme_v < r.net_voltage - 0.1 * bench.corner.vdd, r
        else:
            assert r.net_extreme_v > r.net_voltage + 0.1 * bench.corner.vdd, r
        if r.net == "Y":
            assert (r.net_extreme_v < half) if r.polarity == "n-hit" else (r.net_extreme_v > half), r


def test_a_search_at_its_point_bound_fails_after_its_rerun(pool, benches, monkeypatch):
    # half the points of the largest step: every transient of the deck is cut short
    monkeypatch.setattr(decks, "POINT_MARGIN", 0.5)
    bench = benches["tt_nominal"]
    records, failures = search(pool, bench, ["INVx1"], lumped([0.0], {("INVx1", "A=0", "Y")}))
    assert records == []
    (failure,) = failures
    assert failure.error.startswith("interrupted by the point bound: tran simulation interrupted")
    assert Path(failure.log).is_file() and not pool.entry(Path(failure.log).stem).exists()
