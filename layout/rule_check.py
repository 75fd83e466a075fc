#!/usr/bin/env python3
"""The LU.b tie distance and the wide-line spaces of a drawn cell, as name = number lines."""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as kdb

# Layer map of the kit (GDS layer, datatype)
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
GATPOLY = (5, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
METAL1 = (8, 0)
METAL2_TO_5 = [(10, 0), (30, 0), (50, 0), (67, 0)]
TOPMETAL2 = (134, 0)

# Wide-line rules: name, layers, width above, run above, least space (um)
# TopMetal2 over IND counts as well, as the specification words the rule, although
# the kit's TM2.bR leaves inductors out.
WIDE_RULES = [
    ("metal1_wide", [METAL1], 0.3, 1.0, 0.22),
    ("metal1_very_wide", [METAL1], 10.0, 10.0, 0.6),
    ("metal2_to_5_wide", METAL2_TO_5, 0.39, 1.0, 0.24),
    ("metal2_to_5_very_wide", METAL2_TO_5, 10.0, 10.0, 0.6),
    ("topmetal2_wide", [TOPMETAL2], 5.0, 50.0, 5.0),
]

# The least space is looked for up to ten times the rule's space, so a wide line
# whose neighbours are all farther away gets a violation count but no least space.
SEARCH_FACTOR = 10

# The disc is a 256-gon with its corners rounded toward the centre, so the distance
# found is never short of the true one and exceeds it by at most 3 nm at 20 um.
DISC_SIDES = 256


class CheckError(Exception):
    pass


def load(path, cell_name):
    if not Path(path).is_file():
        raise CheckError(f"no such file: {path}")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"can't read {path}: {error}")
    if cell_name:
        top = layout.cell(cell_name)
        if top is None:
            raise CheckError(f"no cell {cell_name} in {path}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = " ".join(cell.name for cell in tops) or "none"
            raise CheckError(f"{path} has {len(tops)} top cells ({names}), name one")
        top = tops[0]
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(kdb.LayerInfo(*layer))
    if index is None:
        return kdb.Region()
    return kdb.Region(top.begin_shapes_rec(index)).merged()


def substrate_layers(layout, top):
    """N+ active in PWell and the pSD ties, derived as in the kit's deck."""
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    digisub = region(layout, top, DIGISUB)

    chip = kdb.Region(top.bbox())
    digisub_gap = digisub - digisub.sized(-max(1, round(0.001 / layout.dbu)))
    pwell = chip - region(layout, top, PWELL_BLOCK) - nwell - digisub_gap

    # The channel under GatPoly stays in, as in the kit's nact_fet
    nactiv = activ - (psd + region(layout, top, NSD_BLOCK))
    nplus = nactiv & pwell
    ties = (activ & psd) & pwell
    return nplus, ties


def disc(radius):
    points = []
    for k in range(DISC_SIDES):
        angle = 2 * math.pi * k / DISC_SIDES
        points.append(kdb.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return kdb.SimplePolygon(points)


def tie_distance(nplus, ties):
    """Largest distance in dbu from any point of nplus to the nearest tie.

    We grow the ties piece by piece, since KLayout's Minkowski sum of a whole guard
    ring with its hole takes about ten times longer.
    """
    pieces = [kdb.Polygon(piece) for polygon in ties.each() for piece in polygon.decompose_trapezoids()]
    box = nplus.bbox() + ties.bbox()
    low, high = 0, math.ceil(math.hypot(box.width(), box.height())) + 1

    # Least radius whose grown ties cover every N+ point
    while high - low > 1:
        middle = (low + high) // 2
        grown = disc(middle)
        covered = kdb.Region()
        for piece in pieces:
            covered.insert(piece.minkowski_sum(grown, False))
        if (nplus - covered).is_empty():
            high = middle
        else:
            low = middle
    return high


def wide_spaces(metal, width, run, search):
    """Facing edge pairs beside the wide part of metal, with a parallel run above run.

    The wide part is the opening by half the width, as in the kit's deck. We check it
    against itself and against the rest of the metal. The kit's deck checks the whole
    metal against the wide part instead, and there the metal's edges that lie on the
    wide part's edges shield it, so two wide lines side by side pass at any space.
    """
    half = width // 2
    wide = metal.sized(-half).sized(half)
    rest = metal - wide
    options = dict(metrics=kdb.Region.Projection, min_projection=run + 1)
    pairs = wide.space_check(search, **options)
    pairs += wide.separation_check(rest, search, zero_distance_mode=kdb.Region.NeverIncludeZeroDistance, **options)
    return pairs


def check_wide_lines(layout, top):
    figures = {}
    total = 0
    dbu = layout.dbu
    for name, layers, width, run, space in WIDE_RULES:
        violations = 0
        least = None
        limit = round(space / dbu)
        for layer in layers:
            metal = region(layout, top, layer)
            pairs = wide_spaces(metal, round(width / dbu), round(run / dbu), SEARCH_FACTOR * limit)
            close = pairs.with_distance(0, limit, False)
            violations += close.polygons().merged().count()
            for pair in pairs.each():
                least = pair.distance() if least is None else min(least, pair.distance())
        figures[f"{name}_space_violations"] = violations
        if least is not None:
            figures[f"{name}_space_um"] = round(least * dbu, 3)
        total += violations
    figures["wide_space_violations"] = total
    return figures


def gate_count(layout, top):
    return (region(layout, top, GATPOLY) & region(layout, top, ACTIV)).count()


def netlist_device_count(path, cell_name):
    """Transistor lines in the subcircuit cell_name of a flat SPICE netlist."""
    if not Path(path).is_file():
        raise CheckError(f"no such netlist: {path}")
    inside, count = False, None
    for line in Path(path).read_text(errors="replace").splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell_name:
            inside, count = True, 0
        elif keyword == ".ends":
            inside = False
        elif inside and keyword[0] in "xm" and any(word.startswith("sg13_") for word in words):
            count += 1
    if count is None:
        raise CheckError(f"no subcircuit {cell_name} in {path}")
    return count


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("cell", nargs="?", help="top cell, by default the only one")
    parser.add_argument("--netlist", help="extracted netlist that must hold one transistor per gate of the GDS")
    arguments = parser.parse_args()

    try:
        layout, top = load(arguments.gds, arguments.cell)
        nplus, ties = substrate_layers(layout, top)
        if nplus.is_empty():
            raise CheckError(f"no N+ active outside NWell in {top.name}")
        if ties.is_empty():
            raise CheckError(f"no substrate tie in {top.name}")
        # The extraction splits fingers, so one device a gate shows that the
        # netlist being judged was made from this GDS.
        if arguments.netlist:
            gates = gate_count(layout, top)
            devices = netlist_device_count(arguments.netlist, top.name)
            if gates != devices:
                raise CheckError(f"{top.name} has {gates} gates but {arguments.netlist} holds {devices} transistors")
        distance = tie_distance(nplus, ties) * layout.dbu
        figures = {"nplus_tie_distance_um": round(distance, 3)}
        figures.update(check_wide_lines(layout, top))
    except CheckError as error:
        print(f"rule_check: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
