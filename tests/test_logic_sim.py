"""Figures of the start-up logic benches in Icarus, and the reset test's count of unknown outputs."""
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "sram_calibration.sv"
sys.path.insert(0, str(ROOT / "benches"))
import logic_sim  # noqa: E402
from logic_sim import LogicBenchError  # noqa: E402


def test_figures_known_answer():
    found = logic_sim.figures("failure at 5000 ps: column 3 ended on code 12\nsearches = 33\nfailures = 2\n", "failures")
    assert found == {"searches": 33, "failures": 2}


def test_figure_missing_fails():
    with pytest.raises(LogicBenchError, match="no failures"):
        logic_sim.figures("searches = 33\n", "failures")


@pytest.mark.parametrize("line", ["failures = ", "failures = two", "column 3 code = 12 nearest 13", "failures = 2 3"])
def test_garbled_line_fails(line):
    with pytest.raises(LogicBenchError, match="garbled"):
        logic_sim.figures(f"{line}\nsearches = 33\n", "searches")


def test_figure_twice_fails():
    with pytest.raises(LogicBenchError, match="twice"):
        logic_sim.figures("failures = 0\nfailures = 1\n", "failures")


def test_reset_test_clean(tmp_path):
    _, found = logic_sim.run("logic_reset", tmp_path)
    assert found["unknown_outputs"] == 0
    assert found["samples"] > 4000


def test_reset_test_counts_a_synchronous_reset(tmp_path):
    # Without the reset in its sensitivity list the search block stays unknown from
    # time zero to the first falling edge of its gated clock, 10 ns later. That is
    # 40 samples of all 82 output bits, and the second search starts from known codes.
    text = RTL.read_text()
    start = text.index("always_ff @(negedge search_clock or negedge rst_n) begin\n    if (!rst_n) begin\n      trim")
    variant = text[:start] + text[start:].replace(" or negedge rst_n", "", 1)
    (tmp_path / "variant.sv").write_text(variant)
    _, found = logic_sim.run("logic_reset", tmp_path, ["benches/logic_reset.sv", str(tmp_path / "variant.sv")])
    assert found["unknown_outputs"] == 40 * 82


def test_missing_source_fails(tmp_path):
    with pytest.raises(LogicBenchError, match="missing source"):
        logic_sim.run("logic_reset", tmp_path, ["benches/logic_reset.sv", str(tmp_path / "none.sv")])


def test_compiler_message_fails(tmp_path):
    # a module without a time unit ahead of the timed ones draws a warning
    (tmp_path / "variant.sv").write_text("module extra (input x);\nendmodule\n" + RTL.read_text())
    with pytest.raises(LogicBenchError, match="iverilog"):
        logic_sim.run("logic_reset", tmp_path, ["benches/logic_reset.sv", str(tmp_path / "variant.sv")])
