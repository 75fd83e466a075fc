#!/usr/bin/env python3
"""Start-up search of one column through the controller, then its offset by bisection."""
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import trim_search  # noqa: E402
from kit_cells import KitCellError, kit_cells  # noqa: E402
from trim_search import MeasurementError  # noqa: E402

PERIOD = 10.0
HALF = PERIOD / 2
EDGE = 0.1
FIRST_EDGE = 3.0
# Clock edge to SAE in a calibration cycle, by corner, in ns, as read_path prints it
# (sae_delay_cal_ns, signoff sim runs without mismatch while we worked). read_path's
# SAE comes 0.09 to 0.28 ns before the whole macro's (1.363 against 1.530 ns at typical,
# 2.030 against 2.310 at slow_cold, 1.063 against 1.156 at fast_hot), which leaves the
# column less time to settle, so these are the harder case. The
# crossings have no entry until read_path runs there, and column_trim fails at them.
SAE_DELAY_NS = {
    "typical": 1.363, "slow_cold": 2.030, "fast_hot": 1.063, "sf_cold": 1.659, "fs_hot": 1.769, "slow_hot": 2.154,
}
STEP_DELAY = 0.3
# In the read state the step waits for the precharge's and SMP's turn-off to settle,
# and the kicks on RBL and REF are taken just before it. Both steps must have
# settled for STEP_SETTLE_NS when SAE fires.
READ_STEP_DELAY = 0.7
STEP_SETTLE_NS = 0.2
CALIBRATION_NS = 10.4
RELEASE_NS = 12.5
# Codes and steps change in the low phase, this long before the next rising edge.
SETUP_NS = 2.5
# A largest step of 1 ns let a resumed transient stall with a time step too small
# in about one run of 30, always in the quiet low phase.
MAX_STEP_NS = 0.5
# Bench step levels in volts give about 77 mV of input a volt. The final code
# resolves 0.5 mV and the span's bisections 1 mV. Their brackets come from what
# is known by then: every step lies within STEP_MV, give or take STEP_SPREAD_MV
# from one code to the next, and the ranges below and above zero trim agree
# within RANGE_SKEW of the upper one. STEP_MV also covers the smaller steps of
# the extracted column, whose wiring loads the integrating nodes.
NOMINAL_GAIN = 0.077
FINAL_LEVEL = 0.16
FINAL_RESOLUTION = 0.5e-3
SPAN_RESOLUTION = 1e-3
STEP_MV = (2.0, 11.0)
STEP_SPREAD_MV = 3.0
RANGE_SKEW = 0.25
MAX_STEPS = 9
# The read-state trip point is sought from the trimmed one in steps of READ_STEP_MV,
# at most READ_WALK of them, and resolves READ_RESOLUTION, coarser than the locked
# offset's, to keep the added cycles few.
READ_STEP_MV = 3.6
READ_WALK = 6
READ_RESOLUTION = 2e-3
# a probe cycle, the walk's start and steps, then at most two bisections
READ_TRIALS = READ_WALK + 4
# each bisection may try both ends of its bracket after its steps
TRIALS = 4 * (MAX_STEPS + 2) + READ_TRIALS
VVP = "build/rtl/sram_calibration.vvp"
COSIM = "spice/sram_calibration_cosim.spice"
KIT_CELLS = ["sg13g2_buf_1"]
TRIM_BITS = ["TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0"]
# output buffers of the controller that drive the other 15 columns
IDLE_BUFFER = re.compile(r"^XBTRIM(\d+) .*\n", re.MULTILINE)
IDLE_BUFFERS = 75


def sae_delay(corner=None):
    """SAE's delay from the rising edge at a corner, by default the run's, in ns."""
    corner = corner or os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise MeasurementError("SIGNOFF_CORNER is not set, so the SAE delay is unknown")
    if corner not in SAE_DELAY_NS:
        raise MeasurementError(f"no SAE delay for corner {corner}")
    delay = SAE_DELAY_NS[corner]
    if delay < max(STEP_DELAY, READ_STEP_DELAY) + EDGE + STEP_SETTLE_NS:
        raise MeasurementError(f"SAE at {delay} ns at {corner} comes before the bench steps settle")
    return delay


def rising(cycle):
    return FIRST_EDGE + PERIOD * cycle


def first_falling_edge_after(time):
    edge = FIRST_EDGE + HALF
    while edge < time:
        edge += PERIOD
    return edge


