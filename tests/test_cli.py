import json
import subprocess
from pathlib import Path

import pytest

from conftest import jobs_from_environment
from icspark import cli, flow, liberty
from icspark.pool import Interrupted

KEY = "ab" + "0123456789abcdef" * 3 + "0123456789abcd"


def exit_code(argv: list[str]) -> int:
    with pytest.raises(SystemExit) as stop:
        cli.main(argv)
    return stop.value.code


@pytest.mark.parametrize("jobs", ["0", "-1", "1.5", "two", ""])
def test_jobs_must_be_a_whole_number_of_at_least_one(jobs, capsys):
    assert exit_code(["--jobs", jobs, "deck", KEY]) == 2
    assert "is not a whole number of at least 1" in capsys.readouterr().err


def test_one_job_is_taken(tmp_path, capsys):
    assert cli.main(["--jobs", "1", "--build", str(tmp_path), "deck", KEY]) == 2
    assert f"no deck for hash {KEY}" in capsys.readouterr().err


@pytest.mark.parametrize("text", ["zz!/../x", "../../etc/passwd", KEY[:-1], KEY + "0", "g" * 64,
                                  KEY[:2] + "/" + KEY[3:]])
def test_deck_takes_only_a_hash(text, capsys):
    assert exit_code(["deck", text]) == 2
    assert "not a deck hash of 64 hexadecimal digits" in capsys.readouterr().err


