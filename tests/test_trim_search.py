"""Bisection, parsing and figures of the column_trim bench."""
import os
import stat
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "trim_output"
sys.path.insert(0, str(ROOT / "benches"))
import column_trim  # noqa: E402
import trim_search  # noqa: E402
from trim_search import MeasurementError  # noqa: E402

GAIN = 0.077


def comparator(trip, swapped=False):
    """A fake trial: input proportional to the level, decision against a trip point."""
    calls = []

    def trial(level):
        vin = GAIN * level
        calls.append(level)
        return (vin < trip) if swapped else (vin > trip), vin
    trial.calls = calls
    return trial


@pytest.mark.parametrize("trip", [3.21e-3, -2.47e-3, 0.111, -0.105])
def test_bisection_finds_the_trip_point(trip):
    trial = comparator(trip)
    found, level = trim_search.bisect(trial, -1.5, 1.5, 9)
    resolution = GAIN * 3.0 / 2 ** 9
    assert abs(found - trip) <= resolution / 2 + 1e-12
    assert abs(level - trip / GAIN) <= resolution / GAIN / 2 + 1e-12
    assert len(trial.calls) == 9


def test_one_sided_bracket():
    trial = comparator(0.1)
    found, _ = trim_search.bisect(trial, 0.2, 3.0, 9)
    assert abs(found - 0.1) <= GAIN * 2.8 / 2 ** 9


def test_bisection_tries_an_end_it_never_saw():
    # a trip just inside the low end: every step decides high
    trial = comparator(GAIN * -1.499)
    found, _ = trim_search.bisect(trial, -1.5, 1.5, 9)
    assert trial.calls[-1] == -1.5
    assert abs(found - GAIN * -1.499) < GAIN * 3.0 / 2 ** 9


@pytest.mark.parametrize("trip, words", [(0.2, "above the bracket"), (-0.2, "below the bracket")])
def test_bracket_that_misses_the_trip_fails(trip, words):
    with pytest.raises(MeasurementError, match=words):
        trim_search.bisect(comparator(trip), -1.5, 1.5, 9)


@pytest.mark.parametrize("trip", [0.03, -0.03])
def test_swapped_decision_sense_fails(trip):
    with pytest.raises(MeasurementError, match="swapped"):
        trim_search.bisect(comparator(trip, swapped=True), -1.5, 1.5, 9)


def test_input_falling_with_level_fails():
    def trial(level):
        return level < 0.1, -GAIN * level
    with pytest.raises(MeasurementError, match="does not rise"):
        trim_search.bisect(trial, -1.5, 1.5, 9)


def linear_thresholds(offset, step_low, step_high):
    """Trip points of a DAC whose lower and upper halves step differently, and zero trim."""
    thresholds = {}
    for code in range(32):
        if code >= 16:
            thresholds[code] = offset + step_high * (code - 15.5)
        else:
            thresholds[code] = offset + step_low * (code - 15.5)
    return thresholds, offset


def test_figures_known_answer():
    thresholds, zero = linear_thresholds(2e-3, 4e-3, 4e-3)
    figures = trim_search.trim_figures(thresholds, zero, 15)
    assert figures["offset_trimmed_mv"] == pytest.approx(0.0)
    assert figures["offset_untrimmed_mv"] == pytest.approx(2.0)
    assert figures["trim_step_mv"] == pytest.approx(4.0)
    assert figures["trim_span_mv"] == pytest.approx(62.0)
    assert figures["final_code"] == 15


@pytest.mark.parametrize("step_low, step_high, smaller", [(3e-3, 5e-3, "trim_range_low_mv"),
                                                           (5e-3, 3e-3, "trim_range_high_mv")])
def test_span_is_the_smaller_range(step_low, step_high, smaller):
    thresholds, zero = linear_thresholds(-1e-3, step_low, step_high)
    figures = trim_search.trim_figures(thresholds, zero, 16)
    larger = {"trim_range_low_mv", "trim_range_high_mv"} - {smaller}
    assert figures["trim_span_mv"] == pytest.approx(figures[smaller])
    assert figures[smaller] < figures[larger.pop()]
    assert figures["trim_step_mv"] == pytest.approx(1e3 * (15.5 * step_low + 15.5 * step_high) / 31)


