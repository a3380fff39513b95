import math
import re

import numpy as np
import pytest

from icspark import driver
from icspark.decks import write_kit_stage
from icspark.driver import DriverError, Linear, Network
from icspark.pool import Job, Outcome, RunError
from icspark.strike import SETTINGS, Record, Target
from icspark.wire import Layer, Wire, pi_model

VDD = 0.7
M3 = Layer("M3", 0.0145, 0.154)


def target(voltage: float, polarity: str, floating: bool = False, device: str = "MM0") -> Target:
    state = "high" if polarity == "n-hit" else "low"
    return Target("INVx1", "R", "A=0", "Y", voltage, state, polarity, device, "N_M0_d" if device else "",
                  floating)


def outcome(currents: list[float], charge: float) -> Outcome:
    lines = [f"sweep_current = {value:.9e}" for value in currents]
    lines += [f"ramp_charge = {charge:.9e}", "done = 1"]
    return Outcome(Job("", driver.EXPECTS), "key", lines)


def linear(half: float, rail: float = 0.0, intervals: int = 25) -> list[float]:
    """Currents from VDD/2 to the rail, evenly spaced."""
    return [half + (rail - half) * index / intervals for index in range(intervals + 1)]


# the rails

@pytest.mark.parametrize("polarity, rail", [("n-hit", VDD), ("p-hit", 0.0)])
def test_a_net_just_inside_its_rail_share_is_modelled(polarity, rail):
    inside = rail + (-1 if rail else 1) * 0.0699
    driver.check_target(target(inside, polarity), VDD, "tt_nominal")


@pytest.mark.parametrize("polarity, rail", [("n-hit", VDD), ("p-hit", 0.0)])
def test_a_net_just_past_its_rail_share_fails(polarity, rail):
    past = rail + (-1 if rail else 1) * 0.0701
    with pytest.raises(DriverError, match="from its rail"):
        driver.check_target(target(past, polarity), VDD, "tt_nominal")


def test_a_net_at_the_other_rail_fails():
    with pytest.raises(DriverError, match="100.0 % of VDD"):
        driver.check_target(target(0.0, "n-hit"), VDD, "tt_nominal")


@pytest.mark.parametrize("voltage", [VDD, 0.5])
def test_a_floating_net_has_no_restoring_network(voltage):
    with pytest.raises(DriverError, match="no conducting restoring network"):
        driver.check_target(target(voltage, "n-hit", floating=True), VDD, "tt_nominal")


def test_an_unstruck_net_fails():
    with pytest.raises(DriverError, match="no diffusion"):
        driver.check_target(target(VDD, "n-hit", device=""), VDD, "tt_nominal")


def test_an_unknown_polarity_fails():
    with pytest.raises(DriverError, match="polarity"):
        driver.rail_of("x-hit", VDD)


# G and C from the printed figures

def test_conductance_and_capacitance_of_an_n_hit():
    settings = driver.DRIVER
    # 2 fF over the swing, on top of the DC current of the ramp (37.5 uA on average) and the hold
    direct = 37.5e-6 * settings.ramp + 75e-6 * settings.settle
    found = driver.measured(outcome(linear(75e-6), direct + 2e-15 * 0.35), "n-hit", VDD)
    assert found == pytest.approx((75e-6 / 0.35, 2e-15))


def test_a_p_hit_gives_the_same_with_currents_reversed():
    settings = driver.DRIVER
    direct = -37.5e-6 * settings.ramp - 75e-6 * settings.settle
    found = driver.measured(outcome(linear(-75e-6), direct - 2e-15 * 0.35), "p-hit", VDD)
    assert found == pytest.approx((75e-6 / 0.35, 2e-15))


def test_a_current_that_pushes_away_from_the_rail_is_no_restoring_network():
    with pytest.raises(DriverError, match="no conducting restoring network"):
        driver.network_from(outcome(linear(-1e-9), 1e-15), target(VDD, "n-hit"), VDD, "tt_nominal")


@pytest.mark.parametrize("share, fails", [(1.51, True), (1.49, False)])
def test_a_sweep_just_past_its_current_at_half_fails(share, fails):
    half = 75e-6
    currents = linear(half)
    currents[-1] = share * half
    if fails:
        with pytest.raises(driver.SweepError, match="DC sweep reaches"):
            driver.check_sweep(currents, 1.5 * half)
    else:
        driver.check_sweep(currents, 1.5 * half)


