# Layout of sram_column_sense, one 10 um column of the SRAM's read path, drawn from IHP's PCells.
# Device sizes come from the schematic's X lines, so a resize there reaches the layout on the next make.
import os

import klayout.db as db

WIDTH = 10.0
AXIS = WIDTH / 2
here = os.path.dirname(os.path.abspath(__file__))
schematic = os.path.join(here, '..', 'spice', 'sram_column_sense.spice')

# Schematic devices: name -> (model, (drain, gate, source), sizes)
devices = {}
for line in open(schematic):
    if line.startswith('X'):
        name, drain, gate, source, body, model, *sizes = line.split()
        devices[name] = (model, (drain, gate, source), dict(size.split('=') for size in sizes))

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell('sram_column_sense')
LAYERS = {'activ': (1, 0), 'poly': (5, 0), 'psd': (14, 0), 'nwell': (31, 0),
          'metal1': (8, 0), 'metal2': (10, 0), 'metal3': (30, 0), 'metal4': (50, 0), 'metal5': (67, 0)}
METALS = ['metal1', 'metal2', 'metal3', 'metal4', 'metal5']
WIDTHS = {'poly': 0.13, 'metal1': 0.16, 'metal2': 0.2, 'metal3': 0.2, 'metal4': 0.2, 'metal5': 0.2}
NET_NAME = 1  # GDS property that carries a drawn shape's net


def microns(text):
    return float(text[:-1]) * {'u': 1, 'n': 1e-3}[text[-1]]


def box(layer, x1, y1, x2, y2, net=None):
    shape = top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))
    if net:
        shape.set_property(NET_NAME, net)


def wire(net, layer, *points, width=None):
    half = (width or WIDTHS[layer]) / 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half, net)


def place(cell, x, y, turn=False):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(1, 90 if turn else 0, False, x, y)))


def stack(bottom, upper):
    return layout.create_cell('via_stack', 'SG13_dev', {'b_layer': bottom, 't_layer': upper,
                                                         'vn_columns': 1, 'vn_rows': 1})


PATCHES = {'x': (-0.365, -0.1, 0.365, 0.1), 'y': (-0.1, -0.365, 0.1, 0.365), 'u': (-0.1, -0.1, 0.1, 0.63),
           'd': (-0.1, -0.63, 0.1, 0.1), 'r': (-0.1, -0.1, 0.63, 0.1), 'l': (-0.63, -0.1, 0.1, 0.1)}


def via(net, x, y, bottom, upper, patches='xxx', turn=False):
    """A via stack between two metals, its pads long in x, or in y if turned. A lone pad of an
    inner metal is under the least area, so each gets a patch along x or y, or up, down, right or left."""
    if METALS.index(bottom) > METALS.index(upper):
        bottom, upper = upper, bottom
    place(stack(bottom.capitalize(), upper.capitalize()), x, y, turn)
    for layer, way in zip(METALS[METALS.index(bottom) + 1:METALS.index(upper)], patches):
        x1, y1, x2, y2 = PATCHES[way]
        box(layer, x + x1, y + y1, x + x2, y + y2, net)


def gate_tap(net, x, y):
    """Poly pad, contact and a metal1 pad big enough for a via1."""
    place(stack('GatPoly', 'Metal1'), x, y)
    box('metal1', x - 0.15, y - 0.15, x + 0.15, y + 0.15, net)
    box('poly', x - 0.15, y - 0.15, x + 0.15, y + 0.15, net)


def label(net, layer, x, y):
    number = LAYERS[layer][0]
    top.shapes(layout.layer(number, 25)).insert(db.DText(net, x, y))
    top.shapes(layout.layer(number, 2)).insert(db.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))


def transistor_cell(name, fingers=None):
    """The PCell of a schematic device, or of a part of it with fewer fingers."""
    model, _, size = devices[name]
    width, count = microns(size['w']), int(size['ng'])
    if fingers:
        width, count = width / count * fingers, fingers
    kind = 'nmos' if model.endswith('nmos') else 'pmos'
    return layout.create_cell(kind, 'SG13_dev', {'w': f'{width:.4g}u', 'l': size['l'], 'ng': str(count)})


def activ_box(name, fingers=None):
    return db.Region(transistor_cell(name, fingers).begin_shapes_rec(layout.layer(*LAYERS['activ']))).bbox().to_dtype(layout.dbu)


class Transistor:
    """A placed device: the x of its stripes (source and drain columns) and gates, and its active
    edges. Its active area starts at x, and at y, or ends at y if y_is_top."""

    def __init__(self, name, x, y, fingers=None, drain_first=False, y_is_top=False):
        cell = transistor_cell(name, fingers)
        activ = activ_box(name, fingers)
        y = y - activ.height() if y_is_top else y
        place(cell, x, y)
        _, (self.drain, self.gate, self.source), _ = devices[name]
        columns = sorted({round(shape.dbbox().center().x, 3) for shape in cell.each_shape(layout.layer(6, 0))})
        gates = sorted(shape.dbbox() for shape in cell.each_shape(layout.layer(*LAYERS['poly'])))
        self.bottom, self.top = y, y + activ.height()
        self.x = [x + column for column in columns]
        self.nets = [self.drain if (k % 2 == 0) == drain_first else self.source for k in range(len(columns))]
        self.gates = [x + one.center().x for one in gates]
        self.length = gates[0].width()

    def stripes(self, net):
        return [column for column, one in zip(self.x, self.nets) if one == net]

    def edge(self, y):
        """The active edge that faces y."""
        return self.top if y > self.top else self.bottom


