# =============================================================================
# mul_core.py    Drawn core of the weight multiplier, kit PCells
# =============================================================================
import os
import shutil
import sys
import tempfile

KIT = os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2', 'libs.tech', 'klayout')
sys.path += [os.path.join(KIT, 'python'),
             os.path.join(KIT, 'python', 'pycell4klayout-api', 'source', 'python')]

# The PCell library writes and deletes files in the temporary folder on import, so every run gets
# its own. tempfile caches its folder at its first use (the mkdtemp here), so the cache is set too:
# TMPDIR alone reaches only child processes.
TMP = tempfile.mkdtemp(prefix='mul_core_')
os.environ['TMPDIR'] = TMP
tempfile.tempdir = TMP

import klayout.db as db            # noqa: E402
import sg13g2_pycell_lib           # noqa: E402,F401

OUT = sys.argv[1] if len(sys.argv) > 1 else 'build/gds/mul_core.gds'

# -----------------------------------------------------------------------------
# Layers, cuts and sizes
# -----------------------------------------------------------------------------
LAYER = {
    'GatPoly':     (5, 0),
    'NWell':       (31, 0),
    'ThickGateOx': (44, 0),
    'Metal1':      (8, 0),
    'Via1':        (19, 0),
    'Metal2':      (10, 0),
    'Via2':        (29, 0),
    'Metal3':      (30, 0),
    'Via3':        (49, 0),
    'Metal4':      (50, 0),
    'Via4':        (66, 0),
    'Metal5':      (67, 0),
    'TopVia1':     (125, 0),
    'TopMetal1':   (126, 0),
    'TopVia2':     (133, 0),
    'TopMetal2':   (134, 0),
    'TEXT':        (63, 0),
}
PIN = 25                           # text purpose of a port
METALS = ['Metal1', 'Metal2', 'Metal3', 'Metal4', 'Metal5', 'TopMetal1', 'TopMetal2']
CUT = {                            # cut above each metal: name, size, space, enclosure
    'Metal1':    ('Via1',    0.19, 0.22, 0.06),
    'Metal2':    ('Via2',    0.19, 0.22, 0.06),
    'Metal3':    ('Via3',    0.19, 0.22, 0.06),
    'Metal4':    ('Via4',    0.19, 0.22, 0.06),
    'Metal5':    ('TopVia1', 0.42, 0.42, 0.10),
    'TopMetal1': ('TopVia2', 0.90, 1.06, 0.50),
}

L_MOS = '0.45u'
LEG_TG = ('88u', 20, '22u', 4)     # nmos w, ng, pmos w, ng
SIGN_TG = ('90u', 20, '340u', 68)

R_W = '4u'
L_R = 30.59                        # R, 2.000 kOhm
L_R_RON = 29.99                    # R - Ron
L_R_SEL = 30.195                   # R - Ron_sel

R_PITCH = 5.17                     # resistor columns
TG_PITCH = 6 * R_PITCH             # a leg switch column sits over its P and N slices
TF_PITCH = 8 * R_PITCH             # termination and feedback column over their four legs
SIGN_PITCH = 84.0
GAP = 4.6                          # nmos to pmos: gate contacts and the two gate lines
BUS = 2.0                          # source and drain buses of a gate
RISE, LAND = 2.0, 2.8              # rises to the switches and their landing contacts
# Channel tracks on TopMetal1, widest where the series element they feed carries the most
# weight; the ladder inputs carry the whole input current. Rows are filled in this order, the
# heaviest nets nearest the array, and a feedback or termination rise starts above any strap
# that it crosses.
TRACK = {'xp': 6.0, 'xn': 6.0, 'np7': 3.0, 'nn7': 3.0, 'np6': 3.0, 'nn6': 3.0, 'np5': 3.0,
         'nn5': 3.0, 'np4': 3.0, 'nn4': 3.0, 'fbp': 3.0, 'fbn': 3.0, 'lpt': 3.0, 'lnt': 3.0}
ORDER = ['xp', 'xn', 'np7', 'nn7', 'np6', 'nn6', 'np5', 'nn5', 'np4', 'nn4', 'np3', 'nn3', 'np2',
         'nn2', 'np1', 'nn1', 'np0', 'nn0', 'outp', 'outn', 'lpt', 'fbp', 'fbn', 'lnt']
ABOVE = {'fbp': 'lpt'}
TM1_SPACE = 1.8
FOOT = (33.4, 36.4)                # Metal1 to Metal5 above the heads
STRAP = 3.5                        # Metal2 to Metal5 from a foot up to its track
RISE_LEG, RISE_SIGN = 2.8, 6.0

# Resistor array: P and N legs interleave bit by bit (ABBA), MSB at the centre. Each pair of
# slices sits under the switch column of its bit, the first slice drawn S A B, the second B A S.
# The termination and feedback legs are split into their two segments, placed mirror-wise about
# the MSB column at the ends of the row, so that their centroids are the ladders'. Six dummies
# under the termination and feedback switches balance the row, because seven columns are left
# beside the MSB. Cells are counted in resistor pitches from the left edge of that switch column.
PAIRS = [('N3', 'P3'), ('P4', 'N4'), ('N5', 'P5'), ('P7', 'N7'),
         ('N6', 'P6'), ('P2', 'N2'), ('N1', 'P1'), ('P0', 'N0')]
