"""Static noise margin and write trip measurements on ngspice tables."""
import math

import numpy as np


class MeasurementError(Exception):
    pass


def read_table(path):
    """Read a wrdata table written with wr_vecnames and wr_singlescale."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    # A run killed while writing leaves a last number cut short that still parses
    if text and not text.endswith("\n"):
        raise MeasurementError(f"{path} ends inside a line")
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasurementError(f"{path} holds no data")

    names = lines[0]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasurementError(f"{path} line {number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasurementError(f"{path} line {number}: {error}") from error

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    return {name: data[:, i] for i, name in enumerate(names)}


def column(table, name):
    for key, values in table.items():
        if key.lower() == name.lower():
            return values
    raise MeasurementError(f"no column {name} among {', '.join(table)}")


def check_forced(sweep, forced, other, vdd, tolerance=1e-3):
    """Prove that a source on a cell's storage node really drives it.

    The forced node must follow the sweep, and the other node must swing
    from near VDD to near ground, as the opposite inverter's output does.
    """
    sweep = np.asarray(sweep)
    if np.max(np.abs(np.asarray(forced) - sweep)) > tolerance:
        raise MeasurementError("the forced storage node does not follow its source")
    if not (other[0] > 0.9 * vdd and other[-1] < 0.1 * vdd):
        raise MeasurementError("the opposite storage node does not invert the forced one")


def _rotated(x, y):
    """A transfer curve in the plane turned by 45 degrees, with u rising.

    u must move one way along the sweep. Sorting a curve that folds back
    would silently mix its branches, so such a curve fails instead.
    """
    u = (np.asarray(x) - np.asarray(y)) / math.sqrt(2.0)
    v = (np.asarray(x) + np.asarray(y)) / math.sqrt(2.0)
    step = np.diff(u)
    if np.all(step > 0.0):
        return u, v
    if np.all(step < 0.0):
        return u[::-1], v[::-1]
    raise MeasurementError("a transfer curve folds back on the diagonal")


def butterfly_lobes(q_forced, qb_measured, qb_forced, q_measured):
    """Side of the largest square in each lobe of a butterfly, in volts.

    Curve A is QB against a forced Q, curve B is Q against a forced QB,
    both drawn in the (Q, QB) plane. We turn the plane by 45 degrees, so
    the square's diagonal runs along v and its side is the gap in v over
    the square root of two. In the lobe that holds Q low (u below the
    middle) curve A lies above curve B, and in the other lobe below it.
    A lobe that has closed gives a negative side.
    """
    for values in (q_forced, qb_measured, qb_forced, q_measured):
        if len(values) < 3:
            raise MeasurementError("a transfer curve has fewer than three points")
    ua, va = _rotated(q_forced, qb_measured)
    ub, vb = _rotated(q_measured, qb_forced)

    low, high = max(ua[0], ub[0]), min(ua[-1], ub[-1])
    if high <= low:
        raise MeasurementError("the two transfer curves do not overlap")
    grid = np.union1d(ua, ub)
    grid = grid[(grid >= low) & (grid <= high)]
    gap = np.interp(grid, ua, va) - np.interp(grid, ub, vb)

    middle = 0.5 * (low + high)
    if np.count_nonzero(grid <= middle) < 2 or np.count_nonzero(grid >= middle) < 2:
        raise MeasurementError("a lobe of the butterfly holds fewer than two points")
    hold_low = np.max(gap[grid <= middle]) / math.sqrt(2.0)
    hold_high = np.max(-gap[grid >= middle]) / math.sqrt(2.0)
    return hold_low, hold_high


def static_noise_margin(q_forced, qb_measured, qb_forced, q_measured):
    return min(butterfly_lobes(q_forced, qb_measured, qb_forced, q_measured))


def write_trip(time, drive, q, qb, start, falling):
    """Drive level at the first crossing of Q and QB after start.

    falling selects a write of 0 into Q (Q - QB falls through zero);
    otherwise a write of 1 (Q - QB rises through zero).
    """
    time, drive = np.asarray(time), np.asarray(drive)
    difference = np.asarray(q) - np.asarray(qb)
    if not falling:
        difference = -difference
    for i in range(len(time) - 1):
        if time[i] < start:
            continue
        if difference[i] > 0.0 >= difference[i + 1]:
            share = difference[i] / (difference[i] - difference[i + 1])
            return drive[i] + share * (drive[i + 1] - drive[i])
    raise MeasurementError("the cell never flipped")


def crossing_time(time, signal, level, start, rising):
    """Time of the first crossing of level after start, in the given direction."""
    time, signal = np.asarray(time), np.asarray(signal) - level
    if not rising:
        signal = -signal
    for i in range(len(time) - 1):
        if time[i] < start:
            continue
        if signal[i] < 0.0 <= signal[i + 1]:
            share = -signal[i] / (signal[i + 1] - signal[i])
            return time[i] + share * (time[i + 1] - time[i])
    raise MeasurementError("the signal never crossed its level")
