"""The logic's planted slips (tests/cases/slips/) and scripts/slips.py's judging and table, with
no simulation: each patch says it is a deliberate test bug, touches rtl/korvane_trim.sv alone and
applies to a copy of rtl/ (patch -p1 --dry-run); the runner's judging on typed-in bench output,
and its table kept across runs."""
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import slips  # noqa: E402

PATCHES = sorted((ROOT / "tests" / "cases" / "slips").glob("*.patch"))


def test_at_least_16_slips():
    assert len(PATCHES) >= 16


@pytest.mark.parametrize("patch", PATCHES, ids=lambda p: p.stem)
def test_slip_header_and_target(patch):
    text = patch.read_text()
    head = text.split("\n--- ", 1)[0]
    assert head.startswith("Deliberate test bug")
    assert "never part of the product" in head
    assert "\nChange:" in head and "\nWrong:" in head
    targets = [line for line in text.splitlines() if line.startswith("+++ ")]
    assert targets == ["+++ b/rtl/korvane_trim.sv"]
    assert [line for line in text.splitlines() if line.startswith("--- ")] == \
        ["--- a/rtl/korvane_trim.sv"]


@pytest.fixture(scope="module")
def rtl_copy(tmp_path_factory):
    tree = tmp_path_factory.mktemp("tree")
    shutil.copytree(ROOT / "rtl", tree / "rtl")
    return tree