# two edges of the release synchroniser, then one decision an edge
DECISIONS = [first_falling_edge_after(RELEASE_NS) + PERIOD * (2 + bit) for bit in range(5)]
FIRST_TRIAL_CYCLE = round((DECISIONS[-1] - HALF - FIRST_EDGE) / PERIOD) + 1


def pwl(points):
    """A PWL source text from (ns, level) pairs, each change with a 100 ps edge."""
    out, level = [f"0 {points[0][1]}"], points[0][1]
    for time, new in points[1:]:
        if new != level:
            out.append(f"{time:.3f}n {level} {time + EDGE:.3f}n {new}")
            level = new
    return "pwl(" + " ".join(out) + ")"


def every_cycle(first, high, low, rise_at, fall_at):
    """High from rise_at to fall_at after the rising edge of every cycle from first on."""
    points = []
    for cycle in range(first, FIRST_TRIAL_CYCLE + TRIALS + 1):
        points += [(rising(cycle) + rise_at, high), (rising(cycle) + fall_at, low)]
    return points


def phases(first_trial=FIRST_TRIAL_CYCLE, sae_ns=None):
    """Control levels of the column and the clock and reset of the controller.

    Cycle 0 reads row 0. The column then enters calibration cycles, with SMP
    closed in the low phase and CAL closed throughout, as sram_control makes
    them while CAL_EN is high. Trial cycles, from first_trial on, open CAL
    with SMP, so that the bench step reaches a floating RBL. The controller
    is in reset from the start, so that its outputs are defined during the
    read.
    """
    high, low = "{vdd}", "0"
    read_end = rising(0) + HALF
    return {
        "CLK": [(0, low)] + every_cycle(0, high, low, 0, HALF),
        "RST_N": [(0, low), (RELEASE_NS, high)],
        "PRE_B": [(0, low), (rising(0), high), (read_end + 0.3, low), (CALIBRATION_NS + 0.1, high)],
        "SMP": [(0, high)] + every_cycle(0, low, high, 0, HALF),
        "CAL": [(0, low), (CALIBRATION_NS + 0.1, high)] + every_cycle(first_trial, low, high, 0, HALF),
        "SAE": [(0, low)] + every_cycle(0, high, low, sae_delay() if sae_ns is None else sae_ns, HALF),
        "RWL0": [(0, low), (rising(0) + 0.5, high), (read_end, low)],
    }


def read_phases():
    """PRE_B and CAL in the read state, which READ_MODE selects for later trials.

    CAL stays open, and PRE_B rises on the edge and falls after SMP closes, as
    in the read of cycle 0.
    """
    high, low = "{vdd}", "0"
    return {"PRE_B": [(0, low)] + every_cycle(0, high, low, 0, HALF + 0.3), "CAL": [(0, low)]}


def smoothed(name):
    """A 100 ps RC from a level that alter steps at once, then the kit buffer.

    A level altered in a stopped transient is a step of zero rise time, and
    one such step ended a fast_hot run with a time step too small.
    """
    return [f"R{name}_SMOOTH {name}_SRC {name}_IN 10k", f"C{name}_SMOOTH {name}_IN 0 10f",
            f"XB{name} {name} {name}_IN VDDA VSS sg13g2_buf_1"]


