import pytest

from icspark.flow import SAMPLES, labels_for
from icspark.strike import Label

LABELLED = {("R", "XOR2xp5", "A=1 B=1", "net5")}


def test_ci_sample_holds_its_parts():
    ci = SAMPLES["ci"]
    assert ci.flavours == ("R", "L", "SL")
    assert ci.lumped_at("R", "ss_low", ("MAJIxp5", "A=0 B=1 C=1", "Y"), LABELLED) == {0.0}
    assert ci.lumped_at("R", "ss_low", ("XOR2xp5", "A=1 B=1", "net5"), LABELLED) == {0.0}
    assert ci.lumped_at("R", "ss_low", ("XOR2xp5", "A=0 B=0", "net5"), LABELLED) == set()
    assert ci.lumped_at("R", "tt_nominal", ("XOR2xp5", "A=0 B=0", "net5"), LABELLED) == {0.0}
    assert ci.lumped_at("R", "tt_nominal", ("XOR2xp5", "A=0 B=0", "Y"), LABELLED) == {0.0, 1.0, 3.0}
    assert ci.lumped_at("L", "tt_nominal", ("AOI21xp5", "A1=0 A2=0 B=0", "Y"), LABELLED) == {0.0}
    assert ci.lumped_at("SL", "tt_nominal", ("AOI21xp5", "A1=0 A2=0 B=0", "noxref_8"), LABELLED) == set()
    assert ci.lumped_at("L", "ff_nominal", ("INVx1", "A=0", "Y"), LABELLED) == set()
    assert ci.corners("L", ["tt_nominal", "ff_low"]) == ["tt_nominal"]
    assert ci.corners("R", ["tt_nominal", "ff_low"]) == ["tt_nominal", "ff_low"]


def test_full_sample_holds_every_net_at_every_corner():
    full = SAMPLES["full"]
    for flavour in ("R", "L", "SL"):
        assert full.lumped_at(flavour, "ss_low", ("MAJIxp5", "A=0 B=0 C=0", "net6")) == {0.0, 1.0, 3.0}
        assert full.corners(flavour, ["tt_nominal", "ss_low"]) == ["tt_nominal", "ss_low"]


def test_r_labels_carry_over_only_to_a_matching_topology():
    labels = [Label("NAND2xp5", "R", "A=0 B=1", "net6", "n-hit", "flips"),
              Label("XOR2xp5", "R", "A=1 B=1", "net5", "p-hit", "masked"),
              Label("XOR2xp5", "L", "A=1 B=1", "net5", "n-hit", "flips")]
    found = labels_for(labels, "L", {"NAND2xp5", "XOR2xp5"})
    assert [(l.cell, l.flavour, l.polarity) for l in found] == [
        ("XOR2xp5", "L", "n-hit"), ("NAND2xp5", "L", "n-hit")]
    assert [l.cell for l in labels_for(labels, "SL", {"XOR2xp5"})] == ["XOR2xp5"]
    assert labels_for(labels, "R", set()) == labels[:2]


def test_unknown_sample_fails():
    from icspark.flow import sample_named
    from icspark.kit import KitError

    with pytest.raises(KitError, match="nokit"):
        sample_named("nokit")
