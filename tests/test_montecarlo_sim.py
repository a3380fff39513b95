import re
from dataclasses import replace

import pytest

from icspark.decks import Bench, header_text
from icspark.montecarlo import (CONFIGURATIONS, INTEGRATION, RATIO, decide_sample, draw_factors, femto, prepare,
                                sample_bench, sample_job, write_card)
from icspark.strike import parse_runs
from icspark.wire import Wire, layer_table


@pytest.fixture(scope="module")
def inverter(pool, benches, kit):
    wire = Wire(layer_table(kit)["M3"], 100.0)
    [item] = prepare(pool, benches["tt_nominal"], wire, CONFIGURATIONS["ci"][:1])
    return item


def charge_of(pool, bench, item, label, settings=INTEGRATION) -> float:
    [outcome] = pool.run([sample_job(bench, item, label, settings=settings)])
    assert outcome.ok, f"{label}: {outcome.error} (log {outcome.log})"
    decision = decide_sample(parse_runs(outcome.figures()), bench.corner.vdd, item.nominal.amp)
    assert decision.status == "flip", f"{label}: {decision.status}"
    return femto(decision.charge)


def test_both_factors_at_1_give_the_nominal_charge_within_the_search_bracket(pool, benches, kit, inverter,
                                                                               tmp_path):
    bench = benches["tt_nominal"]
    card_path, card = write_card(kit, bench.corner, tmp_path)
    own = sample_bench(bench, kit, card_path, card, tmp_path, "nominal_test", 1.0, 1.0)
    charge = charge_of(pool, own, inverter, "nominal_test")
    lower, upper = femto(inverter.nominal.lower_charge), femto(inverter.nominal.upper_charge)
    assert lower < charge <= upper * RATIO, (lower, charge, upper)


def numeric_card(text: str, tfin_n: float, tfin_p: float) -> str:
    """The card with each model's tfin written as the sample's number."""
    lines, kind = [], None
    for line in text.splitlines(keepends=True):
        model = re.match(r"\.model\s+(nmos|pmos)_", line, re.I)
        if model:
            kind = model.group(1).lower()
        elif line.lower().startswith(".model"):
            kind = None
        if kind and re.search(r"\btfin\s*=", line, re.I):
            line = re.sub(r"(\btfin\s*=\s*)\S+", lambda m: m.group(1) + repr(tfin_n if kind == "nmos" else tfin_p),
                          line, flags=re.I)
        lines.append(line)
    return "".join(lines)


def test_a_drawn_sample_lands_on_the_charge_of_a_card_written_with_its_values(pool, benches, kit, inverter,
                                                                             tmp_path):
    bench = benches["tt_nominal"]
    factors = draw_factors()
    index = max(range(len(factors)), key=lambda k: abs(factors[k][0] - 1))
    factor_n, factor_p = factors[index]

    # the product's deck for the sample
    card_path, card = write_card(kit, bench.corner, tmp_path)
    own = sample_bench(bench, kit, card_path, card, tmp_path, "drawn_test", factor_n, factor_p)
    sampled = charge_of(pool, own, inverter, "drawn_test")

    # the same values written into a copy of the card as numbers, with no parameter
    original = kit.model_card(bench.corner.process)
    written = tmp_path / "numeric.pm"
    written.write_text(numeric_card(original.read_text(), 6.5e-9 * factor_n, 6.5e-9 * factor_p))
    header = tmp_path / "numeric_header.spice"
    header.write_text(header_text(bench.corner, kit).replace(str(original), str(written)))
    assert str(written) in header.read_text()
    reference = charge_of(pool, Bench(bench.corner, header, bench.netlist, bench.flavour), inverter, "numeric_test")

    nominal_bench = sample_bench(bench, kit, card_path, card, tmp_path, "nominal_ref", 1.0, 1.0)
    nominal = charge_of(pool, nominal_bench, inverter, "nominal_ref")
    resolution = (RATIO - 1) * reference
    assert abs(sampled - reference) <= resolution, (
        f"montecarlo sample {index + 1}: {sampled:.5f} fC on the sample's card, {reference:.5f} fC on a card "
        f"written with its TFIN values")
    assert abs(reference - nominal) > 2 * resolution, (
        f"montecarlo sample {index + 1} (TFIN times {factor_n:.4f} and {factor_p:.4f}) gives {reference:.5f} fC, "
        f"no farther than twice the resolution from the nominal card's {nominal:.5f} fC")


def test_halving_the_time_steps_moves_sample_43_by_less_than_the_resolution(pool, benches, kit, inverter, tmp_path):
    # at the search's 5 ps step this sample moved by 0.06 % when the step was halved
    bench = benches["tt_nominal"]
    factor_n, factor_p = draw_factors()[42]
    card_path, card = write_card(kit, bench.corner, tmp_path)
    own = sample_bench(bench, kit, card_path, card, tmp_path, "halving_test", factor_n, factor_p)
    chosen = charge_of(pool, own, inverter, "halving_test")
    half = replace(INTEGRATION, step=INTEGRATION.step / 2, max_step=INTEGRATION.max_step / 2)
    halved = charge_of(pool, own, inverter, "halving_test", half)
    assert abs(chosen - halved) < (RATIO - 1) * halved, (
        f"sample 43: {chosen:.5f} fC at a {INTEGRATION.max_step * 1e12:g} ps largest step, {halved:.5f} fC at half")
