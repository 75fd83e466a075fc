#!/usr/bin/env python3
"""Hold and read butterflies and write trip of one sram_bitcell."""
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import butterfly  # noqa: E402
from kit_cells import KitCellError, kit_cells  # noqa: E402
import numpy as np  # noqa: E402

DECK = """cell_margin: butterflies and write trip of one sram_bitcell
.include {header}
.include {netlist}
{kit_cells}
VDD vdd 0 {{vdd}}

* word lines through kit buffers
VWWLIN wwl_in 0 dc 0 pwl(0 0 2n 0 2.1n {{vdd}})
XBWWL wwl wwl_in vdd 0 sg13g2_buf_1
VRWLIN rwl_in 0 dc 0 pwl(0 0 1n 0)
XBRWL rwl rwl_in vdd 0 sg13g2_buf_1

* BL and BLB are the swept quantities of the write trip, so they come straight from sources.
* Each ramp takes its top half in 5 ns and its bottom half at a slope of VDD in 100 ns. The
* cell flips only in the bottom half, and a flip in the top half fails the run.
VBL bl 0 dc {{vdd}} pwl({bl_ramp})
VBLB blb 0 dc {{vdd}} pwl({blb_ramp})

* precharged read bitline, row foot on
VRBL rbl 0 {{vdd}}
VVGND vgnd 0 0

XCELL wwl rwl bl blb rbl vgnd vdd 0 sram_bitcell

* loop breakers on the storage nodes of this very instance
RQ xcell.q forceq 1e15
VQ forceq 0 0
RQB xcell.qb forceqb 1e15
VQB forceqb 0 0

.ic v(xcell.q)={{vdd}} v(xcell.qb)=0

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
op
let supply = v(vdd)
set supply = $&supply
echo supply $supply

alter rq = 1e-3
dc vq 0 $supply 5m
wrdata hold_q.txt v(xcell.q) v(xcell.qb)
alter rq = 1e15
alter rqb = 1e-3
dc vqb 0 $supply 5m
wrdata hold_qb.txt v(xcell.qb) v(xcell.q)

alter vrwlin dc = $supply
alter rqb = 1e15
alter rq = 1e-3
dc vq 0 $supply 5m
wrdata read_q.txt v(xcell.q) v(xcell.qb) v(rwl)
alter rq = 1e15
alter rqb = 1e-3
dc vqb 0 $supply 5m
wrdata read_qb.txt v(xcell.qb) v(xcell.q) v(rwl)

alter vrwlin dc = 0
alter rqb = 1e15
tran 20p {ramp_stop}n 0 50p
wrdata write.txt v(bl) v(blb) v(wwl) v(xcell.q) v(xcell.qb)
quit
.endc
.end
"""

WRITE_DECK = """cell_margin: a write through sram_write_driver into a loaded column
.include {header}
.include {netlist}
{kit_cells}
VDD vdd 0 {{vdd}}

* data, select and write phase through kit buffers, a 0 then a 1 in 3 ns WPH pulses
VDIN d_in 0 pwl(0 0 5.5n 0 5.6n {{vdd}})
XBD d d_in vdd 0 sg13g2_buf_1
VSELIN sel_in 0 pwl(0 {{vdd}})
XBSEL sel sel_in vdd 0 sg13g2_buf_1
VWPHIN wph_in 0 pwl(0 0 2n 0 2.1n {{vdd}} 5n {{vdd}} 5.1n 0 7n 0 7.1n {{vdd}} 10n {{vdd}} 10.1n 0)
XBWPH wph wph_in vdd 0 sg13g2_buf_1

XROW sel wph 0 wwl rwl vgnd vdd 0 sram_row_driver
CWWL wwl 0 32f
CRWL rwl 0 32f
CVGND vgnd 0 40f
XWRITE d wph bl blb vdd 0 sram_write_driver
CBL bl 0 10f
CBLB blb 0 10f

XCELL wwl rwl bl blb vdd vgnd vdd 0 sram_bitcell
.ic v(xcell.q)={{vdd}} v(xcell.qb)=0
{loads}
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(wph) v(wwl) v(bl) v(xcell.q) v(xcell.qb)
* A largest step of 100 ps outside the edges, where the write is quiet. It halves the
* run, and the flip keeps the step short, so write_time moved by under 1 ps.
tran 10p 11.5n 0 100p
wrdata write_driver.txt v(wph) v(wwl) v(bl) v(xcell.q) v(xcell.qb)
quit
.endc
.end
"""


# Write ramps in ns: start, half the supply, zero, release, back high
BL_RAMP = (5, 10, 60, 65, 65.1)
BLB_RAMP = (70, 75, 125, 130, 130.1)
RAMP_STOP = 135


def ramp_source(times):
    start, half, zero, release, back = times
    return f"0 {{vdd}} {start}n {{vdd}} {half}n {{vdd/2}} {zero}n 0 {release}n 0 {back}n {{vdd}}"


def ramp_values():
    """The write ramps' fields of DECK."""
    return {"bl_ramp": ramp_source(BL_RAMP), "blb_ramp": ramp_source(BLB_RAMP), "ramp_stop": RAMP_STOP}


def write_loads():
    lines = ["* the 15 other cells of the column, their word lines low"]
    for row in range(1, 16):
        lines.append(f"XCOLUMN{row} 0 0 bl blb vdd 0 vdd 0 sram_bitcell")
        lines.append(f".ic v(xcolumn{row}.q)={{vdd}} v(xcolumn{row}.qb)=0")
    lines.append("* the 15 other cells of the row, their bitlines high")
    for col in range(1, 16):
        lines.append(f"XROW{col} wwl rwl vdd vdd vdd vgnd vdd 0 sram_bitcell")
        lines.append(f".ic v(xrow{col}.q)={{vdd}} v(xrow{col}.qb)=0")
    return "\n".join(lines) + "\n"


