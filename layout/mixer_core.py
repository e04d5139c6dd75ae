# Layout of mixer_core from the kit's PCells; run by `make layout` in klayout -zz
import os

import klayout.db as db

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = 'sg13g2'
top = layout.create_cell('mixer_core')

LAYER = {'Activ': (1, 0), 'GatPoly': (5, 0), 'Cont': (6, 0), 'pSD': (14, 0), 'NWell': (31, 0),
         'Metal1': (8, 0), 'Via1': (19, 0), 'Metal2': (10, 0), 'Via2': (29, 0), 'Metal3': (30, 0),
         'Via3': (49, 0), 'Metal4': (50, 0), 'Via4': (66, 0), 'Metal5': (67, 0),
         'TopVia1': (125, 0), 'TopMetal1': (126, 0)}
METALS = ['Metal1', 'Metal2', 'Metal3', 'Metal4', 'Metal5', 'TopMetal1']
VIAS = ['Via1', 'Via2', 'Via3', 'Via4', 'TopVia1']


# drawing helpers

def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*LAYER[layer])).insert(db.DBox(x1, y1, x2, y2))


def wire(cell, layer, points, width=0.3):
    half = width / 2
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        box(cell, layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)


def via(cell, x, y, lower, upper, columns=1, rows=1):
    for level in range(METALS.index(lower), METALS.index(upper)):
        name = VIAS[level]
        size, pitch = (0.42, 0.84) if name == 'TopVia1' else (0.19, 0.41)
        span_x, span_y = size + (columns - 1) * pitch, size + (rows - 1) * pitch
        for i in range(columns):
            for j in range(rows):
                vx, vy = x - span_x / 2 + i * pitch, y - span_y / 2 + j * pitch
                box(cell, name, vx, vy, vx + size, vy + size)
        if name == 'TopVia1':
            pads = ((METALS[level], 0.1, 0.62), (METALS[level + 1], 0.42, 1.64))
        else:
            pads = ((METALS[level], 0.05, 0.39), (METALS[level + 1], 0.05, 0.39))
        for metal, margin, least in pads:
            half_x, half_y = max(span_x + 2 * margin, least) / 2, max(span_y + 2 * margin, least) / 2
            box(cell, metal, x - half_x, y - half_y, x + half_x, y + half_y)


def device(cell, name, x, y, rotation=0, **params):
    variant = layout.create_cell(name, 'SG13_dev', params)
    cell.insert(db.DCellInstArray(variant.cell_index(), db.DCplxTrans(1, rotation, False, x, y)))


def label(text, layer, x, y):
    top.shapes(layout.layer(LAYER[layer][0], 25)).insert(db.DText(text, x, y))


def ring_tie(cell, bars, bottom):
    # The npn13G2 ring is a substrate tie once it carries contacts: a column on each side bar.
    for bar in bars:
        for step in range(12):
            box(cell, 'Cont', bar - 0.08, bottom + step * 0.5, bar + 0.08, bottom + step * 0.5 + 0.16)
        box(cell, 'Metal1', bar - 0.15, bottom - 0.05, bar + 0.15, bottom + 5.71)


def npn(cell, x, y, rotation=0, nx=1):
    device(cell, 'npn13G2', x, y, rotation, Nx=nx)
    spread = 1.85 * (nx - 1)
    if rotation == 180:
        ring_tie(cell, (x - spread - 2.9, x + 2.9), y - 3.0)
    else:
        ring_tie(cell, (x - 2.9, x + spread + 2.9), y - 2.6)


def mos(cell, kind, x, y, w, l, fingers):
    # MOS from the kit's PCell, with a poly strap and contacts over the gates.
    # Returns the stripe centres (sources even, drains odd), the finger height and the strap level.
    device(cell, kind, x, y, w=f'{w}u', l=f'{l}u', ng=fingers)
    height = int(w / fingers / 0.005 + 1e-6) * 0.005
    pitch = l + 0.38
    first, last = x + 0.34, x + 0.34 + (fingers - 1) * pitch + l
    box(cell, 'GatPoly', first - 0.1, y + height + 0.18, last + 0.1, y + height + 0.5)
    for finger in range(fingers):
        centre = first + finger * pitch + l / 2
        box(cell, 'Cont', centre - 0.08, y + height + 0.26, centre + 0.08, y + height + 0.42)
    box(cell, 'Metal1', first - 0.1, y + height + 0.21, last + 0.1, y + height + 0.47)
    stripes = [x + 0.15 + j * pitch for j in range(fingers + 1)]
    return stripes, height, y + height + 0.34


