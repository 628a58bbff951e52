import re
from pathlib import Path

import pytest

from conftest import ROOT

RUN = re.compile(r"\b(?:[a-z]+-)+\d{8}-\w+")   # a run such as ring-main-20990101-0100
COMMITTED = ("liberty", "reports")


def named_runs(root):
    """Every run that the first line of a file under the committed folders names."""
    found = set()
    for name in COMMITTED:
        folder = Path(root) / name
        if not folder.is_dir():
            raise FileNotFoundError(f"{folder}: no such folder of committed files")
        for path in sorted(folder.rglob("*")):
            if path.is_file():
                with path.open("rb") as handle:
                    found.update(RUN.findall(handle.readline().decode("utf-8", "replace")))
    return found


def stale_runs(text, root):
    """(line, run) of every run that a text names and no committed file names in its first line."""
    known = named_runs(root)
    return [(number, run) for number, line in enumerate(text.split("\n"), 1) for run in RUN.findall(line)
            if run not in known]


def test_the_readme_names_only_runs_of_the_committed_files():
    text = (ROOT / "README.md").read_text()
    assert RUN.findall(text), "README.md names no run"
    stale = stale_runs(text, ROOT)
    assert not stale, "\n".join(f"README.md:{line}: run {run} is not named in the first line of any file under "
                                f"{' or '.join(COMMITTED)}" for line, run in stale)


def committed_stand_in(root):
    for name in COMMITTED:
        (root / name / "tt").mkdir(parents=True)
    (root / "liberty" / "tt" / "made_up.lib").write_text("/* from run main-20990101-0000: made up */\n")
    (root / "reports" / "made_up.md").write_text("<!-- from run ring-main-20990101-0100 -->\nmain-20990101-0200\n")


def test_a_run_named_only_below_the_first_line_is_stale(tmp_path):
    committed_stand_in(tmp_path)
    text = "tables of run main-20990101-0000\nrings of run ring-main-20990101-0100\nand main-20990101-0200.\n"
    assert stale_runs(text, tmp_path) == [(3, "main-20990101-0200")]


def test_a_missing_folder_of_committed_files_fails(tmp_path):
    (tmp_path / "liberty").mkdir()
    with pytest.raises(FileNotFoundError, match="reports: no such folder"):
        stale_runs("main-20990101-0000", tmp_path)
