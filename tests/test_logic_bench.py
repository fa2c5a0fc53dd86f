import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))

import logic_bench  # noqa: E402
from waveform import MeasureError  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_counts_of_a_clean_run():
    assert logic_bench.parse_counts(case("logic_bench_clean.log"), 0) == {"failures": 0, "unknown_outputs": 0}


def test_counts_of_a_failing_run():
    counts = logic_bench.parse_counts(case("logic_bench_failing.log"), 0)
    assert counts == {"failures": 7, "unknown_outputs": 2}


def test_missing_count_fails():
    text = case("logic_bench_clean.log").replace("unknown_outputs = 0\n", "")
    with pytest.raises(MeasureError, match="unknown_outputs"):
        logic_bench.parse_counts(text, 0)


@pytest.mark.parametrize("line", ["failures = many", "failures = 1.5", "failures =", "failures", "failures = -1"])
def test_garbled_count_fails(line):
    text = case("logic_bench_clean.log").replace("failures = 0", line)
    with pytest.raises(MeasureError):
        logic_bench.parse_counts(text, 0)


def test_count_printed_twice_fails():
    with pytest.raises(MeasureError, match="twice"):
        logic_bench.parse_counts("failures = 0\nfailures = 3\nunknown_outputs = 0\n", 0)


def test_crashed_run_fails_even_with_counts():
    with pytest.raises(MeasureError, match="exit code"):
        logic_bench.parse_counts(case("logic_bench_clean.log"), 1)


def test_fatal_run_fails():
    text = "FAILED bench.timeout at 20000000.000 ns\nFATAL: logic_bench did not finish\n"
    with pytest.raises(MeasureError):
        logic_bench.parse_counts(text, 1)


def test_main_prints_counts_and_failed_checks(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic_bench, "simulate", lambda folder, top: (case("logic_bench_failing.log"), 0))
    logic_bench.main([])
    printed = capsys.readouterr().out.splitlines()
    assert "failures = 14" in printed
    assert "unknown_outputs = 4" in printed
    assert any(line.startswith("FAILED direct.count_1024") for line in printed)
    assert all(" = " not in line for line in printed if line.startswith(("FAILED", "UNKNOWN")))


def test_main_fails_on_a_crash(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic_bench, "simulate", lambda folder, top: ("Segmentation fault\n", -11))
    with pytest.raises(MeasureError):
        logic_bench.main([])