@pytest.mark.parametrize("off, fails", [(0.501, True), (0.499, False), (-0.501, True)])
def test_a_point_just_past_the_bend_limit_fails(off, fails):
    half = 75e-6
    currents = linear(half)
    currents[12] += off * half
    found = outcome(currents, 2.4e-14)
    if fails:
        with pytest.raises(driver.SweepError, match="point 12 of 25"):
            driver.network_from(found, target(VDD, "n-hit"), VDD, "tt_nominal")
    else:
        driver.network_from(found, target(VDD, "n-hit"), VDD, "tt_nominal")


@pytest.mark.parametrize("vdd", [0.7, 0.63, 0.5])
@pytest.mark.parametrize("polarity", ["n-hit", "p-hit"])
@pytest.mark.parametrize("intervals", [25, 24])
def test_the_sweep_stops_half_a_step_past_the_rail(vdd, polarity, intervals):
    settings = driver.DriverSettings(sweep_intervals=intervals)
    values = driver.control_values(vdd, polarity, settings)
    half, stop, step = (float(values[name]) for name in ("half", "sweep_stop", "sweep_step"))
    rail = driver.rail_of(polarity, vdd)
    points = [half + index * step for index in range(intervals + 2)]
    kept = [point for point in points if (point - stop) * step <= 0]
    # the step is written to ten digits, so the last point may miss the rail by a few tens of picovolts
    assert len(kept) == intervals + 1 and kept[-1] == pytest.approx(rail, abs=1e-9)


def test_a_steep_leakage_curve_is_no_bad_point():
    # a decade every two steps, steeper than any subthreshold slope at these steps
    half = 2.4e-7
    currents = [half * 10 ** (-index / 2) for index in range(26)]
    driver.network_from(outcome(currents, 1e-16 + half * driver.DRIVER.settle), target(VDD, "n-hit"), VDD,
                        "tt_nominal")


def test_a_missing_figure_fails():
    lines = [f"sweep_current = {value:.9e}" for value in linear(75e-6)] + ["done = 1"]
    with pytest.raises(RunError, match="ramp_charge"):
        driver.measured(Outcome(Job("", driver.EXPECTS), "key", lines), "n-hit", VDD)


def test_a_sweep_of_the_wrong_length_fails():
    with pytest.raises(RunError, match="24 sweep currents, expected 26"):
        driver.measured(outcome(linear(75e-6, intervals=23), 1e-14), "n-hit", VDD)


def test_a_garbled_line_fails():
    found = Outcome(Job("", driver.EXPECTS), "key", ["sweep_current = lots"])
    with pytest.raises(RunError):
        driver.measured(found, "n-hit", VDD)


def test_a_failed_run_fails():
    with pytest.raises(RunError, match="stopped"):
        driver.measured(Outcome(Job("", driver.EXPECTS), "key", error="stopped"), "n-hit", VDD)


# the linear network's response

def single_rc(g: float, c: float, times: np.ndarray) -> np.ndarray:
    """Closed form of C v' = -G v + exp(-t/tau_f) - exp(-t/tau_r), v(0) = 0."""
    tau = c / g
    def part(decay):
        return (np.exp(-times / decay) - np.exp(-times / tau)) / (c * (1 / tau - 1 / decay))
    return part(SETTINGS.tau_f) - part(SETTINGS.tau_r)


@pytest.mark.parametrize("g, c", [(214e-6, 0.8e-15), (15e-6, 0.1e-15), (20e-6, 5e-15), (1e-6, 50e-15)])
def test_single_node_response_against_its_closed_form(g, c):
    times = np.linspace(0, 1.5e-9, 3001)
    assert driver.unit_response(Linear(g, c), times) == pytest.approx(single_rc(g, c, times), rel=1e-9, abs=1e-3)
    dense = np.linspace(0, SETTINGS.tstop - SETTINGS.t0, 400001)
    expected = VDD / 2 / single_rc(g, c, dense).max() * driver.pulse_integral()
    assert driver.predicted_charge(Linear(g, c), VDD) == pytest.approx(expected, rel=1e-7)


def test_time_constant_equal_to_a_pulse_constant_is_continuous():
    g = 100e-6
    at = driver.peak_response(Linear(g, SETTINGS.tau_r * g))[1]
    near = driver.peak_response(Linear(g, SETTINGS.tau_r * g * (1 + 1e-7)))[1]
    assert at == pytest.approx(near, rel=1e-6)


