"""CPU time a simulated cycle, read by records/cycle_cost.py from known run folders."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "records" / "cycle_cost.py"
CASES = ROOT / "tests" / "cases" / "cycle_cost"


def run(short, long):
    return subprocess.run([sys.executable, str(SCRIPT), str(CASES / short), str(CASES / long)], capture_output=True, text=True)


def figures(result):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in result.stdout.splitlines())}


def test_known_cost():
    # 280 s more for 10 more cycles
    result = run("short", "long")
    assert result.returncode == 0, result.stderr
    found = figures(result)
    assert found["cycles"] == 10
    assert found["cpu_per_cycle_s"] == pytest.approx(28.0, abs=0.01)
    assert found["short_cpu_s"] == pytest.approx(240.5)
    assert found["long_cpu_s"] == pytest.approx(520.5)


def test_swapped_decks_fail():
    result = run("long", "short")
    assert result.returncode != 0
    assert "longer" in result.stderr


def test_equal_lengths_fail():
    result = run("same_length", "short")
    assert result.returncode != 0


def test_long_run_cheaper_than_short_fails():
    result = run("short", "cheap_long")
    assert result.returncode != 0
    assert "no more CPU time" in result.stderr


@pytest.mark.parametrize("case", ["misread", "garbled_time", "stopped", "missing"])
def test_bad_run_fails(case):
    result = run("short", case)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "cycle_cost:" in result.stderr
