from dataclasses import replace

import pytest

from icspark.cells import CELLS, FLAVOURS, cell
from icspark.kit import ngspice_block
from icspark.pool import Outcome, RunError
from icspark.strike import SearchFailed, lumped, search, state_job, targets_from_states
from icspark.topology import differences, floating, topology


def kit_topology(kit, name, flavour):
    full = cell(name).full_name(flavour)
    return topology(ngspice_block(kit.cell_block(full, flavour)), full)


@pytest.mark.parametrize("name", sorted(CELLS))
def test_flavours_share_devices_and_nets(kit, name):
    reference = kit_topology(kit, name, "R")
    for flavour in FLAVOURS[1:]:
        assert differences(reference, kit_topology(kit, name, flavour)) == []


def test_a_changed_device_is_reported(kit):
    reference = kit_topology(kit, "NAND2xp5", "R")
    other = kit_topology(kit, "NAND2xp5", "L")
    index = next(i for i, d in enumerate(other.devices) if d.kind == "n")
    swapped = other.devices[index]
    other.devices[index] = replace(swapped, gate=reference.devices[0].drain)
    found = differences(reference, other)
    assert len(found) == 2
    assert any("has no NMOS" in line for line in found) and any("extra NMOS" in line for line in found)

    fewer = kit_topology(kit, "NAND2xp5", "SL")
    fewer.devices.pop()
    assert differences(reference, fewer) != []
    assert differences(reference, kit_topology(kit, "INVx1", "R"))


def test_floating_from_gate_voltages(kit):
    nand = kit_topology(kit, "NAND2xp5", "R")
    assert floating(nand, "net6", {"A": 0.0, "B": 0.0, "Y": 0.7}, 0.7)
    assert not floating(nand, "net6", {"A": 0.0, "B": 0.7, "Y": 0.7}, 0.7)
    assert not floating(nand, "net6", {"A": 0.7, "B": 0.0, "Y": 0.7}, 0.7)
    assert not floating(nand, "Y", {"A": 0.0, "B": 0.0, "net6": 0.02}, 0.7)

    # a gate just past VDD/2 either way
    assert floating(nand, "net6", {"A": 0.349, "B": 0.349}, 0.7)
    assert not floating(nand, "net6", {"A": 0.351, "B": 0.349}, 0.7)
    with pytest.raises(ValueError, match="no operating-point voltage of B"):
        floating(nand, "net6", {"A": 0.0}, 0.7)


def states(bench, name, vector):
    found = cell(name)
    topo = topology(bench.text(), found.full_name("R"))
    job, names = state_job(bench, found, vector, topo)
    return found, topo, job, names


def test_floating_flag_from_the_operating_point(pool, benches):
    bench = benches["tt_nominal"]
    cases = [("NAND2xp5", {"A": 0, "B": 0}, "net6", True),
             ("NAND2xp5", {"A": 0, "B": 1}, "net6", False),
             ("AOI21xp5", {"A1": 1, "A2": 1, "B": 1}, "noxref_6", True),
             ("AOI21xp5", {"A1": 1, "A2": 1, "B": 0}, "noxref_6", False),
             ("AOI21xp5", {"A1": 0, "A2": 1, "B": 1}, "noxref_6", False)]
    plans = [states(bench, name, vector) for name, vector, _, _ in cases]
    outcomes = pool.run([job for _, _, job, _ in plans])
    for (name, vector, net, expected), (found, topo, _, names), outcome in zip(cases, plans, outcomes):
        targets = {t.net: t for t in targets_from_states(bench, found, vector, topo, outcome, names)}
        assert targets[net].floating is expected, (name, vector, net)


def test_unstruck_net_gets_a_null_row(pool, benches):
    bench = benches["tt_nominal"]
    records, failures = search(pool, bench, ["NAND2xp5"], lumped([0.0], {("NAND2xp5", "A=0 B=0", "net6")}))
    assert failures == []
    (record,) = records
    assert (record.status, record.charge_fc, record.polarity, record.device) == ("unstruck", None, "p-hit", "")
    assert record.runs == 0 and record.floating and len(record.deck_hash) == 64
    assert 0 < record.net_voltage < 0.1 * bench.corner.vdd


def test_missing_or_garbled_operating_point_fails(pool, benches):
    bench = benches["tt_nominal"]
    found, topo, job, names = states(bench, "NAND2xp5", {"A": 0, "B": 0})
    (outcome,) = pool.run([job])
    good = targets_from_states(bench, found, {"A": 0, "B": 0}, topo, outcome, names)
    assert {t.net for t in good} == {"net6", "Y"}

    net6 = names["net6"]
    without = [line for line in outcome.lines if not line.startswith(f"{net6} ")]
    with pytest.raises(SearchFailed, match=net6):
        targets_from_states(bench, found, {"A": 0, "B": 0}, topo, Outcome(job, outcome.key, without), names)
    garbled = [f"{net6} = 0.0x2" if line.startswith(f"{net6} ") else line for line in outcome.lines]
    with pytest.raises(RunError, match="unparsed"):
        targets_from_states(bench, found, {"A": 0, "B": 0}, topo, Outcome(job, outcome.key, garbled), names)