def fail(message):
    print(f"cell_margin: {message}", file=sys.stderr)
    sys.exit(1)


def butterfly_margin(folder, prefix, vdd):
    q_sweep = butterfly.read_table(os.path.join(folder, f"{prefix}_q.txt"))
    qb_sweep = butterfly.read_table(os.path.join(folder, f"{prefix}_qb.txt"))

    q_forced = butterfly.column(q_sweep, "v(xcell.q)")
    qb_measured = butterfly.column(q_sweep, "v(xcell.qb)")
    butterfly.check_forced(butterfly.column(q_sweep, "v-sweep"), q_forced, qb_measured, vdd)

    qb_forced = butterfly.column(qb_sweep, "v(xcell.qb)")
    q_measured = butterfly.column(qb_sweep, "v(xcell.q)")
    butterfly.check_forced(butterfly.column(qb_sweep, "v-sweep"), qb_forced, q_measured, vdd)

    if prefix == "read":
        for table in (q_sweep, qb_sweep):
            if min(butterfly.column(table, "v(rwl)")) < 0.95 * vdd:
                raise butterfly.MeasurementError("RWL is not high in the read butterfly")

    return butterfly.static_noise_margin(q_forced, qb_measured, qb_forced, q_measured)


def write_margin(folder, vdd):
    table = butterfly.read_table(os.path.join(folder, "write.txt"))
    time = butterfly.column(table, "time")
    q = butterfly.column(table, "v(xcell.q)")
    qb = butterfly.column(table, "v(xcell.qb)")
    if min(butterfly.column(table, "v(wwl)")[time > 5e-9]) < 0.95 * vdd:
        raise butterfly.MeasurementError("WWL is not high during the write ramps")
    if not q[0] > 0.9 * vdd:
        raise butterfly.MeasurementError("the cell did not start with Q high")

    trips = []
    for drive, times, falling in (("v(bl)", BL_RAMP, True), ("v(blb)", BLB_RAMP, False)):
        trip = butterfly.write_trip(time, butterfly.column(table, drive), q, qb, times[0] * 1e-9, falling)
        # A flip above half the supply came on the fast top half, where the ramp outruns the cell
        if trip > 0.5 * vdd:
            raise butterfly.MeasurementError(f"the cell flipped on the fast top half of the {drive} ramp")
        trips.append(trip)
    return min(trips)


def write_time(folder, vdd):
    table = butterfly.read_table(os.path.join(folder, "write_driver.txt"))
    time = butterfly.column(table, "time")
    wph = butterfly.column(table, "v(wph)")
    q = butterfly.column(table, "v(xcell.q)")
    qb = butterfly.column(table, "v(xcell.qb)")
    if not q[0] > 0.9 * vdd:
        raise butterfly.MeasurementError("the written cell did not start with Q high")

    times = []
    for start, end, falling in ((1.5e-9, 6.5e-9, True), (6.5e-9, 11.5e-9, False)):
        edge = butterfly.crossing_time(time, wph, 0.5 * vdd, start, rising=True)
        flip = butterfly.write_trip(time, time, q, qb, edge, falling)
        if flip > end:
            raise butterfly.MeasurementError("the cell flipped after its WPH pulse")
        after = np.interp(end, time, q)
        if (after > 0.1 * vdd) if falling else (after < 0.9 * vdd):
            raise butterfly.MeasurementError("the written value did not hold after WPH fell")
        times.append(flip - edge)
    return max(times)


def measure(folder, vdd):
    hold = butterfly_margin(folder, "hold", vdd)
    read = butterfly_margin(folder, "read", vdd)
    write = write_margin(folder, vdd)
    return {
        "hold_snm_mv": 1e3 * hold,
        "read_snm_mv": 1e3 * read,
        "read_minus_hold_mv": 1e3 * (read - hold),
        "write_margin_mv": 1e3 * write,
    }


OUTPUTS = ["hold_q.txt", "hold_qb.txt", "read_q.txt", "read_qb.txt", "write.txt", "write_driver.txt"]


def simulate(folder, name, text):
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, timeout=600)
    if result.returncode != 0:
        fail(f"ngspice exited with {result.returncode}, see {log}")
    with open(log) as handle:
        errors = [line.strip() for line in handle if line.lstrip().lower().startswith("error")]
    if errors:
        fail(f"{errors[0]}, see {log}")


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        pdk = os.environ["PDK_ROOT"]
    except (KeyError, ValueError) as error:
        fail(f"environment incomplete: {error}")
    library = os.path.join(pdk, "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")

    for name in OUTPUTS:
        if os.path.exists(os.path.join(folder, name)):
            os.remove(os.path.join(folder, name))

    try:
        buffers = kit_cells(library, ["sg13g2_buf_1"], netlist)
        simulate(folder, "cell_margin", DECK.format(header=header, netlist=netlist, kit_cells=buffers, **ramp_values()))
        simulate(folder, "cell_margin_write", WRITE_DECK.format(
            header=header, netlist=netlist, kit_cells=buffers, loads=write_loads()))
        figures = measure(folder, vdd)
        figures["write_time_ns"] = 1e9 * write_time(folder, vdd)
    except (OSError, butterfly.MeasurementError, KitCellError) as error:
        fail(str(error))
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    main()