def resistor(cell, x, y, w, l, rotation=0):
    device(cell, 'rppd', x, y, rotation, w=f'{w}u', l=f'{l}u', b=0)


PITCH = 0.8


def bank(x, y, count, length, first_link='top'):
    # Series string of 0.5 um rppd segments that share their implant and salicide blocks.
    for index in range(count):
        resistor(top, x + PITCH * index, y, 0.5, length)
    for index in range(count - 1):
        left = x + 0.02 + PITCH * index
        upper = (index % 2 == 0) == (first_link == 'top')
        level = y + length + 0.13 if upper else y - 0.43
        box(top, 'Metal1', left, level, left + PITCH + 0.46, level + 0.3)


def capacitor(cell, x, y, side):
    device(cell, 'cmim', x, y, w=f'{side}u', l=f'{side}u')


def top_plate(cell, x, edge, direction, lower='Metal3'):
    # TopMetal1 tab from a MIM's top plate out past its Metal5 plate, down a TopVia1 onto an island.
    # Returns the island's centre, where a stack reaches the routing metals.
    inner, reach = edge - direction * 1.2, edge + direction * 1.855
    box(cell, 'TopMetal1', x - 0.82, min(inner, reach), x + 0.82, max(inner, reach))
    centre = edge + direction * 1.2
    box(cell, 'Metal5', x - 0.55, centre - 0.35, x + 0.55, centre + 0.35)
    box(cell, 'TopVia1', x - 0.21, centre - 0.21, x + 0.21, centre + 0.21)
    via(cell, x, centre, lower, 'Metal5')
    return centre


# LO branch: one quad transistor under its polyphase stages
# Drawn once and placed four times, mirrored on the right, so that every phase sees the same
# devices and wires. x = 0 is the quad base, positive x points towards the differential axis.
branch = layout.create_cell('lo_branch')
npn(branch, 0, 0, rotation=180)

box(branch, 'Metal1', -0.3, 1.02, 0.3, 5.2)
box(branch, 'Metal1', 0, 3.97, 1.48, 4.27)
via(branch, 0, 5.0, 'Metal1', 'Metal3')
wire(branch, 'Metal3', [(0, 5.0), (0, 15.02)])

box(branch, 'Metal1', -0.35, -4.45, 0.35, -1.01)
via(branch, 0, -4.25, 'Metal1', 'Metal3', columns=2)

# base bias, two segments of 9.5 um in series
resistor(branch, 1.0, 4.4, 0.5, 9.5)
resistor(branch, 1.8, 4.4, 0.5, 9.5)
box(branch, 'Metal1', 1.02, 14.03, 2.28, 14.33)
via(branch, 2.05, 4.12, 'Metal1', 'Metal2')

# stage two
capacitor(branch, -2.075, 15.3, 4.15)
resistor(branch, -4.4, 15.3, 1, 2.1)
via(branch, -3.9, 15.02, 'Metal1', 'Metal2')
wire(branch, 'Metal2', [(-3.9, 15.02), (0, 15.02)])
via(branch, 0, 15.02, 'Metal2', 'Metal5')
top_plate(branch, 0, 19.45, 1)

# stage one
capacitor(branch, -2.475, 23.0, 4.95)
resistor(branch, -4.4, 18.5, 1, 2.1)
box(branch, 'Metal1', -4.38, 17.53, -3.42, 18.37)
via(branch, -3.9, 17.95, 'Metal1', 'Metal5')
box(branch, 'Metal5', -4.3, 17.7, -3.0, 22.8)
via(branch, -3.9, 20.88, 'Metal1', 'Metal3')
top_plate(branch, 0, 27.95, 1)

PHASES = {'lo0': -12.9, 'lo90': -4.3, 'lo270': 4.3, 'lo180': 12.9}
for phase, x in PHASES.items():
    mirrored = x > 0
    top.insert(db.DCellInstArray(branch.cell_index(), db.DCplxTrans(1, 180 if mirrored else 0, mirrored, x, 0)))


def inward(phase, offset):
    x = PHASES[phase]
    return x - offset if x > 0 else x + offset


