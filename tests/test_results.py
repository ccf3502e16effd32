import subprocess
import sys

import pytest

from hawser import results


def test_last_value_wins_and_names_are_whole():
    text = "t_settle = 1\nt_settle_us = 2\nt_settle_us = 3.5e-1\n"
    assert results.figures(text, ["t_settle_us"]) == {"t_settle_us": 0.35}


def test_failed_measure_is_missing():
    with pytest.raises(results.MissingResult):
        results.figures("dark = failed\n", ["dark"])


def test_table_rejects_short_rows(tmp_path):
    (tmp_path / "wave.txt").write_text("0 1\n1 2\n2\n")
    with pytest.raises(results.MissingResult):
        results.table(tmp_path / "wave.txt", 2)


def test_post_without_folder_exits_with_error(tmp_path):
    done = subprocess.run([sys.executable, "-m", "hawser.inl", str(tmp_path / "absent")], capture_output=True, text=True)
    assert done.returncode != 0
    assert "=" not in done.stdout
