#!/usr/bin/env python3
"""Types out the whole-macro decks macro.sp, low_supply.sp and critical_read.sp."""

from pathlib import Path

HERE = Path(__file__).resolve().parent
PERIOD = 10e-9
EDGE = 100e-12
RAMP = 20e-9
WORDS = 16
BITS = 16
RELEASE_NS = 32
# The pattern starts at a fixed cycle; if READY comes earlier, the first write is repeated.
FIRST_ACCESS_CYCLE = 12
HIERARCHY = ["sram16x16.spice", "sram16x16_core.spice", "sram_array.spice", "sram_decoder.spice", "sram_calibration_cosim.spice"]


def word(address):
    """Every word unique and every column sees both values."""
    return (address * 0x1111) ^ 0x5AA5


def ns(seconds):
    return f"{seconds * 1e9:.4f}n"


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


def access(stimulus, cycle, write, address, data=None):
    values = {"CE": "{vdd}", "WE": "{vdd}" if write else "0"}
    values |= {f"A{bit}": "{vdd}" if address >> bit & 1 else "0" for bit in range(4)}
    if data is not None:
        values |= {f"D{bit}": "{vdd}" if data >> bit & 1 else "0" for bit in range(BITS)}
    stimulus.cycle(cycle, values)


def pin_names():
    return ["CE", "WE", "RST_N", *(f"A{bit}" for bit in range(4)), *(f"D{bit}" for bit in range(BITS))]


def macro_ports():
    return " ".join(["CLK RST_N CE WE A3 A2 A1 A0", *(f"D{bit}" for bit in range(BITS - 1, -1, -1)),
                     *(f"Q{bit}" for bit in range(BITS - 1, -1, -1)), "READY VREF VDD 0"])


def cell_starts(pattern, array="xdut.xcore.xarr"):
    """Initial charge on one storage node of every cell, so that none powers up metastable."""
    out = []
    for row in range(WORDS):
        for column in range(BITS):
            node = "q" if pattern(row, column) else "qb"
            out.append(f".ic v({array}.xc{row}_{column}.{node})=0.3")
    return out


def read_checks(reads, tag):
    """Q sampled one nanosecond before the next edge, against the word written there."""
    out, terms = [], []
    for index, (cycle, address) in enumerate(reads):
        expected = word(address)
        bits = []
        for bit in range(BITS):
            name = f"{tag}{index}_{bit}"
            out.append(f".meas tran {name} find v(Q{bit}) at={ns((cycle + 1) * PERIOD - 1e-9)}")
            bits.append(f"({name} {'>' if expected >> bit & 1 else '<'} vdd/2)")
        out.append(f".meas tran {tag}ok{index} param='{' + '.join(bits)}'")
        terms.append(f"{tag}ok{index}")
    return out, terms


def supplies(vdd_points):
    """The supply as (time, expression) points; VREF follows it."""
    pairs = " ".join(f"{ns(time)} {{{level}}}" for time, level in vdd_points)
    vref = " ".join(f"{ns(time)} {{max({level}-vref_drop,0)}}" for time, level in vdd_points)
    return [f"VDD VDD 0 pwl({pairs})", f"VDDB VDDB 0 pwl({pairs})", f"VREFS VREFS 0 pwl({vref})", "RVREF VREFS VREF 1k"]


def common(title, vdd_points, end_cycle):
    lines = [title, *(f".include ../spice/{name}" for name in HIERARCHY), "", "* supplies and reference"]
    lines += supplies(vdd_points)
    lines += ["", "* KLU, since the sparse solver takes six times longer on the whole array. The function",
              "* checks need levels, not picoseconds, so a looser reltol halves the run.", ".option klu reltol=1e-3",
              "", "* An XSPICE device drops trtol to 1 for the whole circuit, which doubles the run. We keep",
              "* the analog default, since every bridge edge is a kit buffer's.", ".control", "set xtrtol=7", ".endc"]
    lines += ["", "* clock through a kit buffer", "VSCLK SCLK 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)", "XBCLK CLK SCLK VDDB 0 sg13g2_buf_2"]
    lines += ["", "* macro and its loads", f"XDUT {macro_ports()} sram16x16"]
    lines += [f"CQ{bit} Q{bit} 0 20f" for bit in range(BITS)] + ["CREADY READY 0 20f"]
    return lines


