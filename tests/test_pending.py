import json

import pytest

from icspark.nldm import CharacterisationError
from icspark.pending import (accuracy_problems, coarse_corner_problems, config_name, liberty_row_problems,
                             pending_keys, pending_rows, wire_row_problems, wire_sample)

CONFIG = '''include = "signoff/icspark.limits.toml"
[models]
no_liberty = "not written yet"
[[bench]]
name = "wire"
command = "true"
'''


def files(tmp_path, pending, table=None, config=CONFIG):
    (tmp_path / "icspark.toml").write_text(config)
    (tmp_path / "pending").write_text(pending)
    if table is not None:
        (tmp_path / "pi_models.csv").write_text(table)
    return tmp_path / "icspark.toml", tmp_path / "pending", tmp_path / "pi_models.csv"


def test_accuracy_row_while_its_bench_exists(tmp_path):
    config, pending, _ = files(tmp_path, "icspark:spec:pi_qcrit   waiting\n"
                                         "icspark:spec:path_delay  the dcalc bench is missing\n")
    (problem,) = accuracy_problems(config, pending)
    assert "pi_qcrit" in problem and "wire bench" in problem
    config, pending, _ = files(tmp_path, "icspark:spec:path_delay  the dcalc bench is missing\n")
    assert accuracy_problems(config, pending) == []


def test_arc_rows_once_the_liberty_is_written(tmp_path):
    config, pending, _ = files(tmp_path, "icspark:arcs:INVx1  slow\n",
                               config=CONFIG.replace('no_liberty = "not written yet"', ""))
    assert len(accuracy_problems(config, pending)) == 1
    config, pending, _ = files(tmp_path, "icspark:arcs:INVx1  slow\n")
    assert accuracy_problems(config, pending) == []


TABLE = "net,pi_model,charge_ratio,width_ratio\nA_M3_300um,left out,1.051,0.231\nB_M3_100um,written,0.2,0.1\n"


def test_left_out_net_needs_its_row(tmp_path):
    _, pending, table = files(tmp_path, "# rows\nplan:x  later\n", TABLE)
    (problem,) = wire_row_problems(table, pending)
    assert "A_M3_300um is left out" in problem
    _, pending, table = files(tmp_path, "wire:A_M3_300um  charge -5.25 %\n", TABLE)
    assert wire_row_problems(table, pending) == []


def test_row_of_a_passing_net_must_go(tmp_path):
    _, pending, table = files(tmp_path, "wire:A_M3_300um  charge -5.25 %\nwire:B_M3_100um  old\n", TABLE)
    (problem,) = wire_row_problems(table, pending)
    assert "wire:B_M3_100um" in problem and "passed" in problem


def test_row_of_a_net_this_run_did_not_make_is_not_judged(tmp_path):
    _, pending, table = files(tmp_path, "wire:A_M3_300um  x\nwire:C_M7_100um  wire study\n", TABLE)
    assert wire_row_problems(table, pending) == []


@pytest.mark.parametrize("table", [
    "net,pi_model\nA_M3_300um,maybe\n",
    "net,state\nA_M3_300um,written\n",
    "net,pi_model\n",
    "net,pi_model\n,written\n",
])
def test_garbled_table_fails(tmp_path, table):
    _, pending, path = files(tmp_path, "plan:x  later\n", table)
    with pytest.raises(ValueError):
        wire_row_problems(path, pending)


def test_missing_files_and_a_row_without_reason_fail(tmp_path):
    _, pending, table = files(tmp_path, "plan:x  later\n")
    with pytest.raises(FileNotFoundError, match="pi model table"):
        wire_row_problems(table, pending)
    with pytest.raises(FileNotFoundError, match="pending"):
        pending_keys(tmp_path / "nopending")
    (tmp_path / "pending").write_text("wire:A_M3_300um\n")
    with pytest.raises(ValueError, match="reason"):
        pending_keys(tmp_path / "pending")


def plan_file(tmp_path, left_out):
    path = tmp_path / "grids.json"
    path.write_text(json.dumps({"generated_by": "test", "grids": [
        {"cell": "INVx1_ASAP7_75t_R", "corner": "tt_nominal", "arc": "A", "index_1": [5, 10], "index_2": [1, 2]}],
        "left_out": [{"cell": "AOI21xp5_ASAP7_75t_R", "corner": "ss_low", "arc": "B A1=0 A2=1",
                      "reason": "cell_rise 6 %"}] if left_out else []}))
    return path


