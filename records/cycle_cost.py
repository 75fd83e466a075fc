#!/usr/bin/env python3
"""CPU seconds a simulated cycle, from the runs of a short and a long cycle deck.

The two decks share the power-up, reset and calibration and differ only in their access
cycles, so the difference of their CPU times over the difference of their lengths leaves
the power-up out. Each run must have read every bit right. ngspice's own analysis time
follows the wall clock, which a loaded machine stretches, so each run folder holds the
user and system seconds that bash's time gave for its signoff sim, in cpu_seconds.
"""

import argparse
import re
import sys
from pathlib import Path

PERIOD = 10e-9
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?"
TRAN = re.compile(rf"^\.tran\s+({NUMBER})([fpnum]?)\s+({NUMBER})([fpnum]?)\s*$", re.IGNORECASE | re.MULTILINE)
CPU = re.compile(rf"^\s*({NUMBER})\s+({NUMBER})\s*$")
MEASURE = r"^{name}\s*=\s*({number})\s*$"


class CostError(Exception):
    pass


def measure(log, name, where):
    found = re.findall(MEASURE.format(name=re.escape(name), number=NUMBER), log, re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise CostError(f"{where}: {name} is {'missing' if not found else 'given more than once'}")
    return float(found[0])


def run(folder):
    """Simulated time, CPU time and bits of one run folder (run.sp, run.log, cpu_seconds)."""
    deck, log, cpu = folder / "run.sp", folder / "run.log", folder / "cpu_seconds"
    for path in (deck, log, cpu):
        if not path.is_file():
            raise CostError(f"no such file: {path}")
    trans = TRAN.findall(deck.read_text())
    if len(trans) != 1:
        raise CostError(f"{deck}: expected one .tran line with a step and a stop time, found {len(trans)}")
    _, _, stop, unit = trans[0]
    stop = float(stop) * SUFFIXES.get(unit.lower(), 1.0)
    # user and system seconds
    seconds = CPU.match(cpu.read_text())
    if not seconds:
        raise CostError(f"{cpu}: expected user and system seconds, found {cpu.read_text()[:80]!r}")
    text = log.read_text(errors="replace")
    bits = measure(text, "bits_correct", log)
    read = measure(text, "bits_read", log)
    if read <= 0 or bits != read:
        raise CostError(f"{log}: {bits:g} of {read:g} bits read right")
    measure(text, "calibration_cycles", log)
    return {"stop": stop, "cpu": float(seconds.group(1)) + float(seconds.group(2)), "bits": bits}


def cost(short, long):
    cycles = (long["stop"] - short["stop"]) / PERIOD
    if round(cycles) < 1 or abs(cycles - round(cycles)) > 1e-6:
        raise CostError(f"the long deck must be whole cycles longer than the short one, not {cycles:g}")
    extra = long["cpu"] - short["cpu"]
    if extra <= 0:
        raise CostError(f"the long run took no more CPU time than the short one ({long['cpu']:g} s against {short['cpu']:g} s)")
    return round(cycles), extra / round(cycles)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("short", type=Path, help="run folder of the short deck")
    parser.add_argument("long", type=Path, help="run folder of the long deck")
    arguments = parser.parse_args()
    try:
        short, long = run(arguments.short), run(arguments.long)
        cycles, seconds = cost(short, long)
    except CostError as error:
        print(f"cycle_cost: {error}", file=sys.stderr)
        return 1
    print(f"short_cpu_s = {short['cpu']:.2f}")
    print(f"long_cpu_s = {long['cpu']:.2f}")
    print(f"cycles = {cycles}")
    print(f"cpu_per_cycle_s = {seconds:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
