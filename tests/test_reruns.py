from pathlib import Path

from icspark.pool import Job, Outcome, stopped_on_timestep
from icspark.strike import SETTINGS, run_with_reruns, unfinished_width

TIMESTEP = "doAnalyses: TRAN:  Timestep too small; time = 6.2408e-11, timestep = 6.25e-24"
BOUND = "interrupted by the point bound: tran simulation interrupted"
MISSING = "expected figures not printed: gated_amp, gated_start, gated_cross1, gated_cross2"
UNFINISHED_LOG = "Error: measure  gated_cross2  when(WHEN) : out of interval"
NO_CROSSING_LOG = ("Error: measure  gated_cross1  when(WHEN) : out of interval\n"
                   "Error: measure  gated_cross2  when(WHEN) : out of interval")


class ScriptedPool:
    """Answers each deck from a table of (deck text) -> (error, log text)."""

    def __init__(self, answers, folder):
        self.answers, self.folder, self.decks = answers, folder, []

    def run(self, jobs, progress=None):
        outcomes = []
        for job in jobs:
            self.decks.append(job.deck)
            error, text = self.answers.get(job.deck, (None, ""))
            log = self.folder / f"{len(self.decks)}.log"
            log.write_text(text)
            outcomes.append(Outcome(job, job.deck, ["done = 1"], error, log))
        return outcomes


def deck(solver, stop):
    return f"solver={solver} stop={stop}"


def remake(index, solver, stop):
    return Job(deck(solver, stop), ("done",), f"job {index}")


def test_timestep_stop_is_rerun_once_with_tighter_control(tmp_path):
    answers = {deck("", 1): ("ngspice ended with code 1", TIMESTEP)}
    pool = ScriptedPool(answers, tmp_path)
    (outcome,) = run_with_reruns(pool, [remake(0, "", 1)], remake)
    assert outcome.ok and outcome.job.deck == deck(SETTINGS.rerun_options, 1)

    # a rerun that stops again stays failed
    answers[deck(SETTINGS.rerun_options, 1)] = ("ngspice ended with code 1", TIMESTEP)
    pool = ScriptedPool(answers, tmp_path)
    (outcome,) = run_with_reruns(pool, [remake(0, "", 1)], remake)
    assert not outcome.ok and len(pool.decks) == 2


def test_a_run_at_its_point_bound_is_rerun_once_as_a_timestep_stop_is(tmp_path):
    answers = {deck("", 1): (BOUND, "tran simulation interrupted")}
    pool = ScriptedPool(answers, tmp_path)
    (outcome,) = run_with_reruns(pool, [remake(0, "", 1)], remake)
    assert outcome.ok and outcome.job.deck == deck(SETTINGS.rerun_options, 1)

    answers[deck(SETTINGS.rerun_options, 1)] = (BOUND, "tran simulation interrupted")
    pool = ScriptedPool(answers, tmp_path)
    (outcome,) = run_with_reruns(pool, [remake(0, "", 1)], remake)
    assert outcome.error == BOUND and len(pool.decks) == 2


def test_unfinished_width_gets_later_stops_up_to_the_last(tmp_path):
    answers = {deck("", 1): (MISSING, UNFINISHED_LOG), deck("", 2): (MISSING, UNFINISHED_LOG)}
    pool = ScriptedPool(answers, tmp_path)
    (outcome,) = run_with_reruns(pool, [remake(0, "", 1)], remake)
    assert outcome.ok and outcome.job.deck == deck("", 4)

    # still beyond VDD/2 at the last stop: the failure stands
    answers[deck("", 4)] = (MISSING, UNFINISHED_LOG)
    pool = ScriptedPool(answers, tmp_path)
    (outcome,) = run_with_reruns(pool, [remake(0, "", 1)], remake)
    assert not outcome.ok and pool.decks == [deck("", 1), deck("", 2), deck("", 4)]


def test_other_failures_are_not_rerun(tmp_path):
    answers = {deck("", 1): (MISSING, NO_CROSSING_LOG),
               deck("x", 1): ("ngspice ended with code 1", "Error: singular matrix")}
    pool = ScriptedPool(answers, tmp_path)
    outcomes = run_with_reruns(pool, [remake(0, "", 1), Job(deck("x", 1), ("done",), "other")], remake)
    assert [o.ok for o in outcomes] == [False, False] and len(pool.decks) == 2


def test_rerun_tests_read_the_failure(tmp_path):
    job = Job("deck", ("done",), "job")
    log = tmp_path / "run.log"
    assert not stopped_on_timestep(Outcome(job, "k", [], None, None))
    assert not stopped_on_timestep(Outcome(job, "k", [], "ngspice ended with code 1", Path("/nonexistent/log")))
    log.write_text(UNFINISHED_LOG)
    assert unfinished_width(Outcome(job, "k", [], MISSING, log))
    assert not unfinished_width(Outcome(job, "k", [], None, log))
    assert not unfinished_width(Outcome(job, "k", [], "ngspice ended with code 1", log))
    log.write_text(NO_CROSSING_LOG)
    assert not unfinished_width(Outcome(job, "k", [], MISSING, log))
    assert not unfinished_width(Outcome(job, "k", [], MISSING, tmp_path / "missing.log"))