def integrate(network: Linear, step: float, stop: float) -> tuple[float, float]:
    """Fourth-order Runge-Kutta of the network's equations: the peak of the observed node."""
    a, b, observed = network.matrices()

    def slope_at(t, x):
        return a @ x + b * (math.exp(-t / SETTINGS.tau_f) - math.exp(-t / SETTINGS.tau_r))

    x, t, best = np.zeros(len(b)), 0.0, 0.0
    while t < stop:
        k1 = slope_at(t, x)
        k2 = slope_at(t + step / 2, x + step / 2 * k1)
        k3 = slope_at(t + step / 2, x + step / 2 * k2)
        k4 = slope_at(t + step, x + step * k3)
        x, t = x + step / 6 * (k1 + 2 * k2 + 2 * k3 + k4), t + step
        best = max(best, x[observed])
    return best


def test_pi_network_against_a_numerical_solution_and_its_halved_step():
    pi = pi_model(Wire(M3, 300.0))
    network = Linear(214e-6, 0.25e-15 + pi.c_near_f, pi.r_ohm, pi.c_far_f + 0.57e-15)
    _, height = driver.peak_response(network)
    coarse = integrate(network, 0.2e-12, 1e-9)
    fine = integrate(network, 0.1e-12, 1e-9)
    assert abs(fine - coarse) < 1e-6 * fine
    assert height == pytest.approx(fine, rel=1e-5)
    # the wire's resistance lowers and delays the far node
    assert height < driver.peak_response(Linear(network.g, network.c_near + network.c_far))[1]


def test_the_far_node_is_observed_on_a_wire():
    """The two-node equations written out here, not taken from the network's own matrices."""
    pi = pi_model(Wire(M3, 300.0))
    g, near, r, far = 214e-6, 0.24e-15 + pi.c_near_f, pi.r_ohm, pi.c_far_f + 0.57e-15
    step, t, v1, v2 = 0.05e-12, 0.0, 0.0, 0.0
    peaks = {"near": (0.0, 0.0), "far": (0.0, 0.0)}
    while t < 1.5e-9:
        strike = math.exp(-t / SETTINGS.tau_f) - math.exp(-t / SETTINGS.tau_r)
        through = (v1 - v2) / r
        v1, v2, t = v1 + step * (strike - g * v1 - through) / near, v2 + step * through / far, t + step
        for name, value in (("near", v1), ("far", v2)):
            if value > peaks[name][1]:
                peaks[name] = (t, value)
    when, height = driver.peak_response(Linear(g, near, r, far))
    assert height == pytest.approx(peaks["far"][1], rel=2e-3)
    assert when == pytest.approx(peaks["far"][0], abs=1e-12)
    assert peaks["far"][0] > peaks["near"][0] and peaks["far"][1] < peaks["near"][1]


def test_pulse_integral_is_the_search_conversion():
    assert driver.pulse_integral() == pytest.approx(SETTINGS.tau_f - SETTINGS.tau_r, rel=1e-4)
    times = np.linspace(0, SETTINGS.tstop - SETTINGS.t0, 200001)
    pulse = np.exp(-times / SETTINGS.tau_f) - np.exp(-times / SETTINGS.tau_r)
    area = float(((pulse[1:] + pulse[:-1]) / 2 * np.diff(times)).sum())
    assert driver.pulse_integral() == pytest.approx(area, rel=1e-6)


@pytest.mark.parametrize("elements", [(0.0, 1e-15), (1e-4, -1e-15), (1e-4, 1e-15, 100.0, None),
                                      (1e-4, 1e-15, None, 1e-15), (float("nan"), 1e-15)])
def test_a_network_with_a_bad_element_fails(elements):
    with pytest.raises(DriverError):
        Linear(*elements)


# picks

@pytest.mark.parametrize("ratios, expected", [([0.5, 1.9], 0.5), ([1.9, 0.5], 0.5),
                                              ([0.6, 1.9], 1.9), ([1.9, 0.6], 1.9),
                                              ([0.9, 0.8], 0.8), ([0.8, 0.9], 0.8)])
def test_worst_is_farthest_from_one_either_way(ratios, expected):
    assert driver.worst(ratios) == expected


@pytest.mark.parametrize("ratios", [[0.5, 2.0], [2.0, 0.5]])
def test_an_exact_tie_picks_the_prediction_that_is_too_low(ratios):
    assert driver.worst(ratios) == 0.5


@pytest.mark.parametrize("ratios", [[], [0.0], [-1.0], [float("nan")], [1.0, float("inf")]])
def test_worst_of_no_or_bad_ratios_fails(ratios):
    with pytest.raises(ValueError):
        driver.worst(ratios)