# quad dummies, every terminal on the substrate
for x in (-21.5, 21.5):
    npn(top, x, 0, rotation=180)
    box(top, 'Metal1', x - 0.35, -1.26, x + 0.35, 1.26)
    box(top, 'Metal1', x - 0.35, -0.15, x + 2.9, 0.15)
    box(top, 'Metal1', x - 2.9, -0.15, x + 0.35, 0.15)

# ring ties joined along the quad row
centres = [-21.5, *PHASES.values(), 21.5]
for left, right in zip(centres, centres[1:]):
    box(top, 'Metal1', left + 2.9, 1.8, right - 2.9, 2.2)

# X: quad emitters
box(top, 'Metal2', -13.825, -0.4, 13.825, 0.4)
via(top, 0, 0, 'Metal2', 'Metal3', columns=2, rows=2)

# quad base bias line
VBIAS_Y = 4.12
wire(top, 'Metal2', [(inward('lo0', 2.05), VBIAS_Y), (26.0, VBIAS_Y)])

# stage-two cross links: each branch takes the next phase's middle node
TRACK_A, TRACK_B, TRACK_C = 18.6, 19.2, 19.8
for near, far in (('lo90', 'lo0'), ('lo270', 'lo180')):
    hub, island = inward(near, -3.9), PHASES[far]
    wire(top, 'Metal3', [(hub, 17.95), (hub, TRACK_A)])
    via(top, hub, TRACK_A, 'Metal3', 'Metal4')
    wire(top, 'Metal4', [(hub, TRACK_A), (island, TRACK_A)])
    via(top, island, TRACK_A, 'Metal3', 'Metal4')
    wire(top, 'Metal3', [(island, TRACK_A), (island, 20.65)])

hub = inward('lo0', -3.9)
wire(top, 'Metal3', [(hub, 17.95), (hub, TRACK_B)])
via(top, hub, TRACK_B, 'Metal3', 'Metal4')
wire(top, 'Metal4', [(hub, TRACK_B), (0, TRACK_B), (0, TRACK_C), (PHASES['lo270'], TRACK_C)])
via(top, PHASES['lo270'], TRACK_C, 'Metal3', 'Metal4')
wire(top, 'Metal3', [(PHASES['lo270'], TRACK_C), (PHASES['lo270'], 20.65)])

# the crossing, on Metal3 for the second of the pair
hub = inward('lo180', -3.9)
wire(top, 'Metal3', [(hub, 17.95), (hub, TRACK_B)])
via(top, hub, TRACK_B, 'Metal3', 'Metal4')
wire(top, 'Metal4', [(hub, TRACK_B), (0.8, TRACK_B)])
via(top, 0.8, TRACK_B, 'Metal3', 'Metal4')
wire(top, 'Metal3', [(0.8, TRACK_B), (-0.8, TRACK_B), (-0.8, TRACK_C)])
via(top, -0.8, TRACK_C, 'Metal3', 'Metal4')
wire(top, 'Metal4', [(-0.8, TRACK_C), (PHASES['lo90'], TRACK_C)])
via(top, PHASES['lo90'], TRACK_C, 'Metal3', 'Metal4')
wire(top, 'Metal3', [(PHASES['lo90'], TRACK_C), (PHASES['lo90'], 20.65)])

# stage-one inputs: each side feeds its own resistors and one capacitor of the other side
INPUT_A, INPUT_B = 30.8, 30.2
for phases, cross, bridge in ((('lo0', 'lo90'), 'lo270', None), (('lo180', 'lo270'), 'lo90', 0.8)):
    for phase in phases:
        x = inward(phase, -3.9)
        wire(top, 'Metal3', [(x, 20.88), (x, INPUT_A)])
        via(top, x, INPUT_A, 'Metal3', 'Metal4')
    own = PHASES[phases[0]]
    wire(top, 'Metal3', [(own, 29.15), (own, INPUT_A)])
    via(top, own, INPUT_A, 'Metal3', 'Metal4')
    outer = inward(phases[0], -3.9)
    target = PHASES[cross]
    if bridge is None:
        wire(top, 'Metal4', [(outer, INPUT_A), (0, INPUT_A), (0, INPUT_B), (target, INPUT_B)])
    else:
        wire(top, 'Metal4', [(outer, INPUT_A), (bridge, INPUT_A)])
        via(top, bridge, INPUT_A, 'Metal3', 'Metal4')
        wire(top, 'Metal3', [(bridge, INPUT_A), (-bridge, INPUT_A), (-bridge, INPUT_B)])
        via(top, -bridge, INPUT_B, 'Metal3', 'Metal4')
        wire(top, 'Metal4', [(-bridge, INPUT_B), (target, INPUT_B)])
    via(top, target, INPUT_B, 'Metal3', 'Metal4')
    wire(top, 'Metal3', [(target, INPUT_B), (target, 29.15)])