def macro():
    stimulus = Stimulus(pin_names())
    stimulus.set("RST_N", RELEASE_NS * 1e-9, "{vdd}")
    access(stimulus, 1, True, 0, word(0))
    cycle, reads = FIRST_ACCESS_CYCLE, []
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
    lines = common("macro: power-up, calibration, alternating writes and reads, second read (generated by benches/make_benches.py)", [(0, "0"), (RAMP, "vdd")], cycle)
    lines += ["", "* inputs through kit buffers"] + stimulus.lines()
    lines += ["", "* cells start in a known state"] + cell_starts(lambda row, column: (row + column) % 2)
    checks, terms = read_checks(reads, "r")
    lines += ["", ".save v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7) v(Q8) v(Q9) v(Q10) v(Q11) v(Q12) v(Q13) v(Q14) v(Q15) v(READY) i(VDD)",
              f".tran 100p {ns(end)}", "", "* figures"]
    lines += [f".meas tran t_ready when v(READY)='vdd/2' rise=1",
              f".meas tran calibration_cycles param='ceil((t_ready-{RELEASE_NS}n)/10n)'",
              f".meas tran supply_current avg i(VDD) from={ns(FIRST_ACCESS_CYCLE * PERIOD)} to={ns(alternating_end * PERIOD)}",
              ".meas tran supply_power_mw param='-supply_current*vdd*1000'"]
    lines += checks + [f".meas tran bits_correct param='{' + '.join(terms)}'", ".end"]
    return "\n".join(lines) + "\n"


def low_supply():
    """Write at vdd, hold at 0.8 V with the clock running idle, read back; then recalibrate, write and read at 0.95 V."""
    stimulus = Stimulus(pin_names())
    stimulus.set("RST_N", RELEASE_NS * 1e-9, "{vdd}")
    access(stimulus, 1, True, 0, word(0))
    cycle, retained, low = FIRST_ACCESS_CYCLE, [], []
    for address in range(WORDS):
        access(stimulus, cycle, True, address, word(address))
        cycle += 1
    stimulus.cycle(cycle, {"CE": "0"})
    hold_start = cycle * PERIOD
    cycle += 7
    hold_end = cycle * PERIOD
    for address in range(WORDS):
        access(stimulus, cycle, False, address)
        retained.append((cycle, address))
        cycle += 1
    second_reset = cycle * PERIOD + 2e-9
    stimulus.set("RST_N", second_reset, "0")
    stimulus.set("RST_N", second_reset + 30e-9, "{vdd}")
    release = second_reset + 30e-9
    stimulus.cycle(cycle, {"CE": "{vdd}", "WE": "{vdd}"})
    access(stimulus, cycle, True, 0, word(0) ^ 0xFFFF)
    cycle += FIRST_ACCESS_CYCLE - 2
    for address in range(WORDS):
        access(stimulus, cycle, True, address, word(address) ^ 0xFFFF)
        access(stimulus, cycle + 1, False, address)
        low.append((cycle + 1, address))
        cycle += 2
    end = cycle * PERIOD
    points = [(0, "0"), (RAMP, "vdd"), (hold_start + 1e-9, "vdd"), (hold_start + 11e-9, "0.8"), (hold_end - 21e-9, "0.8"),
              (hold_end - 11e-9, "vdd"), (second_reset, "vdd"), (second_reset + 10e-9, "0.95")]
    lines = common("low_supply: hold at 0.8 V, then calibration, writes and reads at 0.95 V (generated by benches/make_benches.py)", points, cycle)
    lines += ["", "* inputs through kit buffers"] + stimulus.lines()
    lines += ["", "* cells start in a known state"] + cell_starts(lambda row, column: (row + column) % 2)
    first, first_terms = read_checks(retained, "h")
    second = []
    for index, (read_cycle, address) in enumerate(low):
        expected = word(address) ^ 0xFFFF
        bits = []
        for bit in range(BITS):
            name = f"l{index}_{bit}"
            second.append(f".meas tran {name} find v(Q{bit}) at={ns((read_cycle + 1) * PERIOD - 1e-9)}")
            bits.append(f"({name} {'>' if expected >> bit & 1 else '<'} 0.475)")
        second.append(f".meas tran lok{index} param='{' + '.join(bits)}'")
    lines += ["", ".save " + " ".join(f"v(Q{bit})" for bit in range(BITS)) + " v(READY)", f".tran 100p {ns(end)}", "", "* figures"]
    lines += first + [f".meas tran retained_bits param='{' + '.join(first_terms)}'"]
    lines += second + [f".meas tran bits_correct_0v95 param='{' + '.join(f'lok{i}' for i in range(len(low)))}'", ".end"]
    return "\n".join(lines) + "\n"