@pytest.mark.parametrize("values, expected", [([3.0, 1.0, 2.0], 2.0), ([1.0, 2.0, 3.0], 2.0),
                                              ([4.0, 1.0], 2.5), ([1.0, 4.0], 2.5)])
def test_median_in_both_orders(values, expected):
    assert driver.median(values) == expected


def test_median_of_nothing_fails():
    with pytest.raises(ValueError):
        driver.median([])


@pytest.mark.parametrize("points", [[(0.0, 1.0), (1.0, 3.0), (3.0, 6.0)], [(3.0, 6.0), (1.0, 3.0), (0.0, 1.0)]])
def test_slope_is_least_squares_in_any_order(points):
    assert driver.slope(points) == pytest.approx(69 / 42)


@pytest.mark.parametrize("points", [[(0.0, 19.8, 20.0), (1.0, 20.0, 20.2), (3.0, 20.0, 20.2)],
                                    [(3.0, 20.0, 20.2), (1.0, 20.0, 20.2), (0.0, 19.8, 20.0)]])
def test_slope_range_over_the_brackets_in_any_order(points):
    # weights -4/14, -1/14 and 5/14 at 0, 1 and 3 fF
    least, greatest = driver.slope_range(points)
    assert least == pytest.approx((-4 * 20.0 - 1 * 20.2 + 5 * 20.0) / 14)
    assert greatest == pytest.approx((-4 * 19.8 - 1 * 20.0 + 5 * 20.2) / 14)


def test_a_bracket_that_runs_backwards_fails():
    with pytest.raises(ValueError, match="backwards"):
        driver.slope_range([(0.0, 20.0, 19.0), (3.0, 20.0, 21.0)])


def test_a_slope_whose_range_holds_zero_is_not_resolved():
    row = driver.Row("BUFx8", "R", "tt_nominal", VDD, "A=0", "Y", "output", "n-hit", "lumped", "", 0.0, 0.0,
                     "flip", searched_slope_low=-0.3, searched_slope_high=0.3)
    assert not driver.resolved(row)
    row.searched_slope_low = 0.01
    assert driver.resolved(row)
    row.searched_slope_low, row.searched_slope_high = -0.5, -0.01
    assert driver.resolved(row)


def test_slope_of_one_abscissa_fails():
    with pytest.raises(ValueError):
        driver.slope([(1.0, 2.0), (1.0, 3.0)])


# rows and summary

def record(net: str = "Y", load: float = 0.0, model: str = "lumped", length: float = 0.0,
           status: str = "flip", charge: float | None = 20.0, vector: str = "A=0", corner: str = "tt_nominal",
           cell_name: str = "INVx1") -> Record:
    return Record(cell_name, "R", corner, "tt", VDD, 25.0, False, vector, net, "high", VDD, "MM0", "N_M0_d",
                  "n-hit", "M3" if model != "lumped" else "", length, model, load, status, charge,
                  None, None if charge is None else charge / 1.01, charge, None, 10, "hash")


NETWORK = Network(214e-6, 0.8e-15, "net")
RECEIVERS = {("R", "tt_nominal", "n-hit"): 0.57e-15}


def test_internal_net_ignores_the_output_load_and_wire():
    bare = driver.linear_for(record(net="net4", cell_name="BUFx8"), NETWORK, RECEIVERS, {"M3": M3})
    wired = driver.linear_for(record(net="net4", cell_name="BUFx8", model="pi", length=300.0), NETWORK,
                              RECEIVERS, {"M3": M3})
    assert bare == wired == Linear(NETWORK.g, NETWORK.c)


def test_output_adds_its_lumped_load():
    assert driver.linear_for(record(load=3.0), NETWORK, RECEIVERS, {}).c_near == pytest.approx(3.8e-15)


def test_output_on_a_wire_splits_the_receiver_to_the_far_node():
    pi = pi_model(Wire(M3, 100.0))
    found = driver.linear_for(record(model="ladder", length=100.0), NETWORK, RECEIVERS, {"M3": M3})
    assert found.c_near == pytest.approx(0.23e-15 + pi.c_near_f)
    assert found.c_far == pytest.approx(0.57e-15 + pi.c_far_f)
    assert found.r == pi.r_ohm


