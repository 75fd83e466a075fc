"""Trim step, SRCH shift and the brackets of the column_trim and trim_step benches."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "trim_step"
sys.path.insert(0, str(ROOT / "benches"))
import column_trim  # noqa: E402
import trim_step  # noqa: E402
from trim_search import MeasurementError  # noqa: E402

GAIN = 0.078


class Modelled(column_trim.Column):
    """A column whose trials come from a linear DAC model instead of ngspice.

    Thresholds in volts: zero trim plus (code - 15.5) steps, and SRCH lowers
    every threshold by shift steps.
    """

    def __init__(self, zero, step, shift, first_cycle=2, trials=40):
        super().__init__(None, 1.2, first_cycle, trials)
        self.zero, self.step, self.shift = zero, step, shift
        self.code, self.search_on = 16, False

    def set_code(self, code, search=False):
        self.code, self.search_on = code, search

    def start(self, measures=()):
        self.started = True
        return {}

    def trial(self, level):
        if self.trials == self.limit:
            raise MeasurementError("too many trials")
        self.trials += 1
        trip = self.zero + (self.code - 15.5) * self.step - (self.shift * self.step if self.search_on else 0)
        vin = GAIN * level - 0.4e-3
        self.record.append((level, vin))
        return vin > trip, vin


def test_step_figures_known_answer():
    figures = trim_step.step_figures(2.0e-3, -1.0e-3, 0.5e-3)
    assert figures["step_15_16_mv"] == pytest.approx(3.0)
    assert figures["search_shift_steps"] == pytest.approx(0.5)
    assert figures["threshold_16_mv"] == pytest.approx(2.0)


def test_step_figures_short_shift():
    figures = trim_step.step_figures(2.0e-3, -1.0e-3, 0.8e-3)
    assert figures["search_shift_steps"] == pytest.approx(0.4)


def test_step_figures_swapped_codes_fail():
    with pytest.raises(MeasurementError, match="does not rise"):
        trim_step.step_figures(-1.0e-3, 2.0e-3, 0.5e-3)


@pytest.mark.parametrize("step, shift", [(2.9e-3, 0.5), (8.2e-3, 0.45), (5.5e-3, 0.55), (5.5e-3, 1.0), (3.0e-3, 0.0)])
def test_measure_finds_step_and_shift(step, shift):
    column = Modelled(0.7e-3, step, shift)
    figures = trim_step.measure(column)
    assert figures["step_15_16_mv"] == pytest.approx(1e3 * step, abs=0.1)
    assert figures["search_shift_steps"] == pytest.approx(shift, abs=0.05)
    assert column.trials <= 21


def test_measure_fails_on_a_step_outside_the_bracket():
    with pytest.raises(MeasurementError, match="bracket"):
        trim_step.measure(Modelled(0.7e-3, 12e-3, 0.5))


@pytest.mark.parametrize("final, zero, step", [(15, -0.5e-3, 2.9e-3), (16, 1.0e-3, 8.2e-3),
                                               (3, 39.5e-3, 3.1e-3), (29, -80e-3, 6.0e-3)])
def test_offsets_from_the_search(final, zero, step):
    column = Modelled(zero, step, 0.5, column_trim.FIRST_TRIAL_CYCLE, column_trim.TRIALS)
    column.code = final
    thresholds, found_zero = column_trim.offsets(column, final)
    assert found_zero == pytest.approx(zero, abs=0.5e-3)
    assert thresholds[final] == pytest.approx(zero + (final - 15.5) * step, abs=0.25e-3)
    assert thresholds[31] == pytest.approx(zero + 15.5 * step, abs=0.5e-3)
    assert thresholds[0] == pytest.approx(zero - 15.5 * step, abs=0.5e-3)
    assert column.trials <= (24 if abs(final - 15.5) < 1 else 27)


def test_gain_needs_two_trials():
    column = Modelled(0.0, 3e-3, 0.5)
    with pytest.raises(MeasurementError, match="two trials"):
        column.gain()
    column.trial(0.1)
    column.trial(-0.1)
    assert column.gain() == pytest.approx(GAIN)


class Commands:
    def __init__(self):
        self.sent = []

    def run(self, commands):
        self.sent += commands
        return []


@pytest.mark.parametrize("code, search, select, srch, bits", [
    (16, True, 0, 1.2, [1.2, 0, 0, 0, 0]), (15, False, 0, 0, [0, 1.2, 1.2, 1.2, 1.2]), (None, False, 1, 0, [0] * 5)])
def test_set_code_drives_srch_and_the_bits(code, search, select, srch, bits):
    session = Commands()
    column_trim.Column(session, 1.2).set_code(code, search)
    levels = {line.split()[1]: float(line.split("=")[1]) for line in session.sent}
    assert levels["vselect"] == select
    assert levels["vsrch_level"] == srch
    for name, value in zip(column_trim.TRIM_BITS, bits):
        assert levels[f"v{name.lower()}_level"] == value


def test_set_code_out_of_range_fails():
    with pytest.raises(MeasurementError, match="no trim code"):
        column_trim.Column(Commands(), 1.2).set_code(32)


class Recorded:
    def __init__(self, name):
        self.lines = (CASES / name).read_text().splitlines()

    def run(self, commands):
        return self.lines


def test_trial_reads_a_low_decision():
    column = column_trim.Column(Recorded("trial_low.txt"), 1.2)
    decision, vin = column.trial(-0.62)
    assert decision is False
    assert vin == pytest.approx(-4.882315e-02)
    assert column.record == [(-0.62, vin)]


def test_step_figures_whole_step_shift():
    figures = trim_step.step_figures(4.0e-3, -2.0e-3, -2.0e-3)
    assert figures["step_15_16_mv"] == pytest.approx(6.0)
    assert figures["search_shift_steps"] == pytest.approx(1.0)


def test_step_figures_shift_the_wrong_way():
    figures = trim_step.step_figures(2.0e-3, -1.0e-3, 3.5e-3)
    assert figures["search_shift_steps"] == pytest.approx(-0.5)


def test_measure_fails_on_a_step_below_the_bracket():
    with pytest.raises(MeasurementError, match="bracket"):
        trim_step.measure(Modelled(0.7e-3, 1.2e-3, 0.5))


def test_measure_fails_on_a_falling_threshold():
    with pytest.raises(MeasurementError, match="bracket|does not rise"):
        trim_step.measure(Modelled(0.7e-3, -4e-3, 0.5))


@pytest.mark.parametrize("name, words", [("trial_garbled.txt", "garbled"), ("trial_missing.txt", "no q_after")])
def test_bad_trial_output_fails(name, words):
    with pytest.raises(MeasurementError, match=words):
        column_trim.Column(Recorded(name), 1.2).trial(-0.62)


def controller_netlist(buffers):
    lines = [".subckt sram_calibration_cosim VDD VSS", "XBCAL_EN CAL_EN cal_en_a VDD VSS sg13g2_buf_1"]
    lines += [f"XBTRIM{bit} TRIM{bit} trim{bit}_a VDD VSS sg13g2_buf_1" for bit in buffers]
    return "\n".join(lines + [".ends sram_calibration_cosim", ""])


def test_lean_controller_keeps_column_0():
    lean = column_trim.lean_controller(controller_netlist(range(79, -1, -1)))
    kept = [line.split()[0] for line in lean.splitlines() if line.startswith("XB")]
    assert kept == ["XBCAL_EN", "XBTRIM4", "XBTRIM3", "XBTRIM2", "XBTRIM1", "XBTRIM0"]


@pytest.mark.parametrize("buffers", [range(40, -1, -1), range(80, -1, -1), range(79, 0, -1)])
def test_lean_controller_fails_on_another_count(buffers):
    with pytest.raises(MeasurementError, match="trim buffers"):
        column_trim.lean_controller(controller_netlist(buffers))


def test_deck_without_controller_drives_srch_and_bits_from_levels():
    text = column_trim.deck("header.spice", "netlist.spice", None, "")
    assert "sram_calibration_cosim" not in text
    assert "VSRCH_LEVEL SRCH_SRC 0 dc 0" in text
    for name in column_trim.TRIM_BITS:
        assert f"V{name}_LEVEL {name}_SRC 0 dc 0" in text


def test_deck_with_controller_selects_it():
    text = column_trim.deck("header.spice", "netlist.spice", "cosim.spice", "")
    assert ".include cosim.spice" in text
    assert "BSRCH SRCH_SRC 0 V = V(SELECT) * V(CAL_EN)" in text
    assert text.count(" sram_calibration_cosim") == 1


def level_at(points, time):
    """Level of a PWL point list at a time, the last point at or before it."""
    level = points[0][1]
    for at, value in points:
        if at <= time:
            level = value
    return level


def test_cal_stays_closed_through_the_search():
    cal = column_trim.phases()["CAL"]
    first_trial = column_trim.rising(column_trim.FIRST_TRIAL_CYCLE)
    search = [column_trim.rising(cycle) + 1.0 for cycle in range(2, column_trim.FIRST_TRIAL_CYCLE)]
    assert search and all(level_at(cal, time) == "{vdd}" for time in search)
    # trials open CAL with SMP at the rising edge
    assert level_at(cal, first_trial + 1.0) == "0"
    assert level_at(cal, first_trial + column_trim.HALF + 1.0) == "{vdd}"


def test_cal_opens_every_cycle_without_the_controller():
    cal = column_trim.phases(1)["CAL"]
    assert level_at(cal, column_trim.rising(2) + 1.0) == "0"


@pytest.mark.parametrize("cosim", [None, "cosim.spice"])
def test_altered_levels_reach_their_buffers_through_an_rc(cosim):
    text = column_trim.deck("header.spice", "netlist.spice", cosim, "")
    for name in ["SRCH", *column_trim.TRIM_BITS]:
        assert f"R{name}_SMOOTH {name}_SRC {name}_IN 10k" in text
        assert f"C{name}_SMOOTH {name}_IN 0 10f" in text
        assert f"XB{name} {name} {name}_IN VDDA VSS sg13g2_buf_1" in text
        assert f"XB{name} {name} {name}_SRC " not in text


class Bowed(Modelled):
    """A column whose SRCH shift grows by a hundredth of a step a code above 16."""

    def trial(self, level):
        self.shift = 0.5 + 0.01 * (self.code - 16)
        return super().trial(level)


@pytest.mark.parametrize("code, step, shift", [(8, 3.0e-3, 0.5), (24, 7.5e-3, 0.45), (24, 2.9e-3, 0.58), (1, 5.5e-3, 0.5)])
def test_measure_at_a_code(code, step, shift):
    column = Modelled(0.7e-3, step, shift, trials=trim_step.TRIALS_AT_CODE)
    figures = trim_step.measure_at(column, code)
    assert figures[f"step_{code - 1}_{code}_mv"] == pytest.approx(1e3 * step, abs=0.1)
    assert figures[f"search_shift_steps_{code}"] == pytest.approx(shift, abs=0.05)
    assert figures[f"threshold_{code}_mv"] == pytest.approx(0.7 + (code - 15.5) * 1e3 * step, abs=0.1)


@pytest.mark.parametrize("code, shift", [(8, 0.42), (24, 0.58)])
def test_measure_at_reads_the_shift_at_that_code(code, shift):
    figures = trim_step.measure_at(Bowed(0.7e-3, 5.5e-3, 0.5, trials=trim_step.TRIALS_AT_CODE), code)
    assert figures[f"search_shift_steps_{code}"] == pytest.approx(shift, abs=0.04)


@pytest.mark.parametrize("code", [0, 16, 32])
def test_measure_at_refuses_other_codes(code):
    with pytest.raises(MeasurementError, match="not one of"):
        trim_step.measure_at(Modelled(0.7e-3, 5.5e-3, 0.5), code)