# input coupling
for phase, port in (('lo90', 'lo_p'), ('lo270', 'lo_n')):
    x = inward(phase, -3.9)
    capacitor(top, x - 7.0, 32.4, 14)
    via(top, x, 32.1, 'Metal4', 'Metal5', columns=3)
    wire(top, 'Metal4', [(x, 32.1), (x, INPUT_A)])
    label(port, 'TopMetal1', x, 39.4)

# IF: outer pair on if_p, inner pair on if_n
# The inner risers are longer by half the pitch difference, so that both nets carry the same
# length from their two collectors to their port.
EDGE = 26.0
IF_P, IF_N = -5.0, -9.3
for phase, level in (('lo0', IF_P), ('lo180', IF_P), ('lo90', IF_N), ('lo270', IF_N)):
    x = PHASES[phase]
    wire(top, 'Metal3', [(x, -4.25), (x, level)], 0.5)
    via(top, x, level, 'Metal2', 'Metal3', columns=2)
wire(top, 'Metal2', [(-EDGE, IF_P), (PHASES['lo180'], IF_P)], 0.5)
wire(top, 'Metal2', [(PHASES['lo90'], IF_N), (EDGE, IF_N)], 0.5)
label('if_p', 'Metal2', -EDGE + 0.3, IF_P)
label('if_n', 'Metal2', EDGE - 0.3, IF_N)
span = {IF_P: PHASES['lo180'] + EDGE, IF_N: EDGE - PHASES['lo90']}
risers = {IF_P: 2 * (4.25 + IF_P), IF_N: 2 * (4.25 + IF_N)}
print(f'collectors to port: if_p {span[IF_P] - risers[IF_P]:.2f} um, if_n {span[IF_N] - risers[IF_N]:.2f} um')


# transconductor row: replica and mirror sink on either side of the transconductor
ROW = -27.5
ROW_X = {'xqref': -19.5, 'xqcas': -10.0, 'xqgm': 0.0, 'xqsink': 10.0, 'xqrep': 19.5}
for name, x in ROW_X.items():
    npn(top, x - 0.925 if name == 'xqgm' else x, ROW, nx=2 if name == 'xqgm' else 1)
for left, right in zip(ROW_X.values(), list(ROW_X.values())[1:]):
    box(top, 'Metal1', left + (3.825 if left == 0 else 2.9), -25.0, right - (3.825 if right == 0 else 2.9), -24.6)
for name in ('xqref', 'xqrep'):
    x = ROW_X[name]
    box(top, 'Metal1', x + 0.6, ROW - 1.26, x + 0.9, ROW + 1.25)


def emitter_down(x, bottom, columns=1):
    via(top, x, ROW, 'Metal2', 'Metal3', columns=columns)
    wire(top, 'Metal3', [(x, ROW), (x, bottom)])


def collector_up(x, height, upper):
    box(top, 'Metal1', x - 0.3, ROW + 1.01, x + 0.3, height + 0.2)
    via(top, x, height, 'Metal1', upper)


def base_down(x, depth, upper):
    box(top, 'Metal1', x - 0.15, depth - 0.2, x + 0.15, ROW - 1.02)
    via(top, x, depth, 'Metal1', upper)


# X down to the transconductor collector
wire(top, 'Metal3', [(0, 0), (0, ROW + 1.24)], 0.8)
via(top, 0, ROW + 1.24, 'Metal1', 'Metal3', columns=3)

# emitter degeneration and its RF short
resistor(top, -5.0, -33.74, 10, 1.13)
emitter_down(0, -32.33, columns=3)
via(top, 0, -32.33, 'Metal1', 'Metal3', columns=3)
CEGM_TOP = -37.5
capacitor(top, -26.4, CEGM_TOP - 36, 36)
wire(top, 'Metal3', [(0, -32.33), (2.5, -32.33), (2.5, -35.0), (7.0, -35.0)])
wire(top, 'Metal3', [(7.0, -35.0), (7.0, top_plate(top, 7.0, CEGM_TOP, 1))])
for x in (-4.0, -2.0):
    via(top, x, -34.02, 'Metal1', 'Metal5')
