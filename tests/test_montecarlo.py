import math

import numpy as np
import pytest

from icspark.montecarlo import (BRACKET, MAX_WIDENINGS, RATIO, SIGMA, WIDEN, BracketSearch, MonteCarloError,
                                SampleRecord, decide_sample, draw_factors, factors_from, kept, least_and_most,
                                sensitivities, summarise, tfin_card)
from icspark.strike import SETTINGS, Run, SearchFailed

# draws

def test_the_same_seed_gives_the_same_draws():
    first, again, other = draw_factors(), draw_factors(), draw_factors(seed=2)
    assert first == again and first != other
    assert len(first) == 100
    assert all(abs(n - 1) <= 3 * SIGMA and abs(p - 1) <= 3 * SIGMA for n, p in first)
    # the two factors are drawn apart: they are not equal and not tied
    assert all(n != p for n, p in first)
    assert abs(np.corrcoef([n for n, _ in first], [p for _, p in first])[0, 1]) < 0.3


def test_a_draw_just_past_3_sigma_is_drawn_again_and_one_just_inside_is_kept():
    assert kept(0.1499999) and kept(-0.15)
    assert not kept(0.1500001) and not kept(-0.1500001)
    draws = iter([0.1500001, 0.02, -0.1499999, -0.2, 0.15, 0.01])

    def normal(mean, sigma):
        assert (mean, sigma) == (0.0, SIGMA)
        return next(draws)

    assert factors_from(normal, 2) == [(1.02, 1 - 0.1499999), (1.15, 1.01)]


# the card with TFIN as a parameter

CARD = """* a small card
.model nmos_lvt bsimcmg_va type = 1
+eot     = 1e-009          tfin    = 6.5e-009      nfin = 2
.model nmos_rvt bsimcmg_va type = 1
+tfin = 6.5e-009
.model pmos_lvt bsimcmg_va type = -1
+eot     = 1e-009          tfin    = 6.5e-009
.model pmos_rvt bsimcmg_va type = -1
+tfin=6.5e-009 eotacc = 3e-010
"""


def test_card_copy_differs_only_in_the_tfin_values():
    card = tfin_card(CARD)
    assert card.nominal == {"nmos": 6.5e-9, "pmos": 6.5e-9}
    before, after = CARD.splitlines(), card.text.splitlines()
    changed = [(a, b) for a, b in zip(before, after) if a != b]
    assert len(before) == len(after) and len(changed) == 4
    for old, new in changed:
        parameter = "{tfin_n}" if "{tfin_n}" in new else "{tfin_p}"
        assert new == old.replace("6.5e-009", parameter, 1)
    assert card.text.count("{tfin_n}") == 2 and card.text.count("{tfin_p}") == 2


# the kit's cards read 6.5 nm at tt, 7 nm at ff and 6 nm at ss
@pytest.mark.parametrize("process, tfin", [("tt", 6.5e-9), ("ff", 7e-9), ("ss", 6e-9)])
def test_the_kits_cards_hold_eight_tfin_values(kit, process, tfin):
    original = kit.model_card(process).read_text()
    card = tfin_card(original)
    assert card.text.count("{tfin_n}") == 4 and card.text.count("{tfin_p}") == 4
    assert card.nominal == {"nmos": tfin, "pmos": tfin}
    differ = [(a, b) for a, b in zip(original.splitlines(), card.text.splitlines()) if a != b]
    assert len(differ) == 8


@pytest.mark.parametrize("text, problem", [
    (CARD.replace("+tfin = 6.5e-009\n", "+nfin = 2\n"), "nmos_rvt holds 0 tfin values"),
    (CARD.replace("tfin    = 6.5e-009      nfin", "tfin = 6.5e-009 tfin = 6.5e-009 nfin"), "holds 2 tfin"),
    (CARD.replace("+tfin = 6.5e-009", "+tfin = six"), "'six', not a number"),
    (CARD.replace("+tfin = 6.5e-009", "+tfin = -6.5e-009"), "not a positive length"),
    (CARD.replace("+tfin = 6.5e-009", "+tfin = 7e-009"), "nmos models' tfin values differ"),
    ("\n".join(line for line in CARD.splitlines() if "pmos" not in line and "eotacc" not in line
               and "type = -1" not in line and "+eot     = 1e-009          tfin    = 6.5e-009" != line),
     "no pmos_"),
    ("* nothing\n", "no .model lines"),
])
def test_a_garbled_card_fails(text, problem):
    with pytest.raises(MonteCarloError, match=problem):
        tfin_card(text, "test.pm")


