"""The project stands alone: no tracked file names a folder or document outside the repository
(the files it relies on are described in doc/). Reads every file that git tracks, except this
test itself, and fails on a reference to a sibling folder."""
import os
import subprocess

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
OUTSIDE = ("../shared", "shared/architecture", "shared/specification", "shared/notes",
           "shared/design-review", "shared/lock", "/work/")


def tracked():
    out = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True,
                         check=True).stdout.split()
    assert out, "git lists no file"
    # (a file removed in the work tree but not yet in git's index is not part of the project)
    return [p for p in out if p != "tests/test_standalone.py"
            and os.path.isfile(os.path.join(ROOT, p))]


def test_no_file_names_outside_folders():
    found = []
    for path in tracked():
        try:
            text = open(os.path.join(ROOT, path), encoding="utf-8").read()
        except (UnicodeDecodeError, IsADirectoryError):
            continue            # binary files (PNG plots)
        found += [f"{path}: {word}" for word in OUTSIDE if word in text]
    assert not found, found


def test_a_planted_reference_would_show(tmp_path):
    sample = "see ../shared/notes.md"
    assert any(word in sample for word in OUTSIDE)