def access_measures(fall_edge, rise_edge):
    """Clock to Q15 for a falling and a rising read, and the slower of the two as access_ns."""
    return ["let half = v(VDD)[length(v(VDD)) - 1] / 2",
            f"meas tran access_fall trig v(CLK) val=$&half td={ns(fall_edge - 1e-9)} rise=1 targ v(Q15) val=$&half td={ns(fall_edge)} fall=1",
            f"meas tran access_rise trig v(CLK) val=$&half td={ns(rise_edge - 1e-9)} rise=1 targ v(Q15) val=$&half td={ns(rise_edge)} rise=1",
            "let access_ns = access_fall * 1e9", "if access_rise > access_fall", "let access_ns = access_rise * 1e9", "end"]


def critical_read():
    """Row 15 holds all ones, so all 16 cells discharge through its foot; row 14 holds zeros and every other row ones."""
    trim = " ".join("TRIMHI" if bit % 5 == 4 else "TRIMLO" for bit in range(5 * BITS - 1, -1, -1))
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
             " ".join(["XDUT VDD 0 CLK CE WE A3 A2 A1 A0", *(f"D{bit}" for bit in range(BITS - 1, -1, -1)),
                       *(f"Q{bit}" for bit in range(BITS - 1, -1, -1)), "VREF CAL_EN READY", trim,
                       *(f"DEC{bit}" for bit in range(BITS - 1, -1, -1)), "sram16x16_core"]),
             *(f"CQ{bit} Q{bit} 0 20f" for bit in range(BITS)), "", "* cell data"]
    lines += cell_starts(lambda row, column: row != 14, "xdut.xarr")
    lines += ["", "* KLU, since the sparse solver takes six times longer on the whole array", ".option klu",
              ".save v(VDD) v(CLK) v(Q15) v(xdut.sae) v(xdut.rbl15) v(xdut.ref15)", "", "* figures"]
    lines += ["* In batch mode ngspice runs the control section first and the netlist's analyses after it,",
              "* so the transient is started here and the netlist holds none. The kick windows hang on",
              "* the measured SAE edge, which only the control language can take.",
              ".control", "tran 50p 42n", *access_measures(20e-9, 30e-9),
              "meas tran t_sae when v(xdut.sae)=$&half td=20n rise=1",
              "let before = t_sae - 100p", "let after = t_sae + 300p",
              "meas tran rbl_before find v(xdut.rbl15) at=$&before", "meas tran rbl_after min v(xdut.rbl15) from=$&t_sae to=$&after",
              "meas tran ref_before find v(xdut.ref15) at=$&before", "meas tran ref_after min v(xdut.ref15) from=$&t_sae to=$&after",
              "let kick_rbl_mv = (rbl_before - rbl_after) * 1000", "let kick_ref_mv = (ref_before - ref_after) * 1000",
              "print access_ns kick_rbl_mv kick_ref_mv", ".endc", ".end"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    (HERE / "macro.sp").write_text(macro())
    (HERE / "low_supply.sp").write_text(low_supply())
    (HERE / "critical_read.sp").write_text(critical_read())