box(top, 'Metal5', -4.5, CEGM_TOP - 0.7, -1.5, -33.8)
label('emit', 'Metal5', -8.4, CEGM_TOP - 36.3)

# mirror sink and its emitter resistor
resistor(top, 5.9, -35.21, 10, 2.6)
emitter_down(10.0, -32.33)
via(top, 10.0, -32.33, 'Metal1', 'Metal3')
via(top, 12.9, -35.49, 'Metal1', 'Metal3')
wire(top, 'Metal3', [(12.9, -35.49), (12.9, -29.5)])
via(top, 12.9, -29.5, 'Metal1', 'Metal3')

# bias reference diode and its emitter resistor
resistor(top, -20.0, -33.2, 0.5, 5.6, rotation=90)
emitter_down(-19.5, -32.95)
via(top, -19.72, -32.95, 'Metal1', 'Metal3')

# mirror sink to its cascode, over the transconductor on Metal4
CSINK = -22.0
collector_up(10.0, CSINK, 'Metal4')
emitter_down(-10.0, CSINK)
via(top, -10.0, CSINK, 'Metal3', 'Metal4')
wire(top, 'Metal4', [(-10.0, CSINK), (10.0, CSINK)])

# PMOS mirror: reference diode, bleed and replica feed
PMOS_Y = -19.0
reference, height_ref, gate_ref = mos(top, 'pmos', -25.6, PMOS_Y, 28, 0.2, 6)
bleed, height_bleed, gate_bleed = mos(top, 'pmos', -21.0, PMOS_Y, 40, 0.2, 8)
feed, height_feed, gate_feed = mos(top, 'pmos', -15.2, PMOS_Y, 1.6, 0.2, 1)
box(top, 'NWell', -25.91, PMOS_Y - 2.84, -14.01, PMOS_Y + 5.31)
device(top, 'ntap1', -25.4, PMOS_Y - 2.6, w='10.8u', l='1u')
for x in reference[::2] + bleed[::2] + feed[::2]:
    box(top, 'Metal1', x - 0.08, PMOS_Y - 0.9, x + 0.08, PMOS_Y)
box(top, 'Metal1', -25.6, PMOS_Y - 1.2, -14.32, PMOS_Y - 0.9)
box(top, 'Metal1', -25.3, PMOS_Y - 2.45, -14.6, PMOS_Y - 1.0)
PGATE = -12.8
wire(top, 'Metal2', [(-25.0, PGATE), (-10.0, PGATE)])
for stripes, height, strap in ((reference, height_ref, gate_ref), (bleed, height_bleed, gate_bleed),
                               (feed, height_feed, gate_feed)):
    x = (stripes[0] + stripes[1]) / 2
    via(top, x, strap + 0.1, 'Metal1', 'Metal2')
    wire(top, 'Metal2', [(x, strap + 0.1), (x, PGATE)])
for stripes, level in ((reference, PMOS_Y + 2.3), (bleed, PMOS_Y + 2.5), (feed, PMOS_Y + 0.8)):
    for x in stripes[1::2]:
        via(top, x, level, 'Metal1', 'Metal2')
    wire(top, 'Metal2', [(stripes[1], level), (stripes[-2], level)])
wire(top, 'Metal2', [(reference[1], PMOS_Y + 2.3), (reference[1], PGATE)])
collector_up(-10.0, -23.2, 'Metal2')
wire(top, 'Metal2', [(-10.0, -23.2), (-10.0, PGATE)])

# bleed resistor: keeps the PMOS drain capacitance off X
resistor(top, -1.2, -13.0, 2, 1.8, rotation=90)
box(top, 'Metal1', -1.07, -12.15, 0.2, -11.85)
via(top, 0, -12.0, 'Metal1', 'Metal3')
via(top, bleed[-2], PMOS_Y + 2.5, 'Metal2', 'Metal3')
wire(top, 'Metal3', [(bleed[-2], PMOS_Y + 2.5), (-3.28, PMOS_Y + 2.5), (-3.28, -12.0)])
via(top, -3.28, -12.0, 'Metal1', 'Metal3')

