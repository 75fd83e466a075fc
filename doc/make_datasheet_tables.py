#!/usr/bin/env python3
"""Writes doc/datasheet_figures.rst from the folders of a whole signoff run."""
import argparse
import csv
import glob
import json
import math
import os
import re
import sys
import tomllib

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
CONFIGURATIONS = (("sram16x16", "signoff/sram16x16.toml"), ("column_sense", "signoff/column_sense.toml"))
FIELDS = ["row", "where", "value", "unit", "netlist"]
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)
DRAWN_CELL = "sram_column_sense"

# layout_rules measures the drawn GDS, and model_compare's row is the model's own figure
BENCH_VIEWS = {"layout_rules": "layout", "model_compare": "model"}


class RunError(Exception):
    pass


def load_configuration(path):
    """Corners, rows and benches, with the included locked file's corners and rows first and own rows marked."""
    with open(path, "rb") as handle:
        own = tomllib.load(handle)
    corners, rows = [], []
    if "include" in own:
        with open(os.path.join(ROOT, own["include"]), "rb") as handle:
            locked = tomllib.load(handle)
        corners += locked.get("corner", [])
        rows += locked.get("spec", [])
    corners += own.get("corner", [])
    rows += [dict(row, own=True) for row in own.get("spec", [])]
    benches = {bench["name"]: bench for bench in own.get("bench", [])}
    return [corner["name"] for corner in corners], rows, benches


def view(row, benches):
    bench = row["figure"].split(".")[0]
    if bench in BENCH_VIEWS:
        return BENCH_VIEWS[bench]
    if bench not in benches:
        return "no bench"
    cells = benches[bench].get("cell", [])
    cells = [cells] if isinstance(cells, str) else cells
    if not cells:
        return "RTL"
    return "extracted" if DRAWN_CELL in cells else "schematic"


def read_values(path, corners):
    """values.csv as {row: {corner: [values]}}; a line that does not parse stops the run."""
    if not os.path.isfile(path):
        raise RunError(f"{path} is missing")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        if next(reader, None) != FIELDS:
            raise RunError(f"{path}: the header is not {','.join(FIELDS)}")
        for number, line in enumerate(reader, start=2):
            if len(line) != len(FIELDS):
                raise RunError(f"{path}:{number}: {len(line)} fields")
            row, where, value = line[0], line[1], line[2]
            corner = re.split(r"[ ,]", where, maxsplit=1)[0]
            if corner not in corners:
                raise RunError(f"{path}:{number}: unknown corner in {where!r}")
            try:
                number_value = float(value)
            except ValueError:
                raise RunError(f"{path}:{number}: {value!r} is not a number") from None
            if not math.isfinite(number_value):
                raise RunError(f"{path}:{number}: {value!r} is not finite")
            values.setdefault(row, {}).setdefault(corner, []).append(number_value)
    return values


def read_report(path):
    """Each row's status in the report's spec check, stretch rows from its notes, and the run's verdict."""
    if not os.path.isfile(path):
        raise RunError(f"{path} is missing")
    try:
        with open(path) as handle:
            report = json.load(handle)
        spec = report["checks"]["spec"]
        statuses = {item["name"]: item["status"] for item in spec["items"]}
        for note in spec["notes"]:
            stretch = re.match(r"stretch row (\w+), (.*?):", note)
            if stretch:
                statuses[stretch.group(1)] = stretch.group(2)
        return report["verdict"], statuses
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise RunError(f"{path}: not a signoff report ({error})") from None


def number(value):
    """Whole numbers as they are, others to three significant digits."""
    if value == round(value) or abs(value) >= 100:
        return str(int(round(value)))
    return f"{value:.3g}"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        text = f"{number(row['min'])} to {number(row['max'])}{unit}"
    elif "min" in row:
        text = f"at least {number(row['min'])}{unit}"
    elif "max" in row:
        text = f"at most {number(row['max'])}{unit}"
    else:
        text = "reported"
    return text + (" (stretch)" if row.get("stretch") and text != "reported" else "")


