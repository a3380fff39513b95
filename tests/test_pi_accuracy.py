import csv
import dataclasses

import pytest

from icspark.pi_accuracy import (RC_SECTIONS, CoarseChoice, charge_ratio, choose_sections, model_of, nets,
                                  points, width_ratio, worst, written_coarse_ratios, written_ratios)
from icspark.report import write_histograms
from icspark.strike import Record, load_inversions


def record(model="lumped", charge=20.0, length=0.0, load=0.0, status="flip", width=None,
           lower=None, upper=None, vector="A=0", corner="tt_nominal", width_12=None, sections=None):
    layer = "" if model == "lumped" else "M3"
    return Record("INVx1", "R", corner, "tt", 0.7, 25.0, False, vector, "Y", "high", 0.7, "NM0",
                  "N_M0_d", "n-hit", layer, length, model, load, status,
                  charge if status in ("flip", "unconfirmed") else None, None,
                  lower if lower is not None else charge, upper if upper is not None else charge,
                  0.1, 13, "0" * 64, width, width_12, sections=sections)


def pair(ladder_fc, pi_fc, ladder_ps=300.0, pi_ps=300.0, **keys):
    return [record("ladder", ladder_fc, 100.0, width=ladder_ps, **keys),
            record("pi", pi_fc, 100.0, width=pi_ps, **keys)]


def coarse_pair(ladder_fc, rc_fc, sections, ladder_ps=300.0, rc_ps=300.0, **keys):
    return [record("ladder", ladder_fc, 100.0, width=ladder_ps, sections=34, **keys),
            record("rc", rc_fc, 100.0, width=rc_ps, sections=sections, **keys)]


# bounds, each just past its limit on both sides of the max() rules

@pytest.mark.parametrize("ladder, pi, inside", [
    (10.0, 10.499, True), (10.0, 10.501, False), (10.0, 9.501, True), (10.0, 9.499, False),
    (0.2, 0.2199, True), (0.2, 0.2201, False), (0.2, 0.1801, True), (0.2, 0.1799, False),
])
def test_charge_ratio_just_past_each_limit(ladder, pi, inside):
    # 5 % of 10 fC is 0.5 fC; 5 % of 0.2 fC is 0.01 fC, so the 0.02 fC floor rules there
    assert (charge_ratio(ladder, pi) <= 1) is inside


@pytest.mark.parametrize("ladder, pi, inside", [
    (300.0, 314.99, True), (300.0, 315.01, False), (300.0, 285.01, True), (300.0, 284.99, False),
    (30.0, 31.99, True), (30.0, 32.01, False), (30.0, 28.01, True), (30.0, 27.99, False),
])
def test_width_ratio_just_past_each_limit(ladder, pi, inside):
    # 5 % of 300 ps is 15 ps; 5 % of 30 ps is 1.5 ps, so the 2 ps floor rules there
    assert (width_ratio(ladder, pi) <= 1) is inside


def test_ratio_against_a_hand_value():
    assert charge_ratio(40.0, 38.4) == pytest.approx(0.8)
    assert width_ratio(320.0, 324.0) == pytest.approx(0.25)


def test_worst_with_unequal_values_in_both_orders():
    assert worst([0.3, 0.9]) == worst([0.9, 0.3]) == 0.9
    assert worst([None, 0.2, None]) == 0.2
    assert worst([None]) is None
    with pytest.raises(ValueError):
        worst([0.1, float("nan")])


def test_worst_net_picked_in_both_orders():
    small = pair(20.0, 19.6)
    large = pair(20.0, 19.2, vector="A=1")
    for order in (small + large, large + small):
        (result,) = nets(points(order)).values()
        assert result.charge == pytest.approx(0.8)
        assert result.passes


def test_net_left_out_and_ratios_over_the_written_nets():
    good = pair(20.0, 19.6)
    bad = pair(20.0, 18.0, corner="ff_nominal")
    results = nets(points(good + bad))
    assert [r.passes for r in results.values()] == [False, True]
    left = results["INVx1_R_ff_nominal_M3_100um"]
    assert left.charge == pytest.approx(2.0)
    assert "-10.00 %" in left.summary()
    charge, width = written_ratios(results)
    assert charge == pytest.approx(0.4)
    assert width == 0
    assert written_ratios(nets(points(bad))) == (None, None)


def test_wide_pulse_leaves_a_net_out():
    results = nets(points(pair(20.0, 20.0, ladder_ps=300.0, pi_ps=316.0)))
    (result,) = results.values()
    assert not result.passes and result.width == pytest.approx(16 / 15)


def test_status_mismatch_and_missing_partner_are_problems():
    ladder, pi = pair(20.0, 19.6)
    masked = dataclasses.replace(pi, status="masked", charge_fc=None)
    (result,) = nets(points([ladder, masked])).values()
    assert not result.passes and "ladder flip, pi masked" in result.summary()
    (alone,) = nets(points([ladder])).values()
    assert not alone.passes and "no pi record" in alone.summary()
    unconfirmed = dataclasses.replace(pi, status="unconfirmed")
    (both,) = nets(points([dataclasses.replace(ladder, status="unconfirmed"), unconfirmed])).values()
    assert not both.passes
    no_width = dataclasses.replace(pi, width_ps=None)
    (result,) = nets(points([ladder, no_width])).values()
    assert not result.passes and "width" in result.summary()