def deck(header, netlist, cosim, cells, sae_ns=None):
    """The column with its cells and bench sources, and the controller unless cosim is None."""
    includes = [f".include {header}", f".include {netlist}"] + ([f".include {cosim}"] if cosim else [])
    lines = ["column_trim: start-up search of one column, then offset trials", *includes, cells, "",
             "* Straight to gmin stepping for the operating point. The direct attempt can meet a",
             "* singular matrix on the floating MID node of an idle cell, which fails the run.",
             ".option noopiter", "",
             "* A transient resumed after an alter now and then stopped with a time step too",
             "* small. A 1 TOhm shunt on every node leaks 1 pA, 0.2 uV on RBL over a trial.",
             ".option rshunt=1e12", "",
             "* Supplies and reference. The supply node is not named VDD, because ngspice",
             "* replaces a node named as a parameter from the 100th node of a subcircuit call on.",
             "VDD VDDA 0 {vdd}", "VSS VSS 0 0",
             "VREF_SRC VREF_SRC 0 {vdd-vref_drop}", "RVREF VREF_SRC VREF 1k",
             "* VREF decoupling of the macro. Without it VREF is a node of switch junctions",
             "* alone, and a resumed transient could stall on it.",
             "CVREF VREF 0 2p", "",
             "* controls through kit buffers"]
    # without the controller there is no search, and trials start in cycle 2
    read = read_phases()
    for name, points in phases(FIRST_TRIAL_CYCLE if cosim else 1, sae_ns).items():
        if name in read:
            lines.append(f"V{name}_CALIBRATION {name}_CALIBRATION 0 {pwl(points)}")
            lines.append(f"V{name}_READ {name}_READ 0 {pwl(read[name])}")
            lines.append(f"B{name} {name}_SRC 0 V = V({name}_CALIBRATION) * (1 - V(READ_MODE)) "
                         f"+ V({name}_READ) * V(READ_MODE)")
        else:
            lines.append(f"V{name}_SRC {name}_SRC 0 {pwl(points)}")
        lines.append(f"XB{name} {name} {name}_SRC VDDA VSS sg13g2_buf_1")
    lines += ["* READ_MODE at 1 selects the read state's PRE_B, CAL and step",
              "VREAD_MODE READ_MODE_SRC 0 dc 0", "RREAD_MODE READ_MODE_SRC READ_MODE 10k", "CREAD_MODE READ_MODE 0 10f"]
    if cosim:
        lines += ["", "* Trials take the code and SRCH from the controller or from bench levels, as",
                  "* SELECT says. The search leaves SELECT at 1 and every level at 0.",
                  "VSELECT SELECT 0 dc 1",
                  "VSRCH_LEVEL SRCH_LEVEL 0 dc 0",
                  "BSRCH SRCH_SRC 0 V = V(SELECT) * V(CAL_EN) + (1 - V(SELECT)) * V(SRCH_LEVEL)"]
    else:
        lines += ["", "* code and SRCH from bench levels alone", "VSELECT SELECT 0 dc 0",
                  "VSRCH_LEVEL SRCH_SRC 0 dc 0"]
    lines += smoothed("SRCH")
    for name in TRIM_BITS:
        if cosim:
            lines.append(f"V{name}_LEVEL {name}_LEVEL 0 dc 0")
            lines.append(f"B{name} {name}_SRC 0 V = V(SELECT) * V(CAL_{name}) + (1 - V(SELECT)) * V({name}_LEVEL)")
        else:
            lines.append(f"V{name}_LEVEL {name}_SRC 0 dc 0")
        lines += smoothed(name)
    if cosim:
        lines += ["", "* start-up logic, column 0 only, the other decisions tied low"]
        decisions = " ".join(["0"] * 15 + ["DEC"])
        trims = " ".join([f"NC_TRIM{i}" for i in range(79, 4, -1)] + [f"CAL_{name}" for name in TRIM_BITS])
        lines.append(f"XCAL VDDA VSS CLK RST_N {decisions} CAL_EN READY {trims} sram_calibration_cosim")
    lines += ["", "* column, its REF load and 16 cells on RBL, rows 1 to 15 unselected,",
              "* each row on a foot of sram_row_driver's size",
              "XS RBL REF VREF PRE_B SMP CAL SRCH SAE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 DEC Q VDDA VSS sram_column_sense",
              "XREF REF VDDA VSS sram_ref_load", "CRBL RBL 0 10f", "CQ Q 0 20f", "CDEC DEC 0 5f"]
    for row in range(16):
        word_line = "RWL0" if row == 0 else "0"
        lines.append(f"XC{row} 0 {word_line} VDDA VDDA RBL VGND{row} VDDA VSS sram_bitcell")
        lines.append(f"XFOOT{row} VGND{row} {word_line} 0 0 sg13_lv_nmos w=14u l=0.13u ng=7")
        lines.append(f"CVGND{row} VGND{row} 0 40f")
    step_shape = [(0, "0")] + every_cycle(0, "1", "0", STEP_DELAY, HALF)
    read_step_shape = [(0, "0")] + every_cycle(0, "1", "0", READ_STEP_DELAY, HALF)
    lines += ["", "* Step into the floating RBL after SMP and CAL open, at the level of STEP_LEVEL,",
              "* with a twin capacitor on REF so that both inputs carry the same load.",
              f"VSTEP_SHAPE STEP_SHAPE 0 {pwl(step_shape)}",
              f"VSTEP_SHAPE_READ STEP_SHAPE_READ 0 {pwl(read_step_shape)}", "VSTEP_LEVEL STEP_LEVEL 0 dc 0",
              "BSTEP STEP 0 V = V(STEP_LEVEL) * (V(STEP_SHAPE) * (1 - V(READ_MODE)) "
              "+ V(STEP_SHAPE_READ) * V(READ_MODE))",
              "CSTEP STEP RBL 2f", "CSTEP_REF 0 REF 2f", ""]
    lines.append("* every cell holds a 1, so row 0 discharges RBL and the others leak most")
    lines.append(".ic " + " ".join(f"v(xc{row}.q)={{vdd}} v(xc{row}.qb)=0" for row in range(16)))
    lines.append(".ic v(xs.dec_set)=0 v(xs.dec_reset)={vdd}")
    controller = " v(cal_en) v(ready)" if cosim else ""
    lines += [f".save v(rbl) v(ref) v(dec) v(q) v(srch){controller} "
              + " ".join(f"v({name.lower()})" for name in TRIM_BITS), ".end", ""]
    return "\n".join(lines)