def rail(net, y):
    box('metal1', 0, y - 0.2, WIDTH, y + 0.2, net)


def tie(kind, x, y):
    """A substrate or well tie centred at (x, y). An ntap1 is 0.52 um long so that its buried
    layer is 1 um wide (NBL.a)."""
    if kind == 'ptap1':
        place(layout.create_cell('ptap1', 'SG13_dev', {'w': '1u', 'l': '0.3u'}), x - 0.5, y - 0.15)
    else:
        place(layout.create_cell('ntap1', 'SG13_dev', {'w': '1u', 'l': '0.52u'}), x - 0.5, y - 0.26)


def to_rail(device, net, y):
    """Each stripe of net, from the device's far edge to the rail at y."""
    for x in device.stripes(net):
        wire(net, 'metal1', (x, device.edge(y)), (x, y))


TAP_OFFSET = 0.33  # active edge to the centre of a row of gate taps


def pair(nmos, pmos, x, gap, vss, vdd, tap_right=False, joined=True):
    """An NMOS and a PMOS facing each other across a row of gate taps at y = gap, from x on.
    The gates meet at a tap beside the outer stripe, the right one if tap_right, and the sources
    run to the rails. If joined, the drains meet across the gap too, as in an inverter."""
    widths = activ_box(nmos).width(), activ_box(pmos).width()
    placed = []
    for name, width, rail_y in ((nmos, widths[0], vss), (pmos, widths[1], vdd)):
        below = rail_y < gap
        device = Transistor(name, x + (max(widths) - width if tap_right else 0),
                            gap - TAP_OFFSET if below else gap + TAP_OFFSET, y_is_top=below,
                            drain_first=tap_right and int(devices[name][2]['ng']) % 2 == 1)
        if device.source in ('VDD', 'VSS'):
            to_rail(device, device.source, rail_y)
        placed.append(device)
    gate = placed[0].gate
    tap_x = max(one.x[-1] for one in placed) if tap_right else min(one.x[0] for one in placed)
    centres = [tap_x]
    for device in placed:
        for centre in device.gates:
            wire(gate, 'poly', (centre, device.edge(gap)), (centre, gap), width=device.length)
            centres.append(centre)
    wire(gate, 'poly', (min(centres), gap), (max(centres), gap))
    nearest = min(centres[1:], key=lambda centre: abs(centre - tap_x))
    box('poly', min(tap_x, nearest), gap - 0.15, max(tap_x, nearest), gap + 0.15)  # no notch beside the pad
    gate_tap(gate, tap_x, gap)
    if joined:
        drain, drains = placed[0].drain, []
        for device in placed:
            for column in device.stripes(drain):
                wire(drain, 'metal1', (column, device.edge(gap)), (column, gap))
                drains.append(column)
        wire(drain, 'metal1', (min(drains), gap), (max(drains), gap))


def wells(nwell, psd):
    for x1, y1, x2, y2 in nwell:
        box('nwell', x1, y1, x2, y2)
    for x1, y1, x2, y2 in psd:
        box('psd', x1, y1, x2, y2)


# Rows from the bottom: output latch, two rows of trim drivers, trim DAC, tail and input quad,
# StrongARM latch, SAE and switch drivers, input switches. Each rail has its ties under it.
VDD0, VSS1, VDD2, VSS3 = 0.5, 4.77, 8.34, 11.91
VDD_STRAP, VSS_STRAP = 0.3, WIDTH - 0.3  # metal5 straps that join the rails
SET_X, RESET_X = 0.75, WIDTH - 0.75  # metal5 down to the output latch
GAP_LATCH, GAP_TRIM_LOW, GAP_TRIM_HIGH = 2.94, 6.20, 10.48
for y in (VDD0, VDD2):
    rail('VDD', y)
    for x in (2.5, 7.5):
        tie('ntap1', x, y)
for y in (VSS1, VSS3):
    rail('VSS', y)
    for x in (1.3, 5.0, 8.7):
        tie('ptap1', x, y)

# Output latch, PMOS below the taps
rails = VSS1, VDD0
pair('XDEC_N', 'XDEC_P', 0.515, GAP_LATCH, *rails)
pair('XLB_N1', 'XLB_P1', 2.045, GAP_LATCH, *rails, joined=False)
pair('XLB_N2', 'XLB_P2', 3.575, GAP_LATCH, *rails)
pair('XLA_N2', 'XLA_P2', 5.105, GAP_LATCH, *rails, tap_right=True)
pair('XLA_N1', 'XLA_P1', 6.635, GAP_LATCH, *rails, tap_right=True, joined=False)
pair('XQ_N', 'XQ_P', 8.165, GAP_LATCH, *rails, tap_right=True)
wells([(0, 0, WIDTH, 2.92)], [(0.3, 0.81, 9.7, 2.91)])
for net, y, stripes in (('LB_M', 1.5, (2.705, 3.725, 4.745)), ('LA_M', 1.5, (5.255, 6.275, 7.295)),
                        ('DEC_RESET', 3.52, (2.705, 4.235)), ('DEC_SET', 4.02, (5.765, 7.295))):
    for x in stripes:
        via(net, x, y, 'metal1', 'metal2')
    wire(net, 'metal2', (stripes[0], y), (stripes[-1], y))
# Cross-coupled taps, on metal3 where they cross a track
for net, x, y in (('DEC_RESET', 0.665, 3.52), ('DEC_RESET', 6.275, 3.52), ('DEC_SET', 9.335, 4.02)):
    via(net, x, GAP_LATCH, 'metal1', 'metal2')
    wire(net, 'metal2', (x, GAP_LATCH), (x, y))
