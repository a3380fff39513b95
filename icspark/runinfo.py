import json
import re
import resource
import subprocess
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WHOLE = "whole sample"


class SelectionError(ValueError):
    pass


def job_count(text: str) -> int:
    """ngspice runs at once, as a user writes it."""
    if not re.fullmatch(r"\d+", text.strip()) or int(text) < 1:
        raise ValueError(f"{text!r} is not a whole number of at least 1")
    return int(text)


def git_commit() -> str:
    try:
        commit = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown (not a git checkout)"
    return f"{commit} with uncommitted changes" if dirty else commit


def cpu_seconds() -> float:
    """CPU time of this process and of the ngspice runs it waited for."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


@dataclass(frozen=True)
class Selection:
    """The cells, flavours and corners that a run keeps of its sample; an empty field keeps all."""
    cells: tuple[str, ...] = ()
    flavours: tuple[str, ...] = ()
    corners: tuple[str, ...] = ()

    @property
    def whole(self) -> bool:
        return not (self.cells or self.flavours or self.corners)

    def describe(self, sample: str) -> str:
        if self.whole:
            return f"{WHOLE} {sample}"
        kept = [f"{what} {' '.join(names)}" for what, names in
                (("cells", self.cells), ("flavours", self.flavours), ("corners", self.corners)) if names]
        return f"sample {sample}, {', '.join(kept)}"

    def keep(self, what: str, holder: str, known) -> tuple[str, ...]:
        """The known names that the selection keeps, in their own order. A selected name that the
        holder does not know fails, and the message lists the ones it knows."""
        chosen = getattr(self, what)
        known = tuple(known)
        unknown = [name for name in chosen if name not in known]
        if unknown:
            raise SelectionError(f"{holder} has no {what[:-1]} {', '.join(unknown)}; "
                                 f"it holds {', '.join(known)}")
        return tuple(name for name in known if not chosen or name in chosen)

    def as_dict(self) -> dict:
        return {"cells": list(self.cells), "flavours": list(self.flavours), "corners": list(self.corners)}


def replacement_notice(manifest: Path, selection: Selection, chosen: str, what: str) -> str | None:
    """The line to print when a selected run is about to replace what a whole-sample run wrote."""
    if selection.whole or not manifest.is_file():
        return None
    try:
        earlier = json.loads(manifest.read_text())
        whole = str(earlier.get("selection", WHOLE)).startswith(WHOLE)
        made = f"{earlier.get('command', 'an earlier run')} on {earlier.get('date', 'an unknown date')}"
    except (OSError, ValueError, AttributeError):
        whole, made = True, f"an earlier run whose {manifest.name} does not read"
    if not whole:
        return None
    return (f"icspark: this run of {chosen} replaces the {what} of the whole-sample run in "
            f"{manifest.parent} ({made}); give another --build to keep them")