class Column:
    """The column in one transient: the search first, then one trial a cycle.

    We stop the transient in the low phase before each trial cycle, set the
    code, SRCH and the step there, and resume, so that every trial keeps the
    controller, the mismatch and the cycle history of the search.
    """

    def __init__(self, session, vdd, first_cycle=FIRST_TRIAL_CYCLE, trials=TRIALS, sae_ns=None):
        self.session = session
        self.vdd = vdd
        self.sae_ns = sae_delay() if sae_ns is None else sae_ns
        self.cycle = first_cycle
        self.trials = 0
        self.limit = trials
        self.started = False
        self.record = []
        self.read_state = False
        self.read_record = []
        self.kicks = []

    def level(self, values, name):
        if name.lower() not in values:
            raise MeasurementError(f"ngspice printed no {name}")
        return trim_search.logic_level(values[name.lower()], self.vdd, name)

    def start(self, measures=()):
        """Transient up to the low phase before the first trial, with its measures."""
        if self.started:
            raise MeasurementError("the transient has started already")
        self.started = True
        end = rising(self.cycle + self.limit)
        # XSPICE devices drop trtol to 1 for the whole circuit. We keep ngspice's
        # default of 7, as the plain analog benches have it.
        commands = ["set xtrtol=7", f"stop when time > {rising(self.cycle) - SETUP_NS:.3f}n",
                    f"tran {MAX_STEP_NS}n {end:.3f}n 0 {MAX_STEP_NS}n"]
        return trim_search.measures(self.session.run(commands + list(measures)))

    def search(self):
        """Controller's search from the state a read leaves, with its final code."""
        if self.cycle != FIRST_TRIAL_CYCLE:
            raise MeasurementError("the search needs trials to start after the last decision")
        done = rising(self.cycle) - SETUP_NS - 0.1
        commands = []
        for bit, time in enumerate(DECISIONS):
            commands.append(f"meas tran decision{bit} find v(dec) at={time - 0.2:.3f}n")
        for name in TRIM_BITS:
            commands.append(f"meas tran final_{name} find v({name}) at={done:.3f}n")
        commands += [f"meas tran ready_after find v(ready) at={done:.3f}n",
                     f"meas tran cal_en_after find v(cal_en) at={done:.3f}n",
                     f"meas tran srch_after find v(srch) at={done:.3f}n",
                     f"meas tran cal_en_before find v(cal_en) at={DECISIONS[0] - 1:.3f}n",
                     f"meas tran srch_before find v(srch) at={DECISIONS[0] - 1:.3f}n",
                     f"meas tran ready_before find v(ready) at={DECISIONS[-1] - 1:.3f}n"]
        values = self.start(commands)

        if (not self.level(values, "cal_en_before") or not self.level(values, "srch_before")
                or self.level(values, "ready_before")):
            raise MeasurementError("the controller was not searching with SRCH after the release")
        if (self.level(values, "cal_en_after") or self.level(values, "srch_after")
                or not self.level(values, "ready_after")):
            raise MeasurementError("the controller did not finish its search")
        decisions = [self.level(values, f"decision{bit}") for bit in range(5)]
        code = trim_search.code_from_bits([self.level(values, f"final_{name}") for name in TRIM_BITS])
        if code != trim_search.code_from_bits(decisions):
            raise MeasurementError(f"final code {code} does not follow the decisions {decisions}")
        return code

    def set_code(self, code, search=False):
        """Bench code and SRCH from now on, or the controller's with None."""
        if code is not None and not 0 <= code <= 31:
            raise MeasurementError(f"no trim code {code}")
        commands = [f"alter vselect dc={1 if code is None else 0}",
                    f"alter vsrch_level dc={self.vdd if code is not None and search else 0}"]
        for bit, name in enumerate(TRIM_BITS):
            value = 0 if code is None else (code >> (4 - bit) & 1) * self.vdd
            commands.append(f"alter v{name.lower()}_level dc={value}")
        self.session.run(commands)

    def enter_read_state(self):
        """Read state from the next trial on: CAL open, PRE_B and the step as in a read."""
        if self.read_state:
            raise MeasurementError("the column is in the read state already")
        self.session.run(["alter vread_mode dc=1"])
        self.read_state = True

    def trial(self, level):
        """One cycle: the input just before SAE and the decision it gave.

        In the read state it also records the kicks of the precharge on RBL and
        of SMP on REF, each the change in mV from just before the edge to just
        before the step, a rise counting positive.
        """
        if self.trials == self.limit:
            raise MeasurementError(f"more than {self.limit} trials")
        edge = rising(self.cycle)
        self.trials += 1
        self.cycle += 1
        commands = [
            f"alter vstep_level dc={level:.6f}", "delete all",
            f"stop when time > {rising(self.cycle) - SETUP_NS:.3f}n", "resume",
            "let vin = v(rbl) - v(ref)",
            f"meas tran vin_sense find vin at={edge + self.sae_ns:.3f}n",
            f"meas tran dec_after find v(dec) at={edge + HALF - 0.2:.3f}n",
            f"meas tran q_after find v(q) at={edge + HALF - 0.2:.3f}n"]
        if self.read_state:
            commands += [f"meas tran rbl_precharged find v(rbl) at={edge - 0.05:.3f}n",
                         f"meas tran rbl_released find v(rbl) at={edge + READ_STEP_DELAY:.3f}n",
                         f"meas tran ref_sampling find v(ref) at={edge - 0.05:.3f}n",
                         f"meas tran ref_sampled find v(ref) at={edge + READ_STEP_DELAY:.3f}n"]
        lines = self.session.run(commands)
        vin = trim_search.measure(lines, "vin_sense")
        decision = trim_search.logic_level(trim_search.measure(lines, "dec_after"), self.vdd, "DEC")
        complement = trim_search.logic_level(trim_search.measure(lines, "q_after"), self.vdd, "Q")
        if decision == complement:
            raise MeasurementError("DEC and Q agree after SAE")
        if self.read_state:
            values = trim_search.measures(lines)
            for name in ("rbl_precharged", "rbl_released", "ref_sampling", "ref_sampled"):
                if name not in values:
                    raise MeasurementError(f"ngspice printed no {name}")
            self.kicks.append((1e3 * (values["rbl_released"] - values["rbl_precharged"]),
                               1e3 * (values["ref_sampled"] - values["ref_sampling"])))
            self.read_record.append((level, vin))
        else:
            self.record.append((level, vin))
        return decision, vin

    def threshold(self, low, high, steps, resolution):
        """Trip point at the present code, and the step level there."""
        return trim_search.bisect(self.trial, low, high, steps, resolution)

    def gain(self):
        """Input per bench level, from the two trials furthest apart."""
        if len(self.record) < 2:
            raise MeasurementError("the input gain needs two trials")
        (low, low_vin), (high, high_vin) = min(self.record), max(self.record)
        if not high > low or not high_vin > low_vin:
            raise MeasurementError("the input does not rise with the bench level")
        return (high_vin - low_vin) / (high - low)