# input high-pass: rf on the top plate, base on the bottom plate, shunt arm to ib
capacitor(top, 2.0, -20.5, 6)
base_down(-1.6, -30.9, 'Metal5')
wire(top, 'Metal5', [(-1.6, -30.9), (-1.6, -17.5), (1.8, -17.5)], 0.6)
top_plate(top, 5.0, -14.5, 1, lower='Metal5')
label('rf', 'TopMetal1', 5.0, -17.5)
resistor(top, 11.5, -22.8, 0.5, 0.95)
via(top, 11.75, -21.57, 'Metal1', 'Metal5')
wire(top, 'Metal5', [(11.75, -21.57), (11.75, -18.0), (8.3, -18.0)], 0.6)


# bias lines along the edges: vbias on Metal3 at both sides, ib on Metal3 at the right
RAIL_VBIAS, RAIL_IB = 26.6, 25.9
wire(top, 'Metal2', [(-RAIL_VBIAS, VBIAS_Y), (RAIL_VBIAS, VBIAS_Y)])
for x in (-RAIL_VBIAS, RAIL_VBIAS):
    via(top, x, VBIAS_Y, 'Metal2', 'Metal3')
wire(top, 'Metal3', [(-RAIL_VBIAS, VBIAS_Y), (-RAIL_VBIAS, -77.0)])
wire(top, 'Metal3', [(RAIL_VBIAS, VBIAS_Y), (RAIL_VBIAS, -23.2)])
wire(top, 'Metal3', [(RAIL_IB, -23.2), (RAIL_IB, -76.0)])
label('ib', 'Metal3', RAIL_IB, -50.0)

base_down(-10.0, -31.0, 'Metal4')
wire(top, 'Metal4', [(-10.0, -31.0), (-RAIL_VBIAS, -31.0)])
via(top, -RAIL_VBIAS, -31.0, 'Metal3', 'Metal4')
via(top, feed[1], PMOS_Y + 0.8, 'Metal2', 'Metal3')
wire(top, 'Metal3', [(feed[1], PMOS_Y + 0.8), (-RAIL_VBIAS, PMOS_Y + 0.8)])
collector_up(19.5, -23.2, 'Metal2')
wire(top, 'Metal2', [(19.5, -23.2), (RAIL_VBIAS, -23.2)])
via(top, RAIL_VBIAS, -23.2, 'Metal2', 'Metal3')

IB = -23.2
collector_up(-19.5, IB, 'Metal4')
wire(top, 'Metal4', [(-19.5, IB), (RAIL_IB, IB)])
via(top, RAIL_IB, IB, 'Metal3', 'Metal4')
via(top, 11.75, -22.95, 'Metal1', 'Metal4')
base_down(10.0, -31.0, 'Metal2')
wire(top, 'Metal2', [(10.0, -31.0), (RAIL_IB, -31.0)])
via(top, RAIL_IB, -31.0, 'Metal2', 'Metal3')

# ib drain: eleven segments of 35 um beside the degeneration capacitor
SINK_X, SINK_Y = 15.0, -71.81
bank(SINK_X, SINK_Y, 11, 35)
via(top, SINK_X + 8.25, SINK_Y + 35.28, 'Metal1', 'Metal3')
wire(top, 'Metal3', [(SINK_X + 8.25, SINK_Y + 35.28), (RAIL_IB, SINK_Y + 35.28)])

# supply pin on the PMOS source bar
box(top, 'Metal1', -26.9, PMOS_Y - 1.2, -25.6, PMOS_Y - 0.9)
label('vcc', 'Metal1', -26.7, PMOS_Y - 1.05)

# ib and vbias decoupling, with the replica resistor and its switch under the ib capacitor
# The two capacitors fill the core's width. The 1.8 um between them is about the least that
# keeps their TopMetal1 plates, which overhang the MIM, 1.64 um apart (TM1.b).
CAP_Y = -76.8
VBIAS_CAP, IB_CAP = 26, 25
capacitor(top, -26.4, CAP_Y - VBIAS_CAP, VBIAS_CAP)
capacitor(top, 1.4, CAP_Y - IB_CAP, IB_CAP)
vbias_island = top_plate(top, -20.0, CAP_Y, 1)
wire(top, 'Metal3', [(-20.0, vbias_island), (-RAIL_VBIAS, vbias_island), (-RAIL_VBIAS, -77.0)])
ib_island = top_plate(top, 14.0, CAP_Y, 1)
wire(top, 'Metal3', [(14.0, ib_island), (RAIL_IB, ib_island), (RAIL_IB, -76.0)])

