# Charge pump cp: kit PCells and standard cells, straight wires in rows, channels and a spine
import os
import re

import pya

LAYER = {
    'activ': (1, 0), 'poly': (5, 0), 'cont': (6, 0), 'm1': (8, 0), 'nwell': (31, 0),
    'v1': (19, 0), 'm2': (10, 0), 'v2': (29, 0), 'm3': (30, 0), 'v3': (49, 0), 'm4': (50, 0),
    'v4': (66, 0), 'm5': (67, 0), 'tv1': (125, 0), 'tm1': (126, 0),
}
LABEL = {'m3': (30, 25), 'm4': (50, 25)}
PIN = {'m3': (30, 2), 'm4': (50, 2)}

SUPPLY = {'n': 'vss', 'p': 'vdd', 'std': 'vss'}
PORTS = ['up', 'upb', 'dn', 'dnb', 'en_cp', 'bw1', 'bw2', 'bw3', 'bw4', 'bw5', 'bw6', 'icp', 'out']
TRACK_PITCH = 0.7
GRID = 0.005
SPINE_PITCH = 0.5
WIDE = {'dummy': 3.0, 'out': 0.8, 'ntail': 1.0, 'ptail': 1.0}
SPINE_WIDE = {'dummy': 3.0, 'out': 3.0}
# an empty slot either side keeps out's coupling to its neighbours down
SPACERS = {'out': 2}
LEGS = [1, 1, 2, 4, 8, 16, 32]
# factor on the sink out switch's fast-on pull-up, as blocks/cp.spice gives it (kon)
SINK_ON = {3: 2}
# input buffers left to right, input pin and the line it drives (the inverse of its complement)
BUFFERS = [('up', 'upbi'), ('dn', 'dnbi'), ('upb', 'upi'), ('dnb', 'dni')]
BUFFER_ROW = 13
# per-leg groups left to right: the single-unit legs in the middle, nearest the array's centre
ORDER = [6, 4, 2, 0, 1, 3, 5]
# rows whose contents are centred on the unit rows' centre: the enable gates and inverters, the
# output segments and the drivers, so that each leg's lines run straight up to its units
CENTRED = {0, 1, 2, 3, 4, 7, 8}
# nets that take a Metal4 vertical of their own beside their devices instead of the spine: the
# drivers' inner nodes, the switch gate lines, the leg enables and the steering inputs; each
# carried 110 to 460 fF through the spine, which the drivers were not sized for
LOCAL = re.compile(r'^(a[1-4]_\d|pon\d|pdum\d|non\d|ndum\d|en\d|enb\d|enbe\d|'
                   r'up|upb|dn|dnb|upi|upbi|dni|dnbi)$')
# the steering inputs come down from the top edge straight onto their buffers, right of the
# replica's coupling cap
INPUTS = ['up', 'dn', 'upb', 'dnb']
# The buffered lines run down to the drivers just right of out, side by side where they swing
# together (upi and dni, upbi and dnbi), with a wider space between the two pairs, which
# swing apart. Beside its complement a line carried about 39 fF of coupling, which a pulse
# sees twice.
LINE_OFFSET = {'upi': 3.0, 'dni': 3.5, 'upbi': 4.5, 'dnbi': 5.0}
LOCAL_PITCH = 0.5

# common-centroid order of the unit slots, both unit rows alike around the centre pair
HALF = [6, 5, 6, 4, 6, 5, 6, 3, 6, 5, 6, 4, 6, 5, 6]
CENTRE = [(0, 2), (2, 1)]


def fmt(value):
    return '%gu' % round(value, 4)


class Drawer:
    def __init__(self, layout, cell):
        self.ly = layout
        self.cell = cell
        self.idx = {name: layout.layer(*ld) for name, ld in LAYER.items()}

    def box(self, layer, x1, y1, x2, y2):
        x1, y1, x2, y2 = (round(v / GRID) * GRID for v in (x1, y1, x2, y2))
        self.cell.shapes(self.idx[layer]).insert(
            pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, layer, text, x, y, x1, y1, x2, y2):
        self.cell.shapes(self.ly.layer(*LABEL[layer])).insert(pya.DText(text, x, y))
        self.cell.shapes(self.ly.layer(*PIN[layer])).insert(pya.DBox(x1, y1, x2, y2))

    def via(self, layer, x, y, size=0.19):
        x, y = round(x / GRID) * GRID, round(y / GRID) * GRID
        h = size / 2
        self.box(layer, x - h, y - h, x + h, y + h)

    def via_array(self, layer, x1, y1, x2, y2, size=0.19, space=0.36, inset=0.1):
        # vias kept inset from the metal box given, so every side counts as an endcap
        x1, y1, x2, y2 = x1 + inset, y1 + inset, x2 - inset, y2 - inset
        pitch = size + space
        nx = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
        ny = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
        x0 = (x1 + x2) / 2 - (nx - 1) * pitch / 2
        y0 = (y1 + y2) / 2 - (ny - 1) * pitch / 2
        for i in range(nx):
            for j in range(ny):
                self.via(layer, x0 + i * pitch, y0 + j * pitch, size)

    def vline(self, layer, x, y1, y2, width=0.2):
        self.box(layer, x - width / 2, min(y1, y2) - 0.15, x + width / 2, max(y1, y2) + 0.15)

    def hline(self, layer, y, x1, x2, width=0.2):
        self.box(layer, min(x1, x2) - 0.15, y - width / 2, max(x1, x2) + 0.15, y + width / 2)

    def place(self, cell, x, y):
        self.cell.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))

    def pcell(self, name, **params):
        return self.ly.create_cell(name, 'SG13_dev', {k: str(v) for k, v in params.items()})

    def shapes_of(self, cell, layer):
        it = cell.begin_shapes_rec(self.idx[layer])
        found = []
        while not it.at_end():
            found.append(it.shape().dbbox().transformed(it.dtrans()))
            it.next()
        return found