def test_deck_reads_the_cache_without_the_kit(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    monkeypatch.delenv("FLOW_HOME", raising=False)
    stored = tmp_path / "cache" / KEY[:2] / f"{KEY}.sp"
    stored.parent.mkdir(parents=True)
    stored.write_text("* a deck\n.end\n")
    assert cli.main(["--build", str(tmp_path), "deck", KEY.upper()]) == 0
    assert capsys.readouterr().out == "* a deck\n.end\n"


@pytest.mark.parametrize("argv", [["run", "--cell", "nokit"], ["run", "--corner", "nokit_low"],
                                  ["liberty", "--flavour", "nokit"]])
def test_an_unknown_name_lists_the_known_ones(argv, capsys):
    assert exit_code(argv) == 2
    said = capsys.readouterr().err
    assert "invalid choice" in said and ("INVx1" in said or "tt_nominal" in said or "'SL'" in said)


@pytest.mark.parametrize("argv, problem", [
    (["run", "--flavour", "L", "--corner", "ss_low"], "keeps no configuration of the sample"),
    (["liberty", "--cell", "XOR2xp5"], "library sample ci has no cell XOR2xp5; it holds INVx1, NAND2xp5, AOI21xp5"),
    (["liberty", "--flavour", "L"], "library sample ci has no flavour L; it holds R"),
])
def test_a_selection_outside_the_sample_fails_before_any_run(tmp_path, argv, problem, capsys):
    build = tmp_path / "build"
    assert cli.main(["--build", str(build), *argv]) == 2
    assert problem in capsys.readouterr().err
    assert not build.exists()


def test_a_build_folder_that_cannot_be_written_is_named(capsys):
    assert cli.main(["--build", "/sys/icspark", "run", "--cell", "INVx1", "--corner", "tt_nominal"]) == 2
    assert "cannot write the folder /sys/icspark" in capsys.readouterr().err


def test_a_bad_grid_plan_fails_before_any_simulation(tmp_path, monkeypatch, capsys):
    plan = tmp_path / "grids.json"
    plan.write_text(json.dumps({"grids": [{"cell": "INVx1_ASAP7_75t_R", "corner": "tt_nominal", "arc": "A",
                                           "index_1": [20.0, 10.0], "index_2": [1.0]}], "left_out": []}))
    monkeypatch.setattr(liberty, "PLAN", plan)
    build = tmp_path / "build"
    assert cli.main(["--build", str(build), "liberty", "--sample", "ci"]) == 1
    assert "INVx1_ASAP7_75t_R tt_nominal A: index_1" in capsys.readouterr().err
    assert not build.exists()


def test_an_interrupt_ends_with_one_line_and_130(monkeypatch, capsys):
    def interrupted(*arguments, **options):
        raise Interrupted(7, 40, 3, Path("build/cache"))

    monkeypatch.setattr(flow, "run", interrupted)
    assert cli.main(["run"]) == 130
    said = capsys.readouterr().err.splitlines()
    assert said == ["icspark: interrupted: 7 finished runs kept in build/cache, 40 queued runs cancelled, "
                    "3 running ngspice processes ended"]

    def stopped(*arguments, **options):
        raise KeyboardInterrupt

    monkeypatch.setattr(flow, "run", stopped)
    assert cli.main(["run"]) == 130
    (line,) = capsys.readouterr().err.splitlines()
    assert line.startswith("icspark: interrupted; finished runs stay in build/cache")


def test_the_selection_reaches_the_run(monkeypatch):
    seen = {}

    def run(sample, jobs, build, command, selection):
        seen.update(sample=sample, jobs=jobs, selection=selection, command=command)
        return 0

    monkeypatch.setattr(flow, "run", run)
    assert cli.main(["--jobs", "3", "run", "--cell", "NAND2xp5", "--cell", "INVx1", "--cell", "INVx1",
                     "--corner", "ss_low"]) == 0
    assert seen["jobs"] == 3 and seen["sample"] == "ci"
    assert seen["selection"].cells == ("NAND2xp5", "INVx1") and seen["selection"].corners == ("ss_low",)
    assert seen["command"].endswith("run --cell NAND2xp5 --cell INVx1 --cell INVx1 --corner ss_low")


def test_make_passes_jobs_to_the_run_and_the_tests():
    import os

    root = Path(__file__).resolve().parent.parent
    # under make test JOBS=N the outer make hands JOBS=N down both in MAKEFLAGS and as an
    # environment variable, and either would set the plain run's JOBS below, so the nested
    # make starts without them
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS", "JOBS")}
    said = subprocess.run(["make", "-n", "-W", "pyproject.toml", "run", "test", "JOBS=3"], cwd=root,
                          env=environment, capture_output=True, text=True, check=True).stdout
    assert ".venv/bin/icspark --jobs 3 run --sample ci" in said
    assert "ICSPARK_JOBS=3 .venv/bin/python -m pytest -q" in said
    plain = subprocess.run(["make", "-n", "-W", "pyproject.toml", "run"], cwd=root,
                           env=environment, capture_output=True, text=True, check=True).stdout
    assert ".venv/bin/icspark  run --sample ci" in plain


@pytest.mark.parametrize("text, jobs", [("", None), ("1", 1), (" 4 ", 4)])
def test_the_tests_take_their_jobs_from_the_environment(monkeypatch, text, jobs):
    monkeypatch.setenv("ICSPARK_JOBS", text)
    assert jobs_from_environment() == jobs


@pytest.mark.parametrize("text", ["0", "-2", "2.5", "all"])
def test_the_tests_refuse_a_bad_job_count(monkeypatch, text):
    monkeypatch.setenv("ICSPARK_JOBS", text)
    with pytest.raises(pytest.UsageError, match="not a whole number of at least 1"):
        jobs_from_environment()


# the wire bench and check-pending take the sample that the configuration names

ROOT = Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("config, sample", [("icspark.toml", "ci"), ("icspark_full.toml", "full")])
def test_the_wire_bench_runs_the_sample_of_its_configuration(monkeypatch, config, sample):
    import shlex
    import tomllib

    seen = {}

    def bench_wire(jobs, build, name):
        seen["sample"] = name
        return 0

    monkeypatch.setattr(flow, "bench_wire", bench_wire)
    with (ROOT / "signoff" / config).open("rb") as handle:
        (wire,) = [b for b in tomllib.load(handle)["bench"] if b["name"] == "wire"]
    words = shlex.split(wire["command"])
    assert words[:3] == ["python", "-m", "icspark"]
    assert cli.main(words[3:]) == 0
    assert seen["sample"] == sample


def test_the_wire_bench_needs_a_known_sample(capsys):
    assert exit_code(["bench", "wire"]) == 2
    assert "bench wire needs --sample" in capsys.readouterr().err
    assert cli.main(["bench", "wire", "--sample", "nokit"]) == 2
    assert "unknown sample 'nokit'" in capsys.readouterr().err
    assert exit_code(["bench", "qcrit", "--sample", "full"]) == 2


def check_files(tmp_path, sample, selection):
    config = tmp_path / "icspark_full.toml"
    config.write_text(f'[[bench]]\nname = "wire"\ncommand = "python -m icspark bench wire --sample {sample}"\n'
                      f'[[spec]]\nname = "rc_qcrit"\nfigure = "wire.rc_qcrit_ratio"\ncorners = ["tt_nominal"]\n')
    pending = tmp_path / "pending"
    pending.write_text("wire:A_M3_300um  charge -5.6 %\nicspark_full:spec:pi_left_out  A_M3_300um\n")
    nets = tmp_path / "nets"
    nets.mkdir(exist_ok=True)
    if selection is not None:
        (nets / "pi_models.csv").write_text(f"net,corner,pi_model,rc_model,selection\n"
                                            f"A_M3_300um,tt_nominal,left out,written,{selection}\n"
                                            f"B_M3_100um,tt_nominal,written,,{selection}\n")
    return ["--build", str(tmp_path), "check-pending", "--config", str(config), "--pending", str(pending)]


def test_check_pending_reads_the_table_of_the_named_sample(tmp_path, monkeypatch, capsys):
    # the committed grid plan is read as well; it leaves no arc out
    assert cli.main(check_files(tmp_path, "full", "whole sample full")) == 0
    assert cli.main(check_files(tmp_path, "full", "whole sample ci")) == 2
    assert "not of the whole sample full; run icspark run --sample full" in capsys.readouterr().err
    (tmp_path / "nets" / "pi_models.csv").unlink()
    assert cli.main(check_files(tmp_path, "full", None)) == 2
    assert "pi model table missing" in capsys.readouterr().err
    assert cli.main(check_files(tmp_path, "nokit", "whole sample nokit")) == 2
    assert "unknown sample 'nokit'" in capsys.readouterr().err
