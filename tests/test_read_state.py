"""SAE delay by corner, the walk to a trip point and the read-state figures of column_trim."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "trim_read"
sys.path.insert(0, str(ROOT / "benches"))
import column_trim  # noqa: E402
import trim_search  # noqa: E402
from trim_search import MeasurementError  # noqa: E402

GAIN = 0.077


def comparator(trip, gain=GAIN, swapped=False):
    calls = []

    def trial(level):
        vin = gain * level
        calls.append(level)
        return (vin < trip) if swapped else (vin > trip), vin
    trial.calls = calls
    return trial


# walk

@pytest.mark.parametrize("trip, start", [(3.3e-3, 0.0), (-7.9e-3, 0.0), (12.1e-3, 0.05), (-0.4e-3, 0.03)])
def test_walk_finds_the_trip_point(trip, start):
    trial = comparator(trip)
    found, level = trim_search.walk(trial, start, 3.6e-3 / GAIN, 6, 2e-3)
    assert abs(found - trip) <= 1e-3
    assert abs(level - trip / GAIN) <= 1e-3 / GAIN
    assert len(trial.calls) <= 1 + 6 + 2


def test_walk_steps_toward_the_trip():
    # the first decision is high, so every step goes down
    trial = comparator(-10e-3)
    trim_search.walk(trial, 0.0, 3.6e-3 / GAIN, 6, 2e-3)
    steps = trial.calls[:4]
    assert steps == sorted(steps, reverse=True)
    trial = comparator(10e-3)
    trim_search.walk(trial, 0.0, 3.6e-3 / GAIN, 6, 2e-3)
    steps = trial.calls[:4]
    assert steps == sorted(steps)


def test_walk_resolves_finer_with_a_finer_resolution():
    trial = comparator(1.37e-3)
    found, _ = trim_search.walk(trial, 0.0, 3.6e-3 / GAIN, 6, 0.25e-3)
    assert abs(found - 1.37e-3) <= 0.125e-3


@pytest.mark.parametrize("trip, side", [(30e-3, "above"), (-30e-3, "below")])
def test_walk_out_of_reach_fails(trip, side):
    with pytest.raises(MeasurementError, match=f"no trip point within 6 steps {side}"):
        trim_search.walk(comparator(trip), 0.0, 3.6e-3 / GAIN, 6, 2e-3)


@pytest.mark.parametrize("trip", [5e-3, -5e-3])
def test_walk_with_swapped_sense_fails(trip):
    with pytest.raises(MeasurementError, match="no trip point"):
        trim_search.walk(comparator(trip, swapped=True), 0.0, 3.6e-3 / GAIN, 6, 2e-3)


def test_walk_with_a_falling_input_fails():
    def trial(level):
        return -GAIN * level > 1e-3, -GAIN * level
    with pytest.raises(MeasurementError, match="does not rise"):
        trim_search.walk(trial, 0.0, 3.6e-3 / GAIN, 6, 2e-3)


@pytest.mark.parametrize("step, limit, resolution", [(0.0, 6, 2e-3), (-0.05, 6, 2e-3), (0.05, 0, 2e-3),
                                                     (0.05, 6, 0.0)])
def test_walk_needs_sound_arguments(step, limit, resolution):
    with pytest.raises(MeasurementError):
        trim_search.walk(comparator(0.0), 0.0, step, limit, resolution)


def test_walk_that_cannot_resolve_fails():
    # a decision that turns on noise, not on the level, never narrows
    state = {"count": 0}

    def trial(level):
        state["count"] += 1
        vin = GAIN * level
        return (state["count"] == 2) or (state["count"] > 2 and vin > 0.01), vin
    with pytest.raises(MeasurementError):
        trim_search.walk(trial, 0.0, 3.6e-3 / GAIN, 6, 1e-9)


# SAE delay

def test_sae_delay_by_corner(monkeypatch):
    monkeypatch.setitem(column_trim.SAE_DELAY_NS, "fast_hot", 1.1)
    monkeypatch.setitem(column_trim.SAE_DELAY_NS, "slow_cold", 1.9)
    assert column_trim.sae_delay("fast_hot") == 1.1
    assert column_trim.sae_delay("slow_cold") == 1.9
    monkeypatch.setenv("SIGNOFF_CORNER", "slow_cold")
    assert column_trim.sae_delay() == 1.9


def test_every_corner_has_a_delay():
    for corner in ("typical", "slow_cold", "fast_hot", "sf_cold", "fs_hot", "slow_hot"):
        assert column_trim.sae_delay(corner) > 0


def test_sae_delay_without_a_corner_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER")
    with pytest.raises(MeasurementError, match="SIGNOFF_CORNER"):
        column_trim.sae_delay()


def test_sae_delay_of_an_unknown_corner_fails():
    with pytest.raises(MeasurementError, match="no SAE delay"):
        column_trim.sae_delay("tt_warm")


def test_sae_before_the_steps_settle_fails(monkeypatch):
    monkeypatch.setitem(column_trim.SAE_DELAY_NS, "fast_hot", 0.8)
    with pytest.raises(MeasurementError, match="before the bench steps settle"):
        column_trim.sae_delay("fast_hot")


def rises(points):
    return [time for (time, level), (_, before) in zip(points[1:], points) if level == "{vdd}" and before != level]


def test_sae_fires_at_the_corner_delay(monkeypatch):
    monkeypatch.setitem(column_trim.SAE_DELAY_NS, "fast_hot", 1.1)
    monkeypatch.setenv("SIGNOFF_CORNER", "fast_hot")
    sae = column_trim.phases()["SAE"]
    edges = rises(sae)
    assert edges[:3] == pytest.approx([column_trim.rising(cycle) + 1.1 for cycle in range(3)])
    column = column_trim.Column(Recorded("trial_read.txt"), 1.2)
    column.trial(0.0)
    assert any("find vin at=" in command and f"at={column_trim.rising(column_trim.FIRST_TRIAL_CYCLE) + 1.1:.3f}n"
               in command for command in column.session.commands)


# read-state phases

def level_at(points, time):
    level = points[0][1]
    for at, value in points:
        if at <= time:
            level = value
    return level


def test_read_phases_release_the_precharge_on_the_edge():
    read = column_trim.read_phases()
    edge = column_trim.rising(20)
    assert level_at(read["PRE_B"], edge - 0.5) == "0"
    assert level_at(read["PRE_B"], edge + 0.05) == "{vdd}"
    # PRE_B falls after SMP closes at the half period
    assert level_at(read["PRE_B"], edge + column_trim.HALF + 0.1) == "{vdd}"
    assert level_at(read["PRE_B"], edge + column_trim.HALF + 0.5) == "0"
    assert all(level == "0" for _, level in read["CAL"])


def test_deck_selects_the_read_state_by_read_mode():
    text = column_trim.deck("header.spice", "netlist.spice", "cosim.spice", "")
    for name in ("PRE_B", "CAL"):
        assert f"B{name} {name}_SRC 0 V = V({name}_CALIBRATION) * (1 - V(READ_MODE)) + V({name}_READ) * V(READ_MODE)" in text
    assert "VREAD_MODE READ_MODE_SRC 0 dc 0" in text
    assert "V(STEP_SHAPE_READ) * V(READ_MODE)" in text


# read-state trials

class Recorded:
    def __init__(self, name):
        self.lines = (CASES / name).read_text().splitlines()
        self.commands = []

    def run(self, commands):
        self.commands += commands
        return self.lines


def read_column(name):
    column = column_trim.Column(Recorded(name), 1.2)
    column.read_state = True
    return column


def test_read_trial_takes_both_kicks():
    column = read_column("trial_read.txt")
    decision, vin = column.trial(-1.9)
    assert decision is False
    assert vin == pytest.approx(-2.15e-3)
    precharge, sample = column.kicks[0]
    assert precharge == pytest.approx(12.5, abs=1e-6)
    assert sample == pytest.approx(15.1, abs=1e-6)
    assert column.read_record == [(-1.9, vin)]
    assert column.record == []


@pytest.mark.parametrize("name, words", [("trial_read_missing.txt", "no ref_sampled"),
                                         ("trial_read_garbled.txt", "garbled")])
def test_bad_read_trial_fails(name, words):
    with pytest.raises(MeasurementError, match=words):
        read_column(name).trial(-1.9)


def test_read_state_is_entered_once():
    column = column_trim.Column(Recorded("trial_read.txt"), 1.2)
    column.enter_read_state()
    assert "alter vread_mode dc=1" in column.session.commands
    with pytest.raises(MeasurementError, match="already"):
        column.enter_read_state()


class ReadModelled(column_trim.Column):
    """A column whose read-state input sits at a level's input plus a precharged start.

    The probe cycle gets kicks of its own, which the figures must not take.
    """

    def __init__(self, trip, read_gain=0.075, precharged=0.150):
        super().__init__(None, 1.2, 2, 60, sae_ns=1.4)
        self.record = [(-1.0, -GAIN), (1.0, GAIN)]
        self.trip, self.read_gain, self.precharged = trip, read_gain, precharged

    def set_code(self, code, search=False):
        self.code = code

    def enter_read_state(self):
        self.read_state = True

    def trial(self, level):
        if not self.read_state:
            raise AssertionError("a read-state trial only")
        vin = self.precharged + self.read_gain * level
        self.kicks.append((4.0, 9.0) if not self.kicks else (12.5, 15.1))
        self.read_record.append((level, vin))
        return vin > self.trip, vin


@pytest.mark.parametrize("trip", [2.0e-3, -9.0e-3, 14.0e-3])
def test_read_offset_known_answer(trip):
    column = ReadModelled(trip)
    figures = column_trim.read_offset(column, 2.0e-3)
    assert figures["offset_read_mv"] == pytest.approx(1e3 * trip, abs=1.0)
    assert figures["precharge_kick_rbl_mv"] == 12.5
    assert figures["sample_kick_ref_mv"] == 15.1
    assert len(column.read_record) <= column_trim.READ_TRIALS


def test_read_offset_out_of_reach_fails():
    with pytest.raises(MeasurementError, match="no trip point"):
        column_trim.read_offset(ReadModelled(40e-3), 2.0e-3)
