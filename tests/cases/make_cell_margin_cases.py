"""Makes the ngspice tables of two idealised cells for the cell_margin tests."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "benches"))
from cell_margin import BL_RAMP, BLB_RAMP, RAMP_STOP  # noqa: E402

VDD = 1.0
NS = 1e-9

# Storage node steps: where QB falls as Q is forced (hold, read) and where Q falls as QB is
# forced, the same in hold and read. Write trip levels: BL when Q has fallen, BLB when Q has
# risen. Write delays: Q crossing half VDD after each WPH edge.
CASES = {
    "steps": {
        "hold": (0.4, 0.5),
        "read": (0.38, 0.5),
        "write_trip": (0.3, 0.25),
        "write_delay": (0.3 * NS, 0.2 * NS),
    },
    "swapped": {
        "hold": (0.6, 0.5),
        "read": (0.62, 0.5),
        "write_trip": (0.245, 0.3),
        "write_delay": (0.2 * NS, 0.3 * NS),
    },
}

# sample grids
SWEEP = np.linspace(0.0, VDD, 501)
WRITE_TIME = np.linspace(0.0, RAMP_STOP * NS, 2 * RAMP_STOP + 1)
DRIVER_TIME = np.linspace(0.0, 11.5 * NS, 576)

# sources of benches/cell_margin.py, times in ns
WWL = [(0, 0), (2, 0), (2.1, VDD)]
def ramp(times):
    start, slow, end, hold, back = times
    return [(0, VDD), (start, VDD), (slow, VDD / 2), (end, 0), (hold, 0), (back, VDD)]


BL = ramp(BL_RAMP)
BLB = ramp(BLB_RAMP)
WPH = [(0, 0), (2, 0), (2.1, VDD), (5, VDD), (5.1, 0), (7, 0), (7.1, VDD), (10, VDD), (10.1, 0)]
DRIVER_BL = [(0, VDD), (2, VDD), (2.1, 0), (5, 0), (5.1, VDD)]


def pwl(time, points):
    """An ngspice PWL source read at the given times, holding its last value."""
    knots = np.array(points, dtype=float)
    return np.interp(time, knots[:, 0] * NS, knots[:, 1])


def step(threshold):
    """A storage node that falls from VDD to 0 over one sweep step either side of threshold."""
    width = SWEEP[1] - SWEEP[0]
    return np.interp(SWEEP, [threshold - width, threshold + width], [VDD, 0.0])


def write_table(path, columns):
    """A wrdata table: vector names over columns of numbers."""
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" " + " ".join(name.ljust(14) for name in names) + "\n")
        for row in data:
            handle.write("".join(f" {value:14.7e}" for value in row) + "\n")


def butterfly_tables(folder, prefix, thresholds, rwl):
    q_fall, qb_fall = thresholds
    q_sweep = {"v-sweep": SWEEP, "v(xcell.q)": SWEEP, "v(xcell.qb)": step(q_fall)}
    qb_sweep = {"v-sweep": SWEEP, "v(xcell.qb)": SWEEP, "v(xcell.q)": step(qb_fall)}
    if rwl:
        q_sweep["v(rwl)"] = qb_sweep["v(rwl)"] = np.full_like(SWEEP, VDD)
    write_table(os.path.join(folder, f"{prefix}_q.txt"), q_sweep)
    write_table(os.path.join(folder, f"{prefix}_qb.txt"), qb_sweep)


def write_ramp_table(folder, trips):
    # Q settles on the sample where the ramping bitline reaches the trip level
    zero_trip, one_trip = trips
    sample = (WRITE_TIME[1] - WRITE_TIME[0]) / NS
    fall, rise = (np.interp(trip, [0, VDD / 2, VDD], [times[2], times[1], times[0]])
                  for trip, times in ((zero_trip, BL_RAMP), (one_trip, BLB_RAMP)))
    q = pwl(WRITE_TIME, [(0, VDD), (fall - sample, VDD), (fall, 0), (rise - sample, 0), (rise, VDD)])
    write_table(os.path.join(folder, "write.txt"), {
        "time": WRITE_TIME,
        "v(bl)": pwl(WRITE_TIME, BL),
        "v(blb)": pwl(WRITE_TIME, BLB),
        "v(wwl)": pwl(WRITE_TIME, WWL),
        "v(xcell.q)": q,
        "v(xcell.qb)": VDD - q,
    })


def write_driver_table(folder, delays):
    # Q swings in 0.1 ns centred on the WPH edge, 2.05 and 7.05 ns, plus the delay
    fall, rise = (edge + delay / NS for edge, delay in zip((2.05, 7.05), delays))
    q = pwl(DRIVER_TIME, [(0, VDD), (fall - 0.05, VDD), (fall + 0.05, 0),
                          (rise - 0.05, 0), (rise + 0.05, VDD)])
    wph = pwl(DRIVER_TIME, WPH)
    write_table(os.path.join(folder, "write_driver.txt"), {
        "time": DRIVER_TIME,
        "v(wph)": wph,
        "v(wwl)": wph,
        "v(bl)": pwl(DRIVER_TIME, DRIVER_BL),
        "v(xcell.q)": q,
        "v(xcell.qb)": VDD - q,
    })


def write_case(folder, name):
    """Write the six tables of one case into folder."""
    case = CASES[name]
    os.makedirs(folder, exist_ok=True)
    butterfly_tables(folder, "hold", case["hold"], rwl=False)
    butterfly_tables(folder, "read", case["read"], rwl=True)
    write_ramp_table(folder, case["write_trip"])
    write_driver_table(folder, case["write_delay"])


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(f"usage: {sys.argv[0]} FOLDER")
    for name in CASES:
        write_case(os.path.join(sys.argv[1], f"cell_margin_{name}"), name)
