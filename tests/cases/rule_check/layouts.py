"""Known-answer layouts for layout/rule_check.py, written as GDS into a given folder."""

import klayout.db as kdb

# Layer numbers typed again from the kit's map, not taken from the script under test,
# so that a wrong layer there can't pass its own known answers.
ACTIV = (1, 0)
PSD = (14, 0)
GATPOLY = (5, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)


class Cell:
    def __init__(self, name="TOP"):
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(kdb.DBox(left, bottom, right, top))

    def tied_strip(self, x, y, length):
        """An N+ strip of the given length whose left end abuts a 1 um pSD tie."""
        self.box(ACTIV, x - 1, y, x + length, y + 1)
        self.box(PSD, x - 1.2, y - 0.2, x, y + 1.2)

    def write(self, path):
        self.layout.write(str(path))
        return path


def strip(path, length, well=False):
    """A tied N+ strip, and with well an N-well beyond its far end holding N+ and p+ active."""
    cell = Cell()
    cell.tied_strip(0, 0, length)
    if well:
        cell.box(NWELL, length + 2, -10, length + 72, 10)
        cell.box(ACTIV, length + 3, 0, length + 70, 1)
        cell.box(ACTIV, length + 3, 2, length + 4, 3)
        cell.box(PSD, length + 2.8, 1.8, length + 4.2, 3.2)
    return cell.write(path)


def two_strips(path, first, second):
    """Two tied strips 50 um apart, so each tie serves only its own strip."""
    cell = Cell()
    cell.tied_strip(0, 0, first)
    cell.tied_strip(0, 50, second)
    return cell.write(path)


def diagonal(path):
    """A 1 um tie and an N+ square whose far corner is 12 um right and 16 um up."""
    cell = Cell()
    cell.box(ACTIV, 0, 0, 1, 1)
    cell.box(PSD, -0.2, -0.2, 1.2, 1.2)
    cell.box(ACTIV, 9, 13, 13, 17)
    return cell.write(path)


def guard_ring(path):
    """A 2 um N+ square in the middle of a 1 um p+ ring whose inside is 20 um across."""
    cell = Cell()
    for layer, grow in ((ACTIV, 0), (PSD, 0.2)):
        cell.box(layer, -1 - grow, -1 - grow, 21 + grow, 0 + grow)
        cell.box(layer, -1 - grow, 20 - grow, 21 + grow, 21 + grow)
        cell.box(layer, -1 - grow, -1 - grow, 0 + grow, 21 + grow)
        cell.box(layer, 20 - grow, -1 - grow, 21 + grow, 21 + grow)
    cell.box(ACTIV, 9, 9, 11, 11)
    return cell.write(path)


def untied(path):
    cell = Cell()
    cell.box(ACTIV, 0, 0, 5, 1)
    return cell.write(path)


def ties_only(path):
    cell = Cell()
    cell.box(ACTIV, 0, 0, 1, 1)
    cell.box(PSD, -0.2, -0.2, 1.2, 1.2)
    return cell.write(path)


def line_pair(path, layer, width, space, run, neighbour=0.2):
    """A line of the given width beside a neighbour over a parallel run, with a tied strip."""
    return line_pairs(path, [(layer, space)], width, run, neighbour)


def line_pairs(path, layer_spaces, width, run, neighbour=0.2):
    """One such pair for each layer and space, 20 um apart."""
    cell = Cell()
    cell.tied_strip(-20, -20, 2)
    for k, (layer, space) in enumerate(layer_spaces):
        x = 20 * k
        cell.box(layer, x, 0, x + width, run)
        cell.box(layer, x + width + space, 0, x + width + space + neighbour, run)
    return cell.write(path)


def notch(path, width, space, run):
    """A U of two lines of the given width joined at the bottom, with a notch between them."""
    cell = Cell()
    cell.tied_strip(-20, -20, 2)
    cell.box(METAL1, 0, 0, 2 * width + space, width)
    cell.box(METAL1, 0, 0, width, width + run)
    cell.box(METAL1, width + space, 0, 2 * width + space, width + run)
    return cell.write(path)


def pad_line(path, pad):
    """A 0.2 um Metal1 line with a 0.5 um wide pad of the given length, beside a neighbour at 0.2 um."""
    cell = Cell()
    cell.tied_strip(-20, -20, 2)
    cell.box(METAL1, 0, 0, 0.2, 5)
    cell.box(METAL1, -0.3, 2, 0.2, 2 + pad)
    cell.box(METAL1, 0.4, 0, 0.6, 5)
    return cell.write(path)


def gated_strip(path, gates):
    """A tied 10 um N+ strip crossed by the given number of GatPoly stripes."""
    cell = Cell("GATED")
    cell.tied_strip(0, 0, 10)
    for gate in range(gates):
        cell.box(GATPOLY, 1 + 2 * gate, -0.5, 1.13 + 2 * gate, 1.5)
    return cell.write(path)
