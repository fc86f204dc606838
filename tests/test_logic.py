import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import logic  # noqa: E402
from measure import BenchError  # noqa: E402


def test_count_reads_the_figure():
    text = "fail: offset 3.30 mV: code 40, 41 expected\nbench_checks = 582\nbench_failures = 12\n"
    assert logic.count(text, "bench_failures") == 12
    assert logic.count(text, "bench_checks") == 582


def test_count_refuses_a_missing_figure():
    with pytest.raises(BenchError):
        logic.count("bench_checks = 582\n", "bench_failures")


def test_count_refuses_a_repeated_figure():
    with pytest.raises(BenchError):
        logic.count("bench_failures = 0\nbench_failures = 3\n", "bench_failures")


@pytest.mark.parametrize("value", ["x", "-1", "2.5", ""])
def test_count_refuses_a_garbled_figure(value):
    with pytest.raises(BenchError):
        logic.count(f"reset_unknown_outputs = {value}\n", "reset_unknown_outputs")