wire('DEC_RESET', 'metal2', (0.665, 3.52), (6.275, 3.52))
wire('DEC_SET', 'metal2', (3.725, 4.02), (9.335, 4.02))
via('DEC_SET', 3.725, GAP_LATCH, 'metal1', 'metal3')
wire('DEC_SET', 'metal3', (3.725, GAP_LATCH), (3.725, 4.02))
via('DEC_SET', 3.725, 4.02, 'metal2', 'metal3')
# Outputs to the bottom edge
for net, x in (('DEC', 1.175), ('Q', 8.825)):
    via(net, x, 2.2, 'metal1', 'metal3')
    wire(net, 'metal3', (x, 0.1), (x, 2.2))
    label(net, 'metal3', x, 0.15)

# Lower trim drivers: bits 2 to 0 and search, OFF left and ON right
rails = VSS1, VDD2
for nmos, x in (('XT2_OFF_N', 2.045), ('XT1_OFF_N', 3.065), ('XT0_OFF_N', 4.085), ('XT0_ON_N', 5.105),
                ('XT1_ON_N', 6.125), ('XT2_ON_N', 7.145), ('XS_OFF_N', 8.165)):
    pair(nmos, nmos[:-1] + 'P', x, GAP_TRIM_LOW, *rails)
wire('T0_OFF', 'metal1', (4.745, GAP_TRIM_LOW), (5.255, GAP_TRIM_LOW))
for net, y, x_off, x_on in (('T1_OFF', 6.83, 3.725, 6.275), ('T2_OFF', 7.25, 2.705, 7.295)):
    via(net, x_off, y, 'metal1', 'metal2')
    wire(net, 'metal2', (x_off, y), (x_on, y), (x_on, GAP_TRIM_LOW))
    via(net, x_on, GAP_TRIM_LOW, 'metal1', 'metal2')
# Outputs up on metal5
for net, x in (('T2_OFF', 2.705), ('T1_OFF', 3.725), ('T0_OFF', 4.745), ('T0_ON', 5.765),
               ('T1_ON', 6.785), ('T2_ON', 7.805), ('S_OFF', 8.825)):
    wire(net, 'metal1', (x, 7.1), (x, 7.72))
    via(net, x, 7.72, 'metal1', 'metal5', patches='xyx', turn=True)
box('metal2', 0, 5.35, WIDTH, 5.55, 'SRCH')
label('SRCH', 'metal2', 0.2, 5.45)
wire('SRCH', 'metal2', (8.315, 5.45), (8.315, GAP_TRIM_LOW))
via('SRCH', 8.315, GAP_TRIM_LOW, 'metal1', 'metal2')

# Upper trim drivers, PMOS below the taps: bits 4 and 3
rails = VSS3, VDD2
for nmos, x in (('XT4_OFF_N', 1.025), ('XT3_OFF_N', 3.575), ('XT3_ON_N', 5.105), ('XT4_ON_N', 6.635)):
    pair(nmos, nmos[:-1] + 'P', x, GAP_TRIM_HIGH, *rails)
wire('T3_OFF', 'metal1', (4.235, GAP_TRIM_HIGH), (5.255, GAP_TRIM_HIGH))
via('T4_OFF', 2.705, 9.6, 'metal1', 'metal2')
wire('T4_OFF', 'metal2', (2.705, 9.6), (6.785, 9.6), (6.785, GAP_TRIM_HIGH))
via('T4_OFF', 6.785, GAP_TRIM_HIGH, 'metal1', 'metal2')
wells([(0, 6.22, WIDTH, 10.46)], [(1.8, 6.23, 9.2, 8.03), (0.8, 8.65, 9.2, 10.45)])

# Trim code from the bottom edge
for net, x in (('TRIM4', 1.685), ('TRIM3', 5.255), ('TRIM2', 2.705), ('TRIM1', 3.215), ('TRIM0', 4.235)):
    label(net, 'metal3', x, 0.15)
for net, x, tap_x, y in (('TRIM2', 2.705, 2.195, GAP_TRIM_LOW), ('TRIM1', 3.215, 3.215, GAP_TRIM_LOW),
                         ('TRIM0', 4.235, 4.235, GAP_TRIM_LOW), ('TRIM4', 1.685, 1.175, GAP_TRIM_HIGH)):
    wire(net, 'metal3', (x, 0.1), (x, y), (tap_x, y))
    via(net, tap_x, y, 'metal1', 'metal3')
wire('TRIM3', 'metal3', (5.255, 0.1), (5.255, 8.4))
via('TRIM3', 5.255, 8.4, 'metal3', 'metal4')
wire('TRIM3', 'metal4', (5.255, 8.4), (3.725, 8.4))
via('TRIM3', 3.725, 8.4, 'metal3', 'metal4')
wire('TRIM3', 'metal3', (3.725, 8.4), (3.725, GAP_TRIM_HIGH))
via('TRIM3', 3.725, GAP_TRIM_HIGH, 'metal1', 'metal3')

# Trim lines to their DAC columns, each of which lands on every comb of its unit. T3 and T4
# rise from a drain under their columns, the others jog on metal4 or metal5 below the DAC.
column_start = {}
for net, x in (('T4_OFF', 2.705), ('T3_OFF', 4.235), ('T3_ON', 5.765), ('T4_ON', 7.295)):
    via(net, x, 11.2, 'metal1', 'metal3')
    column_start[net] = 11.2