# quad bias replica: emitter resistor and the switch that opens it at pd
bank(16.0, CAP_Y - 23.92, 2, 22.5, first_link='bottom')
emitter_down(19.5, CAP_Y + 2.2)
via(top, 19.5, CAP_Y + 2.2, 'Metal3', 'Metal4')
wire(top, 'Metal4', [(19.5, CAP_Y + 2.2), (19.5, CAP_Y - 0.2)])
via(top, 19.5, CAP_Y - 0.2, 'Metal3', 'Metal4')
wire(top, 'Metal3', [(19.5, CAP_Y - 0.2), (17.05, CAP_Y - 0.2), (17.05, CAP_Y - 1.14)])
via(top, 17.05, CAP_Y - 1.14, 'Metal1', 'Metal3')
switch, height_switch, gate_switch = mos(top, 'nmos', 21.0, CAP_Y - 8.0, 4, 0.5, 1)
via(top, 16.25, CAP_Y - 1.14, 'Metal1', 'Metal2')
wire(top, 'Metal2', [(16.25, CAP_Y - 1.14), (16.25, CAP_Y - 6.0), (switch[1], CAP_Y - 6.0)])
via(top, switch[1], CAP_Y - 6.0, 'Metal1', 'Metal2')
device(top, 'ptap1', 20.5, CAP_Y - 11.0, w='2u', l='1u')
box(top, 'Metal1', switch[0] - 0.08, CAP_Y - 10.5, switch[0] + 0.08, CAP_Y - 8.0)

# switch gate filter: 190 um from ib under its own capacitor, below the vbias capacitor
# The capacitor's bottom plate is gnd, so it screens the string from the lines above.
FILTER_X, FILTER_Y = -22.4, CAP_Y - VBIAS_CAP - 15.8
capacitor(top, FILTER_X, FILTER_Y, 14)
bank(FILTER_X + 1.55, FILTER_Y + 0.4, 14, 13.575)
RSWG_Y = top_plate(top, FILTER_X + 1.8, FILTER_Y, -1)
via(top, FILTER_X + 1.8, FILTER_Y + 0.12, 'Metal1', 'Metal3')
wire(top, 'Metal3', [(FILTER_X + 1.8, FILTER_Y + 0.12), (FILTER_X + 1.8, RSWG_Y), (24.2, RSWG_Y),
                     (24.2, gate_switch + 0.1), (21.3, gate_switch + 0.1)])
via(top, 21.3, gate_switch + 0.1, 'Metal1', 'Metal3')
ib_tap = top_plate(top, 3.8, CAP_Y - IB_CAP, -1)
via(top, FILTER_X + 12.2, FILTER_Y + 0.12, 'Metal1', 'Metal3')
wire(top, 'Metal3', [(3.8, ib_tap), (3.8, FILTER_Y + 0.12), (FILTER_X + 12.2, FILTER_Y + 0.12)])

# ground: substrate tie along the bottom edge, plates and resistor ends on Metal2
GND_Y = FILTER_Y - 2.9
device(top, 'ptap1', -26.0, GND_Y - 0.5, w='52u', l='1u')
label('gnd', 'Metal1', -20.0, GND_Y)
wire(top, 'Metal2', [(-26.0, GND_Y), (26.0, GND_Y)], 0.6)
for x in range(-24, 27, 8):
    via(top, x, GND_Y, 'Metal1', 'Metal2', columns=2)
for x, y in ((-24.6, CAP_Y - VBIAS_CAP - 0.3), (6.0, CAP_Y - IB_CAP - 0.3), (FILTER_X + 8.0, FILTER_Y - 0.3)):
    via(top, x, y, 'Metal2', 'Metal5', columns=3)
    wire(top, 'Metal2', [(x, y), (x, GND_Y)], 0.6)
via(top, 15.0, -35.49, 'Metal1', 'Metal2')
wire(top, 'Metal2', [(15.0, -35.49), (15.0, GND_Y)])
via(top, SINK_X + 0.15, SINK_Y - 0.28, 'Metal1', 'Metal2')
via(top, -25.88, -32.95, 'Metal1', 'Metal2')
wire(top, 'Metal2', [(-25.88, -32.95), (-25.88, GND_Y)])
box(top, 'Metal1', 20.6, CAP_Y - 10.6, 22.4, CAP_Y - 10.3)
via(top, 21.5, CAP_Y - 10.45, 'Metal1', 'Metal2')
wire(top, 'Metal2', [(21.5, CAP_Y - 10.45), (21.5, GND_Y)])