# the search of one sample

TOP = SETTINGS.amplitude(SETTINGS.top_charge)


NOMINAL = 2.7e-4


def drive(factor: float, nominal: float = NOMINAL) -> BracketSearch:
    """The search driven by a receiver that flips at or above factor times the nominal amplitude."""
    threshold = factor * nominal
    search = BracketSearch(TOP, nominal / BRACKET, nominal * BRACKET)
    for _ in range(60):
        if search.done:
            break
        search.taken(search.next_amp() >= threshold)
    return search


@pytest.mark.parametrize("threshold", [1.0, 1.0123, 0.99, 1.0199, 0.9804])
def test_bisection_ends_within_its_resolution_of_a_monotonic_threshold(threshold):
    search = drive(threshold)
    assert search.phase == 6 and search.widenings == 0
    assert search.low < threshold * NOMINAL <= search.high
    assert search.high <= RATIO * search.low * (1 + 1e-12)


def test_a_bracket_that_holds_no_flip_is_widened_up_to_its_limit():
    # the threshold needs exactly the last allowed widening of the upper end, then one more
    inside = BRACKET * WIDEN ** (MAX_WIDENINGS - 0.5)
    search = drive(inside)
    assert search.phase == 6 and search.widenings == MAX_WIDENINGS
    assert search.low < inside * NOMINAL <= search.high
    assert drive(BRACKET * WIDEN ** (MAX_WIDENINGS + 0.5)).phase == 7

    # and on the lower end
    below = 1 / BRACKET / WIDEN ** (MAX_WIDENINGS - 0.5)
    search = drive(below)
    assert search.phase == 6 and search.widenings == MAX_WIDENINGS
    assert search.low < below * NOMINAL <= search.high
    assert drive(1 / BRACKET / WIDEN ** (MAX_WIDENINGS + 0.5)).phase == 7


def fake_runs(threshold: float, nominal: float, vdd: float = 0.7, masked: bool = False) -> list[Run]:
    """Printed runs of a search whose receiver flips at or above threshold (A)."""
    search = BracketSearch(TOP, nominal / BRACKET, nominal * BRACKET)
    runs = []
    while not search.done:
        amp = search.next_amp()
        flipped = amp >= threshold and not masked
        low = 0.69 if masked else (0.0 if flipped else 0.5)
        runs.append(Run(len(runs) + 1, search.phase, amp, amp * 1.14e-10, vdd, low, vdd, 0.0, -0.3, 0.0))
        search.taken(flipped, not masked)
    return runs


def test_decide_sample_takes_the_result_and_its_bracket():
    nominal = 2.7e-4
    decision = decide_sample(fake_runs(nominal * 1.007, nominal), 0.7, nominal)
    assert decision.status == "flip" and decision.widenings == 0
    assert decision.lower_charge < nominal * 1.007 * 1.14e-10 <= decision.charge
    assert decision.charge <= RATIO * decision.lower_charge * (1 + 1e-9)
    assert decide_sample(fake_runs(nominal, nominal, masked=True), 0.7, nominal).status == "masked"


def test_the_lower_charge_is_the_held_runs_own_and_not_scaled_from_the_validation_pulse():
    nominal = 2.7e-4
    runs = fake_runs(nominal * 1.007, nominal)
    # the validation pulse with 0.015 % more charge per ampere than the runs near the result
    first = runs[0]
    runs[0] = Run(1, 0, first.amp, first.charge * 1.00015, *[getattr(first, name) for name in
                                                           ("rx_start", "rx_min", "rx_max", "net_start", "net_min",
                                                            "net_max")])
    decision = decide_sample(runs, 0.7, nominal)
    below = max((run for run in runs[1:-2] if run.rx_min > 0.35 and run.amp < decision.amp), key=lambda run: run.amp)
    assert decision.status == "flip" and decision.lower_charge == below.charge
    assert decision.lower_charge < decision.charge


