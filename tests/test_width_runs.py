import hashlib
import re

import pytest

from icspark.cells import cell
from icspark.corners import corner_by_name
from icspark.decks import number, write_kit_stage
from icspark.pool import Outcome
from icspark.strike import SETTINGS, Load, Strike, Target, search, width_job
from icspark.topology import topology
from icspark.wire import Wire, layer_table

INV_Y = ("INVx1", "A=0", "Y")
# critical amplitudes of the stand-in searches, in A
LADDER_AMP = 41.5e-6
PI_AMP = 42.3e-6


@pytest.fixture
def bench(tmp_path, kit, corners):
    (found,) = write_kit_stage(kit, [corner_by_name(corners, "tt_nominal")], ("INVx1",), "R", tmp_path / "kit")
    return found


@pytest.fixture
def wire(kit):
    return Wire(layer_table(kit)["M3"], 100.0)


def width_runs(deck):
    """Each width run of a deck as (tag, amplitude written to alterparam, amplitude written to let)."""
    runs = re.findall(r"^alterparam amp = (\S+)\nreset\nstop after \d+\ntran .*\nlet (\w+)_amp = (\S+)$", deck, re.M)
    return [(tag, set_amp, let_amp) for set_amp, tag, let_amp in runs]


def test_width_runs_are_at_two_and_one_point_two_times_the_ladders_amplitude(bench, wire):
    inverter = cell("INVx1")
    topo = topology(bench.text(), inverter.full_name("R"))
    target = Target("INVx1", "R", "A=0", "Y", 0.7, "high", "n-hit", "NM0", "N_M0_d")
    for model in ("ladder", "pi"):
        job = width_job(bench, Strike(target, Load(model, wire=wire)), topo, LADDER_AMP)
        assert width_runs(job.deck) == [("gated", "8.3e-05", "8.3e-05"), ("reported", "4.98e-05", "4.98e-05")]
        assert number(2.0 * LADDER_AMP) == "8.3e-05" and number(1.2 * LADDER_AMP) == "4.98e-05"
        assert job.expects == ("gated_amp", "gated_start", "gated_cross1", "gated_cross2",
                               "reported_amp", "reported_start", "reported_cross1", "reported_cross2", "done")


# a stand-in pool for one search of INVx1's Y at A = 0 through a wire

def width_ps(model, amp):
    """The receiver input's time beyond VDD/2, growing with the strike's amplitude."""
    return (100.0 if model == "ladder" else 97.0) * amp / LADDER_AMP


class SearchPool:
    def __init__(self, vdd):
        self.vdd = vdd
        self.widths = []

    def run(self, jobs, progress=None):
        outcomes = []
        for job in jobs:
            kind = job.label.split()[0]
            lines = getattr(self, kind)(job)
            outcomes.append(Outcome(job, hashlib.sha256(job.deck.encode()).hexdigest(), lines + ["done = 5"
                                    if kind == "strike" else "done = 1"]))
        return outcomes

    def states(self, job):
        high = job.label.endswith("A=0")
        return [f"rx_level = {0.0 if high else self.vdd}", f"v_y = {self.vdd if high else 0.0}"]

    def strike(self, job):
        # validation, a flip at the critical amplitude, a hold below it, then the confirmations
        amp = LADDER_AMP if job.label.endswith("ladder") else PI_AMP
        top = SETTINGS.amplitude(SETTINGS.top_charge)
        runs = [(0, top, True), (1, amp, True), (1, amp / 1.005, False), (2, 0.98 * amp, False),
                (3, 1.02 * amp, True)]
        lines = []
        for count, (phase, level, flipped) in enumerate(runs, 1):
            figures = {"run": count, "phase": phase, "amp": level, "charge": level * (SETTINGS.tau_f - SETTINGS.tau_r),
                       "rx_start": 0.0, "rx_min": 0.0, "rx_max": self.vdd if flipped else 0.1 * self.vdd,
                       "net_start": self.vdd, "net_min": 0.2, "net_max": self.vdd}
            lines += [f"{name} = {value!r}" for name, value in figures.items()]
        return lines

    def width(self, job):
        model = job.label.split()[-1]
        lines = []
        for tag, amp, _ in width_runs(job.deck):
            start = SETTINGS.t0 + 10e-12
            self.widths.append((model, tag, float(amp)))
            lines += [f"{tag}_amp = {amp}", f"{tag}_start = {self.vdd}", f"{tag}_cross1 = {start!r}",
                      f"{tag}_cross2 = {start + width_ps(model, float(amp)) * 1e-12!r}"]
        return lines


def test_width_of_a_record_comes_from_the_two_times_run(bench, wire):
    def loads(target):
        if (target.cell, target.vector, target.net) != INV_Y:
            return []
        return [Load("ladder", wire=wire), Load("pi", wire=wire)]

    pool = SearchPool(bench.corner.vdd)
    records, failures = search(pool, bench, ["INVx1"], loads)
    assert failures == []
    found = {record.model: record for record in records}
    assert found["ladder"].amplitude_ua == 41.5 and found["pi"].amplitude_ua == 42.3

    # both models' widths are taken at 2 and 1.2 times the ladder's amplitude, not the pi's
    assert sorted(pool.widths) == sorted((model, tag, factor * LADDER_AMP) for model in ("ladder", "pi")
                                         for tag, factor in (("gated", 2.0), ("reported", 1.2)))
    assert found["ladder"].width_ps == pytest.approx(200.0, abs=1e-4)
    assert found["ladder"].width_12_ps == pytest.approx(120.0, abs=1e-4)
    assert found["pi"].width_ps == pytest.approx(194.0, abs=1e-4)
    assert found["pi"].width_12_ps == pytest.approx(116.4, abs=1e-4)
