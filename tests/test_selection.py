import json

import pytest

from icspark.corners import CORNER_NAMES
from icspark.flow import SAMPLES
from icspark.runinfo import Selection, SelectionError, replacement_notice


def test_the_whole_selection_keeps_the_sample():
    for name, sample in SAMPLES.items():
        assert sample.narrowed(Selection(), name) == sample
    assert Selection().describe("ci") == "whole sample ci"


def test_a_selection_keeps_its_cells_flavours_and_corners():
    selection = Selection(("NAND2xp5", "INVx1"), (), ("ss_low", "tt_nominal"))
    sample = SAMPLES["ci"].narrowed(selection, "ci")
    assert sample.cells == ("INVx1", "NAND2xp5")
    assert sample.flavours == ("R", "L", "SL")
    assert sample.corners("R", list(CORNER_NAMES)) == ["tt_nominal", "ss_low"]
    assert sample.corners("L", list(CORNER_NAMES)) == ["tt_nominal"]
    assert sample.lumped_at("R", "tt_nominal", ("INVx1", "A=0", "Y")) == {0.0, 1.0, 3.0}
    assert sample.lumped_at("R", "ss_low", ("INVx1", "A=0", "Y")) == {0.0}
    assert sample.lumped_at("R", "ff_low", ("INVx1", "A=0", "Y")) == set()
    assert selection.describe("ci") == "sample ci, cells NAND2xp5 INVx1, corners ss_low tt_nominal"


def test_a_flavour_selection_drops_the_other_flavours():
    sample = SAMPLES["ci"].narrowed(Selection(flavours=("SL",)), "ci")
    assert sample.flavours == ("SL",)
    assert sample.corners("SL", list(CORNER_NAMES)) == ["tt_nominal"]
    assert sample.corners("R", list(CORNER_NAMES)) == []


def test_a_selection_that_keeps_nothing_fails():
    with pytest.raises(SelectionError, match="keeps no configuration"):
        SAMPLES["ci"].narrowed(Selection(flavours=("L",), corners=("ss_low",)), "ci")


def test_a_name_the_sample_does_not_hold_fails_with_the_known_ones():
    with pytest.raises(SelectionError, match="sample ci has no cell nokit; it holds INVx1, NAND2xp5"):
        SAMPLES["ci"].narrowed(Selection(cells=("nokit",)), "ci")
    with pytest.raises(SelectionError, match="has no corner nokit_low; it holds tt_nominal, tt_minus10"):
        SAMPLES["ci"].narrowed(Selection(corners=("nokit_low",)), "ci")
    with pytest.raises(SelectionError, match="has no flavour X"):
        SAMPLES["wires"].narrowed(Selection(flavours=("X",)), "wires")
    with pytest.raises(SelectionError, match="has no flavour L; it holds R$"):
        SAMPLES["wires"].narrowed(Selection(flavours=("L",)), "wires")


def test_a_selected_run_says_when_it_replaces_a_whole_run(tmp_path):
    manifest = tmp_path / "run.json"
    selected = Selection(cells=("INVx1",))
    assert replacement_notice(manifest, selected, "sample ci, cells INVx1", "tables") is None

    manifest.write_text(json.dumps({"command": "icspark run --sample ci", "date": "2026-12-20 09:00 UTC",
                                    "selection": "whole sample ci"}))
    notice = replacement_notice(manifest, selected, "sample ci, cells INVx1", "tables")
    assert "replaces the tables of the whole-sample run" in notice
    assert "icspark run --sample ci on 2026-12-20 09:00 UTC" in notice
    assert replacement_notice(manifest, Selection(), "whole sample ci", "tables") is None

    # a manifest from before selections is a whole run's, and a garbled one is taken as one too
    manifest.write_text(json.dumps({"command": "icspark run --sample ci", "date": "2026-12-19"}))
    assert replacement_notice(manifest, selected, "x", "tables") is not None
    manifest.write_text("{half")
    assert "does not read" in replacement_notice(manifest, selected, "x", "libraries")

    manifest.write_text(json.dumps({"selection": "sample ci, cells NAND2xp5"}))
    assert replacement_notice(manifest, selected, "x", "tables") is None