def test_decide_sample_refuses_runs_the_search_would_not_make():
    nominal = 2.7e-4
    runs = fake_runs(nominal * 1.007, nominal)
    runs[3] = Run(4, runs[3].phase, runs[3].amp * 1.001, *[getattr(runs[3], name) for name in
                                                          ("charge", "rx_start", "rx_min", "rx_max", "net_start",
                                                           "net_min", "net_max")])
    with pytest.raises(SearchFailed, match="the search wants"):
        decide_sample(runs, 0.7, nominal)
    with pytest.raises(SearchFailed, match="stopped in phase"):
        decide_sample(fake_runs(nominal * 1.007, nominal)[:-1], 0.7, nominal)
    far = nominal * BRACKET * WIDEN ** (MAX_WIDENINGS + 0.5)
    with pytest.raises(SearchFailed, match="past the limit of 10"):
        decide_sample(fake_runs(far, nominal), 0.7, nominal)
    with pytest.raises(SearchFailed, match="no runs"):
        decide_sample([], 0.7, nominal)


# summary

def test_least_and_most_on_unequal_values_in_both_orders():
    values = [31.2, 30.4, 31.9, 30.9]
    assert least_and_most(values) == least_and_most(values[::-1]) == (30.4, 31.9)
    assert least_and_most([2.0, 1.0]) == least_and_most([1.0, 2.0]) == (1.0, 2.0)
    with pytest.raises(MonteCarloError, match="no charges"):
        least_and_most([])


def test_sensitivities_recover_known_slopes():
    factors = draw_factors()[:40]
    charges = [20.0 * (1 + 0.12 * (n - 1) + 0.05 * (p - 1)) for n, p in factors]
    fit_n, fit_p = sensitivities(factors, charges, 20.0)
    assert fit_n == pytest.approx(0.12, rel=1e-9) and fit_p == pytest.approx(0.05, rel=1e-9)
    with pytest.raises(MonteCarloError, match="too few"):
        sensitivities(factors[:2], charges[:2], 20.0)


def record(sample, kind, status, charge, factor_n=1.0, factor_p=1.0):
    return SampleRecord("cfg", sample, factor_n, factor_p, 6.5 * factor_n, 6.5 * factor_p, status, charge,
                        None if charge is None else charge * 0.9995, charge, 0, 12, "k", kind)


def points(nominal=20.0, plus_n=20.12, minus_n=19.88, plus_p=20.05, minus_p=19.95):
    return [record(0, "nominal", "flip", nominal), record(0, "nmos_plus", "flip", plus_n, 1.05),
            record(0, "nmos_minus", "flip", minus_n, 0.95), record(0, "pmos_plus", "flip", plus_p, 1.0, 1.05),
            record(0, "pmos_minus", "flip", minus_p, 1.0, 0.95)]


def test_summary_by_hand():
    samples = [record(1, "sample", "flip", 20.1, 1.01, 1.0), record(2, "sample", "flip", 19.8, 0.98, 1.02),
               record(3, "sample", "flip", 20.3, 1.02, 1.04), record(4, "sample", "unconfirmed", 20.0, 1.0, 1.0),
               record(5, "sample", "masked", None, 1.0, 1.0), record(6, "sample", "flip", 19.9, 0.99, 0.99)]
    summary = summarise(samples + points(), "cfg", 20.02, (19.9, 20.02))
    assert (summary.samples, summary.flips) == (6, 4)
    assert summary.mean_fc == pytest.approx((20.1 + 19.8 + 20.3 + 19.9) / 4)
    assert summary.min_fc == 19.8 and summary.max_fc == 20.3
    assert summary.unconfirmed == [4] and summary.masked == [5] and summary.beyond == []
    # (20.12 - 19.88) / 0.1 / 20 and (20.05 - 19.95) / 0.1 / 20
    assert summary.sensitivity_n_difference == pytest.approx(0.12)
    assert summary.sensitivity_p_difference == pytest.approx(0.05)


def test_summary_needs_every_point_and_a_nominal_inside_the_search_bracket():
    samples = [record(1, "sample", "flip", 20.1, 1.01, 1.0), record(2, "sample", "flip", 19.8, 0.98, 1.02),
               record(3, "sample", "flip", 20.3, 1.02, 1.04)]
    with pytest.raises(MonteCarloError, match="no confirmed charge at pmos_minus"):
        summarise(samples + points()[:-1], "cfg", 20.02, (19.9, 20.02))
    unconfirmed = points()
    unconfirmed[1] = record(0, "nmos_plus", "unconfirmed", 20.12, 1.05)
    with pytest.raises(MonteCarloError, match="nmos_plus"):
        summarise(samples + unconfirmed, "cfg", 20.02, (19.9, 20.02))
    # just inside the 1 % search's bracket, to the Monte Carlo search's resolution, and just past it
    summarise(samples + points(nominal=20.02 * RATIO), "cfg", 20.02, (19.9, 20.02))
    with pytest.raises(MonteCarloError, match="outside the 1 % search's bracket"):
        summarise(samples + points(nominal=20.02 * RATIO * 1.0001), "cfg", 20.02, (19.9, 20.02))
    with pytest.raises(MonteCarloError, match="outside the 1 % search's bracket"):
        summarise(samples + points(nominal=19.9), "cfg", 20.02, (19.9, 20.02))


