#!/usr/bin/env python3
"""Short whole-macro decks that give the CPU time of a simulated cycle, for measurement only.

Each deck powers the macro up, resets and calibrates it like the macro bench, and then
alternates writes and reads at typical. Two decks that differ only in the number of
access cycles give the cost of a cycle without the power-up. The 64-row decks build a
64 x 16 array from the same cells, row driver, column and REF tile, with a 6-bit decode.
"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "spice"))
import make_benches as benches  # noqa: E402
import make_netlists as netlists  # noqa: E402

BITS = benches.BITS
PERIOD = benches.PERIOD
# Access cycles after READY in the short and long decks
SHORT = 2
LONG = 12


def bus(name, count):
    return " ".join(f"{name}{index}" for index in range(count - 1, -1, -1))


def data(address):
    """Every word unique, both values in every column"""
    return (address * 0x1111 ^ 0x5AA5) & 0xFFFF


def addresses(rows, count):
    """Rows spread over the array, each written and then read"""
    step = 5 if rows == 16 else 21
    return [(rows - 1 + step * index) % rows for index in range(count)]


def address_bits(rows):
    return (rows - 1).bit_length()


def access(stimulus, cycle, write, address, bits):
    values = {"CE": "{vdd}", "WE": "{vdd}" if write else "0"}
    values |= {f"A{bit}": "{vdd}" if address >> bit & 1 else "0" for bit in range(bits)}
    if write:
        values |= {f"D{bit}": "{vdd}" if data(address) >> bit & 1 else "0" for bit in range(BITS)}
    stimulus.cycle(cycle, values)


def read_measures(reads):
    """Each bit of each read against the word written, sampled 1 ns before the next edge."""
    lines, terms = [], []
    for index, (cycle, address) in enumerate(reads):
        for bit in range(BITS):
            name = f"r{index}_{bit}"
            lines.append(f".meas tran {name} find v(Q{bit}) at={benches.ns((cycle + 1) * PERIOD - 1e-9)}")
            terms.append(f"({name} {'>' if data(address) >> bit & 1 else '<'} vdd/2)")
    # ngspice's expressions get slow and long past a few hundred terms, so sum by read
    sums = []
    for index in range(len(reads)):
        lines.append(f".meas tran read{index}_bits param='{' + '.join(terms[index * BITS:(index + 1) * BITS])}'")
        sums.append(f"read{index}_bits")
    lines.append(f".meas tran bits_correct param='{' + '.join(sums)}'")
    lines.append(f".meas tran bits_read param='{len(reads) * BITS}'")
    return lines


def array64():
    """sram_array at 64 rows, with the column wires four times as long"""
    saved = netlists.ROWS, dict(netlists.WIRE_FF)
    netlists.ROWS = 64
    for line in ("RBL", "BL", "BLB"):
        netlists.WIRE_FF[line] *= 4
    try:
        text = netlists.array()
    finally:
        netlists.ROWS, netlists.WIRE_FF = saved
    # Supplies first: ngspice turns a node named like a parameter (vdd) into that parameter
    # from the 100th node of a subcircuit call on, which would cut the supply off.
    lines = text.replace("sram_array", "sram64_array").replace("spice/make_netlists.py", "records/make_cycle_decks.py").splitlines()
    for index, line in enumerate(lines):
        if line.startswith(".subckt sram64_array ") and line.endswith(" VDD VSS"):
            lines[index] = ".subckt sram64_array VDD VSS " + line[len(".subckt sram64_array "):-len(" VDD VSS")]
            break
    else:
        raise SystemExit("make_cycle_decks: sram_array's ports no longer end in VDD VSS")
    return "\n".join(lines) + "\n"


def decoder64():
    rows = 64
    ports = " ".join(["VDD VSS A5 A4 A3 A2 A1 A0 WPH RPH", bus("WWL", rows), bus("RWL", rows), bus("VGND", rows)])
    lines = [f".subckt sram64_decoder {ports}", "* 2-bit predecoders"]
    for low, group in ((0, "P"), (2, "R"), (4, "S")):
        lines += netlists.predecoder(low, group)
    lines.append("* row select and drivers")
    for row in range(rows):
        lines.append(f"XSEL{row} SEL{row} P{row % 4} R{row // 4 % 4} S{row // 16} VDD VSS sg13g2_and3_1")
        lines.append(f"XD{row} SEL{row} WPH RPH WWL{row} RWL{row} VGND{row} VDD VSS sram_row_driver")
    lines.append(".ends sram64_decoder")
    return "\n".join(lines) + "\n"


def core64():
    rows, columns = 64, BITS
    trim = bus("TRIM", 5 * columns)
    ports = " ".join(["VDD VSS CLK CE WE A5 A4 A3 A2 A1 A0", bus("D", columns), bus("Q", columns), "VREF CAL_EN READY", trim, bus("DEC", columns)])
    lines = ["* Supplies first, as in sram16x16_core", f".subckt sram64_core {ports}"]
    lines.append(" ".join(["XCTL CLK CE WE A3 A2 A1 A0", bus("D", columns), "CAL_EN READY AR3 AR2 AR1 AR0", bus("DR", columns),
                           "WPH RPH PRE_B SMP CAL SRCH SAE VDD VSS sram_control"]))
    lines.append("* the two upper address flops, which sram_control does not hold")
    lines.append("XCKA CKA CLK VDD VSS sg13g2_buf_2")
    lines.append("XFA5 AR5 AR5_N CKA A5 VDD VDD VSS sg13g2_dfrbp_1")
    lines.append("XFA4 AR4 AR4_N CKA A4 VDD VDD VSS sg13g2_dfrbp_1")
    lines.append(" ".join(["XDEC VDD VSS AR5 AR4 AR3 AR2 AR1 AR0 WPH RPH", bus("WWL", rows), bus("RWL", rows), bus("VGND", rows), "sram64_decoder"]))
    lines.append(" ".join(["XARR VDD VSS", bus("WWL", rows), bus("RWL", rows), bus("VGND", rows), bus("BL", columns), bus("BLB", columns),
                           bus("RBL", columns), "sram64_array"]))
    for column in range(columns):
        lines.append(f"XWD{column} DR{column} WPH BL{column} BLB{column} VDD VSS sram_write_driver")
    for column in range(columns):
        code = " ".join(f"TRIM{5 * column + bit}" for bit in range(4, -1, -1))
        lines.append(f"XCS{column} RBL{column} REF{column} VREF PRE_B SMP CAL SRCH SAE {code} DEC{column} Q{column} VDD VSS sram_column_sense")
        lines += [f"XRL{column}_{tile} REF{column} VDD VSS sram_ref_load" for tile in range(4)]
    lines += ["* VREF decoupling, 2 pF of kit MIM as in sram16x16_core",
              "XCV1 VREF VSS cap_cmim w=26u l=26u", "XCV2 VREF VSS cap_cmim w=26u l=26u",
              "* estimated wire loads of the lines across 16 columns"]
    lines += [f"CW{line} {line} VSS 32f" for line in ("WPH", "PRE_B", "SMP", "CAL", "SRCH", "SAE", "VREF")]
    lines.append(".ends sram64_core")
    return "\n".join(lines) + "\n"


def top64():
    columns = BITS
    trim = bus("TRIM", 5 * columns)
    ports = " ".join(["CLK RST_N CE WE A5 A4 A3 A2 A1 A0", bus("D", columns), bus("Q", columns), "READY VREF VDD VSS"])
    return "\n".join([f".subckt sram64 {ports}",
                      " ".join(["XCORE VDD VSS CLK CE WE A5 A4 A3 A2 A1 A0", bus("D", columns), bus("Q", columns), "VREF CAL_EN READY",
                                trim, bus("DEC", columns), "sram64_core"]),
                      " ".join(["XCALIB VDD VSS CLK RST_N", bus("DEC", columns), "CAL_EN READY", trim, "sram_calibration_cosim"]),
                      ".ends sram64"]) + "\n"


def deck(rows, accesses, solver, step, cosim):
    bits = address_bits(rows)
    names = ["CE", "WE", "RST_N", *(f"A{bit}" for bit in range(bits)), *(f"D{bit}" for bit in range(BITS))]
    stimulus = benches.Stimulus(names)
    # Reset and calibration as in the macro bench, with a write of the first word held on CE
    stimulus.set("RST_N", benches.RELEASE, "{vdd}")
    order = addresses(rows, accesses // 2 + 1)
    access(stimulus, 1, True, order[0], bits)
    cycle = benches.first_access_cycle(benches.RELEASE)
    reads = []
    for address in order[1:accesses // 2 + 1]:
        access(stimulus, cycle, True, address, bits)
        access(stimulus, cycle + 1, False, address, bits)
        reads.append((cycle + 1, address))
        cycle += 2
    end = cycle * PERIOD
    written = {address: data(address) for address in order}
    title = f"cycle cost: {rows} rows, power-up, calibration and {accesses} access cycles (generated by records/make_cycle_decks.py)"
    spice = ROOT / "spice"
    if rows == 16:
        lines = [title, *(f".include {spice / name}" for name in benches.HIERARCHY)]
        top, array = "sram16x16", "xdut.xcore.xarr"
    else:
        lines = [title, f".include {spice / 'sram_calibration_cosim.spice'}", "", array64(), decoder64(), core64(), top64()]
        top, array = "sram64", "xdut.xcore.xarr"
    lines += ["", "* supplies and reference"] + benches.supplies([(0, "0"), (benches.RAMP, "vdd")])
    lines += solver + cosim + benches.clock()
    ports = " ".join(["CLK RST_N CE WE", bus("A", bits), bus("D", BITS), bus("Q", BITS), "READY VREF VDD 0"])
    lines += ["", "* macro and its loads", f"XDUT {ports} {top}"]
    lines += [f"CQ{bit} Q{bit} 0 20f" for bit in range(BITS)] + ["CREADY READY 0 20f"]
    lines += ["", "* inputs through kit buffers"] + stimulus.lines()
    # Cells written here start at the complement, so that each write flips them
    lines += ["", "* cells start in a known state"]
    for row in range(rows):
        for column in range(BITS):
            high = not written[row] >> column & 1 if row in written else (row + column) % 2
            lines.append(f".ic v({array}.xc{row}_{column}.{'q' if high else 'qb'})=0.3")
    lines += ["", "* solver statistics and analysis time in the log", ".option acct",
              ".save " + " ".join(f"v(Q{bit})" for bit in range(BITS)) + " v(READY)",
              f".tran {step} {benches.ns(end)}", "", "* figures"]
    lines += benches.ready_measures() + read_measures(reads) + [".end"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("out", type=Path, help="folder for the decks")
    parser.add_argument("--option", action="append", default=[],
                        help="a line that replaces the solver's .option line, for a trial of its own")
    parser.add_argument("--step", default=benches.STEP, help="largest time step")
    parser.add_argument("--xtrtol", help="xtrtol in place of the whole-macro decks' own")
    parser.add_argument("--save", help="nodes to save in place of Q and READY")
    arguments = parser.parse_args()
    solver = list(benches.SOLVER)
    if arguments.option:
        solver = [line for line in solver if not line.startswith(".option")] + arguments.option
    cosim = list(benches.COSIM)
    if arguments.xtrtol:
        cosim = [f"set xtrtol={arguments.xtrtol}" if line.startswith("set xtrtol") else line for line in cosim]
    arguments.out.mkdir(parents=True, exist_ok=True)
    for rows, accesses, name in ((16, SHORT, "cycle_short"), (16, LONG, "cycle_long"),
                                 (64, SHORT, "cycle64_short"), (64, LONG, "cycle64_long")):
        text = deck(rows, accesses, solver, arguments.step, cosim)
        if arguments.save:
            text = "\n".join(f".save {arguments.save}" if line.startswith(".save ") else line for line in text.splitlines()) + "\n"
        (arguments.out / f"{name}.sp").write_text(text)
    print(f"wrote the decks in {arguments.out}")


if __name__ == "__main__":
    main()
