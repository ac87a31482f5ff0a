"""Commit a report names"""

import subprocess

import pytest

from emrix import cli, receiver, reports
from emrix.reports import ReportError, commit_state
from report_cases import proof_tree


def git(folder, *words):
    result = subprocess.run(["git", "-c", "user.name=tests", "-c", "user.email=tests@localhost", *words],
                            cwd=folder, capture_output=True, text=True, check=True)
    return result.stdout.strip()


@pytest.fixture
def checkout(tmp_path, monkeypatch):
    """A clean repository of one tracked file, standing in for the repository root."""
    folder = tmp_path / "checkout"
    folder.mkdir()
    git(folder, "init", "-q")
    (folder / "tracked.txt").write_text("first\n")
    git(folder, "add", "tracked.txt")
    git(folder, "commit", "-q", "-m", "first")
    monkeypatch.setattr(reports, "ROOT", folder)
    return folder


def test_clean_checkout_gives_its_commit(checkout):
    commit = git(checkout, "rev-parse", "--short=7", "HEAD")
    print(f"\ncommit_state: a clean checkout gives {commit}, and an untracked file changes nothing", flush=True)
    (checkout / "untracked.txt").write_text("new\n")
    assert commit_state() == commit


def test_changed_checkout_is_refused_unless_allowed(checkout):
    print("\ncommit_state: one changed tracked file is refused, and named when allowed", flush=True)
    commit = git(checkout, "rev-parse", "--short=7", "HEAD")
    (checkout / "tracked.txt").write_text("second\n")
    with pytest.raises(ReportError, match="1 changed tracked files.*give --allow-changes"):
        commit_state()
    assert commit_state(allow_changes=True) == f"{commit} with 1 tracked files changed"


def test_written_reports_do_not_count(checkout):
    print("\ncommit_state: a changed report or sample leaves the commit clean, a changed source does not", flush=True)
    commit = git(checkout, "rev-parse", "--short=7", "HEAD")
    for folder in ("reports", "samples", "emrix"):
        (checkout / folder).mkdir()
        (checkout / folder / "written.md").write_text("first\n")
        git(checkout, "add", f"{folder}/written.md")
    git(checkout, "commit", "-q", "-m", "written")
    commit = git(checkout, "rev-parse", "--short=7", "HEAD")
    (checkout / "reports" / "written.md").write_text("second\n")
    (checkout / "samples" / "written.md").write_text("second\n")
    assert commit_state() == commit
    (checkout / "emrix" / "written.md").write_text("second\n")
    with pytest.raises(ReportError, match="1 changed tracked files"):
        commit_state()


def test_report_on_a_changed_checkout(checkout, tmp_path, capsys):
    print("\nreport receiver: refused on a changed checkout without --allow-changes, and says so with it",
          flush=True)
    commit = git(checkout, "rev-parse", "--short=7", "HEAD")
    (checkout / "tracked.txt").write_text("second\n")
    compared = [{"group": "inv__A_Y", "class": "data input", "edge": "rise", "kind": "receiver_capacitance1_rise",
                 "written": 0.0101, "independent": 0.01, "error_pct": 1.0, "passed": True}]
    proof = {"summary": receiver.summary(compared), "rows": compared, "library": "case.lib", "cells": ["inv"],
             "core_seconds": 1.0, "simulated_decks": 0, "cached_decks": 0}
    run = {"commit": "abc1234", "ngspice": "ngspice-45", "library": "case.lib", "core_seconds": 1.0}
    arguments = proof_tree(tmp_path, "receiver", proof, run)
    assert cli.main(["report", "receiver", *arguments]) == 1
    assert "give --allow-changes" in capsys.readouterr().err
    assert not (tmp_path / "receiver.md").exists()

    assert cli.main(["report", "receiver", *arguments, "--allow-changes"]) == 0
    first = (tmp_path / "receiver.md").read_text().splitlines()[0]
    print(f"  {first}", flush=True)
    assert f"--allow-changes` at commit {commit} with 1 tracked files changed." in first


def test_frame_table_escapes_bars_and_refuses_a_missing_column():
    import pandas as pd
    from emrix.reports import frame_table
    print("\nframe_table: a bar in a heading or a cell is escaped, and a column that is not there fails", flush=True)
    frame = pd.DataFrame({"error": [1.5], "entry": ["A|Y"]})
    text = frame_table(frame, {"error": "Median |error|", "entry": "Entry"}, right=("error",))
    assert text.splitlines() == ["| Median \\|error\\| | Entry |", "|---:|---|", "| 1.5 | A\\|Y |"]
    with pytest.raises(ReportError, match="no column worst"):
        frame_table(frame, {"worst": "Worst"})
