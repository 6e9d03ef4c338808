"""scripts/tabulate.py on made-up run folders (no ngspice): the judging of a figure against the
rows that hold at its corner, the reading of signoff's run-folder names, the statistics, and the
failures that a missing sample or a doc without its generated part must give."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import tabulate as tb  # noqa: E402

LIMITS = {
    "tia_loop.pm_deg": [("tia_pm", 50, None, None, False)],
    "noise.in_fa": [("noise", None, 200, ["tt"], False)],
    "trim.phase_err_abs_deg": [("phase_trim", None, 0.5, None, False),
                               ("phase_trim_stretch", None, 0.2, None, True)],
}


def test_judge_met_and_missed():
    assert tb.judge(51.0, "tia_loop.pm_deg", "x_ff_hot_lv", LIMITS) == ("51", [])
    text, misses = tb.judge(49.8, "tia_loop.pm_deg", "fast", LIMITS)
    assert "missed" in text and misses == ["tia_pm at fast: 49.8 (at least 50)"]


def test_judge_row_at_fewer_corners_is_reference_only():
    text, misses = tb.judge(250.0, "noise.in_fa", "x_ff_hot_lv", LIMITS)
    assert misses == [] and "beyond the tt limit" in text
    text, misses = tb.judge(250.0, "noise.in_fa", "tt", LIMITS)
    assert misses and "missed" in text


def test_judge_stretch_is_a_note():
    text, misses = tb.judge(0.25, "trim.phase_err_abs_deg", "x_ss_hot", LIMITS)
    assert misses == [] and "stretch <= 0.2 missed" in text


def write_run(folder, text, log="run.log"):
    folder.mkdir(parents=True)
    (folder / log).write_text(text)


def test_mc_runs_reads_signoff_folder_names(tmp_path):
    base = tmp_path / "tia_loop.fast" / "spec" / "tia_loop"
    write_run(base / "fast_cpad_10p", "pm_deg = 49.8\n", "post.log")
    write_run(base / "fast_cpad_10p_sample_2", "pm_deg = 49.1\n", "post.log")
    base = tmp_path / "code_needed.tt" / "spec" / "code_needed"
    write_run(base / "tt_temp_27.0_sample_1", "temp_c = 27\ncode_needed = 6.4\n")
    runs = tb.mc_runs(tmp_path, "tia_loop")
    assert runs["fast"]["nominal"]["pm_deg"] == 49.8
    assert runs["fast"]["samples"][2]["pm_deg"] == 49.1
    assert tb.mc_runs(tmp_path, "code_needed")["tt"]["samples"][1]["code_needed"] == 6.4


def test_stats():
    n, mean, sigma = tb.stats([1.0, 2.0, 3.0])
    assert (n, mean) == (3, 2.0) and sigma == pytest.approx(1.0)


def test_mc_fails_on_missing_samples(tmp_path):
    base = tmp_path / "runs" / "opamp_offset.tt" / "spec" / "opamp_offset"
    for k in (1, 2):
        write_run(base / f"tt_sample_{k}", f"vos_mv = {0.1 * k}\nvos_d_mv = 0.1\n")
    # a voided run (no last line) does not count, though it printed vos_mv
    write_run(base / "tt_sample_3", "vos_mv = 5\n")
    doc = tmp_path / "mc.md"
    doc.write_text(f"head\n{tb.BEGIN}\n{tb.END}\ntail\n")
    assert tb.mc(tmp_path / "runs", doc, tmp_path / "s.csv", want=3) == 1   # sample 3, others
    text = doc.read_text()
    assert text.startswith("head\n") and text.endswith("tail\n")
    assert "| tt | opamp_offset.vos_mv | not run | 2 |" in text


def test_doc_without_markers_fails(tmp_path):
    doc = tmp_path / "x.md"
    doc.write_text("no markers\n")
    with pytest.raises(SystemExit):
        tb.replace_generated(doc, ["x"])