TF_CELLS = {-2: ('Fn', 'B'), -1: ('Tn', 'B'), 0: ('Fp', 'B'), 1: ('Tp', 'B'),
            56: ('Tp', 'A'), 57: ('Fp', 'A'), 58: ('Tn', 'A'), 59: ('Fn', 'A')}
DUMMY_CELLS = [([-3], -0.585), ([2, 3, 4, 5, 6, 7], 14.925), ([60], 4.585)]   # cells, their line
COLUMN_CELL = 8                    # first cell of the leg columns
# Joints of the split legs: TopMetal1 tracks under the row, the feedback ones doubled on
# TopMetal2. The termination joints lie between the two feedback ones, because side by side those
# coupled 36 fF across the midpoints of the feedback legs.
JOINT = {'jfp': 5.0, 'jpt': 2.4, 'jnt': 2.4, 'jfn': 5.0}
Y_JOINT = -5.4                     # top of the first joint track
X_CF_RISE = {'n': 8.0, 'p': 18.0}  # Cf top plate rises, from each plate's left edge
SHIELD = 0.8                       # vss shield beyond each side of a Cf rise
SHIELD_RUN = {'n': (12.0, 1.0), 'p': (3.0, 3.0)}   # below and above each Cf run

# Offsets inside a switch column, from its nmos' left edge
X_LEG_RISE = [2 * R_PITCH, 3 * R_PITCH]          # over the B segments of its two slices
X_TF_RISE = {'fbp': 3.0, 'lpt': 5.9, 'fbn': 10.0, 'lnt': 14.0}
TF_RISE = {'fbn': 4.0}
X_SIGN = {'inp': 3.0, 'inn': 6.0, 'xp': 30.0, 'xn': 38.0}
# Rail contacts of each bus. Only the sump bus is crossed by rises, and its contacts keep 1 um
# from them, because at 0.25 um their sides added 2 fF a column to the summing node. The four
# rises of the termination and feedback column are packed to its left for a wide sump contact,
# and its contacts keep clear of the vdd and vss gate lines.
RAIL_CUTS = {'sump': [(0.1, 7.9), (20.3, 25.0)],
             'sumn': [(0.1, 8.7), (12.0, 13.85), (20.3, 25.0)],
             'dump': [(0.1, 8.7), (12.0, 13.85), (20.3, 25.0)]}
TF_CUTS = {'sump': [(16.0, 19.3), (20.3, 25.0)],
           'sumn': [(0.1, 8.7), (12.0, 13.85), (20.3, 25.0)],
           'dump': [(0.1, 7.2), (15.3, 18.1), (20.3, 25.0)]}

ly = db.Layout()
ly.dbu = 0.001
top = ly.create_cell('mul_core')
ONE = db.DTrans()


# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------
def snap(v):
    return round(v / 0.005) * 0.005


def box(t, layer, x1, y1, x2, y2):
    top.shapes(ly.layer(*LAYER[layer])).insert(t * db.DBox(x1, y1, x2, y2))


def label(layer, x, y, text, purpose=PIN):
    top.shapes(ly.layer(LAYER[layer][0], purpose)).insert(db.DText(text, x, y))


_cells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in _cells:
        _cells[key] = ly.create_cell(name, 'SG13_dev', params)
    return _cells[key]


def place(t, cell, x=0.0, y=0.0, mirror=False):
    top.insert(db.DCellInstArray(cell.cell_index(), t * db.DTrans(0, mirror, x, y)))


def via(t, x, y, bottom, top_layer):
    """Single kit via stack, for gates and taps; its own pads are under the minimum area."""
    place(t, pcell('via_stack', b_layer=bottom, t_layer=top_layer, vn_columns=1, vn_rows=1), x, y)
    small = METALS[:5]
    first = small.index(bottom) if bottom in small else 0
    last = small.index(top_layer) if top_layer in small else -1
    for layer in small[first:last + 1]:
        box(t, layer, x - 0.25, y - 0.15, x + 0.25, y + 0.15)