for net, x, x_dac in (('T0_OFF', 4.745, 1.27), ('T0_ON', 5.765, 8.73)):
    wire(net, 'metal5', (x, 7.72), (x, 11.2))
    via(net, x, 11.2, 'metal4', 'metal5')
    wire(net, 'metal4', (x, 11.2), (x_dac, 11.2))
    via(net, x_dac, 11.2, 'metal3', 'metal4')
    column_start[net] = 11.2
for net, x, x_dac, y in (('T2_OFF', 2.705, 3.25, 11.65), ('T1_OFF', 3.725, 2.21, 12.15), ('T1_ON', 6.785, 7.79, 12.15)):
    wire(net, 'metal5', (x, 7.72), (x, y), (x_dac, y))
    via(net, x_dac, y, 'metal3', 'metal5')
    column_start[net] = y
# T2_ON crosses T1_ON on metal4
wire('T2_ON', 'metal5', (7.805, 7.72), (7.805, 11.65))
via('T2_ON', 7.805, 11.65, 'metal4', 'metal5')
wire('T2_ON', 'metal4', (7.805, 11.65), (6.75, 11.65))
via('T2_ON', 6.75, 11.65, 'metal3', 'metal4')
column_start['T2_ON'] = 11.65
# VDD for the idle search twin, and S_OFF for the search unit under RESET
via('VDD', VDD_STRAP, 12.0, 'metal4', 'metal5', turn=True)
wire('VDD', 'metal4', (VDD_STRAP, 12.0), (0.8, 12.0))
via('VDD', 0.8, 12.0, 'metal3', 'metal4')
wire('S_OFF', 'metal5', (8.825, 7.72), (8.825, 12.0))
via('S_OFF', 8.825, 12.0, 'metal4', 'metal5', turn=True)
wire('S_OFF', 'metal4', (8.825, 12.0), (9.2, 12.0), width=0.3)  # least area
via('S_OFF', 9.2, 12.0, 'metal3', 'metal4')
column_start['VDD'] = column_start['S_OFF'] = 12.0

# Trim DAC: two banks mirrored about the axis, INT_RBL's left and INT_REF's right. Rows go in
# pairs that share a row of gate contacts, with each row's source-drain comb outside. A pair
# lists its slots from the axis outwards as (fingers, lower unit, upper unit). A unit wider than
# a row is split over several slots, which LVS merges again. Rows hold four fingers at most, so
# that a bank keeps to its half of the cell with units up to 0.30 um wide and 0.50 um long.
DAC_PAIRS = [(12.52, [(3, 'D3', 'D3'), (1, 'DS', 'D0')]),
             (14.23, [(2, 'D3', 'D2'), (2, 'D1', 'D2')]),
             (15.94, [(4, 'D4', 'D4')]),
             (17.65, [(4, 'D4', 'D4')])]
DAC_INNER = 0.25  # axis to a bank's active
UPPER_ROW, CONTACTS = 0.83, 0.565  # above a pair's base
SPINES = {'RBL': 1.74, 'REF': WIDTH - 1.74}


def dac_unit(unit, side):
    return f'X{unit}_{side}'


# Metal3 columns onto the combs
LANDINGS = {'RBL': {'VDD': 0.8, 'T0_OFF': 1.27, 'T1_OFF': 2.21, 'T4_OFF': 2.705, 'T2_OFF': 3.25, 'T3_OFF': 4.235}}
LANDINGS['REF'] = {name.replace('_OFF', '_ON').replace('VDD', 'S_OFF'): round(WIDTH - x, 3)
                   for name, x in LANDINGS['RBL'].items()}
reach = {}  # highest landing of each column
placed_fingers = {}
for base, slots in DAC_PAIRS:
    contact_y = base + CONTACTS
    for side in ('RBL', 'REF'):
        edge, finger_x, combs = DAC_INNER, set(), {0: [], 1: []}
        for count, *units in slots:
            width = activ_box(dac_unit(next(unit for unit in units if unit), side), count).width()
            left = AXIS - edge - width if side == 'RBL' else AXIS + edge
            edge += width + 0.21  # Act.b
            for row, unit in enumerate(units):
                if not unit:
                    continue
                name = dac_unit(unit, side)
                device = Transistor(name, left, base + row * UPPER_ROW, fingers=count)
                placed_fingers[name] = placed_fingers.get(name, 0) + count
                half = device.length / 2
                for centre in device.gates:
                    if row == 0:
                        box('poly', centre - half, device.top, centre + half, contact_y + 0.15)
                    else:
                        box('poly', centre - half, contact_y - 0.15, centre + half, device.bottom)
                    finger_x.add(round(centre, 3))
                comb_y = (device.bottom - 0.19, device.bottom + 0.02) if row == 0 else (device.top - 0.02, device.top + 0.19)
                combs[row].append([device.drain, device.x[0] - 0.08, device.x[-1] + 0.08, *comb_y])
        for centre in finger_x:
            place(stack('GatPoly', 'Metal1'), centre, contact_y)
        # A via pad is taller than the bar, so it sits on the finger nearest the spine, between
        # stripes, and reaches the spine on metal2. Full-height stripes of units 0.3 um wide
        # leave no room for it anywhere else.
        spine, net = SPINES[side], f'INT_{side}'
        box('metal1', min(finger_x) - 0.145, base + 0.48, max(finger_x) + 0.145, base + 0.65, net)
        nearest = min(finger_x, key=lambda centre: abs(centre - spine))
        via(net, nearest, contact_y, 'metal1', 'metal2')
        wire(net, 'metal2', (nearest, contact_y), (spine, contact_y))
        box('metal2', spine - 0.365, contact_y - 0.1, spine + 0.365, contact_y + 0.1, net)  # least area
        via(net, spine, contact_y, 'metal2', 'metal3')
        for row in (0, 1):
            merged = []
            for comb in sorted(combs[row], key=lambda comb: comb[1]):
                if merged and merged[-1][0] == comb[0]:
                    merged[-1][2] = comb[2]
                else:
                    merged.append(comb)
            for net, x1, x2, y1, y2 in merged:
                box('metal1', x1, y1, x2, y2, net)
                x = LANDINGS[side].get(net)
                if x is not None and x1 - 0.2 <= x <= x2 + 0.2:
                    via(net, x, (y1 + y2) / 2, 'metal1', 'metal3', patches='du'[row])  # clear of the contact row
                    reach[net] = (y1 + y2) / 2
