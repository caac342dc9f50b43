# -----------------------------------------------------------------------------
# test_provenance.py   Commit and uncommitted sources named by run_commit
# -----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

PROJECT_ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(PROJECT_ROOT / "checks"))

import provenance  # noqa: E402
from check_command import CheckError  # noqa: E402


def repository(tmp_path):
    """A repository of two committed files, as the project's root."""
    for command in (["init", "-q"], ["config", "user.email", "test@example.com"],
                    ["config", "user.name", "test"]):
        subprocess.run(["git", *command], cwd=tmp_path, check=True)
    for name in ("Makefile", "cells.toml"):
        (tmp_path / name).write_text("first\n")
    subprocess.run(["git", "add", "."], cwd=tmp_path, check=True)
    subprocess.run(["git", "commit", "-q", "-m", "first"], cwd=tmp_path, check=True)
    return tmp_path


def test_clean_tree_gives_the_commit(tmp_path, monkeypatch):
    monkeypatch.setattr(provenance, "PROJECT_ROOT", repository(tmp_path))
    commit = provenance.run_commit(["Makefile", "cells.toml"])
    assert len(commit) == 7 and " " not in commit


@pytest.mark.parametrize("staged", [False, True])
def test_changed_file_is_named_whole(tmp_path, monkeypatch, staged):
    # an unstaged change gives a status line that starts with a space
    root = repository(tmp_path)
    monkeypatch.setattr(provenance, "PROJECT_ROOT", root)
    (root / "Makefile").write_text("second\n")
    if staged:
        subprocess.run(["git", "add", "Makefile"], cwd=root, check=True)
    text = provenance.run_commit(["Makefile", "cells.toml"])
    assert text.endswith(" with uncommitted changes to Makefile")


def test_missing_repository_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(provenance, "PROJECT_ROOT", tmp_path)
    with pytest.raises(CheckError):
        provenance.run_commit(["Makefile"])
