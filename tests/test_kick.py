"""SAE kick measures of benches/column_64.sp and benches/column_read.sp, on a stand-in with known kicks."""
import os
import re
import sys

import pytest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from spice_case import figure, run_deck  # noqa: E402

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
WAVES = os.path.join(ROOT, "tests", "cases", "kick", "waves.sp")
KICK_FIGURES = ("kick_rbl_mv", "kick_ref_mv", "kick_common_mv", "kick_differential_mv", "kick_mismatch_mv")
# the first SAE in the read of a 0, RBL at its precharge level and REF at VREF, and a later one
# with both at VREF
NORMAL = dict(rbl_a=1.32, ref_a=1.17, kick_rbl_a=0.070, kick_ref_a=0.050,
              sae_b=22e-9, rbl_b=1.17, ref_b=1.17, kick_rbl_b=0.040, kick_ref_b=0.040)


def control(path):
    text = open(os.path.join(ROOT, "benches", path)).read()
    return text[text.index(".control"):text.index(".endc") + len(".endc")].splitlines()


def column_64_measures():
    return control("column_64.sp")


def column_read_measures():
    """The bench's kick blocks with the measures that they rest on, and its kick echoes."""
    block = control("column_read.sp")
    start = block.index("* SAE kick in the read of a 0 (cycle 12), from SAE until the latch regenerates.")
    end = block.index("* Thresholds, where y at the start of regeneration crosses zero. y is linear")
    needed = [line for line in block if line.startswith(
        ("tran ", "meas tran vsup ", "let half ", "let level ", "let cm ", "meas tran ts1 ", "meas tran ts12 ",
         "meas tran tx1 "))]
    echoes = [line for line in block if line.startswith('echo "kick_')]
    assert len(needed) == 8 and len(echoes) == 6
    return [".control", *needed, *block[start:end], *echoes, ".endc"]


def waves(quiet=None):
    """The stand-in's lines, with the source named quiet held at 0 V."""
    lines, dropping = [], False
    for line in open(WAVES).read().splitlines():
        if line.startswith("+") and dropping:
            continue
        dropping = bool(quiet) and line.startswith(f"{quiet} ")
        lines.append(" ".join(line.split()[:3] + ["0"]) if dropping else line)
    return lines


def run(tmp_path, measures, quiet=None, **changes):
    values = dict(NORMAL, **changes)
    params = [f".param {name}={value!r}" for name, value in values.items()]
    deck = "\n".join(["kick measure check", *params, *waves(quiet), *measures, ".end"]) + "\n"
    return run_deck(tmp_path, "kick.sp", deck)


def test_column_64_known_kicks(tmp_path):
    output = run(tmp_path, column_64_measures())
    assert figure(output, "kick_rbl_mv") == pytest.approx(70.0, abs=0.5)
    assert figure(output, "kick_ref_mv") == pytest.approx(50.0, abs=0.5)
    assert figure(output, "kick_common_mv") == pytest.approx(60.0, abs=0.5)
    assert figure(output, "kick_differential_mv") == pytest.approx(20.0, abs=0.5)
    assert figure(output, "kick_mismatch_mv") == pytest.approx(20.0, abs=0.5)
    assert figure(output, "input_at_sae_mv") == pytest.approx(150.0, abs=0.5)
    assert figure(output, "cap_rbl_ff") == pytest.approx(2 / 0.030 - 2, rel=2e-3)
    assert figure(output, "cap_ref_ff") == pytest.approx(2 / 0.031 - 2, rel=2e-3)


def test_column_64_larger_kick_on_ref(tmp_path):
    output = run(tmp_path, column_64_measures(), kick_rbl_a=0.050, kick_ref_a=0.090)
    assert figure(output, "kick_differential_mv") == pytest.approx(-40.0, abs=0.5)
    assert figure(output, "kick_mismatch_mv") == pytest.approx(40.0, abs=0.5)
    assert figure(output, "kick_common_mv") == pytest.approx(70.0, abs=0.5)


def test_column_64_without_sae_gives_no_kick(tmp_path):
    output = run(tmp_path, column_64_measures(), quiet="VSAE")
    assert "Simulation interrupted" not in output
    for name in KICK_FIGURES:
        assert not re.findall(rf"^{name}\s*=\s*[-+]?[0-9.]", output, re.M), output


def test_column_read_takes_the_read_of_a_zero(tmp_path):
    # the first SAE (cycle 1) has both inputs at VREF with equal kicks, cycle 12 is the read of a 0
    output = run(tmp_path, column_read_measures(), rbl_a=1.17, ref_a=1.17, kick_rbl_a=0.040, kick_ref_a=0.040,
                 sae_b=122e-9, rbl_b=1.32, ref_b=1.17, kick_rbl_b=0.080, kick_ref_b=0.050)
    assert figure(output, "kick_rbl_mv") == pytest.approx(80.0, abs=0.5)
    assert figure(output, "kick_ref_mv") == pytest.approx(50.0, abs=0.5)
    assert figure(output, "kick_common_mv") == pytest.approx(65.0, abs=0.5)
    assert figure(output, "kick_differential_mv") == pytest.approx(30.0, abs=0.5)
    assert figure(output, "kick_mismatch_mv") == pytest.approx(30.0, abs=0.5)
    assert figure(output, "kick_mismatch_equal_mv") == pytest.approx(0.0, abs=0.5)


def test_column_read_equal_kick_is_apart(tmp_path):
    output = run(tmp_path, column_read_measures(), rbl_a=1.17, ref_a=1.17, kick_rbl_a=0.045, kick_ref_a=0.040,
                 sae_b=122e-9, rbl_b=1.32, ref_b=1.17, kick_rbl_b=0.050, kick_ref_b=0.080)
    assert figure(output, "kick_mismatch_equal_mv") == pytest.approx(5.0, abs=0.5)
    assert figure(output, "kick_differential_mv") == pytest.approx(-30.0, abs=0.5)
    assert figure(output, "kick_mismatch_mv") == pytest.approx(30.0, abs=0.5)


def test_column_read_without_a_read_sae_gives_no_kick(tmp_path):
    # SAE never fires in cycle 12
    output = run(tmp_path, column_read_measures(), sae_b=60e-9)
    assert "Simulation interrupted" not in output
    for name in KICK_FIGURES:
        assert not re.findall(rf"^{name}\s*=\s*[-+]?[0-9.]", output, re.M), output