def test_span_is_taken_from_zero_trim():
    thresholds, zero = linear_thresholds(0.0, 4e-3, 4e-3)
    figures = trim_search.trim_figures(thresholds, zero + 2e-3, 16)
    assert figures["trim_range_low_mv"] == pytest.approx(64.0)
    assert figures["trim_range_high_mv"] == pytest.approx(60.0)
    assert figures["trim_span_mv"] == pytest.approx(60.0)
    assert figures["offset_untrimmed_mv"] == pytest.approx(2.0)


def test_figures_need_a_rising_threshold():
    thresholds, zero = linear_thresholds(0.0, -4e-3, -4e-3)
    with pytest.raises(MeasurementError, match="does not rise"):
        trim_search.trim_figures(thresholds, zero, 16)


def test_zero_trim_outside_the_range_fails():
    thresholds, _ = linear_thresholds(0.0, 4e-3, 4e-3)
    with pytest.raises(MeasurementError, match="does not rise"):
        trim_search.trim_figures(thresholds, 0.07, 16)


def test_figures_need_every_code():
    thresholds, zero = linear_thresholds(0.0, 4e-3, 4e-3)
    del thresholds[31]
    with pytest.raises(MeasurementError, match="code 31"):
        trim_search.trim_figures(thresholds, zero, 16)


def test_resolution_ends_the_bisection_early():
    trial = comparator(1.3e-3)
    found, _ = trim_search.bisect(trial, -0.16, 0.16, 9, resolution=0.5e-3)
    assert abs(found - 1.3e-3) <= 0.25e-3
    # 0.32 V of bracket at 77 mV a volt needs 6 halvings to reach 0.5 mV
    assert len(trial.calls) == 6


def test_resolution_not_reached_fails():
    with pytest.raises(MeasurementError, match="over its resolution"):
        trim_search.bisect(comparator(1.3e-3), -1.5, 1.5, 5, resolution=0.5e-3)


def test_resolution_must_be_positive():
    with pytest.raises(MeasurementError, match="positive"):
        trim_search.bisect(comparator(0.0), -1.0, 1.0, 9, resolution=0.0)


def test_code_bits_are_msb_first():
    assert trim_search.code_from_bits([0, 1, 1, 1, 1]) == 15
    assert trim_search.code_from_bits([1, 0, 0, 0, 1]) == 17
    with pytest.raises(MeasurementError):
        trim_search.code_from_bits([1, 0, 0, 1])


class Recorded:
    """A session that answers every batch with one recorded ngspice answer."""

    def __init__(self, name):
        self.lines = (CASES / name).read_text().splitlines()

    def run(self, commands):
        return self.lines


def test_trial_reads_a_recorded_answer():
    decision, vin = column_trim.Column(Recorded("trial_high.txt"), 1.2).trial(0.75)
    assert decision is True
    assert vin == pytest.approx(5.820474e-02)


@pytest.mark.parametrize("name, words", [("trial_garbled.txt", "garbled"), ("trial_missing.txt", "no dec_after"),
                                         ("trial_failed.txt", "failed"), ("trial_unresolved.txt", "no logic level")])
def test_bad_answer_fails_the_trial(name, words):
    with pytest.raises(MeasurementError, match=words):
        column_trim.Column(Recorded(name), 1.2).trial(0.75)


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    shim = tmp_path / "ngspice"
    shim.write_text(f"#!/bin/sh\nexec {sys.executable} {CASES / 'fake_ngspice.py'} \"$@\"\n")
    shim.chmod(shim.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    return tmp_path


def session_answer(folder, monkeypatch, answer):
    monkeypatch.setenv("FAKE_NGSPICE_ANSWER", answer)
    session = trim_search.Session("deck.sp", folder, folder / "log.txt", timeout=30)
    try:
        return session.run(["resume"])
    finally:
        session.close()


def test_session_returns_the_answer(fake_ngspice, monkeypatch):
    lines = session_answer(fake_ngspice, monkeypatch, str(CASES / "trial_high.txt"))
    assert trim_search.measure(lines, "vin_sense") == pytest.approx(5.820474e-02)


def test_session_fails_on_an_aborted_run(fake_ngspice, monkeypatch):
    with pytest.raises(MeasurementError, match="(?i)timestep too small"):
        session_answer(fake_ngspice, monkeypatch, str(CASES / "trial_aborted.txt"))


def test_session_fails_when_ngspice_ends(fake_ngspice, monkeypatch):
    with pytest.raises(MeasurementError, match="ended before answering"):
        session_answer(fake_ngspice, monkeypatch, "exit")