def test_both_masked_is_no_point_of_comparison():
    ladder = record("ladder", None, 100.0, status="masked")
    pi = record("pi", None, 100.0, status="masked")
    (result,) = nets(points([ladder, pi])).values()
    assert result.passes and result.charge is None


def test_duplicate_record_fails():
    ladder, pi = pair(20.0, 19.6)
    with pytest.raises(ValueError, match="two ladder"):
        points([ladder, pi, ladder])


# load chains

def test_lumped_and_wire_chains_are_never_mixed():
    # 10 um of M3 holds about 1.5 fF but needs less charge than 3 fF lumped
    bare = record("lumped", 22.0, lower=21.8, upper=22.0)
    three = record("lumped", 22.9, load=3.0, lower=22.7, upper=22.9)
    short = record("ladder", 22.4, 10.0, lower=22.2, upper=22.4)
    for order in ([bare, three, short], [short, three, bare]):
        assert load_inversions(order) == []


def test_wire_chain_with_a_real_inversion():
    bare = record("lumped", 22.0, lower=21.8, upper=22.0)
    short = record("ladder", 25.0, 10.0, lower=24.8, upper=25.0)
    long = record("ladder", 24.0, 100.0, lower=23.8, upper=24.0)
    for order in ([bare, short, long], [long, short, bare]):
        ((lighter, heavier),) = load_inversions(order)
        assert (lighter.length_um, heavier.length_um) == (10.0, 100.0)
    below_bare = record("pi", 21.0, 100.0, lower=20.8, upper=21.0)
    ((lighter, heavier),) = load_inversions([bare, below_bare])
    assert (lighter.model, heavier.model) == ("lumped", "pi")
    other_model = record("pi", 24.0, 10.0, lower=23.8, upper=24.0)
    assert load_inversions([bare, short, other_model]) == []


def test_coarse_ladders_of_two_counts_are_two_chains():
    # the same 300 um wire as 2 and as 3 sections: one is not a heavier load than the other
    bare = record("lumped", 22.0, lower=21.8, upper=22.0)
    two = record("rc", 28.1, 300.0, lower=27.8, upper=28.1, sections=2)
    three = record("rc", 27.6, 300.0, lower=27.3, upper=27.6, sections=3)
    for order in ([bare, two, three], [three, two, bare]):
        assert load_inversions(order) == []
    # each count still heads from the receiver alone
    below_bare = dataclasses.replace(three, charge_fc=21.0, lower_fc=20.8, upper_fc=21.0)
    ((lighter, heavier),) = load_inversions([bare, two, below_bare])
    assert (lighter.model, heavier.model, heavier.sections) == ("lumped", "rc", 3)


# histograms

def test_histograms_count_every_point(tmp_path):
    found = points(pair(20.0, 19.6) + pair(20.0, 20.4, vector="A=1", pi_ps=310.0)
                   + pair(20.0, 30.0, corner="ss_low"))
    coarse = points(coarse_pair(20.0, 20.3, 3) + coarse_pair(20.0, 19.0, 3, vector="A=1", rc_ps=305.0), "rc3")
    write_histograms(found, coarse, tmp_path)
    for name in ("pi_charge_error", "pi_width_error"):
        assert (tmp_path / f"{name}.png").stat().st_size > 0
        with (tmp_path / f"{name}.csv").open() as handle:
            rows = list(csv.DictReader(handle))
        assert sum(int(row["pi_count"]) for row in rows) == 3
        assert sum(int(row["rc_count"]) for row in rows) == 2
    with (tmp_path / "pi_charge_error.csv").open() as handle:
        rows = list(csv.DictReader(handle))
    # the ss_low point lies at +10, beyond the usual range, and gets a bin of its own
    assert float(rows[-1]["bin_high"]) == pytest.approx(10.0)
    assert (int(rows[-1]["pi_count"]), int(rows[-1]["rc_count"])) == (1, 0)
    # the coarse ladder at -5 % of 20 fC lies at -1.0, in the bin that starts there
    at = [row for row in rows if float(row["bin_low"]) == pytest.approx(-1.0)]
    assert int(at[0]["rc_count"]) == 1


def test_net_key_is_the_written_name(kit):
    from icspark.nets import wire_net_name
    from icspark.pi_accuracy import net_key
    from icspark.wire import Wire, layer_table

    for length in (10.0, 12.345678, 300.0):
        wire = Wire(layer_table(kit)["M3"], length)
        (ladder, _) = pair(20.0, 20.0)
        ladder = dataclasses.replace(ladder, length_um=length)
        assert net_key(ladder) == wire_net_name("INVx1", "R", "tt_nominal", wire)


# coarse ladders