class Row:
    """Devices left to right above a supply rail with its tie; terminals go up to the channel."""

    def __init__(self, drawer, kind, x, y):
        self.d = drawer
        self.kind = kind
        self.x0 = x
        self.cursor = x + 1.0
        self.rail = y
        self.base = y + 1.0
        self.top = self.base + 2.0
        self.terminals = []
        self.activ_top = self.base

    def gap(self, width):
        self.cursor += width

    def mos(self, d, g, s, w, l=0.13, ng=1):
        # a supply always goes on the lower bar, which drops straight onto the rail
        supply = SUPPLY[self.kind]
        if d == supply and s != supply:
            d, s = s, d
        dr = self.d
        dev = dr.pcell('nmos' if self.kind == 'n' else 'pmos', w=fmt(w), l=fmt(l), ng=ng)
        strips = sorted({(round(b.left, 3), b) for b in dr.shapes_of(dev, 'm1')}, key=lambda t: t[0])
        lefts = sorted({t[0] for t in strips})
        strip = strips[0][1]
        activ = dev.bbox_per_layer(dr.idx['activ']).to_dtype(dr.ly.dbu)
        gates = dr.shapes_of(dev, 'poly')
        x = self.cursor + 0.56
        y = self.base + 0.62 + 0.45 - strip.bottom
        dr.place(dev, x, y)
        sb, st = y + strip.bottom, y + strip.top
        at = y + activ.top
        left, right = x + lefts[0], x + lefts[-1] + 0.16

        # sources down, drains up
        dr.box('m1', left - 0.12, sb - 0.62, right, sb - 0.30)
        top_bar = at + 0.70
        dr.box('m1', left, top_bar, right + 0.12, top_bar + 0.32)
        for k, xl in enumerate(lefts):
            if k % 2 == 0:
                dr.box('m1', x + xl, sb - 0.30, x + xl + 0.16, sb + 0.1)
            else:
                dr.box('m1', x + xl, st - 0.1, x + xl + 0.16, top_bar + 0.1)

        # gates joined above the active, contact on the left
        gate_right = x + max(g_.right for g_ in gates)
        gate_top = y + max(g_.top for g_ in gates)
        pb = at + 0.10
        dr.box('poly', x - 0.55, pb, gate_right, pb + 0.38)
        for g_ in gates:
            dr.box('poly', x + g_.left, y + g_.top - 0.05, x + g_.right, pb + 0.1)
        dr.box('cont', x - 0.48, pb + 0.15, x - 0.32, pb + 0.31)
        dr.box('m1', x - 0.60, pb + 0.08, x - 0.20, pb + 0.38)
        self.terminals.append((g, x - 0.40, pb + 0.23))

        if s == supply:
            dr.box('m1', left, self.base - 0.1, right, sb - 0.30)
        else:
            self.terminals.append((s, x + lefts[0] + 0.08, sb - 0.46))
        self.terminals.append((d, x + lefts[1] + 0.08, top_bar + 0.16))
        self.top = max(self.top, top_bar + 0.32, gate_top)
        self.activ_top = max(self.activ_top, at)
        self.cursor = x + activ.right + 0.45

    def res(self, a, b, w, l):
        dr = self.d
        dev = dr.pcell('rhigh', w=fmt(w), l=fmt(l))
        x = self.cursor + 0.5
        y = self.base + 1.2
        dr.place(dev, x, y)
        self.terminals.append((a, x + 0.25, y - 0.28))
        self.terminals.append((b, x + w - 0.25, y + l + 0.28))
        self.top = max(self.top, y + l + 0.7)
        self.cursor = x + w + 1.0

    def std(self, cell, pins):
        x = self.cursor + 0.5
        y = self.base + 0.8
        self.d.place(cell, x, y)
        for net, px, py in pins:
            self.terminals.append((net, x + px, y + py))
        self.terminals.append(('vdd', x + cell.dbbox().right + 0.26, y + 3.78))
        self.std_top = y + 4.0
        self.top = max(self.top, y + 4.2)
        self.cursor = x + cell.dbbox().right + 0.5

    def finish(self, x_right):
        dr = self.d
        self.x1 = x_right
        if self.kind == 'p':
            tie = dr.pcell('ntap1', w=fmt(x_right - self.x0), l='1u')
            dr.box('nwell', self.x0 - 0.5, self.rail - 0.5, x_right + 0.5, self.activ_top + 0.35)
        else:
            tie = dr.pcell('ptap1', w=fmt(x_right - self.x0), l='1u')
        dr.place(tie, self.x0, self.rail)
        for layer in ('m1', 'm2'):
            dr.box(layer, self.x0, self.rail, x_right, self.rail + 1.0)
        dr.via_array('v1', self.x0, self.rail, x_right, self.rail + 1.0, space=0.8)
        if self.kind == 'std':
            dr.box('m1', self.x0, self.base - 0.1, x_right, self.base + 1.0)
            y = self.std_top - 0.44
            dr.box('m1', self.x0, y, x_right, y + 0.44)
            dr.box('nwell', self.x0 - 0.5, y - 1.9, x_right + 0.5, y + 0.8)
            for xt in (self.x0, x_right - 1.0):
                dr.place(dr.pcell('ntap1', w='1u', l='1u'), xt, y - 1.2)
                dr.box('m1', xt, y - 1.2, xt + 1.0, y)