def test_a_deck_that_fails_fails_the_stage(tmp_path, kit, benches, m3, pool):
    from icspark.montecarlo import prepare, run_samples
    from icspark.pool import Outcome
    from icspark.wire import Wire

    class Failing:
        def __init__(self, real):
            self.real = real

        def run(self, jobs, progress=None):
            if jobs and jobs[0].label.startswith("montecarlo"):
                return [Outcome(job, "k", [], "ngspice ended with code 1", None) for job in jobs]
            return self.real.run(jobs, progress)

    from icspark.montecarlo import CONFIGURATIONS

    # the states and nominal search come from the shared cache; only the sample decks fail
    prepared = prepare(Failing(pool), benches["tt_nominal"], Wire(m3, 100.0), CONFIGURATIONS["ci"][:1])
    with pytest.raises(MonteCarloError, match="6 Monte Carlo decks failed"):
        run_samples(Failing(pool), kit, benches["tt_nominal"], prepared, [(1.01, 0.99)], tmp_path / "mc")


@pytest.fixture(scope="module")
def m3(kit):
    from icspark.wire import layer_table

    return layer_table(kit)["M3"]


def test_resolution_is_far_below_the_spread():
    # 5 % of TFIN moved the charge by 0.2 to 0.65 %, so 0.05 % resolves the spread
    assert RATIO == 1.0005 and math.log(BRACKET ** 2) / math.log(RATIO) < 2 ** 7


# time steps of the decks

def inverter_item(bench, m3):
    """INVx1's configuration as prepare() leaves it, with a nominal amplitude set by hand."""
    from icspark.cells import cell as cell_named
    from icspark.montecarlo import CONFIGURATIONS, Prepared
    from icspark.strike import Decision, Load, Strike, Target
    from icspark.topology import topology
    from icspark.wire import Wire

    configuration = CONFIGURATIONS["ci"][0]
    topo = topology(bench.text(), cell_named("INVx1").full_name("R"))
    device, node = topo.terminal("Y", "n")
    target = Target("INVx1", "R", "A=0", "Y", 0.7, "high", "n-hit", device.name, node)
    strike = Strike(target, Load("ladder", wire=Wire(m3, 100.0)))
    return Prepared(configuration, target, topo, strike, Decision("flip", 12, amp=NOMINAL))


def options_lines(deck: str) -> list[str]:
    return [line for line in deck.splitlines() if line.startswith(".options")]


def test_the_sample_decks_run_at_their_own_time_steps_and_the_search_at_its_own(benches, m3):
    from icspark.montecarlo import INTEGRATION, OPTIONS, sample_job
    from icspark.strike import strike_job

    bench = benches["tt_nominal"]
    item = inverter_item(bench, m3)
    deck = sample_job(bench, item, "steps").deck
    assert INTEGRATION.max_step == 20e-12 and INTEGRATION.chgtol == 1e-21 and INTEGRATION.step == SETTINGS.step
    assert "  tran 1e-12 2.018e-09 0 2e-11" in deck.splitlines()
    assert options_lines(deck) == [".options chgtol=1e-21", ".options method=gear maxord=2", OPTIONS]
    assert OPTIONS == ".options abstol=1e-11 trtol=0.2"

    # a rerun tightens trtol on a later line, which ngspice takes over the earlier one
    rerun = sample_job(bench, item, "steps", INTEGRATION.rerun_options).deck
    assert options_lines(rerun)[-2:] == [OPTIONS, ".options trtol=0.05"]

    # the critical-charge search keeps its 5 ps step and its own tolerances
    search = strike_job(bench, item.strike, item.topo).deck
    assert SETTINGS.max_step == 5e-12 and "  tran 1e-12 2.018e-09 0 5e-12" in search.splitlines()
    assert options_lines(search) == [".options chgtol=1e-17", ".options method=gear maxord=2"]
