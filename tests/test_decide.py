import dataclasses
import math

import pytest

from icspark.strike import (SETTINGS, Label, Record, Run, SearchFailed, decide, flips,
                            label_mismatches, load_inversions, parse_runs)

VDD = 0.7
PER_AMP = SETTINGS.tau_f - SETTINGS.tau_r


def run(number, phase, amp, flipped, move=None, rx_start=0.0, polarity="n-hit"):
    """A printed run whose receiver output starts low and rises by move (or flips)."""
    if move is None:
        move = 0.7 if flipped else 0.05
    peak = rx_start + move
    return Run(number, phase, amp, amp * PER_AMP, rx_start, rx_start, peak,
               VDD, 0.1 if polarity == "n-hit" else VDD, VDD)


def trace(threshold, settings=SETTINGS, ratio=None, confirm=(False, True)):
    """Runs as the deck's control loop makes them, for a cell that flips at threshold."""
    ratio = ratio or settings.ratio
    top = settings.amplitude(settings.top_charge)
    lo, hi = settings.amplitude(settings.floor_charge), top
    runs = [run(1, 0, top, top >= threshold)]
    bisections = 0
    while True:
        amp = math.sqrt(lo * hi)
        flipped = amp >= threshold
        runs.append(run(len(runs) + 1, 1, amp, flipped))
        hi, lo = (amp, lo) if flipped else (hi, amp)
        bisections += 1
        if hi <= ratio * lo or bisections >= settings.max_bisections:
            break
    runs.append(run(len(runs) + 1, 2, settings.confirm_low * hi, confirm[0]))
    runs.append(run(len(runs) + 1, 3, settings.confirm_high * hi, confirm[1]))
    return runs


def test_bisection_ends_within_one_percent_of_a_hand_threshold():
    threshold = SETTINGS.amplitude(21.7e-15)
    decision = decide(trace(threshold), VDD, "n-hit")
    assert decision.status == "flip"
    assert threshold <= decision.amp <= 1.01 * threshold
    assert decision.upper_charge / decision.lower_charge <= 1.01
    assert decision.charge == pytest.approx(decision.amp * PER_AMP)
    assert decision.runs == 13


def test_move_limit_just_past_each_side():
    top = SETTINGS.amplitude(SETTINGS.top_charge)
    below = [run(1, 0, top, False, move=0.0999 * VDD)]
    above = [run(1, 0, top, False, move=0.1001 * VDD)]
    assert decide(below, VDD, "n-hit").status == "masked"
    assert decide(below, VDD, "n-hit").charge is None
    beyond = decide(above, VDD, "n-hit")
    assert beyond.status == "beyond"
    assert beyond.lower_charge == pytest.approx(SETTINGS.top_charge)


def test_falling_receiver_output():
    top = SETTINGS.amplitude(SETTINGS.top_charge)
    falls = Run(1, 0, top, top * PER_AMP, VDD, 0.34, VDD, 0.0, 0.0, 0.9)
    holds = Run(1, 0, top, top * PER_AMP, VDD, 0.36, VDD, 0.0, 0.0, 0.9)
    assert flips(falls, VDD) and not flips(holds, VDD)
    assert decide([holds], VDD, "p-hit").status == "beyond"


def resolved_runs(ratio):
    top = SETTINGS.amplitude(SETTINGS.top_charge)
    lo = 1e-4
    hi = lo * ratio
    return [run(1, 0, top, True), run(2, 1, lo, False), run(3, 1, hi, True),
            run(4, 2, 0.98 * hi, False), run(5, 3, 1.02 * hi, True)]


def test_resolution_just_past_one_percent():
    assert decide(resolved_runs(1.0099), VDD, "n-hit").status == "flip"
    assert decide(resolved_runs(1.0101), VDD, "n-hit").status == "unconfirmed"


@pytest.mark.parametrize("confirm", [(True, True), (False, False), (True, False)])
def test_confirmation_failures(confirm):
    threshold = SETTINGS.amplitude(30e-15)
    assert decide(trace(threshold, confirm=confirm), VDD, "n-hit").status == "unconfirmed"


def test_struck_net_extreme_follows_polarity():
    threshold = SETTINGS.amplitude(30e-15)
    assert decide(trace(threshold), VDD, "n-hit").net_extreme == pytest.approx(0.1)
    assert decide(trace(threshold), VDD, "p-hit").net_extreme == pytest.approx(VDD)


def test_inconsistent_traces_fail():
    threshold = SETTINGS.amplitude(30e-15)
    good = trace(threshold)
    with pytest.raises(SearchFailed):
        decide(good[1:], VDD, "n-hit")
    with pytest.raises(SearchFailed):
        decide(good[:-1], VDD, "n-hit")
    with pytest.raises(SearchFailed):
        decide([], VDD, "n-hit")
    masked_then_more = [run(1, 0, SETTINGS.amplitude(SETTINGS.top_charge), False), good[1]]
    with pytest.raises(SearchFailed):
        decide(masked_then_more, VDD, "n-hit")
    shifted = good[:-1] + [run(len(good), 3, 1.05 * good[-1].amp / 1.02, True)]
    with pytest.raises(SearchFailed):
        decide(shifted, VDD, "n-hit")


def bisection_runs(count):
    top = SETTINGS.amplitude(SETTINGS.top_charge)
    runs = [run(1, 0, top, True)] + [run(i + 2, 1, top / (i + 2), True) for i in range(count)]
    last = runs[-1].amp
    return runs + [run(count + 2, 2, 0.98 * last, False), run(count + 3, 3, 1.02 * last, True)]


