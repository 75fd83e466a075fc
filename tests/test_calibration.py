"""Icarus self-check of the start-up search in sram_calibration."""
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "sram_calibration.sv"
BENCH = ROOT / "tests" / "cases" / "trim_calibration" / "calibration_tb.sv"


def compile_bench(tmp_path, *options):
    binary = tmp_path / "calibration.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-Wall", *options, "-o", str(binary), str(BENCH), str(RTL)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return binary, result.stderr


def test_compiles_without_warnings(tmp_path):
    _, messages = compile_bench(tmp_path)
    assert messages.strip() == ""


def test_cosim_top_compiles_without_warnings(tmp_path):
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-DSRAM_CALIBRATION_COSIM", "-s", "sram_calibration_cosim",
                             "-o", str(tmp_path / "cosim.vvp"), str(RTL)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stderr.strip() == ""


def test_every_column_ends_on_its_nearest_code(tmp_path):
    binary, _ = compile_bench(tmp_path)
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=60)
    lines = [line for line in result.stdout.splitlines() if line.startswith("CALIBRATION")]
    assert result.returncode == 0, result.stderr
    assert lines == ["CALIBRATION PASS"], result.stdout
