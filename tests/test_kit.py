import gzip
import tomllib
from pathlib import Path

import pytest

from icspark.corners import build_corners, is_extrapolated
from icspark.kit import Kit, KitError, ngspice_block, read_liberty_header

ROOT = Path(__file__).resolve().parent.parent


def test_missing_kit_file_names_its_path():
    kit = Kit(Path("/opt/nokit"), Path("/opt/nokit/flow"))
    with pytest.raises(KitError, match="/opt/nokit/asap7/netlist/asap7sc7p5t_28_R.sp"):
        kit.netlist_file("R")
    with pytest.raises(KitError, match="/opt/nokit/asap7/models/osdi/bsimcmg.osdi"):
        kit.osdi()
    with pytest.raises(KitError, match="nokit"):
        build_corners(kit)


def test_unset_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        Kit.from_environment()


def test_cell_block_bounds(kit):
    block = kit.cell_block("INVx1_ASAP7_75t_R", "R")
    assert block.startswith("* Design:\tINVx1_ASAP7_75t_R")
    assert block.rstrip().endswith(".ends")
    assert ".subckt PM_INVx1_ASAP7_75t_R%Y" in block
    assert "INVx2" not in block


def test_ngspice_block_renames_devices_and_drops_width(kit):
    text = ngspice_block(kit.cell_block("NAND2xp5_ASAP7_75t_R", "R"))
    devices = [line for line in text.splitlines() if line.upper().startswith(("M", "NM"))]
    assert len(devices) == 4
    assert all(line.startswith("NM") for line in devices)
    assert not any(" W=" in line or " w=" in line for line in devices)
    assert all("nfin=" in line for line in devices)
    assert not any(line.startswith("+") for line in text.splitlines())


def test_corners_equal_the_locked_limits(corners):
    limits = tomllib.loads((ROOT / "signoff" / "icspark.limits.toml").read_text())
    locked = [(c["name"], c["process"], c["vdd"], c["temp"]) for c in limits["corner"]]
    built = [(c.name, c.process, c.vdd, c.temp) for c in corners]
    assert built == locked


@pytest.mark.parametrize("temp, flagged", [(-40.0, False), (-40.01, True), (125.0, False),
                                           (125.01, True), (25.0, False)])
def test_extrapolated_flag(temp, flagged):
    assert is_extrapolated(temp) is flagged


def test_liberty_header_values(kit):
    header = read_liberty_header(kit.liberty_header_file("R", "ss"))
    assert header["nom_voltage"] == pytest.approx(0.63)
    assert header["nom_temperature"] == pytest.approx(100)


def test_garbled_liberty_header_fails(tmp_path):
    bad = tmp_path / "bad.lib.gz"
    with gzip.open(bad, "wt") as handle:
        handle.write("library (x) {\n  nom_voltage : ;;\n  cell (a) {\n")
    with pytest.raises(KitError):
        read_liberty_header(bad)
    missing = tmp_path / "nocell.lib.gz"
    with gzip.open(missing, "wt") as handle:
        handle.write("library (x) {\n  nom_voltage : 0.7;\n}\n")
    with pytest.raises(KitError, match="no cell group"):
        read_liberty_header(missing)


def test_unset_flow_home_names_the_flow_folder(monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(KitError, match="FLOW_HOME is not set; it must name the flow folder of "
                                       "OpenROAD-flow-scripts, which holds platforms/asap7"):
        Kit.from_environment()


def test_a_root_without_its_kit_folder_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nokit"))
    with pytest.raises(KitError, match=f"FLOW_HOME is {tmp_path / 'nokit'}, but .*platforms/asap7 is not a folder"):
        Kit.from_environment()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match=f"{tmp_path / 'asap7'} is not a folder; PDK_ROOT must name"):
        Kit.from_environment()