def test_bisection_and_run_limits_just_past():
    assert decide(bisection_runs(14), VDD, "n-hit").runs == 17
    with pytest.raises(SearchFailed, match="15 bisections"):
        decide(bisection_runs(15), VDD, "n-hit")
    with pytest.raises(SearchFailed, match="limit of 20"):
        decide(bisection_runs(18), VDD, "n-hit")


def figures(runs, done=None):
    out = []
    for item in runs:
        out += [("run", item.run), ("phase", item.phase), ("amp", item.amp), ("charge", item.charge),
                ("rx_start", item.rx_start), ("rx_min", item.rx_min), ("rx_max", item.rx_max),
                ("net_start", item.net_start), ("net_min", item.net_min), ("net_max", item.net_max)]
    out.append(("done", len(runs) if done is None else done))
    return out


def test_parse_runs_round_trip_and_garbled_input():
    runs = trace(SETTINGS.amplitude(30e-15))
    assert parse_runs(figures(runs)) == runs
    with pytest.raises(SearchFailed, match="end line"):
        parse_runs(figures(runs)[:-1])
    with pytest.raises(SearchFailed):
        parse_runs(figures(runs, done=len(runs) + 1))
    missing = [item for item in figures(runs) if item != ("rx_max", runs[3].rx_max)]
    with pytest.raises(SearchFailed):
        parse_runs(missing)
    with pytest.raises(SearchFailed, match="unexpected"):
        parse_runs([("wobble", 1.0)] + figures(runs))


def record(charge, corner="tt_nominal", net="Y", load=0.0, status="flip", lower=None, upper=None,
           vector="A=0"):
    return Record("INVx1", "R", corner, "tt", VDD, 25.0, False, vector, net, "high", VDD, "NM0",
                  "N_M0_d", "n-hit", "", 0.0, "lumped", load, status, charge, None,
                  lower if lower is not None else charge, upper if upper is not None else charge,
                  0.2, 13, "0" * 64)


def test_load_inversion_respects_the_brackets():
    light = record(20.0, load=0.0, lower=19.9, upper=20.0)
    heavy_inverted = record(19.5, load=1.0, lower=19.4, upper=19.5)
    heavy_within = record(19.95, load=1.0, lower=19.8, upper=19.95)
    heavy_ok = record(25.0, load=1.0, lower=24.8, upper=25.0)
    for order in ([light, heavy_inverted], [heavy_inverted, light]):
        assert len(load_inversions(order)) == 1
    assert load_inversions([light, heavy_within]) == []
    assert load_inversions([heavy_ok, light]) == []


def test_label_mismatch_counts_each_kind():
    labels = [Label("INVx1", "R", "A=0", "Y", "n-hit", "flips"),
              Label("INVx1", "R", "A=1", "Y", "n-hit", "masked")]
    found = [record(20.0), record(None, vector="A=1", status="masked")]
    assert label_mismatches(found, labels, "tt_nominal") == []
    flipped = [record(20.0), record(20.0, vector="A=1")]
    assert len(label_mismatches(flipped, labels, "tt_nominal")) == 1
    assert len(label_mismatches(found[:1], labels, "tt_nominal")) == 1
    beyond = [record(None, status="beyond"), found[1]]
    assert len(label_mismatches(beyond, labels, "tt_nominal")) == 1
    assert len(label_mismatches(found, labels, "ss_low")) == 2


def test_result_is_the_least_flipping_amplitude_in_either_order():
    top = SETTINGS.amplitude(SETTINGS.top_charge)
    low, high = 1.000e-4, 1.005e-4
    held = 0.999e-4
    for order in ((high, low), (low, high)):
        runs = [run(1, 0, top, True), run(2, 1, held, False)]
        runs += [run(3 + i, 1, amp, True) for i, amp in enumerate(order)]
        runs += [run(5, 2, 0.98 * low, False), run(6, 3, 1.02 * low, True)]
        decision = decide(runs, VDD, "n-hit")
        assert decision.amp == low
        assert decision.lower_charge == pytest.approx(held * PER_AMP)


def test_lower_bound_is_the_greatest_held_amplitude_in_either_order():
    top = SETTINGS.amplitude(SETTINGS.top_charge)
    hi = 1.0e-4
    for order in ((0.995e-4, 0.9e-4), (0.9e-4, 0.995e-4)):
        runs = [run(1, 0, top, True), run(2, 1, hi, True)]
        runs += [run(3 + i, 1, amp, False) for i, amp in enumerate(order)]
        runs += [run(5, 2, 0.98 * hi, False), run(6, 3, 1.02 * hi, True)]
        decision = decide(runs, VDD, "n-hit")
        assert decision.lower_charge == pytest.approx(0.995e-4 * PER_AMP)
        assert decision.status == "flip"


@pytest.mark.parametrize("offset, fails", [(5e-6, False), (2e-5, True)])
def test_confirmation_amplitude_print_tolerance_just_past(offset, fails):
    runs = trace(SETTINGS.amplitude(30e-15))
    moved = runs[:-1] + [dataclasses.replace(runs[-1], amp=runs[-1].amp * (1 + offset))]
    if fails:
        with pytest.raises(SearchFailed, match="confirmation"):
            decide(moved, VDD, "n-hit")
    else:
        assert decide(moved, VDD, "n-hit").status == "flip"