def test_output_on_a_wire_without_its_receiver_fails():
    with pytest.raises(DriverError, match="no receiver"):
        driver.linear_for(record(model="pi", length=100.0), NETWORK, {}, {"M3": M3})
    with pytest.raises(DriverError, match="own net"):
        driver.linear_for(record(model="pi", length=100.0), NETWORK,
                          {("R", "tt_nominal", "n-hit"): 0.9e-15}, {"M3": M3})


def key(found: Record) -> tuple:
    return driver.network_key(found)


def test_rows_carry_slopes_only_where_the_three_loads_flip():
    records = [record(load=load, charge=20.0 + load) for load in (0.0, 1.0, 3.0)]
    records += [record(vector="A=1", load=load, charge=20.0 + load) for load in (0.0, 1.0)]
    records += [record(net="net4", cell_name="BUFx8", charge=30.0)]
    networks = {key(r): NETWORK for r in records}
    rows = driver.prediction_rows(records, networks, RECEIVERS, {"M3": M3})
    full = [row for row in rows if row.vector == "A=0" and row.net == "Y"]
    assert len(full) == 3 and all(row.searched_slope == pytest.approx(1.0) for row in full)
    assert all(row.searched_slope_low < 1.0 < row.searched_slope_high for row in full)
    assert all(0 < row.predicted_slope < 1 for row in full)
    assert all(row.searched_slope is None for row in rows if row.vector == "A=1" or row.kind == "internal")
    assert {row.kind for row in rows} == {"output", "internal"}


def test_a_net_not_modelled_keeps_its_row_and_reason():
    found = record()
    rows = driver.prediction_rows([found], {key(found): DriverError("rests at 0.5 V")}, RECEIVERS, {})
    (row,) = rows
    assert (row.predicted_fc, row.ratio, row.reason) == (None, None, "rests at 0.5 V")


def test_a_configuration_with_no_network_measured_fails():
    with pytest.raises(DriverError, match="no network"):
        driver.prediction_rows([record()], {}, RECEIVERS, {})


def test_masked_and_unstruck_records():
    masked, unstruck = record(status="masked", charge=None), record(vector="A=1", status="unstruck", charge=None)
    rows = driver.prediction_rows([masked, unstruck], {key(masked): NETWORK}, RECEIVERS, {})
    (row,) = rows
    assert row.status == "masked" and row.predicted_fc and row.ratio is None


def test_summary_keeps_outputs_and_internal_nets_apart_and_names_the_worst():
    records = [record(charge=charge, vector=vector) for charge, vector in ((15.0, "A=0"), (40.0, "A=1"))]
    records.append(record(net="net4", cell_name="INVx1", charge=100.0))
    networks = {key(r): NETWORK for r in records}
    rows = driver.prediction_rows(records, networks, RECEIVERS, {})
    found = {entry["kind"]: entry for entry in driver.summary(rows)}
    predicted = rows[0].predicted_fc
    assert found["output"]["configurations"] == 2
    assert found["output"]["worst_ratio"] == pytest.approx(predicted / 40.0, rel=1e-5)
    assert found["output"]["worst_configuration"].startswith("A=1 Y")
    assert found["internal"]["median_ratio"] == pytest.approx(predicted / 100.0, rel=1e-3)


def test_plots_and_summary_lines(tmp_path):
    records = [record(load=load, charge=20.0 + load) for load in (0.0, 1.0, 3.0)]
    records.append(record(net="net4", cell_name="BUFx8", charge=30.0, corner="ss_low"))
    networks = {key(r): NETWORK for r in records}
    rows = driver.prediction_rows(records, networks, RECEIVERS, {})
    curves = driver.load_curves(rows, networks)
    assert [curve["label"] for curve in curves] == ["INVx1 A=0 n-hit"]
    assert [x for x, _ in curves[0]["points"]] == [0.0, 1.0, 3.0]
    driver.write_plots(rows, curves, tmp_path)
    assert {path.name for path in tmp_path.iterdir()} == {"driver_charge.png", "driver_load.png"}
    lines = driver.summary_lines(driver.summary(rows))
    assert lines[0].startswith("INVx1     R  tt_nominal  output median")
    assert lines[1].startswith("BUFx8     R  ss_low      output none, internal median 0.69")


def test_no_rows_write_no_plots(tmp_path):
    driver.write_plots([], [], tmp_path)
    assert list(tmp_path.iterdir()) == []


