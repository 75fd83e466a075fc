#!/usr/bin/env python3
"""Types out the whole-macro decks macro.sp, low_hold.sp, low_read.sp and critical_read.sp, and read_path.sp."""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "spice"))
from make_netlists import REPLICA_TILES, ROW_WIRE_OHMS, WIRE_FF  # noqa: E402
PERIOD = 10e-9
EDGE = 100e-12
WORDS = 16
BITS = 16
# A 5 ns ramp and 12 ns of reset keep the power-up to the first cycle of the search.
RAMP = 5e-9
RELEASE = 12e-9
# RD widths of the weak-cell stand-ins, from replica_spread over 24 seeds at slow_cold and
# slow_hot (see the datasheet's replica timing budget)
WEAK_READ = {"cell_rd_um": 0.25, "replica_rd_um": 0.19, "trip_rd_um": 0.19, "trip_rd_length_um": 1.5}
HIERARCHY = ["sram16x16.spice", "sram16x16_core.spice", "sram_array.spice", "sram_decoder.spice", "sram_calibration_cosim.spice"]


def word(address):
    """Every word unique and every column sees both values."""
    return (address * 0x1111) ^ 0x5AA5


def ns(seconds):
    return f"{seconds * 1e9:.4f}n"


def first_access_cycle(release):
    """The first edge after READY.

    The controller passes the release through two falling-edge flops and then decides
    one bit a falling edge, so READY rises at the falling edge of cycle c + 6, where c
    is the cycle that holds the release. The count is the RTL's at every corner.
    """
    cycle = int(release // PERIOD)
    if release - cycle * PERIOD >= PERIOD / 2 - EDGE:
        raise ValueError("the release must fall in the high phase of the clock")
    return cycle + 7


class Stimulus:
    """Piecewise-linear levels on the macro's inputs, each changed half a cycle before an edge."""

    def __init__(self, names):
        self.levels = {name: [(0.0, "0")] for name in names}

    def set(self, name, time, level):
        points = self.levels[name]
        if points[-1][1] != level:
            points += [(time, points[-1][1]), (time + EDGE, level)]

    def cycle(self, cycle, values):
        for name, level in values.items():
            self.set(name, cycle * PERIOD - PERIOD / 2, level)

    def lines(self):
        out = []
        for name, points in self.levels.items():
            pairs = " ".join(f"{ns(time)} {level}" for time, level in points)
            out.append(f"VS{name} S{name} 0 pwl({pairs})")
            out.append(f"XB{name} {name} S{name} VDDB 0 sg13g2_buf_1")
        return out


def access(stimulus, cycle, write, address, data=None, high="{vdd}"):
    values = {"CE": high, "WE": high if write else "0"}
    values |= {f"A{bit}": high if address >> bit & 1 else "0" for bit in range(4)}
    if data is not None:
        values |= {f"D{bit}": high if data >> bit & 1 else "0" for bit in range(BITS)}
    stimulus.cycle(cycle, values)


def pin_names(reset=True):
    return ["CE", "WE", *(["RST_N"] if reset else []), *(f"A{bit}" for bit in range(4)), *(f"D{bit}" for bit in range(BITS))]


def macro_ports():
    return " ".join(["CLK RST_N CE WE A3 A2 A1 A0", *(f"D{bit}" for bit in range(BITS - 1, -1, -1)),
                     *(f"Q{bit}" for bit in range(BITS - 1, -1, -1)), "READY VREF VDD 0"])


def core_ports():
    trim = " ".join("TRIMHI" if bit % 5 == 4 else "TRIMLO" for bit in range(5 * BITS - 1, -1, -1))
    return " ".join(["VDD 0 CLK CE WE A3 A2 A1 A0", *(f"D{bit}" for bit in range(BITS - 1, -1, -1)),
                     *(f"Q{bit}" for bit in range(BITS - 1, -1, -1)), "VREF CAL_EN READY", trim,
                     *(f"DEC{bit}" for bit in range(BITS - 1, -1, -1))])


def cell_starts(pattern, array="xdut.xcore.xarr"):
    """Initial charge on one storage node of every cell, so that none powers up metastable."""
    out = []
    for row in range(WORDS):
        for column in range(BITS):
            node = "q" if pattern(row, column) else "qb"
            out.append(f".ic v({array}.xc{row}_{column}.{node})=0.3")
    return out


def unwritten(row, column):
    """Every cell starts at the complement of the bit written there, so that every write flips it."""
    return not word(row) >> column & 1


def read_checks(reads, tag, threshold="vdd/2", expected_word=word):
    """Q sampled one nanosecond before the next edge, against the word expected there."""
    out, terms = [], []
    for index, (cycle, address) in enumerate(reads):
        expected = expected_word(address)
        bits = []
        for bit in range(BITS):
            name = f"{tag}{index}_{bit}"
            out.append(f".meas tran {name} find v(Q{bit}) at={ns((cycle + 1) * PERIOD - 1e-9)}")
            bits.append(f"({name} {'>' if expected >> bit & 1 else '<'} {threshold})")
        out.append(f".meas tran {tag}ok{index} param='{' + '.join(bits)}'")
        terms.append(f"{tag}ok{index}")
    return out, terms


def supplies(vdd_points):
    """The supply as (time, expression) points; VREF follows it."""
    pairs = " ".join(f"{ns(time)} {{{level}}}" for time, level in vdd_points)
    vref = " ".join(f"{ns(time)} {{max({level}-vref_drop,0)}}" for time, level in vdd_points)
    return [f"VDD VDD 0 pwl({pairs})", f"VDDB VDDB 0 pwl({pairs})", f"VREFS VREFS 0 pwl({vref})", "RVREF VREFS VREF 1k"]


SOLVER = ["", "* KLU, since the sparse solver takes six times longer on the whole array. The function",
          "* checks need levels, not picoseconds, so a looser reltol halves the run, and the",
          "* trapezoidal rule takes a fifth fewer Newton iterations than gear. A trtol of 8 rather",
          "* than 7 brings the macro at fast_hot under 19 CPU minutes. Keep it at 8 or less and the",
          "* time step at 200 ps: a trtol of 10 misread zeros at fast_hot, and a larger step stops",
          "* the power-up with 'timestep too small' on VREF. The row wires' floating segments stall",
          "* the operating point without a 1 TOhm shunt on every node.",
          ".option klu reltol=1e-3 method=trap trtol=8 rshunt=1e12"]
# Largest time step of the whole-macro decks, taken in the quiet part of each cycle
STEP = "200p"
COSIM = ["", "* An XSPICE device drops trtol to 1 for the whole circuit, which doubles the run. We set",
         "* it back, since every bridge edge is a kit buffer's.", ".control", "set xtrtol=8", ".endc"]


def clock(high="{vdd}"):
    return ["", "* clock through a kit buffer", f"VSCLK SCLK 0 pulse(0 {high} 0 100p 100p 4.9n 10n)", "XBCLK CLK SCLK VDDB 0 sg13g2_buf_2"]


def common(title, vdd_points, high="{vdd}"):
    lines = [title, *(f".include ../spice/{name}" for name in HIERARCHY), "", "* supplies and reference"]
    lines += supplies(vdd_points) + SOLVER + COSIM + clock(high)
    lines += ["", "* macro and its loads", f"XDUT {macro_ports()} sram16x16"]
    lines += [f"CQ{bit} Q{bit} 0 20f" for bit in range(BITS)] + ["CREADY READY 0 20f"]
    return lines


def calibrated_start(stimulus, high="{vdd}", write=True):
    """Reset from power-up; CE held high with an access of word 0 while the search runs."""
    stimulus.set("RST_N", RELEASE, high)
    access(stimulus, 1, write, 0, word(0) if write else None, high)
    return first_access_cycle(RELEASE)


def preset(address):
    """The word that a cell array started at the complement of the data holds before its write."""
    return ~word(address) & (1 << BITS) - 1


def sae_delays(calibration_cycles, read_cycles, sae="xdut.xcore.sae"):
    """Clock edge to SAE, the least over calibration cycles and the most over read cycles."""
    lines = []
    for kind, cycles in (("cal", calibration_cycles), ("read", read_cycles)):
        for cycle in cycles:
            # SAE must rise in the high phase of its own cycle, or the measure fails.
            window = f"from={ns(cycle * PERIOD - 1e-9)} to={ns(cycle * PERIOD + PERIOD / 2)}"
            lines += [f".meas tran clk_{kind}{cycle} when v(CLK)='vdd/2' rise=1 {window}",
                      f".meas tran edge_{kind}{cycle} when v({sae})='vdd/2' rise=1 {window}",
                      f".meas tran sae_{kind}{cycle} param='edge_{kind}{cycle}-clk_{kind}{cycle}'"]
    pick = {"cal": "min", "read": "max"}
    for kind, cycles in (("cal", calibration_cycles), ("read", read_cycles)):
        names = [f"sae_{kind}{cycle}" for cycle in cycles]
        expression = names[0]
        for name in names[1:]:
            expression = f"{pick[kind]}({expression},{name})"
        lines.append(f".meas tran sae_delay_{kind}_ns param='{expression}*1e9'")
    return lines


def ready_measures(half="vdd/2"):
    return [f".meas tran t_ready when v(READY)='{half}' rise=1",
            f".meas tran calibration_cycles param='ceil((t_ready-{ns(RELEASE)})/10n)'"]


def macro():
    """The first access after READY reads word 0 as preset, then every write flips its cells."""
    stimulus = Stimulus(pin_names())
    first = calibrated_start(stimulus, write=False)
    preset_reads = [(first, 0)]
    cycle = first + 1
    reads = []
    for address in range(WORDS):
        access(stimulus, cycle, True, address, word(address))
        access(stimulus, cycle + 1, False, address)
        reads.append((cycle + 1, address))
        cycle += 2
    alternating_end = cycle
    for address in range(WORDS):
        access(stimulus, cycle, False, address)
        reads.append((cycle, address))
        cycle += 1
    end = cycle * PERIOD
    lines = common("macro: power-up, calibration, alternating writes and reads, second read (generated by benches/make_benches.py)",
                   [(0, "0"), (RAMP, "vdd")])
    lines += ["", "* inputs through kit buffers"] + stimulus.lines()
    lines += ["", "* cells start at the complement of the data"] + cell_starts(unwritten)
    checks, terms = read_checks(reads, "r")
    preset_checks, preset_terms = read_checks(preset_reads, "p", expected_word=preset)
    lines += ["", ".save " + " ".join(f"v(Q{bit})" for bit in range(BITS)) + " v(CLK) v(xdut.xcore.sae) v(READY) i(VDD)",
              f".tran {STEP} {ns(end)}", "", "* figures"]
    lines += ready_measures()
    lines += [f".meas tran supply_current avg i(VDD) from={ns((first + 1) * PERIOD)} to={ns(alternating_end * PERIOD)}",
              ".meas tran supply_power_mw param='-supply_current*vdd*1000'"]
    lines += sae_delays(range(2, first), [first, alternating_end])
    lines += ["* The read of the preset word right after READY gates every bit."] + preset_checks
    whole = " * ".join(f"({term} > {BITS - 0.5})" for term in preset_terms)
    lines += checks + [f".meas tran bits_correct param='{whole} * ({' + '.join(terms)})'", ".end"]
    return "\n".join(lines) + "\n"


def low_read():
    """Power-up at 0.95 V, calibration there, then alternating writes and reads of every word."""
    low, half = "0.95", "0.475"
    stimulus = Stimulus(pin_names())
    first = cycle = calibrated_start(stimulus, low)
    reads = []
    for address in range(WORDS):
        access(stimulus, cycle, True, address, word(address), low)
        access(stimulus, cycle + 1, False, address, high=low)
        reads.append((cycle + 1, address))
        cycle += 2
    end = cycle * PERIOD
    lines = common("low_read: calibration, writes and reads at 0.95 V (generated by benches/make_benches.py)",
                   [(0, "0"), (RAMP, low)], low)
    lines += ["", "* inputs through kit buffers at the low supply"] + stimulus.lines()
    lines += ["", "* cells start at the complement of the data"] + cell_starts(unwritten)
    checks, terms = read_checks(reads, "l", half)
    lines += ["", ".save " + " ".join(f"v(Q{bit})" for bit in range(BITS)) + " v(READY)", f".tran {STEP} {ns(end)}", "", "* figures"]
    lines += ready_measures(half) + checks
    lines += ["* CE is gated until READY, so READY high at the first access is part of every bit.",
              f".meas tran ready_at_first_access find v(READY) at={ns(first * PERIOD)}",
              f".meas tran bits_correct_0v95 param='(ready_at_first_access > {half}) * ({' + '.join(terms)})'", ".end"]
    return "\n".join(lines) + "\n"


def low_hold():
    """Hold every word at 0.8 V with the clock running idle, then read it back at VDD.

    Retention needs no search, so the core runs at mid-scale trim without the controller,
    as critical_read does. The cells start with their data instead of being written at
    VDD, which takes 16 cycles off the run; the macro bench covers the writes.
    """
    stimulus = Stimulus(pin_names(reset=False))
    cycle, retained = 1, []
    stimulus.cycle(cycle, {"CE": "0"})
    hold_start = cycle * PERIOD + 1e-9
    cycle += 4
    hold_end = cycle * PERIOD
    for address in range(WORDS):
        access(stimulus, cycle, False, address)
        retained.append((cycle, address))
        cycle += 1
    end = cycle * PERIOD
    # 24 ns flat at 0.8 V, then 7 ns for VREF to settle (2 ns through 1 kOhm) before the first read
    points = [(0, "0"), (2e-9, "vdd"), (hold_start, "vdd"), (hold_start + 4e-9, "0.8"), (hold_end - 11e-9, "0.8"), (hold_end - 7e-9, "vdd")]
    lines = ["low_hold: data held at 0.8 V, reads at VDD (generated by benches/make_benches.py)",
             *(f".include ../spice/{name}" for name in HIERARCHY[1:4]), "", "* supplies and reference",
             "* The supplies ramp in the first 2 ns, so that the operating point is the trivial one at zero."]
    lines += supplies(points) + SOLVER + clock()
    lines += ["", "* mid-scale trim, normal mode", "XTHI TRIMHI VDDB VDDB 0 sg13g2_buf_1", "XTLO TRIMLO 0 VDDB 0 sg13g2_buf_1",
              "XRDY READY VDDB VDDB 0 sg13g2_buf_1", "XCEN CAL_EN 0 VDDB 0 sg13g2_buf_1"]
    lines += ["", "* inputs through kit buffers"] + stimulus.lines()
    lines += ["", "* core and its loads", f"XDUT {core_ports()} sram16x16_core"] + [f"CQ{bit} Q{bit} 0 20f" for bit in range(BITS)]
    lines += ["", "* cells start with the data"] + cell_starts(lambda row, column: not unwritten(row, column), "xdut.xarr")
    checks, terms = read_checks(retained, "h")
    lines += ["", ".save " + " ".join(f"v(Q{bit})" for bit in range(BITS)) + " v(VDD)", f".tran {STEP} {ns(end)}", "", "* figures",
              f".meas tran hold_supply_v max v(VDD) from={ns(hold_start + 5e-9)} to={ns(hold_end - 12e-9)}"]
    lines += checks + [f".meas tran retained_bits param='{' + '.join(terms)}'", ".end"]
    return "\n".join(lines) + "\n"


def access_measures(fall_edge, rise_edge):
    """Clock to Q15 for a falling and a rising read, and the slower of the two as access_ns."""
    return ["let half = v(VDD)[length(v(VDD)) - 1] / 2",
            f"meas tran access_fall trig v(CLK) val=$&half td={ns(fall_edge - 1e-9)} rise=1 targ v(Q15) val=$&half td={ns(fall_edge)} fall=1",
            f"meas tran access_rise trig v(CLK) val=$&half td={ns(rise_edge - 1e-9)} rise=1 targ v(Q15) val=$&half td={ns(rise_edge)} rise=1",
            "let access_ns = access_fall * 1e9", "if access_rise > access_fall", "let access_ns = access_rise * 1e9", "end"]


# Saved nodes of critical_read, written to its run folder for the datasheet's read plot
READ_WAVES = ["CLK", "xdut.rwl14", "xdut.rwl15", "xdut.rbl15", "xdut.ref15", "xdut.sae", "Q15", "xdut.rblr", "xdut.done"]
WAVES_FILE = "read_waves.txt"


def read_waves():
    """The saved nodes on a 50 ps grid with four digits, about 80 kB, after the figures are printed."""
    return ["linearize " + " ".join(f"v({node})" for node in READ_WAVES),
            "set wr_singlescale", "set wr_vecnames", "option numdgt=4",
            f"wrdata {WAVES_FILE} " + " ".join(f"v({node})" for node in READ_WAVES)]


def critical_read():
    """Row 15 holds all ones, so all 16 cells discharge through its foot; row 14 holds zeros and every other row ones."""
    stimulus = Stimulus(["CE", "WE", *(f"A{bit}" for bit in range(4))])
    for cycle, address in ((1, 15), (2, 14), (3, 15)):
        access(stimulus, cycle, False, address)
    stimulus.cycle(4, {"CE": "0"})
    lines = ["critical_read: far row and column, worst data on the foot, Q toggling both ways (generated by benches/make_benches.py)",
             *(f".include ../spice/{name}" for name in HIERARCHY[1:4]), "", "* supplies and reference",
             "* The supplies ramp in the first 2 ns, so that the operating point is the trivial one at zero.",
             "VDD VDD 0 pwl(0 0 2n {vdd})", "VDDB VDDB 0 pwl(0 0 2n {vdd})", "VREFS VREFS 0 pwl(0 0 2n {vdd-vref_drop})", "RVREF VREFS VREF 1k",
             "", "* clock through a kit buffer", "VSCLK SCLK 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)", "XBCLK CLK SCLK VDDB 0 sg13g2_buf_2",
             "", "* mid-scale trim, normal mode", "XTHI TRIMHI VDDB VDDB 0 sg13g2_buf_1", "XTLO TRIMLO 0 VDDB 0 sg13g2_buf_1",
             "XRDY READY VDDB VDDB 0 sg13g2_buf_1", "XCEN CAL_EN 0 VDDB 0 sg13g2_buf_1",
             "", "* data inputs unused in reads", *(f"XD{bit} D{bit} 0 VDDB 0 sg13g2_buf_1" for bit in range(BITS)),
             "", "* inputs through kit buffers", *stimulus.lines(), "",
             f"XDUT {core_ports()} sram16x16_core",
             *(f"CQ{bit} Q{bit} 0 20f" for bit in range(BITS)), "", "* cell data"]
    lines += cell_starts(lambda row, column: row != 14, "xdut.xarr")
    lines += ["", "* KLU, since the sparse solver takes six times longer on the whole array, and a 1 TOhm",
              "* shunt on every node, without which the row wires' floating segments stall the operating point",
              ".option klu rshunt=1e12",
              ".save v(VDD) " + " ".join(f"v({node})" for node in READ_WAVES), "", "* figures"]
    lines += ["* In batch mode ngspice runs the control section first and the netlist's analyses after it,",
              "* so the transient is started here and the netlist holds none. The kick windows hang on",
              "* the measured SAE edge, which only the control language can take.",
              ".control", "tran 50p 36n", *access_measures(20e-9, 30e-9),
              "meas tran t_sae when v(xdut.sae)=$&half td=20n rise=1",
              "let before = t_sae - 100p", "let after = t_sae + 300p",
              "meas tran rbl_before find v(xdut.rbl15) at=$&before", "meas tran rbl_after min v(xdut.rbl15) from=$&t_sae to=$&after",
              "meas tran ref_before find v(xdut.ref15) at=$&before", "meas tran ref_after min v(xdut.ref15) from=$&t_sae to=$&after",
              "let kick_rbl_mv = (rbl_before - rbl_after) * 1000", "let kick_ref_mv = (ref_before - ref_after) * 1000",
              "print access_ns kick_rbl_mv kick_ref_mv", *read_waves(), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def margin_measures(first_edge, second_edge, end, reads=("one", "zero")):
    """Smallest REF - RBL in the read of a 1 and RBL - REF in the read of a 0, over each decision window.

    A window opens where SAE crosses half the supply and closes where the StrongARM outputs
    have split by half the supply. The SAE kick moves RBL and REF apart inside it, so the
    value at the edge alone overstates the margin. reads names the reads to measure.
    """
    lines = ["let half = v(VDD)[length(v(VDD)) - 1] / 2",
             "let one_wave = v(REF) - v(RBL)", "let zero_wave = v(RBL) - v(REF)",
             "let split_wave = abs(v(xcs.out_rbl) - v(xcs.out_ref))"]
    for read, start, stop in (("one", first_edge, second_edge), ("zero", second_edge, end)):
        if read not in reads:
            continue
        lines += [f"meas tran sae_{read} when v(SAE)=$&half rise=1 from={ns(start)} to={ns(stop)}",
                  f"meas tran split_{read} when split_wave=$&half rise=1 from=$&sae_{read} to={ns(stop)}",
                  f"meas tran low_{read} min {read}_wave from=$&sae_{read} to=$&split_{read}",
                  f"meas tran edge_{read} find {read}_wave at=$&sae_{read}",
                  f"let sae_margin_{read}_mv = low_{read} * 1000",
                  f"let sae_edge_{read}_mv = edge_{read} * 1000",
                  f"let decision_{read}_ps = (split_{read} - sae_{read}) * 1e12"]
    lines.append("print " + " ".join(f"{figure}_{read}_{unit}" for read in reads
                                     for figure, unit in (("sae_margin", "mv"), ("sae_edge", "mv"), ("decision", "ps"))))
    return lines


def gate_loads(line, columns, nmos, pmos):
    """The input gates of the other columns on one control line, as one kit inverter of their summed width."""
    drain = f"L{line}" if nmos else "VDD"
    out = [f"XL{line}_P {drain} {line} VDD VDD sg13_lv_pmos w={pmos * columns:g}u l=0.13u ng={round(pmos * columns / 0.5)}"] if pmos else []
    if nmos:
        out.append(f"XL{line}_N L{line} {line} 0 0 sg13_lv_nmos w={nmos * columns:g}u l=0.13u ng={round(nmos * columns / 0.5)}")
    return out


def row_wire(line, row, taps):
    """One row wire in one segment a cell pitch from the driver's end, with each tap's share of the estimate.

    Tap 15 is the far cell. Returns the lines and the tap node names.
    """
    nodes = [f"{line}{row}_{tap}" for tap in range(BITS)]
    lines = []
    for tap, node in enumerate(nodes):
        before = f"{line}{row}" if tap == 0 else nodes[tap - 1]
        lines.append(f"RW{line}{row}_{tap} {before} {node} {ROW_WIRE_OHMS[line]}")
        lines.append(f"CW{line}{row}_{tap} {node} 0 {WIRE_FF[line] / BITS:g}f")
    return lines, nodes[:taps]


def replica_lines(tiles):
    """The replica, its bitline's tiles of sram_ref_load and the wire of RWLR_EN."""
    return ["", "* replica bitline and its row-dependent load",
            "XREP RWLR_EN RBLR DONE VDD 0 sram_replica",
            *(f"XRR{tile} RBLR VDD 0 sram_ref_load" for tile in range(tiles)),
            "CWRWLR_EN RWLR_EN 0 32f"]


def extreme(name, parts, beyond):
    """Control lines that let name be the part beyond all others, '>' for the largest and '<' for the least."""
    lines = [f"let {name} = {parts[0]}"]
    for part in parts[1:]:
        lines += [f"if {part} {beyond} {name}", f"let {name} = {part}", "end"]
    return lines


def sae_delay_measures(read_edges, calibration_edge):
    """CLK to SAE in each read cycle, the later of them, and in one calibration cycle."""
    lines = []
    for index, edge in enumerate(read_edges):
        lines += [f"meas tran clk_read{index} when v(CLK)=$&half rise=1 from={ns(edge - 1e-9)} to={ns(edge + 1e-9)}",
                  f"meas tran sae_read{index} when v(SAE)=$&half rise=1 from=$&clk_read{index} to={ns(edge + PERIOD / 2)}",
                  f"let sae_delay_read{index}_ns = (sae_read{index} - clk_read{index}) * 1e9"]
    lines += extreme("sae_delay_read_ns", [f"sae_delay_read{index}_ns" for index in range(len(read_edges))], ">")
    lines += [f"meas tran clk_cal when v(CLK)=$&half rise=1 from={ns(calibration_edge - 1e-9)} to={ns(calibration_edge + 1e-9)}",
              f"meas tran sae_cal when v(SAE)=$&half rise=1 from=$&clk_cal to={ns(calibration_edge + PERIOD / 2)}",
              "let sae_delay_cal_ns = (sae_cal - clk_cal) * 1e9"]
    return lines


def replica_measures(edges):
    """CLK to RWLR at the far stack and to DONE, and RBLR's fall rate from 90% to 60% of the supply, each cycle.

    edges are (tag, clock edge) pairs; the clock crossing clk_TAG must be measured before.
    """
    lines = ["let high_rblr = 0.9 * 2 * half", "let low_rblr = 0.6 * 2 * half"]
    for tag, edge in edges:
        stop = ns(edge + PERIOD / 2)
        lines += [f"meas tran rwlr_{tag} when v(xrep.rwlr15)=$&half rise=1 from=$&clk_{tag} to={stop}",
                  f"meas tran done_{tag} when v(DONE)=$&half rise=1 from=$&clk_{tag} to={stop}",
                  f"meas tran rblr_high_{tag} when v(RBLR)=$&high_rblr fall=1 from=$&clk_{tag} to={stop}",
                  f"meas tran rblr_low_{tag} when v(RBLR)=$&low_rblr fall=1 from=$&clk_{tag} to={stop}",
                  f"let rwlr_delay_{tag}_ns = (rwlr_{tag} - clk_{tag}) * 1e9",
                  f"let done_delay_{tag}_ns = (done_{tag} - clk_{tag}) * 1e9",
                  f"let rblr_fall_{tag}_mv_per_ns = (high_rblr - low_rblr) / (rblr_low_{tag} - rblr_high_{tag}) * 1e-6"]
    return lines


def lag_measures(pairs):
    """How far RWLR's rise trails the read row's, the least over the read cycles."""
    lines = []
    for index, (edge, rwl) in enumerate(pairs):
        lines += [f"meas tran rwl_read{index} when v({rwl})=$&half rise=1 from={ns(edge)} to={ns(edge + PERIOD / 2)}",
                  f"meas tran rwlr_read{index} when v(xrep.rwlr15)=$&half rise=1 from={ns(edge)} to={ns(edge + PERIOD / 2)}",
                  f"let rwlr_lag{index}_ps = (rwlr_read{index} - rwl_read{index}) * 1e12"]
    lines += extreme("rwlr_lag_ps", [f"rwlr_lag{index}_ps" for index in range(len(pairs))], "<")
    return lines


def read_path(height=WORDS, weak=False):
    """One column's read path: control, decoder, cells on RBL, the sense column, its REF load and the replica.

    height is the cells on RBL: the 16 rows of the decoder, and on a taller column idle rows
    below them, with a REF tile and m replica tiles per 16 rows. weak puts the weak-cell
    stand-ins in: the read cell at -3.5 sigma of read current, the replica at +3 sigma and
    the detector's trip moved by 3 sigma (WEAK_READ).

    Row 15 holds ones across the whole row and is read first; row 14 holds a zero in the
    column and is read next. The other rows hold ones, for the most leakage onto RBL. The
    third edge is a calibration cycle, CAL_EN high and CE low, for the replica's SAE there.
    The column under test sits at the far end of the row wires.
    """
    first_edge, second_edge, calibration_edge = 5e-9, 15e-9, 25e-9
    # The weak-cell decks judge the read of a 1 alone and stop after it.
    end = second_edge if weak else calibration_edge + 3e-9
    others = BITS - 1
    far = BITS - 1
    stimulus = Stimulus(["CE", "WE", "CAL_EN", *(f"A{bit}" for bit in range(4))])
    stimulus.levels["CE"] += [(1e-9, "0"), (1e-9 + EDGE, "{vdd}"), (second_edge + 3e-9, "{vdd}"), (second_edge + 3e-9 + EDGE, "0")]
    for bit in range(4):
        stimulus.levels[f"A{bit}"] += [(1e-9, "0"), (1e-9 + EDGE, "{vdd}")]
    stimulus.set("A0", second_edge - PERIOD / 2, "0")
    stimulus.set("CAL_EN", calibration_edge - PERIOD / 2 + 1e-9, "{vdd}")
    tiles = height // WORDS
    if weak:
        title = (f"weak_read_{height}: the read of a 1 by a weak cell on {height} rows, with the replica and the detector"
                 " skewed against it (generated by benches/make_benches.py)")
    else:
        title = "read_path: one column's read path from CLK, a 1, a 0 and a calibration cycle, margin at SAE (generated by benches/make_benches.py)"
    lines = [title,
             ".include ../spice/sram_decoder.spice", "", "* supplies and reference",
             "* The supplies ramp in the first 2 ns, so that the operating point is the trivial one at zero.",
             "VDD VDD 0 pwl(0 0 2n {vdd})", "VDDB VDDB 0 pwl(0 0 2n {vdd})", "VREFS VREFS 0 pwl(0 0 2n {vdd-vref_drop})", "RVREF VREFS VREF 1k",
             "* one column's share of the core's 2 pF of VREF decoupling",
             "XCVREF VREF 0 cap_cmim w=9.2u l=9.2u",
             "", "* clock through a kit buffer, first edge at 5 ns after 3 ns of precharge",
             f"VSCLK SCLK 0 pulse(0 {{vdd}} {ns(first_edge - EDGE / 2)} 100p 100p 4.9n 10n)", "XBCLK CLK SCLK VDDB 0 sg13g2_buf_2",
             "", "* mid-scale trim, data inputs unused",
             "XTHI TRIMHI VDDB VDDB 0 sg13g2_buf_1", "XTLO TRIMLO 0 VDDB 0 sg13g2_buf_1",
             "XRDY READY VDDB VDDB 0 sg13g2_buf_1", "XDLO DLOW 0 VDDB 0 sg13g2_buf_1",
             "", "* inputs through kit buffers, CAL_EN high for the last cycle", *stimulus.lines(), "",
             " ".join(["XCTL CLK CE WE A3 A2 A1 A0", *(["DLOW"] * BITS), "CAL_EN READY AR3 AR2 AR1 AR0",
                       *(f"DR{bit}" for bit in range(BITS - 1, -1, -1)), "WPH RPH PRE_B SMP CAL SRCH SAE RWLR_EN DONE VDD 0 sram_control"]),
             " ".join(["XDEC AR3 AR2 AR1 AR0 WPH RPH", *(f"WWL{row}" for row in range(WORDS - 1, -1, -1)),
                       *(f"RWL{row}" for row in range(WORDS - 1, -1, -1)), *(f"VGND{row}" for row in range(WORDS - 1, -1, -1)),
                       "VDD 0 sram_decoder"]),
             "", "* the column under test",
             "XCS RBL REF VREF PRE_B SMP CAL SRCH SAE TRIMHI TRIMLO TRIMLO TRIMLO TRIMLO DEC Q VDD 0 sram_column_sense",
             *(f"XRL{'' if tile == 0 else tile} REF VDD 0 sram_ref_load" for tile in range(tiles)),
             "CQ Q 0 20f", f"CWRBL RBL 0 {WIRE_FF['RBL'] * tiles}f"]
    lines += replica_lines(REPLICA_TILES * tiles)
    wires = {}
    lines += ["", "* estimated row wires, one segment a cell pitch from the decoder's end, as in sram_array"]
    for row in range(WORDS):
        for line in ("WWL", "RWL", "VGND"):
            segments, wires[line, row] = row_wire(line, row, BITS)
            lines += segments
    def tap(line, row, column):
        return wires[line, row][column]
    lines += ["", "* 16 cells on RBL, one in each row at the far end, with BL and BLB high as the idle write driver holds them"]
    lines += [f"XC{row} {tap('WWL', row, far)} {tap('RWL', row, far)} VDD VDD {'VDD' if weak and row == 15 else 'RBL'} "
              f"{tap('VGND', row, far)} VDD 0 sram_bitcell" for row in range(WORDS)]
    if height > WORDS:
        lines += ["* idle rows below the decoder's, holding ones, word lines low and VGND grounded, which",
                  "* leaks more onto RBL than a floating VGND"]
        lines += [f"XC{row} 0 0 VDD VDD RBL 0 VDD 0 sram_bitcell" for row in range(WORDS, height)]
    if weak:
        lines += weak_stand_ins(tap('RWL', 15, far), tap('VGND', 15, far))
    lines += ["* The rest of row 15 holds ones, so the foot carries 16 read currents. Their RBLs are held",
              "* at VDD, so the current does not fall as they discharge: the largest VGND rise."]
    lines += [f"XR15_{column} {tap('WWL', 15, column)} {tap('RWL', 15, column)} VDD VDD VDD {tap('VGND', 15, column)} VDD 0 sram_bitcell"
              for column in range(others)]
    lines += ["* the rest of row 14 holds zeros and loads RWL14 alike"]
    lines += [f"XR14_{column} {tap('WWL', 14, column)} {tap('RWL', 14, column)} VDD VDD VDD {tap('VGND', 14, column)} VDD 0 sram_bitcell"
              for column in range(others)]
    lines += ["", "* the other 15 columns on the control lines, and the lines' wires as in sram16x16_core"]
    lines += gate_loads("SAE", others, 1.0, 2.0) + gate_loads("SMP", others, 0.3, 0.6) + gate_loads("CAL", others, 0.3, 0.6)
    lines += gate_loads("SRCH", others, 0.3, 0.6) + gate_loads("PRE_B", others, 0, 0.5)
    lines += [f"CW{line} {line} 0 32f" for line in ("SAE", "PRE_B", "SMP", "CAL", "SRCH", "WPH")]
    lines += ["", "* cell data"]
    lines += [f".ic v(xc{row}.{'qb' if row == 14 else 'q'})=0.3" for row in range(height)]
    lines += [f".ic v(xr15_{column}.q)=0.3" for column in range(others)]
    lines += [f".ic v(xr14_{column}.qb)=0.3" for column in range(others)]
    lines += ["", "* KLU, since the sparse solver spends half the run factoring", ".option klu",
              f".save v(VDD) v(CLK) v(SAE) v(RBL) v(REF) v(Q) v(xcs.out_rbl) v(xcs.out_ref) v(RWL15) v(RWL14) v(VGND15) "
              f"v({tap('RWL', 15, far)}) v({tap('RWL', 14, far)}) v(xrep.rwlr15) v(RBLR) v(DONE) v(RWLR_EN)",
              "", "* figures", ".control", f"tran 50p {ns(end)}"]
    if weak:
        lines += [*margin_measures(first_edge, second_edge, calibration_edge, reads=("one",)),
                  f"meas tran clk_read0 when v(CLK)=$&half rise=1 from={ns(first_edge - 1e-9)} to={ns(first_edge + 1e-9)}",
                  *replica_measures([("read0", first_edge)]), "print rwlr_delay_read0_ns done_delay_read0_ns rblr_fall_read0_mv_per_ns"]
    else:
        lines += [*margin_measures(first_edge, second_edge, calibration_edge),
                  *sae_delay_measures([first_edge, second_edge], calibration_edge),
                  *lag_measures([(first_edge, tap('RWL', 15, far)), (second_edge, tap('RWL', 14, far))]),
                  *replica_measures([("read0", first_edge), ("cal", calibration_edge)]),
                  "print sae_delay_read_ns sae_delay_cal_ns rwlr_lag_ps rwlr_delay_read0_ns done_delay_read0_ns rblr_fall_read0_mv_per_ns",
                  "print rwlr_delay_cal_ns done_delay_cal_ns rblr_fall_cal_mv_per_ns"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def weak_stand_ins(rwl, vgnd):
    """Bench stand-ins of the weak-cell read; none of them is in the product netlists."""
    weak, replica, trip = (WEAK_READ[name] for name in ("cell_rd_um", "replica_rd_um", "trip_rd_um"))
    return ["", "* Stand-in for a cell at -3.5 sigma of read current: cell 15 reads into VDD, and this copy of",
            f"* its read stack, with RD {weak:g}u wide rather than 0.4u, reads onto RBL in its place.",
            f"XWEAK_RA RBL {rwl} WEAK_MID 0 sg13_lv_nmos w=0.25u l=0.13u ng=1",
            f"XWEAK_RD WEAK_MID VDD {vgnd} 0 sg13_lv_nmos w={weak:g}u l=0.5u ng=1",
            "* Stand-in for the replica at +3 sigma of its own spread: one more stack on RBLR, at the",
            f"* far end of RWLR, whose RD of {replica:g}u carries that share of the 16 stacks' current.",
            f"XSKEW_RA RBLR xrep.rwlr15 SKEW_MID 0 sg13_lv_nmos w=0.25u l=0.13u ng=1",
            f"XSKEW_RD SKEW_MID VDD xrep.vgndr15 0 sg13_lv_nmos w={replica:g}u l=0.5u ng=1",
            "* Stand-in for the detector's trip moved 3 sigma toward VDD: a trip that much higher fires",
            "* DONE as early as a replica current higher by the shift over RBLR's swing to the trip,",
            f"* which this stack adds, its RD {trip:g}u wide and {WEAK_READ['trip_rd_length_um']:g}u long.",
            f"XTRIP_RA RBLR xrep.rwlr15 TRIP_MID 0 sg13_lv_nmos w=0.25u l=0.13u ng=1",
            f"XTRIP_RD TRIP_MID VDD xrep.vgndr15 0 sg13_lv_nmos w={trip:g}u l={WEAK_READ['trip_rd_length_um']:g}u ng=1"]


def replica_spread():
    """One cell's read current, the replica's and the detector's trip, and the stand-ins' currents beside them."""
    weak, replica, trip = (WEAK_READ[name] for name in ("cell_rd_um", "replica_rd_um", "trip_rd_um"))
    level = "{vdd-vref_drop}"
    return "\n".join([
        "replica_spread: one cell's read current, the replica's and the detector's trip, for their spread over seeds (generated by benches/make_benches.py)",
        "VDD VDD 0 {vdd}", "",
        "* one cell reading a 1, RBL held at VREF's level and VGND at ground",
        f"VRBL RBLC 0 {level}", "VVGND VGNDC 0 0", "XCELL 0 VDD VDD VDD RBLC VGNDC VDD 0 sram_bitcell", "",
        "* the replica reading, its bitline held at the same level",
        f"VRBLR RBLR 0 {level}", "XREP VDD RBLR DONE VDD 0 sram_replica", "",
        "* the weak-cell deck's stand-ins at the same levels, each on a bitline of its own",
        f"VWEAK RBLW 0 {level}", "XWEAK_RA RBLW VDD WEAK_MID 0 sg13_lv_nmos w=0.25u l=0.13u ng=1",
        f"XWEAK_RD WEAK_MID VDD 0 0 sg13_lv_nmos w={weak:g}u l=0.5u ng=1",
        f"VSKEW RBLS 0 {level}", "XSKEW_RA RBLS VDD SKEW_MID 0 sg13_lv_nmos w=0.25u l=0.13u ng=1",
        f"XSKEW_RD SKEW_MID VDD 0 0 sg13_lv_nmos w={replica:g}u l=0.5u ng=1",
        f"VTRIPS RBLT2 0 {level}", "XTRIP_RA RBLT2 VDD TRIP_MID 0 sg13_lv_nmos w=0.25u l=0.13u ng=1",
        f"XTRIP_RD TRIP_MID VDD 0 0 sg13_lv_nmos w={trip:g}u l={WEAK_READ['trip_rd_length_um']:g}u ng=1", "",
        "* A second replica idle, its bitline ramped down 0.1 mV a picosecond, slow enough",
        "* that the detector's output crosses half the supply at its static trip.",
        "VRAMP RBLT 0 pwl(0 {vdd} 1n {vdd} 11n 0)", "XTRIP 0 RBLT DONET VDD 0 sram_replica", "CDONE DONET 0 5f", "",
        ".ic v(xcell.q)={vdd} v(xcell.qb)=0", ".tran 10p 11n",
        ".meas tran cell_current avg par('-i(vrbl)') from=0.5n to=1n",
        ".meas tran replica_current avg par('-i(vrblr)') from=0.5n to=1n",
        ".meas tran weak_current avg par('-i(vweak)') from=0.5n to=1n",
        ".meas tran skew_current avg par('-i(vskew)') from=0.5n to=1n",
        ".meas tran trip_current avg par('-i(vtrips)') from=0.5n to=1n",
        ".meas tran trip_v find v(RBLT) when v(DONET)='vdd/2' rise=1",
        ".meas tran cell_current_ua param='cell_current*1e6'",
        ".meas tran replica_current_ua param='replica_current*1e6'",
        ".meas tran replica_ratio param='replica_current/cell_current'",
        ".meas tran weak_ratio param='weak_current/cell_current'",
        ".meas tran skew_share_pct param='100*skew_current/replica_current'",
        ".meas tran trip_share_pct param='100*trip_current/replica_current'",
        ".meas tran trip_mv param='trip_v*1e3'", ".end"]) + "\n"


if __name__ == "__main__":
    (HERE / "macro.sp").write_text(macro())
    (HERE / "low_hold.sp").write_text(low_hold())
    (HERE / "low_read.sp").write_text(low_read())
    (HERE / "critical_read.sp").write_text(critical_read())
    (HERE / "read_path.sp").write_text(read_path())
    (HERE / "replica_spread.sp").write_text(replica_spread())
    (HERE / "weak_read_16.sp").write_text(read_path(WORDS, weak=True))
    (HERE / "weak_read_64.sp").write_text(read_path(4 * WORDS, weak=True))