@pytest.mark.parametrize("patch", PATCHES, ids=lambda p: p.stem)
def test_slip_applies(rtl_copy, patch):
    with open(patch) as f:
        r = subprocess.run(["patch", "-p1", "--dry-run", "--batch", "--forward"], cwd=rtl_copy,
                           stdin=f, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr


# ---------------------------------------------------------------- judging a run

NEW_CLEAN = """x_outputs = 0
unit_failures = 0
bench_failures = 0
failures = 0
checks = 2401
bad_input_failures = 0
bad_input_checks = 40
"""
OLD_CLEAN = "x_outputs = 0\nfailures = 0\nchecks = 2401\n"


def test_parse_figures_takes_every_integer_line():
    text = "logic: noise\nx_outputs = 3\nfailures = -1\nratio = 0.5\n  checks = 9\nchecks = 12\n"
    assert slips.parse_figures(text) == [("x_outputs", 3), ("failures", -1), ("checks", 12)]


def test_clean_output_is_missed():
    assert slips.judge(NEW_CLEAN, 0) == ("missed", [], "")
    assert slips.judge(OLD_CLEAN, 0) == ("missed", [], "")


def test_each_check_named_by_its_figure():
    text = NEW_CLEAN.replace("x_outputs = 0", "x_outputs = 2") \
        .replace("bad_input_failures = 0", "bad_input_failures = 5")
    assert slips.judge(text, 0) == ("caught", ["logic_reset", "logic_bad_input"], "")
    text = NEW_CLEAN.replace("unit_failures = 0", "unit_failures = 4") \
        .replace("failures = 0\nchecks", "failures = 4\nchecks")
    assert slips.judge(text, 1) == ("caught", ["logic_bench: unit bench"], "")
    text = NEW_CLEAN.replace("bench_failures = 0", "bench_failures = 1")
    assert slips.judge(text, 0)[1] == ["logic_bench: model bench"]
    # the output of today's bench: failures alone stands for logic_bench
    assert slips.judge(OLD_CLEAN.replace("failures = 0", "failures = 7"), 0) == \
        ("caught", ["logic_bench"], "")


def test_run_without_figures_is_a_bench_error():
    for code in (0, 1):
        outcome, by, note = slips.judge("logic: make logic_bench exited 2\n", code)
        assert outcome == "bench error" and by == [] and "no figure" in note


def test_non_zero_exit_without_a_catch_is_a_bench_error():
    # the reset test ran, the model bench could not: neither caught nor missed
    assert slips.judge("x_outputs = 0\n", 1)[0] == "bench error"
    assert slips.judge(OLD_CLEAN, 1)[0] == "bench error"


def test_missing_or_twice_printed_figure_is_a_bench_error():
    assert slips.judge("x_outputs = 0\n", 0) == ("bench error", [], "no failures")
    outcome, _, note = slips.judge(OLD_CLEAN + "failures = 0\n", 0)
    assert outcome == "bench error" and "twice" in note
    required = slips.REQUIRED + ("bad_input_failures",)
    assert slips.judge(OLD_CLEAN, 0, required) == ("bench error", [], "no bad_input_failures")


# ---------------------------------------------------------------- the table

CHANGES = {slips.BASELINE: "nothing: the tree as it is",
           "01_a": "when walking up, `a || b`", "02_b": "drops a check", "03_c": "another"}


def result(name, outcome, by=(), figures="x_outputs 0, failures 0, checks 9", note=""):
    return {"name": name, "change": CHANGES[name], "outcome": outcome, "caught_by": list(by),
            "note": note, "figures": figures}


def rows_of(results, run, old):
    return slips.merge(results, CHANGES, run, old)


def test_table_keeps_missed_rows_and_their_reasons():
    first = [result(slips.BASELINE, "missed"), result("01_a", "caught", ["logic_bench"]),
             result("02_b", "missed"), result("03_c", "bench error", note="no figure line")]
    lines = slips.table(rows_of(first, "abc1234+ 2026-01-01", {}))
    text = "\n".join(lines)
    assert "| `02_b` | drops a check | missed |" in text
    assert "`a \\|\\| b`" in text                     # a pipe in a cell stays in its cell
    assert "| `03_c` | another | bench error |" in text and "no figure line" in text
    assert "| `(none)` | nothing: the tree as it is | passes |" in text
    # a person writes the reason of the missed row
    lines = [line.replace("| abc1234+ 2026-01-01 |  |", "| abc1234+ 2026-01-01 | a tie is |")
             if "`02_b`" in line else line for line in lines]
    old = slips.old_rows("\n".join(lines))
    assert set(old) == {slips.BASELINE, "01_a", "02_b", "03_c"}
    assert old["01_a"][1] == "when walking up, `a \\|\\| b`"
    # a run of 03_c alone: the other rows stay as they were, the reason with them
    again = slips.table(rows_of([result("03_c", "missed")], "def5678 2026-01-02", old))
    assert len(again) == 2 + 4
    row_b = next(line for line in again if "`02_b`" in line)
    assert row_b.endswith("| missed | x_outputs 0, failures 0, checks 9 | abc1234+ 2026-01-01 | "
                          "a tie is |")
    assert any("`03_c`" in line and "| missed |" in line and "def5678" in line for line in again)
    # 02_b run again and still missed: the reason is kept; once caught it has none
    kept = slips.table(rows_of([result("02_b", "missed")], "def5678 2026-01-02", old))
    assert next(line for line in kept if "`02_b`" in line).endswith("| a tie is |")
    caught = slips.table(rows_of([result("02_b", "caught", ["logic_bad_input"])], "x", old))
    assert next(line for line in caught if "`02_b`" in line).endswith(
        "| logic_bad_input | x_outputs 0, failures 0, checks 9 | x |  |")


def test_table_lists_slips_not_run_yet():
    lines = slips.table(rows_of([result("01_a", "caught", ["logic_reset"])], "r", {}))
    assert any("`02_b`" in line and "not run yet" in line for line in lines)
    assert not any("`(none)`" in line for line in lines)


def test_page_needs_its_markers(tmp_path):
    page = tmp_path / "page.md"
    page.write_text("# page\n\nno markers\n")
    with pytest.raises(SystemExit):
        slips.split_page(page)
    page.write_text(f"# page\n\n{slips.BEGIN}\nold\n{slips.END}\n\nafter\n")
    slips.write_page(page, ["new"])
    assert page.read_text() == f"# page\n\n{slips.BEGIN}\nnew\n{slips.END}\n\nafter\n"


def test_change_of_reads_the_header():
    text = (PATCHES[0].read_text() if PATCHES else "")
    assert slips.change_of(text).startswith("when walking up")
    assert slips.change_of("Deliberate test bug.\nChange: a\nb\nWrong: c\n") == "a b"
