"""Rounds of the coarse-ladder search, on a stand-in for the search that answers from a table."""
import dataclasses

import pytest

from icspark import coarse
from icspark.coarse import coarse_ladders
from icspark.pi_accuracy import nets, points
from icspark.strike import Record, Target
from icspark.wire import Layer

LAYERS = {"M3": Layer("M3", 0.0363251, 0.153955)}
POINTS = {"A=0": ("Y", "n-hit"), "A=1": ("Y", "p-hit")}


def record(model, charge, vector="A=0", cell="INVx1", sections=None, width=300.0, length=300.0):
    net, polarity = POINTS[vector]
    return Record(cell, "R", "tt_nominal", "tt", 0.7, 25.0, False, vector, net, "high", 0.7, "NM0",
                  "N_M0_d", polarity, "M3", length, model, 0.0, "flip", charge, None, charge, charge,
                  0.1, 13, "0" * 64, width, None, sections=sections)


class Answers:
    """A search that gives each (cell, vector, model) the charge of a table, and logs its calls."""

    def __init__(self, charges):
        self.charges = charges
        self.calls = []

    def __call__(self, pool, bench, cells, loads, settings=None, progress=None):
        asked = []
        for cell in cells:
            for vector, (net, polarity) in POINTS.items():
                target = Target(cell, "R", vector, net, 0.7, "high", polarity, "NM0", "N_M0_d")
                asked += [(target, load) for load in loads(target)]
        self.calls.append(asked)
        found = []
        for target, load in asked:
            name = load.model if load.model != "rc" else f"rc{load.sections}"
            charge = self.charges.get((target.cell, target.vector, name))
            if charge is not None:
                found.append(record(load.model, charge, target.vector, target.cell, load.section_count,
                                    length=load.length_um))
        return found, []


@pytest.fixture
def answers(monkeypatch):
    def make(charges):
        fake = Answers(charges)
        monkeypatch.setattr(coarse, "search", fake)
        return fake
    return make


def first_records(charges):
    return [record(model, charge, vector, cell, sections=100 if model == "ladder" else None)
            for (cell, vector, model), charge in charges.items() if model in ("ladder", "pi")]


def test_rounds_stop_at_the_fewest_passing_count(answers):
    charges = {("INVx1", "A=0", "ladder"): 20.0, ("INVx1", "A=0", "pi"): 18.8,
               ("INVx1", "A=1", "ladder"): 30.0, ("INVx1", "A=1", "pi"): 29.0,
               ("INVx1", "A=0", "rc2"): 18.9, ("INVx1", "A=1", "rc2"): 29.9,
               ("INVx1", "A=0", "rc3"): 19.4, ("INVx1", "A=1", "rc3"): 28.4,
               ("INVx1", "A=0", "rc4"): 19.7, ("INVx1", "A=1", "rc4"): 29.7}
    fake = answers(charges)
    found, failures, choices = coarse_ladders(None, None, first_records(charges), LAYERS)
    (choice,) = choices.values()
    # rc2 misses at A=0 (-5.5 %), rc3 at A=1 (-5.3 %), rc4 passes at both
    assert choice.name == "INVx1_R_tt_nominal_M3_300um"
    assert sorted(choice.tried) == [2, 3, 4]
    assert choice.sections == 4
    assert len(fake.calls) == 3
    # each round strikes both tested points through the full ladder and the coarse one
    for round_, sections in zip(fake.calls, (2, 3, 4)):
        assert sorted((t.vector, load.model, load.sections) for t, load in round_) == [
            ("A=0", "ladder", 0), ("A=0", "rc", sections), ("A=1", "ladder", 0), ("A=1", "rc", sections)]
    assert {r.sections for r in found} == {2, 3, 4}
    assert all(r.model == "rc" for r in found) and failures == []


def test_a_net_whose_pi_passes_gets_no_round(answers):
    charges = {("INVx1", "A=0", "ladder"): 20.0, ("INVx1", "A=0", "pi"): 19.5,
               ("XOR2xp5", "A=0", "ladder"): 27.38, ("XOR2xp5", "A=0", "pi"): 25.85,
               ("XOR2xp5", "A=0", "rc2"): 26.0, ("XOR2xp5", "A=0", "rc3"): 27.9}
    fake = answers(charges)
    _, _, choices = coarse_ladders(None, None, first_records(charges), LAYERS)
    assert list(choices) == ["XOR2xp5_R_tt_nominal_M3_300um"]
    assert choices["XOR2xp5_R_tt_nominal_M3_300um"].sections == 3
    assert all(t.cell == "XOR2xp5" for round_ in fake.calls for t, _ in round_)