for name, count in placed_fingers.items():
    if count != int(devices[name][2]['ng']):
        raise ValueError(f"{name} has ng={devices[name][2]['ng']} in the schematic and {count} fingers in DAC_PAIRS")
for side in ('RBL', 'REF'):
    for net, x in LANDINGS[side].items():
        wire(net, 'metal3', (x, column_start[net]), (x, reach[net]))
DAC_TOP = DAC_PAIRS[-1][0] + 1.32
for side in ('RBL', 'REF'):
    wire(f'INT_{side}', 'metal3', (SPINES[side], DAC_PAIRS[0][0] + CONTACTS), (SPINES[side], DAC_TOP))

# Tail and input quad. The quad is a common-centroid cross, RBL halves top left and bottom right.
# Sources meet on a TAIL bus between its rows, and each row's gates on a poly strap outside it.
VSS4, VSS5 = DAC_TOP + 0.42, 26.16
INT_TRACK = 26.92  # over the latch NMOS
RBL_X, REF_X = 3.47, WIDTH - 3.47  # input pair of wires
SAE_I_X = (2.89, WIDTH - 2.89)
for y in (VSS4, VSS5):
    rail('VSS', y)
    for x in (1.3, 5.0, 8.7):
        tie('ptap1', x, y)
tail = Transistor('XTAIL', AXIS - activ_box('XTAIL').width() / 2, 20.29)
to_rail(tail, 'VSS', VSS4)
for centre in tail.gates:
    wire('SAE_I', 'poly', (centre, tail.bottom), (centre, 19.96), width=tail.length)
wire('SAE_I', 'poly', (SAE_I_X[0], 19.96), (SAE_I_X[1], 19.96))
for x in SAE_I_X:
    gate_tap('SAE_I', x, 19.96)
    via('SAE_I', x, 19.96, 'metal1', 'metal3')
    wire('SAE_I', 'metal3', (x, 19.96), (x, 27.99))
for x in tail.stripes('TAIL'):
    wire('TAIL', 'metal1', (x, tail.top), (x, 21.55))
wire('TAIL', 'metal1', (tail.stripes('TAIL')[0], 21.55), (tail.stripes('TAIL')[-1], 21.55))

QUAD = {'XIN_REF_B': (2.555, 22.33), 'XIN_RBL_B': (5.105, 22.33), 'XIN_RBL_A': (2.555, 24.115), 'XIN_REF_A': (5.105, 24.115)}
TAIL_BUS, STRAP_LOW, STRAP_HIGH = 23.785, 22.0, 25.57
quad = {name: Transistor(name, x, y) for name, (x, y) in QUAD.items()}
for name, device in quad.items():
    lower = device.bottom < TAIL_BUS
    to_rail(device, 'TAIL', TAIL_BUS)
    strap = STRAP_LOW if lower else STRAP_HIGH
    for centre in device.gates:
        wire(device.gate, 'poly', (centre, device.edge(strap)), (centre, strap), width=device.length)
    wire(device.gate, 'poly', (device.gates[0], strap), (device.gates[-1], strap))
wire('TAIL', 'metal1', (2.705, TAIL_BUS), (7.295, TAIL_BUS), width=0.3)
for x in (4.745, 5.255):  # lower row's inner sources to the tail
    wire('TAIL', 'metal1', (x, 22.33), (x, 21.55))
for net, drains, spine in (('INT_RBL', (3.215, 4.235), SPINES['RBL']), ('INT_REF', (5.765, 6.785), SPINES['REF'])):
    for x in drains:
        via(net, x, 24.7, 'metal1', 'metal2')
    wire(net, 'metal2', (min(drains + (spine,)), 24.7), (max(drains + (spine,)), 24.7))
    via(net, spine, 24.7, 'metal2', 'metal3')
# The lower row's drains cross to the far spine on two tracks that swap at the axis. INT_REF
# swaps on metal2 and INT_RBL bridges it on metal3, so the pair differs only in that bridge.
SPINE_TRACK, DRAIN_TRACK = 23.30, 22.50
BRIDGE = 0.5  # axis to a bridge's via
for net, drains, spine in (('INT_RBL', (5.765, 6.785), SPINES['RBL']), ('INT_REF', (3.215, 4.235), SPINES['REF'])):
    for x in drains:
        via(net, x, DRAIN_TRACK, 'metal1', 'metal2')
    via(net, spine, SPINE_TRACK, 'metal2', 'metal3')
    if net == 'INT_REF':
        wire(net, 'metal2', (min(drains), DRAIN_TRACK), (AXIS, DRAIN_TRACK), (AXIS, SPINE_TRACK), (spine, SPINE_TRACK))
    else:
        drain_end, spine_end = AXIS + BRIDGE, AXIS - BRIDGE
        wire(net, 'metal2', (max(drains), DRAIN_TRACK), (drain_end, DRAIN_TRACK))
        wire(net, 'metal2', (spine_end, SPINE_TRACK), (spine, SPINE_TRACK))
        via(net, drain_end, DRAIN_TRACK, 'metal2', 'metal3')
        via(net, spine_end, SPINE_TRACK, 'metal2', 'metal3')
        wire(net, 'metal3', (drain_end, DRAIN_TRACK), (AXIS, DRAIN_TRACK), (AXIS, SPINE_TRACK), (spine_end, SPINE_TRACK))
