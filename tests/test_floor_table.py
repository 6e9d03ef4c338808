"""scripts/floor_table.py on synthetic tia_loop logs: the floor is the least code whose least
margin over it and every code above, over every run, is at least 52 deg; a run with a missing
code or an unreadable name fails."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import floor_table as ft  # noqa: E402


def write_run(base, name, pm):
    d = base / "spec" / "tia_loop" / name
    d.mkdir(parents=True)
    d.joinpath("run.log").write_text("".join(f"pm_c{c:02d} = {v}\nfc_c{c:02d} = 0.5\n"
                                             for c, v in enumerate(pm)))


def test_floor_over_corners_and_samples(tmp_path):
    rising = [40 + 3 * c for c in range(16)]                 # 52 from code 4
    write_run(tmp_path, "tt_cpad_10p", [60 + c for c in range(16)])
    write_run(tmp_path, "fast_cpad_10p", rising)
    # a mismatch sample a little worse at code 4: the floor moves to 5
    worse = list(rising)
    worse[4] = 51.5
    write_run(tmp_path, "fast_cpad_10p_sample_3", worse)
    # at 2 pF the margin falls with the code: code 15 decides, 0 is the floor
    write_run(tmp_path, "fast_cpad_2p", [70 - c for c in range(16)])
    table, rows = ft.compute([tmp_path])
    assert table == {10: 5, 2: 0}
    assert any(r.startswith("| 10 | 40.0 (fast) | 5 | 55.0 at code 5 (fast)") for r in rows)


def test_floor_refuses_missing_code_and_names(tmp_path):
    write_run(tmp_path, "tt_cpad_10p", [60] * 15)               # code 15 missing
    with pytest.raises(SystemExit):
        ft.compute([tmp_path])
    other = tmp_path / "b"
    write_run(other, "tt_10p", [60] * 16)                       # no pad in the name
    with pytest.raises(SystemExit):
        ft.compute([other])
    with pytest.raises(SystemExit):
        ft.compute([tmp_path / "nothing"])


def test_no_code_keeps_the_target(tmp_path):
    write_run(tmp_path, "fast_cpad_10p", [45] * 16)
    with pytest.raises(SystemExit):
        ft.compute([tmp_path])
