import dataclasses

import pytest

from icspark.cells import cell
from icspark.decks import header_text
from icspark.nets import crx_job, pin_capacitance, receiver_load
from icspark.pi_accuracy import charge_ratio, width_ratio
from icspark.pool import Job
from icspark.strike import (SETTINGS, Load, SearchFailed, Strike, Target, decide, net_block,
                            parse_runs, pulse_width, search, state_job, strike_job,
                            targets_from_states, width_control)
from icspark.topology import topology
from icspark.wire import Wire, ladder_subckt, layer_table

FINER = dataclasses.replace(SETTINGS, ratio=1.0005, floor_charge=1e-15)
INV_Y = ("INVx1", "A=0", "Y")


@pytest.fixture(scope="module")
def m3(kit):
    return layer_table(kit)["M3"]


def wire_loads(wire, point):
    def loads(target):
        if (target.cell, target.vector, target.net) != point:
            return []
        return [Load("ladder", wire=wire), Load("pi", wire=wire)]
    return loads


def test_pi_against_ladder_inv_300um(pool, benches, m3):
    # the short wire test behind the pi-swap fault: INVx1 Y, A = 0, n-hit, 300 um of M3
    records, failures = search(pool, benches["tt_nominal"], ["INVx1"], wire_loads(Wire(m3, 300), INV_Y))
    assert failures == []
    found = {record.model: record for record in records}
    ladder, pi = found["ladder"], found["pi"]
    assert ladder.status == pi.status == "flip"
    assert ladder.polarity == "n-hit"
    charge = charge_ratio(ladder.charge_fc, pi.charge_fc)
    width = width_ratio(ladder.width_ps, pi.width_ps)
    assert charge <= 1, (f"pi_qcrit_ratio = {charge:.3f}: ladder {ladder.charge_fc} fC, "
                         f"pi {pi.charge_fc} fC")
    assert width <= 1, f"pi_width_ratio = {width:.3f}: ladder {ladder.width_ps} ps, pi {pi.width_ps} ps"


def inverter_target(pool, bench):
    inverter = cell("INVx1")
    topo = topology(bench.text(), inverter.full_name("R"))
    job, names = state_job(bench, inverter, {"A": 0}, topo)
    (outcome,) = pool.run([job])
    (target,) = [t for t in targets_from_states(bench, inverter, {"A": 0}, topo, outcome, names)
                 if t.net == "Y"]
    return target, topo


def test_pi_without_its_ladder_is_refused(pool, benches, m3):
    wire = Wire(m3, 100)

    def pi_only(target):
        return [Load("pi", wire=wire)] if (target.cell, target.vector, target.net) == INV_Y else []
    with pytest.raises(ValueError, match="without its ladder"):
        search(pool, benches["tt_nominal"], ["INVx1"], pi_only)


def test_n_and_2n_sections_agree(pool, benches, m3):
    bench = benches["tt_nominal"]
    wire = Wire(m3, 300)
    target, topo = inverter_target(pool, bench)
    job = strike_job(bench, Strike(target, Load("ladder", wire=wire)), topo, FINER)

    # the same deck with the ladder swapped for one of twice the sections
    name = "wire_M3_300um_ladder"
    assert wire.sections == 100
    single = ladder_subckt(name, wire)
    assert single in job.deck
    double = dataclasses.replace(job, deck=job.deck.replace(single, ladder_subckt(name, wire, 200)))
    results = []
    for deck_job in (job, double):
        (outcome,) = pool.run([deck_job])
        assert outcome.ok, outcome.error
        results.append(decide(parse_runs(outcome.figures()), bench.corner.vdd, "n-hit", FINER))
    assert results[0].status == results[1].status == "flip"
    assert abs(results[0].charge / results[1].charge - 1) < 0.001


def test_net_block_of_each_model(m3):
    wire = Wire(m3, 100)
    lumped_text, node = net_block(Load("lumped", 3.0))
    assert (lumped_text, node) == ("cload out 0 3f", "out")
    assert net_block(Load())[1] == "out"
    ladder_text, node = net_block(Load("ladder", wire=wire))
    assert node == "far" and ladder_text.endswith("xwire out far wire_M3_100um_ladder")
    assert ladder_text.count("\nr") == wire.sections
    pi_text, _ = net_block(Load("pi", wire=wire))
    assert pi_text.count("\nc") == 2 and pi_text.endswith("xwire out far wire_M3_100um_pi")
    with pytest.raises(ValueError):
        Load("ladder")
    with pytest.raises(ValueError):
        Load("lumped", wire=wire)
    with pytest.raises(ValueError):
        Load("rc", wire=wire)
    rc_text, node = net_block(Load("rc", wire=wire, sections=3))
    assert node == "far" and rc_text.endswith("xwire out far wire_M3_100um_rc3")
    assert rc_text.count("\nr") == 3 and rc_text.count("\nc") == 4
    assert Load("rc", wire=wire, sections=3).ladder == Load("ladder", wire=wire)
    assert Load("rc", wire=wire, sections=3).section_count == 3
    assert Load("ladder", wire=wire).section_count == wire.sections == 34
    assert Load("pi", wire=wire).section_count is None


