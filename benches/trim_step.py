#!/usr/bin/env python3
"""Trim step at code 15 to 16 and the threshold shift of SRCH, without mismatch."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import column_trim  # noqa: E402
import trim_search  # noqa: E402
from kit_cells import KitCellError  # noqa: E402
from trim_search import MeasurementError  # noqa: E402

# Trials start after the read in cycle 0 and one calibration cycle.
FIRST_CYCLE = 2
# Code 16 lies within ZERO_MV of zero input, and the step within STEP_MV. Code 16
# sits half a step above zero trim, and with fast devices and slow passives its trip
# point lay beyond 5.4 mV. The thresholds resolve RESOLUTION_MV, and the SRCH
# shift a thirty-second of a step inside a bracket from -0.25 to 1.25 steps.
ZERO_MV = 12.0
STEP_MV = column_trim.STEP_MV
RESOLUTION_MV = 0.1
SHIFT_BRACKET = (-0.25, 1.25)
SHIFT_RESOLUTION = 1 / 32
MAX_STEPS = 9
TRIALS = 3 * (MAX_STEPS + 2)
# Away from code 16 the first bracket spans the whole step range, from 2 to 11 mV
# a code, so it takes more steps to resolve.
FAR_STEPS = 12
TRIALS_AT_CODE = 3 * (MAX_STEPS + 2) + FAR_STEPS + 2


def step_figures(upper, lower, searched):
    """Figures in mV and steps from the trip points in volts.

    upper and lower are the thresholds at codes 16 and 15, and searched the
    one at code 16 with SRCH, which sits half a step below code 16 when the
    search unit is right.
    """
    step = upper - lower
    if not step > 0:
        raise MeasurementError("the threshold does not rise from code 15 to 16")
    return {
        "step_15_16_mv": 1e3 * step,
        "search_shift_steps": (upper - searched) / step,
        "threshold_16_mv": 1e3 * upper,
    }


def threshold_16(column):
    """Trip point at code 16 with SRCH low, the first of every run."""
    column.set_code(16)
    column.start()
    # no trip is known yet, so the first bracket takes the nominal gain
    level = 1e-3 * ZERO_MV / column_trim.NOMINAL_GAIN
    return column.threshold(-level, level, MAX_STEPS, 1e-3 * RESOLUTION_MV)


def measure(column):
    """Trip points at codes 16 and 15 with SRCH low, then code 16 with SRCH high."""
    upper = threshold_16(column)
    resolution = 1e-3 * RESOLUTION_MV
    least, most = STEP_MV
    column.set_code(15)
    lower = column.threshold(*column_trim.bracket(column, upper, -most, -least), MAX_STEPS, resolution)
    step_mv = 1e3 * (upper[0] - lower[0])
    if not step_mv > 0:
        raise MeasurementError("the threshold does not rise from code 15 to 16")
    column.set_code(16, search=True)
    low, high = (-shift * step_mv for shift in reversed(SHIFT_BRACKET))
    searched = column.threshold(*column_trim.bracket(column, upper, low, high), MAX_STEPS,
                                1e-3 * SHIFT_RESOLUTION * step_mv)
    return step_figures(upper[0], lower[0], searched[0])


def measure_at(column, code):
    """Step from code - 1 to code and the SRCH shift at code, as steps there.

    A trial of the search at code must fall half a step below that code for
    the search to end on the nearest code.
    """
    if not 1 <= code <= 31 or code == 16:
        raise MeasurementError(f"code {code} is not one of 1 to 31 other than 16")
    zero = threshold_16(column)
    resolution = 1e-3 * RESOLUTION_MV
    least, most = STEP_MV
    spread = column_trim.STEP_SPREAD_MV
    low, high = sorted(((code - 16) * least, (code - 16) * most))
    column.set_code(code)
    upper = column.threshold(*column_trim.bracket(column, zero, low - spread, high + spread),
                             FAR_STEPS, resolution)
    column.set_code(code - 1)
    lower = column.threshold(*column_trim.bracket(column, upper, -most, -least), MAX_STEPS, resolution)
    step_mv = 1e3 * (upper[0] - lower[0])
    if not step_mv > 0:
        raise MeasurementError(f"the threshold does not rise from code {code - 1} to {code}")
    column.set_code(code, search=True)
    low, high = (-shift * step_mv for shift in reversed(SHIFT_BRACKET))
    searched = column.threshold(*column_trim.bracket(column, upper, low, high), MAX_STEPS,
                                1e-3 * SHIFT_RESOLUTION * step_mv)
    figures = step_figures(upper[0], lower[0], searched[0])
    return {f"step_{code - 1}_{code}_mv": figures["step_15_16_mv"],
            f"search_shift_steps_{code}": figures["search_shift_steps"],
            f"threshold_{code}_mv": figures["threshold_16_mv"]}


def main():
    session = None
    try:
        code = int(sys.argv[sys.argv.index("--code") + 1]) if "--code" in sys.argv else 16
        # The bench sets every code itself, so the controller stays out, which
        # cuts the run time to a third.
        session, vdd = column_trim.open_session("trim_step", controller=False)
        if code == 16:
            figures = measure(column_trim.Column(session, vdd, FIRST_CYCLE, TRIALS))
        else:
            figures = measure_at(column_trim.Column(session, vdd, FIRST_CYCLE, TRIALS_AT_CODE), code)
    except (OSError, MeasurementError, KitCellError, ValueError, IndexError) as error:
        print(f"trim_step: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        if session is not None:
            session.close()
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