def worst(row, values):
    """The figure that the row judges at one corner: nearest its limit, or the range if it has none."""
    if row.get("statistic") == "3sigma" or ("min" not in row and "max" not in row):
        low, high = min(values), max(values)
        return number(low) if low == high else f"{number(low)} to {number(high)}"
    if "min" in row and "max" in row:
        return number(min(values, key=lambda value: min(value - row["min"], row["max"] - value)))
    return number(min(values) if "min" in row else max(values))


def row_label(row):
    notes = []
    if row.get("samples"):
        notes.append(f"over {row['samples']} seeds" if row.get("statistic") else f"worst of {row['samples']} seeds")
    for name, level in row.get("at", {}).items():
        notes.append(f"at {name} {level:g} V" if name == "vdd" else f"at {name} {level:g}")
    about = row["about"] + (f" ({', '.join(notes)})" if notes else "")
    return f"**{row['name']}**{' (own)' if row.get('own') else ''} {about}"


def figures_table(name, commit, corners, rows, benches, values, statuses, verdict):
    lines = [f".. list-table:: {name}, signoff run of commit {commit} (verdict {verdict})",
             "   :header-rows: 1", "   :widths: 30 10 " + " ".join("8" for _ in corners) + " 8", "",
             "   * - Row", "     - Limit", *(f"     - {corner}" for corner in corners), "     - View"]
    known = {row["name"] for row in rows}
    for row_name in values:
        if row_name not in known:
            raise RunError(f"{name}: row {row_name} of the run is not in the configuration")
    for row in rows:
        found = values.get(row["name"], {})
        if found and row["name"] not in statuses:
            raise RunError(f"{name}: row {row['name']} has figures but no status in the report")
        cells = []
        for corner in corners:
            if corner not in row.get("corners", corners):
                cells.append("")
            elif corner in found:
                cells.append(worst(row, found[corner]))
            else:
                cells.append("not run")
        lines += [f"   * - {row_label(row)}", f"     - {limit_text(row)}", *(f"     - {cell}" for cell in cells),
                  f"     - {view(row, benches)}"]
    return lines


def read_figures(path, names):
    """The named `name = number` figures of a command bench's log; a garbled figure stops the run."""
    if not os.path.isfile(path):
        return None
    with open(path) as handle:
        found = dict(FIGURE.findall(handle.read()))
    figures = {}
    for name in names:
        if name not in found:
            return None
        try:
            figures[name] = float(found[name])
        except ValueError:
            raise RunError(f"{path}: {name} = {found[name]!r} is not a number") from None
    return figures


def trim_table(spec, commit, corners, benches):
    """Trim and offset at every corner that column_trim and trim_step ran at."""
    trim_corners = [corner for corner in corners if glob.glob(os.path.join(spec, "column_trim", f"{corner}_sample_*"))]
    views = {view({"figure": f"{bench}.x"}, benches) for bench in ("column_trim", "trim_step")}
    lines = [f".. list-table:: Trim and offset, signoff run of commit {commit}, {' and '.join(sorted(views))}",
             "   :header-rows: 1", "",
             "   * - Corner", "     - Step, code 15 to 16 (mV)", "     - SRCH shift (steps)",
             "     - Untrimmed offset, mean and sigma (mV)", "     - Offset after trim (mV)",
             "     - Least span (mV)", "     - Final codes"]
    for corner in trim_corners:
        step = read_figures(os.path.join(spec, "trim_step", corner, "command.log"), ["step_15_16_mv", "search_shift_steps"])
        seeds = sorted(glob.glob(os.path.join(spec, "column_trim", f"{corner}_sample_*")))
        runs = [read_figures(os.path.join(seed, "command.log"),
                             ["offset_untrimmed_mv", "offset_trimmed_mv", "trim_span_mv", "final_code"]) for seed in seeds]
        missing = sum(run is None for run in runs)
        if missing:
            seed_cells = [f"not run in {missing} of {len(runs)} seeds"] * 4
        else:
            untrimmed = [run["offset_untrimmed_mv"] for run in runs]
            mean = sum(untrimmed) / len(untrimmed)
            sigma = math.sqrt(sum((value - mean) ** 2 for value in untrimmed) / (len(untrimmed) - 1)) if len(untrimmed) > 1 else 0.0
            trimmed = [run["offset_trimmed_mv"] for run in runs]
            codes = [int(run["final_code"]) for run in runs]
            seed_cells = [f"{number(mean)} and {number(sigma)} ({len(runs)} seeds)",
                          f"{number(min(trimmed))} to {number(max(trimmed))}",
                          number(min(run["trim_span_mv"] for run in runs)), f"{min(codes)} to {max(codes)}"]
        step_cells = [number(step["step_15_16_mv"]), number(step["search_shift_steps"])] if step else ["not run", "not run"]
        lines += [f"   * - {corner}", *(f"     - {cell}" for cell in step_cells + seed_cells)]
    return lines