class CannedPool:
    """Answers each job with a sweep of as many steps as its deck asks for, one bad point on the first
    sweep of a label named in glitch, or a failure for a label that holds fail."""
    def __init__(self, fail: str = "", glitch: str = "", again: bool = False):
        self.fail, self.glitch, self.again = fail, glitch, again
        self.labels = []

    def run(self, jobs, progress=None):
        found = []
        for job in jobs:
            first = job.label not in self.labels
            self.labels.append(job.label)
            start, stop, step = (float(word) for word in re.search(r"^dc vforce (\S+) (\S+) (\S+)$", job.deck,
                                                                      re.M).groups())
            intervals = round((stop - start) / step - 0.5)
            if self.fail and self.fail in job.label:
                found.append(Outcome(job, "key", error="stopped"))
            elif "receiver" in job.label:
                found.append(outcome(linear(1e-12, intervals=intervals), 0.57e-15 * 0.35))
            else:
                currents = linear(75e-6, intervals=intervals)
                if self.glitch and self.glitch in job.label and (first or self.again):
                    currents[1] = -0.385
                direct = 37.5e-6 * driver.DRIVER.ramp + 75e-6 * driver.DRIVER.settle
                found.append(outcome(currents, direct + 0.8e-15 * 0.35))
        return found


@pytest.fixture
def bench(kit, corners, tmp_path):
    # a kit stage of its own, because the shared one in build/kit holds every cell
    (found,) = write_kit_stage(kit, [c for c in corners if c.name == "tt_nominal"], ("INVx1", "BUFx8"), "R",
                               tmp_path / "kit")
    return found


def test_networks_once_per_net_and_the_receiver_only_for_a_wire(bench):
    records = [record(load=load) for load in (0.0, 1.0, 3.0)]
    pool = CannedPool()
    networks, receivers, failures = driver.measure_networks(pool, bench, records)
    assert (len(pool.labels), receivers, failures) == (1, {}, [])
    assert networks[key(records[0])].c == pytest.approx(0.8e-15)

    pool = CannedPool()
    networks, receivers, failures = driver.measure_networks(pool, bench, records + [record(model="pi", length=100.0)])
    assert len(pool.labels) == 2 and receivers[("R", "tt_nominal", "n-hit")] == pytest.approx(0.57e-15)


def test_a_bad_sweep_runs_once_more_on_other_voltages(bench):
    pool = CannedPool(glitch="driver INVx1")
    networks, _, failures = driver.measure_networks(pool, bench, [record()])
    assert failures == [] and len(pool.labels) == 2
    assert networks[key(record())].c == pytest.approx(0.8e-15, rel=1e-3)

    pool = CannedPool(glitch="driver INVx1", again=True)
    networks, _, failures = driver.measure_networks(pool, bench, [record()])
    assert len(pool.labels) == 2 and "DC sweep reaches" in failures[0].error
    assert "the driver run failed" in str(networks[key(record())])


def test_a_floating_net_runs_no_deck_and_a_failed_run_is_a_failure(bench):
    floating = record()
    floating.floating = True
    pool = CannedPool()
    networks, _, failures = driver.measure_networks(pool, bench, [floating])
    assert pool.labels == [] and failures == []
    assert "no conducting restoring network" in str(networks[key(floating)])

    pool = CannedPool(fail="driver INVx1")
    networks, _, failures = driver.measure_networks(pool, bench, [record()])
    assert [failure.error for failure in failures] == ["stopped"]
    rows = driver.prediction_rows([record()], networks, RECEIVERS, {})
    assert rows[0].predicted_fc is None and "the driver run failed" in rows[0].reason


def test_time_constants_by_hand():
    assert Linear(200e-6, 1e-15).time_constant == pytest.approx(5e-12)
    g, c1, r, c2 = 200e-6, 2e-15, 2000.0, 10e-15
    trace = -(g + 1 / r) / c1 - 1 / (r * c2)
    determinant = g / (r * c1 * c2)
    slowest = (trace + math.sqrt(trace ** 2 - 4 * determinant)) / 2
    assert Linear(g, c1, r, c2).time_constant == pytest.approx(-1 / slowest)


def test_summary_medians_take_resolved_slopes_only():
    records = [record(load=load, charge=20.0 + load) for load in (0.0, 1.0, 3.0)]
    # a flat configuration whose brackets hold a slope of either sign
    records += [record(vector="A=1", load=load, charge=30.0) for load in (0.0, 1.0, 3.0)]
    rows = driver.prediction_rows(records, {key(r): NETWORK for r in records}, RECEIVERS, {})
    (entry,) = driver.summary(rows)
    assert (entry["slopes"], entry["resolved_slopes"]) == (2, 1)
    assert entry["median_searched_slope"] == pytest.approx(1.0)