def tried(**by_sections):
    """NetResults of one net by section count, from (rc charge, rc width) against a 20 fC, 300 ps ladder."""
    found = {}
    for name, (charge, width) in by_sections.items():
        sections = int(name[2:])
        (result,) = nets(points(coarse_pair(20.0, charge, sections, rc_ps=width), f"rc{sections}")).values()
        found[sections] = result
    return found


@pytest.mark.parametrize("charge, width, passes", [
    (20.999, 300.0, True), (21.001, 300.0, False), (19.001, 300.0, True), (18.999, 300.0, False),
    (20.0, 314.99, True), (20.0, 315.01, False), (20.0, 285.01, True), (20.0, 284.99, False),
])
def test_coarse_ladder_just_past_each_bound(charge, width, passes):
    # 5 % of 20 fC is 1 fC, 5 % of 300 ps is 15 ps
    choice = tried(rc2=(charge, width))
    assert choose_sections(choice) == (2 if passes else None)


def test_coarse_ladder_just_past_the_floors():
    # 5 % of 0.2 fC is 0.01 fC, so the 0.02 fC floor rules; 5 % of 30 ps is 1.5 ps, so 2 ps rules
    inside = nets(points([record("ladder", 0.2, 100.0, width=30.0, sections=34),
                          record("rc", 0.2199, 100.0, width=31.99, sections=3)], "rc3"))
    outside = nets(points([record("ladder", 0.2, 100.0, width=30.0, sections=34),
                           record("rc", 0.2201, 100.0, width=31.99, sections=3)], "rc3"))
    wide = nets(points([record("ladder", 0.2, 100.0, width=30.0, sections=34),
                        record("rc", 0.2, 100.0, width=32.01, sections=3)], "rc3"))
    assert choose_sections({3: next(iter(inside.values()))}) == 3
    assert choose_sections({3: next(iter(outside.values()))}) is None
    assert choose_sections({3: next(iter(wide.values()))}) is None


def test_fewest_passing_sections_in_both_orders():
    fail_then_pass = tried(rc2=(18.0, 300.0), rc3=(19.6, 302.0))
    assert list(fail_then_pass) == [2, 3]
    assert choose_sections(fail_then_pass) == 3
    pass_then_fail = dict(reversed(list(fail_then_pass.items())))
    assert list(pass_then_fail) == [3, 2]
    assert choose_sections(pass_then_fail) == 3
    # two passing counts: the fewer wins whichever comes first
    both = tried(rc4=(19.8, 301.0), rc3=(19.6, 302.0))
    assert choose_sections(both) == 3
    assert choose_sections(dict(reversed(list(both.items())))) == 3


def test_no_count_up_to_eight_passes():
    every = tried(**{f"rc{n}": (18.5 + 0.01 * n, 300.0) for n in RC_SECTIONS})
    choice = CoarseChoice("INVx1_R_tt_nominal_M3_100um", every)
    assert choice.sections is None
    assert choice.result is every[8]
    assert choice.result.charge == pytest.approx((18.58 - 20.0) / -1.0 * 1.0, rel=1e-9)
    assert "no coarse ladder of 2 to 8 sections passes; 8 sections" in choice.summary()
    assert written_coarse_ratios({choice.name: choice}) == (None, None)


def test_written_coarse_ratios_pick_the_worst_in_both_orders():
    first = CoarseChoice("a", tried(rc3=(19.5, 306.0)))
    second = CoarseChoice("b", tried(rc4=(20.8, 301.5)))
    for order in ((first, second), (second, first)):
        charge, width = written_coarse_ratios({c.name: c for c in order})
        assert charge == pytest.approx(0.8)
        assert width == pytest.approx(0.4)


@pytest.mark.parametrize("bad", [1, 9, 2.0, "3", True, None])
def test_garbled_section_count_fails(bad):
    (result,) = nets(points(coarse_pair(20.0, 20.0, 3), "rc3")).values()
    with pytest.raises(ValueError, match="sections"):
        choose_sections({bad: result})


@pytest.mark.parametrize("bad", [None, 0, "3", True])
def test_coarse_record_without_a_section_count_fails(bad):
    ladder, coarse = coarse_pair(20.0, 20.0, 3)
    with pytest.raises(ValueError, match="section count"):
        model_of(dataclasses.replace(coarse, sections=bad))


def test_coarse_records_of_two_counts_are_kept_apart():
    records = coarse_pair(20.0, 19.0, 2) + coarse_pair(20.0, 19.9, 3)[1:]
    (two,) = nets(points(records, "rc2")).values()
    (three,) = nets(points(records, "rc3")).values()
    assert two.charge == pytest.approx(1.0)
    assert three.charge == pytest.approx(0.1)
    # the pi comparison does not see them, and finds no pi record
    (pi,) = nets(points(records)).values()
    assert pi.problems == ["INVx1_R_tt_nominal_M3_100um A=0 Y n-hit: no pi record"]


def test_missing_coarse_record_fails_the_count():
    (result,) = nets(points(coarse_pair(20.0, 20.0, 3)[:1], "rc3")).values()
    assert not result.passes
    assert result.problems == ["INVx1_R_tt_nominal_M3_100um A=0 Y n-hit: no rc3 record"]
    assert choose_sections({3: result}) is None