for net, x in (('RBL', RBL_X), ('REF', REF_X)):
    gate_tap(net, x, STRAP_HIGH)
    via(net, x, STRAP_HIGH, 'metal1', 'metal3')
# RBL crosses to the lower right half and REF to the lower left on metal4. Both run down to
# the lower jog, so that RBL and REF see the same lengths.
JOGS = {'RBL': 21.59, 'REF': 21.18}
for net, x, x_low in (('RBL', RBL_X, 6.02), ('REF', REF_X, 3.98)):
    wire(net, 'metal3', (x, STRAP_HIGH), (x, JOGS['REF']))
    via(net, x, JOGS[net], 'metal3', 'metal4')
    wire(net, 'metal4', (x, JOGS[net]), (x_low, JOGS[net]))
    via(net, x_low, JOGS[net], 'metal3', 'metal4')
    wire(net, 'metal3', (x_low, JOGS['REF']), (x_low, STRAP_LOW))
    gate_tap(net, x_low, STRAP_LOW)
    via(net, x_low, STRAP_LOW, 'metal1', 'metal3')
for side in ('RBL', 'REF'):
    wire(f'INT_{side}', 'metal3', (SPINES[side], DAC_TOP), (SPINES[side], INT_TRACK))

# StrongARM latch: output buffers, resets, cross-coupled pairs at the axis
GAP_SA, VDD5 = 27.99, 30.13
OUT_TRACK, CROSS_LOW, CROSS_HIGH = 28.50, 28.96, 29.42
rails = VSS5, VDD5
pair('XOB_RBL_N', 'XOB_RBL_P', 0.955, GAP_SA, *rails, tap_right=True)
pair('XLN_RBL', 'XLP_RBL', 4.015, GAP_SA, *rails)
pair('XLN_REF', 'XLP_REF', 5.105, GAP_SA, *rails, tap_right=True)
pair('XOB_REF_N', 'XOB_REF_P', 8.235, GAP_SA, *rails)
resets = [Transistor(name, x, GAP_SA + TAP_OFFSET, drain_first=first) for name, x, first in
          (('XRS_INT_RBL', 1.975, True), ('XRS_OUT_RBL', 2.995, False),
           ('XRS_OUT_REF', 6.195, True), ('XRS_INT_REF', 7.215, False))]
for device in resets:
    to_rail(device, 'VDD', VDD5)
    wire('SAE_I', 'poly', (device.gates[0], device.bottom), (device.gates[0], GAP_SA), width=device.length)
for x, pair_of_resets in zip(SAE_I_X, (resets[:2], resets[2:])):
    wire('SAE_I', 'poly', (pair_of_resets[0].gates[0], GAP_SA), (pair_of_resets[1].gates[0], GAP_SA))
    gate_tap('SAE_I', x, GAP_SA)
    via('SAE_I', x, GAP_SA, 'metal1', 'metal3')
# INT on a track over the NMOS, from the reset drain and the latch source to the spine
for net, reset_x, source_x in (('INT_RBL', 2.125, 4.165), ('INT_REF', 7.875, 5.835)):
    wire(net, 'metal1', (reset_x, GAP_SA + TAP_OFFSET), (reset_x, INT_TRACK))
    for x in (reset_x, source_x):
        via(net, x, INT_TRACK, 'metal1', 'metal2')
    spine = SPINES[net[4:]]
    wire(net, 'metal2', (min(spine, source_x), INT_TRACK), (max(spine, source_x), INT_TRACK))
    via(net, spine, INT_TRACK, 'metal2', 'metal3')
# OUT on a track over the PMOS, from the buffer's gate over the reset drain to the latch drain,
# and across to the other latch gate on metal3 above it. The two crossings sit on two tracks,
# and each vertical runs up to the higher one, so that the pair differs only in the crossing's y.
for net, buffer_x, reset_x, drain_x, gate_x, cross_y in (
        ('OUT_RBL', 1.615, 3.655, 4.745, 5.835, CROSS_LOW), ('OUT_REF', 8.385, 6.345, 5.255, 4.165, CROSS_HIGH)):
    via(net, buffer_x, GAP_SA, 'metal1', 'metal2')
    wire(net, 'metal2', (buffer_x, GAP_SA), (buffer_x, OUT_TRACK), (drain_x, OUT_TRACK))
    for x in (reset_x, drain_x):
        via(net, x, OUT_TRACK, 'metal1', 'metal2')
    wire(net, 'metal1', (drain_x, GAP_SA + TAP_OFFSET), (drain_x, CROSS_HIGH))
    via(net, drain_x, cross_y, 'metal1', 'metal3')
    via(net, gate_x, GAP_SA, 'metal1', 'metal3')
    wire(net, 'metal3', (gate_x, GAP_SA), (gate_x, CROSS_HIGH))
    wire(net, 'metal3', (gate_x, cross_y), (drain_x, cross_y))
