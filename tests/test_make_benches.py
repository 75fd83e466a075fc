"""Measures that benches/make_benches.py writes into the whole-macro decks."""
import os
import re
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import make_benches  # noqa: E402


def run_access(tmp_path, fall_at, rise_at, falls=True):
    """Known Q15 edges after the clock edges at 20 ns and 30 ns; returns ngspice's output."""
    fall = f"{fall_at}n 1.2 {fall_at + 0.1}n 0" if falls else ""
    q_points = f"0 1.2 {fall} {rise_at}n 0 {rise_at + 0.1}n 1.2" if falls else f"0 0 {rise_at}n 0 {rise_at + 0.1}n 1.2"
    deck = "\n".join(["access measure check",
                      "VDD VDD 0 1.2",
                      "VCLK CLK 0 pulse(0 1.2 0 100p 100p 4.9n 10n)",
                      f"VQ Q15 0 pwl({q_points})",
                      "RQ Q15 0 1k", "RC CLK 0 1k",
                      ".control", "tran 10p 42n", *make_benches.access_measures(20e-9, 30e-9),
                      "print access_ns", ".endc", ".end"]) + "\n"
    path = tmp_path / "access.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=60)
    return result.stdout + result.stderr


def access_ns(output):
    found = re.findall(r"^access_ns\s*=\s*(\S+)", output, re.M)
    assert found, output
    return float(found[-1])


def test_access_takes_the_slower_rise(tmp_path):
    # clock crossings at 20.05 and 30.05 ns, Q15 crossings at 22.55 and 33.05 ns
    assert access_ns(run_access(tmp_path, 22.5, 33.0)) == pytest.approx(3.0, abs=0.02)


def test_access_takes_the_slower_fall(tmp_path):
    assert access_ns(run_access(tmp_path, 23.5, 32.0)) == pytest.approx(3.5, abs=0.02)


def test_access_without_a_fall_does_not_measure(tmp_path):
    output = run_access(tmp_path, 0, 33.0, falls=False)
    assert "failed" in output.lower()
    assert not re.findall(r"^access_ns\s*=\s*[-0-9.]", output, re.M)


def test_read_checks_follow_the_written_word():
    lines, terms = make_benches.read_checks([(5, 3)], "r")
    word = make_benches.word(3)
    check = next(line for line in lines if " param=" in line)
    for bit in range(make_benches.BITS):
        relation = ">" if word >> bit & 1 else "<"
        assert f"(r0_{bit} {relation} vdd/2)" in check
    assert terms == ["rok0"]


def test_read_checks_sample_before_the_next_edge():
    lines, _ = make_benches.read_checks([(5, 0)], "r")
    assert "at=59.0000n" in lines[0]


def test_words_are_unique_and_columns_see_both_values():
    words = [make_benches.word(address) for address in range(make_benches.WORDS)]
    assert len(set(words)) == make_benches.WORDS
    for bit in range(make_benches.BITS):
        assert {word >> bit & 1 for word in words} == {0, 1}