def test_no_count_passes_and_every_count_is_tried(answers):
    charges = {("INVx1", "A=0", "ladder"): 20.0, ("INVx1", "A=0", "pi"): 18.0}
    charges |= {("INVx1", "A=0", f"rc{n}"): 18.5 for n in range(2, 9)}
    fake = answers(charges)
    _, _, choices = coarse_ladders(None, None, first_records(charges), LAYERS)
    (choice,) = choices.values()
    assert sorted(choice.tried) == list(range(2, 9)) and len(fake.calls) == 7
    assert choice.sections is None and choice.result is choice.tried[8]


def test_a_coarse_search_that_gives_no_record_is_a_miss(answers):
    charges = {("INVx1", "A=0", "ladder"): 20.0, ("INVx1", "A=0", "pi"): 18.0,
               ("INVx1", "A=0", "rc3"): 19.9}
    answers(charges)
    _, _, choices = coarse_ladders(None, None, first_records(charges), LAYERS)
    (choice,) = choices.values()
    assert choice.tried[2].problems == ["INVx1_R_tt_nominal_M3_300um A=0 Y n-hit: no rc2 record"]
    assert choice.sections == 3


def test_no_pi_miss_runs_nothing(answers):
    charges = {("INVx1", "A=0", "ladder"): 20.0, ("INVx1", "A=0", "pi"): 19.5}
    fake = answers(charges)
    assert coarse_ladders(None, None, first_records(charges), LAYERS) == ([], [], {})
    assert fake.calls == []


# what is written for a net whose pi missed

def test_written_files_and_table_of_a_net_whose_pi_missed(tmp_path):
    import csv

    from icspark.flow import write_nets
    from icspark.nets import PinCapacitance
    from icspark.pi_accuracy import CoarseChoice

    charges = {("XOR2xp5", "A=0", "ladder"): 27.38, ("XOR2xp5", "A=0", "pi"): 25.94,
               ("INVx1", "A=0", "ladder"): 20.0, ("INVx1", "A=0", "pi"): 18.0}
    records = first_records(charges)
    results = nets(points(records))
    two = nets(points(records + [record("rc", 28.13, cell="XOR2xp5", sections=2)], "rc2"))
    eight = nets(points(records + [record("rc", 18.5, sections=8)], "rc8"))
    coarse = {"XOR2xp5_R_tt_nominal_M3_300um": CoarseChoice("XOR2xp5_R_tt_nominal_M3_300um",
                                                            {2: two["XOR2xp5_R_tt_nominal_M3_300um"]}),
              "INVx1_R_tt_nominal_M3_300um": CoarseChoice("INVx1_R_tt_nominal_M3_300um",
                                                          {8: eight["INVx1_R_tt_nominal_M3_300um"]})}
    folder = tmp_path / "nets"
    folder.mkdir()
    (folder / "XOR2xp5_R_tt_nominal_M3_300um_rc3.sp").write_text("* from an earlier run\n")
    (folder / "INVx1_R_tt_nominal_M3_300um_rc4.sp").write_text("* from an earlier run\n")
    write_nets(records, results, coarse, {("R", "tt_nominal"): PinCapacitance(0.6, 0.62)}, LAYERS, folder,
               "whole sample ci")
    written = sorted(path.name for path in folder.glob("*.sp"))
    assert written == ["INVx1_R_tt_nominal_M3_300um_ladder.sp", "XOR2xp5_R_tt_nominal_M3_300um_ladder.sp",
                       "XOR2xp5_R_tt_nominal_M3_300um_rc2.sp"]
    text = (folder / "XOR2xp5_R_tt_nominal_M3_300um_rc2.sp").read_text()
    assert ".subckt XOR2xp5_R_tt_nominal_M3_300um_rc2 near far" in text and text.count("\nr") == 2
    with (folder / "pi_models.csv").open() as handle:
        rows = {row["net"]: row for row in csv.DictReader(handle)}
    xor, inv = rows["XOR2xp5_R_tt_nominal_M3_300um"], rows["INVx1_R_tt_nominal_M3_300um"]
    assert (xor["pi_model"], xor["rc_model"], xor["rc_sections"], xor["rc_charge_ratio"]) == \
        ("left out", "written", "2", "0.548")  # 0.75 fC over 5 % of 27.38 fC
    assert (inv["pi_model"], inv["rc_model"], inv["rc_sections"], inv["rc_charge_ratio"]) == \
        ("left out", "left out", "8", "1.500")
    assert inv["rc_errors"].startswith("no coarse ladder of 8 to 8 sections passes; 8 sections")
    assert xor["selection"] == inv["selection"] == "whole sample ci"
