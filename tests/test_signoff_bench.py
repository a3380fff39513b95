from pathlib import Path

import pytest

from icspark.flow import signoff_bench
from icspark.kit import KitError

RECORDED = Path(__file__).resolve().parent / "fixtures" / "signoff_bench"
NAMES = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_DIR")


@pytest.fixture
def signoff(tmp_path, monkeypatch):
    values = {"SIGNOFF_HEADER": str(RECORDED / "header.spice"), "SIGNOFF_NETLIST": str(RECORDED / "cells.spice"),
              "SIGNOFF_CORNER": "tt_nominal", "SIGNOFF_VDD": "0.7", "SIGNOFF_TEMP": "25",
              "SIGNOFF_DIR": str(tmp_path / "signoff")}
    for name, value in values.items():
        monkeypatch.setenv(name, value)
    return values


def test_signoff_bench_takes_signoffs_files_and_folder(signoff, tmp_path):
    kit, bench, pool = signoff_bench(2, tmp_path / "build")
    assert (bench.corner.name, bench.corner.vdd, bench.corner.temp, bench.flavour) == ("tt_nominal", 0.7, 25.0, "R")
    assert bench.header == RECORDED / "header.spice" and bench.netlist == RECORDED / "cells.spice"
    assert pool.run_root == tmp_path / "signoff" / "runs"
    assert pool.cache == tmp_path / "build" / "cache" and pool.jobs == 2


@pytest.mark.parametrize("name", NAMES)
@pytest.mark.parametrize("empty", [False, True])
def test_signoff_bench_needs_every_variable(signoff, tmp_path, monkeypatch, name, empty):
    if empty:
        monkeypatch.setenv(name, "")
    else:
        monkeypatch.delenv(name)
    with pytest.raises(KitError, match=f"^{name} is not set; the bench runs under signoff$"):
        signoff_bench(1, tmp_path / "build")


@pytest.mark.parametrize("name, value, passes", [
    ("SIGNOFF_VDD", "0.7000000005", True), ("SIGNOFF_VDD", "0.700000002", False),
    ("SIGNOFF_VDD", "0.699999998", False), ("SIGNOFF_TEMP", "25.0000000005", True),
    ("SIGNOFF_TEMP", "25.000000002", False), ("SIGNOFF_TEMP", "24.999999998", False)])
def test_signoff_conditions_just_inside_and_past_the_kits(signoff, tmp_path, monkeypatch, name, value, passes):
    monkeypatch.setenv(name, value)
    if passes:
        assert signoff_bench(1, tmp_path / "build")[1].corner.name == "tt_nominal"
    else:
        with pytest.raises(KitError, match="tt_nominal: signoff runs"):
            signoff_bench(1, tmp_path / "build")


def test_signoff_bench_refuses_an_unknown_corner(signoff, tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "nokit_low")
    with pytest.raises(KitError, match="unknown corner 'nokit_low'"):
        signoff_bench(1, tmp_path / "build")
