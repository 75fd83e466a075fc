import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
sys.path.insert(0, os.path.join(HERE, "cases"))
import butterfly  # noqa: E402
import make_cell_margin_cases  # noqa: E402

SWEEP = np.linspace(0.0, 1.0, 1001)


def logistic(vin, middle, width=0.03):
    return 1.0 / (1.0 + np.exp((np.asarray(vin) - middle) / width))


def step(vin, threshold):
    return np.where(np.asarray(vin) < threshold, 1.0, 0.0)


def curves(inverter_a, inverter_b):
    """Curve A is QB against a forced Q, curve B is Q against a forced QB."""
    return SWEEP, inverter_a(SWEEP), SWEEP, inverter_b(SWEEP)


def brute_force_lobes(inverter_a, inverter_b, points=2000):
    """Largest squares found corner by corner, independent of the rotation.

    In the lobe with Q low the lower-left corner sits on curve B and the
    upper-right one must stay under curve A; in the lobe with Q high the
    lower-left corner sits on curve A and the upper-right one must stay
    left of curve B.
    """
    def largest(fits):
        low, high = 0.0, 1.0
        if not fits(low):
            return 0.0
        for _ in range(50):
            middle = 0.5 * (low + high)
            low, high = (middle, high) if fits(middle) else (low, middle)
        return low

    q_low = 0.0
    q_high = 0.0
    for y in np.linspace(0.0, 1.0, points):
        x = float(inverter_b(y))
        q_low = max(q_low, largest(lambda s: y + s <= float(inverter_a(x + s))))
    for x in np.linspace(0.0, 1.0, points):
        y = float(inverter_a(x))
        q_high = max(q_high, largest(lambda s: x + s <= float(inverter_b(y + s))))
    return q_low, q_high


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cases")
    for name in make_cell_margin_cases.CASES:
        make_cell_margin_cases.write_case(str(folder / f"cell_margin_{name}"), name)
    return folder


def case_curves(cases, name, prefix):
    folder = os.path.join(cases, name)
    q_sweep = butterfly.read_table(os.path.join(folder, f"{prefix}_q.txt"))
    qb_sweep = butterfly.read_table(os.path.join(folder, f"{prefix}_qb.txt"))
    return (butterfly.column(q_sweep, "v(xcell.q)"), butterfly.column(q_sweep, "v(xcell.qb)"),
            butterfly.column(qb_sweep, "v(xcell.qb)"), butterfly.column(qb_sweep, "v(xcell.q)"))


# square fit

def test_step_inverters_give_their_thresholds():
    # Lobe with Q low is min(0.4, 1 - 0.55), the other min(0.6, 0.55)
    low, high = butterfly.butterfly_lobes(*curves(lambda v: step(v, 0.4), lambda v: step(v, 0.55)))
    assert low == pytest.approx(0.4, abs=2e-3)
    assert high == pytest.approx(0.55, abs=2e-3)


def test_smooth_unequal_lobes_match_brute_force():
    def inverter_a(v):
        return logistic(v, 0.45)

    def inverter_b(v):
        return logistic(v, 0.6)

    low, high = butterfly.butterfly_lobes(*curves(inverter_a, inverter_b))
    expected_low, expected_high = brute_force_lobes(inverter_a, inverter_b)
    assert expected_high - expected_low > 0.05
    assert low == pytest.approx(expected_low, abs=2e-3)
    assert high == pytest.approx(expected_high, abs=2e-3)


def test_symmetric_cell_has_equal_lobes():
    low, high = butterfly.butterfly_lobes(*curves(lambda v: logistic(v, 0.5), lambda v: logistic(v, 0.5)))
    assert low == pytest.approx(high, abs=1e-4)
    assert 0.3 < low < 0.5


def test_case_tables_known_answer(cases):
    # Steps at Q = 0.4 and QB = 0.5 drawn over one 2 mV sweep step each
    assert butterfly.butterfly_lobes(*case_curves(cases, "cell_margin_steps", "hold")) == pytest.approx(
        (0.3984, 0.4984), abs=5e-4)
    assert butterfly.butterfly_lobes(*case_curves(cases, "cell_margin_swapped", "hold")) == pytest.approx(
        (0.4984, 0.3984), abs=5e-4)