def model_table(spec, commit, corners):
    """The model's read access against the preset transistor read, at every corner that model_compare ran at."""
    names = ["access_model_ns", "access_transistor_ns", "access_error_pct"]
    lines = [f".. list-table:: Read access of the model and of the transistors, signoff run of commit {commit}",
             "   :header-rows: 1", "",
             "   * - Corner", "     - Model (ns)", "     - Transistors, preset read (ns)", "     - Difference (%)"]
    for corner in corners:
        figures = read_figures(os.path.join(spec, "model_compare", corner, "command.log"), names)
        cells = [number(figures[name]) for name in names] if figures else ["not run"] * 3
        lines += [f"   * - {corner}", *(f"     - {cell}" for cell in cells)]
    return lines


REPLICA_FIGURES = [("rwlr_delay_read0_ns", "CLK to RWLR (ns)"), ("done_delay_read0_ns", "CLK to DONE (ns)"),
                   ("sae_delay_read_ns", "CLK to SAE, read (ns)"), ("sae_delay_cal_ns", "CLK to SAE, calibration (ns)"),
                   ("rwlr_lag_ps", "RWLR after RWL (ps)"), ("sae_margin_one_mv", "Margin, read of a 1 (mV)"),
                   ("sae_margin_zero_mv", "Margin, read of a 0 (mV)")]


def replica_table(spec, commit, corners):
    """read_path's replica timing and read margins at every corner that it ran at."""
    names = [name for name, _ in REPLICA_FIGURES]
    lines = [f".. list-table:: Replica timing and read margins in read_path, far cell, signoff run of commit {commit}",
             "   :header-rows: 1", "", "   * - Corner", *(f"     - {title}" for _, title in REPLICA_FIGURES)]
    for corner in corners:
        figures = read_figures(os.path.join(spec, "read_path", corner, "run.log"), names)
        cells = [number(figures[name]) for name in names] if figures else ["not run"] * len(names)
        lines += [f"   * - {corner}", *(f"     - {cell}" for cell in cells)]
    return lines


def tables(run, commit, configurations=CONFIGURATIONS):
    command = f"python3 doc/make_datasheet_tables.py {commit} {run}"
    out = [f".. Generated by {command}: do not edit.", ""]
    for name, configuration in configurations:
        corners, rows, benches = load_configuration(os.path.join(ROOT, configuration))
        folder = os.path.join(run, name)
        values = read_values(os.path.join(folder, "spec", "values.csv"), corners)
        verdict, statuses = read_report(os.path.join(folder, "report.json"))
        out += figures_table(name, commit, corners, rows, benches, values, statuses, verdict) + [""]
        if name == "sram16x16":
            out += trim_table(os.path.join(folder, "spec"), commit, corners, benches) + [""]
            out += model_table(os.path.join(folder, "spec"), commit, corners) + [""]
            out += replica_table(os.path.join(folder, "spec"), commit, corners) + [""]
    return "\n".join(out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("commit", help="commit of the signoff run")
    parser.add_argument("run", nargs="?", default="build/signoff", help="folder that holds sram16x16 and column_sense")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "datasheet_figures.rst"))
    arguments = parser.parse_args()
    try:
        text = tables(arguments.run, arguments.commit)
    except RunError as error:
        sys.exit(f"make_datasheet_tables: {error}")
    with open(arguments.out, "w") as handle:
        handle.write(text)


if __name__ == "__main__":
    main()