# SET and RESET down to the output latch
for net, x_drain, x in (('SET', 1.105, SET_X), ('RESET', 8.895, RESET_X)):
    wire(net, 'metal1', (x_drain, GAP_SA), (x, GAP_SA), width=0.3)
    via(net, x, GAP_SA, 'metal1', 'metal5', turn=True)
    wire(net, 'metal5', (x, GAP_SA), (x, 3.8))
    via(net, x, 3.8, 'metal4', 'metal5', turn=True)
for net, x, tap_x in (('SET', SET_X, 2.195), ('RESET', RESET_X, 7.805)):
    wire(net, 'metal4', (x, 3.8), (tap_x, 3.8), (tap_x, GAP_LATCH))
    via(net, tap_x, GAP_LATCH, 'metal1', 'metal4', patches='xy')
rail('VDD', VDD5)
for x in (2.5, 7.5):
    tie('ntap1', x, VDD5)
wells([(0, 28.01, WIDTH, 33.05)], [(0.7, 28.02, 9.3, 29.82)])

# SAE buffer and switch drivers, PMOS below the taps
GAP_DRIVERS, VSS6 = 33.07, 34.90
rails = VSS6, VDD5
for nmos, x in (('XSAE_N_N', 0.75), ('XSAE_I_N', 2.28), ('XCAL_OFF_N', 3.81), ('XCAL_ON_N', 4.83),
                ('XSMP_OFF_N', 6.31), ('XSMP_ON_N', 7.33)):
    pair(nmos, nmos[:-1] + 'P', x, GAP_DRIVERS, *rails)
for net, x_drain, x_tap in (('SAE_N', 1.41, 2.43), ('CAL_OFF', 4.47, 4.98), ('SMP_OFF', 6.97, 7.48)):
    wire(net, 'metal1', (x_drain, GAP_DRIVERS), (x_tap, GAP_DRIVERS))
via('SAE_I', 2.94, 31.0, 'metal1', 'metal2')
wire('SAE_I', 'metal2', (SAE_I_X[0], 31.0), (SAE_I_X[1], 31.0))
for x in SAE_I_X:
    via('SAE_I', x, 31.0, 'metal2', 'metal3')
    wire('SAE_I', 'metal3', (x, GAP_SA), (x, 31.0))
for net, y, tap_x in (('SMP', 31.45, 6.46), ('CAL', 31.9, 3.96), ('SAE', 32.35, 0.9)):
    box('metal2', 0, y - 0.1, WIDTH, y + 0.1, net)
    label(net, 'metal2', 0.2, y)
    if net == 'SAE':
        via(net, tap_x, GAP_DRIVERS, 'metal1', 'metal2')
        wire(net, 'metal2', (tap_x, y), (tap_x, GAP_DRIVERS))
    else:  # crosses the nearer lines
        via(net, tap_x, GAP_DRIVERS, 'metal1', 'metal3')
        wire(net, 'metal3', (tap_x, y), (tap_x, GAP_DRIVERS))
        via(net, tap_x, y, 'metal2', 'metal3')
wells([], [(0.5, 30.44, 8.5, 33.04)])

# Input switches in one N-well: dummies in the lower row, precharge, SMP and CAL switches above
SWITCH_TAPS_LOW, SWITCH_TAPS_MID, SWITCH_TAPS_HIGH = 35.47, 36.59, 38.28
SMP_COLUMN = 7.25  # SMP_OFF up to its switch
TRACK_LOW, TRACK_HIGH, VREF_Y, VDD7 = 35.95, 37.37, 37.87, 38.85
TOP = VDD7 + 0.5
rail('VSS', VSS6)
rail('VDD', VDD7)
for x in (1.3, 5.0, 8.7):
    tie('ptap1', x, VSS6)
for x in (2.5, 7.5):
    tie('ntap1', x, VDD7)
lower = {name: Transistor(name, x, 35.80, drain_first=True) for name, x in
         (('XSMP_DUM_RBL', 1.575), ('XCAL_DUM_RBL', 2.655), ('XCAL_DUM_REF', 6.475), ('XSMP_DUM_REF', 7.555))}
upper = {name: Transistor(name, x, 37.12, drain_first=first) for name, x, first in
         (('XPRE', 2.555, False), ('XSMP_RBL', 3.575, True), ('XCAL', 4.595, False), ('XSMP', 5.615, False),
          ('XPRE_REF', 6.635, True), ('XSMP_DUM_VREF', 8.1, False))}
# Gate taps: (device, tap x or None for the gate's, tap row)
for name, x, y in (('XSMP_DUM_RBL', None, SWITCH_TAPS_LOW), ('XCAL_DUM_RBL', None, SWITCH_TAPS_LOW),
                   ('XCAL_DUM_REF', None, SWITCH_TAPS_LOW), ('XSMP_DUM_REF', None, SWITCH_TAPS_LOW),
                   ('XCAL', None, SWITCH_TAPS_MID), ('XSMP', SMP_COLUMN, SWITCH_TAPS_MID), ('XSMP_DUM_VREF', 7.99, SWITCH_TAPS_MID),
                   ('XPRE', 3.215, SWITCH_TAPS_HIGH), ('XSMP_RBL', 3.725, SWITCH_TAPS_HIGH), ('XPRE_REF', 6.785, SWITCH_TAPS_HIGH)):
    device = lower.get(name) or upper[name]
    centre = device.gates[0]
    x = centre if x is None else x
    wire(device.gate, 'poly', (centre, device.edge(y)), (centre, y), width=device.length)
    box('poly', min(centre, x), y - 0.15, max(centre, x), y + 0.15)
    gate_tap(device.gate, x, y)