def test_closed_lobe_is_negative():
    # Curve A never falls under 0.6, so the lobe with Q high has closed
    def weak(v):
        return np.where(np.asarray(v) < 0.4, 1.0, 0.6)

    low, high = butterfly.butterfly_lobes(*curves(weak, lambda v: step(v, 0.5)))
    assert low > 0.3
    assert high < 0.0
    assert butterfly.static_noise_margin(*curves(weak, lambda v: step(v, 0.5))) == high


# worst of two lobes

@pytest.mark.parametrize("first, second", [(0.4, 0.65), (0.65, 0.4)])
def test_margin_is_the_smaller_lobe_in_either_order(first, second):
    # Lobes min(a, 1 - b) and min(1 - a, b)
    margin = butterfly.static_noise_margin(*curves(lambda v: step(v, first), lambda v: step(v, second)))
    assert margin == pytest.approx(0.35, abs=2e-3)


@pytest.mark.parametrize("name", ["cell_margin_steps", "cell_margin_swapped"])
def test_case_margin_is_the_smaller_lobe(cases, name):
    assert butterfly.static_noise_margin(*case_curves(cases, name, "hold")) == pytest.approx(0.3984, abs=5e-4)


# broken curves

def test_folded_curve_fails():
    q_forced, qb_measured, qb_forced, q_measured = curves(lambda v: logistic(v, 0.5), lambda v: logistic(v, 0.5))
    # QB rising with Q turns the curve back along u
    qb_measured = qb_measured.copy()
    qb_measured[600] += 0.05
    with pytest.raises(butterfly.MeasurementError, match="folds back"):
        butterfly.butterfly_lobes(q_forced, qb_measured, qb_forced, q_measured)


def test_curves_without_overlap_fail():
    with pytest.raises(butterfly.MeasurementError, match="overlap"):
        butterfly.butterfly_lobes([0.0, 0.1, 0.2], [0.9, 0.9, 0.9], [0.0, 0.1, 0.2], [0.1, 0.05, 0.0])


def test_short_curve_fails():
    with pytest.raises(butterfly.MeasurementError, match="fewer than three"):
        butterfly.butterfly_lobes([0.0, 1.0], [1.0, 0.0], SWEEP, logistic(SWEEP, 0.5))


def test_check_forced():
    other = logistic(SWEEP, 0.5)
    butterfly.check_forced(SWEEP, SWEEP, other, 1.0)
    with pytest.raises(butterfly.MeasurementError, match="does not follow"):
        butterfly.check_forced(SWEEP, 0.5 * SWEEP, other, 1.0)
    with pytest.raises(butterfly.MeasurementError, match="does not invert"):
        butterfly.check_forced(SWEEP, SWEEP, 1.0 - other, 1.0)


# write trip

def flip(time, at, falling):
    """Q and QB of a cell that flips at the given time."""
    q = np.interp(time, [at - 0.5, at + 0.5], [1.0, 0.0] if falling else [0.0, 1.0])
    return q, 1.0 - q


def test_write_zero_trip_level():
    time = np.linspace(0.0, 100.0, 1001)
    drive = 1.0 - time / 100.0
    q, qb = flip(time, 70.0, falling=True)
    assert butterfly.write_trip(time, drive, q, qb, 5.0, falling=True) == pytest.approx(0.30, abs=1e-3)


def test_write_one_trip_level():
    time = np.linspace(0.0, 100.0, 1001)
    drive = 1.0 - time / 100.0
    q, qb = flip(time, 40.0, falling=False)
    assert butterfly.write_trip(time, drive, q, qb, 5.0, falling=False) == pytest.approx(0.60, abs=1e-3)


@pytest.mark.parametrize("falling", [True, False])
def test_write_trip_in_the_wrong_direction_fails(falling):
    time = np.linspace(0.0, 100.0, 1001)
    q, qb = flip(time, 50.0, falling)
    with pytest.raises(butterfly.MeasurementError, match="never flipped"):
        butterfly.write_trip(time, time, q, qb, 0.0, falling=not falling)


