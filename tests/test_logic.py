import importlib.util
import os

import pytest

RUNNER = os.path.join(os.path.dirname(__file__), "..", "tb", "logic_bench.py")
spec = importlib.util.spec_from_file_location("logic_bench", RUNNER)
logic_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_bench)

FAILED = ("FAIL 18501ns flag_latch expected 0 got 1\n"
          "FAIL 19001ns flag[5] expected 0 got x\n")


def read(text, expected_checks=100):
    return logic_bench.read_log(text, expected_checks)


def test_clean_run():
    assert read("checks = 120\nfailures = 0\n") == ([], 0, 120)


def test_failures_are_counted_and_kept():
    failed, failures, checks = read(FAILED + "checks = 100\nfailures = 2\n")
    assert failures == 2
    assert checks == 100
    assert failed[1] == "FAIL 19001ns flag[5] expected 0 got x"


def test_power_down_and_sign_failures_are_kept():
    text = ("FAIL 2301ns pd expected 1 got x\n"
            "FAIL 412001ns sign[11] expected 0 got 1\n"
            "checks = 100\nfailures = 2\n")
    failed, failures, _ = read(text)
    assert failures == 2
    assert failed == ["FAIL 2301ns pd expected 1 got x", "FAIL 412001ns sign[11] expected 0 got 1"]


@pytest.mark.parametrize("text", [
    "",
    FAILED,
    "checks = 100\n",
    "checks = 100\nfailures = 0\nFAIL 18501ns flag_latch expected 0 got 1\n",
    "failures = 0\nchecks = 100\n",
    "checks = 100\nfailures = 0x\n",
    "checks = 100\nfailures = -1\n",
    "checks = 100\nfailures = 0\nfailures = 0\n",
    "checks = 100\nfailures = 1\n",
    FAILED + "checks = 100\nfailures = 1\n",
    "checks = 99\nfailures = 0\n",
    "VCD warning\nchecks = 100\nfailures = 0\n",
    "FAIL 18501ns flag_latch expected 0 got\nchecks = 100\nfailures = 1\n",
])
def test_broken_logs_fail(text):
    with pytest.raises(logic_bench.BrokenRun):
        read(text)


def test_short_run_fails_against_the_bench_count():
    checks = logic_bench.EXPECTED_CHECKS
    assert logic_bench.read_log(f"checks = {checks}\nfailures = 0\n") == ([], 0, checks)
    with pytest.raises(logic_bench.BrokenRun):
        logic_bench.read_log(f"checks = {checks - 1}\nfailures = 0\n")