def bracket(column, known, low_mv, high_mv):
    """Bench levels that set inputs from low_mv to high_mv, from a known trip."""
    gain = column.gain()
    return known[1] + 1e-3 * low_mv / gain, known[1] + 1e-3 * high_mv / gain


def offsets(column, final):
    """Trip points after the search, at zero trim and at both ends of the DAC.

    The final code keeps the controller's code and SRCH, which is low as in a
    read. Code 16 with SRCH high is exactly zero trim, and codes 0 and 31
    have SRCH low, as a trimmed read has it.
    """
    trips = {final: column.threshold(-FINAL_LEVEL, FINAL_LEVEL, MAX_STEPS, FINAL_RESOLUTION)}
    least, most = STEP_MV
    codes = final - 15.5
    low, high = sorted((-codes * least, -codes * most))
    column.set_code(16, search=True)
    zero = column.threshold(*bracket(column, trips[final], low - STEP_SPREAD_MV, high + STEP_SPREAD_MV),
                            MAX_STEPS, SPAN_RESOLUTION)
    if 31 not in trips:
        column.set_code(31)
        trips[31] = column.threshold(*bracket(column, zero, 15.5 * least - STEP_SPREAD_MV,
                                              15.5 * most + STEP_SPREAD_MV), MAX_STEPS, SPAN_RESOLUTION)
    if 0 not in trips:
        upper = 1e3 * (trips[31][0] - zero[0])
        column.set_code(0)
        trips[0] = column.threshold(*bracket(column, zero, -(1 + RANGE_SKEW) * upper,
                                             -(1 - RANGE_SKEW) * upper), MAX_STEPS, SPAN_RESOLUTION)
    return {code: vin for code, (vin, _) in trips.items()}, zero[0]


