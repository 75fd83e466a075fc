#!/usr/bin/env python3
"""Compiles a start-up logic bench in Icarus from the sources in the tree, runs it and prints its figures."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# sources and the figure that each bench must print
BENCHES = {
    "logic_reset": (["benches/logic_reset.sv", "rtl/sram_calibration.sv"], "unknown_outputs"),
    "logic_bench": (["benches/logic_bench.sv", "rtl/sram16x16_model.sv", "rtl/sram_calibration.sv"], "failures"),
}

FIGURE = re.compile(r"^(\w+) = (-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)$")


class LogicBenchError(Exception):
    pass


def figures(text, required):
    """The name = number lines of a bench's output, which must hold required once.

    A line with "=" that is not a figure, or a figure printed twice, is garbled output.
    """
    found = {}
    for line in text.splitlines():
        line = line.strip()
        if "=" not in line:
            continue
        match = FIGURE.match(line)
        if not match:
            raise LogicBenchError(f"garbled line in the bench's output: {line!r}")
        name, value = match.groups()
        if name in found:
            raise LogicBenchError(f"{name} printed twice")
        found[name] = float(value) if any(c in value for c in ".eE") else int(value)
    if required not in found:
        raise LogicBenchError(f"the bench printed no {required}")
    return found


def compile_bench(sources, binary):
    # ROOT / source leaves an absolute path as it is
    missing = [source for source in sources if not (ROOT / source).is_file()]
    if missing:
        raise LogicBenchError(f"missing source {', '.join(missing)}")
    # Icarus cannot stop on a warning, so any message fails the bench.
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(binary), *(str(ROOT / s) for s in sources)],
                            capture_output=True, text=True)
    if result.returncode != 0 or result.stderr.strip() or result.stdout.strip():
        raise LogicBenchError(f"iverilog: {(result.stderr + result.stdout).strip()}")


def run(bench, work, sources=None):
    """Output and figures of one bench, from its own sources or those given."""
    own, required = BENCHES[bench]
    sources = sources or own
    binary = Path(work) / f"{bench}.vvp"
    compile_bench(sources, binary)
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=work)
    output = result.stdout + result.stderr
    (Path(work) / f"{bench}.log").write_text(output)
    if result.returncode != 0:
        raise LogicBenchError(f"vvp exited with {result.returncode}:\n{output.strip()}")
    return output, figures(output, required)


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        print(f"usage: logic_sim.py {{{','.join(BENCHES)}}}", file=sys.stderr)
        sys.exit(2)
    bench = sys.argv[1]
    work = os.environ.get("SIGNOFF_DIR")
    try:
        if not work or not Path(work).is_dir():
            raise LogicBenchError("SIGNOFF_DIR is not set to a folder")
        output, found = run(bench, work)
    except (OSError, LogicBenchError) as error:
        print(f"{bench}: {error}", file=sys.stderr)
        sys.exit(1)
    for line in output.splitlines():
        if "=" not in line and "$finish called" not in line and line.strip():
            print(line)
    for name, value in found.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