for device in upper.values():
    to_rail(device, 'VDD', VDD7)
    for x in device.stripes('VREF'):
        wire('VREF', 'metal1', (x, device.top), (x, VREF_Y))
        via('VREF', x, VREF_Y, 'metal1', 'metal2')
wire('VDD', 'metal1', (3.725, SWITCH_TAPS_HIGH), (3.725, VDD7))
wire('VDD', 'metal1', (6.785, SWITCH_TAPS_HIGH), (6.785, VDD7))
wire('VSS', 'metal1', (lower['XSMP_DUM_RBL'].gates[0], SWITCH_TAPS_LOW), (lower['XSMP_DUM_RBL'].gates[0], VSS6))
for net, y, rows in (('RBL', TRACK_LOW, lower), ('REF', TRACK_LOW, lower), ('RBL', TRACK_HIGH, upper), ('REF', TRACK_HIGH, upper)):
    stripes = [x for device in rows.values() for x in device.stripes(net)]
    for x in stripes:
        via(net, x, y, 'metal1', 'metal2')
        box('metal1', x - 0.15, y - 0.15, x + 0.15, y + 0.15, net)  # dummy stripes under the least area
    pin_x = RBL_X if net == 'RBL' else REF_X
    wire(net, 'metal2', (min(stripes + [pin_x]), y), (max(stripes + [pin_x]), y))
    via(net, pin_x, y, 'metal2', 'metal5', patches='yy', turn=True)
for net, y in (('VREF', VREF_Y), ('PRE_B', SWITCH_TAPS_HIGH)):
    box('metal2', 0, y - 0.1, WIDTH, y + 0.1, net)
    label(net, 'metal2', 0.2, y)
via('PRE_B', 3.215, SWITCH_TAPS_HIGH, 'metal1', 'metal2')
# Switch gates from the drivers. SMP_OFF rises at SMP_COLUMN, where REF couples to it as much
# as to SMP_ON, so that the switch and its dummy kick REF by the same charge.
for net, x, column, patch in (('SMP_OFF', 6.97, SMP_COLUMN, 'x'), ('SMP_ON', 7.99, 7.99, 'r')):
    wire(net, 'metal1', (x, GAP_DRIVERS + TAP_OFFSET), (x, 34.0))
    via(net, x, 34.0, 'metal1', 'metal3')
    wire(net, 'metal3', (x, 34.0), (column, 34.0), (column, SWITCH_TAPS_MID))
    via(net, column, SWITCH_TAPS_MID, 'metal1', 'metal3', patches=patch, turn=True)
via('SMP_ON', 7.99, SWITCH_TAPS_LOW, 'metal1', 'metal3', turn=True)
# CAL_OFF and CAL_ON rise on the axis, one over the other, so that each couples to RBL as to
# REF. CAL_ON joins its dummies below the VSS rail, away from the input tracks, and CAL_OFF runs
# on up between the tracks to CAL_TOP, which sets its coupling to RBL and REF equal to CAL_ON's.
CAL_ON_Y, CAL_TOP = 34.55, 37.8
wire('CAL_OFF', 'metal1', (4.47, GAP_DRIVERS + TAP_OFFSET), (4.47, 34.0))
via('CAL_OFF', 4.47, 34.0, 'metal1', 'metal3', patches='l')
wire('CAL_OFF', 'metal3', (4.47, 34.0), (AXIS, 34.0), (AXIS, CAL_TOP))
via('CAL_OFF', AXIS, SWITCH_TAPS_MID, 'metal1', 'metal3', turn=True)
wire('CAL_ON', 'metal1', (5.49, GAP_DRIVERS + TAP_OFFSET), (5.49, 34.0))
via('CAL_ON', 5.49, 34.0, 'metal1', 'metal2')
wire('CAL_ON', 'metal2', (5.49, 34.0), (AXIS, 34.0), (AXIS, CAL_ON_Y))
cal_dummies = [lower['XCAL_DUM_RBL'].gates[0], lower['XCAL_DUM_REF'].gates[0]]
for x in cal_dummies:
    via('CAL_ON', x, SWITCH_TAPS_LOW, 'metal1', 'metal2')
    wire('CAL_ON', 'metal2', (x, SWITCH_TAPS_LOW), (x, CAL_ON_Y))
wire('CAL_ON', 'metal2', (cal_dummies[0], CAL_ON_Y), (cal_dummies[1], CAL_ON_Y))
wells([(0, 35.31, WIDTH, TOP)], [(1.3, 35.50, 9.3, 37.92)])

# RBL and REF from the top edge
for net, x in (('RBL', RBL_X), ('REF', REF_X)):
    wire(net, 'metal5', (x, 29.0), (x, TOP - 0.1))
    via(net, x, 29.0, 'metal3', 'metal5')
    wire(net, 'metal3', (x, 29.0), (x, STRAP_HIGH))
    label(net, 'metal5', x, TOP - 0.15)

# Power straps
for net, x, rails_here in (('VDD', VDD_STRAP, (VDD0, VDD2, VDD5, VDD7)),
                           ('VSS', VSS_STRAP, (VSS1, VSS3, VSS4, VSS5, VSS6))):
    wire(net, 'metal5', (x, 0.1), (x, VDD7))
    for y in rails_here:  # patches clear of the DAC's top landing and of PRE_B
        via(net, x, y, 'metal1', 'metal5', patches={VSS4: 'uuu', VDD7: 'rrr'}.get(y, 'yyy'), turn=True)

label('VDD', 'metal1', 5.0, VDD0)
label('VSS', 'metal1', 5.0, VSS1)

layout.write(output)