@pytest.mark.parametrize("model, sections", [("rc", 0), ("rc", -2), ("rc", 2.5), ("rc", True), ("rc", "3"),
                                             ("ladder", 3), ("pi", 2)])
def test_section_counts_of_a_load(m3, model, sections):
    with pytest.raises(ValueError, match="section"):
        Load(model, wire=Wire(m3, 100), sections=sections)


def test_coarse_ladder_without_its_ladder_is_refused(pool, benches, m3):
    wire = Wire(m3, 100)

    def rc_only(target):
        return [Load("rc", wire=wire, sections=3)] if (target.cell, target.vector, target.net) == INV_Y else []
    with pytest.raises(ValueError, match="rc3 is planned without its ladder"):
        search(pool, benches["tt_nominal"], ["INVx1"], rc_only)


def test_coarse_ladder_of_the_ladders_own_count_gives_the_ladders_figures(pool, benches, m3):
    # a second simulation of the same circuit under another name: the coarse ladder's charge and
    # far-end width, taken at 2x the ladder's critical amplitude, equal the ladder's
    wire = Wire(m3, 30)
    assert wire.sections == 10

    def loads(target):
        if (target.cell, target.vector, target.net) != INV_Y:
            return []
        return [Load("ladder", wire=wire), Load("rc", wire=wire, sections=10), Load("rc", wire=wire, sections=2)]
    records, failures = search(pool, benches["tt_nominal"], ["INVx1"], loads)
    assert failures == []
    found = {(r.model, r.sections): r for r in records}
    ladder, same, coarse = found[("ladder", 10)], found[("rc", 10)], found[("rc", 2)]
    assert same.deck_hash != ladder.deck_hash
    assert same.charge_fc == ladder.charge_fc and same.width_ps == ladder.width_ps
    assert same.width_12_ps == ladder.width_12_ps
    # two sections of 30 um hold the charge within 1 % and the width within 1 ps
    assert abs(coarse.charge_fc / ladder.charge_fc - 1) < 0.01
    assert abs(coarse.width_ps - ladder.width_ps) < 1.0


def test_ladder_and_pi_share_the_search_lattice(benches, m3):
    bench = benches["tt_nominal"]
    topo = topology(bench.text(), cell("INVx1").full_name("R"))
    target = Target("INVx1", "R", "A=0", "Y", 0.7, "high", "n-hit", "NM0", "N_M0_d")
    wire = Wire(m3, 100)
    decks = [strike_job(bench, Strike(target, Load(model, wire=wire)), topo).deck
             for model in ("ladder", "pi")]
    controls = [deck[deck.index(".control"):] for deck in decks]
    assert controls[0] == controls[1]


# width measurement on a known pulse

def known_pulse_deck(tmp_path, kit, corner, pwl: str) -> Job:
    header = tmp_path / "header.spice"
    header.write_text(header_text(corner, kit))
    control = width_control([("gated", 1e-4)], "far", corner.vdd)
    deck = (f"* known pulse on the receiver's input\n.include {header}\n.param amp=0\n"
            f"vfar far 0 PWL({pwl})\nrfar far 0 1k\n{control}\n.end\n")
    return Job(deck, ("gated_amp", "gated_start", "gated_cross1", "gated_cross2", "done"))


def test_width_of_a_known_pulse(tmp_path, kit, corners, pool):
    corner = corners[0]
    # 0.7 V falls to 0 between 200 and 210 ps and rises back between 510 and 530 ps, so it is
    # below VDD/2 from 205 ps to 520 ps
    job = known_pulse_deck(tmp_path, kit, corner, "0 0.7 200p 0.7 210p 0 510p 0 530p 0.7")
    (outcome,) = pool.run([job])
    assert outcome.ok, outcome.error
    assert pulse_width(outcome.figures(), "gated", 1e-4) * 1e12 == pytest.approx(315, abs=1)


