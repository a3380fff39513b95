import stat

import pytest

from icspark.pool import Job, Pool, RunError, check_output, parse_figures

DECK = "* pool test\nr1 a 0 1\n.control\nprint x\n.endc\n.end\n"


def fake_ngspice(folder, body):
    script = folder / "fake-ngspice"
    script.write_text("#!/bin/sh\n"
                      "if [ \"$1\" = \"-v\" ]; then echo '** ngspice-45 : fake'; exit 0; fi\n" + body)
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return str(script)


@pytest.fixture
def osdi(tmp_path):
    path = tmp_path / "model.osdi"
    path.write_bytes(b"not a model")
    return path


def make_pool(tmp_path, osdi, body):
    return Pool(tmp_path / "build", osdi, jobs=2, command=fake_ngspice(tmp_path, body))


def test_clean_run_is_cached_and_read_back(tmp_path, osdi):
    pool = make_pool(tmp_path, osdi, "echo 'noise line'\necho 'const.x = 1.5'\necho 'done = 1'\n")
    job = Job(DECK, ("x", "done"))
    (first,) = pool.run([job])
    assert first.ok and not first.cached
    assert first.figures() == [("x", 1.5), ("done", 1.0)]
    assert pool.entry(first.key).is_file()
    (second,) = pool.run([job])
    assert second.cached and second.figures() == first.figures()
    assert pool.deck(first.key) == DECK


def test_killed_run_leaves_no_cache_entry(tmp_path, osdi):
    pool = make_pool(tmp_path, osdi, "echo 'const.x = 1.5'\necho 'done = 1'\nkill -9 $$\n")
    (outcome,) = pool.run([Job(DECK, ("x", "done"))])
    assert not outcome.ok
    assert "code" in outcome.error
    assert not pool.entry(outcome.key).exists()
    assert outcome.log.is_file()


def test_missing_printed_line_fails(tmp_path, osdi):
    pool = make_pool(tmp_path, osdi, "echo 'const.x = 1.5'\n")
    (outcome,) = pool.run([Job(DECK, ("x", "done"))])
    assert not outcome.ok and "done" in outcome.error
    assert not pool.entry(outcome.key).exists()


@pytest.mark.parametrize("line", ["x = 1.5e", "x = nan", "x = inf", "x = --1"])
def test_garbled_printed_line_fails(tmp_path, osdi, line):
    pool = make_pool(tmp_path, osdi, f"echo '{line}'\necho 'done = 1'\n")
    (outcome,) = pool.run([Job(DECK, ("x", "done"))])
    assert not outcome.ok
    assert not pool.entry(outcome.key).exists()


def test_ngspice_error_line_fails_despite_exit_zero(tmp_path, osdi):
    body = ("echo 'doAnalyses: TRAN:  Timestep too small; time = 5e-11'\n"
            "echo 'x = 1'\necho 'done = 1'\n")
    pool = make_pool(tmp_path, osdi, body)
    (outcome,) = pool.run([Job(DECK, ("x", "done"))])
    assert not outcome.ok and "too small" in outcome.error


def test_unparsed_figure_text():
    with pytest.raises(RunError):
        parse_figures(["x = one"])
    lines, error = check_output("x = 1\n", 0, ("x",))
    assert error is None and lines == ["x = 1"]