def contact(b, bottom, top_layer, tight=False):
    """Full cut arrays between every pair of metals from bottom to top over the box b. A tight
    contact keeps TopMetal1 within b, for a track of its own width."""
    levels = METALS[METALS.index(bottom):METALS.index(top_layer) + 1]
    for layer in levels:
        grow = 0.42 if layer == 'TopMetal1' and not tight else 0.0
        box(ONE, layer, b.left - grow, b.bottom - grow, b.right + grow, b.top + grow)
    for layer in levels[:-1]:
        cut, a, s, e = CUT[layer]
        if layer == 'Metal5' and tight:
            e = 0.42
        nx = int((b.width() - 2 * e + s) // (a + s))
        ny = int((b.height() - 2 * e + s) // (a + s))
        sx = s
        if nx > 3 and ny > 3 and layer.startswith('Metal') and layer != 'Metal5':
            sx = 0.29                              # V*.b1: wider in one direction past 3 x 3
            nx = int((b.width() - 2 * e + sx) // (a + sx))
        assert nx > 0 and ny > 0, (b, layer)
        x0 = snap(b.center().x - (nx * a + (nx - 1) * sx) / 2)
        y0 = snap(b.center().y - (ny * a + (ny - 1) * s) / 2)
        for i in range(nx):
            for j in range(ny):
                x, y = x0 + i * (a + sx), y0 + j * (a + s)
                box(ONE, cut, x, y, x + a, y + a)


def gbox(t, x1, y1, x2, y2):
    return t * db.DBox(x1, y1, x2, y2)


def pt(t, x, y):
    p = t * db.DPoint(x, y)
    return p.x, p.y


def line(layer, x, y1, y2, width):
    box(ONE, layer, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))


def stripes(cell, layer):
    region = db.Region(cell.begin_shapes_rec(ly.layer(*layer))).merged()
    return sorted((p.bbox().to_dtype(ly.dbu) for p in region.each()), key=lambda b: b.left)


# -----------------------------------------------------------------------------
# Transmission gate: nmos, gap with gate lines, pmos, taps
# -----------------------------------------------------------------------------
def tg_size(size):
    wn, ngn, wp, ngp = size
    n = pcell('nmosHV', w=wn, l=L_MOS, ng=ngn)
    p = pcell('pmosHV', w=wp, l=L_MOS, ng=ngp)
    sn, sp = stripes(n, (8, 0)), stripes(p, (8, 0))
    h = max(sn[0].top, sp[0].top)
    return n, p, sn, sp, h + 0.7 + BUS             # ..., top of bus B


def tg(t, size, gate_n, gate_p, flip=False):
    """Bus A (sources) at the bottom, bus B (drains) at the top; flip swaps them in place.
    Returns the tap and gate-via points in the top cell's frame."""
    n, p, sn, sp, y_top = tg_size(size)
    if flip:
        t = t * db.DTrans(0, True, 0, y_top - BUS - 0.4)
    gn, gp = stripes(n, (5, 0)), stripes(p, (5, 0))
    xn_r = sn[-1].right + 0.07
    xp0 = xn_r + GAP
    xp_r = xp0 + sp[-1].right + 0.07
    fn, fp = sn[0].top, sp[0].top
    yb = y_top - BUS
    gate_x = [xn_r + 1.7, xn_r + 2.9]
    place(t, n)
    place(t, p, xp0)

    # source stripes to bus A, drain stripes to bus B
    for dx, device in ((0.0, sn), (xp0, sp)):
        for i, s in enumerate(device):
            if i % 2 == 0:
                box(t, 'Metal1', dx + s.left, -0.4 - BUS, dx + s.right, 0.1)
            else:
                box(t, 'Metal1', dx + s.left, s.top - 0.1, dx + s.right, y_top)
    box(t, 'Metal1', sn[0].left, -0.4 - BUS, xp0 + sp[-1].right, -0.4)
    box(t, 'Metal1', sn[1].left, yb, xp0 + sp[-2].right, y_top)

    # Metal2 over both buses, clear of the pmos gate strap below bus B
    contact(gbox(t, sn[0].left, -0.4 - BUS, xp0 + sp[-1].right, -0.4), 'Metal1', 'Metal2')
    contact(gbox(t, sn[1].left, yb + 0.1, xp0 + sp[-2].right, y_top), 'Metal1', 'Metal2')

    # gate straps, each to its line (the nmos by a dogleg below the pmos strap)
    box(t, 'GatPoly', gn[0].left, fn + 0.13, xn_r + 0.65, fn + 0.48)
    via(t, xn_r + 0.5, fn + 0.33, 'GatPoly', 'Metal2')
    box(t, 'Metal2', xn_r + 0.35, fn / 2 - 0.15, xn_r + 0.65, fn + 0.43)
    box(t, 'Metal2', xn_r + 0.35, fn / 2 - 0.15, gate_x[gate_n] + 0.15, fn / 2 + 0.15)
    via(t, gate_x[gate_n], fn / 2, 'Metal2', 'Metal4')
    box(t, 'GatPoly', xp0 - 0.65, fp + 0.13, xp0 + gp[-1].right, fp + 0.48)
    via(t, xp0 - 0.5, fp + 0.33, 'GatPoly', 'Metal2')
    box(t, 'Metal2', gate_x[gate_p] - 0.15, fp + 0.18, xp0 - 0.35, fp + 0.48)
    via(t, gate_x[gate_p], fp + 0.33, 'Metal2', 'Metal4')

    # substrate tie beside the nmos, well tie beside the pmos
    place(t, pcell('ptap1', w='1u', l='1u'), -2.0, fn / 2 - 0.5)
    box(t, 'Metal1', -1.92, fn / 2 - 0.42, -1.08, fn / 2 + 0.42)
    via(t, -1.5, fn / 2, 'Metal1', 'Metal5')
    place(t, pcell('ntap1', w='1u', l='1u'), xp_r + 1.0, fp / 2 - 0.5)
    via(t, xp_r + 1.5, fp / 2, 'Metal1', 'Metal5')
    y_well = -0.62
    if xp_r - xp0 > 20.0:
        # a wide pmos also gets a well tie along its source bus (LU.a, 20 um)
        place(t, pcell('ntap1', w='%.2fu' % (xp_r - xp0), l='1u'), xp0, -1.7 - BUS)
        box(t, 'Metal1', xp_r - 0.5, -1.62 - BUS, xp_r + 1.65, -0.78 - BUS)
        box(t, 'Metal1', xp_r + 1.35, -1.62 - BUS, xp_r + 1.65, fp / 2)
        y_well = -2.32 - BUS
    box(t, 'NWell', xp0 - 0.62, y_well, xp_r + 2.62, fp + 0.62)

    vss_points.append(pt(t, -1.5, fn / 2))
    vdd_points.append(pt(t, xp_r + 1.5, fp / 2))
    return {'lines': [pt(t, x, 0)[0] for x in gate_x],
            'gates': [pt(t, gate_x[gate_n], fn / 2), pt(t, gate_x[gate_p], fp + 0.33)],
            'right': xp_r + 2.62}


def unit(t, size, lower, upper, join):
    """Two gates stacked, lower/upper = (line of the nmos gate, line of the pmos gate, flip).
    Bus spans are in the unit's own frame: bottom, the two middle ones, top."""
    n, p, sn, sp, y_top = tg_size(size)
    stack = y_top + BUS + 1.0
    gates = [tg(t, size, *lower), tg(t * db.DTrans(0, stack), size, *upper)]
    if join:
        xp0 = sn[-1].right + 0.07 + GAP
        box(t, 'Metal1', sn[1].left, y_top - BUS, xp0 + sp[-2].right, stack - 0.4)
        box(t, 'Metal2', sn[1].left, y_top - 0.5, xp0 + sp[-2].right, stack - 0.4 - BUS + 0.5)
    return {'gates': gates, 'bottom': (-0.4 - BUS, -0.4), 'low': (y_top - BUS, y_top),
            'up': (stack - 0.4 - BUS, stack - 0.4), 'top': (stack + y_top - BUS, stack + y_top),
            'middle': (y_top - BUS, stack - 0.4)}


def gate_lines(columns, names):
    """Metal4 line of each gate net of a column, from its lowest to its highest via."""
    for k, name in enumerate(names):
        x = columns[0]['gates'][0]['lines'][k]
        ys = [y for u in columns for g in u['gates'] for xg, y in g['gates'] if abs(xg - x) < 1e-6]
        lines.append((name, x, min(ys), max(ys)))


def land(t, x, span, net, width=LAND):
    """Rise of a net onto a bus of a unit: its landing contact, its upper end and its width."""
    b = gbox(t, x - width / 2, span[0], x + width / 2, span[1])
    contact(b, 'Metal2', 'Metal4')
    rises[net] = (b.center().x, b.center().y, width)


# -----------------------------------------------------------------------------
# Resistor array, channel and switch rows, bottom to top
# -----------------------------------------------------------------------------
vss_points, vdd_points, lines, rises = [], [], [], {}
rail_cuts = {'sump': [], 'sumn': [], 'dump': []}
stubs = {}                         # net -> [(x, y of the top head)]
heads = {}                         # lp and ln -> (x, y of the top head)

x_sign = 2.03
x_tf = x_sign + SIGN_PITCH
x_legs = [x_tf + TF_PITCH + TG_PITCH * j for j in range(len(PAIRS))]


def rppd(x, length, element):
    """A body at x, named at its centre on TEXT after its element of the model, for the
    gradient bench. No metal may cross the centre, because the wire script takes a TEXT text
    on metal for the name of that net."""
    place(ONE, pcell('rppd', w=R_W, l='%.3fu' % length, b=0), x, 0.0)
    top.shapes(ly.layer(*LAYER['TEXT'])).insert(db.DText(element, x + 2.0, length / 2))
    return length + 0.13                           # bottom of the top head's Metal1


def dummies(xs, x_line):
    """A run of dummies shorted to the substrate, dropped by LVS. Their heads are joined on
    Metal1 to the gap line at x_line, so that no metal crosses a body."""
    for x in xs:
        rppd(x, L_R, 'dummy')
    x1, x2 = min(min(xs) + 0.02, x_line - 0.425), max(max(xs) + 3.98, x_line + 0.425)
    box(ONE, 'Metal1', x1, -0.43, x2, -0.13)
    box(ONE, 'Metal1', x1, L_R + 0.13, x2, L_R + 0.43)
    box(ONE, 'Metal1', xs[0] + 1.8, -4.0, xs[0] + 2.2, -0.13)
    place(ONE, pcell('ptap1', w='1u', l='1u'), xs[0] + 1.5, -4.5)


def gap_line(x_left):
    """The line of Metal1 to Metal5 in the gap right of a body at x_left, 0.16 um from both
    bodies and 0.18 um from their heads."""
    return x_left + 4.16, x_left + 5.01


def jumper(x_a, x_b):
    box(ONE, 'Metal1', min(x_a, x_b) + 0.02, -0.43, max(x_a, x_b) + 3.98, -0.13)
    jumper_gaps.add(round(gap_line(min(x_a, x_b))[0], 3))


def bit_slice(x, cell, reverse):
    """One bit of one ladder: series segment S, then the leg A (from the node) and B (to the switch)."""
    side, bit = cell[0].lower(), int(cell[1])
    step = -R_PITCH if reverse else R_PITCH
    x_s = x + 2 * R_PITCH if reverse else x
    x_a, x_b = x_s + step, x_s + 2 * step
    node = 'n%s%d' % (side, bit)

    # series segment: upper end on the track of the bit above, lower end to the leg's head
    y_head = rppd(x_s, L_R_SEL if bit == 7 else L_R, 'arm_%s%d' % (side, bit))
    stub(('x' + side) if bit == 7 else 'n%s%d' % (side, bit + 1), x_s + 2.0, y_head)

    # The lower end climbs on Metal1 to Metal5 in the gap beside its body, never over a body, so
    # that every matched body has the same (no) metal over it. The line keeps 0.18 um from the
    # heads of other nets, takes its own head on Metal1 and joins the leg's foot.
    gap = gap_line(x_s - R_PITCH if reverse else x_s)
    series_gaps.add(round(gap[0], 3))
    x_head = x_s + 0.02 if reverse else x_s + 3.98                   # its head's edge at the gap
    box(ONE, 'Metal1', x_s + 0.3, -4.0, x_s + 3.7, -0.13)
    contact(db.DBox(x_s + 0.3, -4.0, x_s + 3.7, -0.2), 'Metal1', 'Metal5')
    contact(db.DBox(gap[0], -4.0, gap[1], FOOT[1]), 'Metal1', 'Metal5')
    box(ONE, 'Metal1', min(gap[0], x_head - 0.2), -0.43, max(gap[1], x_head + 0.2), -0.13)
    for layer in METALS[:5]:
        box(ONE, layer, min(gap[0], x_a + 2.0), FOOT[0], max(gap[1], x_a + 2.0), FOOT[1])
    for layer in METALS[1:5]:
        box(ONE, layer, min(x_s + 0.3, gap[0]), -4.0, max(x_s + 3.7, gap[1]), -0.2)

    # leg: node at A's top, joint at the bottom, switch node at B's top
    stub(node, x_a + 2.0, rppd(x_a, L_R, 'leg_%s%d' % (side, bit)))
    heads['l%s%d' % (side, bit)] = (x_b + 2.0, rppd(x_b, L_R_RON, 'leg_%s%d' % (side, bit)))
    jumper(x_a, x_b)
    name_net('j%s%d' % (side, bit), (x_a + x_b) / 2 + 2.0, -0.28)


def name_net(text, x, y):
    """An inner net's name, as a plain text on the Metal1 jumper: it names the net in the extraction
    and for the wire script without making it a port."""
    top.shapes(ly.layer(*LAYER['Metal1'])).insert(db.DText(text, x, y))


def stub(net, x, y_head):
    stubs.setdefault(net, []).append((x, y_head))


def cell_x(k):
    return x_tf - 2.0 + R_PITCH * k


# array
joints = {}                        # joint net -> [x of each half]
series_gaps = set()                # left edges of the gap lines that carry a series segment
jumper_gaps = set()                # and of the gaps that a leg's jumper crosses
for cells, x_line in DUMMY_CELLS:
    dummies([cell_x(k) for k in cells], cell_x(cells[0]) + x_line)
for k, (cell, part) in TF_CELLS.items():
    xk = cell_x(k)
    kind, side = cell[0], cell[1]
    element = ('fb_' if kind == 'F' else 'term_') + side
    if part == 'A':
        stub('n%s0' % side if kind == 'T' else 'out' + side, xk + 2.0, rppd(xk, L_R, element))
    else:
        stub(('fb' + side) if kind == 'F' else 'l%st' % side, xk + 2.0, rppd(xk, L_R_RON, element))
        name_net('jf' + side if kind == 'F' else 'j%st' % side, xk + 2.0, -0.28)
    joints.setdefault('jf' + side if kind == 'F' else 'j%st' % side, []).append(xk)
for j, (first, second) in enumerate(PAIRS):
    x = x_legs[j] - 2.0
    assert abs(x - cell_x(COLUMN_CELL + 6 * j)) < 1e-6
    bit_slice(x, first, False)
    bit_slice(x + 3 * R_PITCH, second, True)

# Every other gap of the row gets the same line, so that every body has the same line on both
# sides. These lines sit on the substrate through a tie at their tops, because a line tied to a
# leg's joint put about 30 fF on it and widened the phase spread over the weights by 0.9 deg at
# 20 MHz. Where a leg's jumper crosses the gap the line starts just above it.
for k in range(DUMMY_CELLS[0][0][0] - 1, DUMMY_CELLS[-1][0][-1] + 1):
    gap = gap_line(cell_x(k))
    if round(gap[0], 3) in series_gaps:
        continue
    y_low = 0.05 if round(gap[0], 3) in jumper_gaps else -4.0
    contact(db.DBox(gap[0], y_low, gap[1], FOOT[1]), 'Metal1', 'Metal5')
    place(ONE, pcell('ptap1', w='1u', l='1u'), (gap[0] + gap[1]) / 2 - 0.5, FOOT[1] - 1.0)

# joints of the split legs: each lower head drops on Metal1 to Metal5 onto its TopMetal1 track
y = Y_JOINT
for net, width in JOINT.items():
    xs = joints[net]
    track = db.DBox(min(xs) + 0.3, y - width, max(xs) + 3.7, y)
    if net.startswith('jf'):
        contact(track, 'TopMetal1', 'TopMetal2', tight=True)
    else:
        box(ONE, 'TopMetal1', track.left, track.bottom, track.right, track.top)
    for xk in xs:
        box(ONE, 'Metal1', xk + 0.3, y - width, xk + 3.7, -0.13)
        contact(db.DBox(xk + 0.3, y - width, xk + 3.7, -0.2), 'Metal1', 'Metal5')
        contact(db.DBox(xk + 0.3, y - width, xk + 3.7, y), 'Metal5', 'TopMetal1', tight=True)
    y -= width + 2.2                               # TM2.b, 2 um

# feedback capacitors under the sign selector
cmim = pcell('cmim', w='25.8u', l='25.8u')
x_cf = {'n': 2.6, 'p': 33.6}
Y_CF = -1.4                        # over 8 um below the xp track, the extraction's side halo
for x in x_cf.values():
    place(ONE, cmim, x, Y_CF)

# channel: rows of TopMetal1 tracks; each head climbs on Metal1 to its foot, then on a strap
rows = []                          # [height, [(net, x1, x2)]]
row_of = {}
for net in ORDER:
    xs = [x for x, _ in stubs[net]]
    if net in X_TF_RISE:
        xs.append(x_tf + X_TF_RISE[net])
    if net[0] == 'x':
        xs.append(x_sign + X_SIGN[net])
    if net.startswith('out'):
        xs.append(x_cf[net[3]] + 20.5)
    x1, x2 = min(xs) - 1.75, max(xs) + 1.75
    width = TRACK.get(net, 2.4)
    floor = row_of[ABOVE[net]] + 1 if net in ABOVE else 0
    for i, row in enumerate(rows):
        if i >= floor and row[0] >= width and all(x2 + TM1_SPACE < a or x1 > b + TM1_SPACE
                                                  for _, a, b in row[1]):
            row[1].append((net, x1, x2))
            break
    else:
        rows.append([width, [(net, x1, x2)]])
        i = len(rows) - 1
    row_of[net] = i

track_y = {}
y = FOOT[0]
for height, members in rows:
    for net, x1, x2 in members:
        width = TRACK.get(net, 2.4)
        box(ONE, 'TopMetal1', x1, y, x2, y + width)
        track_y[net] = (y, y + width)
    y += height + TM1_SPACE
y_channel = y

pads = {}                          # net -> [[box on its track, lowest metal]]
for net, points in stubs.items():
    y1, y2 = track_y[net]
    for x, y_head in points:
        box(ONE, 'Metal1', x - STRAP / 2, y_head, x + STRAP / 2, FOOT[1])
        contact(db.DBox(x - STRAP / 2, FOOT[0], x + STRAP / 2, FOOT[1]), 'Metal1', 'Metal5')
        for layer in METALS[1:5]:
            box(ONE, layer, x - STRAP / 2, FOOT[0], x + STRAP / 2, y2)
        # the whole strap joins its track, except over its own foot
        if y2 - FOOT[1] > 1.5:
            pads.setdefault(net, []).append([db.DBox(x - STRAP / 2, max(y1, FOOT[1] + 0.2), x + STRAP / 2, y2), 'Metal2'])
        else:
            pads.setdefault(net, []).append([db.DBox(x - STRAP / 2, y1, x + STRAP / 2, y2), 'Metal5'])
    if not net.startswith('out'):
        label('Metal2', points[0][0], (y1 + y2) / 2, net, 0)

# switch rows
Y_P = y_channel + 28.0             # P row: N row units mirrored, sump rail below, dump rail above
Y_N = Y_P + 6.0

# sign selector: xp unit in the P band, xn unit in the N band; sgn on line 0 and sgnb on line 1
y_top_sign = tg_size(SIGN_TG)[4]
t_xp = db.DTrans(x_sign, Y_P - (2 * y_top_sign + BUS + 1.0))
t_xn = db.DTrans(x_sign, Y_N + 0.4 + BUS)
u_xp = unit(t_xp, SIGN_TG, (0, 1, False), (1, 0, True), True)
u_xn = unit(t_xn, SIGN_TG, (0, 1, False), (1, 0, True), True)
gate_lines([u_xp, u_xn], ('sgn', 'sgnb'))
land(t_xp, X_SIGN['xp'], u_xp['middle'], 'xp', RISE_SIGN)
land(t_xn, X_SIGN['xn'], u_xn['middle'], 'xn', RISE_SIGN)
for name, (t1, u1, s1), (t2, u2, s2) in (('inp', (t_xp, u_xp, 'bottom'), (t_xn, u_xn, 'top')),
                                          ('inn', (t_xp, u_xp, 'top'), (t_xn, u_xn, 'bottom'))):
    x = X_SIGN[name]
    a = gbox(t1, x - RISE / 2, u1[s1][0], x + RISE / 2, u1[s1][1])
    b = gbox(t2, x - RISE / 2, u2[s2][0], x + RISE / 2, u2[s2][1])
    contact(a, 'Metal2', 'Metal3')
    contact(b, 'Metal2', 'Metal3')
    line('Metal3', a.center().x, a.bottom, b.top, RISE)
    # the port sits halfway, so that both gates of the net see the same wire
    label('Metal3', a.center().x, (a.center().y + b.center().y) / 2, name)

# termination and feedback column, then the leg columns; P row units are N row units mirrored
columns = [('tf', x_tf)] + [(int(first[1]), x) for (first, _), x in zip(PAIRS, x_legs)]
for bit, x in columns:
    if bit == 'tf':
        lower, upper, join, names = (0, 1, True), (0, 1, False), False, ('vdd', 'vss')
    else:
        lower, upper, join, names = (1, 0, False), (0, 1, False), True, ('b%d' % bit, 'bb%d' % bit)
    units = []
    for side, t in (('p', db.DTrans(0, True, x, Y_P)), ('n', db.DTrans(x, Y_N))):
        u = unit(t, LEG_TG, lower, upper, join)
        units.append(u)
        for rail, span in (('dump', u['bottom']), ('sum' + side, u['top'])):
            for x1, x2 in (TF_CUTS if bit == 'tf' else RAIL_CUTS)[rail]:
                rail_cuts[rail].append(gbox(t, x1, span[0], x2, span[1]))
        if bit == 'tf':
            land(t, X_TF_RISE['fb' + side], u['up'], 'fb' + side, TF_RISE.get('fb' + side, RISE))
            land(t, X_TF_RISE['l%st' % side], u['low'], 'l%st' % side, RISE)
        else:
            pair = PAIRS[[int(a[1]) for a, _ in PAIRS].index(bit)]
            k = [c[0].lower() for c in pair].index(side)
            land(t, X_LEG_RISE[k], u['middle'], 'l%s%d' % (side, bit), RISE_LEG)
    gate_lines(units, names)
x_right = x_legs[-1] + units[0]['gates'][0]['right']

# rises: channel tracks and B heads up to their landings; Metal2 stops below the rows, whose
# buses it straps
y_rows = Y_P - 23.0
for net, (x, y_land, width) in rises.items():
    if net in heads:
        x_head, y_head = heads[net]
        assert abs(x_head - x) < 1e-6, (net, x_head, x)
        box(ONE, 'Metal1', x - width / 2, y_head, x + width / 2, FOOT[1])
        contact(db.DBox(x - width / 2, y_head + 0.3, x + width / 2, FOOT[1]), 'Metal1', 'Metal4')
        y_from = y_head + 0.3
        label('Metal3', x, y_head + 5.0, net, 0)
    else:
        # the pad on the track is wider than a feedback rise, for its TopVia1 cuts
        y1, y2 = track_y[net]
        pad = db.DBox(x - max(width, 3.0) / 2, y1, x + max(width, 3.0) / 2, y2)
        for other in pads[net]:
            if other[0].overlaps(pad) or other[0].touches(pad):
                other[:] = [other[0] + pad, 'Metal2']
                break
        else:
            pads[net].append([pad, 'Metal2'])
        y_from = y1
    line('Metal2', x, y_from, y_rows, width)
    line('Metal3', x, y_from, y_land, width)
    line('Metal4', x, y_from, y_land, width)
for net in pads:
    for b, bottom in pads[net]:
        contact(b, bottom, 'TopMetal1', tight=True)

# -----------------------------------------------------------------------------
# Supplies, gate lines, rails and Cf plates
# -----------------------------------------------------------------------------
y_vss, y_vdd = Y_P - 25.5, Y_N + 25.5
box(ONE, 'Metal5', 0.0, y_vss - 0.5, x_right, y_vss + 0.5)
box(ONE, 'Metal5', 0.0, y_vdd - 0.5, x_right, y_vdd + 0.5)
label('Metal5', 1.0, y_vdd, 'vdd')
for points, y_rail in ((vss_points, y_vss), (vdd_points, y_vdd)):
    by_x = {}
    for x, y in points:
        by_x.setdefault(round(x, 3), []).append(y)
    for x, ys in by_x.items():
        line('Metal5', x, y_rail, max(ys) if y_rail < min(ys) else min(ys), 0.4)
x, y = vss_points[0]
box(ONE, 'Metal1', x - 0.42, y - 0.42, x + 0.42, y + 0.42)
label('Metal1', x, y, 'vss')

for name, x, y1, y2 in lines:
    if name == 'vdd':
        y2 = y_vdd
        via(ONE, x, y_vdd, 'Metal4', 'Metal5')
    if name == 'vss':
        y1 = y_vss
        via(ONE, x, y_vss, 'Metal4', 'Metal5')
    line('Metal4', x, y1 - 0.1, y2 + 0.1, 0.4)
    if name not in ('vdd', 'vss'):
        label('Metal4', x, (y1 + y2) / 2, name)

# rails: TopMetal1 over the bus contacts, TopMetal2 over it for the run to the ports at the MSB
# column. The summing rails are kept narrow, because their area is most of the summing-node
# wiring; a TopMetal2 edge costs about as much as a TopMetal1 one in the extraction.
rail_y = {'sump': (Y_P - 22.6, Y_P - 16.98), 'dump': (Y_P - 3.0, Y_N + 3.0),
          'sumn': (Y_N + 16.98, Y_N + 22.6)}
strap_y = {'sump': (Y_P - 22.6, Y_P - 14.6), 'dump': (Y_P - 3.0, Y_N + 3.0),
           'sumn': (Y_N + 14.6, Y_N + 22.6)}
x_star = x_legs[PAIRS.index(('P7', 'N7'))] + TG_PITCH / 2
for name, (y1, y2) in rail_y.items():
    contact(db.DBox(x_tf - 2.0, y1, x_right, y2), 'TopMetal1', 'TopMetal2', tight=True)
    box(ONE, 'TopMetal2', x_tf - 2.0, strap_y[name][0], x_right, strap_y[name][1])
    label('TopMetal1', x_star, (y1 + y2) / 2, name)
    for b in rail_cuts[name]:
        contact(b, 'Metal2', 'TopMetal1')

# Cf top plates: a TopMetal2 rise from each plate and a run into the end of its rail. The sump run
# lies along the vss rail below the sign selector, and its rise crosses the xp and xn tracks clear
# of the xn rise. Both runs keep a TopMetal1 shield on vss under them, because bare, over the sign
# selector, they coupled inp, inn, xp and xn unevenly into the two summing nodes (0.44 fF net from
# the inputs), a phase term that does not reverse with the sign.
x_shield = x_tf - 2.0 - TM1_SPACE
y_run = {'n': sum(rail_y['sumn']) / 2, 'p': y_vss}
for side, x in x_cf.items():
    xc = x + X_CF_RISE[side]
    y = y_run[side]
    via(ONE, xc, Y_CF + 22.0, 'TopMetal1', 'TopMetal2')
    box(ONE, 'TopMetal2', xc - 1.0, Y_CF + 21.0, xc + 1.0, y + 1.0)
    box(ONE, 'TopMetal2', xc - 1.0, y - 1.0, x_tf + 1.0, y + 1.0)

    # shield, tied to the vss rail below
    x1, x2 = xc - 1.0 - SHIELD, xc + 1.0 + SHIELD
    below, above = SHIELD_RUN[side]
    box(ONE, 'TopMetal1', x1, max(y - 1.0 - below, y_channel), x_shield, y + 1.0 + above)
    if side == 'p':
        box(ONE, 'TopMetal2', x_tf - 2.0, y - 1.0, x_tf + 1.0, rail_y['sump'][0] + 1.0)
        x2 = x_shield
    else:
        box(ONE, 'TopMetal1', x1, y_vss - 0.92, x2, y)
    contact(db.DBox(x1 + 0.42, y_vss - 0.5, x2 - 0.42, y_vss + 0.5), 'Metal5', 'TopMetal1')

# Cf bottom plates: Metal5 up to the output tracks; the output ports sit at the feedback legs
for side, x in x_cf.items():
    y1, y2 = track_y['out' + side]
    box(ONE, 'Metal5', x + 19.0, Y_CF + 24.0, x + 22.0, y2)
    contact(db.DBox(x + 19.0, y1, x + 22.0, y2), 'Metal5', 'TopMetal1', tight=True)
    label('Metal2', stubs['out' + side][0][0], (y1 + y2) / 2, 'out' + side)

# thick gate oxide over both switch rows
box(ONE, 'ThickGateOx', -0.5, Y_P - 23.0, x_right + 0.5, Y_N + 23.0)

# -----------------------------------------------------------------------------
# Write
# -----------------------------------------------------------------------------
os.makedirs(os.path.dirname(OUT) or '.', exist_ok=True)
ly.write(OUT)
shutil.rmtree(TMP, ignore_errors=True)
b = top.dbbox()
print('mul_core: %.1f x %.1f um, %.0f um2 -> %s' % (b.width(), b.height(), b.width() * b.height(), OUT))