def test_write_trip_before_start_is_not_counted():
    time = np.linspace(0.0, 100.0, 1001)
    q, qb = flip(time, 30.0, falling=True)
    with pytest.raises(butterfly.MeasurementError, match="never flipped"):
        butterfly.write_trip(time, time, q, qb, 40.0, falling=True)


# crossing

PULSE_TIME = np.linspace(0.0, 40.0, 401)
PULSE = np.interp(PULSE_TIME, [10.0, 11.0, 30.0, 31.0], [0.0, 1.0, 1.0, 0.0])


def test_rising_crossing():
    assert butterfly.crossing_time(PULSE_TIME, PULSE, 0.25, 0.0, rising=True) == pytest.approx(10.25, abs=1e-6)


def test_falling_crossing():
    assert butterfly.crossing_time(PULSE_TIME, PULSE, 0.25, 0.0, rising=False) == pytest.approx(30.75, abs=1e-6)


def test_crossing_after_start():
    assert butterfly.crossing_time(PULSE_TIME, 2.0 * PULSE, 1.0, 20.0, rising=False) == pytest.approx(30.5, abs=1e-6)
    with pytest.raises(butterfly.MeasurementError, match="never crossed"):
        butterfly.crossing_time(PULSE_TIME, PULSE, 0.5, 20.0, rising=True)


# table reader

def write_lines(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def test_table_reads_columns(tmp_path):
    path = write_lines(tmp_path / "table.txt", [
        " v-sweep        v(xcell.q)     v(xcell.qb)",
        "  0.0000000e+00  0.0000000e+00  1.2000000e+00",
        "  5.0000000e-01  5.0000000e-01  6.0000000e-01",
        "  1.0000000e+00  1.0000000e+00 -2.5000000e-03",
    ])
    table = butterfly.read_table(path)
    assert list(table) == ["v-sweep", "v(xcell.q)", "v(xcell.qb)"]
    assert butterfly.column(table, "V(XCELL.QB)") == pytest.approx([1.2, 0.6, -0.0025])
    with pytest.raises(butterfly.MeasurementError, match="no column"):
        butterfly.column(table, "v(rwl)")


def test_case_table_length(cases):
    table = butterfly.read_table(os.path.join(cases, "cell_margin_steps", "hold_q.txt"))
    assert len(butterfly.column(table, "v-sweep")) == 501
    assert butterfly.column(table, "v-sweep")[-1] == pytest.approx(1.0)


def test_missing_table_fails(tmp_path):
    with pytest.raises(butterfly.MeasurementError, match="cannot read"):
        butterfly.read_table(str(tmp_path / "absent.txt"))


@pytest.mark.parametrize("lines, message", [
    ([], "no data"),
    (["time v(q)"], "no data"),
    (["time v(q)", "0 1"], "no data"),
    (["time v(q)", "0 1", "1e-9 0.5 0.2"], "fields"),
    (["time v(q)", "0 1", "1e-9"], "fields"),
    (["time v(q)", "0 1", "1e-9 0.5x"], "line 3"),
    (["time v(q)", "0 1", "1e-9 nan"], "not finite"),
])
def test_garbled_table_fails(tmp_path, lines, message):
    path = write_lines(tmp_path / "table.txt", lines)
    with pytest.raises(butterfly.MeasurementError, match=message):
        butterfly.read_table(path)


def test_truncated_case_table_fails(tmp_path, cases):
    with open(os.path.join(cases, "cell_margin_steps", "hold_q.txt")) as handle:
        text = handle.read()
    # Cut inside a line, as a killed run leaves it
    cut = text.index("\n", len(text) // 2) - 8
    path = tmp_path / "hold_q.txt"
    path.write_text(text[:cut])
    with pytest.raises(butterfly.MeasurementError, match="ends inside a line"):
        butterfly.read_table(str(path))


def test_rotation_keeps_lengths():
    # The square side is the gap over the square root of two, so a 45 degree turn must keep lengths
    u, v = butterfly._rotated([0.0, 0.3], [0.4, 0.0])
    assert math.hypot(u[1] - u[0], v[1] - v[0]) == pytest.approx(0.5)
