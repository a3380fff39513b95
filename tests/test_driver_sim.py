import dataclasses
import math
import re
from pathlib import Path

import pytest

from icspark import driver
from icspark.cells import cell
from icspark.decks import fill, number
from icspark.pool import Job
from icspark.strike import SETTINGS, decide, parse_runs, state_job, targets_from_states
from icspark.topology import topology

ROOT = Path(__file__).resolve().parent.parent
SAMPLE_LIBERTY = ROOT / "samples" / "icspark_R_tt_nominal.lib"


@pytest.fixture(scope="module")
def inverter(pool, benches):
    """INVx1 R at tt_nominal, A = 0, Y struck as an n-hit, with its measured network."""
    bench = benches["tt_nominal"]
    inv = cell("INVx1")
    topo = topology(bench.text(), inv.full_name("R"))
    job, names = state_job(bench, inv, {"A": 0}, topo)
    (outcome,) = pool.run([job])
    (target,) = [t for t in targets_from_states(bench, inv, {"A": 0}, topo, outcome, names) if t.net == "Y"]
    assert target.polarity == "n-hit"
    (measured,) = pool.run([driver.network_job(bench, target, topo)])
    network = driver.network_from(measured, target, bench.corner.vdd, bench.corner.name)
    return bench, target, topo, network


def with_control(deck: str, control: str) -> str:
    head = deck[:deck.index(".control")]
    return head + control + "\n.end\n"


def run_figures(pool, deck: str, expects: tuple[str, ...]) -> dict:
    (outcome,) = pool.run([Job(deck, expects, "driver check")])
    assert outcome.ok, outcome.error
    return dict(outcome.figures())


def test_prediction_against_the_search_on_the_linear_network(pool, inverter):
    """A resistor 1/G to VDD and a capacitor C, struck and searched by the project's own bisection.
    This shares G and C, so it checks the pulse integral and the solver."""
    bench, _, _, network = inverter
    vdd = bench.corner.vdd
    settings = SETTINGS
    control = fill("control/search.sp",
                   step=number(settings.step), max_step=number(settings.max_step),
                   tstop=number(settings.tstop), max_points=settings.point_bound(settings.tstop),
                   vdd=number(vdd), t0=number(settings.t0), struck_node="node",
                   move_fraction=number(settings.move_fraction),
                   floor_amp=number(settings.amplitude(settings.floor_charge)),
                   top_amp=number(settings.amplitude(settings.top_charge)),
                   ratio=number(settings.ratio), max_bisections=settings.max_bisections,
                   confirm_low=number(settings.confirm_low), confirm_high=number(settings.confirm_high))
    deck = "\n".join([
        "* icspark driver check: the linear network of INVx1 A=0 Y n-hit tt_nominal",
        f".param vdd={number(vdd)}",
        ".param amp=0",
        ".options chgtol=1e-17",
        ".options method=gear maxord=2",
        "vdd vdd 0 {vdd}",
        f"rrestore vdd node {number(1 / network.g)}",
        f"cnode node 0 {number(network.c)}",
        "erx rx_out 0 node 0 1",
        f"istrike strike_source 0 EXP(0 {{amp}} {number(settings.t0)} {number(settings.tau_r)} "
        f"{number(settings.t0)} {number(settings.tau_f)})",
        "vsense node strike_source 0",
        f"vmark strike_mark 0 PWL(0 0 {number(settings.t0)} 0 {number(settings.t0 + settings.step)} 1)",
        "rmark strike_mark 0 1e9",
        control, ".end", ""])
    (outcome,) = pool.run([Job(deck, ("done",), "driver check rc")])
    assert outcome.ok, outcome.error
    decision = decide(parse_runs(outcome.figures()), vdd, "n-hit", settings)
    assert decision.status == "flip"
    predicted = driver.predicted_charge(driver.Linear(network.g, network.c), vdd)
    # the search's charge is the least that flips, at most 1 % above the threshold
    assert 0.995 < decision.charge / predicted < 1.015, (decision.charge, predicted)


def test_conductance_against_a_dc_sweep_of_the_forced_net(pool, inverter):
    bench, target, topo, network = inverter
    vdd = bench.corner.vdd
    control = "\n".join([".control", "set num_threads=1", "set numdgt=9",
                         f"dc vforce 0 {number(vdd)} {number(vdd / 100)}",
                         "let swept = i(vforce)", "let at_half = swept[50]", "print at_half",
                         "let done = 1", "print done", ".endc"])
    deck = with_control(driver.network_job(bench, target, topo).deck, control)
    current = run_figures(pool, deck, ("at_half", "done"))["at_half"]
    # INVx1's pull-up holds about 75 uA at VDD/2, 215 uS
    assert network.g * vdd / 2 == pytest.approx(current, rel=1e-3)
    assert 150e-6 < network.g < 300e-6


def test_added_load_reads_as_its_own_capacitance(pool, inverter):
    bench, target, topo, network = inverter
    deck = driver.network_job(bench, target, topo).deck.replace("\nvforce ", "\ncadded out 0 3f\nvforce ", 1)
    assert "cadded" in deck
    (outcome,) = pool.run([Job(deck, driver.EXPECTS, "driver check 3 fF")])
    loaded = driver.network_from(outcome, target, bench.corner.vdd, bench.corner.name)
    assert loaded.g == pytest.approx(network.g, rel=1e-6)
    assert (loaded.c - network.c) == pytest.approx(3e-15, rel=0.02)