def unit_slots():
    rows = []
    for centre in CENTRE:
        rows.append(HALF + list(centre) + HALF[::-1])
    return rows


def build_rows(dr, x0, std_lib, channels, right=0.0, offsets=None):
    rows = []
    y = 13.0
    offsets = offsets or {}

    def new(kind):
        row = Row(dr, kind, x0, y)
        rows.append(row)
        row.gap(offsets.get(len(rows) - 1, 0.0))
        return row

    def close(row):
        nonlocal y
        row.finish(max(row.cursor + 1.0, right))
        row.channel = row.top + 0.6
        y = row.channel + channels.get(len(rows) - 1, 0) * TRACK_PITCH + 0.8

    # enable gates
    row = new('std')
    inv = std_lib['sg13g2_inv_1']
    nand = std_lib['sg13g2_nand2_1']
    for k in ORDER:
        if k == 0:
            row.std(inv, [('en_cp', 0.4675, 1.685), ('enbe0', 0.97, 1.69)])
        else:
            row.std(nand, [('bw%d' % k, 0.475, 1.685), ('en_cp', 1.435, 1.685), ('enbe%d' % k, 0.96, 2.3)])
    close(row)

    # enable inverters and pass gates, NMOS then PMOS
    row = new('n')
    for k in ORDER:
        s = 2.0 if k == 6 else (1.0 if k == 5 else 0.5)
        row.mos('en%d' % k, 'enbe%d' % k, 'vss', s)
        row.mos('enbe%d' % k, 'vdd', 'enb%d' % k, s)
    close(row)
    row = new('p')
    for k in ORDER:
        s = 4.0 if k == 6 else (2.0 if k == 5 else 1.0)
        row.mos('en%d' % k, 'enbe%d' % k, 'vdd', s)
        row.mos('enbe%d' % k, 'vss', 'enb%d' % k, s)
    close(row)

    slots = unit_slots()

    # output segments of the replica amplifier, one a leg, with the gates that park them
    row = new('n')
    for k in ORDER:
        n = LEGS[k]
        e, eb = 'en%d' % k, 'enb%d' % k
        row.mos('gpa%d' % k, e, 'pa', max(1, n / 8))
        row.mos('gpa%d' % k, eb, 'vss', 0.5)
        row.mos('gnx%d' % k, e, 'nx', max(1, n / 8))
        row.mos('gnx%d' % k, eb, 'vss', 0.5)
        row.mos('dummy', 'gpa%d' % k, 'vss', 0.625 * n, ng=max(1, n // 8))
        row.mos('dummy', 'gnx%d' % k, 'vss', 0.625 * n, ng=max(1, n // 8))
    close(row)
    row = new('p')
    for k in ORDER:
        n = LEGS[k]
        e, eb = 'en%d' % k, 'enb%d' % k
        row.mos('gna%d' % k, eb, 'na', max(1, n / 8))
        row.mos('gna%d' % k, e, 'vdd', 0.5)
        row.mos('gpy%d' % k, eb, 'py', max(1, n / 8))
        row.mos('gpy%d' % k, e, 'vdd', 0.5)
        # 1.5625 um a unit, drawn 1.56 um for one unit, on the 5 nm grid (LVS allows 1 %)
        w = round(1.5625 * n / 0.005) * 0.005
        row.mos('dummy', 'gna%d' % k, 'vdd', w, ng=max(1, n // 4))
        row.mos('dummy', 'gpy%d' % k, 'vdd', w, ng=max(1, n // 4))
    close(row)

    # bias lines, matching amplifier, replica amplifier input stage and always-on output
    row = new('n')
    row.res('rep', 'repc', 1.0, 13.4)
    row.res('out', 'sense', 1.0, 1.25)
    row.res('dummy', 'dsense', 1.0, 1.25)
    row.mos('anbias', 'anbias', 'vss', 10.0, 0.5, ng=2)
    row.mos('apbias', 'anbias', 'vss', 10.0, 0.5, ng=2)
    row.mos('mbias', 'mbias', 'vss', 0.2, 0.5)
    row.mos('mtn', 'mbias', 'vss', 0.2, 0.5)
    row.mos('m5', 'out', 'mtn', 4.0, 0.5)
    row.mos('m6', 'rep', 'mtn', 4.0, 0.5)
    row.mos('m9', 'm9', 'vss', 0.5, 0.5)
    row.mos('nbias', 'm9', 'vss', 0.5, 0.5)
    row.mos('nbias', 'm8', 'vss', 0.5, 0.5)
    row.mos('m8', 'm8', 'vss', 0.5, 0.5)
    row.mos('ntail', 'anbias', 'vss', 30.0, 0.5, ng=6)
    row.mos('pa', 'anbias', 'vss', 11.5, 0.5, ng=2)
    row.mos('pb', 'anbias', 'vss', 11.5, 0.5, ng=2)
    row.mos('na', 'sense', 'ntail', 80.0, ng=16)
    row.mos('nb', 'dsense', 'ntail', 80.0, ng=16)
    row.mos('nx', 'nx', 'vss', 4.0, ng=2)
    row.mos('pa', 'pa', 'vss', 4.0, ng=2)
    row.mos('pb', 'pb', 'vss', 4.0, ng=2)
    row.mos('py', 'pb', 'vss', 4.0, ng=2)
    row.mos('dummy', 'pa', 'vss', 5.0)
    row.mos('dummy', 'nx', 'vss', 5.0)
    close(row)
    row = new('p')
    row.mos('icp', 'icp', 'vdd', 3.8, 0.5)
    row.mos('anbias', 'icp', 'vdd', 40.0, 0.5, ng=4)
    row.mos('apbias', 'apbias', 'vdd', 40.0, 0.5, ng=4)
    row.mos('mtp', 'icp', 'vdd', 0.8, 0.5)
    row.mos('mbias', 'icp', 'vdd', 0.8, 0.5)
    row.mos('m5', 'm5', 'vdd', 1.0, 0.5)
    row.mos('m6', 'm6', 'vdd', 1.0, 0.5)
    row.mos('nbias', 'm6', 'vdd', 1.0, 0.5)
    row.mos('m9', 'm5', 'vdd', 1.0, 0.5)
    row.mos('nbias', 'out', 'mtp', 8.0, 0.5)
    row.mos('m8', 'rep', 'mtp', 8.0, 0.5)
    row.mos('ptail', 'apbias', 'vdd', 120.0, 0.5, ng=12)
    row.mos('na', 'apbias', 'vdd', 45.0, 0.5, ng=6)
    row.mos('nb', 'apbias', 'vdd', 45.0, 0.5, ng=6)
    row.mos('na', 'na', 'vdd', 10.0, ng=2)
    row.mos('nb', 'nb', 'vdd', 10.0, ng=2)
    row.mos('nx', 'nb', 'vdd', 10.0, ng=2)
    row.mos('pa', 'sense', 'ptail', 160.0, ng=32)
    row.mos('pb', 'dsense', 'ptail', 160.0, ng=32)
    row.mos('py', 'py', 'vdd', 10.0, ng=2)
    row.mos('dummy', 'na', 'vdd', 12.5, ng=2)
    row.mos('dummy', 'py', 'vdd', 12.5, ng=2)
    close(row)
    # drivers
    row = new('n')
    for k in ORDER:
        f = max(0.6, LEGS[k] / 4)
        e, eb = 'en%d' % k, 'enb%d' % k
        a1, a2, a3, a4 = ['a%d_%d' % (i, k) for i in range(1, 5)]
        row.mos(a1, 'upbi', 'vss', max(0.15, 0.15 * f))
        row.mos(a1, eb, 'vss', max(0.15, 0.15 * f))
        row.mos('pon%d' % k, a1, 'vss', 1.2 * f)
        row.mos(a2, 'upi', 'y2_%d' % k, 0.3 * f)
        row.mos('y2_%d' % k, e, 'vss', 0.3 * f)
        row.mos('pdum%d' % k, a2, 'vss', 1.2 * f)
        row.mos(a3, 'dni', 'y3_%d' % k, 1.2 * f)
        row.mos('y3_%d' % k, e, 'vss', 1.2 * f)
        row.mos('non%d' % k, a3, 'vss', max(0.15, 0.15 * f))
        row.mos(a4, 'dnbi', 'vss', 0.6 * f)
        row.mos(a4, eb, 'vss', 0.6 * f)
        row.mos('ndum%d' % k, a4, 'vss', max(0.15, 0.15 * f))
        row.gap(1.0)
    close(row)
    row = new('p')
    for k in ORDER:
        f = max(0.6, LEGS[k] / 4)
        e, eb = 'en%d' % k, 'enb%d' % k
        a1, a2, a3, a4 = ['a%d_%d' % (i, k) for i in range(1, 5)]
        row.mos(a1, 'upbi', 'x1_%d' % k, 2 * f)
        row.mos('x1_%d' % k, eb, 'vdd', 2 * f)
        row.mos('pon%d' % k, a1, 'vdd', 0.6 * f)
        row.mos(a2, 'upi', 'vdd', 1 * f)
        row.mos(a2, e, 'vdd', 1 * f)
        row.mos('pdum%d' % k, a2, 'vdd', 0.4 * f)
        row.mos(a3, 'dni', 'vdd', 0.3 * f)
        row.mos(a3, e, 'vdd', 0.3 * f)
        row.mos('non%d' % k, a3, 'vdd', 1.2 * f * SINK_ON.get(k, 1))
        row.mos(a4, 'dnbi', 'x4_%d' % k, 0.6 * f)
        row.mos('x4_%d' % k, eb, 'vdd', 0.6 * f)
        row.mos('ndum%d' % k, a4, 'vdd', 1.2 * f)
        row.gap(1.0)
    close(row)

    # sinks with their switches, replica sink in the middle of the first row
    for r, order in enumerate(slots):
        row = new('n')
        row.mos('vss', 'vss', 'vss', 10.0, 0.5, ng=2)
        for i, k in enumerate(order):
            if i == len(order) // 2:
                # the replica in the first row, a gap of its width in the second, so both
                # rows share one centre
                start = row.cursor
                if r == 0:
                    row.mos('rep', 'vdd', 'rn', 1.0)
                    row.mos('rn', 'nbias', 'vss', 5.0, 0.5)
                    row.gap(1.0)
                    replica = row.cursor - start
                else:
                    row.gap(replica)
            row.mos('out', 'non%d' % k, 'ns%d' % k, 2.0, ng=2)
            row.mos('ns%d' % k, 'nbias', 'vss', 10.0, 0.5, ng=2)
            row.mos('dummy', 'ndum%d' % k, 'ns%d' % k, 2.0, ng=2)
        row.mos('vss', 'vss', 'vss', 10.0, 0.5, ng=2)
        close(row)

    # sources with their switches, replica source in the middle of the first row
    for r, order in enumerate(slots):
        row = new('p')
        row.mos('vdd', 'vdd', 'vdd', 40.0, 0.5, ng=4)
        for i, k in enumerate(order):
            if i == len(order) // 2:
                start = row.cursor
                if r == 0:
                    row.mos('rp', 'icp', 'vdd', 20.0, 0.5, ng=2)
                    row.mos('rep', 'vss', 'rp', 2.0)
                    row.gap(1.0)
                    replica = row.cursor - start
                else:
                    row.gap(replica)
            row.mos('out', 'pon%d' % k, 'ps%d' % k, 4.0, ng=2)
            row.mos('ps%d' % k, 'icp', 'vdd', 40.0, 0.5, ng=4)
            row.mos('dummy', 'pdum%d' % k, 'ps%d' % k, 4.0, ng=2)
        row.mos('vdd', 'vdd', 'vdd', 40.0, 0.5, ng=4)
        close(row)

    # steering input buffers at the top edge, each under its input pin
    row = new('std')
    inv8 = std_lib['sg13g2_inv_8']
    for inp, out in BUFFERS:
        row.std(inv8, [(inp, 1.65, 1.70), (out, 3.905, 1.69)])
    close(row)

    return rows, y


def assign_tracks(intervals):
    """Wide nets get their own slots at the bottom; the rest are packed left edge first."""
    where = {}
    base = 0
    for net, _, _ in intervals:
        if net in WIDE:
            slots = int((WIDE[net] + 0.3) / TRACK_PITCH + 0.999) + SPACERS.get(net, 0)
            where[net] = base + (slots - 1) / 2
            base += slots
    tracks = []
    for net, x1, x2 in sorted(intervals, key=lambda t: t[1]):
        if net in WIDE:
            continue
        for i, end in enumerate(tracks):
            if end < x1 - 0.8:
                tracks[i] = x2
                where[net] = base + i
                break
        else:
            where[net] = base + len(tracks)
            tracks.append(x2)
    return where, base + len(tracks)


def standard_cells(layout, names):
    source = pya.Layout()
    source.read(os.path.join(os.environ['PDK_ROOT'],
                             'ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds'))
    cells = {}
    for name in names:
        cell = layout.cell(name) or layout.create_cell(name)
        if cell.is_empty():
            cell.copy_tree(source.cell(name))
        cells[name] = cell
    return cells


def plan_spine(rows, x0):
    core_right = max(r.x1 for r in rows)
    rows_of = {}
    for i, r in enumerate(rows):
        for net, _, _ in r.terminals:
            rows_of.setdefault(net, set()).add(i)
    spine = [n for n in sorted(rows_of) if n not in ('vdd', 'vss', 'out') and not LOCAL.match(n)
             and (len(rows_of[n]) > 1 or n in PORTS)]
    for net in ('repc', 'dummy', 'icp', 'nbias'):
        if net not in spine:
            spine.append(net)
    spine_x = {}
    x = core_right + 2.0
    for net in spine:
        width = SPINE_WIDE.get(net, 0.2)
        spine_x[net] = x + width / 2
        x += width + SPINE_PITCH

    # out is fed from the middle of the core, halfway between two straps, which halves
    # the longest run of every out track and keeps the pump's output wiring short
    spine_x['out'] = x0 + 13.0 + 20.0 * int((core_right - x0) / 40.0)
    return core_right, spine, spine_x, x + 1.0


def strap_list(x0, core_right):
    straps = []
    xs = x0 + 3.0
    while xs < core_right - 2.0:
        straps.append((xs, 'vss' if len(straps) % 2 == 0 else 'vdd'))
        xs += 20.0
    return straps


def plan_local(rows, x0, core_right, x_out):
    """A Metal4 slot for each local net that leaves its row or is a port: nearest the mean of its
    terminals, or for a buffered steering line at its place right of out."""
    rows_of, xs_of = {}, {}
    for i, r in enumerate(rows):
        for net, xt, _ in r.terminals:
            if LOCAL.match(net):
                rows_of.setdefault(net, set()).add(i)
                xs_of.setdefault(net, []).append(xt)
    straps = [xs for xs, _ in strap_list(x0, core_right)]

    def free(x):
        # clear of the straps, of the out vertical and of the coupling cap's vias on it
        return (all(abs(x - xs) >= 1.5 for xs in straps) and abs(x - x_out) >= 2.2
                and x0 + 1.5 <= x <= core_right - 1.5)

    taken = set()
    local_x = {}
    wanted = []
    for net in sorted(rows_of):
        if len(rows_of[net]) < 2 and net not in PORTS:
            continue
        if net in LINE_OFFSET:
            want = x_out + LINE_OFFSET[net]
        else:
            want = sum(xs_of[net]) / len(xs_of[net])
        wanted.append((net, want))
    # the inputs first, a slot apart, since cpf lands a via stack on each at its own track,
    # then the buffered lines in their order
    lines = list(LINE_OFFSET)
    wanted.sort(key=lambda t: (t[0] not in INPUTS, lines.index(t[0]) if t[0] in lines else 9))
    for net, want in wanted:
        base = round(want / LOCAL_PITCH)
        for step in range(4000):
            slot = base + (step + 1) // 2 * (1 if step % 2 else -1)
            if slot not in taken and free(slot * LOCAL_PITCH):
                taken.add(slot)
                if net in INPUTS:
                    taken.update((slot - 1, slot + 1))
                local_x[net] = slot * LOCAL_PITCH
                break
        else:
            raise RuntimeError('no Metal4 slot for %s' % net)
    return local_x


def plan_channel(row, spine_x, core_right, local_x=None):
    local_x = local_x or {}
    nets = {}
    for net, xt, yt in row.terminals:
        nets.setdefault(net, []).append((xt, yt))
    intervals = []
    for net, pts in nets.items():
        xl = min(p[0] for p in pts)
        xr = max(p[0] for p in pts)
        if net in ('vdd', 'vss'):
            xl, xr = row.x0, core_right
        elif net == 'out':
            xl, xr = min(xl, spine_x[net]), max(xr, spine_x[net])
        elif net in local_x:
            xl, xr = min(xl, local_x[net]), max(xr, local_x[net])
        elif net in spine_x:
            xr = spine_x[net] + max(0.0, SPINE_WIDE.get(net, 0.2) / 2 - 0.15)
        intervals.append((net, xl, xr))
    where, count = assign_tracks(intervals)
    return (nets, intervals, where), count


def draw_cp(layout):
    std_lib = standard_cells(layout, ['sg13g2_inv_1', 'sg13g2_nand2_1', 'sg13g2_inv_8'])
    x0 = 6.0

    # a scratch pass finds the unit rows' centre, on which the per-leg rows are centred
    scratch = layout.create_cell('cp_scratch')
    rows, _ = build_rows(Drawer(layout, scratch), x0, std_lib, {})
    units = rows[9]
    centre = (units.x0 + 1.0 + units.cursor) / 2
    offsets = {i: centre - x0 - 1.0 - (rows[i].cursor - x0 - 1.0) / 2 for i in CENTRED}
    # the buffers start right of the replica's coupling cap (25 um square on out)
    x_out = plan_spine(rows, x0)[2]['out']
    offsets[BUFFER_ROW] = x_out + 13.0 - x0 - 1.0
    if min(offsets.values()) < 0:
        raise RuntimeError('a centred row is wider than the unit rows')
    layout.delete_cell(scratch.cell_index())

    # a second scratch pass finds each channel's track count, so that rows can be spaced
    scratch = layout.create_cell('cp_scratch')
    rows, _ = build_rows(Drawer(layout, scratch), x0, std_lib, {}, offsets=offsets)
    core_right, spine, spine_x, spine_right = plan_spine(rows, x0)
    local_x = plan_local(rows, x0, core_right, spine_x['out'])
    channels = {i: plan_channel(r, spine_x, core_right, local_x)[1] for i, r in enumerate(rows)}
    layout.delete_cell(scratch.cell_index())

    cell = layout.create_cell('cp')
    dr = Drawer(layout, cell)
    rows, _ = build_rows(dr, x0, std_lib, channels, core_right, offsets)
    core_right, spine, spine_x, spine_right = plan_spine(rows, x0)
    local_x = plan_local(rows, x0, core_right, spine_x['out'])
    spine_span = {n: [] for n in spine + ['out']}
    local_span = {n: [] for n in local_x}

    # power straps over the core, alternating
    straps = strap_list(x0, core_right)

    # channels
    for r in rows:
        (nets, intervals, where), count = plan_channel(r, spine_x, core_right, local_x)
        for net, xl, xr in intervals:
            yt = r.channel + where[net] * TRACK_PITCH
            width = WIDE.get(net, 0.2)
            if xr - xl < 0.5:
                # a stub straight up to its vertical still needs the Metal3 minimum area
                xl, xr = (xl + xr) / 2 - 0.25, (xl + xr) / 2 + 0.25
            dr.hline('m3', yt, xl, xr, width)
            for xp, yp in nets[net]:
                dr.via('v1', xp, yp)
                dr.vline('m2', xp, yp, yt)
                dr.via('v2', xp, yt)
            if net in ('vdd', 'vss'):
                for xs, pol in straps:
                    if pol == net:
                        dr.via('v3', xs, yt)
            elif net in local_x:
                dr.via('v3', local_x[net], yt)
                local_span[net].append(yt)
            elif net in spine_x:
                if width > 0.2 and SPINE_WIDE.get(net, 0.2) > 0.2:
                    reach = min(width, SPINE_WIDE.get(net, 0.2)) / 2
                    dr.via_array('v3', spine_x[net] - reach, yt - width / 2,
                                 spine_x[net] + reach, yt + width / 2)
                else:
                    dr.via('v3', spine_x[net], yt)
                spine_span[net].append(yt)
        r.channel_top = r.channel + count * TRACK_PITCH
    core_top = rows[-1].channel_top + 1.0

    # rails to straps
    for r in rows:
        net = 'vdd' if r.kind == 'p' else 'vss'
        for xs, pol in straps:
            if pol == net:
                dr.box('m3', xs - 0.8, r.rail, xs + 0.8, r.rail + 1.0)
                dr.via_array('v2', xs - 0.8, r.rail, xs + 0.8, r.rail + 1.0)
                dr.via_array('v3', xs - 0.8, r.rail, xs + 0.8, r.rail + 1.0)

    # cap bank right of the spine, fed from lines along the bottom
    bank = draw_bank(dr, spine_right + 4.0, 14.0)
    for i, net in enumerate(['icp', 'dummy', 'nbias']):
        yl = 4.5 + i * 1.5
        ends = [xc for n, xc, _ in bank['drops'] if n == net]
        half = SPINE_WIDE.get(net, 0.2) / 2
        dr.hline('m3', yl, spine_x[net] - half, max(ends) + 0.4, 1.0)
        if half > 0.1:
            dr.via_array('v3', spine_x[net] - half, yl - 0.5, spine_x[net] + half, yl + 0.5)
        else:
            dr.via('v3', spine_x[net], yl)
        spine_span[net].append(yl)
        for n, xc, yc in bank['drops']:
            if n == net:
                dr.vline('m4', xc, yl - 0.35, yc, 1.0)
                dr.via_array('v3', xc - 0.5, yl - 0.5, xc + 0.5, yl + 0.5)
    for xc, yc in bank['vss']:
        dr.vline('m4', xc, 0.75, yc, 2.0)
        dr.via_array('v3', xc - 1.0, 0.6, xc + 1.0, 3.0)

    # edge rails and straps
    top = max(core_top, bank['top']) + 4.0
    right = bank['right'] + 4.0
    dr.box('m3', 0, 0, right, 3.0)
    dr.box('m3', 0, top - 3.0, right, top)
    dr.label('m3', 'vss', 1.5, 1.5, 0, 0, right, 3.0)
    dr.label('m3', 'vdd', 1.5, top - 1.5, 0, top - 3.0, right, top)
    guard_rings(dr, right, top)
    for xs, pol in straps:
        dr.box('m4', xs - 0.8, 0.5, xs + 0.8, top - 0.5)
        if pol == 'vss':
            dr.via_array('v3', xs - 0.8, 0.5, xs + 0.8, 3.0)
        else:
            dr.via_array('v3', xs - 0.8, top - 3.0, xs + 0.8, top - 0.5)

    # spine, ports reach the top edge
    crep_y = rows[-1].rail - 40.0
    spine_span['repc'].append(draw_crep(dr, spine_x['out'], crep_y, spine_x['repc']))
    spine_span['out'] = spine_span.get('out', []) + [crep_y - 2.5]
    for net in spine + ['out']:
        ys = spine_span[net]
        width = SPINE_WIDE.get(net, 0.2)
        if net in PORTS:
            ys = ys + [top - 0.15]
            dr.label('m4', net, spine_x[net], top - 0.5,
                     spine_x[net] - width / 2, top - 1.0, spine_x[net] + width / 2, top)
        if ys:
            pad = width / 2 if width > 0.2 else 0.0
            high = max(ys) if net in PORTS else max(ys) + pad
            dr.vline('m4', spine_x[net], min(ys) - pad, high, width)

    # local verticals; the steering inputs reach the top edge as ports
    for net, x in local_x.items():
        ys = local_span[net]
        if net in PORTS:
            ys = ys + [top - 0.15]
            dr.label('m4', net, x, top - 0.5, x - 0.1, top - 1.0, x + 0.1, top)
        dr.vline('m4', x, min(ys), max(ys))
    return cell


def guard_rings(dr, right, top):
    # substrate ring outside, n-well ring inside it; each meets its edge rail on Metal3
    for inset, name in ((0.5, 'ptap1'), (2.5, 'ntap1')):
        x1, y1, x2, y2 = inset, inset, right - inset, top - inset
        # the sides stop short of the corners, where the contacts of two PCells would crowd
        for bx1, by1, bx2, by2 in ((x1, y1, x2, y1 + 1.0), (x1, y2 - 1.0, x2, y2),
                                   (x1, y1 + 1.4, x1 + 1.0, y2 - 1.4), (x2 - 1.0, y1 + 1.4, x2, y2 - 1.4)):
            dr.place(dr.pcell(name, w=fmt(bx2 - bx1), l=fmt(by2 - by1)), bx1, by1)
            dr.box('m1', bx1, by1, bx2, by2)
        dr.box('m1', x1, y1, x1 + 1.0, y2)
        dr.box('m1', x2 - 1.0, y1, x2, y2)
        if name == 'ntap1':
            dr.box('nwell', x1 - 0.3, y1 - 0.3, x2 + 0.3, y1 + 1.3)
            dr.box('nwell', x1 - 0.3, y2 - 1.3, x2 + 0.3, y2 + 0.3)
            dr.box('nwell', x1 - 0.3, y1 - 0.3, x1 + 1.3, y2 + 0.3)
            dr.box('nwell', x2 - 1.3, y1 - 0.3, x2 + 0.3, y2 + 0.3)
            lo, hi = top - 3.0, y2
        else:
            lo, hi = y1, y1 + 1.0
        dr.box('m2', x1, lo, x2, hi)
        dr.via_array('v1', x1, lo, x2, hi, space=0.8)
        dr.via_array('v2', x1, lo, x2, hi, space=0.8)


def draw_bank(dr, x, y):
    pitch = 80.0
    columns = [('icp', 4, 75.0), ('dummy', 6, 75.0), ('dummy', 6, 75.0), ('nbias', 1, 60.0)]
    drops = []
    vss = []
    cx = x
    for net, count, size in columns:
        cap = dr.pcell('cmim', w=fmt(size), l=fmt(size))
        for j in range(count):
            dr.place(cap, cx, y + j * pitch)
        top = y + (count - 1) * pitch + size
        dr.box('tm1', cx + 30.0, y - 4.0, cx + 36.0, top - 0.5)
        drops.append((net, cx + 33.0, island(dr, cx + 33.0, y - 2.75)))
        dr.box('m5', cx - 0.6, y - 0.6, cx + size + 0.6, top + 0.6)
        if cx > x:
            dr.box('m5', cx - 5.0, y + 20.0, cx, y + 30.0)
        vss.append((cx + 10.0, y - 0.6))
        cx += size + 5.0
    plane_right = cx - 5.0 + 0.6
    for xv, yv in vss:
        for layer in ('m5', 'm4'):
            dr.box(layer, xv - 1.5, yv - 4.0, xv + 1.5, yv + 0.1)
        dr.via_array('v4', xv - 1.5, yv - 4.0, xv + 1.5, yv)
    vss = [(xv, yv - 3.0) for xv, yv in vss]

    tallest = max(count for _, count, _ in columns)
    return {'drops': drops, 'vss': vss, 'right': plane_right, 'top': y + (tallest - 1) * pitch + 76.0}


def draw_crep(dr, x_out, y, x_repc):
    # replica coupling cap over the core, bottom plate straight onto the out vertical
    cap = dr.pcell('cmim', w='25u', l='25u')
    dr.place(cap, x_out - 12.5, y)
    dr.box('m5', x_out - 1.5, y - 4.0, x_out + 1.5, y)
    dr.via_array('v4', x_out - 1.5, y - 4.0, x_out + 1.5, y - 1.0)

    # top plate up to an island, then Metal5 to the repc vertical of the spine
    dr.box('tm1', x_out - 3.0, y + 20.0, x_out + 3.0, y + 30.5)
    yc = y + 28.75
    dr.box('m5', x_out - 1.5, yc - 1.25, x_out + 1.5, yc + 1.25)
    dr.via_array('tv1', x_out - 1.5, yc - 1.25, x_out + 1.5, yc + 1.25, 0.42, 0.5, 0.42)
    dr.hline('m5', yc, x_out, x_repc, 1.0)
    dr.via('v4', x_repc, yc)
    return yc


def island(dr, xc, yc):
    for layer in ('m5', 'm4'):
        dr.box(layer, xc - 1.5, yc - 1.25, xc + 1.5, yc + 1.25)
    dr.via_array('tv1', xc - 1.5, yc - 1.25, xc + 1.5, yc + 1.25, 0.42, 0.5, 0.42)
    dr.via_array('v4', xc - 1.5, yc - 1.25, xc + 1.5, yc + 1.25)
    return yc
