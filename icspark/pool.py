import fcntl
import os
import re
import subprocess
import time
from concurrent.futures import Executor, ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from tqdm import tqdm

from icspark.decks import deck_hash

FIGURE = re.compile(r"^(?:[A-Za-z_]\w*\.)?([A-Za-z_]\w*) = (\S+)$")
TROUBLE = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|singular matrix", re.I)


class RunError(RuntimeError):
    pass


@dataclass(frozen=True)
class Job:
    deck: str
    expects: tuple[str, ...]
    label: str = ""


@dataclass
class Outcome:
    job: Job
    key: str
    lines: list[str] = field(default_factory=list)
    error: str | None = None
    log: Path | None = None
    cached: bool = False

    @property
    def ok(self) -> bool:
        return self.error is None

    def figures(self) -> list[tuple[str, float]]:
        return parse_figures(self.lines)


def parse_figures(lines: list[str]) -> list[tuple[str, float]]:
    figures = []
    for line in lines:
        match = FIGURE.match(line.strip())
        if not match:
            raise RunError(f"unparsed line {line!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise RunError(f"unparsed value in {line!r}") from None
        if value != value or value in (float("inf"), float("-inf")):
            raise RunError(f"not a number in {line!r}")
        figures.append((match.group(1), value))
    return figures


def check_output(stdout: str, returncode: int, expects: tuple[str, ...]) -> tuple[list[str], str | None]:
    """The printed figure lines of a run, and what is wrong with the run if anything."""
    lines = [line.strip() for line in stdout.splitlines() if " = " in line and FIGURE.match(line.strip())]
    if returncode != 0:
        return lines, f"ngspice ended with code {returncode}"
    for line in stdout.splitlines():
        if TROUBLE.search(line):
            return lines, f"ngspice said: {line.strip()}"
    try:
        names = {name for name, _ in parse_figures(lines)}
    except RunError as error:
        return lines, str(error)
    missing = [name for name in expects if name not in names]
    if missing:
        return lines, f"expected figures not printed: {', '.join(missing)}"
    return lines, None


def _lock_folder(run_root: Path, count: int):
    while True:
        for index in range(count):
            folder = run_root / f"worker{index}"
            handle = open(folder / ".lock", "w")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            return folder, handle
        time.sleep(0.05)


def simulate(deck: str, key: str, run_root: str, count: int, command: str) -> tuple[str, int, str]:
    folder, handle = _lock_folder(Path(run_root), count)
    try:
        deck_file = folder / f"{key[:16]}.sp"
        deck_file.write_text(deck)
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        result = subprocess.run([command, "-b", deck_file.name], cwd=folder, env=environment,
                                capture_output=True, text=True, check=False)
        log = folder / f"{key[:16]}.log"
        log.write_text(result.stdout + result.stderr)
        return result.stdout, result.returncode, str(log)
    finally:
        handle.close()


class Pool:
    def __init__(self, build: Path, osdi: Path, jobs: int | None = None,
                 executor: Executor | None = None, command: str = "ngspice",
                 run_root: Path | None = None):
        self.build = Path(build)
        self.cache = self.build / "cache"
        self.failed = self.build / "failed"
        self.osdi = Path(osdi)
        self.jobs = jobs or os.cpu_count() or 1
        self.executor = executor
        self.command = command
        self.run_root = Path(run_root) if run_root else self.build / "runs"

    def prepare(self):
        self.cache.mkdir(parents=True, exist_ok=True)
        for index in range(self.jobs):
            folder = self.run_root / f"worker{index}"
            folder.mkdir(parents=True, exist_ok=True)
            (folder / ".spiceinit").write_text(f"osdi {self.osdi}\nset num_threads=1\n")

    def key(self, job: Job) -> str:
        return deck_hash(job.deck, Path.cwd(), self.osdi, self.command)

    def entry(self, key: str) -> Path:
        return self.cache / key[:2] / f"{key}.out"

    def lookup(self, job: Job, key: str) -> Outcome | None:
        path = self.entry(key)
        if not path.is_file():
            return None
        lines = path.read_text().splitlines()
        _, error = check_output("\n".join(lines), 0, job.expects)
        return Outcome(job, key, lines, error, cached=True)

    def store(self, outcome: Outcome):
        path = self.entry(outcome.key)
        path.parent.mkdir(parents=True, exist_ok=True)
        partial = path.with_suffix(".tmp")
        partial.write_text("\n".join(outcome.lines) + "\n")
        path.with_suffix(".sp").write_text(outcome.job.deck)
        partial.replace(path)

    def deck(self, key: str) -> str:
        path = self.entry(key).with_suffix(".sp")
        if not path.is_file():
            raise RunError(f"no deck for hash {key} in {self.cache}")
        return path.read_text()

    def run(self, jobs: list[Job], progress: str | None = None) -> list[Outcome]:
        self.prepare()
        outcomes: list[Outcome | None] = [None] * len(jobs)
        pending = {}
        for index, job in enumerate(jobs):
            key = self.key(job)
            hit = self.lookup(job, key)
            if hit is not None:
                outcomes[index] = hit
            else:
                pending.setdefault(key, []).append(index)

        executor = self.executor or ThreadPoolExecutor(max_workers=self.jobs)
        try:
            futures = {executor.submit(simulate, jobs[indices[0]].deck, key, str(self.run_root),
                                       self.jobs, self.command): key
                       for key, indices in pending.items()}
            done = as_completed(futures)
            if progress:
                done = tqdm(done, total=len(futures), desc=progress, leave=False, disable=None)
            for future in done:
                key = futures[future]
                stdout, returncode, log = future.result()
                first = jobs[pending[key][0]]
                lines, error = check_output(stdout, returncode, first.expects)
                outcome = Outcome(first, key, lines, error, Path(log))
                if error is None:
                    self.store(outcome)
                else:
                    self.failed.mkdir(parents=True, exist_ok=True)
                    kept = self.failed / f"{key}.log"
                    kept.write_text(Path(log).read_text())
                    outcome.log = kept
                for index in pending[key]:
                    outcomes[index] = Outcome(jobs[index], key, lines, error, outcome.log)
        finally:
            if self.executor is None:
                executor.shutdown()
        return outcomes
