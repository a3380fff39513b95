from pathlib import Path

import pytest

from icspark.cells import cell
from icspark.decks import Bench, DeckError, deck_hash, normalise, struck_copy
from icspark.strike import Load, Strike, Target, strike_job
from icspark.topology import topology

ROOT = Path(__file__).resolve().parent.parent
RECORDED = ROOT / "tests" / "fixtures" / "signoff_bench"

NETLIST = """* cells
.subckt leaf a b
r1 a b 10 $X=1 $Y=2
.ends leaf
.subckt unused a
r9 a 0 1
.ends
.subckt top a b
x1 a mid leaf
C1 mid 0 1f ; load
+ m=1
.ends top
"""


def deck(title, netlist, tail=""):
    return f"* {title}\n.include {netlist}\nx9 in out top\nv1 in 0 1\n{tail}.end\n"


def test_normalise_ignores_layout_comments_and_order(tmp_path):
    first = tmp_path / "first.spice"
    first.write_text(NETLIST)
    shuffled = NETLIST.replace("r1 a b 10 $X=1 $Y=2", "R1   A B 10").replace(
        "x1 a mid leaf\nC1 mid 0 1f ; load\n+ m=1", "* moved\nc1 mid 0 1f m=1\n\nx1 a mid leaf")
    second = tmp_path / "second.spice"
    second.write_text(shuffled.replace(".subckt leaf a b", "* leaf\n.subckt leaf a b"))
    assert normalise(deck("one", first), tmp_path) == normalise(deck("two", second), tmp_path)
    assert "unused" not in normalise(deck("one", first), tmp_path)


def test_normalise_sees_a_changed_value(tmp_path):
    first = tmp_path / "first.spice"
    first.write_text(NETLIST)
    second = tmp_path / "second.spice"
    second.write_text(NETLIST.replace("1f", "3f"))
    assert normalise(deck("a", first), tmp_path) != normalise(deck("a", second), tmp_path)
    control = ".control\nalterparam amp = $&amp\n.endc\n"
    other = ".control\nalterparam amp = $&top\n.endc\n"
    assert normalise(deck("a", first, control), tmp_path) != normalise(deck("a", first, other), tmp_path)


def test_missing_include_fails(tmp_path):
    with pytest.raises(DeckError, match="missing"):
        normalise(deck("a", tmp_path / "nokit.spice"), tmp_path)


def test_struck_copy_adds_the_diffusion_port():
    name, text = struck_copy(NETLIST, "top", "mid")
    assert name == "top__struck"
    assert text.splitlines()[0] == ".subckt top__struck a b mid"
    assert "x1 a mid leaf" in text
    assert struck_copy(NETLIST, "top", "b")[1].splitlines()[0] == ".subckt top__struck a b"


def inv_strike(corner, header, netlist):
    bench = Bench(corner, header, netlist, "R")
    topo = topology(netlist.read_text(), "INVx1_ASAP7_75t_R")
    target = Target("INVx1", "R", "A=0", "Y", 0.7, "high", "n-hit", "NM0", "N_M0_d")
    return strike_job(bench, Strike(target, Load("lumped", 1.0)), topo)


def test_cache_key_equals_signoff_bench_key(kit, corners, benches):
    corner = corners[0]
    assert corner.name == "tt_nominal"
    ours = inv_strike(corner, benches[corner.name].header, benches[corner.name].netlist)
    theirs = inv_strike(corner, RECORDED / "header.spice", RECORDED / "cells.spice")
    assert ours.deck != theirs.deck
    assert deck_hash(ours.deck, ROOT, kit.osdi()) == deck_hash(theirs.deck, ROOT, kit.osdi())


def test_topology_of_xor2(benches):
    text = benches["tt_nominal"].netlist.read_text()
    topo = topology(text, "XOR2xp5_ASAP7_75t_R")
    assert set(topo.nets) >= {"A", "B", "Y", "net5", "net9", "noxref_6", "noxref_8"}
    device, node = topo.terminal("net5", "p")
    assert (device.name, node) == ("NM6", "N_M6_d")
    assert topo.terminal("noxref_6", "n") is None
    assert topo.terminal("noxref_8", "n")[1] == "noxref_8"
    assert cell("XOR2xp5").inputs == ("A", "B")


def states_outcome(job, names, y, receiver, error=None):
    from icspark.pool import Outcome

    return Outcome(job, "0" * 64, [f"{names['Y']} = {y}", f"rx_level = {receiver}", "done = 1"], error)


def test_state_threshold_and_function_check(benches):
    from icspark.strike import SearchFailed, state_job, targets_from_states

    bench = benches["tt_nominal"]
    inverter = cell("INVx1")
    topo = topology(bench.text(), inverter.full_name("R"))
    low_input = {"A": 0}
    job, names = state_job(bench, inverter, low_input, topo)

    (target,) = targets_from_states(bench, inverter, low_input, topo,
                                    states_outcome(job, names, 0.3501, 0.0), names)
    assert (target.state, target.polarity, target.device) == ("high", "n-hit", "NM0")
    with pytest.raises(SearchFailed, match="function"):
        targets_from_states(bench, inverter, low_input, topo, states_outcome(job, names, 0.3499, 0.0), names)
    with pytest.raises(SearchFailed, match="function"):
        targets_from_states(bench, inverter, low_input, topo, states_outcome(job, names, 0.7, 0.7), names)
    from icspark.pool import Outcome

    short = Outcome(job, "0" * 64, ["rx_level = 0.0", "done = 1"])
    with pytest.raises(SearchFailed, match="printed no"):
        targets_from_states(bench, inverter, low_input, topo, short, names)
    with pytest.raises(SearchFailed, match="failed"):
        targets_from_states(bench, inverter, low_input, topo,
                            states_outcome(job, names, 0.7, 0.0, error="ngspice ended with code 1"), names)

    high_input = {"A": 1}
    job, names = state_job(bench, inverter, high_input, topo)
    (target,) = targets_from_states(bench, inverter, high_input, topo,
                                    states_outcome(job, names, 0.3499, 0.7), names)
    assert (target.state, target.polarity, target.device) == ("low", "p-hit", "NM1")
