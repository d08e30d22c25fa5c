import os
import subprocess
import sys

TABLE = os.path.join(os.path.dirname(__file__), "..", "benches", "table.py")


def pair_lines(pair, va, vb, width, flag, expected, slope=None):
    lines = [f"conv1_pair{pair}_va_mv = {va}", f"conv1_pair{pair}_vb_mv = {vb}",
             f"conv1_pair{pair}_width_us = {width}", f"conv1_pair{pair}_flag = {flag}",
             f"conv1_pair{pair}_expected = {expected}"]
    if slope is not None:
        lines.append(f"conv1_pair{pair}_slope_mv_per_us = {slope}")
    return "\n".join(lines) + "\n"


def run(tmp_path, texts, pairs):
    paths = []
    for number, text in enumerate(texts):
        path = tmp_path / f"run{number}" / "post.log"
        path.parent.mkdir()
        path.write_text(text)
        paths.append(str(path))
    return subprocess.run([sys.executable, TABLE, "--pairs", str(pairs), *paths], capture_output=True, text=True)


def test_table_marks_a_wrong_flag(tmp_path):
    result = run(tmp_path, [pair_lines(0, 200, 290, 1.8, 0, 1) + "wrong_flags = 1\n"], 1)
    assert result.returncode == 0
    assert "wrong" in result.stdout.splitlines()[1]
    assert result.stdout.splitlines()[-1] == "wrong flags: 1"


def test_table_joins_one_log_a_pair(tmp_path):
    result = run(tmp_path, [pair_lines(1, 400, 200, 4.0, 1, 1, 50.0), pair_lines(0, 230, 200, 0.6, 0, 0, 50.0)], 2)
    assert result.returncode == 0
    rows = [line.split() for line in result.stdout.splitlines()[1:3]]
    assert [row[1] for row in rows] == ["0", "1"]
    assert [float(row[5]) for row in rows] == [30.0, 200.0]
    assert result.stdout.splitlines()[-1] == "wrong flags: 0"


def test_table_fails_on_a_missing_pair(tmp_path):
    assert run(tmp_path, [pair_lines(0, 200, 290, 1.8, 1, 1), pair_lines(2, 400, 400, 0.0, 0, 0)], 3).returncode != 0


def test_table_fails_on_a_pair_in_two_logs(tmp_path):
    assert run(tmp_path, [pair_lines(0, 200, 290, 1.8, 1, 1), pair_lines(0, 200, 290, 1.8, 1, 1)], 1).returncode != 0


def test_table_fails_on_a_missing_figure(tmp_path):
    assert run(tmp_path, ["conv1_pair0_va_mv = 200\nconv1_pair0_flag = 0\n"], 1).returncode != 0


def test_table_fails_on_an_empty_or_missing_log(tmp_path):
    assert run(tmp_path, [""], 1).returncode != 0
    result = subprocess.run([sys.executable, TABLE, "--pairs", "1", str(tmp_path / "none.log")],
                            capture_output=True, text=True)
    assert result.returncode != 0