# standby hold
# Every device and wire of the hold (xrhold, xqclamp, xrxhold) is drawn here and nowhere else,
# so that the hold can change without touching the rest of the core.
HOLD_X, HOLD_Y = 19.8, 6.0
HOLD = 26.45
bank(HOLD_X, HOLD_Y, 6, 31.67)
via(top, HOLD_X + 0.25, HOLD_Y - 0.28, 'Metal1', 'Metal2')
wire(top, 'Metal2', [(HOLD_X + 0.25, HOLD_Y - 0.28), (HOLD_X + 0.25, VBIAS_Y)])
via(top, HOLD_X + 4.25, HOLD_Y - 0.28, 'Metal1', 'Metal2')
wire(top, 'Metal2', [(HOLD_X + 4.25, HOLD_Y - 0.28), (HOLD_X + 4.25, 5.0)])
via(top, HOLD_X + 4.25, 5.0, 'Metal2', 'Metal4')
wire(top, 'Metal4', [(HOLD_X + 4.25, 5.0), (HOLD, 5.0), (HOLD, -19.8), (22.0, -19.8)])
label('hold', 'Metal4', HOLD, 0.0)

# X hold: 38 um from X to vdig
X_HOLD = HOLD_X + 6 * PITCH + 0.85
bank(X_HOLD - 0.25, HOLD_Y, 2, 19)
via(top, X_HOLD, HOLD_Y - 0.28, 'Metal1', 'Metal5')
wire(top, 'Metal5', [(X_HOLD, HOLD_Y - 0.28), (X_HOLD, -10.1), (0, -10.1)])
via(top, 0, -10.1, 'Metal3', 'Metal5')
VDIG = X_HOLD + PITCH
via(top, VDIG, HOLD_Y - 0.28, 'Metal1', 'Metal3')
wire(top, 'Metal3', [(VDIG, HOLD_Y - 0.28), (VDIG, 46.0)])
label('vdig', 'Metal3', VDIG, 45.5)

VCC = -11.0
via(top, reference[1], PMOS_Y - 1.1, 'Metal1', 'Metal4')
wire(top, 'Metal4', [(reference[1], PMOS_Y - 1.1), (reference[1], VCC), (22.0, VCC)])
npn(top, 22.0, -16.5)
box(top, 'Metal1', 21.7, -15.25, 22.3, VCC + 0.2)
via(top, 22.0, VCC, 'Metal1', 'Metal4')
box(top, 'Metal1', 21.85, -19.9, 22.15, -17.52)
via(top, 22.0, -19.8, 'Metal1', 'Metal4')
via(top, 22.0, -16.5, 'Metal2', 'Metal3')
wire(top, 'Metal3', [(22.0, -16.5), (RAIL_VBIAS, -16.5)])


# probed inner nets
# The power and chain testbenches probe these nets. Their labels keep the names in an extraction
# that LVS cannot match, where the schematic's names are lost.
PROBED = {'vbias': ('Metal3', -RAIL_VBIAS, -50.0), 'xmix_x': ('Metal3', 0, -6.0),
          'xmix_base': ('Metal5', -1.6, -25.0), 'xmix_egm': ('Metal3', 2.5, -34.0),
          'xmix_eref': ('Metal3', -19.5, -30.0), 'xmix_csink': ('Metal4', 5.0, CSINK),
          'xmix_esink': ('Metal3', 10.0, -30.0), 'xmix_pgate': ('Metal2', -12.0, PGATE),
          'xmix_bleed': ('Metal3', -3.28, -14.0), 'xmix_xrep': ('Metal3', 19.5, -50.0),
          'xmix_rsw': ('Metal2', 16.25, CAP_Y - 4.0), 'xmix_rswg': ('Metal3', 24.2, RSWG_Y + 10.0)}
PROBED.update({phase: ('Metal3', x, 10.0) for phase, x in PHASES.items()})
for net, (layer, x, y) in PROBED.items():
    label(net, layer, x, y)

os.makedirs('build/layout', exist_ok=True)
layout.write('build/layout/mixer_core.gds')