def liberty_pin_capacitance(path: Path, cell_name: str, pin: str) -> float:
    text = path.read_text()
    start = text.index(f"cell ({cell_name})")
    block = text[text.index(f"pin ({pin})", start):]
    return float(re.search(r"^\s*capacitance : ([0-9.eE+-]+);", block, re.M).group(1)) * 1e-15


def test_capacitance_against_the_liberty_pin_and_the_own_net(pool, inverter):
    """At this point the time constant is short against the pulse, so a wrong C barely moves the
    prediction, and C is checked on its own: the receiver's pin capacitance in the project's Liberty
    plus the cell's own net by small-signal capacitance, against the forced ramp with the receiver."""
    bench, target, topo, network = inverter
    (outcome,) = pool.run([driver.small_signal_job(bench, target, topo, 36, receiver=False)])
    own = driver.small_signal_capacitance(outcome, 36)
    pin = liberty_pin_capacitance(SAMPLE_LIBERTY, "INVx1_ASAP7_75t_R", "A")
    assert 0.1e-15 < own < 0.6e-15
    assert network.c == pytest.approx(own + pin, rel=0.25), (network.c, own, pin)


def test_slope_against_a_hand_calculation(inverter):
    """Expanding the first-order low-pass about the pulse's peak gives the node's peak as
    p* - p''tau^2/2 + p'''tau^3/3 per ampere over G, with tau = C/G."""
    bench, _, _, network = inverter
    vdd = bench.corner.vdd
    tau_f, tau_r = SETTINGS.tau_f, SETTINGS.tau_r
    peak = math.log(tau_f / tau_r) / (1 / tau_r - 1 / tau_f)
    fall, rise = math.exp(-peak / tau_f), math.exp(-peak / tau_r)
    height = fall - rise
    second = fall / tau_f ** 2 - rise / tau_r ** 2
    third = -fall / tau_f ** 3 + rise / tau_r ** 3
    charges = []
    for load in driver.SLOPE_LOADS_FF:
        tau = (network.c + load * 1e-15) / network.g
        reached = (height + second * tau ** 2 / 2 - third * tau ** 3 / 3) / network.g
        charges.append(vdd / 2 / reached * (tau_f - tau_r) * 1e15)
    by_hand = driver.slope(list(zip(driver.SLOPE_LOADS_FF, charges)))
    predicted = [driver.predicted_charge(driver.Linear(network.g, network.c + load * 1e-15), vdd) * 1e15
                 for load in driver.SLOPE_LOADS_FF]
    model = driver.slope(list(zip(driver.SLOPE_LOADS_FF, predicted)))
    assert model == pytest.approx(by_hand, rel=0.05), (model, by_hand)
    assert predicted[0] == pytest.approx(charges[0], rel=0.005)


def test_the_hold_reaches_the_small_signal_charge(pool, inverter):
    """The receiver settles slowly at its switching point: a short hold misses part of the charge
    that the small-signal capacitance integrated over the swing holds."""
    bench, target, topo, network = inverter
    (outcome,) = pool.run([driver.small_signal_job(bench, target, topo, 140)])
    small_signal = driver.small_signal_capacitance(outcome, 140)
    assert network.c == pytest.approx(small_signal, rel=0.01)
    short = dataclasses.replace(driver.DRIVER, settle=20e-12)
    (outcome,) = pool.run([driver.network_job(bench, target, topo, short)])
    assert driver.network_from(outcome, target, bench.corner.vdd, bench.corner.name, short).c < 0.97 * small_signal


def test_halved_step_moves_the_capacitance_little(pool, inverter):
    bench, target, topo, network = inverter
    halved = dataclasses.replace(driver.DRIVER, max_step=driver.DRIVER.max_step / 2,
                                 step=driver.DRIVER.step / 2)
    (outcome,) = pool.run([driver.network_job(bench, target, topo, halved)])
    finer = driver.network_from(outcome, target, bench.corner.vdd, bench.corner.name, halved)
    assert finer.g == pytest.approx(network.g, rel=1e-6)
    assert finer.c == pytest.approx(network.c, rel=0.005)


def test_study_prints_each_variant_of_a_net(tmp_path, capsys):
    from icspark import driverstudy

    assert driverstudy.main(["--build", str(tmp_path), "--jobs", "1", "--points", "10", "--net", "INVx1:Y"]) == 0
    lines = [line for line in capsys.readouterr().out.splitlines() if line.startswith("INVx1")]
    (line,) = lines
    values = [float(word) for word in line.split()[3:]]
    assert len(values) == len(driverstudy.VARIANTS) + 1
    # the 20 ps hold reads low, the other holds and steps lie within a few percent of each other, and
    # ten small-signal points overshoot the receiver's sharp peak at VDD/2
    held = [values[0], *values[2:5]]
    assert values[1] < min(held) and max(held) / min(held) < 1.03 and values[5] > max(held)


def test_study_refuses_an_unknown_net(capsys):
    from icspark import driverstudy

    with pytest.raises(SystemExit):
        driverstudy.main(["--net", "nokit:Y"])
