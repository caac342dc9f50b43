# -----------------------------------------------------------------------------
# provenance.py   Commit of a run, for generated documents
# -----------------------------------------------------------------------------

import subprocess
from pathlib import Path
from typing import Sequence

from check_command import CheckError

PROJECT_ROOT = Path(__file__).resolve().parent.parent


def git(*arguments: str) -> str:
    try:
        run = subprocess.run(["git", *arguments], cwd=PROJECT_ROOT,
                             capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise CheckError(f"git {' '.join(arguments)} could not run: {error}") from None
    if run.returncode != 0:
        raise CheckError(f"git {' '.join(arguments)} failed: {run.stderr.strip()}")
    # Only the end is stripped, because a status line starts with a space
    # where the index holds no change.
    return run.stdout.rstrip()


def run_commit(sources: Sequence[str]) -> str:
    """The commit that the run was made on, with any uncommitted source named."""
    commit  = git("rev-parse", "--short=7", "HEAD")
    changed = git("status", "--porcelain", "--", *sources)
    if not changed:
        return commit
    paths = sorted(line[3:] for line in changed.splitlines())
    return f"{commit} with uncommitted changes to {', '.join(paths)}"
