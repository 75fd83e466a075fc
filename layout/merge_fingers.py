#!/usr/bin/env python3
"""Merge the parallel fingers of Magic's flat extraction of a cell into one device each."""

import argparse
import re
import sys
from pathlib import Path

MOS_MODEL = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$")
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?$", re.IGNORECASE)
JUNCTIONS = ("as", "ad", "ps", "pd")
SWAPPED = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}
# Written back in the units that Magic uses
UNITS = {"w": ("u", 1e-6), "as": ("p", 1e-12), "ad": ("p", 1e-12), "ps": ("u", 1e-6), "pd": ("u", 1e-6)}


class MergeError(Exception):
    pass


def value(text, where):
    match = NUMBER.match(text)
    if not match:
        raise MergeError(f"{where}: can't read the number {text!r}")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def written(name, number):
    suffix, scale = UNITS[name]
    return "0" if number == 0 else f"{number / scale:.8g}{suffix}"


class Device:
    """A transistor of the kit, and the fingers merged into it."""

    def __init__(self, line, where):
        fields = line.split()
        if len(fields) < 6:
            raise MergeError(f"{where}: a transistor needs four nodes and a model: {line!r}")
        self.name, self.drain, self.gate, self.source, self.bulk, self.model = fields[:6]
        if not MOS_MODEL.match(self.model):
            raise MergeError(f"{where}: {self.name} is no transistor of the kit ({self.model})")
        self.parameters = {}
        for field in fields[6:]:
            if field.count("=") != 1:
                raise MergeError(f"{where}: can't read the parameter {field!r}")
            key, text = field.split("=")
            key = key.lower()
            if key in self.parameters:
                raise MergeError(f"{where}: {key} given twice")
            value(text, where)
            self.parameters[key] = text
        for key in ("w", "l"):
            if key not in self.parameters:
                raise MergeError(f"{where}: {self.name} has no {key}")
        for key in ("ng", "m"):
            if key in self.parameters and value(self.parameters[key], where) != 1:
                raise MergeError(f"{where}: {self.name} has {key}={self.parameters[key]}, where one finger a device was expected")
        self.width = value(self.parameters["w"], where)
        if self.width <= 0:
            raise MergeError(f"{where}: {self.name} has no width")
        self.junctions = {key: value(self.parameters.get(key, "0"), where) for key in JUNCTIONS}
        self.others = tuple(sorted((key, text.lower()) for key, text in self.parameters.items()
                                   if key not in JUNCTIONS + ("w",)))
        self.fingers = 1

    def key(self):
        # Fingers of one device share all but their junctions
        return (self.model, self.gate, self.bulk, frozenset((self.drain, self.source)),
                round(self.width * 1e12), self.others)

    def add(self, other):
        # A finger drawn the other way round brings its drain side to our source
        for key in JUNCTIONS:
            self.junctions[key] += other.junctions[SWAPPED[key] if other.drain != self.drain else key]
        self.fingers += 1

    def total(self, key):
        return self.width * self.fingers if key == "w" else self.junctions[key]

    def line(self):
        # One finger's width and the mean junctions, times m. With ng above 1 the kit's
        # model gives less gate overlap capacitance in a transient than the same fingers
        # as devices of their own, and with m it gives exactly theirs. The kit divides the
        # mismatch of Vt and mobility by sqrt(m), so the one draw spreads like the mean of
        # the fingers' own draws.
        fields = [self.name, self.drain, self.gate, self.source, self.bulk, self.model]
        for key, text in self.parameters.items():
            if key == "w":
                text = written(key, self.width)
            elif key in JUNCTIONS:
                text = written(key, self.junctions[key] / self.fingers)
            fields.append(f"{key}={text}")
        if self.fingers > 1:
            fields.append(f"m={self.fingers}")
        return " ".join(fields)


def logical_lines(text, source):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("+"):
            if not lines:
                raise MergeError(f"{source}:{number}: a continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def merge(text, source="netlist"):
    """The merged netlist's lines, and the fingers and devices that it holds."""
    out = []
    devices = {}
    fingers = 0
    inside = ended = False
    for number, line in logical_lines(text, source):
        where = f"{source}:{number}"
        lowered = line.lower()
        if not line or line.startswith("*"):
            out.append(line)
        elif lowered.startswith(".subckt"):
            if inside or ended:
                raise MergeError(f"{where}: a second subcircuit, where one flat cell was expected")
            inside = True
            out.append(line)
        elif lowered.startswith(".ends"):
            if not inside:
                raise MergeError(f"{where}: .ends without .subckt")
            inside, ended = False, True
            out.append(line)
        elif not inside:
            raise MergeError(f"{where}: outside the subcircuit: {line!r}")
        elif lowered.startswith("x"):
            device = Device(line, where)
            fingers += 1
            key = device.key()
            if key in devices:
                devices[key].add(device)
            else:
                devices[key] = device
                out.append(device)
        elif lowered.startswith("c"):
            fields = line.split()
            if len(fields) != 4:
                raise MergeError(f"{where}: can't read the capacitor {line!r}")
            value(fields[3], where)
            out.append(line)
        else:
            raise MergeError(f"{where}: can't read {line!r}")
    if not ended:
        raise MergeError(f"{source}: no complete subcircuit")
    lines = [item.line() if isinstance(item, Device) else item for item in out]
    return lines, fingers, len(devices)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", type=Path)
    parser.add_argument("merged", type=Path)
    arguments = parser.parse_args()
    # No stale netlist for the benches to find after a failure
    arguments.merged.unlink(missing_ok=True)
    try:
        if not arguments.extracted.is_file():
            raise MergeError(f"no such netlist: {arguments.extracted}")
        lines, fingers, devices = merge(arguments.extracted.read_text(), str(arguments.extracted))
    except MergeError as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    header = (f"* Generated by layout/merge_fingers.py from {arguments.extracted}, "
              f"{fingers} fingers in {devices} devices")
    arguments.merged.parent.mkdir(parents=True, exist_ok=True)
    arguments.merged.write_text("\n".join([header] + lines) + "\n")
    print(f"wrote {arguments.merged}, {fingers} fingers in {devices} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
