import os
import subprocess
import sys

TABLE = os.path.join(os.path.dirname(__file__), "..", "benches", "table.py")


def run(tmp_path, text):
    log = tmp_path / "post.log"
    log.write_text(text)
    return subprocess.run([sys.executable, TABLE, str(log)], capture_output=True, text=True)


def test_table_marks_a_wrong_flag(tmp_path):
    result = run(tmp_path, "conv1_pair0_va_mv = 200\nconv1_pair0_vb_mv = 290\nconv1_pair0_width_us = 1.8\n"
                           "conv1_pair0_flag = 0\nconv1_pair0_expected = 1\nwrong_flags = 1\n")
    assert result.returncode == 0
    assert "wrong" in result.stdout.splitlines()[1]
    assert result.stdout.splitlines()[-1] == "wrong flags: 1"


def test_table_fails_on_a_missing_figure(tmp_path):
    result = run(tmp_path, "conv1_pair0_va_mv = 200\nconv1_pair0_flag = 0\n")
    assert result.returncode != 0


def test_table_fails_on_an_empty_log(tmp_path):
    assert run(tmp_path, "").returncode != 0