@pytest.mark.parametrize("pwl", ["0 0.7 200p 0.7 210p 0", "0 0.7 200p 0.7 210p 0.4 400p 0.7"])
def test_pulse_that_does_not_cross_twice_fails(tmp_path, kit, corners, pool, pwl):
    job = known_pulse_deck(tmp_path, kit, corners[0], pwl)
    (outcome,) = pool.run([job])
    assert not outcome.ok
    with pytest.raises(SearchFailed, match="cross"):
        pulse_width(outcome.figures(), "gated", 1e-4)


def test_width_needs_ordered_crossings_and_its_amplitude():
    figures = [("gated_amp", 1e-4), ("gated_start", 0.7), ("gated_cross1", 3e-10),
               ("gated_cross2", 2e-10)]
    with pytest.raises(SearchFailed, match="order"):
        pulse_width(figures, "gated", 1e-4)
    early = [("gated_amp", 1e-4), ("gated_start", 0.7), ("gated_cross1", 1e-11),
             ("gated_cross2", 2e-10)]
    with pytest.raises(SearchFailed, match="order"):
        pulse_width(early, "gated", 1e-4)
    good = [("gated_amp", 1e-4), ("gated_start", 0.7), ("gated_cross1", 1e-10),
            ("gated_cross2", 3e-10)]
    assert pulse_width(good, "gated", 1e-4) == pytest.approx(2e-10)
    with pytest.raises(SearchFailed, match="expected"):
        pulse_width(good, "gated", 2e-4)


# receiver input capacitance

def test_crx_of_a_plain_capacitor(pool, benches):
    bench = benches["tt_nominal"]
    (outcome,) = pool.run([crx_job(bench, "cpin pin 0 1f")])
    measured = pin_capacitance(outcome, bench.corner.vdd)
    assert measured.rise_ff == pytest.approx(1.0, rel=0.005)
    assert measured.fall_ff == pytest.approx(1.0, rel=0.005)


def test_crx_of_the_receiver(pool, benches):
    bench = benches["tt_nominal"]
    assert "INVx1_ASAP7_75t_R" in receiver_load("R")
    (outcome,) = pool.run([crx_job(bench)])
    measured = pin_capacitance(outcome, bench.corner.vdd)
    assert 0.2 < measured.rise_ff < 1.5 and 0.2 < measured.fall_ff < 1.5
    assert measured.mean_ff == pytest.approx((measured.rise_ff + measured.fall_ff) / 2)


def test_crx_of_a_failed_or_garbled_run(pool, benches):
    from icspark.pool import Outcome, RunError

    bench = benches["tt_nominal"]
    job = crx_job(bench, "cpin pin 0 1f")
    with pytest.raises(RunError, match="failed"):
        pin_capacitance(Outcome(job, "0" * 64, [], "failed: ngspice ended with code 1"), 0.7)
    with pytest.raises(RunError, match="fall_charge"):
        pin_capacitance(Outcome(job, "0" * 64, ["rise_charge = -7e-16", "done = 1"]), 0.7)
    with pytest.raises(RunError, match="sign"):
        pin_capacitance(Outcome(job, "0" * 64, ["rise_charge = 7e-16", "fall_charge = 7e-16",
                                                "done = 1"]), 0.7)


def test_timestep_stop_at_the_junction_is_rerun(pool, benches, m3):
    # the 1000 fC validation run of this pi deck stops at 62 ps with "timestep too small"
    # at the junction diode unless the truncation error control is tightened
    point = ("AOI21xp5", "A1=0 A2=0 B=0", "Y")
    records, failures = search(pool, benches["ff_nominal"], ["AOI21xp5"], wire_loads(Wire(m3, 300), point))
    assert failures == []
    found = {record.model: record for record in records}
    assert found["ladder"].status == found["pi"].status == "flip"
    assert "trtol=1" in pool.deck(found["pi"].deck_hash)
    assert "trtol" not in pool.deck(found["ladder"].deck_hash)


def test_long_width_gets_a_later_stop(pool, benches, m3):
    # at tt_low the receiver's input stays beyond VDD/2 for about 1.9 ns at 2x, past the
    # strike's own stop of 2.02 ns
    point = ("AOI21xp5", "A1=0 A2=1 B=0", "Y")
    records, failures = search(pool, benches["tt_low"], ["AOI21xp5"], wire_loads(Wire(m3, 300), point))
    assert failures == []
    for record in records:
        assert record.width_ps > SETTINGS.tstop * 1e12 - 200
        assert record.width_ps is not None and record.width_12_ps is not None