def read_offset(column, trimmed):
    """Trip point, precharge kick and REF's sampling kick in the read state, in mV.

    The first read-state cycle opens CAL only in its low phase, so it serves
    to aim the walk from the trimmed trip point and counts for nothing else.
    Its input at level 0 gives the read state's input at any level through the
    gain of the calibration trials. The kicks come from the cycle after it.
    """
    gain = column.gain()
    column.set_code(None)
    column.enter_read_state()
    _, probe = column.trial(0.0)
    start = (trimmed - probe) / gain
    trip, _ = trim_search.walk(column.trial, start, 1e-3 * READ_STEP_MV / gain, READ_WALK,
                               READ_RESOLUTION)
    if len(column.kicks) < 2:
        raise MeasurementError("no read-state trial after the probe")
    precharge, sample = column.kicks[1]
    return {"offset_read_mv": 1e3 * trip, "precharge_kick_rbl_mv": precharge, "sample_kick_ref_mv": sample}


def fail(message):
    print(f"column_trim: {message}", file=sys.stderr)
    sys.exit(1)


def environment():
    """The run folder, the signoff header and netlist, and the supply."""
    try:
        return (os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                float(os.environ["SIGNOFF_VDD"]), os.environ["PDK_ROOT"])
    except (KeyError, ValueError) as error:
        raise MeasurementError(f"environment incomplete: {error}") from None


def lean_controller(cosim):
    """The controller's netlist without the output buffers of the other columns.

    They drive nothing in this bench and hold about 300 of its devices, two
    thirds of its run time. Column 0 keeps its buffers on TRIM4 to TRIM0,
    CAL_EN and READY.
    """
    lean, count = IDLE_BUFFER.subn(lambda match: "" if int(match.group(1)) >= 5 else match.group(0), cosim)
    if count - 5 != IDLE_BUFFERS:
        raise MeasurementError(f"{COSIM} holds {count} trim buffers, not {IDLE_BUFFERS + 5}")
    return lean


def open_session(name, controller=True):
    """The column_trim deck written into the run folder, loaded in ngspice."""
    folder, header, netlist, vdd, pdk = environment()
    root = os.getcwd()
    library = os.path.join(pdk, "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    cosim = None
    if controller:
        vvp = os.path.join(root, VVP)
        if not os.path.isfile(vvp):
            raise MeasurementError(f"{VVP} is missing, run make rtl")
        # The controller's model line names $ROOT, as in signoff decks, and we
        # link the compiled logic into the run folder the same way.
        with open(os.path.join(root, COSIM)) as handle:
            text = handle.read()
        if f"$ROOT/{VVP}" not in text:
            raise MeasurementError(f"{COSIM} does not load $ROOT/{VVP}")
        link = os.path.join(folder, os.path.basename(VVP))
        if os.path.lexists(link):
            os.remove(link)
        os.symlink(vvp, link)
        cosim = "sram_calibration_cosim.spice"
        with open(os.path.join(folder, cosim), "w") as handle:
            handle.write(lean_controller(text).replace(f"$ROOT/{VVP}", os.path.basename(VVP)))
    with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
        handle.write(deck(header, netlist, cosim, kit_cells(library, KIT_CELLS, netlist)))
    session = trim_search.Session(f"{name}.sp", folder, os.path.join(folder, f"{name}.log"))
    return session, vdd


def main():
    session = None
    try:
        session, vdd = open_session("column_trim")
        column = Column(session, vdd)
        final = column.search()
        thresholds, zero = offsets(column, final)
        figures = trim_search.trim_figures(thresholds, zero, final)
        figures.update(read_offset(column, thresholds[final]))
    except (OSError, MeasurementError, KitCellError) as error:
        fail(str(error))
    finally:
        if session is not None:
            session.close()

    for name, value in figures.items():
        print(f"{name} = {value}" if name == "final_code" else f"{name} = {value:.3f}")


if __name__ == "__main__":
    main()