def test_a_left_out_arc_needs_its_row(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# none\n")
    [problem] = liberty_row_problems(plan_file(tmp_path, True), pending)
    assert "arc:AOI21xp5_ASAP7_75t_R/ss_low/B,A1=0,A2=1 is left out" in problem
    pending.write_text("arc:AOI21xp5_ASAP7_75t_R/ss_low/B,A1=0,A2=1  cell_rise 6 % at 20 ps\n")
    assert liberty_row_problems(plan_file(tmp_path, True), pending) == []


def test_an_arc_row_of_a_written_or_unknown_arc_must_go(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("arc:INVx1_ASAP7_75t_R/tt_nominal/A  was left out\narc:nokit/tt/A  unknown\n")
    problems = liberty_row_problems(plan_file(tmp_path, False), pending)
    assert any("writes that arc" in problem for problem in problems)
    assert any("does not name" in problem for problem in problems)


def test_a_garbled_plan_fails(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# none\n")
    path = tmp_path / "grids.json"
    path.write_text('{"grids": []}')
    with pytest.raises(CharacterisationError, match="not a grid plan"):
        liberty_row_problems(path, pending)


def test_a_table_of_a_selected_run_is_not_judged(tmp_path):
    whole = TABLE.replace("width_ratio\n", "width_ratio,selection\n").replace(
        "0.231\n", "0.231,whole sample ci\n").replace("0.1\n", "0.1,whole sample ci\n")
    _, pending, table = files(tmp_path, "wire:A_M3_300um  charge -5.25 %\n", whole)
    assert wire_row_problems(table, pending) == []
    _, pending, table = files(tmp_path, "wire:A_M3_300um  charge -5.25 %\n",
                              whole.replace("0.1,whole sample ci", "0.1,\"sample ci, cells INVx1\""))
    with pytest.raises(ValueError, match="pi_models.csv:3: written by a run of sample ci, cells INVx1"):
        wire_row_problems(table, pending)


# the sample that a configuration's wire bench runs, and its table

def wire_config(tmp_path, command, name="icspark_full.toml", extra=""):
    path = tmp_path / name
    path.write_text(f'{extra}[[bench]]\nname = "qcrit"\ncommand = "python -m icspark bench qcrit"\n'
                    f'[[bench]]\nname = "wire"\ncommand = "{command}"\n')
    return path


@pytest.mark.parametrize("command, sample", [
    ("python -m icspark bench wire --sample full", "full"),
    ("python -m icspark bench wire --sample=ci", "ci"),
    ("python -m icspark --jobs 2 bench wire --sample nokit", "nokit"),
])
def test_the_wire_bench_names_its_sample(tmp_path, command, sample):
    assert wire_sample(wire_config(tmp_path, command)) == sample


@pytest.mark.parametrize("command", ["python -m icspark bench wire", "python -m icspark bench wire --sample",
                                     "bench wire --sample ci --sample full", "bench wire --sample='ci"])
def test_a_wire_bench_without_one_sample_fails(tmp_path, command):
    with pytest.raises(ValueError, match="wire bench's command"):
        wire_sample(wire_config(tmp_path, command))


def test_a_configuration_without_a_wire_bench_or_garbled_fails(tmp_path):
    path = tmp_path / "c.toml"
    path.write_text('[[bench]]\nname = "qcrit"\ncommand = "x"\n')
    with pytest.raises(ValueError, match="0 \\[\\[bench\\]\\] entries named wire"):
        wire_sample(path)
    path.write_text("[[bench]\n")
    with pytest.raises(ValueError, match="c.toml"):
        wire_sample(path)
    with pytest.raises(FileNotFoundError, match="configuration missing"):
        wire_sample(tmp_path / "none.toml")


def test_the_name_of_a_configuration(tmp_path):
    assert config_name(wire_config(tmp_path, "x --sample ci")) == "icspark_full"
    assert config_name(wire_config(tmp_path, "x --sample ci", extra='name = "other"\n')) == "other"


def sample_table(selection):
    return (f"net,pi_model,charge_ratio,width_ratio,selection\n"
            f"A_M3_300um,left out,1.051,0.231,{selection}\nB_M3_100um,written,0.2,0.1,{selection}\n")


def test_the_table_must_be_the_named_samples(tmp_path):
    rows = "wire:A_M3_300um  charge -5.25 %\nicspark_full:spec:pi_left_out  A_M3_300um\n"
    _, pending, table = files(tmp_path, rows, sample_table("whole sample full"))
    assert wire_row_problems(table, pending, "full", "icspark_full") == []
    with pytest.raises(ValueError, match="written by a run of whole sample full, not of the whole sample ci"):
        wire_row_problems(table, pending, "ci", "icspark")
    _, pending, table = files(tmp_path, rows, TABLE)
    with pytest.raises(ValueError, match="no stated sample"):
        wire_row_problems(table, pending, "full", "icspark_full")
    (tmp_path / "pi_models.csv").unlink()
    with pytest.raises(FileNotFoundError, match="of the sample full; run icspark run --sample full"):
        wire_row_problems(table, pending, "full", "icspark_full")


def test_the_left_out_row_names_every_left_out_net(tmp_path):
    table = sample_table("whole sample ci").replace("B_M3_100um,written", "C_M3_300um,left out") + \
        "B_M3_100um,written,0.2,0.1,whole sample ci\n"
    wires = "wire:A_M3_300um  -5 %\nwire:C_M3_300um  -6 %\n"
    _, pending, path = files(tmp_path, wires + "icspark:spec:pi_left_out  2 nets: A_M3_300um, C_M3_300um\n", table)
    assert wire_row_problems(path, pending, "ci", "icspark") == []
    # the same row under another configuration's name is not this one's
    (problem,) = wire_row_problems(path, pending, "ci", "icspark_full")
    assert "no icspark_full:spec:pi_left_out row naming them" in problem
    _, pending, path = files(tmp_path, wires + "icspark:spec:pi_left_out  A_M3_300um and C_M3_300um.\n", table)
    assert wire_row_problems(path, pending, "ci", "icspark") == []
    _, pending, path = files(tmp_path, wires + "icspark:spec:pi_left_out  A_M3_300um\n", table)
    (problem,) = wire_row_problems(path, pending, "ci", "icspark")
    assert "does not name the left-out C_M3_300um" in problem
    # a longer name that holds the net's name is not the net
    _, pending, path = files(tmp_path, wires + "icspark:spec:pi_left_out  A_M3_300um, C_M3_300um.x\n", table)
    (problem,) = wire_row_problems(path, pending, "ci", "icspark")
    assert "C_M3_300um" in problem
    _, pending, path = files(tmp_path, wires + "icspark:spec:pi_left_out  A_M3_300um C_M3_300um B_M3_100um\n",
                             table)
    (problem,) = wire_row_problems(path, pending, "ci", "icspark")
    assert "names B_M3_100um, whose pi models are written" in problem


@pytest.mark.parametrize("row", ["rc_qcrit", "rc_width", "pi_width"])
def test_coarse_ladder_rows_are_accuracy_rows(tmp_path, row):
    config, pending, _ = files(tmp_path, f"icspark:spec:{row}  waiting\nicspark:spec:pi_left_out  A_M3_300um\n")
    (problem,) = accuracy_problems(config, pending)
    assert f"icspark:spec:{row}" in problem and "accuracy row" in problem


def test_a_row_twice_fails(tmp_path):
    (tmp_path / "pending").write_text("wire:A  one\nwire:A  two\n")
    with pytest.raises(ValueError, match="stands twice"):
        pending_rows(tmp_path / "pending")


# the corners that the coarse-ladder rows judge

RC_ROWS = ('[[spec]]\nname = "rc_qcrit"\nfigure = "wire.rc_qcrit_ratio"\ncorners = {corners}\n'
           '[[spec]]\nname = "pi_left_out"\nfigure = "wire.pi_nets_left_out"\n')


def coarse_files(tmp_path, corners, written):
    config = tmp_path / "c.toml"
    config.write_text(RC_ROWS.format(corners=corners) if corners is not None else
                      RC_ROWS.split("[[spec]]\nname = \"pi_left_out\"")[0].replace('corners = {corners}\n', ''))
    table = tmp_path / "pi_models.csv"
    table.write_text("net,corner,pi_model,rc_model\n" + "".join(
        f"X_{corner}_M3_300um,{corner},left out,{state}\n" for corner, state in written))
    return config, table


def test_every_corner_with_a_coarse_ladder_is_judged(tmp_path):
    config, table = coarse_files(tmp_path, '["tt_nominal", "ss_nominal"]',
                                 [("tt_nominal", "written"), ("ss_nominal", "written")])
    assert coarse_corner_problems(config, table) == []
    # a corner just past the named ones, in either order of the table
    for order in ([("ss_low", "written"), ("tt_nominal", "written")],
                  [("tt_nominal", "written"), ("ss_low", "written")]):
        config, table = coarse_files(tmp_path, '["tt_nominal"]', order)
        (problem,) = coarse_corner_problems(config, table)
        assert "row rc_qcrit does not judge ss_low" in problem
    # a coarse ladder that no count passed is not written, so nothing judges it
    config, table = coarse_files(tmp_path, '["tt_nominal"]', [("ss_low", "left out"), ("tt_nominal", "written")])
    assert coarse_corner_problems(config, table) == []
    # a row without corners judges them all
    config, table = coarse_files(tmp_path, None, [("ss_low", "written")])
    assert coarse_corner_problems(config, table) == []


def test_coarse_ladders_with_no_row_to_judge_them(tmp_path):
    config, table = coarse_files(tmp_path, '["tt_nominal"]', [("tt_nominal", "written")])
    config.write_text('[[spec]]\nname = "pi_left_out"\nfigure = "wire.pi_nets_left_out"\n')
    (problem,) = coarse_corner_problems(config, table)
    assert "no wire.rc_ row" in problem


@pytest.mark.parametrize("table", ["net,pi_model\nX,left out\n", "net,corner,pi_model,rc_model\nX,nokit_low,left out,written\n",
                                   "net,corner,pi_model,rc_model\nX,tt_nominal,left out,maybe\n"])
def test_a_garbled_table_fails_the_corner_check(tmp_path, table):
    config, path = coarse_files(tmp_path, '["tt_nominal"]', [])
    path.write_text(table)
    with pytest.raises(ValueError):
        coarse_corner_problems(config, path)
    path.unlink()
    with pytest.raises(FileNotFoundError):
        coarse_corner_problems(config, path)
